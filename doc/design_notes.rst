Design notes
============

Each entry is a failure met while designing, with its cause and the fix. They are kept so that
the next change does not meet them again. The figures come from the block benches in
``benches/blocks`` or from transients of the whole circuit, on the schematic or with drawn
blocks extracted, at the named corner and I_Bias, which
``make bench CASE=tune IBIAS=4u CORNER=tt`` and its siblings reproduce. None comes from a model.
The first sections cover the first cut, whose single-ended transconductor was replaced by a pair
in the second version. The second version's notes follow them.

Kit and tools
-------------

pfet_01v8 needs about 1.1 V of V_SG
   A pfet_01v8 diode of W/L = 4/2 at 1 uA sits at V_SG = 1.11 V at tt and 1.17 V at ss and
   -20 C, because its threshold is near -1 V. A pfet_01v8 cascode on a gate line at
   vdd - 0.95 V starves the mirror above it. Every PMOS cascode in the first cut is
   pfet_01v8_lvt, and vcp is made by a pfet_01v8_lvt diode.

W = 0.42 um at L = 20 um has no valid ss model
   ngspice stops with ``Pclm is not positive`` at the ss corner for nfet_01v8 and pfet_01v8 of
   W = 0.42 um and L = 20 um. The longest such device in the first cut is L = 15 um.

Longest channel is 20 um
   nfet_01v8, pfet_01v8 and nfet_01v8_lvt have no model bin above L = 20 um, so longer
   devices are series strings of units.

A loop variable named scale
   A ``foreach scale`` loop in a deck's control section sets ngspice's scale option, which the
   kit sets to 1e-6 so that W and L read in um. Every device then became a million times larger
   and a 420 us transient ran for more than ten minutes instead of 40 s. The benches name that
   variable ``multiple``.

Bias
----

Start-up kick stole the reference current
   The first start-up device pulled the core diode toward vss, which left the follower with
   no drain voltage and held the reference at 0.33 V. The kick now drives the follower's gate
   through a source follower from vdd, which turns itself off once the reference runs.

Follower had no headroom at 1.62 V
   With a pfet_01v8 core diode, the core node sat within 2 mV of the reference node and the
   follower was in triode. The core mirror is now pfet_01v8_lvt, W = 16 um, which leaves the
   follower 0.15 V at ss.

Squarer and trim loop
---------------------

Mirror collapsed on the cascode line
   pfet_01v8 cascodes on vcp were starved (see the pfet_01v8 note). They are low-Vt now.

Latch with the trim at its maximum
   At a large I_T one replica went into triode and the loop latched. A low-Vt pair mirror and
   a 5 uA cap on the trim current (five vbp units) keep the replicas in saturation.

Residual of 13% from unequal drain voltages
   The pair mirror and the I_Bias/6 copy ran at different V_DS. Both are cascoded now, and the
   copy is biased from a unit-diode stack so its V_DS equals the input's.

Trim loop had no dominant pole
   Its phase margin was negative until 1 pF was placed at trim_out.

Centre follower rang
   The follower that holds the middle of the ΔV_ref string rang and pushed the centre below
   vss. 1 pF at its gate damps it.

Dead time after enable
   Only I_sq/4 discharged the mirror gate, so I_T took 9 us to appear at 0.5 uA. trim_out is
   now held at vss while en is low, so the trim starts at its cap and comes down.

Current with en low
   Holding trim_out low left 155 uA flowing with en low. A supply switch on the trim cap and a
   pull-down on the trim mirror gate remove it.

Integrator
----------

Stacked pfet diodes on it
   Two stacked pfet_01v8 diodes put the it node at 0.3 V. One pfet diode holds it at 0.9 V now,
   with self-biased low-Vt cascodes.

Floating itc
   The dummy replica diode first sat on a node of its own, and itc floated. The diode is on
   itc now.

Weak low catch
   At itri_s = -I_Control the class-A first mirror has only I_Control/96 left, so the low catch
   gave 0.4 uA. It is now a comparator on it against a replica biased at the threshold
   current, with a gain of 400.

