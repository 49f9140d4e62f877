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

Electrical characteristics
--------------------------

The table gives the least, typical and greatest figure over the three
sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, low
resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, high resistors and
capacitors). The typical figure is the tt one. Every figure comes from
ngspice simulations of the blocks' schematics with the mirror array
extracted from its drawn layout (resistance and capacitance), in the
release run of commit c342f57 (`signoff run signoff/bias_distributor.toml
--release`), unless the Source column says otherwise. The trim rows run at 27 C and 1.8 V at each process corner, and
the mismatch rows are the sigma of 30 fixed-seed samples.

.. list-table:: Output current at code 16, before trim, output 0 into its load
   :header-rows: 1

   * - Quantity
     - Least
     - Typical
     - Greatest
     - Unit
   * - 10 uA range
     - 9.150 (ff_hot)
     - 9.972
     - 10.88 (ss_cold)
     - uA
   * - 40 uA range
     - 36.55 (ff_hot)
     - 39.83
     - 43.43 (ss_cold)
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
     - 70.7 (ff_hot)
     - 97.9
     - 100.4 (ss_cold)
     - dB
   * - Unity-gain frequency of the V-to-I loop
     - 1.20 (ff_hot)
     - 1.88
     - 2.80 (ss_cold)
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
     - 0.4202
     - 0.4202
     - 0.4202
     - %
     - schematic, extracted mirror array
   * - function_corners
     - untrimmed output error at code 16, worst of four outputs and both ranges, at every corner; 30% is the trim's reach (code 0 gives 0.768 of code 16)
     - 0.4202
     - 0.4202
     - 8.788
     - %
     - schematic, extracted mirror array
   * - mismatch_lo
     - sigma of (I0 - I3) over the mean of the four outputs, 10 uA range, fixed-seed mismatch
     - 0.2892
     - 0.3351
     - 0.3826
     - %
     - schematic, extracted mirror array
   * - mismatch_hi
     - sigma of (I0 - I3) over the mean of the four outputs, 40 uA range, fixed-seed mismatch
     - 0.1215
     - 0.1408
     - 0.1608
     - %
     - schematic, extracted mirror array
   * - trim_lo
     - trimmed error from 10.0 uA, worst of four outputs
     - 0.159
     - 0.2805
     - 0.457
     - %
     - schematic, extracted mirror array
   * - trim_hi
     - trimmed error from 40.0 uA, worst of four outputs
     - 0.02475
     - 0.42
     - 0.42
     - %
     - schematic, extracted mirror array
   * - trim_span_down
     - 1 - I(code 0) / I(code 16), the smaller of both ranges
     - 23.17
     - 23.17
     - 23.17
     - %
     - schematic, extracted mirror array
   * - trim_span_up
     - I(code 31) / I(code 16) - 1, the smaller of both ranges
     - 21.7
     - 21.7
     - 21.7
     - %
     - schematic, extracted mirror array
   * - compliance
     - (max - min) / I(0.9 V) for outputs from 0.55 V to vdd - 0.2 V, worst output and range
     - 0.04687
     - 
     - 0.04687
     - %
     - schematic, extracted mirror array
   * - supply
     - (max - min) / I(1.8 V) for vdd from 1.62 to 1.98 V, outputs at 0.9 V, worst output and range
     - 0.009917
     - 0.01087
     - 0.02178
     - %
     - schematic, extracted mirror array
   * - phase_margin_lo
     - V-to-I loop phase margin, 10 uA range
     - 69.07
     - 72.54
     - 75.44
     - deg
     - schematic, extracted mirror array
   * - phase_margin_hi
     - V-to-I loop phase margin, 40 uA range
     - 68.82
     - 72.36
     - 75.31
     - deg
     - schematic, extracted mirror array
   * - startup_ramp
     - from the end of a 10 us supply ramp until every output is within 1% of its final value
     - 0.5156
     - 0.8157
     - 2.185
     - us
     - schematic, extracted mirror array
   * - startup_pd
     - from power-down release until every output is within 1% of its final value
     - 3.288
     - 3.951
     - 5.01
     - us
     - schematic, extracted mirror array
   * - quiescent
     - supply current less the delivered outputs, 40 uA range, from a transient
     - 37.15
     - 37.15
     - 37.15
     - uA
     - schematic, extracted mirror array
   * - model_agreement
     - Verilog-A model against transistors on output current, every trim code, both ranges
     - 0.02569
     - 0.03194
     - 0.03467
     - %
     - model against schematic, extracted mirror array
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
     - 10.72
     - 10.72
     - 10.72
     - ns
     - routed logic, OpenROAD flow
   * - flow_hold
     - worst hold slack of the routed logic, slow and fast Liberty, 5% derate
     - 0.1934
     - 0.1934
     - 0.1934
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
     - 1.064
     - 1.064
     - 1.171
     - %
     - schematic, extracted mirror array
   * - range_settle
     - after a range change, until every output is within 1% of its new value
     - 1.426
     - 1.596
     - 1.818
     - us
     - schematic, extracted mirror array
   * - offset_lo
     - largest difference between any two outputs over their mean, 10 uA range, nominal models with the extracted source buses of the drawn array
     - 0.001764
     - 0.002217
     - 0.002752
     - %
     - schematic, extracted mirror array
   * - offset_hi
     - largest difference between any two outputs over their mean, 40 uA range, nominal models with the extracted source buses of the drawn array
     - 2.71e-05
     - 3.492e-05
     - 4.646e-05
     - %
     - schematic, extracted mirror array
   * - pd_outputs_off
     - largest output current while PD is asserted and settled, either range
     - 0.001237
     - 0.00139
     - 0.002468
     - uA
     - schematic, extracted mirror array
   * - range_reached
     - settled 40 uA output after PD release in the 40 uA range against four times the settled 10 uA output, worst output
     - 0.1399
     - 0.1423
     - 0.2021
     - %
     - schematic, extracted mirror array
   * - pd_supply_off
     - supply current while PD is asserted and settled, less the loads, either range
     - 0.01814
     - 0.02261
     - 0.02261
     - uA
     - schematic, extracted mirror array
   * - model_temp
     - Verilog-A model against transistors at -40 and 125 C, code 16, both ranges, with the parameters of the 27 C block runs
     - 0.02083
     - 0.02193
     - 0.02375
     - %
     - model against schematic, extracted mirror array
   * - model_compliance
     - Verilog-A model against transistors with every output held at 0.55 V and at VDD - 0.2 V, code 16, both ranges
     - 0.004686
     - 0.006339
     - 0.007504
     - %
     - model against schematic, extracted mirror array

