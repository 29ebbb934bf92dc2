Rows on the extraction
======================

CI runs the rows of ``signoff/rictanktrim.toml`` on the schematics of the drawn blocks, with their wiring
estimated as 90 fF a side (``spice/tank_wiring_schematic.spice``). ``make extracted-rows`` runs the same rows
on the extraction (``extracted/rictanktrim.toml``): signoff's extraction of the core, tail DAC, varactor and
band bank, with the fingers of each transistor joined into the schematic's multi-finger device by
``layout/merge_fingers.py`` (``make extracted``), and 30 fF a side for the wiring between the blocks
(``spice/tank_wiring_extracted.spice``). Its runs take 1.5 to 2 times the CPU of the schematic's (a band run
about 30 min against 19 to 24 in CI, a decision run 23 to 29 against 11 to 13), so the whole of it does not
fit CI's time.

The whole of ``make extracted-rows`` has not been run yet. The figures below come from single benches of this
revision run with ``signoff sim`` on that configuration's netlists (the extracted blocks and the 30 fF
estimate); the trim bench and the points not listed were not run on the extraction.

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - loopgain, startup_loop_gain (unsh., PGS)
     - at least 1.1
     - 1.133, 1.411
     - 1.217, 1.503
     - 1.087 (unmet), 1.365
   * - loopgain, small-signal frequency at band 31 and VTUNE 1.0 V (unsh., PGS)
     - reported
     - 2.2376, 2.2338 GHz
     - 2.1923, 2.1887 GHz
     - 2.2866, 2.2825 GHz
   * - dac_loop, dac_loop_stability (codes 0 and 31)
     - at least 45 deg
     - 61.7, 62.4
     - 60.1, 60.1
     - 49.2, 61.3
   * - bias_startup
     - at most 1000 ns
     - 258.5 ns
     - 582.5 ns
     - 134.5 ns
   * - startup, unsh.
     - at most 200 ns
     - not run
     - not run
     - 181.7 ns (final swing 90.6 mV)
   * - band, unsh.: bottom, top, largest step, smallest tuning
     - 2.30 GHz, 2.60 GHz, 1.2%, 2%
     - 2.246 GHz, 2.777 GHz, 1.265% (unmet), 3.165%
     - 2.206 GHz, 2.762 GHz, 1.322% (unmet), 2.941%
     - not finished
   * - decision, decision_settling (PGS)
     - at most 0.5 mV
     - 1.82 mV (unmet)
     - 1.50 mV (unmet)
     - 0.27 mV

The band runs at fast_hot and those with the shielded coil were stopped unfinished, to leave the machine to a
CI run. The band sits higher on this extraction than on the schematics with 90 fF: with the unshielded coil
the bottom is 2.246 GHz against 2.209 GHz at typ and 2.206 GHz against 2.166 GHz at slow_cold. The 90 fF
estimate was set against Magic's own extraction, where every finger of the core's RF pairs is simulated as a device of its own, with more gate capacitance than
the kit's model of one 10-finger device. The small-signal frequency at band 31 and VTUNE 1.0 V at fast_hot
(2.287 GHz unshielded) is within 0.6% of the 2.30 GHz limit on the band bottom, and the oscillation comes out
about 0.6% above the small-signal figure at slow_cold, so the band bottom at fast_hot has no margin on this
extraction. This is listed as pending.

The band figures on the extraction above come from the earlier band deck, which read every code 6.5 ns after
its step and so read the largest step before the bank's switch nodes had settled (on the schematic at
slow_cold with the unshielded coil that deck gave 1.236% where the present one gives 0.985%, see the design
failures). They have not been run again with the present deck.
