ccva_loop: phase margin of cell C's loop in each VDGA, probed in place at the top f0 code, VDGA1 at q = 0 and VDGA2 at q = 7
.include benches/fixture.inc
.include benches/supply.inc
.param probe = 1
.param f0_code = {f0_top} q_code = {probe == 1 ? 0 : q2}
.param inject_v = 1 inject_i = 0

vin1 in1 vcm 0
vin2 in2 0 0
vin3 in3 0 0

* probes across the metal links that close cell C's feedback, load side wf = driver side w plus
* the injected voltage; the ideal source sets the difference exactly whatever the link's resistance
vprobe1 xdut.wf1 xdut.w1 dc 0 ac {probe == 1 ? inject_v : 0}
iprobe1 0 xdut.wf1 dc 0 ac {probe == 1 ? inject_i : 0}
vprobe2 xdut.wf2 xdut.w2 dc 0 ac {probe == 2 ? inject_v : 0}
iprobe2 0 xdut.wf2 dc 0 ac {probe == 2 ? inject_i : 0}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.w1) v(xdut.wf1) i(vprobe1) v(xdut.w2) v(xdut.wf2) i(vprobe2)

* VDGA1 at q = 0, its L cell as cell C
ac dec 40 1meg 10g
wrdata voltage1.txt v(xdut.w1) v(xdut.wf1)
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 40 1meg 10g
wrdata current1.txt i(vprobe1)

* VDGA2 at q = 7
alterparam probe = 2
alterparam inject_v = 1
alterparam inject_i = 0
reset
ac dec 40 1meg 10g
wrdata voltage2.txt v(xdut.w2) v(xdut.wf2)
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 40 1meg 10g
wrdata current2.txt i(vprobe2)
.endc
.end
