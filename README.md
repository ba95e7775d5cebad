# powtri

powtri is a current-mode triangle generator for SKY130 at 1.8 V. A SerDes PLL takes its triangle
output current (itri) as the frequency-deviation profile of its spread-spectrum clock. I_Bias sets
the frequency linearly, from 25 kHz at about 0.5 uA to 200 kHz at about 4 uA, through a MOS
translinear squarer and a g_m trim loop. I_Control (1 to 2 uA) sets the peak-to-peak current on
its own. The square wave sq is high while the triangle rises.

The design is a squarer-linearised current-mode relaxation loop. A current-mode Schmitt trigger
steers I_Control/80 onto a 20 pF MIM capacitor. An nfet_01v8_lvt pair compares the capacitor with
a reference node held at the pair's operating point, and its difference current, amplified 12
times, is the triangle current that the Schmitt trigger compares against +I_Control/2 and
-I_Control/2. The frequency is f = K·g_m/(2·N·C) with K = 12 and N = 80. The pair's tail current
I_T comes from the squarer, whose trim loop holds a quarter-size replica of the pair, 12.5 mV apart
and chopped by the square wave, at a difference current of I_Bias/24, so g_m follows I_Bias.

```
            ibias                          ictrl
              |                              |
   +----------v-----------+        +---------v----------+
   | powtri_squarer       |  ia,   | powtri_bias        |  vctrl, vbn, vbp,
   | squarer, replica     |<-------| V_GS/R reference,  |  vcn, vcp to every block
   | pair and trim loop   | dvref  | start-up, en       |
   +----------+-----------+        +--------------------+
              | tail (I_T), ref and dummy (I_T/8)      ^ up (chopper)
   +----------v--------------------------------+      +------------------+
   | powtri_integrator                         |      | powtri_schmitt   |--> sq
   | charge steering, pair on cap and ref,     |<-----| current Schmitt  |
   | gain 12 and split, catch                  |  up  | trigger          |
   +----+----------------+----------------+----+      +--------^---------+
        | cap            | itri_o         | itri_s             |
   +----v-----------+    |                +--------------------+
   | powtri_        |  +-v---------------+
   | capacitor 20pF |  | powtri_output   |--> itri = I_Control + itri_o
   +----------------+  +-----------------+
```

## Ports

| port | direction | range | notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | one domain |
| vss | ground | 0 V | |
| en | input | CMOS 1.8 V | high runs the generator; low stops it, itri goes to zero and sq low |
| ibias | current into the pin | 0.35 to 5.5 uA | 2 uA for about 100 kHz at the typical corner; 25 and 200 kHz lie inside the range at every corner; the pin sits two gate-source drops above vss (a low-Vt nfet diode on long nfets), highest at ss, low supply and the top of the range, so the source that feeds it must keep its current with that little headroom below vdd |
| ictrl | current into the pin | 1 to 2 uA | sets the amplitude |
| itri | current out of the pin | I_Control ± I_Control/2 | into the PLL's diode-connected NMOS, 0.3 V to vdd - 0.55 V |
| sq | output | CMOS 1.8 V | up to 50 fF |

## Results

