hackle-bias datasheet
=====================

hackle-bias is a trimmable bias-current distributor for SKY130. It sinks four
matched currents of 10 uA or 40 uA from the bias mirrors of SAR ADCs and
sensor channels. A V-to-I loop forces the 1.2 V reference across a
res_high_po resistor over a diode-connected NMOS and sets a master current of
10 uA, whose temperature drift the diode cancels to first order. A 5-bit trim DAC
scales a copy of that current into the reference unit of a cascoded NMOS
output mirror. The mirror is a drawn common-centroid array, so the four
outputs match closely, and the RANGE pin switches each output between one
unit and four.

Using the block
---------------

Drive VREF with 1.2 V through at most 10 kOhm, tie VSS to the substrate
ground and supply VDD from 1.62 V to 1.98 V. Connect each IOUT pin to the
diode of the bias mirror that it feeds. The block sinks current into IOUT, so
the load must hold every output between 0.55 V and VDD - 0.2 V. A
diode-connected pfet_01v8_lvt of W/L 40/1 does so at every corner, and a
pfet_01v8 diode does not (it pulls a 40 uA output to about 0.37 V at the slow
corner).

Set RANGE to 0 for 10 uA and to 1 for 40 uA. Set TRIM[4:0] to the code that
the production trim gives, or to 16 before trim. The output at code N is
I(16) (53 + N) / 69, so code 0 gives 0.768 and code 31 gives 1.217 of the
code-16 current. Every output follows the same code, because the DAC feeds
the reference unit that they share.

Drive PD to 1 to power the block down. While PD is 1, the control logic holds
the block off, the 10 uA range and DAC bits of 0, whatever the other pins do,
so a pin that is still unknown during power-up never reaches the analog
blocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - analog and logic supply
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VREF
     - input
     - 1.2 V
     - reference, through at most 10 kOhm
   * - RANGE
     - input
     - logic
     - 0 selects 10 uA, 1 selects 40 uA
   * - PD
     - input
     - logic
     - 1 powers the block down
   * - TRIM[4:0]
     - input
     - logic
     - trim code, 16 is nominal
   * - IOUT[3:0]
     - output
     - 0.55 V to VDD - 0.2 V
     - NMOS sink currents

The logic inputs switch at VDD/2.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 125 C
   * - Output voltage, every output
     - 0.55 V
     - VDD - 0.2 V
   * - Source resistance of VREF
     -
     - 10 kOhm

Placing the macro
-----------------

The block comes as one macro, bias_distributor, of 293.25 um by 196 um
(0.0575 mm2). layout/macro.py places the drawn analog blocks and the routed
control logic, draws the VDD and VSS rings and joins the blocks with straight
tracks. `make layout` writes its GDS to build/gds/macro.gds and its LEF to
build/lef/bias_distributor.lef (CLASS BLOCK, each pin on its own metal, the
rest of the metal under OBS). Route to the pins below and keep your own wiring
off the macro's area.

.. figure:: macro.png

   The macro: the control logic (top left), the trim DAC (left), the OTA and
   the two bias blocks (middle), the V-to-I stage (right) and the output
   mirror array (bottom) inside the supply rings.

.. include:: macro_pins.rst

Each logic input (RANGE, PD and TRIM0 to TRIM4) ends on a port buffer of the
control logic with the kit's antenna diode (sky130_fd_sc_hd__diode_2) beside
it, so the metal that you route to these pins counts against a protected net.
The LEF states the antenna areas of every signal pin, taken from Magic's
extraction of the macro:

.. list-table::
   :header-rows: 1

   * - Pins
     - Metal
     - ANTENNAGATEAREA
     - ANTENNADIFFAREA
   * - RANGE, PD, TRIM0, TRIM4
     - met4
     - 0.159 um2
     - 0.4347 um2
   * - TRIM1 to TRIM3
     - met3
     - 0.159 um2
     - 0.4347 um2
   * - VREF
     - met2
     - 40 um2
     - 0
   * - IOUT0 to IOUT3
     - met4
     - 0
     - 32 um2

Magic's antenna check of the macro with the kit's rules finds no violation
(row macro_antenna). The worst logic input reads a ratio of 115 against the
2774 that the kit allows with the diode on the net. VREF ends on the OTA's
40 um2 input pair without a diode, so keep its wire short or add your own
diode.

The output currents return through VSS, up to 160 uA in the 40 uA range, and
I_R falls by about 0.23 % for each mV on the ground of the diode under R_SET.
Inside the macro the V-to-I stage therefore reaches the VSS pin on a strap of
its own that carries no output current, and the mirror array has its own
strap from its axis tap. Connect VSS to your ground with a low resistance
right at the pin, and keep the four output wires alike up to their loads,
because the output buses are drawn at equal length up to the pins.

