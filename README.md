# hackle-bias

hackle-bias is a trimmable bias-current distributor for SKY130. It sinks four
matched NMOS currents of 10 uA or 40 uA, selected by the RANGE pin, for the
bias mirrors of SAR ADCs and sensor channels. A V-to-I loop forces the 1.2 V
reference across a res_high_po resistor and sets a master current I_R of
10 uA. Cascoded PMOS copies of I_R, scaled by a 5-bit binary-weighted trim
DAC, feed the reference unit of a cascoded NMOS output mirror. Each output has
one fixed and three switched units, and the range pin turns the switched units
on or off at their cascode gates.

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
                 |     VR      | R_SET 120 kOhm      |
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

## Results

Every figure below comes from the schematic: ngspice simulations of the
transistor-level blocks, the kit's resistors and capacitors, estimated wire
loads and equal source straps in the mirror array. None comes from an
extracted layout or from the model, which are not built yet. The table was
typed out by scripts/results_table.py from `signoff run
signoff/bias_distributor.toml` inside the CI run of commit 14f064a, on a clean
clone. That run of .ci/run took 3 minutes 31 seconds on 8 cores (24
CPU-minutes, within the budget of 60) and ended SIGNOFF OPEN: every
row that is built is met, and the rows of the model, the logic bench and the
logic flow stand in signoff/pending. Each cell is the worst figure at that
corner, and a dash marks a row that the specification holds at fewer corners.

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
| function_tt | at most 3 | % | 0.3903 | – | – | schematic |
| function_corners | at most 30 | % | 0.3903 | 20.77 | 17.88 | schematic |
| mismatch_lo | at most 0.6 | % | 0.3139 | 0.3429 | 0.2841 | schematic |
| mismatch_hi | at most 0.6 | % | 0.1257 | 0.1369 | 0.1138 | schematic |
| trim_lo | at most 2 | % | 0.2979 | 0.28 | 0.015 | schematic |
| trim_hi | at most 2 | % | 0.3902 | 0.1965 | 0.0975 | schematic |
| trim_span_down | at least 20 | % | 23.17 | 23.15 | 23.2 | schematic |
| trim_span_up | at least 20 | % | 21.7 | 21.55 | 21.86 | schematic |
| compliance | at most 1 | % | – | 0.0459 | – | schematic |
| supply | at most 0.5 | % | 0.01264 | 0.01996 | 0.01324 | schematic |
| phase_margin_lo | at least 55 | deg | 70.63 | 68.43 | 72.69 | schematic |
| phase_margin_hi | at least 55 | deg | 70.42 | 68.15 | 72.54 | schematic |
| startup_ramp | at most 20 | us | 0.4537 | 1.434 | 0.7497 | schematic |
| startup_pd | at most 20 | us | 4.286 | 4.36 | 4.778 | schematic |
| quiescent | at most 70 | uA | 37.14 | – | – | schematic |
| model_agreement | at most 1 | % | not built | not built | not built |  |
| logic_bench | at most 0 |  | not built | not built | not built |  |
| logic_reset | at most 0 |  | not built | not built | not built |  |
| flow_setup | at least 0 | ns | not built | not built | not built |  |
| flow_hold | at least 0 | ns | not built | not built | not built |  |
| flow_route | at most 0 |  | not built | not built | not built |  |
| drift (stretch) | at most 4 | % | 5.767 | 5.725 | 5.862 | schematic |
| range_settle (stretch) | at most 2 | us | 1.531 | 1.294 | 1.859 | schematic |
| offset_lo | at most 0.2 | % | 1.475e-08 | 3.379e-09 | 1.823e-08 | schematic |
| offset_hi | at most 0.2 | % | 1.184e-09 | 1.648e-09 | 8.45e-10 | schematic |
| pd_outputs_off | at most 0.1 | uA | 0.001307 | 0.001181 | 0.003411 | schematic |
| range_reached | at most 1 | % | 0.09271 | 0.1508 | 0.1073 | schematic |
| pd_supply_off | at most 0.5 | uA | 0.01594 | 0.0136 | 0.009275 | schematic |

The stretch row drift is missed. The temperature coefficient of res_high_po
alone moves the trimmed current by about +2.9 % at -40 C and -5.8 % at 125 C.


## Running it

The project needs ngspice 45, Yosys with read_slang, Python 3.11 with pytest,
the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool.
The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | rebuilds the generated netlists and runs the whole-circuit function bench at the typical corner |
| `make test` | runs the pytest cases, then `signoff run` on signoff/bias_distributor.toml, then prints signoff/pending |
| `make sim CORNER=ss_cold` | the function bench at another corner |
| `make gmid` | rebuilds the gm/ID tables in build/gmid from ngspice sweeps |

Both `make sim` and `make test` work on a fresh clone with nothing run before
them. CI runs `.ci/run`, which rebuilds the generated netlists, checks that
they equal the committed ones, and runs `make test`.

## Design files

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block; mirror_array.spice is typed out by scripts/mirror_netlist.py and bias_ctrl.spice by scripts/ctrl_netlist.py from the synthesised RTL |
| rtl/ | the control logic in SystemVerilog |
| benches/ | ngspice testbenches and the trim search |
| trim/ | the production-trim routine |
| gmid/ | the sweeps and the look-up that size every device |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | pytest cases, their input files and the planted faults |

The sizing tables are not committed. `make gmid` writes them to build/gmid,
and `python3 gmid/lookup.py nfet --corner ss --l 8 --vds 0.5 --gmid 11 --id 5u`
reads them.
