jamb-biquad datasheet
=====================

jamb-biquad is an electronically tunable voltage-mode gm-C biquad for the monitor path of an
optical-link transceiver on SKY130. It band-limits the supervisory and pilot-tone band from the
monitor photodiode amplifier ahead of the monitor ADC. The filter is the three-input VDGA biquad
of "CMOS realization of voltage differencing gain amplifier (VDGA) and its application to biquad
filter" (Satansup and Tangsrirat, section "Application to electronically tunable biquad filter",
Eq. 8 to 11): two VDGAs built only from Arbel-Goldminz transconductance cells and two floating
4 pF MIM capacitors. With gmA1 = gmA2 = gmA, C1 = C2 = C, gmB1 = gmC2 = gmH and
gmB2 = gmC1 = gmL, the filter has

    w0 = gmA / C,    Q = gmH / gmL,

and because beta1 beta2 = 1 at every Q code, the Q code does not move f0. LP, BP and HP are
selected by the input that carries the signal (in1, in2 or in3). The output is w2, buffered by an
n-type source follower into the monitor ADC's 1 pF sampling capacitor. A 4-bit f0 code sets f0
from 3 to 30 MHz at typical, and a 3-bit Q code sets Q from 0.59 to 2 through the code register,
a small synthesised block on the 1.8 V logic supply. A 4-bit lead trim, set once for each die at
27 C and 3.3 V, holds Q at the Q = 2 code over the MIM corner and mismatch.

::

    in1 --p+-------+w1        p+-------+w2 --+-- sf_buffer -- out (1 pF ADC load)
           | VDGA1 +-----------+ VDGA2 +-----+
    w2 ---n+--+----+    w2 ---n+--+----+     |
              z1                  z2         +-- to n of VDGA1 and VDGA2
    in2 -C1-lead1        in3 -C2-lead2
    iref, f0_code, qh, ql -- mirror_bank -- cell currents, buffer, clamp and lead bias
    lt0 to lt3 -- lead_bias (R gm servo) -- gls, the sinks of both leads' level shifts
    vcm (1 kOhm from the source) -- gates of cells B and C, 30 pF MIM to vss

Each VDGA is an Arbel-Goldminz cell A, whose current gmA (v_p - v_n) drives the inner node z,
and a current-controlled voltage amplifier of cells B and C: cell B drives gmB (v_z - v_cm) into
w and cell C, with its inverting input on w, returns gmC (v_cm - v_w), so w - vcm =
(gmB / gmC)(z - vcm). The filter runs from one 3.3 V supply on the 5 V devices
(nfet_g5v0d10v5 and pfet_g5v0d10v5).

Sources of the figures
----------------------

Every figure names its bench and its source. Unless a table says otherwise, filter figures come
from the run that CI makes, ``signoff run signoff/biquad.toml``, with both VDGAs simulated from
Magic's extraction of the drawn VDGA (layout/vdga.tcl, fingers merged by
scripts/merge_fingers.py) and the other blocks from their schematics. Block figures come from the
block benches on the schematic (``make blocks``). Model figures come from the model bench (in the
same CI run) or from ``make sweep``. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V,
-40 C, high resistors and MIM), ss_hot (ss, 3.0 V, 85 C, high), ff_cold (ff, 3.6 V, -40 C, low)
and ff_hot (ff, 3.6 V, 85 C, low). Mismatch rows use 30 samples with fixed seeds at every corner.

Changes from the published form
-------------------------------

The published filter runs from a split supply of +-1.5 V with 20 pF capacitors. Two changes were
made, each for a reason of the process.

3.3 V on the 5 V devices instead of +-1.5 V
   Each Arbel-Goldminz signal path stacks an n pair and a p pair with their tails, two
   gate-source drops and two saturation voltages. The kit's thresholds at ss and -40 C are about
   0.94 V (n) and 1.17 V (p), 2.1 V before any overdrive, which the core's 1.8 V devices and
   supply cannot hold. The filter therefore runs from one 3.3 V supply (3.0 to 3.6 V) on the 5 V
   devices, close to the published 3 V total, with vcm at mid-rail in place of ground.

4 pF instead of 20 pF
   f0 = gmA / C must reach 20 MHz at ss and 85 C at the top code. With 20 pF that needs about
   3 mS per cell A, with 4 pF 0.9 mS, which keeps the power near 14 mW and the two capacitors
   at 4 x 1 pF MIM units each. At 4 pF the w-node capacitance of 0.6 to 0.8 pF is no longer small
   against C. Its lag raises Q by Q times the lag, and at the top codes the uncompensated loop
   would oscillate, so a triode lead in series with each capacitor cancels it.

Lead, servo and trim
--------------------

Each lead is a pfet in triode (216/0.5 um in 16 fingers, about 320 Ohm at tt) between z and the
capacitor's top plate, and its n-well sits on the top plate, so the z swing leaves its
conductance nearly unchanged. Its gate sits one level shift below its own top plate. An n
follower (6/6) senses the top plate with its gate alone, so nothing draws DC current from z or
the top plate, and its body sits on its source in an isolated p-well, so the shift does not
depend on z's DC level. Its sink (160/8) hangs on the servo line gls. The follower drives the
gate through four 0.42/20 nfets in triode (about 800 kOhm), so the channel bootstraps the gate
to z above about 1 MHz. The lags of the two paths cancel, and the sense adds little conductance
at the top plate up to 12 MHz.