Charged capacitor kept the transconductor on
   With en low the block drew 18 uA from a capacitor left charged. A long switch empties the
   capacitor while en is low.

Leakage of an off switch at 85 C
   A minimum-length off device on the charge-source gate leaked 1.5 nA at ff, which moved the
   charge match by 12%. Every off device in the block is L = 1 um.

Narrow catch copy
   A half-width copy turned the high catch partly on at I_Control 1 uA through the narrow-width
   effect. The copy is full width now.

Gain-stage delay of 47 ns
   104 nA in the first mirror diode and a large gate line made the split slow. Smaller units
   and an extra I_Control/24 in the diode, removed again at the split's gate, give 24 ns.

Charge current 8% low
   A series string of n nfet_01v8 units of W = 1 um, L = 4 um carries 8% less than one unit's
   current over n, at every corner, so the first charge current was 22.9 nA. The drain voltage
   was only about 1% of it. Three strings of 27, 28 and 28 units give 24.8 nA to 25.3 nA at tt,
   ss and ff.

Split outputs do not match
   The two outputs of the gain stage differ by about 6% of I_Control at one sigma over 20
   mismatch seeds, against a budget of 0.35%. Their nfet units are W = 1 um, L = 1 um for
   speed, and a class-A mirror large enough to match would lag by hundreds of ns. Not fixed in
   the first cut; the centre row stays pending until a class-AB or swapped split is built.

Catches alternate at high I_Bias
   At I_Bias 4 uA, and already at 2.4 uA, the low catch (gain 400) pushed the capacitor up at
   150 mV/us, the transconductor then sank too much and the high catch fired, so the loop
   relaxed between the two catches every 1.7 us and never reached the triangle. A catch acting
   on the amplified itri_s is a first-order loop with a time constant of 31 ns over its gain at
   4 uA, against about 50 ns of path delay, so any gain above about 0.3 overshoots. The catch
   now compares the capacitor with the dummy node, which sits at the operating point, through a
   pair whose sides feed their drives only above 3/5 of the tail. Tail and thresholds are counted
   in the same vbn units. It releases about 18 mV from the operating point with no overshoot and
   carries no current in steady state.

Charge source off for 100 us after enable
   The charge source's gate line carries about 5 pF of series strings and only the 25 nA feed
   pulled it down from vdd, so for about 100 us only the sink worked and the capacitor stalled.
   For about 14 us after en rises, a 4 uA diode of nearly the final V_GS now drags the line down.
   In top-level runs at tt and ss the loop at I_Bias 2 and 4 uA then settles within 25 to 40 us
   of enable, which is still more than three periods.

Chatter after each edge at I_Bias 4 uA
   Switching the Schmitt trigger kicked vctrl by 6 mV and vbp by 4 mV through gate-drain
   capacitance. At 4 uA the trim current sits on its 5 uA cap, which follows vbp, so I_T moved by
   1.3% right after each edge, itri_s jumped by 1.8 uA and the trigger switched back. Decoupling
   of 1 pF to 2 pF on every bias line halves the kicks. The rest of the fix is in the next note.

Trim current on its cap at I_Bias 4 uA
   Once ΔV_ref was cut to centre the frequency, I_T at 4 uA needed about 18 uA, but the squarer
   gave only a third of it and the trim stopped at its 5 uA cap. g_m fell short, the trim loop
   lost its gain (no unity crossing at ff), and I_T followed every kick on vbp. Raising the cap
   to twelve units latched the trim loop at start-up with I_T near 30 uA, because one replica
   went into triode. The squarer output device is now 1.5 times wider and the cap is seven units,
   which gives 203 kHz at 4 uA with no chatter at tt and ff.

