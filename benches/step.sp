step: ringing after a 10 mV step on in1 (LP), top f0 and Q = 2 codes
.include benches/fixture.inc
.include benches/supply.inc
.param f0_code = {f0_top} q_code = {q2}

* 10 mV step with a 1 ns edge at 1 us, through source_ohm (20 Ohm, the most the product allows,
* or 1 mOhm for a run with a stiff drive); in2 and in3 tied to vss
.param source_ohm = 20
vin1 source1 vcm pwl(0 0 1u 0 1.001u 0.01)
rin1 source1 in1 {source_ohm}
vin2 in2 0 0
vin3 in3 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.25n 3u 0 0.25n
wrdata step.txt v(out)
echo "start size" > stepinfo.txt
echo "1e-6 0.01" >> stepinfo.txt
.endc
.end