lead_bias holds R gm constant. A replica Arbel-Goldminz unit (ag_rep) runs at one eighth of the
80 uA unit current, with every W/L divided by eight, so its gm/I and its temperature slope
follow cells B and C. It takes 40 mV across a poly resistor R_in, which carries a bank-derived
current I_in, and drives its output current through a replica triode device: two strings of
eight of the triode lead's fingers, 64 lead resistances in all. The replica's gate sits one follower
shift, copied from the leads', below the strings' midpoint, so the drop's square term cancels.
An error amplifier with a p pair and a dominant pole of 0.8 pF on gls drives the sinks' line.
It holds the replica's drop at I_k R_k, where R_k is two units of R_in and I_k = (40 + lead_trim)
units of the same current source. Then

    R gm = (I_k / I_in) (R_k / R_in) / 8,

a ratio of matched currents and matched resistors that neither the supply nor the process
enters. The amplifier sees both leads' sinks as its load. A divider with equal arms, fed the
nominal load by a p mirror, holds the replica's midpoint within 50 mV of the top plates' level,
so the replica's sink and the leads' sinks see the same drain voltage. The servo and both level
shifts draw 114 uA at tt and 108 to 127 uA over the corners (bench lead, schematic).

lead_trim scales I_k in equal steps of 1/(40 + code) of R (2.5 % at code 0, 1.8 % at code 15).
R at code 0 is 0.73 of R at code 15. The trim takes out the MIM corner, which the triode lead cannot
follow (the lags scale with 1/C and the triode lead's phase gm R does not), and the static mismatch of
the triode lead path. It is set once for each die on a test floor, as below, and then held at every
temperature and supply.

Setting the trim
   At 27 C and 3.3 V, with the top f0 code and the Q = 2 code loaded, in1 tied to the filter's vcm
   pin, as in BP use, and never to a separate mid-rail source, which reads Q lower and trims to a
   lower code, in3 at vss and in2 driven through 20 Ohm, Q is measured from the -3 dB points of the
   BP response. The vcm pin carries the filter's own signal ripple, and in1 returns it through cell
   A of VDGA1, so Q depends on how in1 is tied. 1/Q falls almost linearly with the code, so two
   codes (3 and 11) give the code for Q = 2, and the two codes around it are measured as well. The
   code whose Q lies nearest 2 is kept. The q2 bench does exactly this for each corner's process
   and passives and each sample's own mismatch, then measures at the corner's own temperature and
   supply with the code held.

Source impedance
   The source that drives in2 or in3 is in series with C, so its resistance adds lead phase. With
   the trim found through 20 Ohm and held, a 0 Ohm source raises Q at the Q = 2 code by 1.1 % at
   the 10 MHz code (2.052 to 2.074) and by 2.8 % at the top code (2.013 to 2.070). These figures
   are from ``signoff sim`` of the plain BP deck benches/q2.sp at tt with ``--at source_ohm=0.001,20``
   and lead_trim 4, the code tt trims to, on the extracted VDGAs.

The lag that the triode lead cancels is budgeted by its parts at the 10 MHz code (ccva_w, ag_phase, block
benches on the schematic). The w nodes lag by 0.050 and 0.061 rad, and each integrator's cells A
and B add 0.0075 and 0.0047 rad of their own.

Overload clamp
--------------

Where a CCVA's cell B has more units than its cell C (VDGA1 above the Q = 1 code), an overload of
z lets cell B deliver more current than cell C can return, so w runs to a rail and the loop can
fall into a limit cycle. Each w node therefore carries a small clamp (w_clamp), a p device that
sinks current above vcm + 0.3 V and an n device that sources it below vcm - 0.3 V. Replicas in
clamp_bias set their gates from a 30 kOhm string on each side of vcm. Inside the deadband the
clamps sit in weak inversion and add about 30 fF to w. At rest each clamp conducts 0.07 to
0.08 uA at tt and 0.49 (p) and 0.56 uA (n) at ff_hot (bank_dc, schematic). A signal at w of
more than about 0.25 V peak engages them. Their bodies sit on the rails, so no well hangs on w. THD is
specified at the Q = 1 code, where w carries about 50 mV.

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
     - LP input; tied to the vcm pin when unused and during the trim (Setting the trim); its DC
       level sets the output's
   * - in2, in3
     - input
     - any DC
     - BP and HP inputs through the capacitors; source impedance at most 20 Ohm; tied to vss
       when unused
   * - f0_code0 to f0_code3
     - input
     - 1.8 V CMOS
     - static f0 code from the code register, IBA = 6.875 uA (1 + f0_code)
   * - qh0 to qh3, ql0 to ql3
     - input
     - 1.8 V CMOS
     - static Q lines from the code register's decoder: extra current kH x 10 uA in each H cell
       and kL x 10 uA in each L cell
   * - lt0 to lt3
     - input
     - 1.8 V CMOS
     - static lead trim from the code register, set once for each die at 27 C and 3.3 V as
       Setting the trim gives
   * - out
     - output
     - 0.48 V (ss_cold) to 1.00 V (ff_hot), 0.74 V at tt
     - one gate-source drop below w2, drives 1 pF

Codes
-----

The f0 code sets the current of both cells A, IBA = IU (1 + f0_code) with IU = 6.875 uA, so the
top code runs cell A at 110 uA. The 10 MHz code is code 3. ss_hot gives the lowest f0 at every
code and ff_cold the highest, so the table gives those corners beside tt (bench sweep, Q = 1
code, ``signoff sim signoff/biquad.toml sweep --corner tt,ss_hot,ff_cold``, the run of
``make plots``, extracted VDGAs).

.. list-table:: BP f0 (MHz) at the Q = 1 code
   :header-rows: 1

   * - f0 code
     - tt
     - ss_hot
     - ff_cold
     - f0 code
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 3.01
     - 2.32
     - 4.15
     - 8
     - 20.58
     - 15.85
     - 28.27
   * - 1
     - 5.76
     - 4.44
     - 7.89
     - 9
     - 22.26
     - 17.14
     - 30.62
   * - 2
     - 8.30
     - 6.40
     - 11.35
     - 10
     - 23.87
     - 18.37
     - 32.85
   * - 3
     - 10.67
     - 8.23
     - 14.60
     - 11
     - 25.40
     - 19.54
     - 34.99
   * - 4
     - 12.89
     - 9.94
     - 17.64
     - 12
     - 26.86
     - 20.66
     - 37.04
   * - 5
     - 14.98
     - 11.55
     - 20.51
     - 13
     - 28.27
     - 21.73
     - 39.01
   * - 6
     - 16.94
     - 13.07
     - 23.23
     - 14
     - 29.61
     - 22.75
     - 40.91
   * - 7
     - 18.81
     - 14.50
     - 25.81
     - 15
     - 30.91
     - 23.73
     - 42.70

Each H and L cell is two Arbel-Goldminz units, a base unit at I1 = 80 uA and an extra unit whose
current the decoded Q lines set, kH or kL times 10 uA. The Q = 1 code (q = 3) leaves both extra
units off, so the H and L cells are equal. Above it the extra H unit rises and below it the extra
L unit, so the smaller cell always stays at the Q = 1 current. Only the Q = 1 and Q = 2 codes are
bound. The table gives Q at the 10 MHz code at tt and at the two corners that bound Q
(bench sweep in the CI run, extracted VDGAs).

.. list-table:: Q codes at the 10 MHz code
   :header-rows: 1

   * - q
     - target 2^((q - 3)/4)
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

The table was trimmed at tt on the extracted VDGAs, with kH = 8 at the Q = 2 code. Each line
steps the extra unit by 12.5 % of I1, which moves Q by 6 to 9 %, and the Q = 1 code reads 5.8 %
above 1 because of the loop's residual lag there, which no line can trim. The codes q = 2, 3 and
4 therefore read -5.2, +5.8 and +7.3 % off their targets at tt, the others within 4 %.

Code register
-------------

The code register (rtl/biquad_ctrl.sv, synthesisable SystemVerilog) holds both codes and drives
the filter's code lines as static register outputs. One clock edge with load high takes f0_in
and q_in together, so the filter never sees a new f0 code with an old Q code. The Q code is
decoded in the register (rtl/biquad_qdecode.sv) into the extra-unit lines of the mirror bank. The
decoder and the reset values are typed out from benches/codes.inc by ``make rtl``
(scripts/qdecode_sv.py), the table that the analog benches read, so the two cannot differ.

The trim is loaded on its own strobe, trim_load, because it is set once for each die at 27 C
and 3.3 V on the test floor while f0 and Q are loaded in use. A reset returns it to the typical
code of the code table (lead_trim_typical), so the die's code must be loaded again after every
reset.

.. list-table:: Ports of biquad_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - 50 MHz clock
   * - rst_n
     - input
     - 1
     - reset, active low, asserted asynchronously
   * - load
     - input
     - 1
     - loads f0_in and q_in on the rising clock edge
   * - f0_in, q_in
     - input
     - 4, 3
     - next f0 code and Q code
   * - f0_code
     - output
     - 4
     - to f0_code0 to f0_code3 of the filter
   * - qh, ql
     - output
     - 4, 4
     - to qh0 to qh3 and ql0 to ql3 of the filter
   * - trim_load
     - input
     - 1
     - loads trim_in on the rising clock edge
   * - trim_in
     - input
     - 4
     - next lead trim code
   * - lead_trim
     - output
     - 4
     - to lt0 to lt3 of the filter

.. list-table:: Register map
   :header-rows: 1

   * - Field
     - Bits
     - Reset
     - Meaning
   * - f0_code
     - 4
     - 3
     - the 10 MHz code, IBA = IU (1 + f0_code)
   * - qh (kH)
     - 4
     - 0
     - decode of q_in, 0, 0, 0, 0, 1, 2, 5, 8 for q = 0 to 7
   * - ql (kL)
     - 4
     - 0
     - decode of q_in, 6, 3, 2, 0, 0, 0, 0, 0 for q = 0 to 7
   * - lead_trim
     - 4
     - 4
     - the servo's reference in 16 equal steps, typical code lead_trim_typical

The reset values are the 10 MHz and Q = 1 codes and the typical trim, a stable filter. The logic
bench (Icarus, command bench logic) loads every f0 and Q code in both orders and all 128 pairs,
every lead trim code alone, together with a code load and back to back, holds both strobes low
while the inputs change, asserts reset three times (once with both strobes high), and checks
every output after every clock and reset edge against a model whose table ngspice reads from
benches/codes.inc: 850 checks, 0 failures, and no X or Z bit after reset (logic_bench and
logic_reset). With two decoder entries swapped it counts 149 failures, and with the trim loaded
on the code strobe 355 (the two planted logic faults).

The register goes through the stock OpenROAD flow on sky130hd (command bench flow, flow/config.mk
and flow/constraint.sdc) at 50 MHz on a 60 um square die with a 50 um core. It has 15 flip-flops
and 119 cells besides fill, routes with no DRC or antenna violation, and OpenSTA on
the final netlist and its parasitics with a 5 % derate gives a worst slack of 0.275 ns at the
slow corner (ss, 100 C, 1.60 V) and 0.106 ns at the fast one (ff, -40 C, 1.95 V), both hold.
The SDC takes the inputs, the trim's among them, from a register on the same clock (8 ns late, 1 ns early) and keeps a loose
output budget of 4 ns, since the code lines set static switches that settle in microseconds.

Performance
-----------

Every row of the specification, with its figure at tt and at its worst corner, from the CI run
of this release (``signoff run signoff/biquad.toml``). Extracted means both VDGAs extracted and
the other blocks schematic. The project's own rows and the stretch rows follow the binding ones.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 26 11 11 20 12 20

   * - Row (bench)
     - Limit
     - tt
     - Worst (corner)
     - Status
     - Source
   * - f0_top, BP f0 at the top f0 code, Q = 1 code (tune)
     - >= 20 MHz
     - 29.97 MHz
     - 22.99 MHz (ss_hot)
     - met
     - extracted
   * - tuning_ratio, top over bottom f0 code (tune)
     - >= 2.5
     - 10.03
     - 9.24 (ff_hot)
     - met
     - extracted
   * - q2, Q at the Q = 2 and 10 MHz codes, in2 through 20 Ohm, trimmed, worst in1 level (q2)
     - 1.7 to 2.3
     - 2.088
     - 2.064 (ss_cold), 2.186 (ff_hot)
     - met
     - extracted
   * - q2_mismatch, the same over 30 samples at each corner (q2)
     - 1.7 to 2.3
     - 2.038 to 2.150
     - 1.942 (ss_cold), 2.253 (ff_hot)
     - met
     - extracted, 150 samples
   * - lp_gain, LP DC gain in1 to out (lp)
     - +-1 dB
     - -0.24 dB
     - -0.60 dB (ff_hot)
     - met
     - extracted
   * - thd, BP THD of a 50 mV peak tone at the centre (thd)
     - <= 2 %
     - 0.61 %
     - 0.97 % (ff_hot)
     - met
     - extracted
   * - noise, LP output noise 100 kHz to 100 MHz (noise)
     - <= 400 uV rms
     - 160 uV
     - 172 uV (ss_hot)
     - met
     - extracted, .noise
   * - power, top f0 code and q = 7 (power)
     - <= 16 mW
     - 14.41 mW
     - tt only
     - met
     - extracted
   * - function_typical, LP, BP and HP against one fitted biquad (modes)
     - <= 1 dB
     - 0.30 dB
     - tt only
     - met
     - extracted
   * - function_corners, least f0 step over the 16 codes (sweep)
     - >= 1 %
     - 4.22 %
     - 3.89 % (ff_hot)
     - met
     - extracted
   * - stability, decay of successive extremes after a step (step)
     - <= 0.5
     - 0.046
     - 0.094 (ff_hot)
     - met
     - extracted
   * - ccva_stability, phase margin of both CCVA loops in place (ccva_loop)
     - >= 60 deg
     - 82.0 deg
     - 81.7 deg (ss_cold)
     - met
     - extracted
   * - startup, settling from a supply ramp (startup)
     - <= 10 us
     - 6.02 us
     - 6.51 us (ss_hot)
     - met
     - extracted
   * - model_agreement, model BP f0 against the transistors, 10 MHz code (model)
     - <= 5 %
     - 1.49 %
     - 1.71 % (ff_cold)
     - met
     - model against extracted
   * - logic_bench, failures of the code register's bench (logic)
     - 0
     - 0
     - tt only
     - met
     - RTL in Icarus
   * - logic_reset, outputs unknown after reset (logic)
     - 0
     - 0
     - tt only
     - met
     - RTL in Icarus
   * - flow_violations, routing DRC and antenna (flow)
     - 0
     - 0
     - one run
     - met
     - OpenROAD flow
   * - slack_slow, worst setup or hold slack, ss 100 C 1.60 V, 5 % derate (flow)
     - >= 0 ns
     - 0.275 ns
     - one run
     - met
     - OpenSTA, final netlist
   * - slack_fast, worst setup or hold slack, ff -40 C 1.95 V, 5 % derate (flow)
     - >= 0 ns
     - 0.106 ns
     - one run
     - met
     - OpenSTA, final netlist
   * - q2_top, Q at the Q = 2 and top f0 codes, trimmed (q2, project row)
     - 1.7 to 2.3
     - 2.053
     - 1.912 (ss_cold), 2.363 (ff_hot)
     - missed, out of reach
     - extracted
   * - q2_top_mismatch, the same over 30 samples at each corner (q2, project row)
     - 1.7 to 2.3
     - 1.979 to 2.078
     - 1.830 (ss_cold), 2.408 (ff_hot)
     - missed, out of reach
     - extracted, 150 samples
   * - lead_tracking, R gmC against its own 27 C value (lead, project row)
     - +-3 %
     - 0 %
     - +2.21 % (ss_cold), -1.91 % (ff_hot)
     - met
     - schematic
   * - servo_stability, phase margin of the servo in place (servo_loop, project row)
     - >= 60 deg
     - 68.2 deg
     - 68.0 deg (ss_hot)
     - met
     - extracted VDGAs, servo schematic
   * - servo_current, servo and both level shifts (lead, project row)
     - <= 150 uA
     - 114 uA
     - 127 uA (ff_cold)
     - met
     - schematic
   * - window_unit, least tail current at 80 uA over vcm +- 0.15 V (ag_window, project row)
     - >= 95 %
     - ss_cold only
     - 97.4 % (ss_cold)
     - met
     - schematic
   * - window_top, the same for cell A (ag_cell_a) at 110 uA (ag_window, project row)
     - >= 95 %
     - ss_cold only
     - 96.7 % (ss_cold)
     - met
     - schematic
   * - f0_top_30, BP f0 at the top code at typical (tune, stretch)
     - >= 30 MHz
     - 29.97 MHz
     - tt only
     - missed by 0.1 %
     - extracted
   * - offset_sigma, LP output offset over 30 samples (offset, stretch)
     - <= 10 mV
     - 3.15 mV
     - tt only
     - met
     - extracted

q2_top and q2_top_mismatch are missed at ff_hot and stay on the pending list as out of reach,
with three recorded attempts on the trimmed lead. Trimmed to Q = 2 at 27 C and 3.3 V, Q at the top
f0 code rises at ff with temperature and supply, while R gmC holds within -1.9 to +2.2 % of its
27 C value at the five corners (bench lead, schematic). At the 10 MHz code, which the specification
binds, the same rise takes Q to 2.186 nominally and 2.253 at worst over 150 samples. The drawn
VDGA's own row (excess_phase_top in signoff/vdga.toml, the integrator's excess phase at the top f0
code against +-0.86 deg) misses as well, -4.8 deg at tt and -11.0 deg at ff_hot at the typical trim
code (``signoff run signoff/vdga.toml``, extracted).