Ringing of I_T at 4 uA and 1.98 V
   At I_Bias 4 uA with a 1.98 V supply, each edge starts a ringing of about 1.3 us period in the
   squarer's outputs: the it node swings 50 mV, the dummy node 4 mV, and itri_s by 1.2 uA, so the
   trigger switches back once in every period. 2 pF on the squarer's mirror gate, on the dummy
   node or on the centre follower, each tried alone and together, left it unchanged, so they are
   not in the first cut. Not fixed; the ringing sits in the squarer's local loops, which have no
   phase-margin bench yet.

Offset trim made the trim loop unstable
   A bipolar trim was tried: the squarer output doubled (96% to 131% of I_T at tt) and a fixed
   3.5 uA taken back out of I_T, so the trim would cover both signs. At 0.5 uA the trim device then
   ran at 3.5 uA instead of a few hundred nA, the loop gain rose by about 30 dB and the phase margin
   went to -93 degrees, while at 4 uA the loop still saturated. It was not kept. A bipolar trim
   needs its gain scaled with I_Bias.

Kick too short at ss
   At ss and 1.62 V the 7 us kick ended with the source's gate line 0.45 V above its level, and
   the loop at 4 uA took 60 us to start. The kick now lasts about 14 us.

Output copy
-----------

Sink drains above vctrl
   The sink cascode's bias was a fixed 0.25 uA, which put the sink drains 77 mV above vctrl at
   I_Control 1 uA and the DC copy 0.57% high. The bias now comes from a copy of one vctrl unit,
   and the sink drains sit within 1.5 mV of vctrl.

Leakage at ff
   A minimum-length off device on the gate node leaked 10 nA at 85 C. It is W = 0.42 um,
   L = 1 um now.

DC copy does not match to 0.5%
   Eight sink units of 4 um² each against the eight units of the ictrl diode give a centre sigma
   of 1.9% to 2.2% of I_Control over 20 seeds. The ictrl diode itself sets a floor near 1.5%, so
   the fix is a larger ictrl diode in the bias block with every vctrl copy resized to it. Not
   done in the first cut.

Schmitt trigger (first cut)
---------------------------

Slow decision
   The first Schmitt trigger decided 148 ns after the crossing at 0.8 nA/ns, because the 45 fF
   input node had to climb from its clamp back to its bias (about 18 fC) before the decision
   node could move.

Input device in triode
   An nfet common-gate input went into triode while up was low, and decisions took microseconds
   with chatter. The input is a pfet_01v8_lvt common-gate device with a clamp on the decision
   node.

Detector trip current
   The detector's trip current shifted both thresholds by -70 nA. The load copy was shortened to
   pay for it.

Schmitt trigger (second cut)
----------------------------

Input node climbing back from its clamp
   Switching the hysteresis current at the input cut the input device off, so each decision
   first had to recharge 45 fF from the clamp. The hysteresis now switches on the load side, the
   input device runs between I_m and I_Control + I_m and never cuts off, and the input node moves
   only tens of mV. The delay at 0.8 nA/ns fell from 148 ns to 34 ns at tt (45 ns at ss).

Clamp leakage moved the thresholds
   Raising the detector current lifted its trip point above the clamp reference, and the clamps
   leaked up to 90 nA into the decision node, a centre offset of 1% to 4%. The replica is now fed
   from vbp, and the load is sized 0.1 uA above the input bias to pay the remaining leak.

No decision on the fast ramp after enable
   The 100 um² hysteresis mirror gate needs 2.5 us to settle after en rises, so the delay bench
   starts its fast ramp at 5 us.

Second version: bias lines and the vctrl unit
---------------------------------------------

vctrl units in weak inversion match poorly
   With the ictrl diode and the output copy's sink built from nfet_01v8 units of W = 4 um,
   L = 8 um (32 um²), the DC copy's sigma was 0.72% of I_Control over 30 samples at tt
   (``output_copy``, schematic), against 0.5%. Each unit carries only I_Control/8, so it sits in
   weak inversion where g_m/I is high. W = 2 um, L = 20 um units of nearly the same area gave
   0.52%, and a four times larger pfet mirror moved it only to 0.47%, so the vctrl units set the
   floor. The design keeps W = 4 um, L = 8 um until every block is rebuilt on one new unit.

