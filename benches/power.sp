power: supply power from a transient at the top f0 and Q = 2 codes
.include benches/fixture.inc
.include benches/supply.inc
.param f0_code = {f0_top} q_code = {q2}
vin1 in1 vcm 0
vin2 in2 0 0
vin3 in3 0 0

.control
save v(vdd) i(vdd)
tran 1n 2u 1u
let power = -v(vdd) * i(vdd) * 1000
let energy = integ(power)
let last = length(time) - 1
let supply_mw = energy[last] / (time[last] - time[0])
print supply_mw >> figures.txt
.endc
.end
