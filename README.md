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
| ibias | current into the pin | 0.35 to 5.5 uA | 2 uA for about 100 kHz at the typical corner; 25 and 200 kHz lie inside the range at every corner |
| ictrl | current into the pin | 1 to 2 uA | sets the amplitude |
| itri | current out of the pin | I_Control ± I_Control/2 | into the PLL's diode-connected NMOS, 0.3 V to vdd - 0.55 V |
| sq | output | CMOS 1.8 V | up to 50 fF |

## Results

Every figure below comes from `signoff run signoff/powtri.toml`, run before this landing on the
schematic netlists of all six blocks (kit transistors, junction areas and estimated wire loads)
at the tt, ss and ff corners of the limits, with 30 fixed-seed mismatch samples at tt for duty,
centre offset and linearity. No figure comes from an extracted layout or from the model, which
are not built yet. The table is signoff's own `spec/table.md` of that run, whose verdict was
SIGNOFF FAIL only because three failing rows were missing from `signoff/pending` and one met row
was still in it. The list now holds every row that is not met, with its reason, and `make check`
prints it. After that run the supply bench was corrected to keep its bias value between the two supplies,
and rerun at tt alone (1.19% to 5.60%), so its row reads differently in the next run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency deviation from the best-fit line, I_Bias over 8:1 from the value for 25 kHz at each corner, I_Control 1 and 2 uA | at most 3 |  | % |  |  |  | not measured |
| Frequency deviation from the best-fit line at 3 sigma mismatch, five points over 8:1 at I_Control 2 uA, typical corner | at most 3 |  | % |  |  |  | not measured |
| Frequency drift at 100 kHz, -20 C and 85 C against 27 C | at least -15, at most 15 |  | % |  |  |  | not measured |
| Square-wave duty at 3 sigma mismatch, extracted core | at least 48.5, at most 51.5 |  | % |  |  |  | not measured |
| Triangle centre offset in % of peak-to-peak at 3 sigma mismatch, before trim, extracted core | at least -3, at most 3 |  | % |  |  |  | not measured |
| Frequency change from 1.62 V to 1.98 V | at most 2 |  | % |  |  |  | not measured |
| Supply power at 1.8 V, 100 kHz, I_Control 2 uA, bench currents included | at most 80 | 76.244 | uW | tt | 76.244 | 76.244 | met on the schematic |
| Periods from enable, or from a supply ramp under enable, to steady oscillation | at most 3 |  |  |  |  |  | not measured |
| Verilog-A model frequency against the transistors over the tuning range | at most 3 |  | % |  |  |  | not measured |
| Frequency at I_Bias 2 uA, typical corner | at least 90, at most 110 | 94.924 | kHz | tt | 94.924 | 94.924 | met on the schematic |
| Frequency at I_Bias 2 uA, every corner, so that 25 and 200 kHz lie within I_Bias 0.4 to 5 uA | at least 80, at most 125 |  | kHz |  |  |  | not measured |
| Triangle peak-to-peak error against I_Control 2 uA, typical corner | at least -10, at most 10 | -4.982 | % | tt | -4.982 | -4.982 | met on the schematic |
| Triangle peak-to-peak error against I_Control 2 uA, every corner | at least -15, at most 15 |  | % |  |  |  | not measured |
| Reference current within 2% of final after a 100 us supply ramp or enable | at most 20 | 0.58166 | us | ss | 0 | 0.58166 | met on the schematic |
| Phase margin of the reference loop | at least 45 | 87.292 | deg | tt | 87.292 | 90.09 | met on the schematic |
| Phase margin of the transconductance trim loop, at the I_Bias for 25 and 200 kHz | at least 45 |  | deg |  |  |  | not measured |
| Frequency deviation from the best-fit line, stretch | at most 1 |  | % |  |  |  | not measured (stretch) |
| Frequency drift at 100 kHz, stretch | at least -8, at most 8 |  | % |  |  |  | not measured (stretch) |

The second version meets its main function at tt (94.9 kHz at I_Bias 2 uA, p-p within 5%), the
power row (76.2 uW) and the reference's start-up and stability rows. In the same run linearity
reads 2.48% and 2.03% at tt (I_Control 1 and 2 uA, met there) and 0.41% and 5.52% at ss, the trim
loop has 116 to 126 degrees at tt and ss, and drift at ss is +9.5% and -8.2%; these rows have no
value at ff, so the table shows them as not measured. At ff and at 85 C the charge current of the integrator collapses and the loop
does not oscillate, which leaves most rows without a value there. Under mismatch at tt the loop
stops in about half of the samples. `signoff/pending` says why for each row.

## Using it

| command | what it does |
|---|---|
| `make bench CASE=tune IBIAS=2u ICTRL=2u CORNER=ss TEMP=-20` | one testbench at one corner through `signoff sim`; tune prints frequency, duty, p-p and centre offset. `make bench` alone runs tune at tt. CASE is one of tune, power, linearity, linearity_mc, drift, supply, startup, biasstart, biasloop, gmloop; CORNER is tt, ss or ff. |
| `make check` | the test command: pytest on the measurement package, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` |
| `make blocks CORNER=ss` | every block bench of `benches/blocks/` through `signoff sim` at one corner, each printing its own figures |
| `make budget CORNER=tt` | the error budget from the block benches: the delay, offset, lost-charge and trim terms of the frequency at five points from 25 to 200 kHz with the linearity they leave, and each block's share of the supply change from 1.62 V to 1.98 V, beside the last sign-off run's figures |
| `make crossings` | the linearity, supply and start-up benches and every block bench at three crossings of the specification's ranges (`benches/crossings.toml`), outside sign-off |

The whole-circuit benches find their own I_Bias for 25 or 100 kHz at their corner by two
proportional steps, so 25 and 200 kHz are reached at every corner whatever the spread of K'.
`make layout`, `make pex`, `make model` and `make datasheet` are not built yet. Each stops with a
message and stands in `signoff/pending`.

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45
and the sky130A kit under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which `make check`
prints. Python 3 with numpy, scipy and pytest runs the measurements (`pip install -r requirements.txt`).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top cell `powtri` |
| `benches/` | the ngspice testbenches under sign-off, their shared fixture, the block benches in `benches/blocks/` and the crossings configuration |
| `powtri/` | the measurement package (frequency, duty, p-p, centre, linearity, start-up, drift and supply from the vectors each bench writes) and the error budget |
| `signoff/` | the sign-off configurations (the whole circuit, and the three blocks to be drawn), the locked limits and the pending list |
| `tests/` | pytest cases; `tests/cases/` holds synthetic waveforms written by `tests/cases/make_cases.py`, and `tests/faults/` the planted faults |
| `doc/` | the design and its block conventions, the design review and the design notes |