Line decoupling kept
   Without the 1 pF decoupling on vbp, vcp, vbn and vcn the lines settle 0.4 us to 0.8 us after
   en instead of 2 us to 4 us, but ia then overshoots by 4.5% and decays over more than 15 us at
   tt. The decoupling stays until the start-up path is reworked.

Second version: squarer and trim loop
-------------------------------------

Replica load in triode
   A pfet_01v8 replica load needs about 1.1 V of V_SG, which put the replica pair in triode and
   latched the trim at its top (tt at 5.5 uA, ss at 2 uA). The loads are low-Vt diodes now.

Pair unit's output conductance
   The W = 2 um, L = 4 um low-Vt unit gains about 2% of current per 100 mV of V_DS. With one
   replica drain riding on the trim node, g_m read 10% to 40% off. NMOS cascodes now hold both
   replica drains.

Trim reference copy at a different V_DS
   The I_Bias/24 copy read 7% high at 0.35 uA, because its drain sat at 1.45 V against 0.55 V
   on the input diode. A low-Vt diode on top of the input gives the copy's cascode its gate.

Chopper switches
   Regular-Vt switches did not conduct at ss and 1.62 V with the replica nodes at 0.85 V to
   1.1 V, and low-Vt ones at L = 0.15 um leaked enough at 85 C to take the loop gain to
   -10.6 dB. The switches are low-Vt transmission gates at L = 1 um.

Trim loop gain lost at ff
   A cascoded low-Vt mirror as the replica's load has only about 0.16 V of V_SG in weak
   inversion at 85 C, too little to hold the load and its cascode in saturation, and the DC loop
   gain fell to 2.8 dB at 0.5 uA. Each replica drain now has its own low-Vt diode, the I_Bias/24
   reference is steered into the lower side, and copies of the two diodes are compared in a
   cascoded NMOS mirror outside the replica stack, whose diode side also swaps with the chopper.
   The loop gain is 36 dB to 51 dB at every corner from 0.35 uA to 5.5 uA (``squarer_gmloop``).

Overshoot of I_T after enable
   At 4 uA I_T overshot by 149% in the first half period. While vcp was still at vdd the
   cascoded summing diode carried nothing, the sinks pulled its gate to 0 V, and every copy
   turned fully on when vcp came down. The summing diode has no cascode now, and the square
   term's follower is fed from an I_a/2 copy rather than from vdd.

Leaking inverters
   Minimum-length inverter pfets leaked 37 nA each at ff and 85 C. They are L = 0.5 um now.

Second version: integrator, first cut
-------------------------------------

Pair output above the load's cascode
   The first cut of the integrator fed the pair's difference current into a low-Vt pfet diode,
   which held the output node near vdd - 0.45 V, above the source of the load's output cascode.
   At ff the gain from the capacitor to itri_s fell to 3.5 and 7.2 (I_Control 1 and 2 uA), and in
   the whole circuit at tt the loop ran at only 146 kHz at I_Bias 4 uA with a curved current at
   the pin, because the gain was about 28% low and varied over the swing.

Source and sink strings of different length
   A 20:1 pfet mirror for the charge source read 5.2% under the sink, because a string of ten
   units and strings of two carry different fractions of one unit's current. Seven strings of
   four against eleven gave -0.2% at tt, but still -1.7% to -3.3% at ss.

Narrow-width catch copies
   Catch copies of W = 4 um against a W = 1 um diode gave about a quarter of the intended ratio.
   Copies are units of the diode's own size.

Second version: integrator, second cut
--------------------------------------

Pair load without cascode lost gain at high tail
   An uncascoded pfet mirror load with a plain common-gate input lost 32% of the gain at a
   15 uA tail, because the load's g_ds (1.5 uS) was not small against the common-gate device's
   g_m (4.2 uS). A booster now compares the output node with the mirror's diode node through two
   sixteenth-size load copies and drives the common-gate gate, which holds them within 1 mV to
   26 mV of each other and keeps the gain flat within 1.5% from a 0.6 uA to a 15 uA tail at tt
   (``integrator_gain``). The booster is a local loop whose phase margin has no bench yet.

