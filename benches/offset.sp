offset: LP output offset from mid-rail, untrimmed, 10 MHz and Q = 1 codes
.include benches/fixture.inc
.include benches/supply.inc
.param f0_code = {f0_10mhz} q_code = {q1}
vin1 in1 vcm 0
vin2 in2 0 0
vin3 in3 0 0

.control
op
let lp_offset_mv = 1000 * (v(out) - v(vcm))
let core_offset_mv = 1000 * (v(xdut.w2) - v(vcm))
print lp_offset_mv core_offset_mv >> figures.txt
.endc
.end
