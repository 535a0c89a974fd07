# jamb-biquad

jamb-biquad is an electronically tunable voltage-mode gm-C biquad on SKY130 for the monitor path of an optical-link transceiver. It band-limits the supervisory and pilot-tone band from the monitor photodiode amplifier before the monitor ADC samples it. The filter is the three-input VDGA biquad of "CMOS realization of voltage differencing gain amplifier (VDGA) and its application to biquad filter" (Satansup and Tangsrirat, section "Application to electronically tunable biquad filter", Eq. 8 to 11): two voltage differencing gain amplifiers built only from Arbel-Goldminz transconductance cells, and two floating 4 pF MIM capacitors. LP, BP and HP are selected by the input (in1, in2 or in3) that carries the signal. f0 = gmA/C is set by a 4-bit code and Q = gmH/gmL by a Q code, both from one 20 uA bench current.

The published form runs from +-1.5 V with 20 pF capacitors. Each Arbel-Goldminz signal path stacks two gate-source drops and two saturation voltages, about 2.1 V of thresholds alone at ss and -40 C, which a 1.8 V rail cannot hold. The filter therefore runs from a single 3.3 V rail on the 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5), close to the published total, and the capacitors are five times smaller to reach 20 MHz and more.

```
 in1 ──p┌───────┐w1          p┌───────┐w2 ──┬── sf_buffer ── out (1 pF ADC load)
        │ VDGA1 ├─────────────┤ VDGA2 ├─────┤
 w2 ───n└──┬────┘      w2 ───n└──┬────┘     │
           z1                    z2         │
 in2 ─C1─lead1┘         in3 ─C2─lead2┘      └── to n of VDGA1 and VDGA2
 iref, f0_code[3:0], qh[3:0], ql[3:0] ── mirror_bank ── cell currents, buffer, clamp and lead bias
 lt[3:0] ── lead_bias (R gm servo) ── gls, the sinks of both leads' level shifts
 vcm (1 kOhm from the bench) ──┬── gates of cells B and C, clamp_bias
                               └── 30 pF MIM ── vss
```

Each VDGA is an Arbel-Goldminz cell A driving the inner node z and a current-controlled voltage amplifier of cells B and C. A triode pfet (the triode lead) sits between z and the capacitor's top plate and cancels the lag of the w-node poles, which at 4 pF is no longer small against the loop. Its gate sits one level shift below its own top plate: an n follower senses the plate by its gate alone, so nothing draws DC current from z, and it drives the gate through about 800 kOhm, so the channel bootstraps the gate to z at f0. lead_bias is an R gm servo. A replica Arbel-Goldminz unit at one eighth of the cells' current drives a replica of 64 lead fingers, and an error amplifier sets the followers' sinks (line gls) so that R gmC stays at a ratio of matched currents and resistors. A 4-bit lead trim (lt0 to lt3) scales that ratio. It is set once for each die at 27 C and 3.3 V, with in1 tied to the filter's vcm pin, as in BP use, and never to a separate mid-rail source, which reads Q lower and trims to a lower code. It takes out the MIM corner, which the triode lead cannot follow, and the triode lead path's static mismatch. The capacitor's bottom plate faces the driven pin. A small MOS clamp on each w node stays off within vcm +- 0.3 V and keeps the filter out of a limit cycle in overload. One VDGA is drawn in Magic (layout/vdga.tcl), and both VDGAs of the filter are simulated from its extraction. The datasheet (doc/datasheet.rst) gives ports, codes, the trim procedure and the figures of every block.

![the drawn VDGA](doc/vdga_layout.png)

## Results

The figures below come from `signoff run signoff/biquad.toml` (the run that CI makes), with both VDGAs simulated from Magic's extraction of the drawn layout, each device's fingers merged into one device by scripts/merge_fingers.py, and the bank, buffer and bias cells from their schematics. Worst means the worst of the five corners, and the mismatch rows ran 30 samples at each of them. The Q rows marked trimmed run with the trim that the q2 bench finds under the trim's conditions above for each corner's process and each sample, held at the corner's own temperature and supply, with in1 at vcm - 20, 0 and +20 mV (the worst counts). Every other row runs at the typical trim code, 4, the code that tt trims to (lead_trim_typical in benches/codes.inc).

