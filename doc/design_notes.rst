Design notes
============

Each entry is a failure met while the filter was designed, with its cause and its fix, or the
reason it stays open. Figures are from the schematic, simulated by ``signoff sim`` on the bench
named in the entry (the block benches of each cell, or q2, tune and startup for the filter), at
tt unless a corner is named.

Arbel-Goldminz cell
-------------------

p tails at 86 % of nominal at ss_cold
   The p reference diode sat near 1.2 V while the p tails had only about 0.27 V across them, and
   a 5 V p device loses about 14 % of its current over that difference. A replica p pair, gated by
   inp and inn, now holds the reference device's drain at the tail level, and the tails reach 97 %
   at 80 uA (ag_window).

Third harmonic of a plain pair
   A plain pair sized for 0.9 mS gave 1.26 % third harmonic at 50 mV and 15 uA. Each half of the
   cell is now a multi-tanh doublet of two sub-pairs with 3:1 widths in opposite directions, which
   gives 0.57 % at the cost of about 30 % of gm at a given current and 85 to 90 fF of input
   capacitance. The gm target of 0.9 mS at 80 uA is missed (0.765 mS), so cell A runs at 100 uA at
   the top f0 code.

Second harmonic from wide tails
   Widening the p tails for headroom raised the second harmonic from 0.02 % to 0.3 %, because the
   doublets' common sources carry the fundamental and the tails' drain capacitance sits on them.
   The tails were held at 320/0.5, which leaves the window at 150 uA at 91.7 % (that current is
   used by no bound code).

Unequal input capacitance
   With every cascode gate on a common source that follows inp, inp and inn differed by about
   20 fF. The p cascode gates moved to the other doublet's source, which leaves 85 against 90 fF.

Mirror bank
-----------

NaN noise from dummy switches
   Dummy switches gated at vdd gave NaN device terms in .noise at tt, ss_cold and ff_hot. They are
   now gated from the n cascode bias (about 1.8 V), and no term is negative or NaN (bank_noise).
   Code switches driven at vlogic were positive at every corner.

Code 0 of iba 3.7 % high
   The n reference sat at the edge of saturation, and one cascode shared by a whole line let the
   unit's drain voltage move with the code. The cascode bias stack's weak device is longer, and
   every bit has its own cascode.

Fingers spoil ratios
   A one-finger unit read 2.1 % above an eight-finger reference at ff_cold. Every multiple is now
   the unit device with m, which the kit's mismatch model scales.

Off-line leakage
   An off extra line leaked 7 nA at ff_hot through L = 0.5 switches and the fold gain of 4. The
   switches are now 6/1 (3 nA).

Output buffer
-------------

Noise of 89 uV
   The sink mirror multiplies the diode's noise by its ratio of 23, and a narrow follower added
   flicker noise. The follower is as wide as the 30 fF input limit allows, and an accumulation
   pfet of about 10 pF on the bias node shunts the diode's noise (58.6 uV at tt).

Sink in triode at ss_hot
   The first sizing lost 0.59 dB of gain at ss_hot. The sink is now 230/4 with a saturation
   voltage near 0.26 V at ss_cold (-0.28 dB at ss_hot).

Whole filter
------------

Q far above its code with the first lead resistor
   With about 150 Ohm in series with each capacitor, Q at the Q = 2 code read 2.47 at the 10 MHz
   code and 3.46 at the top code at tt (q2). The lag of the w nodes (ccva_w asks for 123 to 167 Ohm) is
   not the whole of it, since cells A and B add phase of their own at the doublets' common sources.
   R is now 5.73/4.5 um of res_high_po (about 320 Ohm), sized on the whole filter at the Q = 2
   code so that the top and the 10 MHz codes agree at tt.

f0 at the top code short of margin
   With cell A at 80 uA the top code gave 20.1 MHz at ss_hot with high MIM (tune), against the
   20 MHz row. The bank's f0 lines now step by 6.25 uA (100 uA at the top code), which gives
   22.6 MHz with the clamps in place.

Q spread over corners (open)
   At the top f0 code the Q = 2 code reads 1.44 at ss_cold and 2.61 at ff_hot (q2). A lead resistor
   cancels the lag only while R gmC C equals C_w, but res_high_po is 14 % high at the ss corners
   and 15 % low at the ff corners and rises with temperature by only 0.05 %/K, while gmC falls
   with temperature. At the 10 MHz code the error is a third as large and the Q = 2 code stays
   within 1.74 to 2.21. With the passives swapped against the transistors (ss with low passives,
   ff with high ones) the top code reads 2.16 and 1.83, so the resistor's corner carries most of
   the spread. A lead that tracks gmC, or much less lag to cancel, is needed.