Replica gate for the common-gate input starved at ss
   A diode replica for the common-gate gate left two pfet V_SG drops under 1.62 V and put the
   node at 0.12 V to 0.26 V at ss, which starved the class-A current. The booster replaced it.

Mirror copies at another V_DS
   An nfet copy of the class-A input at 1.3 V of V_DS read 1.36 times the diode, and the
   second mirror's copies read 0.95 times at ss. Each diode path now has the same cascode as its
   copies. Likewise, vctrl units at 0.8 V against 0.3 V of V_DS differ by 3% to 5%, twelve times
   that at the pins, so every vctrl copy of the gain stage sits at the returns' V_DS.

Split leg gate line
   The split's common-gate pfet legs need a gate line that tracks their V_SG. A fixed resistor
   there left the copies in triode at I_Control 1 uA (gain 9.5), a tenth-density replica diode did
   so at ff, and a copy-density diode left the itri_o leg in triode at ss. A fifth-density diode is
   used, whose ss and I_Control 1 uA cases were not rerun.

Catch leakage read as a collapsed charge current
   At ff and 85 C the charge bench read 5.0 nA and 3.8 nA of the wrong sign, which was first
   taken for a collapse of the long source and sink strings. With the catch drives cut from the
   capacitor the same bench read 25.9 nA and 25.8 nA. The low catch's nine low-Vt pfet drivers,
   whose diode carries no current inside the window, leaked about 30 nA into the capacitor, so
   the high catch opened against them and the capacitor stood 5 mV above ref. The whole circuit
   did not oscillate at ff. The low catch's diode and drivers are now pfet_01v8, and the whole
   circuit runs at ff (tune at ff on the schematic, 116.8 kHz at I_Bias 2 uA).

Second mirror's copies short of the diode's V_SD
   A plain cascode held the second mirror's diode 0.1 V above the copies' V_SD at ff, so the six
   copies read 8% low and the gain to itri_s fell to 8.7, which brought the Schmitt trigger's
   thresholds within 10% of the catch window. The diode's drain now goes through a third of a
   leg and its resistor, so it sits at the split's level, and the diode and copies are 4 um wide
   to keep their V_SD above saturation at ff. The gain is 11.7 to 12.0 at tt, ss and ff
   (``integrator_gain`` at the tails for 25 to 200 kHz, schematic).

Booster offset at ff
   The booster's short devices sat about 1 V apart in V_DS and held out 22 mV under mirror at ff.
   Devices of L = 4 um (pfet) and L = 8 um (nfet) bring that to 9 mV.

itri_o leg in triode at ss
   At ss the itri_o leg had 0.05 V to 0.15 V of V_SD at the top of the split's swing, so its
   peak-to-peak current read 7.4% under the itri_s leg's and the triangle at the pin lost 15.7%
   (tune at ss, schematic). The leg line now drops across one resistor instead of two, which lifts the split
   by about 50 mV, and the amplitude at ss is -12.7% (tune at ss, schematic).

