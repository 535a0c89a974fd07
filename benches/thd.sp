thd: BP THD of a 50 mV peak tone at the centre found by the bench's own .ac, 10 MHz and Q = 1 codes
.include benches/fixture.inc
.include benches/supply.inc
.param f0_code = {f0_10mhz} q_code = {q1}
.param tone = 10meg

* BP input in2 through 20 Ohm, in1 tied to vcm, in3 to vss
vin2 source2 0 dc 0 ac 1 sin(0 0.05 {tone})
rin2 source2 in2 20
vin1 in1 vcm 0
vin3 in3 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 200 1meg 100meg
wrdata ac.txt v(out)
let magnitude = mag(v(out))
let index = 0
let best = 0
while index < length(magnitude)
  if magnitude[index] > magnitude[best]
    let best = index
  end
  let index = index + 1
end
let centre = frequency[best]
echo "tone" > tone.txt
echo "$&centre" >> tone.txt
alterparam tone = $&centre
reset
let step = 1 / (centre * 256)
let stop = 15 / centre
tran $&step $&stop 0 $&step
wrdata tran.txt v(out)
.endc
.end
