# hackle-bias

hackle-bias is a trimmable bias-current distributor for SKY130. It sinks four
matched NMOS currents of 10 uA or 40 uA, selected by the RANGE pin, for the
bias mirrors of SAR ADCs and sensor channels. A V-to-I loop forces the 1.2 V
reference across a res_high_po resistor over a diode-connected NMOS and sets
a master current I_R of 10 uA. The diode's falling V_GS cancels the
temperature coefficient of the resistor to first order. Cascoded PMOS copies of I_R, scaled by a 5-bit binary-weighted trim
DAC, feed the reference unit of a cascoded NMOS output mirror. Each output has
one fixed and three switched units, and the range pin turns the switched units
on or off at their cascode gates.

The datasheet, doc/datasheet.rst, tells you how to use the block, gives its
electrical characteristics over the corners and shows its main curves. The
Verilog-A model in model/bias_distributor.va lets you simulate it in your own
ngspice deck, as the datasheet describes.

The output-to-output matching is the main figure of the block. It comes from a
layered common-centroid mirror: the mirror devices and their cascodes sit in
two separate arrays that share one placement, every unit is split into two
halves placed point-symmetric about the array centre, and both ranges are
common-centroid on their own. Dummies close each row.

```
 VREF --[10k]--+                VDD
               |                 |
          +----v-----+   VGP   +-v-------------------+
          | ota_fc   +-------->| vi_stage            |
          | (-) (+)  |         | pass stack, Cc + Rz |
          +------^---+         | start-up, clamps    |
                 |     VR      | R_SET 43.3k + diode |
                 +-------------+---------------------+
            VGP, VCP, VBN, VBP
   +---------------+----------------+-----------------+
   | cascode_bias  | trim_dac       | range_switch    |
   | VCP VCN VCN2  | (53+code)/69   | VCNS replica    |
   +---------------+-------+--------+--------+--------+
                           | I_REF (VGN)     | VCNS
                 +---------v-----------------v--------+
 RANGE, PD,  --> | mirror_array: mirror CC array      |
 TRIM[4:0]       |               cascode CC array     |
 bias_ctrl       +--+--------+--------+--------+------+
                  IOUT0    IOUT1    IOUT2    IOUT3
```

## Results

Every whole-circuit figure below comes from ngspice simulations of every
analog block from its extracted layout, the mirror array with the resistance
and capacitance of its wiring and the other blocks with its capacitance, and
of the control logic from its routed netlist, with the kit's cells,
resistors and capacitors. signoff still prints such figures as "on the
schematic", because the logic's kit cells are simulated from the kit's
SPICE. The From column is read from the netlists of the run. The model rows
compare the Verilog-A model with those transistors, the logic rows come from
Icarus simulations of the RTL, and the flow rows from the stock OpenROAD flow
of the control logic.

The tables were typed out by scripts/results_table.py from the CI run of
commit cfb2726: .ci/run on a clean clone beside a copy of the shared
documents, with an empty HOME and CI=true, which ran `signoff run` on every
configuration in signoff/. It exited 0, and every configuration ended SIGNOFF
PASS, the whole circuit with `SIGNOFF PASS bias_distributor: 3 passed; not
applicable: logic, liberty, arcs, reference, rebuilt, goals`. The whole of
.ci/run took 19 minutes 18 seconds on 8 cores with nothing else running, and
140 CPU-minutes (user and system time). That meets the 30 minutes that CI
aims at on 8 cores, but not the plan's budget of 60 CPU-minutes, so a 2-core
machine needs over an hour; signoff/pending lists it with its causes. Each cell is the worst figure
at that corner, and a dash marks a row that the specification holds at fewer
corners.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | low |
| ff_hot | ff | 1.98 V | 125 C | high |