Tracking lead, attempt 1: replica source on z
   The res_high_po lead was replaced by a triode pfet between z and the top plate, its gate set
   by a diode replica whose source sat on z itself, so that the lead's Vsg followed z's own DC
   level. Q at the Q = 2 and 10 MHz codes spanned 1.83 (ss_cold) to 2.21 (ff_hot), but with a
   20 uA replica the sink's output conductance loaded z through the replica, and once the sink
   was made long enough to hold its current at ss_cold (L = 8) it left triode there, z lost
   its integrator and Q fell to 1.30 (q2, ss_cold). Any DC path into z is a loss term of the
   integrator, so the replica moved back to vcm.

Tracking lead, attempt 2: replica at vcm, bootstrapped gate
   lead_bias now holds one replica (8/0.5 at 20 uA) whose source and n-well sit on vcm, a push
   source that returns the replica's current into vcm, and a wide uncascoded sink (320/8) that
   keeps 97.4 % of its diode's current at ss_cold with 0.23 V across it (lead bench). Each
   lead's gate is fed through five 0.42/20 nfets in triode (about 1 MOhm, the model ends at
   L = 20) and is not decoupled, so its channel capacitance bootstraps it to z. On the schematic
   Q at the 10 MHz code held 1.75 to 2.22 over 30 samples at every corner and q2_top missed only
   at ff_hot (2.35). R gmC still moves by -8 to +14 % over the corners (lead bench), because the
   triode conductance follows sqrt(mu I) while the doublet cells run in moderate inversion, so
   the lead tracks temperature about a third as steeply as the cells' gm.

Q mismatch split by block
   With mult raised to 1e6 on one block's devices at a time (30 samples, q2 at tt, schematic,
   res_high_po lead replaced by the tracking lead), sigma(Q) of 0.068 split as: mirror bank 47 %
   of the variance, CCVA cells 37 %, lead and its replica 15 %, cells A 14 % (the parts overlap
   by 13 %). Cell A weighs far less than with the fixed lead, since its offset no longer moves the
   lead's Vsg. The bank's n and p units were made four times larger at the same W/L (4/8 and
   10/5), which took sigma to 0.057, and the replica doubled in area (0.052 at tt).

Tracking lead, attempt 3: extracted VDGAs
   With both VDGAs extracted, the drawn wiring and wells add about 250 fF on z and 330 fF on w,
   so f0 at the top code fell to 19.7 MHz at ss_hot and Q at the 10 MHz code rose to 2.18 to
   2.58. The lead was narrowed from 200 to 136 um (R about 480 Ohm), IU raised by 10 % to
   6.875 uA, and kH at the Q = 2 code lowered from 7 to 6. Q at the 10 MHz code then reads 1.83
   (ss_cold) to 2.19 (ff_hot) nominally and 1.711 to 2.3285 over 30 samples, one sample of 150
   above the window at ff_hot (q2). The nominal spread (about +-9 %) and sigma(Q) of 3.2 % leave
   no room: moving the centre down by 1.5 % puts ss_cold below 1.7. What is left is the MIM
   corner (+-4 % of Q at the 10 MHz code, which no lead of this kind follows) and the lead's
   temperature tracking.

Start-up limit cycle at the top codes
   After the 1 us supply ramp at the top f0 code and the Q = 2 code, the filter did not settle at
   tt, ff_cold and ff_hot: w1 swung from rail to rail and z2 between 0.7 and 2.8 V. Cell B of
   VDGA1 is then two units against the single unit of cell C, so once z1 leaves cell B's linear
   range cell B delivers twice the current that cell C can return, w1 runs to a rail, cell A of
   VDGA2 saturates and the damping through w2 is lost. The small-signal step at the same codes
   decayed (0.034), the ss corners settled in 1.5 us, and the Q = 5 code settled at tt while the
   Q = 6 code did not. Any CCVA of equal-density cells with beta above 1 has this overload.

   A first fix placed two more Arbel-Goldminz units on each w, with their inputs at vcm + 0.3 V
   and vcm - 0.3 V so that both sit saturated and cancel. It settled the start-up, but the
   doublets' range reaches past 0.3 V, so the units still loaded w with delayed conductance: f0
   fell by 13 % and Q at the Q = 2 code rose to 2.35. At +-0.5 V their inputs left the cell's
   common-mode window, Q rose to 2.87 and the cycle returned.

   The fix is a pair of small MOS clamps on each w (w_clamp), a p device that sinks current above
   vcm + 0.3 V and an n device that sources it below vcm - 0.3 V, biased by replicas that carry
   10 uA at those levels (clamp_bias). Inside the deadband they are far in weak inversion and
   add about 30 fF to w. The filter now settles in 1.4 to 1.5 us at every corner, and Q and f0
   at the 10 MHz code moved by less than 2 % at tt.

