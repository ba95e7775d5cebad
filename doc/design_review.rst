Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the
requirements and the plan. Each row below is a fault that a reviewer showed with a concrete
case, the fix that went into the plan or the circuit, and the test or run that covers it.
A row whose covering bench does not meet its limit yet is also listed in ``signoff/pending``.

First review
------------

These ten faults were found by hand calculation on the kit's model parameters, with no
circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One transconductor over 64:1 in current is in moderate inversion at 25 kHz and loses
       about 10% of g_m to mobility degradation at 200 kHz, so the open-loop tuning curve is
       8% to 27% off its best-fit line.
     - blocks linearity
     - The squarer is only the feed-forward law. A half-size replica pair, 25 mV apart about
       the operating point, is held at g_m·ΔV_ref = I_Bias/3 by an integrating trim loop
       (``powtri_squarer``).
     - ``linearity`` row at every corner, ``gmloop`` (trim_stability), block bench
       ``squarer_transfer``
   * - 2
     - Schmitt delay under the real ramp (0.1 to 0.8 nA/ns): with 1 to 8 fC on the decision
       node, t_s is 50 to 400 ns, which bends linearity by 1.4% to 5.1% with γ = 4.
     - blocks linearity
     - Common-gate input that never cuts off, hysteresis switched on the load side and a
       clamped decision node. t_s is 34 ns at tt and 45 ns at ss at 0.8 nA/ns, against 30 ns
       (schematic, ``make blocks``, bench ``schmitt_delay``).
     - block bench ``schmitt_delay`` at tt, ss and ff; ``linearity`` at I_Control 1 uA
   * - 3
     - A gain stage sized only for the centre budget lags the Schmitt input by 0.32 us,
       which costs 11% to 20% of frequency and 12% of linearity.
     - blocks linearity
     - Gain taken in a small first mirror, then split into two matched outputs.
     - block bench ``integrator_split`` (delay and match); ``linearity`` row
   * - 4
     - Reversing a switched 30 nA mirror loses 22 to 41 fC an edge, which moves frequency by
       6.5% to 22% and duty by up to 1.7%.
     - blocks linearity and duty
     - Always-on charge source and sink steered at their drains against a dummy node held
       at the capacitor's centre voltage by a replica diode.
     - block bench ``integrator_charge`` (match and charge lost an edge); ``duty`` row
   * - 5
     - A strong-inversion squarer must remove a pedestal 100 times its square term at
       25 kHz, so 1 mV of mismatch moves that point by tens of percent.
     - blocks linearity in silicon
     - Weak-inversion translinear squarer on nfet_01v8_lvt with no pedestal; the trim loop
       removes its remaining error.
     - ``supply`` row at I_Bias 0.5 uA; the 30-sample linearity run is not run yet and is
       listed as pending
   * - 6
     - Only the 25 nA charge current moves the capacitor after enable, so reaching the
       window takes 40 to 57 periods.
     - blocks start-up
     - A catch compares the capacitor with the dummy node, which sits at the operating point,
       and drives it there with a dead zone of about 18 mV, so it releases without overshoot. A
       kick of 7 us brings the charge source's gate line to its level after enable.
     - ``startup`` row (en at 0.5, 2 and 4 uA, a supply ramp under en, en low for 2 us, late
       I_Bias), ``biasstart`` row, block bench ``integrator_catch``
   * - 7
     - At I_Control 4 uA the swing term costs 6% of linearity at 25 kHz.
     - blocks linearity over the range
     - I_Control runs from 1 to 2 uA with N = 80.
     - ``linearity`` row at I_Control 1 and 2 uA
   * - 8
     - At ss, 85 C and 1.62 V, I_Bias 4 uA, the capacitor nears 1.40 V against a 1.42 V
       window top.
     - eats headroom
     - The transconductor is W/L = 5/10, which holds the capacitor at 1.02 V for 53 uS at tt.
     - crossing run at ss, 85 C, 1.62 V, not run yet; listed as pending
   * - 9
     - The output copy's two mirror pairs, a 50 Mohm bench source and unequal delays put the
       centre at 3σ = 3.0% before systematic terms.
     - blocks centre
     - Doubled output pairs, bench sources of 1 Gohm, centre referred to the ictrl current
       measured at the pin.
     - ``centre`` row (30 samples at tt); block bench ``output_copy``
   * - 10
     - A 50 Mohm ibias source passes 7.2 nA more at 1.98 V, which takes the supply change
       to 2.16%.
     - blocks supply
     - Bench sources are 1 Gohm with 0.2 pF across them.
     - ``supply`` row at I_Bias 0.5, 2 and 4 uA