The extracted macro (resistance and capacitance of every wire, including the
supply straps) is simulated at the three corners by signoff/macro.toml, next
to the whole-circuit figures of the leaf extractions.

The table gives the macro's figures and the same figures of the whole circuit
with the leaf blocks extracted and joined by the top-level netlist, both from
the CI run of commit cfb2726 (`signoff run signoff/macro.toml` and `signoff run
signoff/bias_distributor.toml`). The macro's range ratio is held to the 0.2 %
of the offset rows, and the whole circuit's range_reached to 1 %.

.. list-table:: Extracted macro against the leaf extractions joined by the top-level netlist
   :header-rows: 1

   * - Figure
     - Unit
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - Output error at code 16, worst output and range
     - %
     - at most 30
     - extracted macro (macro_function)
     - 0.4886
     - 8.609
     - 8.673
   * - Output error at code 16, worst output and range
     - %
     - at most 30
     - leaf blocks extracted (function_corners)
     - 0.3432
     - 8.791
     - 8.567
   * - Start-up after the 10 us supply ramp
     - us
     - at most 20
     - extracted macro (macro_startup)
     - 0.7734
     - 2.264
     - 0.6057
   * - Start-up after the 10 us supply ramp
     - us
     - at most 20
     - leaf blocks extracted (startup_ramp)
     - 0.8049
     - 2.276
     - 0.6113
   * - 40 uA range against four times the 10 uA range, worst output
     - %
     - at most 0.2 (macro), 1 (whole circuit)
     - extracted macro (macro_range_ratio)
     - 0.07806
     - 0.09974
     - 0.09173
   * - 40 uA range against four times the 10 uA range, worst output
     - %
     - at most 0.2 (macro), 1 (whole circuit)
     - leaf blocks extracted (range_reached)
     - 0.06513
     - 0.08349
     - 0.0815

Electrical characteristics
--------------------------

The table gives the least, typical and greatest figure over the three
sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, low
resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, high resistors and
capacitors). The typical figure is the tt one. Every figure comes from
ngspice simulations of every analog block extracted from its drawn layout
(the mirror array with the resistance and capacitance of its wiring, the
other blocks with its capacitance) and of the control logic from its routed
netlist, in the CI run of commit cfb2726 (`signoff run
signoff/bias_distributor.toml` inside .ci/run on a clean clone), unless the
Source column says otherwise. The trim rows run at 27 C and 1.8 V at each process corner, and
the mismatch rows are the sigma of 30 fixed-seed samples.

.. list-table:: Output current at code 16, before trim, output 0 into its load
   :header-rows: 1

   * - Quantity
     - Least
     - Typical
     - Greatest
     - Unit
   * - 10 uA range
     - 9.151 (ff_hot)
     - 9.972
     - 10.88 (ss_cold)
     - uA
   * - 40 uA range
     - 36.57 (ff_hot)
     - 39.86
     - 43.48 (ss_cold)
     - uA
   * - Output voltage into the load, 10 uA range
     - 0.886 (ss_cold)
     - 1.271
     - 1.702 (ff_hot)
     - V
   * - Output voltage into the load, 40 uA range
     - 0.787 (ss_cold)
     - 1.153
     - 1.563 (ff_hot)
     - V
   * - DC loop gain of the V-to-I loop
     - 71.0 (ff_hot)
     - 97.9
     - 100.2 (ss_cold)
     - dB
   * - Unity-gain frequency of the V-to-I loop
     - 1.19 (ff_hot)
     - 1.80
     - 2.56 (ss_cold)
     - MHz

These figures were read from the logs of the function and loop testbenches of
the same run. The table below is typed out by ``scripts/results_table.py
--datasheet`` from that run. Its Quantity column is the row's description in
the sign-off configuration, and its Source column says what was simulated.