The trim rows run at 27 C and 1.8 V at each process corner. The mismatch rows
are the sigma of 30 fixed-seed samples at each corner. The rows from offset_lo
down are the project's own, beyond the locked ones.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| function_tt | at most 3 | % | 0.3432 | – | – | every analog block extracted, logic from its routed netlist |
| function_corners | at most 30 | % | 0.3432 | 8.791 | 8.567 | every analog block extracted, logic from its routed netlist |
| mismatch_lo | at most 0.6 | % | 0.3102 | 0.3542 | 0.2678 | every analog block extracted, logic from its routed netlist |
| mismatch_hi | at most 0.6 | % | 0.1839 | 0.2101 | 0.1587 | every analog block extracted, logic from its routed netlist |
| trim_lo | at most 2 | % | 0.2818 | 0.161 | 0.453 | every analog block extracted, logic from its routed netlist |
| trim_hi | at most 2 | % | 0.3445 | 0.0975 | 0.3825 | every analog block extracted, logic from its routed netlist |
| trim_span_down | at least 20 | % | 23.18 | 23.18 | 23.18 | every analog block extracted, logic from its routed netlist |
| trim_span_up | at least 20 | % | 21.73 | 21.73 | 21.74 | every analog block extracted, logic from its routed netlist |
| compliance | at most 1 | % | – | 0.04498 | – | every analog block extracted, logic from its routed netlist |
| supply | at most 0.5 | % | 0.008751 | 0.01065 | 0.009923 | every analog block extracted, logic from its routed netlist |
| phase_margin_lo | at least 55 | deg | 71 | 67.72 | 73.94 | every analog block extracted, logic from its routed netlist |
| phase_margin_hi | at least 55 | deg | 70.8 | 67.45 | 73.8 | every analog block extracted, logic from its routed netlist |
| startup_ramp | at most 20 | us | 0.8049 | 2.276 | 0.6113 | every analog block extracted, logic from its routed netlist |
| startup_pd | at most 20 | us | 4.04 | 5.181 | 3.856 | every analog block extracted, logic from its routed netlist |
| quiescent | at most 70 | uA | 37.26 | – | – | every analog block extracted, logic from its routed netlist |
| model_agreement | at most 1 | % | 0.01548 | 0.01781 | 0.02084 | model against every analog block extracted, logic from its routed netlist |
| logic_bench | at most 0 |  | 0 | – | – | RTL in Icarus |
| logic_reset | at most 0 |  | 0 | – | – | RTL in Icarus |
| flow_setup | at least 0 | ns | 10.71 | – | – | routed logic, OpenROAD flow |
| flow_hold | at least 0 | ns | 0.1978 | – | – | routed logic, OpenROAD flow |
| flow_route | at most 0 |  | 0 | – | – | routed logic, OpenROAD flow |
| drift (stretch) | at most 4 | % | 1.044 | 1.121 | 1.153 | every analog block extracted, logic from its routed netlist |
| range_settle (stretch) | at most 2 | us | 1.512 | 1.341 | 1.728 | every analog block extracted, logic from its routed netlist |
| offset_lo | at most 0.2 | % | 0.002217 | 0.002751 | 0.001765 | every analog block extracted, logic from its routed netlist |
| offset_hi | at most 0.2 | % | 2.932e-05 | 3.673e-05 | 2.324e-05 | every analog block extracted, logic from its routed netlist |
| pd_outputs_off | at most 0.1 | uA | 0.001389 | 0.001236 | 0.002468 | every analog block extracted, logic from its routed netlist |
| range_reached | at most 1 | % | 0.06513 | 0.08349 | 0.0815 | every analog block extracted, logic from its routed netlist |
| pd_supply_off | at most 0.5 | uA | 0.02334 | 0.01867 | 0.06041 | every analog block extracted, logic from its routed netlist |
| supply_rejection | at most 0.5 | %/V | 0.1227 | 0.1192 | 0.1364 | every analog block extracted, logic from its routed netlist |
| supply_rejection_wide (stretch) | at most 10 | %/V | 88.04 | 100.8 | 73.09 | every analog block extracted, logic from its routed netlist |
| output_noise | at most 0.05 | % | 0.03464 | 0.03319 | 0.03726 | every analog block extracted, logic from its routed netlist |
| model_temp | at most 1 | % | 0.02191 | 0.02199 | 0.02217 | model against every analog block extracted, logic from its routed netlist |
| model_compliance | at most 0.5 | % | 0.006603 | 0.008205 | 0.004897 | model against every analog block extracted, logic from its routed netlist |
| model_supply | at most 5 | % | 0.002355 | – | – | model against every analog block extracted, logic from its routed netlist |
| model_pd_supply | at most 100 | pA | 6.774 | – | – | model against every analog block extracted, logic from its routed netlist |
| model_knee | at most 5 | % | 0.03197 | – | – | model against every analog block extracted, logic from its routed netlist |
| model_vref | at most 5 | % | 0.229 | – | – | model against every analog block extracted, logic from its routed netlist |
| model_rejection | at most 2 | dB | 0.3417 | – | – | model against every analog block extracted, logic from its routed netlist |
| model_noise | at most 2 | dB | 1.025 | – | – | model against every analog block extracted, logic from its routed netlist |

