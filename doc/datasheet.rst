jamb-biquad datasheet
=====================

jamb-biquad is a voltage-mode gm-C biquad for the monitor path of an optical-link transceiver on
SKY130. It is the three-input VDGA biquad of "CMOS realization of voltage differencing gain
amplifier (VDGA) and its application to biquad filter" (Satansup and Tangsrirat, section
"Application to electronically tunable biquad filter", Eq. 8 to 11). With gmA1 = gmA2 = gmA,
C1 = C2 = C, gmB1 = gmC2 = gmH and gmB2 = gmC1 = gmL, the filter has

    w0 = gmA / C,    Q = gmH / gmL,

and because beta1 beta2 = 1 at every Q code, the Q code does not move f0. The output is w2,
buffered by an n-type source follower into the monitor ADC's 1 pF sampling capacitor.

Unless a table says otherwise, every figure in this datasheet comes from the whole filter with
both VDGAs simulated from Magic's extraction of the drawn VDGA (layout/vdga.tcl, fingers merged
by scripts/merge_fingers.py) and the other blocks from their schematics, in the run that CI makes
(``signoff run signoff/biquad.toml``). Block figures come from the block benches on the
schematic, run by ``signoff sim signoff/biquad.toml BENCH --corner CORNER``.

Changes from the published form
-------------------------------

The published filter runs from a split 1.5 V supply with 20 pF capacitors. Each Arbel-Goldminz
signal path stacks two gate-source drops and two saturation voltages, and the kit's thresholds at
ss and -40 C sum to 2.1 V, which a 1.8 V rail cannot hold. The filter therefore runs from one
3.3 V rail on the 5 V devices, close to the published total. The capacitors are 4 pF, five times
smaller, so that f0 reaches 20 MHz with less than 1 mS of gm. At 4 pF the w-node capacitance of
0.58 to 0.71 pF (bench ccva_w at tt, before wiring) is no longer small against C, and a lead in
series with each capacitor cancels the lag of the w-node poles.

Tracking lead
-------------

Each lead is a pfet in triode (216/0.5 um in 16 fingers, about 330 Ohm at tt) between z and the
capacitor's top plate. Its gate is set by lead_bias, a replica (four 48/0.5 devices in series, so
that its mismatch is small) whose source sits on vcm and which carries 20 uA from the bank. The
lead's resistance therefore follows the cells' gm over process and supply, and in part over
temperature (R gmC is 0.253 at tt, 0.274 at ss_cold and 0.238 at ss_hot, bench lead). The gate
of each lead is fed through five 0.42/20 nfets in triode (about 1 MOhm) and is not decoupled, so
it rides on z above about 1 MHz. The triode lead's n-well sits on the top plate, so the z swing leaves
its conductance unchanged (under 0.01 % over z +- 70 mV, bench lead). The replica's sink is a
wide uncascoded device (320/8) that holds 97.6 % of its diode's current with 0.24 V across it at
ss_cold, and a push source returns the replica's current into vcm, so the 1 kOhm from the bench
carries no bias current. The capacitor's bottom plate faces the driven pin.

The lag that the triode lead cancels is budgeted by its parts at the 10 MHz code (10.67 MHz, tt, block
benches on the schematic): the w1 and w2 poles at 215 and 175 MHz (ccva_w, Q = 1 code) lag by
0.050 and 0.061 rad, and each integrator's cells A and B add 0.0075 and 0.0047 rad of their own
(ag_phase), 0.135 rad in all. The MIM corner moves the lags and not the triode lead, so it leaves Q times
0.115 times that sum, 0.031 at the Q = 2 code, against the budget of 0.03; the drawn wiring adds
to the lags, and the residual shows in Q over the corners.

Overload clamp
--------------