Second review
-------------

These cases were found by reading the plan and the specification, with nothing simulated.
They were checked against the first-cut circuit as noted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - A current-ratio error d in the replica mirror is multiplied by 3·I_T/I_Bias, so 0.33%
       at one sigma bends the tuning curve by about 4% of reading, and no row has mismatch.
     - blocks linearity in silicon
     - Not fixed in the first cut. The pair mirror is cascoded and 64 um² a device, which
       lowers d, but no chopping of the replica legs is built.
     - listed as pending (``linearity-mismatch``)
   * - 2
     - Slow parts with slow passives reach only about 165 kHz at 4 uA, and no bench sets
       I_Bias for 200 kHz.
     - hides a miss of the frequency range
     - Not fixed. The benches run the plan's I_Bias range.
     - listed as pending (``range-200k``)
   * - 3
     - Gain-stage outputs sized for the centre budget are too slow for the linearity budget.
     - conflict between two budgets
     - Holds. The split units are small for speed (18 ns in ``integrator_split``, schematic), and
       their mismatch (20 seeds at tt, schematic, a scratch run not in the repository) is about 6% of
       I_Control at one sigma. Not fixed in the first cut; a class-AB or swapped split is the
       next step.
     - block bench ``integrator_split``; ``centre`` and ``linearity`` rows
   * - 4
     - A fixed 10 uA catch overshoots a 3 mV release window at I_Bias 4 uA and I_Control 1 uA
       and alternates for ever.
     - blocks start-up
     - Holds for the first catch, which alternated for ever at 4 uA. The catch now acts on the
       capacitor voltage with a dead zone and no gain-stage delay in its loop.
     - ``startup`` row, case I_Bias 4 uA at I_Control 1 uA
   * - 5
     - Duty and centre can pass on the schematic although they require the extracted core.
     - hides an unmet row
     - The drawn core and its configuration of kind analog are not built; both rows stay on
       the pending list until they are.
     - listed as pending
   * - 6
     - A one-sided limit passes a falling frequency or a low-reading model.
     - hides an unmet row
     - supply_pct is the magnitude of the change. The model's err_pct must be a magnitude too;
       the model is not built yet and its row is pending.
     - pytest ``test_supply_change_is_a_magnitude_when_frequency_falls``

Status of the cases above in the second version
------------------------------------------------

The first and second reviews' cases stand as follows after the second version was built and its
integrator, Schmitt trigger and output copy were drawn. Each figure is from ``signoff sim`` or
``signoff run`` as named, with those three blocks extracted unless it says schematic.

- First review 1, 5 and 13: the squarer is the feed-forward law, and the multiplicative trim
  holds the replica pair with 36 dB to 51 dB of loop gain at every corner (``squarer_gmloop``).
  The frequency at I_Bias 2 uA is 95.2 kHz to 110.1 kHz over tt, ss and ff, and the trim loop
  has 116 to 126 degrees of phase margin (``signoff run signoff/powtri.toml``).
- First review 2 and 22: the Schmitt delay was 30 ns to 35 ns at tt and 0.8 nA/ns against 18 ns
  on the schematic (``schmitt_delay``), and the drawn wiring doubles it. At I_Control 1 uA the
  extracted trigger switches many times a period above I_Bias 2.9 uA, so the linearity row fails.
- First review 3: the split is two degenerated common-gate legs. The gain to itri_s is 11.7 to
  12.0 at tt, ss and ff (``integrator_gain``, schematic).
- First review 4: the source and sink are always on and steered, and lose 0.6 fC an edge each
  way at tt with the capacitor node held at balance (``integrator_charge``), against 0.1 fC.
- First review 6 and second review 4: the catch acts on the gain stage's input at about 1.5
  times the threshold. Its leakage stopped the loop at ff until the low catch's drivers became
  pfet_01v8.
- First review 9 and second review 3: the output copy's DC copy reads 2.42% at 3 sigma on the
  extracted layout, pending.
