Rows on the extraction
======================

CI runs the rows of ``signoff/rictanktrim.toml`` on the schematics of the drawn blocks, with their wiring
estimated as 90 fF a side (``spice/tank_wiring_schematic.spice``). ``make extracted-rows`` runs the same rows
on the extraction (``extracted/rictanktrim.toml``): signoff's extraction of the core, tail DAC, varactor and
band bank, with the fingers of each transistor joined into the schematic's multi-finger device by
``layout/merge_fingers.py`` (``make extracted``), and 30 fF a side for the wiring between the blocks
(``spice/tank_wiring_extracted.spice``). Its runs take 1.5 to 2 times the CPU of the schematic's (a band run
32 to 56 min against 19 to 24 in CI, a decision run 23 to 29 against 11 to 13), so the whole of it does not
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
     - 2.245 GHz, 2.776 GHz, 1.219% (unmet), 3.168%
     - 2.206 GHz, 2.762 GHz, 1.289% (unmet), 2.944%
     - 2.294 GHz, 2.785 GHz, 1.129%, 3.095%
   * - band, PGS: bottom, top, largest step, smallest tuning
     - 2.30 GHz, 2.60 GHz, 1.2%, 2%
     - 2.248 GHz, 2.765 GHz, 1.169%, 3.055%
     - 2.205 GHz, 2.740 GHz, 1.218% (unmet), 2.794%
     - 2.293 GHz, 2.772 GHz, 1.075%, 3.057%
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

The band figures on the extraction come from the present band deck (commit da77967, ``signoff sim
extracted/rictanktrim.toml band``, six runs at once, 32 to 56 min each; the earlier deck gave 1.265 and 1.322%
at typ and slow_cold with the unshielded coil). They are not settled: the steps alternate around every code
whose step turns a bit off, for instance 0.99% from code 1 to 2 and 0.49% from 2 to 3, 1.17% from 3 to 4 and
0.68% from 4 to 5, 1.29% from 7 to 8 and 0.65% from 8 to 9 at slow_cold (unshielded, VTUNE 0.2 V), where
binary weights would make the two steps of each pair about equal (bit 1 less bit 0, then bit 0; bit 2 less
bits 1 and 0, then bit 0). The code read just after a bit turns off is still low, as on the schematic
before the bench waited for the bank: the drawn wiring of each bit's
switch nodes to its drivers at the end of the array adds capacitance behind the 150 kohm bias resistors, so
the waits that settle the schematic are short on the extraction. The largest step on the extraction is
therefore smaller than these figures but not known yet; the waits must be measured on the extraction before
the band_step row can be judged there (pending list, band_step_extracted). The band bottom at fast_hot,
2.294 GHz with the unshielded coil and 2.293 GHz with the shielded one, is 0.3% below its 2.30 GHz limit.