Benches
-------

Loop gain of cell C read 0.1
   The first ccva_loop deck held the outputs of both loading cells A at vcm, so their signal
   current flowed into vcm and moved cell C's other input. The loads now return to their own
   mid-rail source, and the loop reads 75 degrees of margin.

Mode fit above 1 dB
   A least-squares fit of the complex responses gave 1.26 dB at tt (modes), because it also
   matches phase, which the deviation does not count. The fit now minimises the worst dB error of
   the three modes (0.59 dB).

The planted fault was not caught at first
   With cell C's inputs swapped, the LP DC gain still read -0.20 dB, because the outer loop forces
   w2 to in1 at DC whatever the CCVA does, so lp cannot see the fault. q2 reads 3.4 at tt, but at
   ss_cold the measurement found no -3 dB points and exited with an error, which is no catch.
   Measurements now leave out the figure of a circuit that does not show the measured behaviour
   (the row is then missed), and exit with an error only on a missing or garbled input. The fault
   is aimed at q2, which it moves out of its window at every corner.

Bank compliance read 26 %
   After the f0 lines moved to 6.25 uA steps, bank_dc still held them to 80 uA at the top code.
   The bench now holds them to 100 uA (1.16 %).

CCVA loop probed on a copy
   ccva_loop built its own CCVA around the probe, with a 20 pF vcm capacitor against the filter's
   30 pF, and ran only VDGA2. The probe now sits inside the filter across each metal link from w
   to cell C's input wf, an ideal source in parallel with the link for the voltage injection and a
   current source on wf for the current injection. The filter's outer loop holds w below f0, so
   the loop gain in place is small at low frequency and peaks at 60 to 100 MHz, and the margin is read
   where it falls through unity for the last time. The copy gave 76.6 degrees at tt.

   .. list-table::
      :header-rows: 1

      * - Corner
        - VDGA1, q = 0
        - VDGA2, q = 7
      * - tt
        - 74.1 deg, 620 MHz
        - 77.2 deg, 508 MHz
      * - ss_cold
        - 74.1 deg, 731 MHz
        - 76.7 deg, 615 MHz
      * - ss_hot
        - 73.9 deg, 538 MHz
        - 77.2 deg, 437 MHz
      * - ff_cold
        - 74.5 deg, 748 MHz
        - 77.5 deg, 619 MHz
      * - ff_hot
        - 75.9 deg, 541 MHz
        - 79.2 deg, 431 MHz

Step decay read a slow tail as damping
   At ss_cold the extremes about the record's final level were 2897, -885, 270, -106 and 4.3 uV,
   because a tail of about -20 uV moved the late crossings, and the ratio read 0.0015. The extremes
   are now taken about an exponential baseline fitted where the ringing has died out, with a time
   constant no shorter than the stretch it is extrapolated over. The ratio reads 0.0099 at
   ss_cold, 0.023 at ss_hot, 0.038 at tt, 0.053 at ff_cold and 0.085 at ff_hot, close to exp(-4 pi / sqrt(4 Q^2 - 1)) of the Q
   that q2 gives at the top code.

Drive impedance of the step
   step was run with in1 through 1 mOhm and through 20 Ohm (``signoff sim signoff/biquad.toml
   step --corner tt,ff_cold,ff_hot --at source_ohm=0.001,20``). in1 drives a gate of cell A, so
   the source resistance adds no lead to the loop, and the ratio moves by 0.2 % at most.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 1 mOhm
        - 20 Ohm
      * - tt
        - 0.0375
        - 0.0375
      * - ff_cold
        - 0.0526
        - 0.0528
      * - ff_hot
        - 0.0854
        - 0.0855

Operating point that fell back to a transient one
   When gmin and source stepping fail, ngspice 45 takes the end of a short transient as the
   operating point and says so only on stderr ("Warning: source stepping failed", then "Note:
   Transient op started"). Every bench's post script reads run.log and leaves all its figures
   out when one of these lines is there. Decks that compute their figures in the control section
   write them to figures.txt, which the post script prints only after that check.