.. list-table::
   :header-rows: 1

   * - Row
     - Quantity
     - Least
     - Typical
     - Greatest
     - Unit
     - Source
   * - function_tt
     - untrimmed output error at code 16, worst of four outputs and both ranges (10.0 and 40.0 uA)
     - 0.3432
     - 0.3432
     - 0.3432
     - %
     - every analog block extracted, logic from its routed netlist
   * - function_corners
     - untrimmed output error at code 16, worst of four outputs and both ranges, at every corner; 30% is the trim's reach (code 0 gives 0.768 of code 16)
     - 0.3432
     - 0.3432
     - 8.791
     - %
     - every analog block extracted, logic from its routed netlist
   * - mismatch_lo
     - sigma of (I0 - I3) over the mean of the four outputs, 10 uA range, fixed-seed mismatch
     - 0.2678
     - 0.3102
     - 0.3542
     - %
     - every analog block extracted, logic from its routed netlist
   * - mismatch_hi
     - sigma of (I0 - I3) over the mean of the four outputs, 40 uA range, fixed-seed mismatch
     - 0.1587
     - 0.1839
     - 0.2101
     - %
     - every analog block extracted, logic from its routed netlist
   * - trim_lo
     - trimmed error from 10.0 uA, worst of four outputs
     - 0.161
     - 0.2818
     - 0.453
     - %
     - every analog block extracted, logic from its routed netlist
   * - trim_hi
     - trimmed error from 40.0 uA, worst of four outputs
     - 0.0975
     - 0.3445
     - 0.3825
     - %
     - every analog block extracted, logic from its routed netlist
   * - trim_span_down
     - 1 - I(code 0) / I(code 16), the smaller of both ranges
     - 23.18
     - 23.18
     - 23.18
     - %
     - every analog block extracted, logic from its routed netlist
   * - trim_span_up
     - I(code 31) / I(code 16) - 1, the smaller of both ranges
     - 21.73
     - 21.73
     - 21.74
     - %
     - every analog block extracted, logic from its routed netlist
   * - compliance
     - (max - min) / I(0.9 V) for outputs from 0.55 V to vdd - 0.2 V, worst output and range
     - 0.04498
     - 
     - 0.04498
     - %
     - every analog block extracted, logic from its routed netlist
   * - supply
     - (max - min) / I(1.8 V) for vdd from 1.62 to 1.98 V, outputs at 0.9 V, worst output and range
     - 0.008751
     - 0.008751
     - 0.01065
     - %
     - every analog block extracted, logic from its routed netlist
   * - phase_margin_lo
     - V-to-I loop phase margin, 10 uA range
     - 67.72
     - 71
     - 73.94
     - deg
     - every analog block extracted, logic from its routed netlist
   * - phase_margin_hi
     - V-to-I loop phase margin, 40 uA range
     - 67.45
     - 70.8
     - 73.8
     - deg
     - every analog block extracted, logic from its routed netlist
   * - startup_ramp
     - from the end of a 10 us supply ramp until every output is within 1% of its final value
     - 0.5216
     - 0.8049
     - 2.276
     - us
     - every analog block extracted, logic from its routed netlist
   * - startup_pd
     - from power-down release until every output is within 1% of its final value
     - 3.671
     - 4.04
     - 5.181
     - us
     - every analog block extracted, logic from its routed netlist
   * - quiescent
     - supply current less the delivered outputs, 40 uA range, from a transient
     - 37.26
     - 37.26
     - 37.26
     - uA
     - every analog block extracted, logic from its routed netlist
   * - model_agreement
     - Verilog-A model against transistors on output current, every trim code, both ranges
     - 0.01548
     - 0.01548
     - 0.02084
     - %
     - model against every analog block extracted, logic from its routed netlist
   * - logic_bench
     - failed checks of the self-checking bench against the reference model
     - 0
     - 0
     - 0
     - 
     - RTL in Icarus
   * - logic_reset
     - outputs unknown in the Icarus power-down (reset) test
     - 0
     - 0
     - 0
     - 
     - RTL in Icarus
   * - flow_setup
     - worst setup slack of the routed logic, slow and fast Liberty, 5% derate
     - 10.71
     - 10.71
     - 10.71
     - ns
     - routed logic, OpenROAD flow
   * - flow_hold
     - worst hold slack of the routed logic, slow and fast Liberty, 5% derate
     - 0.1978
     - 0.1978
     - 0.1978
     - ns
     - routed logic, OpenROAD flow
   * - flow_route
     - detailed-route violations of the logic block
     - 0
     - 0
     - 0
     - 
     - routed logic, OpenROAD flow
   * - drift
     - trimmed at 27 C, largest move from the 27 C value over -40 to 125 C
     - 1.044
     - 1.044
     - 1.153
     - %
     - every analog block extracted, logic from its routed netlist
   * - range_settle
     - after a range change, until every output is within 1% of its new value
     - 1.341
     - 1.512
     - 1.728
     - us
     - every analog block extracted, logic from its routed netlist
   * - offset_lo
     - largest difference between any two outputs over their mean, 10 uA range, nominal models with the extracted source buses of the drawn array
     - 0.001765
     - 0.002217
     - 0.002751
     - %
     - every analog block extracted, logic from its routed netlist
   * - offset_hi
     - largest difference between any two outputs over their mean, 40 uA range, nominal models with the extracted source buses of the drawn array
     - 2.324e-05
     - 2.932e-05
     - 3.673e-05
     - %
     - every analog block extracted, logic from its routed netlist
   * - pd_outputs_off
     - largest output current while PD is asserted and settled, either range
     - 0.001236
     - 0.001389
     - 0.002468
     - uA
     - every analog block extracted, logic from its routed netlist
   * - range_reached
     - settled 40 uA output after PD release in the 40 uA range against four times the settled 10 uA output, worst output
     - 0.06513
     - 0.06513
     - 0.08349
     - %
     - every analog block extracted, logic from its routed netlist
   * - pd_supply_off
     - supply current while PD is asserted and settled, less the loads, either range
     - 0.01867
     - 0.02334
     - 0.06041
     - uA
     - every analog block extracted, logic from its routed netlist
   * - supply_rejection
     - output current change per volt of VDD ripple over its DC current, worst point from 0.1 Hz to 1 kHz, every output held at 0.9 V, worst output and range
     - 0.1192
     - 0.1227
     - 0.1364
     - %/V
     - every analog block extracted, logic from its routed netlist
   * - supply_rejection_wide
     - output current change per volt of VDD ripple over its DC current, worst point from 0.1 Hz to 10 MHz, every output held at 0.9 V, worst output and range
     - 73.09
     - 88.04
     - 100.8
     - %/V
     - every analog block extracted, logic from its routed netlist
   * - output_noise
     - rms output current noise from 1 Hz to 1 MHz over the DC current, R_SET's thermal noise included, outputs held at 0.9 V, worst output and range
     - 0.03319
     - 0.03464
     - 0.03726
     - %
     - every analog block extracted, logic from its routed netlist
   * - model_temp
     - Verilog-A model against transistors at -40 and 125 C, code 16, both ranges, with the parameters of the 27 C block runs
     - 0.02191
     - 0.02191
     - 0.02217
     - %
     - model against every analog block extracted, logic from its routed netlist
   * - model_compliance
     - Verilog-A model against transistors with every output held at 0.55 V and at VDD - 0.2 V, code 16, both ranges
     - 0.004897
     - 0.006603
     - 0.008205
     - %
     - model against every analog block extracted, logic from its routed netlist
   * - model_supply
     - Verilog-A model against transistors on the block's own supply current (less the loads), code 16, each range, with ADC loads
     - 0.002355
     - 0.002355
     - 0.002355
     - %
     - model against every analog block extracted, logic from its routed netlist
   * - model_pd_supply
     - Verilog-A model against transistors on the supply current in power-down (less the loads), either RANGE level
     - 6.774
     - 6.774
     - 6.774
     - pA
     - model against every analog block extracted, logic from its routed netlist
   * - model_knee
     - Verilog-A model against transistors with every output held at 0.3 V, below the compliance window, code 16, both ranges
     - 0.03197
     - 0.03197
     - 0.03197
     - %
     - model against every analog block extracted, logic from its routed netlist
   * - model_vref
     - Verilog-A model against transistors with VREF at 1.1 and 1.3 V through 10 kOhm, code 16, both ranges, with ADC loads
     - 0.229
     - 0.229
     - 0.229
     - %
     - model against every analog block extracted, logic from its routed netlist
   * - model_rejection
     - Verilog-A model against transistors on the output current's change per volt of VDD ripple at 1 kHz and 1 MHz, outputs held at 0.9 V, worst output and range, parameters fitted at 10 Hz, 100 kHz, 3.16 MHz and 10 MHz
     - 0.3417
     - 0.3417
     - 0.3417
     - dB
     - model against every analog block extracted, logic from its routed netlist
   * - model_noise
     - Verilog-A model against transistors on the output current's noise density at 1 kHz and 1 MHz, outputs held at 0.9 V, worst output and range, parameters fitted at 1 Hz, 10 Hz, 100 kHz, 3.16 MHz and 10 MHz
     - 1.025
     - 1.025
     - 1.025
     - dB
     - model against every analog block extracted, logic from its routed netlist

