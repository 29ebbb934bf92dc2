Crossings
=========

The corners that CI runs pair slow transistors with low supply and cold, and fast transistors with high supply
and heat. The specification's supply range (1.08 to 1.32 V) and temperature range (-20 to 85 C), and the
PDK's separate resistor and capacitor corners, also allow crossings of these. Each block's shortest bench is
run once at the crossings, outside CI, and held to the limit of its own row. The start-up, whose margin is
least hot and at low supply, is run at every crossing of the supply and temperature ends.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - slow_mos_fast_rc
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - fast_mos_slow_rc
     - ff
     - 1.2 V
     - 27 C
     - wcs

slow_cold and fast_hot are the CI corners and are kept for reference. The HBT corner follows the resistors at
the first three corners and is typical at the last two. It has no effect, because the macro contains no HBT.

Running
-------

``make crossings`` runs ``signoff run`` on ``crossings/crossings.toml`` and ``crossings/startup.toml`` and
leaves the reports, and each run's deck and log, in ``build/signoff/crossings`` and ``build/signoff/startup``.
The configurations are kept outside ``signoff/`` so that CI does not run them. ``make crossings JOBS=2`` limits the number of simulations run at once. The last line printed is
the verdict, and make exits non-zero when a row misses.

The long benches (band, trim, bias_startup and dac_loop) are not run at the crossings, and neither is a
mismatch draw. ``crossings/startup.toml`` holds the start-up and loop-gain benches at the twelve crossings of
1.08 and 1.32 V with -20 and 85 C and typical, slow and fast transistors, the resistors and capacitors
following the transistors (wcs with ss, bcs with ff).

Results
-------

The drawn blocks (vco_core, tail_dac, varactor and band_bank) are simulated on their extraction, which is
capacitance only. The detector, comparator and CML buffer are simulated from the schematic. The loop-gain
bench contains the whole tank side with the coil model, with the drawn blocks extracted and the rest from the
schematic. unsh. is the unshielded coil (pgs 0) and PGS the patterned ground shield coil (pgs 1). The
tail_ratio rows are for the tail DAC with its 10 uA code step, from ``signoff sim crossings/crossings.toml
tail_unit`` at the five crossings; the other rows were not run again for it.

.. list-table::
   :header-rows: 1
   :widths: 16 12 9 9 9 9 9 9 9

   * - Row (bench figure)
     - Netlist
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot
     - slow_mos_fast_rc
     - fast_mos_slow_rc
     - Status
   * - comparator_offset (comparator.offset_mv)
     - schematic
     - -0.5 to 0.5 mV
     - -0.015
     - -0.013
     - -0.011
     - 0.009
     - 0.016
     - met
   * - comparator_decision (comparator.decide_ns)
     - schematic
     - at most 12.5 ns
     - 5.17
     - 4.37
     - 3.39
     - 4.21
     - 3.44
     - met
   * - trip (trip.trip_mv), unsh.
     - schematic
     - 380 to 420 mV
     - 404.0
     - 411.1
     - 411.6
     - 412.4
     - 406.8
     - met
   * - trip (trip.trip_mv), PGS
     - schematic
     - 380 to 420 mV
     - 404.9
     - 414.2
     - 415.7
     - 413.5
     - 406.7
     - met
   * - startup_loop_gain (loopgain.loop_gain), unsh., lowest of band codes 7, 15, 23 and 31
     - extracted tank side
     - at least 1.1
     - 1.431
     - 1.185
     - 1.233
     - 1.375
     - 1.268
     - met
   * - startup_loop_gain (loopgain.loop_gain), PGS, lowest of band codes 7, 15, 23 and 31
     - extracted tank side
     - at least 1.1
     - 1.766
     - 1.539
     - 1.603
     - 1.792
     - 1.588
     - met
   * - buffer_swing (buffer_swing.swing_mv)
     - schematic
     - at least 300 mV
     - 562.7
     - 484.7
     - 512.0
     - 508.2
     - 578.6
     - met
   * - core_gm (core_gm.neg_g_ms)
     - extracted
     - at least 1.46 mS
     - 1.903
     - 1.494
     - 1.537
     - 1.747
     - 1.682
     - met
   * - tail_ratio (tail_unit.tail_error_pct), code 0, largest of the four base steps
     - extracted
     - -5 to 5%
     - -0.82
     - 2.12
     - 2.81
     - 0.01
     - 1.06
     - met
   * - tail_ratio (tail_unit.tail_error_pct), code 31, largest of the four base steps
     - extracted
     - -5 to 5%
     - -0.82
     - 0.97
     - 1.65
     - -0.01
     - 0.92
     - met
   * - varactor_tune (varactor_tune.tune_bottom_pct)
     - extracted
     - at least 2%
     - 2.82
     - 2.87
     - 2.87
     - 2.73
     - 2.98
     - met
   * - band_bank_q (band_bank_lsb.q_on)
     - extracted
     - at least 40
     - 49.7
     - 56.2
     - 69.5
     - 68.4
     - 58.6
     - met

