Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix.
They are kept so that the next change does not meet them again.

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