The mismatch sigmas differ from those of the previous release run of commit
fa96dbd (mismatch_lo 0.357 % then and 0.310 % now at tt) with the same seeds.
The netlist gained the logic's seven antenna diodes in between, and the
mismatch draws follow the devices of the netlist; this was not traced
further. A sample run by hand at ss_cold gave the same figures with the old
and the new start-up order of the mismatch testbench.

offset_lo and offset_hi see the drawn source buses of the extracted array. On
the schematic alone, before the array was drawn, they read about 1e-8 %, which
only restated the equal source straps of the schematic. The 10 uA range shows
the larger offset, because only the fixed units at distances 1 and 2 conduct
there.

Up to 1 kHz the output current moves by at most 0.14 %/V of supply ripple
(supply_rejection, limit 0.5 %/V), with every output held at 0.9 V.
Above that the loop's gain falls, and the output follows VDD by up to 101 %/V
near 2 MHz, so the stretch row of 10 %/V up to 10 MHz is not met. A filter
on the output gates was studied in three attempts and not kept, because it
needs devices outside the design's nfet_01v8 and pfet_01v8, and even an ideal
one leaves 14 %/V at 10 MHz through the output cascodes' gates. The output
noise from 1 Hz to 1 MHz is 0.037 % of the output at worst (output_noise),
with R_SET's thermal noise. The datasheet gives the curves, each output's
capacitance and the model's small-signal terms.

The stretch row drift is met. R_SET of res_high_po alone moved the trimmed
current by about +2.9 % at -40 C and -5.8 % at 125 C, and the diode under
R_SET holds the worst change under 1.16 % at the three sign-off corners (CI
run of commit cfb2726) and under 1.73 % at the crossings of the operating
ranges (sf_cold, `make crossings` on commit cfb2726). The design notes give
the three attempts and their figures.

Every DC operating point is found by Newton iteration from the state that a
10 us start-up transient reaches, because no fixed seed converges over the
process corners and ngspice's own transient operating point can stop on a
point where Kirchhoff's current law does not hold. The transient benches
start from zero and ramp the supply up, so they solve no operating point at
full supply. The trim, drift, model and loop testbenches seed every node
from their start-up, and the mismatch, supply-rejection and noise testbenches
seed the bias nodes. Every one of them refuses a point that ngspice reached by
its transient-op fallback. No DC point of the CI run of commit cfb2726 fell
back, and none of its 99 mismatch, rejection and noise runs or its three loop
runs refused its point. The design notes give the cases.

The crossings of the operating ranges (slow and cold at the high supply, fast
and hot at the low supply, the passives against the transistors and the
skewed process corners) are run outside CI by `make crossings`, with every
analog block extracted. On commit cfb2726, the commit of the CI run, 145 of
their 153 rows were met and no DC point fell back. The stretch row
supply_rejection_wide is missed at all eight crossings. Their results are in
doc/crossings.rst. The line transient (a supply
edge of 0.36 V/us between 1.62 and 1.98 V) and the glitch of a PD assertion are
recorded at the three corners by `make transients`, in doc/transients.rst.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground and substrate |
| VREF | input | 1.2 V | reference, driven through 10 kOhm |
| RANGE | input | logic | 0 selects 10 uA, 1 selects 40 uA |
| PD | input | logic | 1 powers the block down |
| TRIM[4:0] | input | logic | trim code, 16 is nominal |
| IOUT[3:0] | output | 0.55 V to VDD - 0.2 V | NMOS sink currents |

