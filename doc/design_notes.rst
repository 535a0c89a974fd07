Design notes
============

Each entry is a failure met while the filter was designed, with its cause and its fix, or the
reason it stays open. Figures are simulated by ``signoff sim`` on the bench named in the entry
(the block benches of each cell, or q2, tune and startup for the filter), at tt unless a corner
is named. They come from the schematic unless the entry says the VDGAs were extracted; block
benches always run on the schematic.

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

Q spread over corners with a poly lead
   At the top f0 code the Q = 2 code read 1.44 at ss_cold and 2.61 at ff_hot (q2). A lead resistor
   cancels the lag only while R gmC C equals C_w, but res_high_po is 14 % high at the ss corners
   and 15 % low at the ff corners and rises with temperature by only 0.05 %/K, while gmC falls
   with temperature. Under 30 samples the 10 MHz code left its window at ss_cold (8 of 30). The
   poly lead was replaced by the tracking lead below.

Tracking lead, attempt 1: replica source on z
   A triode pfet between z and the top plate, its gate set by a diode replica whose source sat on
   z itself, so that the triode lead's Vsg followed z's own DC level. Q at the Q = 2 and 10 MHz codes
   spanned 1.83 (ss_cold) to 2.21 (ff_hot) on the schematic, but the sink's output conductance
   loaded z through the replica, and once the sink was made long enough to hold its current at
   ss_cold (L = 8) it left saturation there, z lost its integrator and Q fell to 1.30 (q2,
   ss_cold). Any DC path into z is a loss term of the integrator, so the replica moved to vcm.

Well junctions that lost the operating point
   The kit's pw2dn diode model, placed on each isolated p-well, warned "IKR too small" and the
   whole filter's operating point failed at every corner (q2, tune). Fixed capacitors at the
   diode's value for the drawn area stand in (50 fF on each n doublet's p-well), marked
   lvs_ignore, since extraction carries the wells as capacitance.

Replica sink out of saturation at ss_cold
   With an 80/1 sink under the triode lead's replica, the replica carried 93.1 % of its diode's current
   at ss_cold (lead), because the sink's drain sits 0.23 V above vss while the diode's sits at
   its Vgs. Widening it to 160/1 gave 93.1 % again, since the loss is channel-length modulation
   rather than saturation. Longer channels, with the diode alike, gave 96.6 % (160/4), 96.9 %
   (320/4) and 97.4 % (320/8); with the present replica 320/8 holds 97.6 %.

