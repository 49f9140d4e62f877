Crossings of the operating ranges
=================================

The distributor is signed off at three corners: tt, ss_cold (ss, 1.62 V,
-40 C, low resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, high
resistors and capacitors). Those corners pair the slow devices with the low
passives and the fast devices with the high ones, and each puts the supply and
temperature at one end of their ranges. The crossings below move one axis of a
signed corner to the other end of its range, so that a block which only works
because two extremes cancel is found. Two more corners use the kit's skewed
process models, because the whole DC path has NMOS and PMOS devices in series.

The shortest testbench of each block is run once at every crossing, with the
same rows and limits as the sign-off configuration. The crossings live in
crossings/crossings.toml, outside signoff/, so CI never runs them.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Reason
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - low
     - ss_cold at the top of the supply, the most drain voltage on cold slow devices
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 125 C
     - high
     - ff_hot at the bottom of the supply, the least headroom on hot fast devices
   * - ss_cold_rhigh
     - ss
     - 1.62 V
     - -40 C
     - high
     - ss_cold with high passives, the least current and the slowest loop
   * - ff_hot_rlow
     - ff
     - 1.98 V
     - 125 C
     - low
     - ff_hot with low passives, the most current through fast hot devices
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - low
     - fast NMOS against slow PMOS at the headroom corner
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - low
     - slow NMOS against fast PMOS at the headroom corner

Note that the kit's sf models give a fast NMOS and a slow PMOS, and fs the
opposite. The kit moves resistors and capacitors together, both low or both
high.

Testbenches
-----------

Each block is covered by its shortest testbench: function for the whole DC
path, compliance for the mirror array and the cascodes, supply for the supply
rejection, loop for the OTA and the V-to-I stage, startup for the start-up
branch and the control logic, and trim for the DAC. Every DC testbench runs at
the crossings too, so that no DC operating point is left untried: mismatch
(its nominal draw, for the offset rows), drift and model. The trim and model
rows are held at 27 C and 1.8 V, so those two testbenches run only at the four
crossings that move the process or the passives (ss_cold_rhigh, ff_hot_rlow,
sf_cold and fs_cold). The quiescent and range-settling testbenches are not run
at the crossings.

Every run simulates every analog block from its extracted layout, the mirror
array with the resistance and capacitance of its wiring and the other blocks
with its capacitance, and the control logic from its routed netlist. signoff
still reports such a figure as "on the schematic", because the logic's kit
cells are simulated from the kit's SPICE.

Running the crossings
---------------------

Build the netlists and the layout, then run every crossing::

    make crossings

The target runs two simulations at a time with ``signoff sim`` (set
CROSSING_JOBS for more), goes on after a missed row or a failed run, prints
every row line and collects them in build/crossings/rows.txt. It exits
non-zero when any row is missed or when any run's log shows a DC operating
point that fell back to ngspice's transient operating point. The logs of each
run stay in build/crossings/BENCH.CORNER/. The 50 runs on commit d8841cd
took 12 minutes 47 seconds with seven at a time on 8 cores, and 71
CPU-minutes.

To refill the results table of this page from the last run, use::

    make crossings-table

Results
-------

Every figure below comes from the extracted layouts of the analog blocks.
The untrimmed function error is held only to the trim's reach at the
crossings, because the typical corner alone holds the untrimmed accuracy.

On commit d8841cd all 98 rows were met and no DC point of any run fell back
to a transient operating point. Against the previous run on the schematics
(commit 7843b1f), no figure moved by more than a tenth of its margin except
the phase margins, which fell by up to 1.7 deg (ff_hot_rlow and fs_cold), an
eighth of their margin, with the wiring capacitance of VGP.

The table is from the run on commit 0dbdbb7, after the range switch's supply
switch became eight fingers and the model bench gained its pin terms. 97 of
the 98 rows are met. The drift testbench at sf_cold gave no figure: its point
at -40 C in the 40 uA range (code 5) fell back to ngspice's transient
operating point even from its own start-up, and the testbench refuses such a
point. The same point converged on commit d8841cd. Run by hand on the
testbench's own retry deck, a 20 us start-up, a 50 ns start-up step, an
iteration limit of 5000 and a 1 TOhm shunt on every node each still fell back.
The fallback point itself reads VR at 1.19998 V and 39.757 uA on every
output. signoff/pending lists the case.

.. results table begin