.. list-table:: The filter at every corner (extracted)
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
     - 29.97
     - 32.55
     - 22.99
     - 41.43
     - 26.26
   * - tuning ratio, top over bottom code
     - tune
     - 10.03
     - 9.86
     - 10.01
     - 10.09
     - 9.24
   * - lead trim code found at 27 C and 3.3 V
     - q2
     - 4
     - 0
     - 0
     - 11
     - 11
   * - Q, Q = 2 and 10 MHz codes, worst in1 level
     - q2
     - 2.088
     - 2.064
     - 2.069
     - 2.112
     - 2.186
   * - Q, 30 samples, least and greatest
     - q2
     - 2.038, 2.150
     - 1.942, 2.162
     - 1.985, 2.119
     - 2.058, 2.212
     - 2.123, 2.253
   * - trim codes over the 30 samples
     - q2
     - 2 to 9
     - 0 to 4
     - 0 to 4
     - 8 to 15
     - 8 to 15
   * - Q, Q = 2 and top f0 codes, worst in1 level
     - q2
     - 2.053
     - 1.912
     - 1.982
     - 2.082
     - 2.363
   * - Q, top f0 code, 30 samples, least and greatest
     - q2
     - 1.979, 2.078
     - 1.830, 1.954
     - 1.908, 2.045
     - 2.065, 2.160
     - 2.319, 2.408
   * - BP f0 at the top code with the chosen trim, Q = 2 (MHz)
     - q2
     - 29.45
     - 32.00
     - 22.65
     - 40.74
     - 26.04
   * - vcm ripple at the BP centre (% of w2)
     - q2
     - 3.29
     - 2.94
     - 2.81
     - 3.84
     - 3.32
   * - LP DC gain (dB)
     - lp
     - -0.243
     - -0.260
     - -0.315
     - -0.209
     - -0.604
   * - buffer gain (dB)
     - lp
     - -0.212
     - -0.225
     - -0.278
     - -0.182
     - -0.227
   * - buffer sink margin at out's lowest (mV)
     - lp
     - 270
     - 66
     - 57
     - 485
     - 490
   * - BP THD, 50 mV peak (%)
     - thd
     - 0.61
     - 0.76
     - 0.68
     - 0.70
     - 0.97
   * - LP noise, 100 kHz to 100 MHz (uV rms)
     - noise
     - 160
     - 132
     - 172
     - 140
     - 170
   * - least f0 step (%)
     - sweep
     - 4.22
     - 4.32
     - 4.19
     - 4.20
     - 3.89
   * - step decay, fifth over first extreme
     - step
     - 0.046
     - 0.030
     - 0.030
     - 0.075
     - 0.094
   * - CCVA phase margin, worse loop (deg)
     - ccva_loop
     - 82.0
     - 81.7
     - 82.1
     - 81.9
     - 83.8
   * - lead servo phase margin (deg)
     - servo_loop
     - 68.2
     - 72.4
     - 68.0
     - 68.9
     - 72.6
   * - start-up settling (us)
     - startup
     - 6.02
     - 5.82
     - 6.51
     - 5.38
     - 5.23
   * - model BP f0 error, worse of Q = 1 and Q = 2 codes (%)
     - model
     - 1.49
     - 1.34
     - 1.27
     - 1.71
     - 0.27

