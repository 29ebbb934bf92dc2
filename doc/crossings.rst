Crossings
=========

The corners that CI runs pair slow transistors with low supply and cold, and fast transistors with high supply
and heat. The specification's supply range (1.08 to 1.32 V) and temperature range (-20 to 85 C), and the
PDK's separate resistor and capacitor corners, also allow crossings of these. Each block's shortest bench is
run once at the crossings, outside CI, and held to the limit of its own row.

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
   * - typ_hot_low
     - tt
     - 1.08 V
     - 85 C
     - typical

slow_cold and fast_hot are the CI corners and are kept for reference. The HBT corner follows the resistors at
the first three corners and is typical at the last two. It has no effect, because the macro contains no HBT.

Running
-------

``make crossings`` runs ``signoff run`` on ``crossings/crossings.toml`` and leaves the report, and each run's
deck and log, in ``build/signoff/crossings``. The configuration is kept outside ``signoff/`` so that CI does
not run it. ``make crossings JOBS=2`` limits the number of simulations run at once. The last line printed is
the verdict, and make exits non-zero when a row misses.

The long benches (band, trim, bias_startup and dac_loop) are not run at the crossings, and neither is a
mismatch draw. The start-up bench runs at typ_hot_low alone, with the unshielded coil.

Results
-------

The drawn blocks (vco_core, tail_dac, varactor and band_bank) are simulated on their extraction, which is
capacitance only. The detector, comparator and CML buffer are simulated from the schematic. The loop-gain
bench contains the whole tank side with the coil model, with the drawn blocks extracted and the rest from the
schematic. unsh. is the unshielded coil (pgs 0) and PGS the patterned ground shield coil (pgs 1).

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
   * - startup_loop_gain (loopgain.loop_gain), unsh.
     - extracted tank side
     - at least 1.1
     - 1.201
     - 1.032
     - 1.076
     - 1.196
     - 1.074
     - missed at fast_hot_low, fast_hot and fast_mos_slow_rc
   * - startup_loop_gain (loopgain.loop_gain), PGS
     - extracted tank side
     - at least 1.1
     - 1.476
     - 1.286
     - 1.343
     - 1.497
     - 1.320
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
     - 1.913
     - 1.505
     - 1.548
     - 1.757
     - 1.694
     - met
   * - tail_ratio (tail_unit.tail_error_pct), code 0
     - extracted
     - -5 to 5%
     - -0.82
     - 2.96
     - 3.64
     - 0.01
     - 1.16
     - met
   * - tail_ratio (tail_unit.tail_error_pct), code 31
     - extracted
     - -5 to 5%
     - -0.82
     - 0.89
     - 1.57
     - -0.01
     - 0.91
     - met
   * - varactor_tune (varactor_tune.tune_bottom_pct)
     - extracted
     - at least 2%
     - 2.83
     - 2.88
     - 2.88
     - 2.74
     - 3.00
     - met
   * - band_bank_q (band_bank_lsb.q_on)
     - extracted
     - at least 40
     - 52.5
     - 59.4
     - 73.5
     - 72.4
     - 61.9
     - met

Every bench ran and gave its figures at every crossing, so no block stopped working. The verdict of the run
was ``SIGNOFF FAIL crossings (not signed off)``, with 8 of the 9 rows met.

The comparator limits come from the trim budget, which allows the comparator 0.5 mV of offset at one sigma,
and from the sequencer, which samples ABOVE half a 40 MHz period after the deciding edge. The buffer limit is
the divider's input swing of 300 mV peak differential into 20 fF per side, and the trip window is that of the
trim budget. The other limits are those of the block configurations and of the loop-gain row.

Missed row
----------

The code-0 loop gain with the unshielded coil, at band code 31 and VTUNE 1.0 V, falls below 1.1 at three
crossings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain
     - Short of 1.1
     - Tank resistance
     - Frequency
   * - fast_hot_low
     - 1.032
     - 0.068 (6.2%)
     - 679 ohm
     - 2.246 GHz
   * - fast_hot
     - 1.076
     - 0.024 (2.2%)
     - 685 ohm
     - 2.250 GHz
   * - fast_mos_slow_rc
     - 1.074
     - 0.026 (2.3%)
     - 638 ohm
     - 2.150 GHz

The fast_hot figure is the same case as the loop-gain row of the CI configuration at that corner. The worst
case is fast transistors and heat at the low supply, where the core's conductance is lowest (core_gm 1.505 mS,
which still meets its own limit of 1.46 mS). At fast_mos_slow_rc the fast transistors meet a lower tank
resistance. The shielded coil meets the row at every crossing, with 1.286 or more. The loop gain stays above 1
at every crossing, and whether start-up within 200 ns holds there is decided by the startup bench, which was
not run at the crossings. The miss is not mended.

Start-up at low supply and heat
-------------------------------

``crossings/startup.toml`` holds the start-up and loop-gain benches at every crossing of the supply and
temperature ends with typical, slow and fast transistors, the resistors and capacitors following the
transistors. With the unshielded coil at band code 31 and VTUNE 1.0 V, tail code 0, three of them fail on
the extraction of commit c15340a (``signoff sim crossings/startup.toml BENCH --corner CORNER --at pgs=0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code-0 loop gain
     - Start-up
   * - slow_low_hot (ss, 1.08 V, 85 C, wcs)
     - 0.972
     - failed, 2.13 mV at 300 ns and decaying, against 0.38 mV of noise before enable
   * - fast_low_hot (ff, 1.08 V, 85 C, bcs)
     - 1.024
     - failed, 48.6 mV at 300 ns and still growing, 18% over the last 25 ns
   * - typ_low_hot (tt, 1.08 V, 85 C)
     - 0.984 (earlier run)
     - failed, 16.3 mV and falling (earlier run, below)

The tail code 0 runs the core on the base current alone, which does not cover the loss of the unshielded
tank at the band bottom hot and at low supply. These cases stand in the pending list.

Start-up at typical transistors, low supply and heat
----------------------------------------------------

At tt, 1.08 V and 85 C with the unshielded coil the tail code 0 leaves the core close to a loop gain of one.
The start-up bench, run once on this revision's extraction (``signoff sim crossings/crossings.toml startup
--corner typ_hot_low --at pgs=0``), ends with a swing of 16.3 mV that is still falling, 32% below the window
before it, at 2.222 GHz. That is not a start, and the bench prints no time, so the row fails there. It is the
same shortfall as the code-0 loop gain at fast_hot and stands in the pending list with it. The corner was not
run through the whole of ``make crossings``.