The load must hold every output inside its window. The output current at trim
code N is I(16) (53 + N) / 69, so code 0 gives 0.768 and code 31 gives 1.217 of
the nominal current. While PD is 1 the control logic forces the block off, the
10 uA range and DAC bits of 0, whatever the other pins do.

## Layout

Every analog block is drawn, each by one short gdstk script in layout/ that
shares the drawing helpers of layout/draw.py (layers, contacts and vias, the
PMOS unit stack and tap bars). Each block is drawn unit for unit as its
schematic has it, so LVS matches without merging. Every PMOS copy of I_R, in
the pass stack, the DAC and the bias replicas, is the same unit stack: a
1.5/1 main device under a 1.5/0.5 cascode, drawn by one function, with its
own middle node. The control logic comes from the stock OpenROAD flow, and
ip/bias_ctrl.spice is generated from the flow's routed netlist, so the logic
that is simulated is the logic that is routed.

| Block | Size (um) | Matching | Own row |
|---|---|---|---|
| mirror_array | 275.2 x 67.2 | mirror and cascode arrays common-centroid, point-symmetric halves, equal second moments in the 40 uA range, dummy columns, guard rings | array_offset_lo, array_offset_hi |
| trim_dac | 50.1 x 49.0 | 84 unit stacks in one n-well, every bit and the base common-centroid about bit 0, a ring of dummy units, switches outside the array | dac_weights |
| vi_stage | 138.9 x 65.3 | 69 pass units with a ring of dummy units, R_SET's three segments side by side between dummy segments with the diode at RD, the Miller capacitor on its own area | rset_current |
| ota_fc | 59.4 x 43.1 | input pair ABBA with dummies, tail beside its diode, fold sources and cascodes interdigitated | ota_offset |
| cascode_bias | 57.0 x 29.8 | replica copies as unit stacks with dummy units at the row ends | cascode_levels |
| range_switch | 54.5 x 19.7 | replica copies as unit stacks with dummy units at the row ends | range_vcns_on, range_vcns_off |

![Drawn mirror array](doc/mirror_array.png)

The output mirror array is the drawn core of the block. The mirror devices
sit in two rows below the cascode array, column for column, with one straight
drain-to-source strap per column. The array has 21 columns: the reference
unit in the centre, two dummy columns at each row end, outputs 0 and 1 on the
distances {1, 4, 6, 7} from the centre and outputs 2 and 3 on {2, 3, 5, 8},
with the fixed units at distances 1 and 2. Every output's distances square to
the same sum, so in the 40 uA range all four outputs have the same second
moment (34476 um^2), and a bowl-shaped gradient moves them alike. In the 10 uA
range only the fixed units conduct, so outputs 0 and 1 have 338 um^2 and
outputs 2 and 3 have 1352 um^2. A bowl of 1 mV from the centre to the array's
edge then puts 0.031 % between the two pairs, less than a quarter of
offset_lo's limit, as the design notes work out. Each row has one wide first-metal
source bus, tied to VSS only on the array's axis, and p+ guard rings tied to
VSS run around both arrays and between them. The four output buses and IREF
run over the cascode array with equal length and the same neighbours.

![Drawn trim DAC](doc/trim_dac.png)

The trim DAC holds its 84 unit stacks in a 7 x 13 array inside a ring of
dummy units. Bit 0 sits at the centre, and every other bit and 46 base units
pair up point-symmetrically about it. Seven spare slots hold dummies whose
positions sum to zero, so the seven base units facing them do too. The
steering switches, the dump diode and the power-down clamp sit below the array
in their own p+ ring.

![Drawn V-to-I stage](doc/vi_stage.png)

In the V-to-I stage the 69 pass units sit in three rows of 23 inside a ring of
dummy units. R_SET's three segments of res_high_po run straight, side by side
and in one orientation, between two dummy segments whose ends are tied to VSS,
and the diode sits at the end of the third segment. The Miller capacitor has
its own area, and the start-up detector and the clamps sit in their own n-well
away from the matched devices.