- Second review 1 and 2: the replica is chopped, and the benches find their own I_Bias for 25,
  100 and 200 kHz at every corner.
- Second review 5: the three blocks are drawn, with zero DRC errors and an LVS match in their
  configurations of kind analog, and the whole-circuit benches run them extracted. Duty and
  centre fail: under mismatch the loop leaves its nominal frequency in most samples at tt, some
  stalling and some running several times fast, from the trim ripple of finding 23, whose fix is
  not reviewed yet.

Review of the first cut
-----------------------

The first cut was read as built (its netlists, the pending list, the design notes and the
waveforms of ``signoff run signoff/powtri.toml`` at tt), with internal nodes probed in one more
transient at I_Bias 4 uA and I_Control 1 uA. Each failing case is a figure from those runs.
The plan was changed for each, and the second version was built from the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At I_Bias 4 uA and I_Control 1 uA the capacitor carries a clean 1.7 mV triangle, but the
       single-ended transconductor's drain swings 144 mV, the trim node is kicked by 7 mV at each
       edge and vctrl by 5.1 mV. I_T's disturbances reach the Schmitt input 12 times over, so
       linearity reads 7% at I_Control 1 uA and 45% at 2 uA, where the trigger switches twice at
       some edges.
     - blocks linearity, supply, start-up and the mismatch rows
     - The transconductor is an nfet_01v8_lvt pair on the capacitor and a reference node, with
       its tail from the squarer, so I_T and its lines are common mode.
     - ``linearity`` and ``supply`` rows at every corner; block bench ``integrator_gain``
       (tail_step_pct)
   * - 12
     - Every edge of the Schmitt trigger switched eight vctrl copies on or off and kicked vctrl
       by 5 mV, about 10% of every copy that sets the thresholds and the charge current.
     - blocks linearity and duty
     - The hysteresis and every moved current are steered between two held nodes, so no vctrl
       copy has a swinging drain.
     - block bench ``schmitt_delay`` (vctrl_kick_mv); ``linearity`` row
   * - 13
     - At I_Bias 4 uA the trim sat on its cap at every corner, so g_m was not controlled at the
       top of the range, and at ss with high passives 4 uA gave only 147 kHz.
     - blocks linearity, trim_stability and the range
     - Multiplicative trim from 0.6 to 1.6 times the feed-forward, and every bench that needs
       25 or 200 kHz finds its own I_Bias at its corner.
     - ``linearity``, ``trim_stability`` and ``frequency`` rows at every corner; block bench
       ``squarer_transfer`` (trim_share)
   * - 14
     - The gain-stage split mismatched by about 6% of I_Control at one sigma and the DC copy by
       about 2%, against 0.35% and 0.5%; duty and centre read 57% and -21% at 3 sigma.
     - blocks duty and centre
     - Split degenerated by matched res_high_po; a larger ictrl diode and DC copy.
     - ``duty`` and ``centre`` rows; block benches ``integrator_gain`` (split_pct) and
       ``output_copy`` (dc_pct)
   * - 15
     - Start-up took 1.5 to 12.5 periods, because the charge source's gate line carried about
       5 pF and only 25 nA moved it; a timed kick of 14 us stood in.
     - blocks start-up
     - The charge current comes from a ratio mirror whose gate line settles within 1 us, with no
       timed kick.
     - ``startup`` row; block bench ``integrator_charge``
   * - 16
     - 86.6 uW at tt: the squarer carried I_T four times over and the catch 2 uA in steady state.
     - blocks power
     - One tail and a quarter-size replica, and a catch with no steady current.
     - ``power`` row
   * - 17
     - The integrator's netlist was typed out by a script as 83 series strings, and the block
       benches carried a kit path and a corner rewriter of their own.
     - block figures that sign-off does not make
     - Every block is a hand-written subcircuit with the reason beside each size, and every
       block bench is a bench of ``signoff/powtri.toml`` run by ``signoff sim``.
     - reading; ``make blocks``
   * - 18
     - The replica's branch mismatch bends the tuning curve, and the linearity row had no
       mismatch samples.
     - blocks linearity in silicon
     - The replica's load and inputs are chopped by the square wave, and a locked row holds
       linearity at 3 sigma over 30 samples.
     - ``linearity_mismatch`` row

Review of the second version's plan
-----------------------------------