The trim moves every output together, so the output-to-output mismatch and
offset are the same before and after trim. The offset is the largest
difference between two outputs over their mean at nominal models, so it
shows only the systematic part of the drawn array (source-bus drops and
layout). The mismatch sigma is the random part, and it sets how far apart two
outputs of one chip can be.

The trimmed current moves from its 27 C value by 1.16 % at most from -40 C
to 125 C at the three sign-off corners (drift in the table, CI run of commit
cfb2726), and by up to 1.73 % at the crossings of the operating ranges
(sf_cold, `make crossings` on commit cfb2726, both from the transistors with
every analog block extracted). The diode under R_SET cancels the first-order
temperature coefficient of res_high_po, and the rest is the curvature of the
two parts, so both ends of the range read slightly low.

Production trim
---------------

The block is trimmed once, at 27 C and 1.8 V, in the 40 uA range:

1. Set TRIM to 16 and RANGE to 1, release PD and wait 20 us.
2. Measure the four output currents into a load that holds them near 0.9 V,
   and write them into a record of four lines, ``iout0 = 4.01e-05`` to
   ``iout3 = ...``, in amperes.
3. Run ``python3 -m trim.pick RECORD``. It sums the four currents, because
   the code moves them together, and prints the code whose predicted sum is
   nearest to 160 uA. It refuses a record with a missing or unreadable
   output, an output that differs from the mean by more than 10 %, or a sum
   out of the reach of codes 0 to 31.
