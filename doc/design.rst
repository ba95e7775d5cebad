Design
======

powtri closes a relaxation loop between a current-mode integrator and a current-mode Schmitt
trigger. The Schmitt trigger steers a charge current of I_Control/80 onto a 20 pF MIM capacitor.
An nfet_01v8_lvt pair compares the capacitor with a reference node held at the pair's operating
point, and its difference current, amplified 12 times, is the triangle current itri_s that the
Schmitt trigger compares against +I_Control/2 and -I_Control/2. A matched copy, itri_o, plus a DC
copy of I_Control leaves the pin as itri.

With K = 12, N = 80 and C = 20 pF the loop runs at

   f = K·g_m / (2·N·C)

where g_m is that of one pair device at I_T/2. The squarer sets the pair's tail current I_T, and
its trim loop holds a quarter-size replica of the pair, 12.5 mV apart at tt, at a difference
current of I_Bias/24, so g_m follows I_Bias at 13.3 uS/uA and f follows I_Bias at 50 kHz/uA. The
capacitor swings I_Control/(K·g_m), 25 mV p-p at 25 kHz and 3 mV at 200 kHz, around the
reference node.

We chose the pair over the first cut's single transistor so that I_T and every line that feeds
it are common mode. The single transistor subtracted up to 21 uA of I_T at one node to find
±42 nA, and each disturbance of I_T reached the Schmitt input twelve times over.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - cell
     - what it contains
   * - ``powtri_bias``
     - V_GS/R reference at 1 uA on an nfet_01v8_lvt, near the zero-temperature-coefficient point
       of its V_GS, on res_high_po; a follower start-up that turns itself off; the bias lines
       with 1 pF to 2 pF of decoupling each; the ictrl input diode of eight vctrl units; clamps
       that turn every line off while en is low. ref_out and ref_in are the loop-break pair of
       the reference.
   * - ``powtri_squarer``
     - 24-unit ibias input, one unit of which is the trim reference I_Bias/24; weak-inversion
       translinear squarer on nfet_01v8_lvt plus a linear term as the feed-forward law; a trim
       pair that steers a share of the feed-forward current, so I_T runs from 0.6 to 1.6 times
       it; a replica pair of one unit a side on a tail of I_T/4, chopped by up at its inputs and
       at the mirror that compares its two diode loads; the trim integrator on 1.35 pF; the tail
       sink and the I_T/8 copies for the reference and dummy replicas. trim_out and trim_in are
       the loop-break pair of the trim loop.
   * - ``powtri_integrator``
     - always-on charge source and sink, steered at their drains between the capacitor and a
       dummy node; the pair on the capacitor and the reference node, with a low-Vt mirror load
       whose output is held at the level of its diode by a booster; a class-A gain stage of 4
       and 6 into two degenerated common-gate legs, itri_s and itri_o, whose second mirror's
       diode sits at the split's level through a third of a leg; replicas that hold the
       reference and dummy nodes; a catch that acts on the gain stage's input beyond about 1.5
       times the threshold, with pfet_01v8 drivers on the low side so that nothing leaks into
       the capacitor at 85 C. Drawn.
   * - ``powtri_capacitor``
     - four 5 pF cap_mim_m3_1 units
   * - ``powtri_schmitt``
     - a low-Vt pfet common-gate input biased by I_Control; I_Control/2 sunk from the decision
       node at all times and I_Control more steered between the decision node and a held dump
       node; a cascoded preamplifier with follower clamps on the decision node; a replica second
       stage; up and the buffered sq, with the decide switch driven from its own copy of up,
       since up carries the integrator and the squarer. Drawn.
   * - ``powtri_output``
     - I_Control sink of eight vctrl units, four held at vctrl's V_DS and four biasing the
       level shifter, and a level-shifted pfet_01v8 diode mirrored 1:1 to the pin in a
       common-centroid array of four and four. shift_gate is itri_o in the top cell, and the
       loop-gain bench breaks the diode's loop there. Drawn.

Conventions between blocks
--------------------------

Every current and line below is at the typical corner with I_Bias = I_Control = 2 uA.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - net
     - meaning
   * - vctrl
     - gate line of the ictrl input diode, eight nfet_01v8 units of W/L = 4/8. A unit on vctrl
       carries I_Control/8. Every vctrl copy keeps a drain that moves by no more than a few mV.
   * - vbn, vbp
     - gates of an nfet_01v8 diode of W/L = 2/2 and a pfet_01v8 diode of W/L = 4/2, each at
       about 1 uA
   * - vcn, vcp
     - cascode gates at 0.99 V and at vdd - 0.86 V. PMOS cascodes on vcp are pfet_01v8_lvt.
   * - ia, dvref
     - 1 uA each from the reference into the squarer
   * - tail
     - drain of the squarer's tail sink, which carries I_T (0.6, 3 and 8 uA at 25, 100 and
       200 kHz)
   * - ref, dummy
     - I_T/8 each from the squarer, into replicas of one pair unit on a W/L = 8/1 low-Vt diode
       that hold the reference and dummy nodes at the pair's common gate voltage (0.83 V to
       1.17 V over the range)
   * - up
     - high steers the charge current into the capacitor and swaps the squarer's chopper
   * - itri_s, itri_o
     - the triangle current, positive when it flows out of the Schmitt trigger's (or the output
       block's) input node into the integrator. The Schmitt trigger drives up low above
       +I_Control/2 and high below -I_Control/2.
   * - itri
     - I_Control + itri_o, sourced into the PLL's diode-connected nfet_01v8
