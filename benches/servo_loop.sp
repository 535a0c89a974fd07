servo_loop: phase margin of the servo's loop, probed in place with both leads' sinks on its line, top f0 and Q = 2 codes
.include benches/fixture.inc
.include benches/supply.inc
.param f0_code = {f0_top} q_code = {q2}
.param inject_v = 1 inject_i = 0

vin1 in1 vcm 0
vin2 in2 0 0
vin3 in3 0 0

* probe across the metal link from the amplifier's output (gls, with the leads' sinks) to the
* replica's own sink (glsr), load side = driver side plus the injected voltage
vprobe xdut.glsr xdut.gls dc 0 ac {inject_v}
iprobe 0 xdut.glsr dc 0 ac {inject_i}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.gls) v(xdut.glsr) i(vprobe)
ac dec 20 100 1g
wrdata voltage.txt v(xdut.gls) v(xdut.glsr)
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 20 100 1g
wrdata current.txt i(vprobe)
.endc
.end
