# jamb-biquad

jamb-biquad is an electronically tunable voltage-mode gm-C biquad on SKY130 for the monitor path of an optical-link transceiver. It band-limits the supervisory and pilot-tone band from the monitor photodiode amplifier before the monitor ADC samples it. The filter is the three-input VDGA biquad of "CMOS realization of voltage differencing gain amplifier (VDGA) and its application to biquad filter" (Satansup and Tangsrirat, section "Application to electronically tunable biquad filter", Eq. 8 to 11): two voltage differencing gain amplifiers built only from Arbel-Goldminz transconductance cells, and two floating 4 pF MIM capacitors. LP, BP and HP are selected by the input (in1, in2 or in3) that carries the signal. f0 = gmA/C is set by a 4-bit code and Q = gmH/gmL by a Q code, both from one 20 uA bench current.

The published form runs from +-1.5 V with 20 pF capacitors. Each Arbel-Goldminz signal path stacks two gate-source drops and two saturation voltages, about 2.1 V of thresholds alone at ss and -40 C, which a 1.8 V rail cannot hold. The filter therefore runs from a single 3.3 V rail on the 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5), close to the published total, and the capacitors are five times smaller to reach 20 MHz and more.

```
 in1 ──p┌───────┐w1          p┌───────┐w2 ──┬── sf_buffer ── out (1 pF ADC load)
        │ VDGA1 ├─────────────┤ VDGA2 ├─────┤
 w2 ───n└──┬────┘      w2 ───n└──┬────┘     │
           z1                    z2         │
 in2 ─R1─C1┘            in3 ─R2─C2┘         └── to n of VDGA1 and VDGA2
 iref, f0_code[3:0], qh[3:0], ql[3:0] ── mirror_bank ── cell currents, buffer and clamp bias
 vcm (1 kOhm from the bench) ──┬── gates of cells B and C, clamp_bias ── w_clamp on w1 and w2
                               └── 30 pF MIM ── vss
```

Each VDGA is an Arbel-Goldminz cell A driving the inner node z and a current-controlled voltage amplifier of cells B and C, with a res_high_po lead resistor in series with its capacitor on the capacitor's bottom-plate side. The resistor cancels the lag of the w-node poles, which at 4 pF is no longer small against the loop, and the bottom plate hangs on the low-impedance side of it. A small MOS clamp on each w node stays off within vcm +- 0.3 V and returns, in overload, the current that cell C lacks where cell B has more units, which otherwise traps the filter in a limit cycle at the Q = 2 code. The datasheet (doc/datasheet.rst) gives ports, codes and the figures of every block.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff sim signoff/biquad.toml BENCH --corner CORNER` on the netlists that `make` writes; the whole set is rerun by `signoff run signoff/biquad.toml` in CI. Worst means the worst of the five corners.

| Row | Limit | tt | Worst (corner) | Bench | Status |
|---|---|---|---|---|---|
| BP f0, top f0 code | >= 20 MHz | 29.3 MHz | 22.6 MHz (ss_hot) | tune | met on the schematic |
| f0 tuning ratio, Q = 1 code | >= 2.5 | 9.55 | 9.03 (ff_hot) | tune | met |
| Q at the Q = 2 and 10 MHz codes | 1.7 to 2.3 | 1.99 | 1.74 (ss_cold), 2.21 (ff_hot) | q2 | met |
| the same, 30 mismatch samples at tt | 1.7 to 2.3 | 1.85 to 2.11 | | q2 | met |
| LP DC gain | within +-1 dB | -0.25 dB | -0.61 dB (ff_hot) | lp | met |
| BP THD, 50 mV peak, 10 MHz and Q = 1 codes | <= 2 % | 0.43 % | 0.71 % (ff_hot) | thd | met |
| LP noise, 100 kHz to 100 MHz (from .noise) | <= 400 uV rms | 207 uV | 224 uV (ss_hot) | noise | met |
| supply power, top codes | <= 16 mW | 11.6 mW | (tt only) | power | met |
| three-mode fit, worst deviation | <= 1 dB | 0.59 dB | (tt only) | modes | met |
| least f0 step over the 16 codes | >= 1 % | 3.88 % | 3.75 % (ff_hot) | sweep | met |
| ringing after a step, top codes | <= 0.5 | 0.035 | 0.084 (ff_hot) | step | met |
| CCVA phase margin, top codes | >= 60 deg | 76.6 deg | 76.4 deg (ss_cold) | ccva_loop | met |
| start-up settling, top codes | <= 10 us | 1.43 us | 1.46 us (ss_hot) | startup | met |
| Q at the Q = 2 and top f0 codes (project row) | 1.7 to 2.3 | 1.97 | 1.44 (ss_cold), 2.61 (ff_hot) | q2 | missed |
| least tail current over vcm +- 0.15 V, ss_cold (project rows) | >= 95 % | | 97.4 % (80 uA), 96.6 % (100 uA) | ag_window | met |
| BP f0 at typical (stretch) | >= 30 MHz | 29.3 MHz | | tune | missed |
| LP offset sigma, 30 samples (stretch) | <= 10 mV | 4.06 mV | | offset | met |