The table is signoff's own `spec/table.md` of `signoff run signoff/powtri.toml` on the circuits
and layouts of commit d833ec9, in which the integrator, the Schmitt trigger and the output copy ran
from their extracted layouts (capacitance only) and the bias block, the squarer and the capacitor
on their schematics, at the tt, ss and ff corners of the limits, with 30 fixed-seed mismatch
samples at tt for duty, centre offset and linearity. signoff labels a row "on the schematic" while
any block is undrawn. No figure comes from the model, which is not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency deviation from the best-fit line, I_Bias over 8:1 from the value for 25 kHz at each corner, I_Control 1 and 2 uA | at most 3 | 309.19 | % | tt | 6.4951 | 309.19 | missed on the schematic |
| Frequency deviation from the best-fit line at 3 sigma mismatch, five points over 8:1 at I_Control 2 uA, typical corner | at most 3 |  | % |  |  |  | not measured |
| Frequency drift at 100 kHz, -20 C and 85 C against 27 C | at least -15, at most 15 | 7.4902 | % | tt | -3.1345 | 7.4902 | met on the schematic |
| Square-wave duty at 3 sigma mismatch, extracted core | at least 48.5, at most 51.5 |  | % |  |  |  | not measured |
| Triangle centre offset in % of peak-to-peak at 3 sigma mismatch, before trim, extracted core | at least -3, at most 3 |  | % |  |  |  | not measured |
| Frequency change from 1.62 V to 1.98 V | at most 2 | 11.177 | % | ss | 2.3182 | 11.177 | missed on the schematic |
| Supply power at 1.8 V, 100 kHz, I_Control 2 uA, bench currents included | at most 80 | 75.515 | uW | tt | 75.515 | 75.515 | met on the schematic |
| Periods from enable, or from a supply ramp under enable, to steady oscillation | at most 3 | 21.421 |  | ss | 1.6025 | 21.421 | missed on the schematic |
| Verilog-A model frequency against the transistors over the tuning range | at most 3 |  | % |  |  |  | not measured |
| Frequency at I_Bias 2 uA, typical corner | at least 90, at most 110 | 98.549 | kHz | tt | 98.549 | 98.549 | met on the schematic |
| Frequency at I_Bias 2 uA, every corner, so that 25 and 200 kHz lie within I_Bias 0.4 to 5 uA | at least 80, at most 125 | 116.23 | kHz | ff | 96.138 | 116.23 | met on the schematic |
| Triangle peak-to-peak error against I_Control 2 uA, typical corner | at least -10, at most 10 | 1.0776 | % | tt | 1.0776 | 1.0776 | met on the schematic |
| Triangle peak-to-peak error against I_Control 2 uA, every corner | at least -15, at most 15 | 6.9002 | % | ff | -5.6171 | 6.9002 | met on the schematic |
| Reference current within 2% of final after a 100 us supply ramp or enable | at most 20 | 0.63481 | us | ss | 0 | 0.63481 | met on the schematic |
| Phase margin of the reference loop | at least 45 | 87.292 | deg | tt | 87.292 | 90.09 | met on the schematic |
| Phase margin of the transconductance trim loop, at the I_Bias for 25 and 200 kHz | at least 45 | 115.94 | deg | ss | 115.94 | 125.94 | met on the schematic |
| Frequency deviation from the best-fit line, stretch | at most 1 | 309.19 | % | tt | 6.4951 | 309.19 | missed on the schematic (stretch) |
| Frequency drift at 100 kHz, stretch | at least -8, at most 8 | 7.4902 | % | tt | -3.1345 | 7.4902 | met on the schematic (stretch) |
| Square-wave pulses shorter than 2% of the period, over 30 periods at the I_Bias for 25 kHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The three rows at 3 sigma mismatch, shown as not measured, fail: signoff gives no figure because
some samples stall, and the samples that run lie far outside the limits (see below).

The loop oscillates at every corner. Frequency, amplitude, drift (the stretch too), power, the
trim loop's margin, the reference rows and the single switching of the Schmitt trigger are met
at tt, ss and ff. Linearity at I_Control 2 uA reads 6.50%, 7.31% and 10.3% at tt, ss and ff, and
at I_Control 1 uA the extracted integrator's catches fire every half period from I_Bias 2.4 to
4 uA up, depending on the corner, so the loop runs near 700 kHz there. Single periods wander by
several % at ff and at ss near 200 kHz, which moves the four-period readings of linearity and
supply. Under mismatch the loop leaves its nominal frequency in most samples: some stall and
some run several times fast, because the ripple of the squarer's chopped trim moves the
reference node in step with sq by more than the hysteresis window. Duty, centre and the mismatch
linearity therefore fail, and the duty and centre of the samples that run lie far outside their
limits: in this run 8 of 30 tune samples stall, and the other 22 read 48 to 652 kHz, duty 49.5%
to 83.0% and centre -1.8% to 27.7%; 20 of 30 linearity samples stall at one or more of their
five points, and the other 10 read 19.3% to 494%. Supply and start-up miss. `signoff/pending`
says why for each row, and `make check` prints it.

The drawn blocks' own rows, each from `signoff run` on its configuration of kind analog, with
30 mismatch samples at tt on the extracted layout:

| block | row | limit | figure |
|---|---|---|---|
| powtri_integrator | charge source against sink, sigma | at most 2% | 1.0% (met at commit 1e503e1 with the capacitor on the node; the bench now holds the node at balance) |
| powtri_schmitt | thresholds' centre, 3 sigma | within 1.5% | 2.58% |
| powtri_output | DC copy, 3 sigma | within 1.5% | 2.44% |

## Using it

| command | what it does |
|---|---|
| `make bench CASE=tune IBIAS=2u ICTRL=2u CORNER=ss TEMP=-20` | one testbench at one corner through `signoff sim`; tune prints frequency, duty, p-p and centre offset. `make bench` alone runs tune at tt. CASE is one of tune, power, linearity, linearity_mc, drift, supply, startup, chatter, biasstart, biasloop, gmloop; CORNER is tt, ss or ff. |
| `make check` | the test command: pytest on the measurement package, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` |
| `make blocks CORNER=ss` | every block bench of `benches/blocks/` through `signoff sim` at one corner, each printing its own figures |
| `make budget CORNER=tt` | the error budget from the block benches: the delay, offset, lost-charge and trim terms of the frequency at five points from 25 to 200 kHz with the linearity they leave, and each block's share of the supply change from 1.62 V to 1.98 V, beside the last sign-off run's figures |
| `make crossings` | the linearity, supply and start-up benches and every block bench at three crossings of the specification's ranges (`benches/crossings.toml`), outside sign-off, each into `build/crossings/` |
| `make layout` | draws the integrator, the Schmitt trigger and the output copy from their Magic scripts in `layout/` into `build/layout/*.gds` |
| `make pex CASE=duty` | extracts the drawn blocks and reruns the bench behind the duty (or centre) row at tt, with its mismatch samples |

The whole-circuit benches find their own I_Bias for 25 or 100 kHz at their corner by two
proportional steps, so 25 and 200 kHz are reached at every corner whatever the spread of K'.
`make model` and `make datasheet` are not built yet. Each stops with a message and stands in
`signoff/pending`. `make check` builds the layouts before it runs sign-off, since only their
scripts are committed.

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45,
Magic and the sky130A kit under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which `make check`
prints. Python 3 with numpy, scipy and pytest runs the measurements (`pip install -r requirements.txt`).

## Drawn core

The integrator, the Schmitt trigger and the output copy are drawn by one Magic Tcl script each,
from the kit's device generators, in rows of units with dummies at their ends. The charge source
and sink are common-centroid arrays, the pair and its load interdigitated, the split's legs and
resistors side by side, and the output mirror an ABBA BAAB row. Each has zero DRC errors in
KLayout and in Magic's full rules and matches its schematic in LVS (`signoff run` on its own
configuration), and the whole-circuit benches simulate them extracted with their wiring
capacitance. The bias block, the squarer and the capacitor are not drawn.

| block | area | picture |
|---|---|---|
| powtri_integrator | 19813 um² | ![integrator](doc/layout_powtri_integrator.png) |
| powtri_schmitt | 21415 um² | ![Schmitt trigger](doc/layout_powtri_schmitt.png) |
| powtri_output | 9601 um² | ![output copy](doc/layout_powtri_output.png) |

The pictures are written by `make layout-png` (`powtri/layout_png.py`, which needs KLayout's
Python module, `$PYTHON_EXE` on the design machine).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top cell `powtri` |
| `layout/` | the Magic scripts that draw the integrator, the Schmitt trigger and the output copy |
| `benches/` | the ngspice testbenches under sign-off, their shared fixture, the block benches in `benches/blocks/` and the crossings configuration |
| `powtri/` | the measurement package (frequency, duty, p-p, centre, linearity, start-up, drift and supply from the vectors each bench writes), the error budget and the layout pictures |
| `signoff/` | the sign-off configurations (the whole circuit and the three drawn blocks), the locked limits and the pending list |
| `tests/` | pytest cases; `tests/cases/` holds synthetic waveforms written by `tests/cases/make_cases.py`, and `tests/faults/` the planted faults |
| `doc/` | the design and its block conventions, the design review, the design notes and the layout pictures |