At tt the worst deviation of LP, BP and HP from one fitted biquad over f0/10 to 3 f0 is 0.30 dB
at the 10 MHz and Q = 1 codes (fitted f0 10.38 MHz and Q 1.13). The fit lets each mode keep its
own passband gain: 0.96 (LP), 0.91 (BP at its centre) and 0.80 (HP). BP and HP lose more than LP
because the z-node capacitance (cell B inputs, the triode lead's junctions, the level shift's
sense and the drawn wiring) divides the signal that enters through the capacitors. The LP output
offset from mid-rail has a sigma of 3.15 mV over 30 samples. Both CCVA loops are probed in place,
VDGA1's at q = 0 and VDGA2's at q = 7, and the servo's loop across its own metal link. The
noise figure is the integral of the .noise spectrum at out, with every device's term checked to
be positive, since ngspice has no noise in a transient run. The other benches run at the typical
trim code, 4, and the q2 bench prints f0 at the top code with the trim it chose, 29.45 MHz at
tt against 29.97 MHz in tune at the Q = 1 code.

Model
-----

The model (jamb_biquad/model.py) writes each VDGA as an integrator with a gain stage behind it
and solves the two-integrator loop exactly, with every loop-phase term of the design:

    a_k = gmA HAp(s) v_p - gmA HAn(s) v_n       cell A into z_k, its own delay from p and from n
    Yz  = g_z + s C_z + s C / (1 + s C R)       z node, C in series with the triode lead's R
    beta = gmB HB(s) / (g_w + s C_w)            CCVA, w node with all its loads, r_w = 1 / g_w