| Row | Limit | tt | Worst (corner) | Bench | Status |
|---|---|---|---|---|---|
| BP f0, top f0 code | >= 20 MHz | 29.97 MHz | 22.99 MHz (ss_hot) | tune | met, extracted VDGAs |
| f0 tuning ratio, Q = 1 code | >= 2.5 | 10.03 | 9.24 (ff_hot) | tune | met |
| Q at the Q = 2 and 10 MHz codes, trimmed | 1.7 to 2.3 | 2.088 | 2.064 (ss_cold), 2.186 (ff_hot) | q2 | met |
| the same, 30 mismatch samples at every corner, trimmed | 1.7 to 2.3 | 2.038 to 2.150 | 1.942 (ss_cold), 2.253 (ff_hot) | q2 | met |
| LP DC gain | within +-1 dB | -0.24 dB | -0.60 dB (ff_hot) | lp | met |
| BP THD, 50 mV peak, 10 MHz and Q = 1 codes | <= 2 % | 0.61 % | 0.97 % (ff_hot) | thd | met |
| LP noise, 100 kHz to 100 MHz (from .noise) | <= 400 uV rms | 160 uV | 172 uV (ss_hot) | noise | met |
| supply power, top codes | <= 16 mW | 14.41 mW | (tt only) | power | met |
| three-mode fit, worst deviation | <= 1 dB | 0.30 dB | (tt only) | modes | met |
| least f0 step over the 16 codes | >= 1 % | 4.22 % | 3.89 % (ff_hot) | sweep | met |
| ringing after a step, top codes | <= 0.5 | 0.046 | 0.094 (ff_hot) | step | met |
| CCVA phase margin, both loops in place | >= 60 deg | 82.0 deg | 81.7 deg (ss_cold) | ccva_loop | met |
| start-up settling, top codes | <= 10 us | 6.02 us | 6.51 us (ss_hot) | startup | met |
| model BP f0 against the transistors, 10 MHz code | <= 5 % | 1.49 % | 1.71 % (ff_cold) | model | met, model against extracted VDGAs |
| failures of the code register's bench | 0 | 0 | (one run) | logic | met, RTL in Icarus |
| outputs unknown after reset | 0 | 0 | (one run) | logic | met, RTL in Icarus |
| routing DRC and antenna violations of the code register | 0 | 0 | (one run) | flow | met, OpenROAD flow |
| worst slack, slow and fast corners, 5 % derate | >= 0 ns | | 0.275 ns (slow), 0.106 ns (fast) | flow | met, OpenSTA on the final netlist |
| Q at the Q = 2 and top f0 codes, trimmed (project row) | 1.7 to 2.3 | 2.053 | 1.912 (ss_cold), 2.363 (ff_hot) | q2 | missed at ff_hot, out of reach |
| the same, 30 mismatch samples at every corner (project row) | 1.7 to 2.3 | 1.979 to 2.078 | 1.830 (ss_cold), 2.408 (ff_hot) | q2 | missed at ff_hot, out of reach |
| R gmC against its own 27 C value (project row) | within +-3 % | 0 % | +2.21 % (ss_cold), -1.91 % (ff_hot) | lead | met, schematic |
| lead servo's phase margin, in place (project row) | >= 60 deg | 68.2 deg | 68.0 deg (ss_hot) | servo_loop | met |
| lead servo and both level shifts (project row) | <= 150 uA | 114 uA | 127 uA (ff_cold) | lead | met, schematic |
| least tail current over vcm +- 0.15 V (project rows) | >= 95 % | | 97.4 % (80 uA), 96.7 % (cell A, 110 uA), ss_cold | ag_window | met, schematic |
| BP f0 at typical (stretch) | >= 30 MHz | 29.97 MHz | | tune | missed by 0.1 %, extracted VDGAs |
| LP offset sigma, 30 samples (stretch) | <= 10 mV | 3.15 mV | | offset | met |

