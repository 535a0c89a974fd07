Design review
=============

The plan of the filter was reviewed against the requirements before any circuit was drawn. Each
finding below is a failing case that was worked through by hand, with the fix taken into the plan
and the test or run that shows it. R1 to R13 come from the first review, S1 and S2 from a second
one, R14 to R26 from the review of the first circuit, of the triode lead that answers it, and two
trials that followed, R27 to R42 and R48 to R51 from the review of the drawn and modelled filter and
its trials, and R43 to R47 from the review of the plan for the triode lead's rebuild. Every finding names its test or run; a finding whose figure is still missed stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Top f0 code, Q of 2 and above, ff at -40 C. The w-node poles lag the loop by
       f0/fw each, the error is multiplied by 2Q, and the loop has right-half-plane poles.
     - high
     - A lead in series with each floating capacitor (first a res_high_po resistor, now the
       tracking triode lead of R14), CCVA currents independent of the f0 code, Q capped at 2.
     - q2 at five corners and 30 mismatch samples; step, startup and ccva_loop at the top codes;
       block bench ccva_w prints C_w, fw and the resistance that cancels them; make sweep prints
       the model's rightmost loop pole over all 128 codes and the mismatch draws at tt, ss_cold
       and ff_hot (runs/sweep/results.txt).
   * - R2
     - LP at the Q = 2 code with in1 away from vcm: the L cell of VDGA2 cannot carry the current
       that the loop asks, so the z nodes run to a rail.
     - high
     - Q runs from 0.59 to 2, the smaller of gmH and gmL stays at the Q = 1 unit, in1 stays within
       vcm +- 20 mV.
     - lp prints the DC gain of a sweep of in1 over vcm +- 20 mV at the Q = 1 and Q = 2 codes and
       the z2 excursion; it runs at every corner. thd at the Q = 1 code.
   * - R3
     - The bench's source resistance in series with a capacitor input adds lead that the chip
       lacks.
     - high
     - Unused capacitor inputs are tied straight to vss in every bench, the driven one goes
       through 20 Ohm, and lead comes only from the on-chip resistor.
     - Every deck under benches/ ties in2 and in3 as in use. Outside CI, q2 at tt with the
       driven input through 0 Ohm and 20 Ohm (``signoff sim signoff/biquad.toml q2 --corner tt
       --at source_ohm=0.001,20``) gave Q 2.015 and 1.994 at the 10 MHz code and 2.016 and 1.965 at
       the top code with the first circuit. step with in1 through 1 mOhm and 20 Ohm
       (``--at source_ohm=0.001,20``) reads the same decay to 0.2 % at tt, ff_cold and ff_hot;
       step drives in1, a gate, so the capacitor inputs' drive is covered by q2 alone.
   * - R4
     - ss, -40 C, 3.0 V: the Arbel-Goldminz stack of two thresholds, two overdrives and two tail
       saturation voltages does not fit, and the p tail enters triode.
     - high
     - Bodies on the pairs' own sources, overdrives and tail saturation voltages near 0.1 V,
       window of at least vcm +- 0.15 V.
     - Block bench ag_window at ss_cold prints the least tail current over vcm +- 0.15 V at
       80 uA and 150 uA.
   * - R5
     - A cascoded buffer sink has no room at ss and -40 C and pulls the LP gain down.
     - medium
     - sf_buffer has a single-device sink and a follower overdrive of at most 0.15 V.
     - lp prints the buffer's gain and the sink's Vds - Vdsat at out's lowest at every corner
       (65 mV at ss_cold, 57 mV at ss_hot); block bench buf_ac prints the sink's margin.
   * - R6
     - A fully-on nfet_g5v0d10v5 code switch gives negative thermal noise and a false pass.
     - medium
     - No fully-on switch carries a current whose noise reaches the output, and the noise bench
       fails on any negative or NaN device term.
     - noise at five corners checks every term; pytest case tests/cases/noise_switch.log must be
       rejected; block bench bank_noise.
   * - R7
     - ss at 85 C, 10 MHz code: an output resistance of 200 kOhm moves Q at the Q = 2 code by
       -7 to -9 %.
     - medium
     - r_z of at least 500 kOhm at ss and 85 C at the 10 MHz code's current.
     - Block bench ag_rz at ss_hot; q2 at ss_hot.
   * - R8
     - An oscillation smaller than the 20 mV band counts as settled, and a large step measures
       slewing.
     - medium
     - No settling time while out or z2 moves over the last microsecond, a 10 mV step, and
       successive extremes between crossings of the final level.
     - step and startup at the top codes at five corners; pytest cases of a steady oscillation
       and a signal still moving. startup found a large-signal limit cycle at the Q = 2 code that
       the small step did not, which the w clamps now prevent.
   * - R9
     - A model with r_w but no w-node capacitance misses the loop's Q boost.
     - medium
     - The model takes C_w and R from block benches and reports Q and the rightmost loop pole.
     - Bench model at five corners prints the model's f0, Q and noise beside the transistors' at
       the 10 MHz code (row model_agreement); make sweep compares the model's Q at the Q = 2 code
       over the 16 f0 codes with the transistors (bench q2_codes) at tt, ss_cold and ff_hot.
   * - R10
     - About one CPU-hour of benches, and an oscillating deck forces tiny time steps.
     - low
     - Limits by count, corners in parallel, the whole run's time recorded.
     - The CI log prints the run's time.
   * - R11
     - The 1 kOhm on vcm couples w and z back into the loop at Q codes other than 1.
     - high
     - A 30 pF MIM capacitor from vcm to vss inside biquad.
     - q2 prints the vcm ripple beside Q; step runs with the 1 kOhm in place.
   * - R12
     - Pair asymmetry and weak inversion give 3.6 to 5.6 % THD against the 2 % row.
     - medium
     - Dump drains held near the output level, and cell A kept out of weak inversion at the
       10 MHz code.
     - thd at five corners; block bench ag_hd prints second and third harmonic at 50 mV at the
       10 MHz code's current.
   * - R13
     - The Q code is not binary-weighted, and switches on mirror gates stop conducting at 1.62 V.
     - medium
     - Code switches at branch sources near vss. Each H and L cell is two Arbel-Goldminz units, a
       base unit at the Q = 1 current and an extra unit whose current the decoded lines set, so
       the Q = 2 code is two equal units.
     - sweep prints Q at every Q code at the 10 MHz code. The logic bench compares the decoder
       of the code register with benches/codes.inc as ngspice reads it.
   * - S1
     - ss, -40 C, 3.0 V, Q = 2 code: an H cell with three to four times the Q = 1 current runs
       out of p-side headroom.
     - high
     - The H cell at the Q = 2 code is two units at the Q = 1 current each, so its density and
       headroom are those of the Q = 1 code.
     - Block bench ag_window at ss_cold at 80 uA, the current of each unit at every bound code,
       and at 110 uA, cell A at the top f0 code, held by the project's rows window_unit (97.4 %)
       and window_top (96.8 %).
   * - S2
     - A lead sized at the Q = 1 code overcompensates at the Q = 2 code, where gmC of VDGA2
       doubles, and the error grows with f0.
     - medium
     - R is sized so that the two resistors cancel the sum of both w-node lags at the Q = 2
       code (ccva_w prints that value).
     - q2 prints Q at the top f0 code beside the 10 MHz code, held by the project's own row
       q2_top at every corner. With the tracking lead on the extracted VDGAs the row is still
       missed at ss_cold (1.60) and ff_hot (2.48) and stands on the pending list (R23).
   * - R14
     - Q at the Q = 2 code leaves its window under mismatch at ss_cold and ff_hot, because the
       res_high_po lead follows the resistor corner while gmC follows process and temperature.
     - high
     - A triode p lead between z and the top plate, its gate set by a replica in lead_bias that
       carries a bank current, fed through a high impedance and bootstrapped to z. The bank's
       units and the cells' IB/4 mirror were enlarged, and the Q code table retrimmed on the
       extracted VDGAs.
     - q2 with 30 samples at every corner (q2_mismatch) in CI, met on the extracted VDGAs (1.725
       to 2.216); q2_top at every corner, missed and pending with three recorded attempts; the
       crossings, recorded in the design notes.
   * - R15
     - Isolated wells missing from the schematic: the n pairs' p-wells on their tails, the
       follower's p-well on out, the w clamp's n device in a p-well on w.
     - medium
     - Every well off a rail carries its junction in the schematic as an estimated capacitor,
       left out of LVS by xschem's lvs_ignore. Both clamp devices now have their bodies on the
       rails, and no well sits on w or z.
     - ccva_w with the junctions; q2 and tune on the extracted VDGAs, whose wells Magic
       extracts.
   * - R16
     - A start that ramps to a rail and stays there passes the start-up row.
     - medium
     - startup compares the final level with the operating point of the same codes and leaves
       out the settling time when they differ by more than 10 mV.
     - pytest case of a latched start; startup at five corners.
   * - R17
     - A slow tail under the ringing makes the step read a smaller decay than Q gives.
     - medium
     - The extremes are taken about a fitted exponential baseline.
     - pytest case of a Q = 1.44 step with a slow tail, within 20 % of exp(-4 pi / sqrt(4 Q^2 -
       1)); step at five corners.
   * - R18
     - ccva_loop probes a copy of the CCVA and only VDGA2's loop.
     - medium
     - Cell C's feedback leaves each VDGA on wf and returns on a metal link in biquad, across
       which the bench injects in place, for VDGA1 at q = 0 and VDGA2 at q = 7; the row takes the
       worse.
     - ccva_loop at five corners; pytest cases of the worse of two in both orders.
   * - R19
     - A THD tone at the sweep's edge, and an operating point that fell back to a transient one,
       pass unnoticed.
     - low
     - The THD measurement fails at an edge peak; every bench's log is checked for the fallback.
     - pytest cases with the peak at the edge and with a fallback log.
   * - R20
     - A fixed-gate triode lead distorts with the z swing.
     - high
     - The gate is fed through five 0.42/20 nfets in triode (about 1 MOhm) and not decoupled,
       so it rides on z. The triode lead's n-well sits on the top plate rather than on vcm, so the body
       term is gone as well.
     - thd at five corners and at the crossings; bench lead prints the conductance change
       over z +- 70 mV with the gate moved and the n-well held.
   * - R21
     - lead_bias's replica current collapses at ss, -40 C and 3.0 V.
     - high
     - A wide uncascoded sink (320/8) at 0.23 V, the diode of the same size.
     - Project row lead_replica at ss_cold (lead bench, at least 97 %).
   * - R22
     - The triode lead's capacitance takes most of the f0 margin.
     - high
     - Bootstrapped gate, the triode lead narrowed to what the extracted loop needs, IU raised by 10 %.
     - tune at five corners on the extracted VDGAs.
   * - R23
     - Shrinking w alone cannot cancel the MIM-corner residual at the top code.
     - medium
     - The lag is budgeted by its parts: ccva_w (w nodes), ag_phase (cells A and B), and the
       extraction's z and w capacitance.
     - ag_phase and ccva_w at tt; q2_top at five corners, pending with its analysis.
   * - R24
     - The Q mismatch budget names no dominant term.
     - medium
     - sigma(Q) split by block with mult on the extracted VDGAs (q2, 30 samples, tt, sigma(Q) of
       0.085 before the fix): cell A 62 % of the variance (its p reference MP7 30 %, its n
       doublets 19 %, its IB/4 device 7 %, its p doublets 8 %), cell B 27 %, lead_bias 21 %, the
       bank 7 %, cells C, the extra units and the leads under 5 % each. Every cell's p reference
       now runs at IB with the tails' size, lead_bias's replica is a stack of sixteen times the
       area, and the bank's units are four times larger: sigma(Q) is 0.038 at tt (1.9 %).
     - q2 with 30 samples at every corner.
   * - R25
     - Trial of the bootstrapped lead: q2_top met nominally, one of 30 samples out at ss_cold.
     - measured
     - Taken into the design as R20 to R22 say; the replica stays at vcm, since a replica whose
       source sat on z loaded the integrator (design notes, first lead attempt).
     - As R14.
   * - R26
     - Where Q's mismatch comes from, measured with mult.
     - measured
     - On the schematic with a replica whose source sat on z, cell A weighed 14 %, the bank 47 %
       and the CCVA cells 37 %; with the replica at vcm and the VDGAs extracted, cell A weighs
       62 % again, as R24 gives. The model's sweep now draws from the samples' mean and covariance
       with each record's own drawn VDGAs, whose z and w settle where the filter puts them (R37,
       R38), so cell A's offset reaches Q there.
     - As R24; make sweep prints the model's sigma of Q beside the transistors' samples of the same
       seeds.
   * - R27
     - Q moves with in1's DC level: the triode lead's gate was held at DC while its source followed z.
     - high
     - Each lead's gate sits one follower shift below its own top plate (lead leaf), set by the
       R gm servo; nothing draws DC current from z or the top plate.
     - q2 measures Q at in1 = vcm - 20, 0 and +20 mV at every corner and sample, the worst
       counting; bench lead prints R over z at vcm +- 60 mV.
   * - R28
     - Cell A's output cascode has 5 mV of margin at the top code.
     - medium
     - Widening lowers the cascode's vds with its vdsat and gains nothing, so cell A's n cascodes
       are longer instead (ag_cell_a, 12/0.8); MN6 still sits 81 mV into triode at vcm - 0.15 V
       at ss_cold, listed.
     - ag_rz prints r_z of ag_cell_a at 110 uA over vcm +- 0.15 V at ss_cold; ag_cascodes prints
       the cascodes' margins in the filter at the top codes and in ag_cell_a alone.
   * - R29
     - bank_dc held the clamp lines where the filter never puts them.
     - medium
     - bank_dc and bank_noise load gp and gn with clamp_bias; the clamp-line units lost their
       cascodes, which the filter never gave room.
     - bank_dc prints every cascode's margin and a w clamp's rest current (make blocks).
   * - R30
     - The drawn tail mirrors were not matched, and wire resistance split them.
     - high
     - Each unit's tail and reference mirrors form one interdigitated row with a dummy at each end,
       strapped to metal 5 supply rails of their own; the doublet rows end in dummies and their
       common sources run on equal tracks; cell A's output, the triode lead and the top-plate bus
       are strapped on metal 5.
     - Bench vdga_tails (scripts/vdga_tails.py, runs/vdga_rc.toml) prints every unit's tail and
       reference currents of the extracted VDGA, with or without wire resistance.
   * - R31
     - Every extracted figure lacked wire resistance.
     - high
     - Sign-off stays capacitance only; the wiring is widened so that an RC extraction agrees.
     - The comparison run once outside CI (design notes, wire resistance in the capacitor's path):
       Q moves by +0.05 and -0.33 % at the 10 MHz and top codes at tt, within 1 %, and by -0.94
       and -3.44 % at ss_cold, where the top code misses 1 %, listed.
   * - R32
     - The floating-well check was outside CI.
     - medium
     - Every deep n-well is tapped around its ring; make test runs make layout-check, which fails on
       a floating well or an untied substrate in the extracted netlist.
     - CI (make test); the planted fault tests/faults/vdga_layout_no_well_taps.patch in
       signoff/vdga.toml is caught by the layout check.
   * - R33
     - The plate orientation was not shown, and a note misplaced the triode lead's well.
     - medium
     - The swapped plates were simulated (f0 at the top code -1.0 %, Q -0.4 and -1.1 %), the note
       on the triode lead's n-well corrected, and Magic's plate-to-plate capacitance (4.7 % of C, counted
       twice) kept in sign-off, which leaves f0 about 4 % low.
     - The recorded runs in the design notes (plate orientation, plate-to-plate capacitance).
   * - R34
     - The drawn VDGA cannot be placed in a floorplan.
     - medium
     - Not repaired here: pins on one edge, straps and the folded feed belong to the drawn top.
     - Listed on signoff/pending until the top is drawn.
   * - R35
     - The model's capacitance tests passed anything within 1 pF.
     - high
     - abs=0 wherever values are in farads or seconds, and cases below Q code 3.
     - tests/test_model.py; each change named in the failing case, made in a copy, fails a case.
   * - R36
     - The noise prediction had one known-answer test.
     - medium
     - Known-answer cases on the ideal biquad: a white current at cell C2's node, a lead of known R
       against its closed-form integral, two equal independent terms giving the square root of 2.
     - tests/test_model.py.
   * - R37
     - The sweep drew mismatch from the schematic cells, not the drawn VDGAs.
     - medium
     - Each record keeps its drawn VDGAs' parameters and moves to other codes by its own cells.
     - make sweep (runs/sweep/results.txt), sigma(Q) at the measured code against q2's samples.
   * - R38
     - The model's block bench pinned z, so no offset reached the sweep.
     - medium
     - The VDGA fixture closes the filter's DC loop through 1 MH and drives through 1 F.
     - model at every corner in CI; the z levels are printed against the filter's.
   * - R39
     - Yields were quoted beyond what 30 samples allow.
     - low
     - The sweep prints the draws outside, an interval over the samples' sigma, and the model's
       yield with its mean moved to the transistors' nominal Q.
     - make sweep (runs/sweep/results.txt).
   * - R40
     - The triode lead could not follow the MIM corner or the cells' temperature.
     - high
     - R gm servo with a replica Arbel-Goldminz unit and a replica triode device, and the 4-bit
       lead trim set at 27 C and 3.3 V for each die.
     - q2 finds the trim at 27 C and 3.3 V on each corner's process and each sample, then
       measures at the corner; rows q2_top and q2_top_mismatch; bench lead prints R gmC at every
       corner against its own 27 C value (row lead_tracking).
   * - R41
     - Smaller gaps: plots at the wrong corners, the clamps' rest current, no floor on the
       fundamental, a five-point band-pass.
     - low
     - Q plotted at tt, ss_cold and ff_hot; bank_dc prints the clamps' rest current (0.49 and
       0.56 uA at ff_hot); thd_pct needs a fundamental above its floor; bandpass needs 20 points
       and 3 inside the -3 dB band.
     - make plots; tests/test_distortion.py and tests/test_response.py.
   * - R42
     - Trial of a trim at 27 C without a servo.
     - measured
     - Taken into the design as R40 and R46 say.
     - As R40.
   * - R43
     - Power-down parks w where the n clamp turns fully on.
     - high
     - Belongs to the power-down mode, which is not built yet.
     - Listed on signoff/pending (power-down).
   * - R44
     - The servo's small drop makes its offsets larger than the trim.
     - high
     - The replica triode is two strings of eight lead fingers with its gate one shift below their
       midpoint, the drop is 80 mV with the replica unit's input at 40 mV, the unit's doublets have
       64 times the area of a plain one-eighth copy, and the error amplifier's pair is 160 um2 a
       side. sigma(R gmC) is still 3.6 %, against the 1.5 % budget, and listed.
     - bench lead with 30 samples at tt (sigma of r_gmc); the spread of the trim codes in q2.
   * - R45
     - The power budget booked too little for the servo.
     - medium
     - Replica unit at one eighth of the CCVA unit current; servo and both level shifts at most
       0.15 mA.
     - Row servo_current (bench lead, every corner); power.
   * - R46
     - A 3-bit, 4 % trim neither reaches the low-MIM corner nor resolves Q.
     - high
     - 4 bits in equal steps of the servo's reference, 1/(40 + code) of R, at most 2.5 % a step,
       spanning 0.73 to 1.0 of the top code's R; the search drives in2 through 20 Ohm, and the
       datasheet gives Q's change with a 0 Ohm source.
     - q2 prints the code chosen at every corner and sample.
   * - R47
     - A resistive sense of the top plate loads z at f0.
     - medium
     - The level shift senses the top plate through a MOS gate; its feed to the triode lead's gate is
       balanced against the follower's lag.
     - bench lead prints the top plate's conductance and capacitance at 10 MHz with the sense in
       place.
   * - R48
     - Trial of the band-stop and all-pass drives.
     - measured
     - Belongs to the band-stop and all-pass modes, which are not built yet.
     - Listed on signoff/pending (modes).
   * - R49
     - A binding row rested on the missing wire resistance.
     - high
     - Cell A's output reaches the triode lead on metal 5, the triode lead's strips have via columns and plates
       on metals 3 and 4, a 2 um metal 4 bus meets each MIM unit's top plate, and every mirror row
       and unit has its own supply rail on metal 5, joined only at the block's edge spines.
     - The RC comparison at tt and ss_cold in the design notes; vdga_tails with and without wire
       resistance (every tail within 0.41 %); q2 and q2_mismatch with the trim on the redrawn
       block in CI. At ss_cold the top code still misses 1 %, listed.
   * - R50
     - Trial of a trim at 27 C with an ideal R gm servo.
     - measured
     - Taken into the design as R40; the servo holds R gmC within the budget, and ff_hot keeps a
       residual that R gmC does not explain.
     - As R40; the three recorded attempts at q2_top.
   * - R51
     - Trim with in1 on a stiff mid-rail source, use on the vcm pin: Q reads high at ff_hot.
     - medium
     - Datasheet: in1 on the vcm pin during the trim.
     - q2 keeps in1 on the vcm pin throughout; no run compares the ties.