With Tp and Tn = gmA H beta / Yz of the p and n paths, the loop's poles are the roots of
1 + Tn2 + Tp2 Tn1, and the three modes follow from the same terms. Output noise is each cell's
output current noise injected at its node (cell A at z, cells B and C at w) and the triode
lead's thermal voltage in series with C, carried to w2 through the loop, plus the buffer's own
output noise.

The model bench (command bench model, run at every corner in CI) simulates the blocks through
the corner's models and netlists and fits the parameters. benches/model/cells.sp runs every
Arbel-Goldminz cell of the filter on the bank's own currents for gm, phase and output current
noise, and the buffer for its gain and noise. benches/model/vdga.sp holds both drawn VDGAs apart,
biased as in the filter with their leads on the servo. Each VDGA's inputs join the filter's DC
nodes through 1 MH and are driven through 1 F, so z and w settle where the filter's own DC loop
puts them. The bench injects current into z and w and drives p and n in turn for Yz, beta, Yw,
gmA from each input and the inputs' capacitance. The fixture places its devices in the filter's
order, so a mismatch sample draws the same devices as the filter's sample of that seed. The
model bench first finds the trim code at 27 C and 3.3 V as the q2 bench does, and every block
simulation and the filter run at that code, so the triode lead's R that the model fits is the
one the servo sets at the corner. The floating capacitor is simulated from the extracted MIM units and the wiring
between its plates. The bench then simulates the whole filter at the 10 MHz code and prints the
model's f0, Q and noise beside the transistors'.