Every bench ran and gave its figures at every crossing, so no block stopped working. The verdict of
``signoff run crossings/crossings.toml`` on this revision's extraction, run once, was ``SIGNOFF PASS
crossings``, with every row met.

The comparator limits come from the trim budget, which allows the comparator 0.5 mV of offset at one sigma,
and from the sequencer, which samples ABOVE half a 40 MHz period after the deciding edge. The buffer limit is
the divider's input swing of 300 mV peak differential into 20 fF per side, and the trip window is that of the
trim budget. The other limits are those of the block configurations and of the loop-gain row.

Start-up at every crossing
--------------------------

The start-up bench runs at tail code 0 and VTUNE 1.0 V at band code 31, the bottom of the band, with the
unshielded coil, and at band code 7, the bottom of the first base step, with both coils. The loop-gain bench
runs at the bottom of every base step (band codes 7, 15, 23 and 31) with both coils. Every run was made once
with ``signoff run crossings/startup.toml`` on this revision's extraction, whose verdict was ``SIGNOFF PASS
startup``. Times are from enable to 90% of the final swing, started by the circuit's own noise injected across
the tank, and the loop gain is the lowest of the four band codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up, unsh., code 31
     - Start-up, unsh., code 7
     - Start-up, PGS, code 7
     - Loop gain, unsh.
     - Loop gain, PGS
   * - typ_low_cold
     - 75.6 ns
     - 70.0 ns
     - 38.6 ns
     - 1.393
     - 1.771
   * - typ_low_hot
     - 79.0 ns
     - 78.2 ns
     - 31.7 ns
     - 1.160
     - 1.483
   * - typ_high_cold
     - 56.3 ns
     - 59.7 ns
     - 33.1 ns
     - 1.441
     - 1.835
   * - typ_high_hot
     - 61.4 ns
     - 61.4 ns
     - 25.6 ns
     - 1.210
     - 1.556
   * - slow_low_cold
     - 90.3 ns
     - 85.8 ns
     - 49.9 ns
     - 1.431
     - 1.766
   * - slow_low_hot
     - 100.6 ns
     - 90.7 ns
     - 42.3 ns
     - 1.169
     - 1.450
   * - slow_high_cold
     - 72.9 ns
     - 65.0 ns
     - 33.9 ns
     - 1.470
     - 1.822
   * - slow_high_hot
     - 74.8 ns
     - 74.8 ns
     - 28.6 ns
     - 1.219
     - 1.522
   * - fast_low_cold
     - 56.7 ns
     - 55.2 ns
     - 29.4 ns
     - 1.401
     - 1.821
   * - fast_low_hot
     - 55.5 ns
     - 58.5 ns
     - 25.9 ns
     - 1.185
     - 1.539
   * - fast_high_cold
     - 42.9 ns
     - 47.3 ns
     - 22.5 ns
     - 1.451
     - 1.889
   * - fast_high_hot
     - 45.7 ns
     - 52.1 ns
     - 23.0 ns
     - 1.233
     - 1.603

The limits are 200 ns and a loop gain of 1.1. The longest start is 100.6 ns, at ss, 1.08 V and 85 C at band
code 31, and the lowest loop gain is 1.160, at tt, 1.08 V and 85 C at band code 7. With the unshielded coil the
loop gain is lowest at band code 7 at every crossing, because the first step keeps the base at 10 units for
the shielded coil's code-0 swing at 2.60 GHz. Band code 31 grows to a larger swing and band code 7 has
the lower loop gain, and neither starts later at every crossing, so both are run.