4. Store that code in the TRIM pins' fuses or register.

The code found in the 40 uA range serves the 10 uA range too (trim_lo in the
table).

Start-up and power-down
-----------------------

A start-up branch lifts the OTA bias out of the zero-current state, so the
block starts from a supply ramp and from PD release without help. After a
10 us supply ramp, every output is within 1 % of its final value in 2.3 us or
less at the three sign-off corners (CI run of commit cfb2726) and in 2.96 us
or less at the crossings of the operating ranges (`make crossings` on commit
cfb2726), and after PD release in 5.2 us or less at the sign-off corners and
6.35 us or less at the crossings (ss_cold_rhigh gives both crossing figures).
While PD is 1, each output sinks less than 0.003 uA and the block draws less
than 0.07 uA. When PD is asserted in the 40 uA range, each output pulls
briefly to 62 to 65 uA before it turns off. The pulse lasts under 1 ns and
carries 7.5 to 12.8 fC beyond the running current, which dips the 2 pF load of
the testbench by 3.1 to 5.3 mV.

A supply edge of 0.36 V/us between 1.62 V and 1.98 V moves the outputs by up
to 8.2 % while it lasts, and every output is back within 1 % of its final
value 1.7 us or less after the edge starts. The table below gives both
transients at each corner.

.. include:: transients.rst
   :start-after: .. table start

Changing RANGE while the block runs settles to 1 % in 2 us or less (range
settling in the table). The mirror gates stay on one node in both ranges, so
the change does not disturb the reference unit.

Supply rejection and noise
--------------------------

The loop corrects supply ripple up to about 1 kHz. Above that every PMOS copy
of I_R sees the ripple on its gate, and the output current follows VDD by a
share that rises at 20 dB per decade to a peak near 2 MHz. The table gives the
worst output's current change per volt of VDD ripple over its DC current, with
every output held at 0.9 V, and the same with the ADC bias-mirror loads of the
testbenches. The ripple that your load passes on through the output's own
capacitance depends on the load, so use the held figures with the capacitance
and impedance below for your own load. R_SET's thermal noise is part of the
noise figures. Every figure is from the CI run of commit cfb2726 (testbenches
rejection and noise of `signoff run signoff/bias_distributor.toml`), with
every analog block extracted.

.. list-table:: Supply rejection, worst output, %/V of VDD ripple, 10 uA range / 40 uA range
   :header-rows: 1

   * - Frequency
     - tt, held
     - ss_cold, held
     - ff_hot, held
     - tt, ADC loads
   * - 10 Hz
     - 0.020 / 0.014
     - 0.063 / 0.043
     - 0.0054 / 0.0030
     - 0.021 / 0.029
   * - 1 kHz
     - 0.123 / 0.122
     - 0.119 / 0.110
     - 0.136 / 0.136
     - 0.113 / 0.121
   * - 100 kHz
     - 12.0 / 12.0
     - 10.0 / 10.0
     - 13.4 / 13.5
     - 11.0 / 11.7
   * - 1 MHz
     - 65.5 / 75.9
     - 63.5 / 72.0
     - 59.8 / 70.9
     - 66.3 / 75.8
   * - 10 MHz
     - 42.0 / 48.0
     - 57.7 / 69.2
     - 29.4 / 31.6
     - 94.6 / 52.3
   * - Worst from 0.1 Hz to 1 kHz (supply_rejection, at most 0.5)
     - 0.123 / 0.122
     - 0.119 / 0.110
     - 0.136 / 0.136
     - 0.113 / 0.121
   * - Worst from 0.1 Hz to 10 MHz (supply_rejection_wide, stretch, at most 10)
     - 71.0 / 88.0
     - 79.3 / 100.8
     - 60.2 / 73.1
     - 101.6 / 96.3

The stretch row of 10 %/V up to 10 MHz is not met. A filter between the
mirror's reference unit and the output gates was studied and not kept, and
even an ideal one leaves about 14 %/V at 10 MHz through the gates of the
output cascodes (design notes).