Tracking lead, attempt 2: replica at vcm, bootstrapped gate
   lead_bias holds one replica whose source and n-well sit on vcm, a push source that returns the
   replica's 20 uA into vcm, and a wide uncascoded sink (320/8) that keeps 97.6 % of its diode's
   current at ss_cold with 0.24 V across it (lead). Each lead's gate is fed through five 0.42/20
   nfets in triode (about 1 MOhm, the kit's model ends at L = 20) and is not decoupled, so its
   channel capacitance bootstraps it to z. On the schematic Q at the 10 MHz code held 1.75 to 2.22
   over 30 samples at every corner. With both VDGAs extracted, the drawn wiring first added about
   250 fF on z and 330 fF on w, and the filter missed the THD row (2.25 % at ff_cold) and, by one
   sample in 150, q2_mismatch (2.33 at ff_hot).

Second harmonic from the triode lead's body
   With its n-well on vcm the triode lead's threshold moved with the z swing, and its conductance changed
   by 22 % over z +- 70 mV even with the gate following z (lead). The n-well now sits on the top
   plate, which follows z within the i R drop, so that term is gone (under 0.01 %). The well's
   junction (about 50 fF) hangs on the top plate, which is joined to z through the triode lead's R
   alone, so at f0 it loads z like any other capacitance there. THD fell from 2.25 to 1.2 % at
   ff_cold on the extracted VDGAs.

Q mismatch split by block
   With mult raised to 1e6 on one group of devices at a time (q2, 30 samples, tt), the variance of
   Q on the extracted VDGAs split as: cell A 62 %, of which its p reference MP7 alone 30 % and its
   n doublets 19 %, cell B 27 %, lead_bias 21 %, the bank 7 %, cells C, the extra units and the
   leads under 5 % each (the groups overlap). Cell A weighs more than with the first lead because
   its offset moves z against vcm, and the triode lead's Vsg with it. Three changes followed: the p
   reference of every unit runs at IB with the tails' own size (320/0.5 from a 48/2 n device), the
   replica of lead_bias is four 48/0.5 devices in series (sixteen times the area), and the bank's
   units are four times larger at the same W/L. sigma(Q) at tt fell from 0.085 to 0.038.

Second harmonic from the cells' p reference
   Two ways to enlarge the p reference failed on distortion. An IB/4 device of 24/4 against the
   48/2 diode shifted the p tails against the n tails and gave 2.4 % THD at ff_cold. Running the
   reference at IB with the replica pair left at 9 um (four times the doublets' density) lifted
   xr by about 50 mV and gave 4.1 % at ss_cold. With the replica pair at the doublets' density
   (36 um each, 18 fF more on each input) THD is 0.56 to 0.95 % (thd, extracted).

Tracking lead, attempt 3: retrim on the extracted VDGAs
   The triode lead is 216/0.5 in 16 fingers, IU is 6.875 uA (10 % above the first circuit, for f0 at the
   top code on the drawn VDGAs), and kH at the Q = 2 code is 8. Q at the 10 MHz code reads 1.84
   (ss_cold) to 2.17 (ff_hot) and 1.725 to 2.216 over 30 samples at every corner, so q2 and
   q2_mismatch are met. At the top f0 code Q reads 1.60 (ss_cold) to 2.48 (ff_hot), so the
   project's row q2_top is missed. The residual is that of R23 in the design review: the lags
   scale with 1/C and the triode lead does not, so the MIM corner alone moves Q at the top code by about
   +-9 %, and R gmC still falls by about 15 % from cold to hot (lead), because the triode
   conductance follows sqrt(mu I) while the doublet cells run in moderate inversion. Three
   attempts are recorded (the poly lead, the tracking lead on the schematic, the tracking lead
   retrimmed on the extracted VDGAs), and the row stands on the pending list.

Q code table off by up to 7 %
   With kH = 8 at the Q = 2 code, the Q = 1 code reads 1.058 at the 10 MHz code because the loop
   keeps a residual lag there, and the codes q = 2 and 4 land 5.2 % below and 7.3 % above their
   targets, since each extra line moves its unit by 10 uA (sweep, tt). A larger lead (200 um)
   with kH = 9 brought the Q = 1 code to 1.045 but left q = 2 and 4 at +7.5 and +5.7 %, widened
   sigma(Q) at the Q = 2 code to 0.048 and took q2_mismatch to within 0.016 of its lower limit,
   so the 216 um lead with kH = 8 stays. Finer Q steps need finer extra units or the decoder of
   the code register to weight them.

Drawn VDGA against the schematic's estimates
   The schematic carried 10 fF of wiring on z, 20 fF on w and 40 fF on the bottom plate. The first
   drawing extracted 250 fF on z (72 fF of it to vcm tracks beside it), 216 fF on w and 215 fF on
   wf, and the filter's Q at the 10 MHz code rose to 2.18 to 2.58 with f0 at the top code down to
   19.7 MHz at ss_hot. The routing was reworked (right column mirrored toward the trunks, signal
   tracks on a 1.2 um pitch and 0.2 um wide, trunks cut to their stubs, the triode lead's drain straight
   up to the top-plate bus), which left 189 fF on z, 91 fF on w, 137 fF on wf and 36 to 99 fF on
   each doublet's common source as drawn now. The area grew from 43,715 to 64,645 um2 with the
   routing and the larger p references. The bottom plate's 45 fF to vss matches its estimate.

Merged fingers and the sample spread
   Magic extracts each finger as its own transistor, so the filter's runs on the extracted VDGAs
   took about four times as long as on the schematic. scripts/merge_fingers.py joins each
   device's fingers into one device with nf fingers and keeps every capacitance; Q and f0 agree
   with the finger-by-finger netlist within 0.1 %. The kit's mismatch model treats nf fingers like
   one device, while separate fingers draw independently, so the merged netlist reads a wider
   spread: sigma(Q) of 0.085 against 0.071 at tt in one comparison before the last changes. The
   filter is signed off on the merged netlist, which is the pessimistic one for q2_mismatch.

Crossings of the operating ranges
   This entry records the crossings of the triode lead before the servo. They were run again with
   the servo and the trim (datasheet, Crossings of the operating ranges), where every binding row
   held and q2_top missed with ff devices, high passives and 85 C (2.316). The first run: the
   shortest bench of each block and the filter's q2 (30 samples), tune and thd ran once
   outside CI at the crossings that the ranges allow, with both VDGAs extracted: ``make
   crossings``, which calls ``signoff sim runs/crossings.toml BENCHES --corner ss_cold,ss_hot --at
   vdd=3.6``, the same with ``--corner ff_cold,ff_hot --at vdd=3.0``, the same on the corners
   ss_cold_low_rc, ss_hot_low_rc, ff_cold_high_rc and ff_hot_high_rc of runs/crossings.toml (ss
   devices with low passives, ff devices with high ones), and ``signoff sim signoff/vdga.toml
   vdga_phase`` at the supply crossings. Every binding row held. q2_top missed at three of the
   eight crossings, as it does at the corners.

   ==================  ======  =======  ==========  ======  ====  =======  ==========  =====
   crossing            Q       Q, 30    Q top code  f0 top  THD   replica  least tail  vdga
                       10 MHz  samples              (MHz)   (%)   (%)      80 uA (%)   phase
   ==================  ======  =======  ==========  ======  ====  =======  ==========  =====
   ss, -40 C, 3.6 V    1.845   1.728    1.598       33.6    0.66  99.4     99.1        -0.2
   ss, 85 C, 3.6 V     1.951   1.852    1.843       23.6    0.74  99.9     99.4        -3.9
   ff, -40 C, 3.0 V    2.010   1.858    2.029       42.6    0.73  98.8     98.4        -3.6
   ff, 85 C, 3.0 V     2.111   2.164    2.318       29.3    0.67  99.6     98.9        -7.8
   ss, -40 C, low RC   2.005   1.856    2.021       41.5    0.76  97.6     97.4
   ss, 85 C, low RC    2.094   2.145    2.263       28.7    0.55  99.2     98.3
   ff, -40 C, high RC  1.850   1.731    1.598       34.5    0.70  99.7     99.4
   ff, 85 C, high RC   1.991   1.886    1.936       23.2    1.24  100.1    99.7
   ==================  ======  =======  ==========  ======  ====  =======  ==========  =====

   The samples column gives the sample furthest from 2. The replica column is lead_bias's replica
   current against its diode, the tail column ag_window's least tail current, the last column
   vdga_phase in degrees. Across the crossings the bank's top-code iba stayed within 110.0 to
   112.2 uA and its H and L lines within 80.7 to 81.1 uA (bank_dc), the buffer's sink margin was
   at least 60 mV (buf_ac, ss at 85 C with low passives), and w2's pole at the Q = 1 code lay
   between 136 and 217 MHz (ccva_w). ag_window's 150 uA point fell to 94.5 % with ss devices and low
   passives at -40 C, a current that no code uses since cell A runs at 110 uA at the top code.
   The passives' crossings show the MIM corner's share of the Q spread: ss devices with low
   passives read 2.005 at the 10 MHz code where ss_cold reads 1.842.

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

Lead servo and trim
-------------------

The entries below were measured with bench lead on the schematic of the triode lead and
lead_bias, and q2 on the filter with both VDGAs extracted, unless they say otherwise.

Top plate loaded through the gate feed
   With the first level shift (a 4/4 follower) driving the triode lead's gate through the old
   five-device feed, the top plate showed 1.36 uS at 10 MHz. The feed's 122 fF of channel hangs
   on the gate, so the gate lags z there. Driving the gate straight from the follower gave
   -0.9 uS instead, because the follower lags the gate's 300 fF. Fewer feed devices balance the
   two lags. Two gave -0.03 uS at 10 MHz with the 4/4 follower, and four give 0.03 to 0.34 uS
   over the five corners with the 6/6 follower that matching asked for. An 8/8 follower gave
   -1.1 to -1.7 uS at 10 MHz and -2 to -5 uS at 20 to 40 MHz whatever the feed, so it was not used.

Shift sinks out of room at ss_cold
   At ss_cold the triode lead's gate sits about 0.2 V above vss. With 20/4 sinks, R gmC read 19.5 %
   below its 27 C value, and R moved by -4.4 and +9.5 % over z at vcm +- 60 mV. The sinks were
   in triode, and the replica's sink, 86 mV lower than the leads', sat deeper in triode than
   theirs. The sinks are now 160/8, near weak inversion and long. R gmC then tracks within
   +-3 % at every corner. R still moves by -1.2 and +2.8 % over vcm +- 60 mV at ss_cold, where
   the sink's Early voltage is about 4 V, so that budget stays listed.

Systematic offset of the error amplifier
   The first five-transistor amplifier had a gain of 154, and its mirror node sat 0.21 V above
   the gls line that its output drives. That left 0.6 to 1.9 mV between the replica's drop and
   the reference, against an 80 mV drop. The mirror load now runs at the sinks' density, so
   both nodes sit at one level, and the pair is 40/4. The servo error is now 0.1 mV or less at
   every corner.

Replica unit's offset at one eighth of the width
   The first replica unit divided every width by eight. Its doublets were 1.5/0.5 um with about
   9 mV of offset, against a 40 mV input. Over 30 samples at tt, R ranged from 202 to 583 Ohm,
   and the replica's gm ranged from 0.55 to 1.59 of the cell's. The replica keeps one eighth of
   the W/L but not of the area. Its mirrors keep the cell's widths at eight times the length,
   its doublets twice the widths at sixteen times the length, and only the cascodes are one
   eighth as wide. sigma(R gmC) then fell to 5.0 %, split by block with mult as follows: the
   replica unit 3.4 %, the DAC and its poly resistors 3.0 %, the replica triode 1.8 %, the
   followers 1.3 % and the error amplifier 0.9 %. Wider resistors (2 um), larger p mirrors,
   a replica triode of two strings of eight lead fingers and a 6/6 follower brought it to
   2.8 %. Back at the 40 mV input of the next entry it was 3.6 %, and 2.4 % once the error
   amplifier's pair grew (bench lead, 30 samples at tt, the typical trim code). The 1.5 % budget is missed and listed. The trim takes out the static part.

Replica triode's square term at a 100 mV drop
   A 50 mV input with a 100 mV drop read R gmC 14.3 % low at ss_cold. There the triode lead's
   overdrive is only 0.14 V, so the midpoint reference no longer cancels the triode's square
   term, and the replica reads more than 64 lead resistances. The input is back at 40 mV and
   the drop at 80 mV, which gives +1.0 % at ss_cold.

Midpoint of the replica away from the top plate
   The first divider carried the replica's 12 uA through its own resistance, 36 kOhm with
   unequal arms. It put the replica's midpoint 137 mV below the top plate's level at ss_cold
   and 110 mV above it at ff_hot, and so the replica's sink below the leads' sinks or above
   them. The divider now has equal 80 kOhm arms, and a p mirror feeds it the nominal 12 uA.
   The midpoint stays within -43 and +32 mV of the top plate at every corner.

An old netlist of lead_bias
   The replica unit is a schematic of its own (ag_rep), and lead_bias's netlist did not depend
   on it in the Makefile. One trial of the replica ran on the previous netlist and read the
   same figures to the last digit, which gave it away. The rule now depends on cells/ag_rep.sch.

Trim codes at the ends of the range
   With R_k at two units of R_in, the trim chose code 6 at tt, 2 at both ss corners and 13 at
   both ff corners, the MIM corner taking most of that spread. Over 30 samples it chose 0 to 13
   at tt, 0 to 7 at ss and 6 to 15 at ff, with eight samples at each end. An ff sample held at
   code 15 still read Q = 2.19 at 27 C and 2.3003 at ff_hot, at the 10 MHz code with in1 at
   vcm - 20 mV, just over the binding row's 2.3. The spread asks for more than 16 steps of at
   most 2.5 %. Since a sample held at code 0 at ss only loses Q, and the binding rows there had
   0.15 of margin, R_k is now 2.1 units, which moves every code two steps down. The error
   amplifier's pair went from 40/4 to 80/8, which took sigma(R gmC) from 3.6 to 2.4 % at tt.
   On the VDGA as finally drawn the trim chooses code 4 at tt, 0 at both ss corners and 11 at
   both ff corners, and over 30 samples 2 to 9 at tt, 0 to 4 at ss and 8 to 15 at ff. The
   binding row q2_mismatch reads 1.942 to 2.253 over the 150 samples (signoff run
   signoff/biquad.toml). The spread still asks for more codes than 16 steps of 2.5 % give, so
   the trim span stays listed.

Negative noise from the trim's switches
   The trim's code switches were first 1/0.5, like a logic switch, and carry only 85 to 680 nA.
   At ff_cold the kit gave four of them negative thermal noise, and the noise bench refused the
   run. At the bank's size (6/1) every term is positive at every corner, with the typical code
   and with every switch on (noise with lead_trim 15).

Phase margin of the servo with a larger amplifier
   A 128/16 mirror load (for matching) put about 12 pF of gate on the amplifier's mirror node,
   whose pole then sat near 270 kHz, and the servo's phase margin fell to 55 to 61 deg, even
   with the dominant capacitor doubled to 1.6 pF. With the load back at 64/8 and 1.6 pF on gls
   it is 66 to 71 deg at every corner (servo_loop).

Q at the top code at ff_hot after the trim
   Trimmed to Q = 2 at 27 C and 3.3 V, Q at the Q = 2 and top f0 codes reads 1.912 (ss_cold) to
   2.363 (ff_hot), and 1.830 to 2.408 over 30 samples at every corner, where the triode lead
   without a servo read 1.60 to 2.48. R gmC holds within -1.9 to +2.2 % of its 27 C value at the
   five corners (lead, schematic), yet at ff Q rises with temperature and supply after the trim
   (4 % from 3.3 to 3.6 V at 27 C, 6 % from 27 to 85 C at 3.3 V, measured with R_k at two units). A
   replica unit whose tails and mirrors have the cells' own lengths tracks that rise and left every
   corner within 2.04 to 2.09 nominally, but its narrow mirrors spread R gmC by sigma 10 % and the
   binding row then failed. Longer tails or mirrors alone (p tails at L = 1, n mirrors at L = 4)
   did not track it. The three attempts are recorded in runs/attempts/q2_top_1.txt to q2_top_3.txt,
   and q2_top and q2_top_mismatch stand as out of reach on the pending list.

Model
-----

Cell A's n path given the phase of its p path
   The first model gave both inputs of cell A the phase that the drawn VDGA shows from p, a lag
   of 2.6 deg at 10 MHz (bench model, tt). It read Q = 2.36 at the Q = 2 and 10 MHz codes where
   the filter gives 1.98, and f0 4.9 % high, just inside the 5 % row. From n the same cell leads
   by 1.5 deg, because the gate-drain capacitance of the n-side devices feeds the input forward
   with the sign of the output current, where from p it opposes it. The fixture now drives p and
   n in turn, and the model carries each path with its own delay. Q then agreed within 4 % and
   f0 within 1.5 % at every corner.

A loop pole that was a shared factor
   The first characteristic polynomial multiplied the three terms of 1 + Tn2 + Tp2 Tn1 by the
   product of their denominators, which left the z node's own pole (g_z over the capacitance,
   -0.2 per us) as a root. It passed for the rightmost loop pole. The polynomial is now taken
   over the least common denominator, and the rightmost pole is that of the complex pair
   (-32 per us at the Q = 1 code, tt).

Q at ff_hot and the top f0 codes
   The first sweep moved each VDGA from the Q = 1 code to the others by the cells' gm alone and
   left out the BP drive's 20 Ohm in series with C1. At ff_hot it read Q at the Q = 2 code up to
   15 % above the transistors at the top f0 code (2.85 against 2.48, make sweep with q2_codes).
   The sweep now starts from the drawn VDGAs measured at the nearer bound Q code and carries the
   drive's resistance, and reads within 3.2 % of the transistors at tt and ss_cold over all 16
   f0 codes, and 0.1 to 7.2 % high at ff_hot. The fixture measured directly at the top code gives
   the same Q as the parameters moved there from the 10 MHz code (2.86 against 2.85, both without
   the drive), so the scaling over the codes is not the cause of the rest. With an ideal vcm (1 uF
   on vcm in a copy of q2_codes outside the project's files) the filter reads 2.53 at the top code,
   so the vcm coupling, which the model leaves out, explains 2 % of it. The remainder is not
   isolated. The fixture holds every cell A input on an ideal source, so it does not see the
   coupling from z back to w through cell A's gate-drain capacitance. This stays a limit of the
   model and is stated in the datasheet.

Code register
-------------

Synthesis without a delay target
   The stock flow takes ABC's delay target from the SDC with a pattern that expects a number
   after ``-period`` or ``set clk_period``. The first SDC set the period through another
   variable, so the flow wrote an empty clock_period.txt and ABC mapped with no target, which
   the synthesis log shows only by the absence of its "Setting clock period" line. A plain number would not be
   right either, because the flow passes the SDC's 20 (ns) on as 20 ps. The design config now
   sets ABC_CLOCK_PERIOD_IN_PS = 20000, and the log reads "Setting clock period to 20000".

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

Planted fault out of reach of the drawn VDGA
   Once both VDGAs came from the extraction, a patch to cells/ccva.spice (cell C's inputs
   swapped) no longer changed what the benches simulate, so the fault would not be caught. The
   planted circuit fault now sits in cells/biquad.spice (VDGA2 given VDGA1's Q lines), which q2
   catches at every corner (Q 1.13 to 1.31).

Window row at the old top-code current
   After IU rose to 6.875 uA, cell A runs at 110 uA at the top code while ag_window still held
   the row at 100 uA. The bench now steps 80, 110 and 150 uA (96.8 % at 110 uA, ss_cold).

Bank compliance read 11 %
   After IU rose to 6.875 uA, bank_dc still held the f0 lines to 100 uA at the top code. The bench
   now holds them to 110 uA (1.14 %).

Bank compliance read 26 %
   After the f0 lines moved to 6.25 uA steps, bank_dc still held them to 80 uA at the top code.
   The bench now holds them to 100 uA (1.16 %).

CCVA loop probed on a copy
   ccva_loop built its own CCVA around the probe, with a 20 pF vcm capacitor against the filter's
   30 pF, and ran only VDGA2. The probe now sits inside the filter across each metal link from w
   to cell C's input wf, an ideal source in parallel with the link for the voltage injection and a
   current source on wf for the current injection. The filter's outer loop holds w below f0, so
   the loop gain in place is small at low frequency and peaks at 60 to 100 MHz, and the margin is read
   where it falls through unity for the last time. The copy gave 76.6 degrees at tt. The table is
   the first circuit's schematic; on the extracted VDGAs the worse loop reads 81.0 to 83.2 deg.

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
   constant no shorter than the stretch it is extrapolated over. On the first circuit's
   schematic the ratio reads 0.0099 at
   ss_cold, 0.023 at ss_hot, 0.038 at tt, 0.053 at ff_cold and 0.085 at ff_hot, close to exp(-4 pi / sqrt(4 Q^2 - 1)) of the Q
   that q2 gives at the top code.

Drive impedance of the step
   step was run with in1 through 1 mOhm and through 20 Ohm (``signoff sim signoff/biquad.toml
   step --corner tt,ff_cold,ff_hot --at source_ohm=0.001,20``). in1 drives a gate of cell A, so
   the source resistance adds no lead to the loop, and the ratio moves by 0.2 % at most (first
   circuit, schematic).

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

A sweep that stopped on q2's own rows
   With the transistors' samples added to ``make sweep``, the mismatch run of model_parameters and
   q2 exited non-zero, because signoff sim reports q2_top as missed, and make stopped before the
   sweep's table. q2 now runs in a step of its own whose exit is ignored, since the sweep reads its
   tables and counts the samples it finds, and model_parameters still stops the target when it
   fails.

A block bench left on the filter's old ports
   ag_cascodes instantiated the whole filter without the trim lines lt0 to lt3, so ngspice refused
   it once biquad gained them. It drives them from the code table now, as every filter bench does.
   No row reads it, so CI did not show the fault; make blocks runs it.

Two-point AC sweeps and noise plot names in the model bench
   The model's cell deck first read gm from ``ac lin 2 100k 10meg``, which ngspice 45 runs as
   one point, so the table held a single row and the bench stopped. It now sweeps ``ac dec 5
   100k 10meg`` and reads the points at 100 kHz and 10 MHz. Its noise runs first named their
   spectra noise1, noise3 and so on, but ngspice numbers plots across every analysis of the run,
   so the filter deck's spectrum was not where it looked. Each noise run now reads its spectrum
   with ``setplot previous``.

R gmC's 27 C reference taken at the corner's temperature
   Bench lead set ``option temp = 27`` and then ran ``reset``, which in ngspice 45 restores the
   deck's ``.temp``, so its 27 C reference ran at the corner's own temperature and only the
   supply changed. lead_tracking read +1.3, +2.3, -1.2 and -0.2 % at ss_cold, ss_hot, ff_cold and
   ff_hot. The temperature is now set after the reset. The same run reads +2.2, +0.8, +0.3 and
   -1.9 % (signoff sim signoff/biquad.toml lead, schematic), still within +-3 %, and the lead
   bench alone at the crossings of make crossings reads -3.7 % at ss, 85 C and 3.6 V and +3.1 %
   with ss devices, low passives and -40 C, which is listed.

Drawn VDGA layout
-----------------

The entries below concern layout/vdga.tcl and layout/ag_unit.tcl. Figures marked capacitance only
come from the sign-off extraction with fingers merged, and figures marked with wire resistance
from the same layout extracted through runs/vdga_rc.toml, a copy of the block's configuration
with ``parasitics = "rc"``. Both VDGAs of the filter are simulated from the extraction named, the
other blocks from their schematics, at the typical lead trim code and with no mismatch.

Lead block after the level-shift lead
   The triode lead gained a level shift and lost its five-device feed, so the block above cells C was
   redrawn: under its channel the shift sink (160/8 as one 16-finger device) and the clamp's n
   device, over it the triode lead, the shift follower in an isolated p-well of its own, the
   two-finger 0.42/20 feed and the clamp's p device. The follower's gate senses the top plate on
   the top-plate bus. Cell A's n cascodes are drawn 12/0.8 in two fingers.

Deep n-wells tapped at one contact
   Each isolated p-well's deep n-well had a single contact on its ring, and with it removed every
   well floated while DRC and LVS still passed. Each of the eleven rings (two n doublets in each
   of the five units and the level shift) now carries a contact every micron on all four sides
   under an M1 ring. ``make test`` runs ``make layout-check``, and the planted fault
   tests/faults/vdga_layout_no_well_taps.patch, which leaves out those contacts, makes the check
   fail with every ring floating.

Wire resistance in the capacitor's path
   The first redraw for the new lead read Q 1.952 at the 10 MHz code and 1.640 at the top code
   with wire resistance, against 2.071 and 2.013 with capacitance only (q2, tt). The
   capacitor's path and the supplies were reworked until the two extractions agreed.

   Cell A's output now reaches the triode lead on M5, straight to a plate over the triode lead's z strips,
   and the inputs of cells B reach the same plate on their own riser. The wiring from cell A
   then sits in series with a current source, ahead of the point that cells B sense, where it
   adds no lead. Every strip of the triode lead has a column of via1 under an M2 stripe, and M3 and
   M4 plates join the z strips over the lower half and the top-plate strips over the upper
   half. The top-plate plates rise into a 2 um M4 bus, which meets each MIM unit's top plate
   over its whole width, and each bottom plate leaves on a 1.4 um M4 riser to a 2 um bus.

   With the resistors of vdd and vss set to 1 mOhm in the netlist with wire resistance, Q at
   the top code rose from 1.988 to 2.036, against 2.018 with capacitance only (an intermediate
   drawing, q2, tt), so the supplies carried most of what was left. The dump cascodes of every
   cell return the complement of its output current into vdd and vss, and where that current
   shared wiring with the sources of the tails and their reference, the tails moved at signal
   frequency while the gate line followed with a lag. Each mirror row now reaches the supply
   only through its own strap and a 6 um M5 rail over it, each unit's supply links have separate
   3 um M5 rails over the channels, and the two meet only at 8 um spines on the block's edges,
   which carry the vdd and vss ports. Each mirror row's guard ring sits on its own source bar.

   At ss_cold, vss alone still mattered: with its resistors at 1 mOhm Q read 1.950 and 1.773
   against 1.933 and 1.725 with every resistor (vdd alone at 1 mOhm: 1.934 and 1.729). The
   extraction joins every guard ring of the substrate in one node, so the rings of the n
   cascodes and of the triode lead block, on tracks tied to the links and the trunk, let the p dump
   cascodes' current into the substrate and out through the mirror rows' rings. Those tracks
   now hold only guard rings and reach vss through the substrate, and the triode lead block's vss
   track drops to cell A's mirror rail. The change in Q at ss_cold went from -1.27 and -4.06 %
   to the figures below.

   The comparison below ran once outside CI: ``signoff extract runs/vdga_rc.toml vdga --to
   build/extracted_rc``, the fingers merged by scripts/merge_fingers.py into
   build/extracted_rc/vdga_merged.spice, and ``signoff sim build/biquad_rc.toml q2 --corner
   tt,ss_cold --samples 0`` on a copy of signoff/biquad.toml whose ``extracted`` names that
   netlist (``sed 's#^extracted = .*#extracted = "build/extracted_rc/vdga_merged.spice"#'
   signoff/biquad.toml > build/biquad_rc.toml``). Q and every tail current must move by 1 % at
   most. That holds at tt, and at ss_cold for Q at the 10 MHz code, but Q at the top code still
   moves by 3.4 % at ss_cold.

   .. list-table:: Q with capacitance only and with wire resistance, drawn VDGA as committed
      :header-rows: 1

      * - Corner
        - Q, 10 MHz code, capacitance only
        - with wire R
        - change
        - Q, top code, capacitance only
        - with wire R
        - change
      * - tt
        - 2.075
        - 2.076
        - +0.05 %
        - 2.033
        - 2.026
        - -0.33 %
      * - ss_cold
        - 1.958
        - 1.940
        - -0.94 %
        - 1.797
        - 1.736
        - -3.44 %

   The bench vdga_tails (``signoff sim signoff/vdga.toml vdga_tails --corner tt`` and the same
   on runs/vdga_rc.toml) prints the drain current of every unit's reference, tails and mirror
   feeds in the VDGA alone, cell A at 110 uA and each unit of B and C at 80 uA. With wire
   resistance the first redraw split cell A's p tails 130.3 against 113.4 uA and the others'
   91.7 against 82.2 uA. As committed, every tail lies within 0.41 % of its value with
   capacitance only, and the two tails of a unit within 0.12 % of each other.

Tail mirrors matched
   Each unit's p reference and p tails (3 x 32 fingers of 10/0.5) form one diffusion in the order
   (A B C C B A) x 8 by shared drain strip, and its n diode, n tails and p reference feed (4 x 4
   fingers of 12/2) one in the order A B C D D C B A, so each device has the row's centroid.
   Each row has a dummy at each end with its gate on the source, one source bar under an M3
   and M4 strap with a via2 at every second pair of strips and a via3 every 2 um, and the strap's
   row of via4 to the supply rail. The doublets end in a dummy each, tied to their common
   source. The mirror rows sit at the far end of each row, with the doublets next to the
   cascodes so that the input tracks stay short, and the two doublets' common-source tracks are
   drawn equally long in each channel. The common sources still differ, 50.8 against 68.1 fF on
   the n side and 119.0 against 103.3 fF on the p side in cell A (wiring and wells, capacitance
   only), because snb also reaches the gates of the p cascodes and spa those of the n cascodes,
   each through the other channel.

Plate orientation
   The bottom plate (metal 3) faces the driven pin because it carries 45.5 fF to the substrate in
   the extraction (Cw between cap and vss), against 36.8 fF on the top plate together with the
   lead's well and the bus. Moving the bottom plate's 45.5 fF from cap to the top plate in the
   capacitance-only netlist, which stands for the plates swapped, gave the figures below (tune
   and q2, tt). The swap lowers f0 by 1.0 % and Q by 0.4 % at the 10 MHz code and 1.1 % at the
   top code.

   .. list-table:: Plates as drawn and swapped, capacitance only, tt
      :header-rows: 1

      * - Plates
        - f0, top code (MHz, tune)
        - f0, bottom code (MHz, tune)
        - Q, 10 MHz code (q2)
        - Q, top code (q2)
      * - as drawn
        - 30.14
        - 3.004
        - 2.075
        - 2.033
      * - swapped
        - 29.84
        - 2.975
        - 2.067
        - 2.010

Plate-to-plate capacitance in the extraction
   Magic reports 189.4 fF between the two capacitor nets besides the four MIM devices. That is its
   metal 4 over metal 3 coefficient (84 aF/um2 and 70.5 aF/um of edge) over the plates' own
   area, where the MIM's dielectric lies between the plates and the kit's model already holds
   the whole capacitance with its area and perimeter terms, so it counts 4.7 % of C twice. With
   it removed from the capacitance-only netlist, tune at tt reads f0 31.45 MHz at the top code
   and 3.129 MHz at the bottom code (30.14 and 3.004 with it), and q2 reads Q 2.114 and 2.144.
   Sign-off keeps Magic's figure, which leaves f0 about 4 % low, and Q 1.8 % low at the 10 MHz
   code and 5.5 % low at the top code.

Excess phase of the drawn VDGA
   vdga_phase now biases the triode lead through lead_bias with the bank's 20 uA and the typical lead
   trim code, so the servo sets the triode lead's gate at every corner. On the block as committed
   (``signoff sim signoff/vdga.toml vdga_phase --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``,
   extracted, capacitance only) it reads -4.98 deg at tt, -1.99 at ss_cold, -2.88 at ss_hot,
   -6.05 at ff_cold and -10.79 at ff_hot, against +-0.86 deg, so the row stays missed at every
   corner.
