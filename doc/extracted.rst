Extraction runs outside CI
==========================

CI runs every transistor row of ``signoff/rictanktrim.toml`` on signoff's capacitance-only extraction of the
core, tail DAC, varactor and band bank, with the fingers of each transistor joined into the schematic's
multi-finger device (``make extracted``) and 30 fF a side for the wiring between the blocks
(``spice/tank_wiring_extracted.spice``). Those figures are in the README. This record keeps the extracted runs
that CI does not make: wire and via resistance, the bank's bit weights and the integration method.

Resistance extracted
--------------------

Magic's capacitance-only extraction leaves out wire and via resistance. Each drawn block was run once with
``parasitics = "rc"`` in a copy of its own configuration under ``build/`` (``signoff run``, its own row at the
three corners). The figures are for the present layouts, except where a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Block and figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - vco_core, core_gm, capacitance only
     - at least 1.46 mS
     - 1.704
     - 1.913
     - 1.547
   * - vco_core, core_gm, with resistance
     - at least 1.46 mS
     - 1.690
     - 1.898
     - 1.535
   * - varactor, Q at VTUNE 0.2 and 1.0 V, capacitance only (varactor_tune)
     - reported
     - 32.7, 13.2
     - 33.5, 13.6
     - 31.9, 12.9
   * - varactor, Q at VTUNE 0.2 and 1.0 V, with resistance
     - reported
     - 30.5, 11.9
     - 31.2, 12.2
     - 29.7, 11.5
   * - tail_dac, tail_ratio at codes 0 and 31 over the four base steps, with resistance
     - -5 to 5%
     - 0.93 to 1.02, 0.96 to 1.01
     - -0.35 to -0.46, -0.32 to -0.38
     - 2.88 to 3.34, 2.06 to 2.14
   * - band_bank, band_bank_q, with resistance (the bank with its slices ordered from the MSB, run once)
     - at least 40
     - 31.2 (unmet)
     - 26.2 (unmet)
     - 34.1 (unmet)

Before the via arrays of this revision, core_gm with resistance was 1.671, 1.879 and 1.516 mS, the varactor's
Q at typ 28.0 and 11.0, and the old tail DAC's tail_ratio 4.69, 3.54 and 7.38% at code 0 (7.38% unmet); the
tail DAC before its base steps read 1.13, -0.27 and 4.29% at code 0, and with a 20 uA code step 1.09 to 1.13,
-0.29 to -0.31 and 3.80 to 4.55% at code 0. The
band bank's redraw with a bias network in every slice read 58.2, 46.1 and 63.3 with resistance, but was not
adopted (design failures). The bank before its slices were reordered read 33.0, 27.7 and 36.1.

Bank weights
------------

Bench band_bank_codes (``signoff sim signoff/band_bank.toml band_bank_codes``, extracted) gives the bank's
differential capacitance at every code at 2.45 GHz and the largest and smallest step against the mean step.
Binary weights give 1. On the bank in use the largest step is 1.089, 1.082 and 1.148 times the mean at typ,
slow_cold and fast_hot, and the smallest 0.73, 0.71 and 0.76 times. With the slices in the old symmetric order,
every track starting at the far end of the array and equal units, the largest step (code 7 to 8) was 1.861,
1.801 and 1.937 times the mean, because each bit's switch-node wiring grew with the array's length rather than
with the bit's slices.

Integration method
------------------

A kicked start of the tank side (typ, shielded coil, extracted, 60 ns, the frequency over 40 periods from
40 ns) read 2.2359 GHz with gear at a 10 ps maximum step, 2.2468 GHz with trap at 10 ps and 2.2503 GHz with
trap at 2 ps. The oscillator decks integrate with trap at 10 ps (20 ps in start-up), which reads the frequency
about 0.15% low. They also run at trtol 20, against 7 by default (the trim deck through xtrtol, because ngspice
sets trtol to 1 in a circuit with XSPICE instances). On the first 75 ns of the band deck (typ,
shielded coil) that read six codes 0.16% low in place of 0.12% against a run at reltol 1e-4, with every step
within 0.015%, and took 173 s in place of 273 s (design failures).