.. list-table:: Each output as a load sees it, held at 0.9 V, 10 uA range / 40 uA range
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Capacitance to VSS (fF)
     - 165 to 166 / 207 to 210
     - 170 to 171 / 212 to 215
     - 159 to 160 / 202 to 205
   * - Output impedance at 1 kHz (MOhm)
     - 209 / 52.9
     - 188 / 46.9
     - 202 / 53.6
   * - Output impedance at 1 MHz (kOhm)
     - 961 to 966 / 759 to 769
     - 931 to 936 / 741 to 750
     - 997 to 1002 / 777 to 787
   * - Output 1's change per volt on output 0, 1 kHz (%/V)
     - 6.7e-5 / 1.9e-4
     - 5.9e-5 / 1.7e-4
     - 7.2e-5 / 2.3e-4
   * - Output 1's change per volt on output 0, 1 MHz (%/V)
     - 0.039 / 0.73
     - 0.039 / 0.67
     - 0.048 / 0.83

.. list-table:: Output current noise, worst output, 10 uA range / 40 uA range
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Density at 1 Hz (pA/rtHz)
     - 372 / 1433
     - 426 / 1636
     - 320 / 1237
   * - Density at 1 kHz (pA/rtHz)
     - 15.0 / 55.3
     - 17.1 / 63.2
     - 13.0 / 48.2
   * - Density at 1 MHz (pA/rtHz)
     - 2.54 / 8.75
     - 2.60 / 9.19
     - 2.57 / 8.61
   * - rms from 0.1 Hz to 10 Hz, of the output
     - 0.0080 / 0.0077 %
     - 0.0084 / 0.0081 %
     - 0.0075 / 0.0073 %
   * - rms from 1 Hz to 1 MHz, of the output (output_noise, at most 0.05 %)
     - 0.0346 / 0.0310 %
     - 0.0332 / 0.0300 %
     - 0.0373 / 0.0331 %

The noise is mostly flicker noise up to about 100 kHz. In ngspice's
noise summary of the noise testbench at tt (commit d635ee0), the mirror array
gives about 38 % of the noise power at 1 kHz and 68 % at 1 MHz, the V-to-I
stage 30 % and 12 %, the trim DAC 23 % and 9 %, and the OTA about 10 %. The
outputs share the noise of everything ahead of the mirror, so the four
outputs' noise is largely correlated.

.. figure:: rejection.png

   Supply rejection of the worst output with every output held at 0.9 V,
   both ranges, at the three sign-off corners (CI run of commit cfb2726).

.. figure:: noise.png

   Noise density of output 0 with every output held at 0.9 V, both ranges, at
   the three sign-off corners (CI run of commit cfb2726).

Using the model
---------------

model/bias_distributor.va is a Verilog-A model of the block with the same
pins. `make model` compiles it with OpenVAF into
build/model/bias_distributor.osdi. The trim word, RANGE and PD are read as
logic levels against VDD/2. While PD is 0, each output sinks

    I = [I16 s (1 + tc1 dT + tc2 dT^2) (53 + code) / 69 x (1 or 4) + (V_out - 0.9 V) / R_out] f(V_out / v_knee)

and the block draws its own supply current

    I_VDD = (idd_lo or idd_hi) s (1 + tc1 dT + tc2 dT^2)

from VDD, with dT the temperature less tnom_c. The supply current does not
include the outputs, which your loads draw from their own supply. While PD
is 1, the outputs sink nothing and the block draws idd_pd.

The factor s follows VREF as the V-to-I stage does. The loop forces VREF
across R_SET over its diode, so I_R = (VREF - V_GS) / R_SET, and the diode's
V_GS rises with I_R through its small-signal resistance r_diode. Solved for
I_R, this gives

    s = I_R / I_R0, with I_R = (VREF - v_gs + r_diode I_R0) / (r_set + r_diode) and I_R0 = (vref_nom - v_gs) / r_set

so s is 1 at VREF = vref_nom. v_gs is the diode's V_GS referred to VREF, so
it also holds the OTA's offset. The supply current scales with s as well,
because most of it flows in copies of I_R.

The fold-back f(x) = tanh(x^n)^(1/n), with n = knee_order, is a smooth
minimum of 1 and x. Well above v_knee each output is the current source with
its output resistance, and well below it the output is a conductance of
I / v_knee, as the output mirror is once it leaves saturation. The model
holds no events, so it serves DC, AC and transient analyses alike. Note that
it has no start-up time and draws its currents at any VDD, so it does not
show the start-up described above.