.. list-table:: Parameters at the 10 MHz and Q = 1 codes, tt (bench model)
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - gmA
     - 0.323 mS
     - C (MIM and plate wiring)
     - 4.243 pF
   * - C_z besides C
     - 475 fF
     - r_z
     - 2.11 MOhm
   * - triode lead's R as seen at z, trim code 4
     - 343 Ohm
     - r_w (1 / g_w), VDGA1
     - 1.32 kOhm
   * - C_w1, C_w2 with their loads
     - 824, 1022 fF
     - cell A's own phase at 10 MHz, from p and from n
     - 2.79 and -1.54 deg
   * - cell B's own phase at 10 MHz
     - 1.23 deg
     -
     -

.. list-table:: Model against the transistors at the 10 MHz code (bench model, extracted VDGAs, each corner at the trim code that its search finds)
   :header-rows: 1

   * - Corner
     - f0 error, Q = 1 / Q = 2 code
     - Q = 1 code, model / transistors
     - Q = 2 code, model / transistors
     - LP noise, model / transistors (uV)
   * - tt
     - +1.30 / +1.49 %
     - 1.059 / 1.078
     - 2.056 / 2.052
     - 168 / 160
   * - ss_cold
     - +1.34 / +1.34 %
     - 1.045 / 1.059
     - 2.020 / 2.015
     - 144 / 133
   * - ss_hot
     - +1.03 / +1.27 %
     - 1.051 / 1.069
     - 2.037 / 2.040
     - 181 / 173
   * - ff_cold
     - +1.67 / +1.71 %
     - 1.069 / 1.086
     - 2.077 / 2.054
     - 151 / 139
   * - ff_hot
     - -0.13 / -0.27 %
     - 1.100 / 1.104
     - 2.187 / 2.152
     - 179 / 169

f0 agrees within 1.8 % and Q within 1.7 % at every corner, and the model's noise reads 5 to 9 %
above the transistors'. The model's noise takes each cell's output noise with its inputs held, so
the share of the bias noise that cancels between a cell's two tails inside the filter is counted
in full. The model leaves out the coupling through vcm. Its largest gap is at ff_hot, where it
reads Q at the Q = 2 code 1.7 % above the transistors at the 10 MHz code and up to 2.7 % at the
top f0 code (next section). The planted model fault (VDGA2's cell A on VDGA1's f0 line, a copied
instance line) moves the transistors' f0 while the blocks stay as they were, and the sign-off
run's fault check finds model_agreement missed with it.

Every code under mismatch
-------------------------

``make sweep`` runs the model over all 128 codes (16 f0 codes by 8 Q codes) at tt and at the two
corners that bound Q, ss_cold and ff_hot. It simulates the block parameters without mismatch and
over 30 samples at each corner (runs/sweep.toml, bench model_parameters, each corner and sample
trimmed at 27 C as the q2 bench trims it), draws 1000 records from the samples' mean and
covariance (seed 7), and reads f0 and Q from the loop's poles. The drawn VDGAs are measured at the
10 MHz code and at the Q = 1 and Q = 2 codes, and each record moves to the other codes by its own
cells' gm against their code currents. The BP drive's
20 Ohm is in series with C1, as in the benches. Beside it, bench q2_codes gives the transistors'
Q at the Q = 2 code over the 16 f0 codes with the corner's trim, and bench q2 the transistors'
samples of the same seeds. The whole table, with f0 and Q and their spread at every
code, is runs/sweep/results.txt (runs/sweep/summary.json for the plot).

