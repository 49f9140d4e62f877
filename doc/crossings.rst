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
branch and the control logic, and trim for the DAC. The trim rows are held at
27 C and 1.8 V, so the trim testbench runs only at the four crossings that move
the process or the passives (ss_cold_rhigh, ff_hot_rlow, sf_cold and fs_cold).
The mismatch, quiescent, drift and range-settling testbenches are not run at
the crossings.

Every run simulates the schematics of the blocks with their estimated wire
loads, and the mirror array from its drawn layout, extracted with resistance
and capacitance. signoff reports such a figure as "on the schematic", because
the other blocks are schematic.

Running the crossings
---------------------

Build the netlists and the layout, then run every crossing::

    make crossings

The target runs two simulations at a time with ``signoff sim``, goes on after
a missed row or a failed run, prints every row line and collects them in
build/crossings/rows.txt. It exits non-zero when any row is missed. The logs
of each run stay in build/crossings/BENCH.CORNER/. A whole run takes about
45 minutes on two cores, of which the four trim runs take about half.

To refill the results table of this page from the last run, use::

    make crossings-table

Results
-------

Every figure below comes from the schematic with the extracted mirror array.
The untrimmed function error is held only to the trim's reach at the
crossings, because the typical corner alone holds the untrimmed accuracy.

.. results table begin

The table below is typed out by scripts/crossings_table.py from the rows of ``make crossings``
on commit 7843b1f. A figure in bold is missed, and a dash marks a crossing where the row is not run.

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
     - 8.793
     - 8.643
     - 13.89
     - 14.11
     - 18.32
     - 5.992
     - met
   * - trim
     - trim_lo
     - at most 2 %
     - –
     - –
     - 0.266
     - 0.901
     - 0.2452
     - 0.89
     - met
   * - trim
     - trim_hi
     - at most 2 %
     - –
     - –
     - 0.1163
     - 0.7668
     - 0.3812
     - 0.7532
     - met
   * - trim
     - trim_span_down
     - at least 20 %
     - –
     - –
     - 23.17
     - 23.16
     - 23.16
     - 23.16
     - met
   * - trim
     - trim_span_up
     - at least 20 %
     - –
     - –
     - 21.7
     - 21.69
     - 21.69
     - 21.69
     - met
   * - compliance
     - compliance
     - at most 1 %
     - 0.06578
     - 0.05423
     - 0.05513
     - 0.06124
     - 0.04528
     - 0.07058
     - met
   * - supply
     - supply
     - at most 0.5 %
     - 0.02177
     - 0.009917
     - 0.01782
     - 0.01057
     - 0.02766
     - 0.01848
     - met
   * - loop
     - phase_margin_lo
     - at least 55 deg
     - 69.77
     - 75.14
     - 73.88
     - 71.86
     - 70.99
     - 69.83
     - met
   * - loop
     - phase_margin_hi
     - at least 55 deg
     - 69.52
     - 75.04
     - 73.68
     - 71.71
     - 70.7
     - 69.62
     - met
   * - startup
     - startup_ramp
     - at most 20 us
     - 0.3994
     - 1.052
     - 2.703
     - 0.3535
     - 1.782
     - 1.678
     - met
   * - startup
     - startup_pd
     - at most 20 us
     - 2.853
     - 5.705
     - 6.092
     - 3.461
     - 4.379
     - 4.346
     - met
   * - startup
     - pd_outputs_off
     - at most 0.1 uA
     - 0.001229
     - 0.002431
     - 0.001236
     - 0.002469
     - 0.001123
     - 0.001264
     - met
   * - startup
     - range_reached
     - at most 1 %
     - 0.1672
     - 0.1533
     - 0.1788
     - 0.1466
     - 0.2276
     - 0.1961
     - met
   * - startup
     - pd_supply_off
     - at most 0.5 uA
     - 0.01839
     - 0.018
     - 0.01954
     - 0.01748
     - 0.01806
     - 0.01858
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