The one miss of a row is the project's own: Q at the Q = 2 code drifts over the corners at the top f0 code, because the corner and temperature of the series resistors do not follow gmC. At the 10 MHz code, which the specification binds, the error is a third as large. The model, the code register and its flow are not built yet, and no block is drawn, so f0 at the top code is judged on the schematic rather than on extracted VDGAs. signoff/pending lists all of these, together with the budgets of the plan and the block targets that the schematic misses (such as 29.3 MHz at the top code against a 33 MHz budget, and 0.49 to 0.63 pF on the w nodes against 0.4 pF), and doc/design_notes.rst gives the analysis.

![LP, BP and HP at tt](doc/modes_tt.png)

## Use

Two commands cover the work. The first builds the netlists and runs the filter's main job at typical (the three-mode response with its fit, and f0 at the top and bottom codes):

    make typical

The second runs the tests: the measurement package's pytest cases, then the sign-off run of every bench at every corner:

    make test

`make blocks` runs the block benches (Arbel-Goldminz cell, mirror bank, buffer, CCVA w nodes) and `make plots` remakes doc/modes_tt.png.

One VDGA is drawn in Magic by layout/vdga.tcl, which places the kit's generated devices and wires them by computed coordinates (layout/ag_unit.tcl draws each Arbel-Goldminz unit from the size table at the top of vdga.tcl). `make layout` writes the .mag cells and the GDS under build/layout, `make lvs` writes the LVS netlists under build/lvs, `make layout-check` extracts the block and fails on a floating deep n-well or an untied substrate, which Magic's DRC and LVS let through, and `make layout-plot` remakes doc/vdga_layout.png. The drawn block has its own configuration, `signoff run signoff/vdga.toml -j 2`, with DRC, LVS, extraction, the excess phase row on the extracted block and a planted layout fault.

![drawn VDGA](doc/vdga_layout.png)

## Tools

The project needs ngspice 45, xschem, the sky130A kit under PDK_ROOT, Python 3 with NumPy and pytest (matplotlib for the plot only), and the machine's `signoff` command, which is the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS there is signed off. The filter is SIGNOFF OPEN today: every item that fails is on signoff/pending, and CI prints that list. .ci/run installs the Python packages and Debian's make, patch and rsync, checks that the tools are there, and calls `make test`. It prints the run's time at its end as "whole run". On a clean clone with an empty HOME on 8 cores, the whole run (netlists, pytest and `signoff run` with the planted fault) took 75 s, and 81 s with the package installs.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | Magic Tcl scripts of the drawn VDGA |
| cells/ | leaf cells as xschem schematics (ag_cell and mirror_bank are typed out by the scripts beside them), ccva, vdga and biquad as SPICE |
| benches/ | ngspice decks of the sign-off rows, the fixture, the code table (codes.inc), and block benches under blocks/ |
| jamb_biquad/ | measurements taken from ngspice output (f0, Q, mode fit, THD, ringing, settling, loop gain, noise) |
| tests/ | pytest cases of the measurements; tests/cases holds inputs written for them, tests/faults the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
