startup: settling of out and z2 from a 1 us supply ramp to the operating point of the same codes, top f0 and Q = 2 codes
.include benches/fixture.inc
.param f0_code = {f0_top} q_code = {q2}

* supply, mid-rail and bias current ramp together; .op takes the dc values, the transient the ramps
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vmid mid 0 dc {vdd / 2} pwl(0 0 1u {vdd / 2})
rmid mid vcm 1k
ibias vdd iref dc 20u pwl(0 0 1u 20u)
rbias vdd iref 10meg

vin1 in1 vcm 0
vin2 in2 0 0
vin3 in3 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xv2.z)

* operating point at full supply
op
let out_level = v(out)
let z2_level = v(xdut.xv2.z)
echo "v(out) v(xdut.xv2.z)" > operating_point.txt
echo "$&out_level $&z2_level" >> operating_point.txt

tran 2n 15u 0 2n
wrdata startup.txt v(out) v(xdut.xv2.z)
.endc
.end