Stall under mismatch is the trim ripple
   Under mismatch about half of the samples at tt ran slowly or stopped after a few periods,
   which was taken for gain-stage offsets reaching the catch window. Larger and degenerated
   gain-stage mirrors (nfet_01v8 W = 2 um L = 2 um, low-Vt pfets with 0.1 V of degeneration)
   left 11 of 30 samples stalled against 14 (tune over 30 samples at tt, schematic) and doubled
   the gain stage's delay, so they were not kept. Probing a stalled sample showed the reference
   node moving 14.6 mV peak to peak in step with sq (0.9 mV without mismatch) against a 6.4 mV
   window on the capacitor, with the tail moving 8.3 mV. The squarer's chopped replica turns its
   load mismatch, about seven times amplified, into a square wave at the trim integrator, whose
   triangle ripple moves I_T by about ±10% in each half period. Both catches then engage. With
   the three drawn blocks extracted (tune over 30 samples at tt, with internal nodes saved), 8
   samples stall and the five fastest run at 412 to 652 kHz. In sample 11 the trim integrator's
   output moves about 18 mV in each half period against 1 mV without mismatch, and ref follows
   by about 7 mV. In the five fast samples ref moves 6.6 to 8.1 mV in each half period in step
   with sq while the capacitor moves 1.0 to 1.6 mV, so the loop switches on ref's ramp, not the
   capacitor's. Their catch gates move less than in the samples that stall: the high catch's to
   at most 0.41 V and the low catch's to at least 1.31 V, against 0.46 V to 0.57 V and 0.87 V to
   1.05 V in the seven stalled samples whose catches engage. A slower trim loop would cut the
   ripple but lengthen the start-up, which already misses, so the fix needs a change of the trim
   loop that is still to be reviewed.

Second version: output copy
---------------------------

Level shifter slewing at the triangle's low end
   At ss the 10 pF gate line of the output mirror is pulled down only by the level shifter's
   bias. With one vctrl unit (I_Control/8) there, the rounding at the triangle's low end was
   suspected of the amplitude loss at ss. Four units now bias it, but the amplitude at ss moved
   only from -16.0% to -15.7%, and the cause was the itri_o leg in triode (see above).

Second version: Schmitt trigger
-------------------------------

Followers let the decision node fall onto the input
   When up fell, the preamplifier's output slewed at 0.5 uA while the clamp follower needed its
   gate about 0.7 V above the decision node, so the node fell onto itri_s, the common-gate input
   went into triode and the trigger chattered. Smaller preamplifier and second-stage gates, and a
   fixed common-gate bias, removed it.

Regulated input with 0.2 pF on itri_s
   A regulated common-gate input relaxed rail to rail with 0.2 pF on itri_s. Its gate now comes
   from a replica stack.

Threshold groups at different V_DS
   The input's vctrl sink sat at 0.3 V and the threshold feed at 0.4 V, which moved the
   thresholds' centre by 3.7% of I_Control. Both groups now have the same low-Vt cascode.

Slow decision on a loaded node
   The first cut of the second version decided in 49 ns to 62 ns at tt and 0.8 nA/ns, 63 ns to
   102 ns at ss, because the decision node carried about 30 fF of threshold pfet drains and the
   preamplifier's gain was only about 17.

Clamp followers as a Miller capacitance
   In the second cut of the Schmitt trigger the decision was limited by the clamp followers'
   gate-source capacitance, which acts from the preamplifier's output back onto the decision node,
   not by the node's own capacitance. Splitting the clamp gates by about 0.25 V with resistors in
   the preamplifier's load brought the delay to 30 ns to 35 ns at tt and 0.8 nA/ns (45 ns at ss),
   against 18 ns. A wider split gave 16 ns to 18 ns at tt but made the clamps overlap at ff, where
   the trigger stopped switching at I_Control 1 uA, so it was backed off. A split that tracks
   the low-Vt thresholds, or a comparator with no clamp loop, is still needed.

Large pfet line after enable
   A threshold pfet line large enough for the centre's match (about 15 pF) took more than 10 us
   to come off vdd at ss. A level-sensing pull-down now runs until the nfet line rises.

Preamplifier cascode on vbn
   With its cascode gate on vbn the preamplifier's output sat in the cascode's triode region and
   the gain inside the clamp loop was only about 12. The cascode gate now comes from the nfet
   line, about 0.85 V, for a gain near 700.

Short-channel logic leaks at ff
   At L = 0.15 um the up and sq drivers leaked 0.13 uA at ff and 85 C with en low. Every logic
   device in the block is L = 0.5 um.

Drawn core
----------