The trim codes that the search chose are 4 at tt, 0 at both ss corners and 11 at both ff corners, and over the samples 2 to 9 at tt, 0 to 4 at ss and 8 to 15 at ff. In the CI run of commit ed6f272 on 8 cores its spec check took 793 s and its faults 167 s, and it ends SIGNOFF OPEN. The q2 bench (trim search and three in1 levels at 155 points) takes about two thirds of its simulation time, some 2,980 of 4,590 CPU seconds as its run folders' file times give them.

The drawn VDGA has its own configuration (signoff/vdga.toml, kind analog): DRC shows no error in KLayout's deck or Magic's full rules, LVS matches, and both layout faults are caught, the triode lead's gate on z by LVS and the deep n-wells' taps left out by the layout check that CI runs. Its one row, the integrator's excess phase at the top f0 code against the loop-phase budget (+-0.86 deg), is missed at every corner (-4.8 deg at tt, -11.0 deg at ff_hot). The drawn block covers 71,460 um2. A comparison with wire resistance extracted, run once outside CI, moves Q by at most 0.33 % at tt and by 0.94 % (10 MHz code) and 3.44 % (top code) at ss_cold (design notes), and every extracted tail current by at most 0.41 %.

The missed rows are the project's own: Q at the Q = 2 and top f0 codes rises at ff with temperature and supply after the trim at 27 C, while R gmC holds within -1.9 to +2.2 % of its 27 C value (bench lead, schematic), so at ff_hot it reads 2.36. Three attempts on the trimmed lead are recorded (runs/attempts). signoff/pending lists these with their figures, together with the budgets of the plan and the block targets that the design misses, and doc/design_notes.rst gives the analysis.

![LP, BP and HP at tt](doc/modes_tt.png)

The Python model (jamb_biquad/model.py) solves the two-integrator loop from block parameters with every loop-phase term: gm of each cell against its code current, the z and w admittances of the drawn VDGAs, the triode lead's resistance as the servo sets it and each cell's own phase. Its command bench, model, first finds the trim code as the q2 bench does, then simulates the blocks at each corner on the same netlists and compares the model with the whole filter (extracted VDGAs) at the 10 MHz code, in the CI run: f0 within 1.71 %, Q within -1.7 to +1.7 % and noise 4.6 to 8.6 % high at every corner. `make sweep` runs all 128 codes under mismatch at tt, ss_cold and ff_hot, each corner trimmed (runs/sweep/results.txt): every loop pole of every code and draw lies in the left half-plane, the model's yield of Q at the Q = 2 and 10 MHz codes is 100 % at every one of the three corners, the model's sigma of Q there matches the transistors' samples of the same seeds (0.028 against 0.029 at tt), and over the 16 f0 codes the transistors' Q at the Q = 2 code spans 2.006 to 2.105 at tt and 2.120 to 2.295 at ff_hot.

![model against transistors over the f0 codes](doc/model_sweep.png)

The code register (rtl/biquad_ctrl.sv) holds the f0 and Q codes and, on its own strobe, the trim. It goes through the stock OpenROAD flow on sky130hd in the command bench flow, on a 60 um square die with a 50 um core. It has 15 flip-flops and 119 cells besides fill, routes with no DRC or antenna violation, and OpenSTA on the final netlist and its parasitics, with a 5 % derate, gives a worst slack of 0.275 ns at the slow corner (ss, 100 C, 1.60 V) and 0.106 ns at the fast one (ff, -40 C, 1.95 V), both of them hold.

## Use

Two commands cover the work. The first builds the netlists and runs the filter's main job at typical (the three-mode response with its fit, and f0 at the top and bottom codes):

    make typical

The second runs the tests: the measurement package's pytest cases, the layout check of the drawn VDGA, then the sign-off run of every bench at every corner:

    make test