The model bench takes every parameter from runs of the blocks alone at the
same corner, never from a compared point:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt value
     - Block run
   * - i16_27
     - output at code 16, 10 uA range, 27 C, VREF of vref_nom, 0.9 V
     - 9.970 uA
     - V-to-I stage, DAC into a diode sized like a mirror half, array fed with
       that current
   * - tc1, tc2
     - temperature terms of I_R
     - 5.196e-5 /K, -1.542e-6 /K^2
     - V-to-I stage at -40, 27 and 125 C
   * - range_ratio
     - 40 uA range over 10 uA range
     - 3.9945
     - array
   * - r_out_lo, r_out_hi
     - output resistance in each range
     - 214.9 MOhm, 48.0 MOhm
     - array with its outputs at 0.55 V and VDD - 0.2 V
   * - vref_nom
     - VREF of the block runs
     - 1.2 V
     -
   * - r_set, v_gs
     - R_SET and the diode's V_GS referred to VREF
     - 43.28 kOhm, 0.7687 V
     - V-to-I stage, from VR, I_R and the diode node
   * - r_diode
     - small-signal resistance of the diode
     - 11.85 kOhm
     - V-to-I stage at VREF of 1.15 and 1.25 V
   * - idd_lo, idd_hi
     - own supply current in each range
     - 35.26 uA, 37.14 uA
     - analog blocks on ideal enables, and the control logic alone
   * - idd_pd
     - own supply current in power-down
     - 0.72 nA
     - the same runs with every control in its safe state
   * - v_knee_lo, v_knee_hi, knee_order
     - compliance knee in each range and the sharpness of the fold
     - 0.1181 V, 0.1182 V, 1.23
     - array with its outputs ramped from 0.9 V down to 0.1 V

The tt values are those of the model bench run at tt on commit 051f824
(`signoff sim signoff/bias_distributor.toml model --corner tt`). The fold
fits that ramp within 0.21 % from 0.1 V to 0.55 V. The knee sits far below
the 0.55 V floor of the output window because the output mirror runs in
weak inversion at 27 C, and at 0.3 V the array still sinks 99.6 % of its
current at 0.9 V. The model's knee is that of 27 C and 1.8 V, so take the
limits of the output window from the operating conditions, not from the
model.

Against the transistors, at 27 C and 1.8 V, the model agrees to 0.021 %
over all 32 codes in both ranges (model_agreement in the table). At -40 and
125 C it agrees to 0.023 % or better at code 16 (model_temp), and with every
output held at 0.55 V or at VDD - 0.2 V to 0.009 % or better
(model_compliance). These three figures are those of the CI run of commit
cfb2726. The pin terms are compared at tt, code 16, 27 C and 1.8 V in
the run of commit 051f824:

.. list-table::
   :header-rows: 1

   * - Comparison
     - Transistors, 10 uA range
     - Transistors, 40 uA range
     - Model error
     - Row and limit
   * - Own supply current, with ADC loads
     - 35.26 uA
     - 37.15 uA
     - 0.0024 %
     - model_supply, 5 %
   * - Own supply current in power-down
     - 0.72 nA
     - 0.72 nA
     - 0.67 pA
     - model_pd_supply, 100 pA
   * - Output with every output held at 0.3 V
     - 9.933 uA
     - 39.69 uA
     - 0.035 %
     - model_knee, 5 %
   * - Output at VREF of 1.1 V, with ADC loads
     - 8.175 uA
     - 32.66 uA
     - 0.24 %
     - model_vref, 5 %
   * - Output at VREF of 1.3 V, with ADC loads
     - 11.80 uA
     - 47.14 uA
     - 0.16 %
     - model_vref, 5 %

The model error is the worst output of both ranges, except in power-down,
where it is the difference of the supply currents. A step of 0.1 V on VREF
moves every output by about 18 %, so hold VREF as closely as the output
accuracy you need.

Supply coupling, capacitance and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model also carries what a user's AC and noise analyses need. Each output
current is multiplied by 1 + c, where the supply coupling c is

    c = psr_dc (V_DD - vdd_nom) + psr_ac H(s) (V_DD - vdd_nom), with H(s) = (s / w) / (1 + s / (q_psr w) + (s / w)^2) and w = 2 pi f_psr

so the coupling rises as psr_ac f / f_psr below f_psr and falls above it.
Each output has its own capacitance c_out to VSS. The output noise has a part
shared by the four outputs (flicker noise of noise_1hz at 1 Hz falling as
1/f^noise_exp in power, and white noise noise_gate, both rolled off above
f_noise) and a white part noise_own of each output. Every one of these
parameters has a value for each range (suffix _lo or _hi), and they all
default to zero, which leaves the DC model as it was.