The revised plan was read with the specification, the locked limits and the kit notes, and
worked by hand and by short numeric scripts on the kit's model parameters, with no circuit
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A catch window fixed in volts must exceed the half swing plus the pair's offset at 25 kHz,
       yet at 200 kHz and I_Control 1 uA the capacitor ramps at 0.625 mV/us, so a 16 to 21 mV
       window takes 5.4 to 7 periods to cross after release.
     - blocks start-up, or stalls 25 kHz
     - The catch acts on the pair's difference current beyond about 1.5 times a threshold
       referred there, so its window tracks the swing and the pair's offset drops out, and its
       drive tapers with the excess.
     - ``startup`` row with 200 kHz at I_Control 1 uA and 25 kHz at I_Control 2 uA; block
       bench ``integrator_catch``
   * - 20
     - The weak-inversion squarer does not follow mobility, while the pair's need follows
       1/(β·R). The need is 1.33 to 1.50 times the feed-forward at ff and 85 C with low
       passives, and 0.67 to 0.79 times at ss and -20 C with high passives, more than ±35%
       covers.
     - blocks linearity and trim_stability
     - Trim from 0.6 to 1.6 times the feed-forward, with its crossover near f/5 at both ends,
       and an nfet_01v8_lvt pair.
     - ``linearity`` and ``trim_stability`` rows; block bench ``squarer_transfer``
   * - 21
     - If the pair's reference input also took the steered charge current, it would step by
       2·I_chg/g_m at each edge, 1.9 mV against a 6.2 mV swing at 100 kHz, and put f at 2 uA at
       126 to 144 kHz with steps in itri at each vertex.
     - blocks frequency_tt and the profile's shape
     - The steered current goes to a dummy node held by its own replica, and the reference node
       carries gate current only.
     - ``frequency_tt`` row; block bench ``integrator_charge`` (ref_step_mv)
   * - 22
     - At I_Control 1 uA the input slope halves, so the Schmitt delay grows by √2, and 0.5 fC lost
       an edge adds a constant lag to every period. The nominal linearity sum is 2.97% at tt.
     - blocks linearity at I_Control 1 uA
     - Schmitt delay at most 18 ns at 200 kHz and I_Control 2 uA, at most 0.1 fC lost an edge,
       the split's lag counted in the delay.
     - ``linearity`` row at I_Control 1 uA; block benches ``schmitt_delay`` and
       ``integrator_charge`` (charge_fc)
   * - 23
     - The replica's load ratio error d reaches the difference current as about 7·d at 200 kHz,
       so a 50 um² low-Vt load (d near 2.2% at one sigma) bends the curve by about 11%, and no
       affordable area or degeneration fixes it.
     - blocks linearity in silicon
     - The replica's load and inputs are chopped by the square wave, and the trim loop averages
       the chop.
     - ``linearity_mismatch`` row; block bench ``squarer_transfer``

Status of findings 11 to 23 after the drawn core
------------------------------------------------

- 11, 12, 16 and 21 hold: the frequency row is met at tt, ss and ff, and the reference node's
  step per edge is under 0.05 mV (``integrator_charge``).
- 13 and 20 hold: the trim loop is met at every corner at the I_Bias for 25 and 200 kHz.
- 15 holds: the charge source and sink match within 1% at tt with no timed kick.
- 19: the catch works at every corner once its low-Vt drivers stopped leaking at ff, but the
  ``startup`` row still misses (up to 37.7 periods at ss).
- 22 is not met: the extracted Schmitt trigger is slower than the schematic's, and at
  I_Control 1 uA it switches many times a period at high I_Bias.
- 23 is not met: the chop averages the replica's error over a period, but its ripple moves I_T
  by about 10% within each half period in a sample with a large replica error. Under mismatch
  at tt the loop then stalls or runs several times fast in most samples, so
  ``linearity_mismatch``, ``duty`` and ``centre`` fail (figures in ``signoff/pending``). The
  ripple falls with a slower trim loop, which the start-up row cannot afford, so the next plan
  must average the chop without a ripple reaching I_T.

Found in the whole-circuit benches
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - At ff on the slowest ramp the trigger switched twice at some turns.
     - false sq edges, triangle intact
     - The input's gate bias is drawn clear of gate_dump, and the decide switch is driven from
       its own copy of up, not the loaded up.
     - ``single_switching`` row