.. list-table:: Sweep summary (make sweep)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trim code of the corner's nominal process, found at 27 C
     - 4
     - 0
     - 11
   * - f0 at the 10 MHz code, Q = 1 (MHz, sigma)
     - 10.76 (1.6 %)
     - 11.67 (1.9 %)
     - 9.72 (1.5 %)
   * - Q at the Q = 2 and 10 MHz codes, mean (sigma)
     - 2.058 (1.4 %)
     - 2.026 (2.0 %)
     - 2.197 (1.3 %)
   * - the transistors' 30 samples of the same seeds, mean (sigma)
     - 2.055 (0.029)
     - 2.020 (0.041)
     - 2.162 (0.028)
   * - model's yield in 1.7 to 2.3 at the Q = 2 and 10 MHz codes
     - 100 %
     - 100 %
     - 100 % (99.5 to 100)
   * - f0 codes with every draw in 1.7 to 2.3 at the Q = 2 code
     - 0 to 15
     - 0 to 15
     - 0 to 3
   * - model Q against the transistors at the Q = 2 code, over the 16 f0 codes
     - -2.2 to +0.2 %
     - -2.0 to +0.4 %
     - -1.6 to +2.7 %
   * - rightmost loop pole over all codes and draws (1/us)
     - -4.31
     - -4.72
     - -4.10

Every pole of every code and draw lies in the left half-plane (design review R9). The model's
spread of Q at the 10 MHz code matches the transistors' samples of the same seeds, and the model
less the transistors varies by a sigma of 0.002 over them. Toward the top f0 code at ff_hot the
model's yield falls as q2_top does. The sweep draws from the samples' mean and covariance, so the
parameters of one block keep their correlation with the others'. It ran on an earlier revision
of the drawn VDGA. The two later changes tie the mirror rows' guard rings to their source bars and
move guard-ring tracks off the supply links, and the final sign-off run finds the same trim codes.

.. image:: model_sweep.png

Plots
-----

Every plot is remade by ``make plots`` from two named runs, both with the VDGAs extracted and the
typical trim code: ``signoff sim signoff/biquad.toml sweep --corner tt,ss_hot,ff_cold,ss_cold,ff_hot
--out build/plots/sweep`` and
``signoff sim signoff/biquad.toml modes noise thd --corner tt --out build/plots/tt``. The model
plot is remade from runs/sweep/summary.json, which ``make sweep`` writes, and the layout from the
GDS (``make layout-plot``).

BP f0 against the f0 code at tt, ss_hot and ff_cold, Q = 1 code (scripts/plot_f0.py):

.. image:: f0_codes.png

The three modes at the 10 MHz and Q = 1 codes at tt (scripts/plot_modes.py):

.. image:: modes_tt.png

Q against the Q code at the 10 MHz code, tt, ss_cold and ff_hot, where Q lies furthest out,
beside the targets (scripts/plot_q.py):

.. image:: q_codes.png

LP output noise density at tt, 49.6 nV/rtHz at 100 kHz, 23.4 at 1 MHz, 30.0 at 10 MHz near the
peak and 9.9 at 100 MHz (scripts/plot_noise.py):

.. image:: noise_tt.png

BP output spectrum of the THD run at tt, a 50 mV peak tone at 10.59 MHz: THD 0.61 %, second
harmonic 0.59 % (-44.6 dBc), third 0.15 % (-56.3 dBc) (scripts/plot_thd.py):

.. image:: thd_tt.png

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
   * - ccva
     - output range at w, Q = 1 code, gain within 10 % of its value at vcm (mV)
     - -135, +125 at tt; 83 at ff_hot, 151 at ss_cold
     - ccva_range
   * - lead, lead_bias
     - lead resistance at the typical trim code (Ohm); R gmC; servo and both shifts (uA)
     - 326; 0.252; 114
     - lead, tt
   * - lead, lead_bias
     - R gmC against its own 27 C value at ss_cold, ss_hot, ff_cold, ff_hot (%)
     - +2.2, +0.8, +0.3, -1.9
     - lead
   * - lead, lead_bias
     - R over z at vcm - 60 and + 60 mV (%)
     - +0.18, -0.15 at tt; +2.8, -1.2 at ss_cold
     - lead
   * - lead, lead_bias
     - top plate's conductance and capacitance at 10 MHz with the sense in place (uS, fF)
     - 0.32, 102 at tt; 0.01 to 0.22, 98 to 136 elsewhere
     - lead
   * - lead, lead_bias
     - sigma of R gmC over 30 samples (%); sigma of the servo's error (mV)
     - 2.4; 1.06
     - lead, tt
   * - lead_bias
     - servo phase margin (deg) and unity-gain frequency (kHz)
     - 66 to 71; 430 to 840
     - servo_loop, every corner
   * - ag_cell_a
     - r_z at 110 uA, output at vcm - 0.15 V, vcm, vcm + 0.15 V (kOhm)
     - 111, 303, 449
     - ag_rz, ss_cold
   * - ag_cell_a
     - MN6's vds - vdsat at 110 uA, the same output levels (mV)
     - -81, +59, +206
     - ag_cascodes, ss_cold
   * - ag_cell_a
     - least tail current over vcm +- 0.15 V at 110 uA (%)
     - 96.7
     - ag_window, ss_cold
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
     - 4.4e-12; 0
     - bank_noise, tt
   * - mirror_bank
     - least cascode margin with clamp_bias on gp and gn (mV)
     - 340 at tt, 373 at ss_cold
     - bank_dc
   * - w_clamp
     - rest current of the p and n clamp with w at vcm (uA)
     - 0.074, 0.080 at tt; 0.49, 0.56 at ff_hot
     - bank_dc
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
Q = 2 code, because the drawn wiring on z and w and the cells' own phase add lag of their own. Its
R is set by the servo and the trim on the whole filter with both VDGAs extracted.

Drawn VDGA
----------