Where a CCVA's cell B has more units than its cell C (VDGA1 above the Q = 1 code), an overload of
z lets cell B deliver more current than cell C can return, so w runs to a rail and the loop can
fall into a limit cycle. Each w node therefore carries a small clamp (w_clamp), a p device that
sinks current above vcm + 0.3 V and an n device that sources it below vcm - 0.3 V. Replicas in
clamp_bias set their gates from a 30 kOhm string on each side of vcm. Inside the deadband the
clamps sit far in weak inversion and add about 30 fF to w, so a signal at w of more than about
0.25 V peak engages them. Their bodies sit on the rails, so no well hangs on w. THD is specified at the Q = 1 code, where w carries about 50 mV.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply
   * - vcm
     - input
     - vdd/2
     - from the bench through 1 kOhm, decoupled on chip by 30 pF of MIM, drives gates only
   * - iref
     - input
     - 20 uA into the pin
     - the only bias input, pin at about 1.13 V
   * - in1
     - input
     - vcm +- 20 mV DC
     - LP input; tied to vcm when unused, since it sets the output's DC level
   * - in2, in3
     - input
     - any DC
     - BP and HP inputs through the capacitors; source impedance at most 20 Ohm; tied to vss
       when unused
   * - f0_code0 to f0_code3
     - input
     - 1.8 V CMOS
     - static f0 code, IBA = 6.875 uA (1 + f0_code)
   * - qh0 to qh3, ql0 to ql3
     - input
     - 1.8 V CMOS
     - static decoded Q lines: extra current kH x 10 uA in each H cell and kL x 10 uA in each
       L cell
   * - out
     - output
     - 0.48 V (ss_cold) to 1.00 V (ff_hot), 0.74 V at tt
     - one gate-source drop below w2, drives 1 pF

Codes
-----

The f0 code sets the current of both cells A, IBA = IU (1 + f0_code) with IU = 6.875 uA, so the
top code runs cell A at 110 uA. The 10 MHz code is code 3 (BP f0 10.67 MHz at tt). Both are
defined once, in benches/codes.inc.

.. list-table:: BP f0 at the Q = 1 code, tt (bench sweep)
   :header-rows: 1

   * - f0 code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - f0 (MHz)
     - 3.01
     - 5.76
     - 8.30
     - 10.67
     - 12.89
     - 14.98
     - 16.94
     - 18.81
   * - f0 code
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - f0 (MHz)
     - 20.58
     - 22.26
     - 23.87
     - 25.40
     - 26.86
     - 28.27
     - 29.61
     - 30.91

Each H and L cell is two Arbel-Goldminz units, a base unit at I1 = 80 uA and an extra unit whose
current the decoded Q lines set. The Q = 1 code (q = 3) leaves both extra units off, so the H
and L cells are equal. Above it the extra H unit rises and below it the extra L unit. The smaller
of the two cells therefore always stays at the Q = 1 current, and at the Q = 2 code (q = 7) the H
cell is two units at nearly equal density. The benches drive the lines from the table in
benches/codes.inc, and the decoder of the code register (rtl/biquad_qdecode.sv) is typed out from
the same table. The logic bench compares the two after every clock and reset edge.

.. list-table:: Q codes, measured at the 10 MHz code (bench sweep)
   :header-rows: 1

   * - q
     - target Q
     - kH
     - kL
     - Q at tt
     - Q at ss_cold
     - Q at ff_hot
   * - 0
     - 0.59
     - 0
     - 6
     - 0.585
     - 0.572
     - 0.600
   * - 1
     - 0.71
     - 0
     - 3
     - 0.719
     - 0.700
     - 0.742
   * - 2
     - 0.84
     - 0
     - 2
     - 0.797
     - 0.772
     - 0.826
   * - 3
     - 1.00
     - 0
     - 0
     - 1.058
     - 1.013
     - 1.101
   * - 4
     - 1.19
     - 1
     - 0
     - 1.276
     - 1.208
     - 1.368
   * - 5
     - 1.41
     - 2
     - 0
     - 1.413
     - 1.333
     - 1.526
   * - 6
     - 1.68
     - 5
     - 0
     - 1.744
     - 1.629
     - 1.894
   * - 7
     - 2.00
     - 8
     - 0
     - 1.984
     - 1.841
     - 2.170

Only the Q = 1 and Q = 2 codes are bound. The table was trimmed at tt on the extracted VDGAs:
kH = 8 at the Q = 2 code gives two equal units. Each line steps the extra unit by 10 uA, 12.5 %
of I1, which moves Q by 6 to 9 %, and the Q = 1 code reads 5.8 % above 1 because of the loop's
residual lag there, which no line can trim. The codes q = 2, 3 and 4 therefore read -5.2, +5.8
and +7.3 % off their targets at tt, and the others within 4 %.

Performance
-----------

