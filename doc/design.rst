Design
======

powtri closes a relaxation loop between a current-mode integrator and a current-mode Schmitt
trigger. The Schmitt trigger steers I_Control/80 onto a 20 pF MIM capacitor. An nfet_01v8
transconductor (W/L = 5/10) reads the capacitor, its drain current less its bias I_T is amplified
12 times, and the result, itri_s, is compared against +I_Control/2 and -I_Control/2. A matched copy,
itri_o, plus a DC copy of I_Control leaves the pin as itri.

With K = 12, N = 80 and C = 20 pF the loop runs at

   f = K·g_m / (2·N·C)

so the frequency follows g_m of the transconductor. The squarer block sets I_T so that
g_m = I_Bias/(3·ΔV_ref). The plan's ΔV_ref of 25 mV gives 26.7 uS and 100 kHz at I_Bias = 2 uA on
paper, but the gain stage, the Schmitt delay and the charge-current ratio together take about 13%
off, so the string is cut to 22.1 mV, which puts the loop at 96.4 kHz at tt on the schematic
(``make check``). The capacitor
swings I_Control/(K·g_m), about 6 mV at 100 kHz, around the point where the transconductor carries
I_T.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - cell
     - what it contains
   * - ``powtri_bias``
     - V_GS/R reference at 1 uA on an nfet_01v8_lvt of W/L = 0.42/4, whose V_GS (0.75 V) moves
       less than 4 mV from -20 to 85 C; 714 kohm of res_high_po; a follower start-up that turns
       itself off; the bias lines with 1 pF to 2 pF of decoupling each; the ictrl input diode;
       clamps that turn every line off while en is low. ref_out and ref_in are the loop-break pair of the reference.
   * - ``powtri_squarer``
     - six-unit ibias input; weak-inversion translinear squarer on nfet_01v8_lvt as the
       feed-forward part of I_T; trim loop with a half-size replica pair 22.1 mV apart, held at a
       difference of I_Bias/6 by an integrator on 1 pF, whose trim current is capped at seven vbp
       units; outputs it and itc. trim_out and
       trim_in are the loop-break pair of the trim loop.
   * - ``powtri_integrator``
     - always-on charge source and sink steered between the capacitor and a dummy node held by a
       replica diode on itc; transconductor; first mirror (gain 4) and split (3 and 3) into
       itri_s and itri_o; a catch that compares the capacitor with the dummy node through a
       dead zone of about 18 mV; a 14 us kick that brings the charge source's gate line to its
       level after enable. Typed out by ``circuits/powtri_integrator.py``.
   * - ``powtri_capacitor``
     - four 5 pF cap_mim_m3_1 units
   * - ``powtri_schmitt``
     - pfet_01v8_lvt common-gate input, hysteresis of I_Control switched on the load side,
       clamped decision node, detector and logic; up and the buffered sq
   * - ``powtri_output``
     - I_Control sink from vctrl and a level-shifted pfet_01v8 diode, mirrored 1:1 to the pin

Conventions between blocks
--------------------------

Every current and line below is at the typical corner with I_Bias = I_Control = 2 uA.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - net
     - meaning
   * - vctrl
     - gate line of the ictrl input diode, eight nfet_01v8 units of W/L = 1/4. A unit on vctrl
       carries I_Control/8.
   * - vbn, vbp
     - gates of an nfet_01v8 diode of W/L = 2/2 and a pfet_01v8 diode of W/L = 4/2, each at
       1 uA. vbp sits 1.11 V below vdd, because pfet_01v8 has a threshold near -1 V.
   * - vcn, vcp
     - cascode gates: an nfet_01v8 diode of W/L = 0.42/8 (0.98 V) and a pfet_01v8_lvt diode of
       W/L = 1/4 (vdd - 0.85 V), each at 1 uA. PMOS cascodes under vcp are pfet_01v8_lvt.
   * - ia, dvref
     - 1 uA each from the reference into the squarer
   * - it, itc
     - I_T sourced by the squarer into the integrator
   * - up
     - high steers the charge current into the capacitor
   * - itri_s, itri_o
     - the triangle current, positive when it flows out of the Schmitt trigger's (or the output
       block's) input node into the integrator. The Schmitt trigger drives up low above
       +I_Control/2 and high below -I_Control/2.
   * - itri
     - I_Control + itri_o, sourced into the PLL's diode-connected nfet_01v8