One VDGA is drawn by layout/vdga.tcl in Magic from the kit's device generators: cell A, cells B
and C with their extra units side by side, the w clamp, the triode lead block beside z, and the
4 pF capacitor as four 22.36 um units with the bottom plate on the cap port. Each doublet is one
diffusion of 16 fingers in the order A A B A A B A A with a dummy at each end. Each unit's p
reference and p tails form one row of 98 fingers, (A B C C B A) x 8 by shared drain strip, and its
n diode, n tails and p reference feed one row, A B C D D C B A, each with a dummy at each end, one
source bar under a strap and its own metal 5 supply rail. The units' supply links have rails of
their own, and the two meet only at the spines on the block's edges, which carry vdd and vss.
Cell A's output reaches the triode lead on metal 5, the triode lead's strips carry via columns and
metal 3 and 4 plates, and a 2 um metal 4 bus meets every MIM unit's top plate over its width.
The triode lead block holds the shift sink and the clamp's n device under its channel, and the triode
lead, the level shift in its own isolated p-well, the gate feed and the clamp's p device over it.
Every deep n-well is tapped around its whole ring.

The block covers 71,460 um2 and signs off in signoff/vdga.toml: no DRC error in KLayout's
deck or Magic's full rules, LVS matched, the planted layout faults caught (the triode lead's gate
on z by LVS, the deep n-wells' taps left out by the layout check). The model bench's fit of the
extracted block at tt gives 474 fF on z besides C (with the inputs of cells B, the triode lead's well and the level shift's sense), 824 fF on w1 and 1022 fF on w2 with all their loads at the Q = 1 code, and r_z of 2.1 MOhm at the 10 MHz code. The doublets' common sources of cell A are not drawn as mirror
images (50.8 against 68.1 fF and 119.0 against 103.3 fF).

Sign-off extracts capacitance only. A comparison with wire resistance (runs/vdga_rc.toml, run
once outside CI, design notes) moves Q at the 10 MHz and top codes by +0.05 and -0.33 % at tt
and by -0.94 and -3.44 % at ss_cold, and every tail current by at most 0.41 %. Magic adds 189 fF
between the two plates on top of the kit's MIM model, 4.7 % of C counted twice; sign-off keeps
it, which leaves f0 about 4 % low.

The excess phase of one VDGA as an integrator at 33 MHz, the top f0 code and the Q = 1 code,
with the servo setting the triode lead's gate at the typical trim code (bench vdga_phase on the
extracted block, ``signoff run signoff/vdga.toml``), is -4.8 deg at tt, -2.0 at ss_cold, -3.7 at ss_hot, -5.4 at ff_cold and -11.0 at ff_hot against the loop-phase budget of
+-0.86 deg, which the design misses for the same reason as Q at the Q = 2 and top f0 codes.

.. image:: vdga_layout.png

Crossings of the operating ranges
---------------------------------

The shortest bench of each block and the filter's q2 (30 samples, each trimmed at 27 C), tune and
thd ran once outside CI at the crossings of the ranges that the corners leave out, with both VDGAs
extracted (``make crossings``): ss at 3.6 V and ff at 3.0 V at both temperatures, and ss devices
with low passives and ff devices with high ones. Every binding row held at every crossing. q2_top
held at seven of the eight and missed with ff devices, high passives and 85 C, where the trim finds
code 0 and Q at the top code reads 2.316 (17 of 30 samples above 2.3). The supply's share of the
rise at ff shows here: ff_hot at 3.0 V reads 1.974 at the top code, against 2.363 at 3.6 V.
vdga_phase ran at the supply crossings only, at the typical trim code. The R gmC column comes from
a separate run of the lead bench alone at the same crossings (schematic, typical trim code): the
project row lead_tracking misses at two crossings, -3.7 % at ss, 85 C and 3.6 V and +3.1 % with ss
devices and low passives at -40 C, against +-3 %.

.. list-table:: Crossings (make crossings)
   :header-rows: 1

   * - Crossing
     - trim code
     - Q, 10 MHz code
     - Q, 30 samples, furthest from 2
     - Q, top f0 code
     - f0 top (MHz)
     - THD (%)
     - R gmC against 27 C (%)
     - least tail at 80 uA (%)
     - vdga_phase (deg)
   * - ss, -40 C, 3.6 V
     - 0
     - 2.070
     - 2.155
     - 2.054
     - 33.0
     - 0.69
     - -1.3
     - 99.1
     - -2.4
   * - ss, 85 C, 3.6 V
     - 0
     - 2.101
     - 2.160
     - 2.172
     - 22.8
     - 0.77
     - -3.7
     - 99.4
     - -4.9
   * - ff, -40 C, 3.0 V
     - 11
     - 2.104
     - 2.201
     - 1.948
     - 41.3
     - 0.82
     - +2.9
     - 98.4
     - -5.2
   * - ff, 85 C, 3.0 V
     - 11
     - 2.087
     - 2.147
     - 1.974
     - 28.0
     - 0.72
     - -0.5
     - 98.9
     - -7.9
   * - ss devices, low passives, -40 C
     - 12
     - 2.089
     - 2.195
     - 1.932
     - 40.2
     - 0.81
     - +3.1
     - 97.4
     - not run
   * - ss devices, low passives, 85 C
     - 12
     - 2.069
     - 2.128
     - 1.944
     - 27.7
     - 0.62
     - +0.7
     - 98.3
     - not run
   * - ff devices, high passives, -40 C
     - 0
     - 2.079
     - 2.166
     - 1.958
     - 33.7
     - 0.74
     - +0.1
     - 99.4
     - not run
   * - ff devices, high passives, 85 C
     - 0
     - 2.157
     - 2.217
     - 2.316
     - 22.1
     - 1.25
     - -1.7
     - 99.7
     - not run