.. list-table:: Whole filter, both VDGAs extracted
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - BP f0, top code, Q = 1 (MHz)
     - tune
     - 30.91
     - 33.34
     - 23.73
     - 42.70
     - 27.70
   * - tuning ratio, top over bottom code
     - tune
     - 10.25
     - 9.99
     - 10.24
     - 10.30
     - 9.61
   * - Q, Q = 2 and 10 MHz codes
     - q2
     - 1.984
     - 1.842
     - 1.940
     - 2.014
     - 2.169
   * - Q, 30 samples, least and greatest
     - q2
     - 1.864, 2.046
     - 1.725, 1.915
     - 1.844, 1.988
     - 1.862, 2.102
     - 2.029, 2.216
   * - Q, Q = 2 and top f0 codes
     - q2
     - 1.922
     - 1.598
     - 1.807
     - 2.028
     - 2.482
   * - vcm ripple at the BP centre (% of w2)
     - q2
     - 3.17
     - 2.85
     - 2.73
     - 3.72
     - 3.23
   * - LP DC gain (dB)
     - lp
     - -0.246
     - -0.262
     - -0.318
     - -0.212
     - -0.607
   * - buffer gain (dB)
     - lp
     - -0.212
     - -0.224
     - -0.277
     - -0.182
     - -0.227
   * - buffer sink margin at out's lowest (mV)
     - lp
     - 271
     - 67
     - 58
     - 486
     - 491
   * - BP THD, 50 mV peak (%)
     - thd
     - 0.56
     - 0.71
     - 0.62
     - 0.68
     - 0.95
   * - LP noise, 100 kHz to 100 MHz (uV rms, from .noise)
     - noise
     - 159
     - 131
     - 173
     - 139
     - 170
   * - least f0 step (%)
     - sweep
     - 4.38
     - 4.37
     - 4.31
     - 4.38
     - 4.11
   * - step decay, fifth over first extreme
     - step
     - 0.039
     - 0.017
     - 0.027
     - 0.052
     - 0.080
   * - CCVA phase margin, worse loop (deg)
     - ccva_loop
     - 81.3
     - 81.0
     - 81.4
     - 81.1
     - 83.2
   * - start-up settling (us)
     - startup
     - 2.87
     - 2.87
     - 3.25
     - 2.54
     - 2.81

At tt only: supply power at the top f0 and Q = 2 codes is 14.2 mW (bench power), and the worst
deviation of LP, BP and HP from one fitted biquad over f0/10 to 3 f0 is 0.27 dB at the 10 MHz and
Q = 1 codes (bench modes, fitted f0 10.52 MHz and Q 1.10). The LP output offset from mid-rail has a
sigma of 2.83 mV over 30 samples (bench offset; its mean of about -0.9 V is the buffer's level
shift). Both CCVA loops are probed in place, VDGA1's at q = 0 (81.3 deg at tt) and VDGA2's at
q = 7 (83.4 deg).

