Held tail code
==============

The tester procedure trims at 1.20 V and 27 C, stores the code that the sequencer chooses, and drives it
through TAIL_SET with TAIL_SEL high in the product. Bench hold (``bench/hold.py``) does the same on the whole
macro: a trim run at 27 C and 1.2 V, then the stored code held at 85 C and 1.08 V (hot) and at -20 C and
1.32 V (cold), each a fresh ngspice run on the corner's transistors, resistors and capacitors. The held runs
last 300 ns and are read over their last 20 ns; a held run whose swing still moves by more than 0.25% between
its last two 20 ns windows runs again for 2000 ns. The rows held_swing_hot and held_swing_cold of
``signoff/rictanktrim.toml`` run it in CI with the shielded coil at band code 3 and VTUNE 0.6 V.

Running
-------

``make hold-sweep`` runs the bench with both coils at band codes 3, 15 and 31 (VTUNE 0.6 V) at typ, slow_cold
and fast_hot, 18 runs, with ``signoff sim``; the results are in ``build/signoff/hold_sweep/spec/values.csv``
and each run's decks and logs beside them. It is run by hand and not in CI. The limits are those of the
specification's trimmed swing, 360 to 440 mV.

Results
-------

The whole sweep has not been run. The runs below are ``signoff sim`` of the hold bench on the extraction of
the four drawn blocks, with the tail DAC's 10 uA code step (commit b6d896e), before the 2000 ns rerun was
added: each held run lasted 300 ns. unsh. is the unshielded coil and PGS the shielded one. The drift is the
change of the swing from the 20 ns before the read window to the read window. The CI run of commit 466acc2
gave the same figures for the first three rows, which are those of held_swing_hot and held_swing_cold.

.. list-table::
   :header-rows: 1

   * - Corner, coil, band code
     - Trim frequency
     - Code
     - Trimmed
     - Hot, drift
     - Cold, drift
   * - typ, PGS, 3
     - 2.666 GHz
     - 1
     - 392.8 mV
     - 372.0 mV, 0.06%
     - 406.9 mV, -0.10%
   * - slow_cold, PGS, 3
     - 2.651 GHz
     - 1
     - 388.8 mV
     - 368.1 mV, -0.13%
     - 403.9 mV, -0.15%
   * - fast_hot, PGS, 3
     - 2.683 GHz
     - 1
     - 397.7 mV
     - 378.7 mV, 0.07%
     - 411.0 mV, 0.01%
   * - typ, PGS, 15
     - 2.470 GHz
     - 2
     - 393.2 mV
     - 366.7 mV, 0.08%
     - 408.1 mV, -0.48% (not settled)
   * - typ, PGS, 31
     - 2.270 GHz
     - 3
     - 405.3 mV
     - 378.4 mV, 0.10%
     - 436.0 mV, -0.88% (not settled)
   * - typ, unsh., 3
     - 2.674 GHz
     - 9
     - 399.0 mV
     - 377.2 mV, 0.11%
     - 422.5 mV, -1.37% (not settled)
   * - typ, unsh., 15
     - 2.477 GHz
     - 11
     - 410.2 mV
     - 385.5 mV, 0.13%
     - 457.0 mV, -2.47% (not settled)
   * - typ, unsh., 31
     - 2.275 GHz
     - 11
     - 404.3 mV
     - 376.8 mV, 0.14%
     - 478.8 mV, -3.05% (not settled)

Every hot run settled within 0.14% and reads 366.7 to 385.5 mV, inside the limits. The cold runs at 1.32 V
and -20 C with the shielded coil at band codes 15 and 31, and with the unshielded coil, were still falling at
300 ns, so their figures are not the held swing; the bench now runs them again for 2000 ns.

Copies of those five cold decks, run in ngspice for 1000 ns in place of 300 ns and not through the bench, give
the swing over the 20 ns before each time:

.. list-table::
   :header-rows: 1

   * - Coil, band code
     - 200 ns
     - 300 ns
     - 400 ns
     - 600 ns
     - 800 ns
     - 1000 ns
     - Drift at 1000 ns
   * - PGS, 15
     - 431.0 mV
     - 408.1 mV
     - 406.1 mV
     - 406.2 mV
     - 406.2 mV
     - 406.2 mV
     - 0.00004%
   * - PGS, 31
     - 485.5 mV
     - 436.0 mV
     - 425.0 mV
     - 422.2 mV
     - 422.2 mV
     - 422.1 mV
     - 0.03%
   * - unsh., 3
     - 460.8 mV
     - 422.5 mV
     - 414.5 mV
     - 412.5 mV
     - 412.5 mV
     - 412.5 mV
     - 0.0002%
   * - unsh., 15
     - 521.4 mV
     - 457.0 mV
     - 437.1 mV
     - 426.9 mV
     - 425.5 mV
     - 425.3 mV
     - -0.002%
   * - unsh., 31
     - 562.8 mV
     - 478.8 mV
     - 448.8 mV
     - 427.4 mV
     - 422.1 mV
     - 420.8 mV
     - -0.03%

All five settle inside the limits, at 406.2 to 425.3 mV, the highest 14.7 mV under 440 mV. At typ the held
swing over both coils and the three band codes is therefore 366.7 to 425.3 mV.

Eight more points at slow_cold and fast_hot ran through the bench as it is now (``signoff sim``, extraction).
Their hot runs settled within 0.14%. Every cold run but the two at fast_hot with the shielded coil, which
settled at 300 ns, moved by more than 0.25% in its last 20 ns at 300 ns, all of them falling, and went on to
the bench's 2000 ns rerun, which had not finished when this record was written. The figure given for them is
the 300 ns one; in the five longer runs at typ above, the swing stayed under its 300 ns figure from then on.

.. list-table::
   :header-rows: 1

   * - Corner, coil, band code
     - Trim frequency
     - Code
     - Trimmed
     - Hot, drift
     - Cold at 300 ns, drift
   * - slow_cold, PGS, 15
     - 2.438 GHz
     - 3
     - 397.6 mV
     - 372.8 mV, -0.13%
     - 417.3 mV, -0.48%
   * - slow_cold, PGS, 31
     - 2.226 GHz
     - 4
     - 403.0 mV
     - 373.5 mV, -0.12%
     - 434.9 mV, -1.55%
   * - slow_cold, unsh., 3
     - 2.659 GHz
     - 9
     - 396.3 mV
     - 375.0 mV, -0.12%
     - 420.1 mV, -1.16%
   * - slow_cold, unsh., 15
     - 2.445 GHz
     - 11
     - 400.4 mV
     - 375.2 mV, -0.08%
     - 436.4 mV, -0.71%
   * - fast_hot, PGS, 15
     - 2.504 GHz
     - 2
     - 405.7 mV
     - 382.1 mV, 0.09%
     - 418.7 mV, -0.03% (settled)
   * - fast_hot, PGS, 31
     - 2.318 GHz
     - 2
     - 411.7 mV
     - 385.1 mV, 0.09%
     - 426.3 mV, -0.21% (settled)
   * - fast_hot, unsh., 15
     - 2.511 GHz
     - 10
     - 409.0 mV
     - 383.2 mV, 0.14%
     - 424.7 mV, -0.25%
   * - fast_hot, unsh., 31
     - 2.324 GHz
     - 10
     - 411.4 mV
     - 383.4 mV, 0.13%
     - 434.2 mV, -0.62%

Over the sixteen points run, every hot figure is 366.7 to 385.5 mV, and every cold one is under 440 mV, at
most 436.4 mV at 300 ns where it was still falling and 426.3 mV where it had settled.

Not run: slow_cold with the unshielded coil at band code 31 and fast_hot with the unshielded coil at band code
3 (2 of the 18 runs), and the settled cold swing at the six points above that went on to the 2000 ns rerun.