The table below is typed out by scripts/crossings_table.py from the rows of ``make crossings``
on commit 0dbdbb7. A figure in bold is missed, and a dash marks a crossing where the row is not run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rhigh
     - ff_hot_rlow
     - sf_cold
     - fs_cold
     - Result
   * - function
     - function_corners
     - at most 30 %
     - 8.797
     - 8.573
     - 13.8
     - 14.12
     - 18.33
     - 5.98
     - met
   * - trim
     - trim_lo
     - at most 2 %
     - –
     - –
     - 0.269
     - 0.899
     - 0.2373
     - 0.6736
     - met
   * - trim
     - trim_hi
     - at most 2 %
     - –
     - –
     - 0.202
     - 0.834
     - 0.2993
     - 0.7332
     - met
   * - trim
     - trim_span_down
     - at least 20 %
     - –
     - –
     - 23.18
     - 23.18
     - 23.18
     - 23.18
     - met
   * - trim
     - trim_span_up
     - at least 20 %
     - –
     - –
     - 21.73
     - 21.73
     - 21.72
     - 21.73
     - met
   * - mismatch
     - offset_lo
     - at most 0.2 %
     - 0.002751
     - 0.001764
     - 0.002423
     - 0.001974
     - 0.002895
     - 0.002715
     - met
   * - mismatch
     - offset_hi
     - at most 0.2 %
     - 3.637e-05
     - 2.335e-05
     - 3.222e-05
     - 2.609e-05
     - 3.907e-05
     - 3.603e-05
     - met
   * - drift
     - drift
     - at most 4 %
     - 1.126
     - 1.161
     - 1.512
     - 1.672
     - not measured
     - 1.047
     - missed at sf_cold
   * - model
     - model_agreement
     - at most 1 %
     - –
     - –
     - 0.01365
     - 0.01743
     - 0.02082
     - 0.01491
     - met
   * - compliance
     - compliance
     - at most 1 %
     - 0.06291
     - 0.04875
     - 0.05471
     - 0.05536
     - 0.0482
     - 0.04892
     - met
   * - supply
     - supply
     - at most 0.5 %
     - 0.01065
     - 0.009917
     - 0.01066
     - 0.01057
     - 0.01279
     - 0.006317
     - met
   * - loop
     - phase_margin_lo
     - at least 55 deg
     - 68.52
     - 73.63
     - 72.61
     - 70.13
     - 69.77
     - 68.12
     - met
   * - loop
     - phase_margin_hi
     - at least 55 deg
     - 68.25
     - 73.49
     - 72.39
     - 69.97
     - 69.48
     - 67.87
     - met
   * - startup
     - startup_ramp
     - at most 20 us
     - 0.4134
     - 1.032
     - 2.954
     - 0.3744
     - 1.941
     - 1.677
     - met
   * - startup
     - startup_pd
     - at most 20 us
     - 2.867
     - 5.94
     - 6.339
     - 3.538
     - 4.561
     - 4.436
     - met
   * - startup
     - pd_outputs_off
     - at most 0.1 uA
     - 0.00123
     - 0.002431
     - 0.001237
     - 0.002469
     - 0.001124
     - 0.001264
     - met
   * - startup
     - range_reached
     - at most 1 %
     - 0.0784
     - 0.08203
     - 0.07475
     - 0.08036
     - 0.09173
     - 0.08025
     - met
   * - startup
     - pd_supply_off
     - at most 0.5 uA
     - 0.01914
     - 0.04449
     - 0.02013
     - 0.05805
     - 0.01859
     - 0.01912
     - met

.. results table end

Pass stack at the skewed corners
--------------------------------

The first run of the crossings, on commit 1bf29a8, missed function_corners at
fs_cold with an untrimmed error of 37.33 %. The loop held VR at 1.2 V and every
PMOS kept about 90 mV of saturation margin, but each DAC unit carried 0.199 uA
while a unit of the pass stack carried 0.174 uA. The kit scales a corner's
threshold shift with the drawn width of an instance, so the 69-finger pass
device (103.5 um) got a smaller shift than the single 1.5 um DAC units, and in
weak inversion that difference moved the copy by 14 %. At sf the error had the
opposite sign and hid most of the low resistors (5.29 %). The trim still
reached fs at 27 C, but only with code 0, the end of its range. The pass stack
is now built from 69 unit instances in the same way as the DAC units (commit
ab6a6b7), and the fs_cold case is kept as a row of the crossings.

.. list-table::
   :header-rows: 1

   * - Testbench and corner
     - Figure
     - Before
     - After
   * - function, fs_cold
     - function_corners
     - 37.33 %
     - 20.37 %
   * - function, sf_cold
     - function_corners
     - 5.287 %
     - 20.37 %
   * - trim, fs_cold
     - untrimmed error at 27 C and picked code
     - 30.08 %, code 0
     - 16.95 %, code 6
   * - function, tt
     - function_tt
     - 0.4419 %
     - 0.4426 %
   * - trim, tt
     - trim_lo and trim_hi
     - 0.3022 % and 0.442 %
     - 0.3029 % and 0.4425 %
   * - loop, tt
     - phase_margin_lo and phase_margin_hi
     - 70.76 and 70.54 deg
     - 70.74 and 70.51 deg
   * - function, ss_cold
     - function_corners
     - 16.58 %
     - 20.83 %
   * - function, ff_hot
     - function_corners
     - 15.92 %
     - 17.94 %
   * - trim, tt
     - run time on one core
     - 5.0 min
     - 11.8 min

The ss_cold and ff_hot figures return to the values that the sign-off run had
before the DAC was split into unit instances. The crossing figures come from
the two runs of ``make crossings``, and the tt, ss_cold and ff_hot figures from
single ``signoff sim`` runs of the sign-off configuration, all on the
schematic with the extracted mirror array.

The trim testbench now takes more than twice as long, because the DC operating
point of every trim code needs true gmin stepping after dynamic gmin stepping
fails. The trim figures are unchanged, and the longer run stays well inside
the time that signoff allows a run.