The fit lets each mode keep its own passband gain. The fitted gains at tt are 0.96 (LP), 0.90
(BP at its centre) and 0.81 (HP). BP and HP lose more than LP because the z-node capacitance
(about 0.4 pF of cell B inputs, the triode lead's junctions and the drawn wiring) divides the signal that
enters through the capacitors.
Above 70 MHz the LP stopband rises to about -23 dB at 300 MHz through feedthrough, as the plot
shows.

.. image:: modes_tt.png

The noise figure is the integral of the .noise spectrum at out, with every device's term checked
to be positive. ngspice has no noise in a transient run, so the figure is an estimate from .noise.

Blocks
------

.. list-table:: Block benches, schematic (make blocks)
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Bench, corner
   * - ag_cell
     - gm at IB = 5, 10, 20, 40, 80 uA (mS)
     - 0.069, 0.134, 0.253, 0.455, 0.765
     - ag_gm, tt
   * - ag_cell
     - input capacitance inp, inn; output capacitance (fF)
     - 104, 108; 20
     - ag_gm, tt
   * - ag_cell
     - supply current at 80 uA, IB aside (mA)
     - 0.323
     - ag_gm, tt
   * - ag_cell
     - r_z at 15 uA and 80 uA (kOhm)
     - 2123, 268
     - ag_rz, tt
   * - ag_cell
     - r_z at 15 uA and 80 uA (kOhm)
     - 2501, 306
     - ag_rz, ss_hot
   * - ag_cell
     - least tail current over vcm +- 0.15 V at 80, 110, 150 uA (%)
     - 97.4, 96.8, 94.5
     - ag_window, ss_cold
   * - ag_cell
     - p-side and whole-stack headroom at 80 uA (V)
     - 0.169, 0.355
     - ag_window, ss_cold
   * - ag_cell
     - second and third harmonic, 50 mV peak at 15 uA (%)
     - 0.10, 0.57
     - ag_hd, tt
   * - ag_cell
     - own phase of gm, cell A at 27.5 uA and 10 MHz, at 110 uA and 30 MHz (deg)
     - -0.43, -0.74
     - ag_phase, tt
   * - ag_cell
     - own phase of gm, a unit at 80 uA at 10 MHz and 30 MHz (deg)
     - -0.27, -0.82
     - ag_phase, tt
   * - ccva
     - w1 and w2 capacitance, Q = 1 code, before wiring (fF)
     - 581, 714
     - ccva_w, tt
   * - ccva
     - w1 and w2 pole, Q = 1 code (MHz)
     - 215, 175
     - ccva_w, tt
   * - ccva
     - resistance that cancels both w lags, Q = 1 and Q = 2 codes (Ohm)
     - 207, 159
     - ccva_w, tt
   * - lead, lead_bias
     - lead resistance (Ohm); R gmC; replica current against its diode (%)
     - 328; 0.253; 99.5
     - lead, tt
   * - lead, lead_bias
     - R gmC at ss_cold, ss_hot, ff_cold, ff_hot
     - 0.274, 0.238, 0.277, 0.240
     - lead
   * - mirror_bank
     - iba at codes 0 and 15; ih, il; ihx at kH = 8; ibuf (uA)
     - 6.95, 111.2; 80.9; 80.9; 20.2
     - bank_dc, tt
   * - mirror_bank
     - clamp bias lines iup, ign, igp, isink (uA)
     - 20.2, 10.1, 10.1, 20.2
     - bank_dc, tt
   * - mirror_bank
     - overhead current (mA); worst output error over 0.6 to 1.5 V (%)
     - 0.291; 1.14
     - bank_dc, tt
   * - mirror_bank
     - least device noise term; negative or NaN terms
     - 2.4e-10; 0
     - bank_noise, tt
   * - sf_buffer
     - gain (dB), bandwidth into 1 pF (MHz), input capacitance (fF)
     - -0.21, 807, 28.7
     - buf_ac, tt
   * - sf_buffer
     - supply current (mA), output noise (uV rms), sink margin (mV)
     - 0.474, 58.6, 273
     - buf_ac, tt
   * - sf_buffer
     - THD, 50 mV peak at 10 MHz (%)
     - 0.015
     - buf_thd, tt

The bank's currents read about 1.1 % high at tt because the bench's iref includes the current of
its 10 MOhm source resistance. The triode lead is about 1.6 times the resistance that ccva_w asks at the
Q = 2 code, because the drawn wiring on z and w adds lag of its own. It was sized on the whole
filter with both VDGAs extracted.

Drawn VDGA
----------

One VDGA is drawn by layout/vdga.tcl in Magic from the kit's device generators: cell A, cells B
and C with their extra units side by side, the w clamp, the triode lead and its feed beside z, and the
4 pF capacitor as four 22.36 um units with the bottom plate on the cap port. Each doublet is one
diffusion of 16 fingers in the order A A B A A B A A. The n doublets sit in isolated p-wells on
their common sources, the p doublets and the replica pair in n-wells on theirs. The block covers
64,645 um2 and signs off in signoff/vdga.toml: no DRC error
in KLayout's deck or Magic's full rules, LVS matched, and the planted layout fault (the triode lead's
gate on z) caught by LVS.

.. list-table:: Extracted wiring and well capacitance of the drawn VDGA
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Schematic estimate before drawing (fF)
   * - z
     - 189
     - 10
   * - w, wf
     - 91, 137
     - 20 (on w)
   * - cap (bottom plate), to vss
     - 45
     - 40
   * - top plate, besides the capacitor's own fringe to the bottom plate
     - 76
     - none
   * - doublets' common sources, each
     - 36 to 99
     - 30 to 50 (wells)

The excess phase of one VDGA as an integrator at 33 MHz, the top f0 code and the Q = 1 code
(bench vdga_phase on the extracted block) is -3.9 deg at tt, -0.3 at ss_cold, -3.5 at ss_hot,
-3.6 at ff_cold and -9.8 at ff_hot (``signoff run signoff/vdga.toml``), against the loop-phase
budget of +-0.86 deg, which the design misses for the same reason as Q at the Q = 2 code and the
top f0 code.

.. image:: vdga_layout.png

Crossings of the ranges
-----------------------

The crossings of the operating ranges were run outside CI with both VDGAs extracted (``make
crossings``). Every binding row held at each of them, and the design notes give the table.
Q at the Q = 2 and 10 MHz codes stayed within 1.728 to 2.164 over 30 samples at each crossing,
THD within 1.24 %, and f0 at the top code at or above 23.2 MHz.

Not yet shown
-------------

The Python model of errors and noise and the code register's OpenROAD flow are not built. These
and the misses above are listed in signoff/pending.
