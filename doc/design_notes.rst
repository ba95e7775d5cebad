Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix.
They are kept so that the next change does not meet them again. The figures come from the block
benches in ``benches/blocks`` or from transients of the whole schematic at the named corner and
I_Bias, which ``make bench CASE=tune IBIAS=4u CORNER=tt`` and its siblings reproduce; none comes
from an extracted layout or a model.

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