layout/mirror_array.py draws the array from the placement table in
layout/placement.py, the same table from which scripts/mirror_netlist.py
types out ip/mirror_array.spice. `make layout` writes every block's GDS to
build/gds/, and `make picture` renders the three pictures above with KLayout's
Python module. The GDS is not committed, and CI draws it from source. Two
pytest files check the placements on the drawn GDS, never on a script's own
table: tests/test_placement.py rebuilds every output of the mirror array,
checks its first moments in both ranges, its second moments in the 40 uA
range and its end slots, and prints the 10 uA range's second moments, and
tests/test_dac_placement.py traces every DAC unit to its bit and checks that
each bit's centroid is the array's centre.

Each block has its own configuration in signoff/ of kind analog: DRC in Magic
and KLayout, LVS in netgen, extraction with the capacitance of the wiring
(the mirror array with its resistance too, so that the source buses are
simulated) and one row on the block alone. The whole-circuit configuration
simulates every block from its extracted layout.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| array_offset_lo | at most 0.2 | % | 0.00222 | – | – | extracted layout |
| array_offset_hi | at most 0.2 | % | 2.858e-05 | – | – | extracted layout |
| dac_weights | at most 0.36 | % | 0.002654 | 0.004011 | 0.006073 | extracted layout |
| rset_current | at most 2 | % | 0.3589 | – | – | extracted layout |
| ota_offset | -2 to 2 | mV | 0.02683 | – | – | extracted layout |
| cascode_levels | at most 5 | mV | 0.5031 | – | – | extracted layout |
| range_vcns_on | -5 to 5 | mV | 2.36 | – | – | extracted layout |
| range_vcns_off | at most 1 | mV | 8.617e-05 | – | – | extracted layout |

## Macro

![The macro](doc/macro.png)

A product chip places the block as one macro, bias_distributor, of 293.25 um
by 196 um (0.0575 mm2, against a target of 0.06 mm2). layout/macro.py places
the drawn blocks and the routed control logic from the flow, draws the VDD and
VSS rings and joins the blocks with straight tracks from a net table written
in the script. The V-to-I stage, where the diode under R_SET takes its ground,
reaches the VSS pin on its own strap that carries no output current, the
mirror array keeps its own strap, and the four output buses run at equal
length to their pins. Every logic input (RANGE, PD and TRIM0 to TRIM4) carries
the kit's antenna diode beside its port buffer, placed by a hook of the flow,
so that the wire you route to a pin never ends on a bare gate.
scripts/macro_lef.py writes the LEF with ANTENNAGATEAREA and ANTENNADIFFAREA
for every pin, taken from Magic's extraction of the macro by
scripts/pin_areas.py, and the datasheet gives the pin table.

signoff/macro.toml signs the macro off on its own: DRC in Magic and KLayout,
LVS of the flattened macro against the leaf schematics and the kit's cells,
the LEF, and an extraction with the resistance and capacitance of every wire,
including the supply straps. Its bench, benches/macro.sp, simulates the
extracted macro at the three corners: start-up after a 10 us supply ramp, the
function at trim code 16 in both ranges with the ADC bias-mirror loads, and
the ratio of the 40 uA range to four times the 10 uA range. signoff runs no antenna rules, so the
project's own row macro_antenna runs Magic's antenna check on the macro's GDS
with the kit's rules and holds the count of violations at 0. A planted fault
exchanges two TRIM pins at the boundary, which LVS catches.

Its figures below come from the CI run of commit cfb2726, next to those of the whole circuit with
the leaf blocks extracted and joined by the top-level netlist. The last line
of that run was `SIGNOFF PASS macro: 7 passed; not applicable: rebuilt,
goals`.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| macro_range_ratio | at most 0.2 | % | 0.07806 | 0.09974 | 0.09173 | extracted layout |
| macro_function | at most 30 | % | 0.4886 | 8.609 | 8.673 | extracted layout |
| macro_startup | at most 20 | us | 0.7734 | 2.264 | 0.6057 | extracted layout |
| macro_antenna | at most 0 |  | 0 | – | – | extracted layout, Magic's antenna check |