The testbench small_signal takes them at tt from the transistors' supply
rejection with held outputs and their noise, at frequencies that are not
compared: the DC term from 10 Hz, the band-pass from 100 kHz, 3.16 MHz and
10 MHz, the flicker noise from 1 and 10 Hz and the rest of the noise from
100 kHz, 3.16 MHz and 10 MHz. It then runs the model through the same decks
and compares both at 1 kHz and 1 MHz. In the CI run of commit cfb2726 the
model is within 0.34 dB of the transistors on the supply rejection
(model_rejection, at most 2 dB) and within 1.03 dB on the noise density
(model_noise, at most 2 dB), worst output and range.

.. list-table:: Small-signal parameters at tt (CI run of commit cfb2726)
   :header-rows: 1

   * - Parameter
     - 10 uA range
     - 40 uA range
   * - psr_dc
     - -2.00e-4 /V
     - -1.35e-4 /V
   * - psr_ac
     - -2.48
     - -2.58
   * - f_psr
     - 2.05 MHz
     - 2.13 MHz
   * - q_psr
     - 0.276
     - 0.340
   * - noise_1hz
     - 372 pA/rtHz
     - 1433 pA/rtHz
   * - noise_exp
     - 0.952
     - 0.961
   * - noise_gate
     - 2.97 pA/rtHz
     - 11.8 pA/rtHz
   * - f_noise
     - 913 kHz
     - 1.18 MHz
   * - noise_own
     - 1.84 pA/rtHz
     - 3.59 pA/rtHz
   * - c_out
     - 165 fF
     - 208 fF

The noise parameters hold at trim code 16 and do not scale with the code, and
the supply coupling acts on the output currents only, not on the block's own
supply current. How the noise divides between the shared and the own part is
not measured, because the testbenches read each output's noise alone.

Example deck
~~~~~~~~~~~~

doc/example_model.sp puts the compiled model into a small circuit of your
own: a 1.8 V supply, the 1.2 V reference through 10 kOhm, the logic pins at
code 16, and four ADC bias-mirror loads (diode-connected pfet_01v8_lvt of W/L
40/1 from the kit's tt models, read through $PDK_ROOT). Run it from the
project's root with `make example`, which compiles the model first. It
prints the four output currents and the block's own supply current in three
states:

.. list-table::
   :header-rows: 1

   * - State
     - Each output
     - Own supply current
   * - 40 uA range
     - 39.83 uA
     - 37.14 uA
   * - 10 uA range
     - 9.971 uA
     - 35.26 uA
   * - Power-down
     - 0
     - 0.72 nA

The deck carries the tt parameters of the run of commit 051f824. For another
process corner, copy the parameter lines that the model bench printed in
that corner's run (command.log of the model bench).

Model records
-------------

The trim table and the drift curves below come from the model, not from the
transistors. `make model-records RUN='...'` runs the compiled model in
ngspice with the parameters that the model bench took at each sign-off corner,
over every trim code in both ranges and from -40 to 125 C in steps of 1 C,
with the outputs held at 0.9 V. The records here use the parameters of the
CI run of commit cfb2726. The drift of each corner is that of its own
trimmed code, the code that the trim testbench picked at 27 C.

.. include:: model_records.rst

.. figure:: model_drift.png

   Change of the trimmed output current with temperature at each sign-off
   corner's process, from the model (CI run of commit cfb2726). Both
   ranges follow the same curve, because the model's temperature terms are
   those of I_R.

Plots
-----

The plots are drawn by scripts/datasheet_plots.py from the bench outputs of
the CI run of commit cfb2726, the same run as the table, with every
analog block extracted.

.. figure:: trim_code.png

   Output current against trim code at tt, 27 C and 1.8 V, both ranges, from
   the trim testbench (transistors) and the model bench (model).

.. figure:: drift.png

   Change of the trimmed 40 uA output with temperature at each sign-off
   corner's process and supply, trimmed at 27 C, from the three temperatures
   of the drift testbench (transistors, not the model).

.. figure:: compliance.png

   Output current against output voltage at ss_cold, over the output window.

.. figure:: startup.png

   Supply ramp, PD assertion and PD release at tt, both ranges.

.. figure:: loop.png

   Loop gain and phase of the V-to-I loop at tt, broken at VGP.

.. figure:: mirror_array.png

   Drawn output mirror array (275 um by 67 um).

.. figure:: trim_dac.png

   Drawn trim DAC (50 um by 49 um): 84 unit stacks, each bit common-centroid
   about bit 0 in the centre, inside a ring of dummy units, with the steering
   switches, the dump diode and the clamp below.

.. figure:: vi_stage.png

   Drawn V-to-I stage (139 um by 65 um): the 69 pass units inside a ring of
   dummy units, R_SET's three segments between two dummy segments with the
   diode at their end (bottom), the Miller capacitor (left) and the start-up
   detector and clamps in their own n-well (right).
