q2_codes: BP f0 and Q over the 16 f0 codes at the Q = 2 code, the transistors beside the model's code sweep
.include benches/fixture.inc
.include benches/supply.inc
.include benches/drive_ac.inc
.param drive1 = 0 drive2 = 1 drive3 = 0
.param sweep_f0 = 0
.param f0_code = {sweep_f0} q_code = {q2}

.control
set wr_singlescale
set wr_vecnames
save v(out)
let code = 0
while code < 16
  alterparam sweep_f0 = $&code
  reset
  ac dec 40 100k 1g
  set file = "bp_code{$&code}.txt"
  wrdata $file v(out)
  let code = code + 1
end
echo "codes = 16" > figures.txt
.endc
.end