| Figure | Unit | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output error at code 16, worst output and range | % | at most 30 | extracted macro (macro_function) | 0.4886 | 8.609 | 8.673 |
| Output error at code 16, worst output and range | % | at most 30 | leaf blocks extracted (function_corners) | 0.3432 | 8.791 | 8.567 |
| Start-up after the 10 us supply ramp | us | at most 20 | extracted macro (macro_startup) | 0.7734 | 2.264 | 0.6057 |
| Start-up after the 10 us supply ramp | us | at most 20 | leaf blocks extracted (startup_ramp) | 0.8049 | 2.276 | 0.6113 |
| 40 uA range against four times the 10 uA range, worst output | % | at most 0.2 (macro), 1 (whole circuit) | extracted macro (macro_range_ratio) | 0.07806 | 0.09974 | 0.09173 |
| 40 uA range against four times the 10 uA range, worst output | % | at most 0.2 (macro), 1 (whole circuit) | leaf blocks extracted (range_reached) | 0.06513 | 0.08349 | 0.0815 |

## Running it

The project needs ngspice 45, OpenVAF, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Magic, netgen, KLayout,
Python 3.11 with the packages in requirements.txt (pytest, gdstk and matplotlib), the
SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool.
`make picture` also needs KLayout's Python module, which $PYTHON_EXE has. The
last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | rebuilds the generated netlists and the layout and runs the whole-circuit function bench at the typical corner |
| `make sim CORNER=ss_cold` | the function bench at another corner |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in signoff/ side by side, printing each verdict line as its run ends and every log in order at the end, then prints signoff/pending |
| `make layout` | draws every block's GDS into build/gds/ |
| `make picture` | renders doc/mirror_array.png, doc/trim_dac.png, doc/vi_stage.png and doc/macro.png from the GDS |
| `make transients RUN='...'` | runs the line-transient and PD-glitch bench at the three corners and writes doc/transients.rst, outside CI |
| `make plots` | draws the datasheet plots in doc/ from the last `signoff run` |
| `make model-records RUN='...'` | runs the model over every corner, temperature and trim code with the parameters of the last `signoff run`, and writes doc/model_records.rst and doc/model_drift.png, outside CI |
| `make crossings` | runs the shortest bench of each block at the crossings of crossings/crossings.toml, outside CI |
| `make crossings-table` | types the results table of doc/crossings.rst from the last crossings run |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model |
| `make example` | runs doc/example_model.sp, the model in a small user circuit with ADC loads, and prints its output and supply currents |
| `make flow` | runs the stock OpenROAD flow on the control logic in build/flow |
| `make gmid` | rebuilds the gm/ID tables in build/gmid from ngspice sweeps |

Both `make sim` and `make test` work on a fresh clone with nothing run before
them: each first installs the Python packages of requirements.txt with pip,
once for each build folder. CI runs `.ci/run`, which installs requirements.txt, runs the control
logic's flow and rebuilds the generated netlists from it, checks that they
equal the committed ones (so CI fails when the simulated logic differs from
the routed logic), draws every block and runs `make test`.

## Design files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, hand-written except for the parts that scripts type out: mirror_array.spice by scripts/mirror_netlist.py, trim_dac.spice and the unit-stack groups between markers in the other blocks by scripts/unit_stacks.py, and bias_ctrl.spice by scripts/ctrl_netlist.py from the routed netlist of the flow |
| layout/ | one gdstk script per block, the shared drawing helpers (draw.py), the mirror array's placement table and the picture script |
| rtl/ | the control logic in SystemVerilog |
| model/ | the Verilog-A model |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the control logic |
| benches/ | ngspice testbenches, the trim search, the model bench and the Icarus testbenches of the control logic |
| trim/ | the production-trim routine |
| gmid/ | the sweeps and the look-up that size every device |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| transients/ | the configuration of the line-transient and PD-glitch records, which CI does not run |
| doc/ | the datasheet and its plots, the design review table, the design notes and the crossings |
| tests/ | pytest cases, their input files and the planted faults |

The sizing tables are not committed. `make gmid` writes them to build/gmid,
and `python3 gmid/lookup.py nfet --corner ss --l 8 --vds 0.5 --gmid 11 --id 5u`
reads them.