`make flow` takes the code register through the OpenROAD flow and OpenSTA under build/flow, `make blocks` runs the block benches (Arbel-Goldminz cell, its phase, mirror bank, buffer, CCVA w nodes, lead), `make crossings` runs the crossings of the operating ranges outside CI, `make signoff-vdga` signs off the drawn VDGA alone, `make sweep` runs the model over every code under mismatch and records runs/sweep/results.txt and doc/model_sweep.png, and `make plots` remakes every plot of the datasheet from two named runs (f0 and Q over the codes, the three modes, the noise density, the THD spectrum, the model's sweep and the drawn VDGA).

The code register's Q decoder and reset codes are typed out from benches/codes.inc by `make rtl`, and the result is committed. `make logic` runs the logic bench, which compiles the committed RTL in Icarus and compares it after every clock and reset edge with a model whose table ngspice reads from the same benches/codes.inc.

One VDGA is drawn in Magic by layout/vdga.tcl, which places the kit's generated devices and wires them by computed coordinates (layout/ag_unit.tcl draws each Arbel-Goldminz unit from the size table at the top of vdga.tcl). `make layout` writes the .mag cells and the GDS under build/layout, `make lvs` writes the LVS netlists under build/lvs, `make layout-check` extracts the block and fails on a floating deep n-well or an untied substrate, which Magic's DRC and LVS let through, and `make layout-plot` remakes doc/vdga_layout.png. The drawn block has its own configuration, `signoff run signoff/vdga.toml -j 2`, with DRC, LVS, extraction, the excess phase row on the extracted block and a planted layout fault.

![drawn VDGA](doc/vdga_layout.png)

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout and Icarus Verilog, the sky130A kit under PDK_ROOT, OpenROAD, Yosys and OpenSTA with the OpenROAD flow scripts under FLOW_HOME, Python 3 with NumPy and pytest (matplotlib and KLayout's Python module for the plots only), and the machine's `signoff` command, which is the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS there is signed off. The filter is SIGNOFF OPEN today: every item that fails is on signoff/pending, and CI prints that list. .ci/run installs the Python packages and Debian's make, patch, rsync, time, python3-yaml and iverilog, checks that the tools are there, and calls `make all` (netlists, layout, LVS netlists and extraction) and `make test` (pytest, the layout check for floating wells and an untied substrate, then `signoff run` of both configurations with their planted faults). It prints the run's time at its end as "whole run". On a clean clone of commit ed6f272 with an empty HOME on 8 cores, the whole run took 1094 s, and 1100 s with the package installs, within 20 minutes; the q2 bench is about two thirds of its simulation time.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | Magic Tcl scripts of the drawn VDGA (one Arbel-Goldminz unit, the whole VDGA) |
| cells/ | leaf cells as xschem schematics (ag_cell and mirror_bank are typed out by the scripts beside them), ccva, vdga and biquad as SPICE |
| benches/ | ngspice decks of the sign-off rows, the fixture, the code table (codes.inc), and block benches under blocks/ |
| rtl/ | the code register and its Q decoder (the decoder and the reset codes typed out from benches/codes.inc) |
| flow/ | design config and SDC of the code register for the OpenROAD flow |
| jamb_biquad/ | measurements taken from ngspice output (f0, Q, mode fit, THD, ringing, settling, loop gain, noise), the model of f0, Q and noise with its block simulations and code sweep, the logic bench's runner and the figures of the flow run |
| tests/ | pytest cases of the measurements, the model, the finger merge, the logic bench's reader and the flow's reports; tests/cases holds inputs written for them, tests/faults the planted faults, tests/logic the logic bench |
| signoff/ | the configurations of the filter and of the drawn VDGA, the locked limits and the pending list |
| runs/ | the configurations of the crossings and of the model's code sweep, run outside CI, and the sweep's recorded results |
| scripts/ | the plots, the finger merge of the extracted VDGA, the flow run with its OpenSTA script and the generator of the Q decoder |
| doc/ | datasheet, design review, design notes, plots |