Poly resistors extract to another model
   The schematics use the scalable ``res_high_po``, while Magic extracts a drawn 0.35 um resistor
   as ``res_high_po_0p35``, which reads 14% to 15% higher at the same size (the Schmitt trigger's
   degeneration, 354 kOhm against 307 kOhm). The Schmitt trigger's resistors moved from
   w = 0.5 um, which no generator draws, to w = 0.35 um at l = 315 um. Its thresholds' centre
   moved by 0.0016% of I_Control on the schematic, and the trigger still switches at ff and
   I_Control 1 uA on the extracted netlist.

Comparator wiring doubles the Schmitt trigger's delay
   The first drawing put 7 fF to 11 fF on the decision node, the preamplifier's outputs and the
   second stage's output, where the schematic estimated 1 fF to 2 fF, and coupled the decision
   node to the clamp gates, which acts as a Miller capacitance across the clamps. The delay bench
   at tt read 57 ns to 111 ns extracted. The comparator core is now placed together, with its
   fast nodes on short first-metal rails and the cascode sources bridged between neighbours,
   which brings those nodes to 2.4 fF to 6.3 fF and the delay to 40.7 ns to 86.3 ns
   (``schmitt_delay`` at tt, extracted), against 23.5 ns to 62.2 ns on the schematic. About
   8 ns of the rest is the itri_s wiring inside the pfet line.

Catch relaxation in the extracted integrator
   At I_Control 1 uA and I_Bias 2.9 uA and above, the whole circuit with the extracted
   integrator runs at about 670 kHz at tt, ss and ff, while the schematic runs at 147 kHz and
   192 kHz. In the extracted integrator the gain stage's input swings from 0.05 V to 0.58 V each
   half period and both catches fire, so the capacitor jumps about 16 mV between the catch levels
   and the Schmitt trigger only follows; vctrl moves 10 mV peak to peak there. The extracted catch
   nodes carry 50 fF to 80 fF and vctrl 288 fF of wiring. Swapping the Schmitt trigger or the
   output copy between schematic and layout does not change it. Not traced further.

Wiring on the integrator's lines
   The drawn integrator carries 288 fF on vctrl, 239 fF on the charge source's gate line, 85 fF
   on the capacitor node and about 60 fF on each catch node, against estimates of 3 fF to 20 fF.

Booster margin from wiring alone
   The booster's phase margin is 46 to 78 degrees on the extracted integrator at tt, ss and ff
   (``integrator_booster``, extracted), but 7.6 to 48 degrees on the schematic, which lost its estimated
   wire loads when the block was drawn. About 20 fF of wiring on hold sets the margin. A
   deliberate capacitor on hold is still needed, so that a reroute cannot take the margin away.
   The same bench found the second mirror's diode loop at 15 degrees at ss, I_Control 1 uA and
   the low window edge.

Schmitt trigger switched twice at some turns at ff
   At ff and the I_Bias for 25 kHz, sq sometimes fell, rose 1 ns to 7 ns later and fell again
   10 ns to 15 ns after that (``chatter``, extracted: 28 short pulses in 38 periods at ff, none
   at tt and ss). Two kicks outran the hysteresis. In the drawing the input's gate bias cg_gate
   carried 0.47 fF to gate_dump and 1.1 fF to dump out of about 23 fF, so each fall of gate_dump
   moved it by about 30 mV. And the decide switch was driven from up, which the integrator and
   the squarer load, so the hysteresis came on only after up's edge had reached itri_s through
   the loop. cg_gate's bias device now stands beside the input device, with its track between
   the supply tracks, and the decide switch takes its own copy of up. Driving it from upb also
   ended the chatter, but slowed the rising decision at ff (``schmitt_delay``, extracted) and
   moved linearity at ss and I_Control 2 uA from 6.79% to 7.83% (``linearity``, extracted).
   ``chatter`` reads 0 at tt, ss and ff, and the thresholds' centre 2.58% at 3 sigma
   (``schmitt_thresholds``, extracted, 3.23% before).