The trim moves every output together, so the output-to-output mismatch and
offset are the same before and after trim. The offset is the largest
difference between two outputs over their mean at nominal models, so it
shows only the systematic part of the drawn array (source-bus drops and
layout). The mismatch sigma is the random part, and it sets how far apart two
outputs of one chip can be.

The trimmed current moves by 1.17 % at most from -40 C to 125 C (drift
in the table). The diode under R_SET cancels the first-order temperature
coefficient of res_high_po, and the rest is the curvature of the two parts,
so both ends of the range read slightly low.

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
10 us supply ramp, every output is within 1 % of its final value in
2.2 us or less, and after PD release in 5.1 us or less. While PD is 1, each
output sinks less than 0.003 uA and the block draws less than 0.03 uA. When
PD is asserted in the 40 uA range, each output pulls briefly to about 66 uA
before it turns off. At tt the pulse lasts about 1 ns and carries about
12 fC beyond the running current, which moves the 2 pF load of the testbench
by about 6 mV.

Changing RANGE while the block runs settles to 1 % in 2 us or less (range
settling in the table). The mirror gates stay on one node in both ranges, so
the change does not disturb the reference unit.

Using the model
---------------

model/bias_distributor.va is a Verilog-A model of the block with the same
pins. Each output sinks

    I = I16 (1 + tc1 dT + tc2 dT^2) (53 + code) / 69 x (1 or 4) + (V_out - 0.9 V) / R_out

and nothing while PD is 1, with dT the temperature less tnom_c. The trim
word, RANGE and PD are read as logic levels against VDD/2. `make model`
compiles it with OpenVAF into build/model/bias_distributor.osdi. To use it in
your own ngspice deck, load the compiled model and give it the parameters of
your corner, for example those that the model bench took from the block runs
at tt:

.. code-block:: spice

   .control
   pre_osdi build/model/bias_distributor.osdi
   .endc

   .model distributor bias_distributor i16_27=9.970e-6 tnom_c=27
   + tc1=5.196e-5 tc2=-1.542e-6 range_ratio=3.9945
   + r_out_lo=2.149e8 r_out_hi=4.799e7
   NBIAS vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 distributor

The parameters are taken from runs of the blocks alone, never from the
compared points: I16 and its temperature terms from the V-to-I stage at
-40, 27 and 125 C, the code-16 ratio from the DAC into a diode sized like a
mirror half, the unit gain and the range ratio from the extracted array fed
with a reference current, and R_out from a compliance sweep of the array.
Against the transistors, at 27 C and 1.8 V, the model agrees to 0.035 %
over all 32 codes in both ranges (model_agreement in the table). At -40 and
125 C it agrees to 0.024 % or better at code 16 (model_temp), and with every
output held at 0.55 V or at VDD - 0.2 V to 0.008 % or better
(model_compliance).

Model records
-------------

The trim table and the drift curves below come from the model, not from the
transistors. `make model-records RUN='...'` runs the compiled model in
ngspice with the parameters that the model bench took at each sign-off corner,
over every trim code in both ranges and from -40 to 125 C in steps of 1 C,
with the outputs held at 0.9 V. The records here use the parameters of the
release run of commit c342f57. The drift of each corner is that of its own
trimmed code, the code that the trim testbench picked at 27 C.

.. include:: model_records.rst

.. figure:: model_drift.png

   Change of the trimmed output current with temperature at each sign-off
   corner's process, from the model (release run of commit c342f57). Both
   ranges follow the same curve, because the model's temperature terms are
   those of I_R.

Plots
-----

The plots are drawn by scripts/datasheet_plots.py from the bench outputs of
the release run of commit c342f57, the same run as the table, on the
schematics with the extracted mirror array.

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
