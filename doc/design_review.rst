Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults they could show. A second review of the plan added S1 to S3, and the
first transistor runs added N1 to N3. A review of the first landing, made from its netlists, benches and
logs and a rerun of its CI on a clean clone, added V1 to V7. A review of the drawn blocks and of CI's CPU time,
made by reading the layout scripts, querying the GDS and ngspice's own counters, added L1 to L4, C1 and B1.
The start-up runs at every crossing added H1, and a stored tail code held over supply and temperature T1. Each figure names its configuration
(``signoff/rictanktrim.toml`` unless another is named), bench and corner, and says whether the four drawn
blocks ran extracted or as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - slow_cold at 1.08 V: with both pairs cross-coupled at DC the stack needs about 1.03 V at code 0 and
       more at the trim point, so the tail DAC leaves saturation and the core neither starts nor trims.
     - The NMOS pair is cross-coupled through MIM and biased at VBN from a replica, which holds the tail node
       near 150 to 200 mV. The tail mirror is regulated to the tail voltage by an amplifier, because the unit
       device loses 10% from 0.3 to 0.12 V of drain voltage.
     - Bench core_op at slow_cold, band code 31 (a base of 13 units), codes 0, 16 and 31 (signoff sim on the
       extraction, run once, not a CI row): tail Vds 193, 154 and 129 mV, tail current -0.83, -0.87 and -1.04%
       from (13 + code) times the current reaching IREF. The bench's 1 Mohm source impedance takes about 2% of the 20 uA, so
       against a nominal 20 uA the tail is about 2.7% low.
   * - R2
     - serious
     - fast_hot with the unshielded coil at band code 31: the loop gain at code 0 is about 1.0 for
       practical sizes, so start-up within 200 ns fails.
     - Base current of 10 units (0.20 mA) at the top of the band, stepped up to 13 units below it (H1), and
       core pairs in weak inversion. The stand-in of the first loop-gain bench is replaced by the real tank
       side (V4).
     - Rows startup and startup_loop_gain at every corner with both coils (CI, extracted), the loop gain at the
       bottom of each base step.
   * - R3
     - serious
     - With its gates on the tank common mode and its well on VTUNE, the varactor never accumulates at typ or
       slow_cold and inverts at the swing trough.
     - Gates coupled through MIM and biased at VTUNE through rppd, source, drain and n-well on VSS.
     - Bench varactor_tune (``signoff/varactor.toml``, extracted): 53.7 to 89.8 fF differential from VTUNE 0.2 to
       1.0 V at typ, Q of 31.9 to 33.5 at 0.2 V and 12.9 to 13.6 at 1.0 V over the three corners. Rows
       band_tuning, band_step and band_top (CI, extracted).
   * - R4
     - serious
     - One LSB is 15 to 30 mV and the detector's rectification drop scales with nkT/q, so with a fixed
       centring the search lands two LSB off or at 356 mV.
     - Replica at about 3.5 times the detector's per-device current, centring +2%, followers at an inversion
       coefficient of 1 or less.
     - Bench detector_trip at -20, 27 and 85 C at each corner (run once): trip at -20, 27 and 85 C of 408.3, 408.7 and 408.2 mV at typ, 404.4, 405.1 and 404.8 mV at
       slow_cold, 412.7, 412.9 and 412.5 mV at fast_hot, a spread of 0.18% at most (2.45 GHz, shielded coil). Rows trimmed_swing and
       function_typ (CI). The trimsearch rows and the model test with the threshold pinned at 396 and 420 mV
       belong to the model and are not built yet.
   * - R5
     - moderate
     - DET and REP at VREF less a long-channel Vgs sit above the PMOS-input comparator's range.
     - Short-channel followers put DET and REP between 0.2 and 0.45 V.
     - Bench comparator at each corner at the real common mode (run once): offset 0.01 mV nominal and 0.46 mV sigma over 10 draws at typ (that sampled run used the bench before
       its preconditioning step was moved, which shifts the mean by about 0.27 mV and not the sigma), decision on 0.5 mV in 3.8, 5.2 and
       3.4 ns at typ, slow_cold and fast_hot.
   * - R6
     - moderate
     - Long followers are not quasi-static at 2.6 GHz, and the kit's default model (rfmode 0) would hide it.
     - Short followers.
     - Bench trip at typ (run once) with the detector's and replica's followers switched to the RF model in a
       scratch copy of the netlist: 410.2 and 408.6 mV at 2.30 and 2.60 GHz, against 407.7 and 410.0 mV with
       the default model. The 2.5 mV move is inside the 1% efficiency budget, so the followers keep the default
       model.
   * - R7
     - moderate
     - A comparator sharing CLK with the sequencer decided 75 to 87.5 ns after a code change, short of the
       100 ns chain of DAC bias, envelope and hold capacitor.
     - The comparator decides on the falling edge, the settle count is 5, the decision comes 112.5 ns after the
       code change, and DONE comes 27 clocks after START (two synchroniser stages and the edge detector).
     - Directed sequencer testbench (make test) checks DONE at 27 clocks. Row function_typ (CI). Bench decision
       (the project's row decision_settling, CI): the tail code steps from 16 to 8 on a rising CLK edge, with the
       shielded coil at the trim bench's band point, and DET less REP over the 2 ns before the decision (112.5 ns
       later) is held against its value 200 ns later. On the extraction (signoff sim, this revision) it is
       1.82, 1.50 and 0.27 mV off at typ, slow_cold and fast_hot, against 0.5 mV, after a step of 67 to 70 mV:
       the fault is not closed, and the row stands as unmet in the pending list. Three attempts (hold
       capacitors, detector gate resistors, tail sense filter) and the probes that split the residual by
       corner are in the design failures.
   * - R8
     - moderate
     - The CPU table of the plan was too small for band points of 13 ns and a 300 ns start-up.
     - One transient per corner and coil for the band, 300 ns for start-up, CPU recorded per bench. Revised
       under V5.
     - CPU time per bench and the CI wall time are recorded in the README.
   * - S1
     - serious
     - After a power cycle the trimmed tail code cannot be restored: TAIL is an output and RST_N forces the
       code to 0, which gives about 200 mV instead of 400 mV.
     - Inputs TAIL_SEL and TAIL_SET[4:0]: with TAIL_SEL high the DAC follows TAIL_SET, with no clock and no
       VREF. The tester reads TAIL after DONE and stores it.
     - Directed sequencer testbench (make test) drives the tail from TAIL_SET in reset. The band bench sets
       its tail code through this path. The logic bench around the model is not built yet.
   * - S2
     - serious
     - The plan put the replica gate 180 mV below the detector bias. The follower pair's output rises with
       swing, so DET exceeds REP with no swing at all and the search ends at code 0.
     - The replica gate sits at VREF and the detector followers are biased from a tap of VREF about 180 mV
       lower.
     - Bench detector_trip (run once): DET and REP at the trip between 0.24 and 0.44 V over corners and temperatures. The replica gate
       sits on the upper tap (0.60 V) rather than at VREF, because at VREF the replica's output would leave the
       comparator's range. Row function_typ (CI).
   * - S3
     - moderate
     - The trim benches named no band point, so a base current 10% high could pass at mid-band while code 0
       gives 451 mV at 2.60 GHz with the shielded coil.
     - The trim bench sets BAND and VTUNE at each corner for 2.60 GHz with the shielded coil and 2.30 GHz with
       the unshielded coil, from the band run of that corner. The case held here: at 13 base units code 0 gave
       511 mV at typ with the shielded coil. The base is now 10 units. In the CI run of the current revision
       (commit 9d956ef, schematic with estimated wiring) the sequencer settles on code 1 with the shielded
       coil, 406.5, 406.4 and 398.3 mV at typ, slow_cold and fast_hot, and on codes 8, 8 and 9 with the
       unshielded coil (395.9, 401.8 and 390.0 mV).
     - Rows trimmed_swing and function_typ (CI, bench trim). The trimsearch bench will take the same points.
       A small-signal sweep of the extracted tank side at tail code 0 later put those points 0.3 to 3.1% above
       2.30 and 2.60 GHz. They were set again from it and the trim deck's own frequency, which it now prints:
       2.2989 to 2.2997 and 2.5981 to 2.5997 GHz, codes 5, 5, 6 and 1, 1, 1 with the base steps of H1 (CI run
       of commit 5510880, design failures).
   * - N1
     - serious
     - The coil's Rp went straight to VSS, so the PMOS pair drove about 0.5 mA of DC into it. With the
       unshielded coil the pair oscillated with EN low and code 0 gave 520 to 690 mV.
     - Each Rp has a 10 pF block in series, since the spiral reaches the substrate only through its oxide
       (6.5 ohm against 1.7 kohm at 2.44 GHz).
     - Rows startup and trimmed_swing with pgs 0 (CI).
   * - N2
     - serious
     - The varactor's accumulation charge reaches the channel only through the n-well. With the kit's RF
       model option (rfmode 1) its Q falls to 1 to 2 and it no longer tunes. The default model has no well
       resistance and gives Q of 42 to 47.
     - Closed by V2: the varactor runs the RF model, as twelve single-finger devices a side with an n-well tap
       ring round every gate.
     - Bench varactor_tune (``signoff/varactor.toml``, extracted, typ): Q of 32.3 and 13.1 at VTUNE 0.2 and
       1.0 V. Rows band_tuning and band_bottom (CI, extracted).
   * - N3
     - moderate
     - The band bank's switch nodes settle in about 5 ns when a bit turns on and 100 to 140 ns when it turns
       off, so a band point taken 4.5 ns after a code change showed false steps at carries.
     - Each band point waits by the highest bit that has just turned off (56 ns after bit 3, 16 ns after
       bit 2, 8 and 5 ns after bits 1 and 0, 4 ns after a bit that only turns on), after a start kick near
       the final swing. Points of 16 and later 12 ns read from 6.5 ns after the change came first, and read
       the step at code 16 0.25% high (1.236% against 0.985% at slow_cold, unshielded).
     - Row band_step (CI, extracted); the runs are in the design failures.
   * - V1
     - moderate
     - The seven leaf schematics held no wires: every device connected by net labels alone, so the pictures
       showed no cross-coupling, mirror or latch.
     - Each schematic is drawn with wires, signal flow from left to right, supplies at the top and bottom,
       halves mirrored and size reasons beside the devices. Repeated devices are vector instances. The band
       bank's slices are written by ``band_bank.py``, which draws their wires; the other writers are gone.
     - Each new netlist was compared device by device with the one before (model, parameters and nets): equal,
       apart from instance names and the estimated wire loads that the drawn blocks dropped. Each schematic
       was rendered and looked at.
   * - V2
     - serious
     - The varactor's accumulation path through the n-well was lost in the model. Under the RF model the
       varactor of the time (w=14u l=1u ng=7) had a Q of 1.1 and tuned by -0.4%, and the band bottom rose to
       2.31 GHz at fast_hot.
     - RF model (rfmode 1) on the varactor, twelve single fingers of 5 um by 0.3 um a side behind a 26 um MIM.
       The core pairs keep the RF model too, since it moves their loop gain by 5%. The bank switches keep the
       default model (0.6% on a band edge).
     - Bench varactor_tune (``signoff/varactor.toml``, extracted); rows band_bottom, band_top and band_tuning
       (CI, extracted); the record in the design failures.
   * - V3
     - serious
     - One base current must give a code-0 loop gain of at least 1.1 with the unshielded coil at the bottom of
       the band and at most 420 mV with the shielded coil at 2.60 GHz, while the varactor's RF loss and the
       drawn parasitics move both.
     - The band is set by the extraction (pairs of 50 um, no fixed MIM), and the trim point of each corner
       comes from a small-signal sweep of the extracted tank side. The base is 10 units at the top of the band,
       where the shielded coil's code-0 swing sets it, and steps up to 13 units below it (H1).
     - Rows trimmed_swing, function_typ, startup and startup_loop_gain (CI, extracted).
   * - V4
     - serious
     - The loop gain was taken on a stand-in of MIM and rppd, which gave 1.02 at fast_hot while start-up took
       64 ns.
     - Bench loopgain splits the core's admittance from the real tank side (varactor, bank, detector,
       comparator and buffer) at VTUNE 1.0 V and the bottom of each base step (band codes 7, 15, 23 and 31), with
       both coils. The stand-in is gone.
     - Row startup_loop_gain (CI, at least 1.1) and the base-current fault, which it catches.
   * - V5
     - moderate
     - CI took 2408 s before any extraction: the band bench walked 77 points of 16 ns through the macro and
       its co-simulation, start-up ran 300 ns under noise stepped every 10 ps, and trim waited 250 ns for
       START.
     - Band on the tank side through kit buffers, two runs of 32 points (12 ns then, now each as long as
       its bank bits need, review row N3); start-up with noise stepped
       every 40 ps and a 20 ps time step; in trim, START at 22 ns, the swing read over 40 ns from 55 ns
       after DONE (800 ns in all) and trapezoidal integration in its deck. reltol 1e-3 in place of 1e-4.
     - CPU time of every bench and the CI wall time in the README. At typ with the shielded coil and the
       schematic, reltol 1e-3 moved the band figures by 0.0027 GHz (bottom), 0.0101 GHz (top), 0.029%
       (step) and 0.037% (tuning), a tenth of the margin or less for all but the step, which moved by a
       sixth of its 0.18% margin. It runs at 1e-3 because 1e-4 took three times the CPU time under the RF
       model. The trim deck's changes kept every code and moved the swing by at most 1.2 mV, except at
       fast_hot with the unshielded coil, where the code-10 swing lies on the trip and trap took code 9
       (390.0 mV against 414.1 mV), with half the CPU time at slow_cold (runs in the design failures).
   * - V6
     - minor
     - ``make run`` simulated for 14 minutes with no word, then exited 1 with no output, because its filter
       looked for lines that the command does not print.
     - It says how long the run takes, then prints the command's own line with the code, swing and power,
       and fails only when the run fails.
     - ``make run`` on a clean clone.
   * - V7
     - moderate
     - START went from its first flop straight into the search logic, so an edge near CLK could start the
       search from a metastable value.
     - Two synchroniser stages before the edge detector. DONE now comes 27 clocks after START is first
       sampled.
     - Directed sequencer testbench (``make test``) checks DONE at 27 clocks.
   * - L1
     - serious
     - Band bank: each bit's switch nodes run the whole array to its drivers, so bit 0 carries 16.7 fF of wiring
       against one 15 fF MIM and bit 4 51 fF against sixteen. The off-state weights are not binary, and the
       extraction's steps alternate, 1.29% from code 7 to 8 and 0.65% from 8 to 9 (slow_cold, unshielded).
     - Slices ordered from the MSB, farthest from the drivers, to the LSB beside them, each bit's tracks
       starting at its first slice, and larger unit capacitors for the lower bits (3.37 to 3.16 um a side
       against 3.1) at a 4.64 um pitch. A pull-down and pull-up at every slice also made the weights binary
       but cut the off-state Q from 67.6 to 17.0, and grouped pull-ups did not (design failures).
     - Bench band_bank_codes (``signoff/band_bank.toml``, extracted): largest step 1.089, 1.082 and 1.148
       times the mean at typ, slow_cold and fast_hot, against 1.86 at typ before. band_step in CI on the
       extraction: largest steps 0.781 and 0.716% at typ, 0.769 and 0.741% at slow_cold, 0.693 and 0.696% at
       fast_hot (CI run of commit 5510880, unshielded and shielded coil).
   * - L2
     - serious
     - Tail DAC: one 0.6 um VSS trunk with its pin at the top, about 34 ohm to the lowest row, and a block of
       153 x 384 um with 32 dummy units. With resistance extracted tail_ratio reads 7.38% at fast_hot, code 0.
     - Redrawn at 135 x 267 um (138 x 291 um with the base-step switches of H1) with a metal5 VSS mesh and
       its pin at the middle, the sensed and reference units at the centroid, dummies at the row ends only and
       the replica beside the follower. Compensation 1.0 pF with 15.8 kohm from VC to DB, with the loop broken
       at the amplifier's input gates.
     - tail_ratio in ``signoff/tail_dac.toml`` (CI run of commit 5510880, extracted, capacitance): 0.52 to
       0.54, -0.82 and 3.16 to 3.84% at code 0 over the four base steps. With resistance extracted, run once:
       1.09 to 1.13, -0.29 to -0.31 and 3.80 to 4.55% at typ, slow_cold and fast_hot.
       dac_loop_stability and bias_startup in CI.
   * - L3
     - serious
     - Single vias in tank paths: the bank about 42 ohm a side a slice, the core 5.6 ohm from P to its drains
       and 26 ohm to the pair gates, the varactor about 3.75 ohm a side. A capacitance-only extraction never
       shows them. With resistance extracted band_bank_q reads 33.0, 27.7 and 36.1 (limit 40) and core_gm is
       2% lower.
     - Via arrays and wider straps in the core (1.3 and 6.8 ohm) and the varactor (92 via3 and via4 a side).
       The bank's tank paths were redrawn with the slices of L1 and are not adopted, so band_bank_q with
       resistance stays under 40.
     - One run each with parasitics = "rc" in copies of the block configurations: core_gm 1.690, 1.898 and
       1.535 mS (capacitance only 1.704, 1.913 and 1.547), varactor Q at typ 30.5 and 11.9 at 0.2 and 1.0 V
       (capacitance only 32.7 and 13.2). The bank is listed as pending.
   * - L4
     - moderate
     - Antennas are not checked by signoff: the core pair's gates sit on about 960 um² of TopMetal1 over
       6.5 um² of gate with no diode, and the varactor's gates on a 26 um Metal5 plate.
     - None yet.
     - Listed as pending: the kit's antenna ratios, measured by the project's rule script.
   * - C1
     - serious
     - CI took 522 CPU-minutes on the schematics, and the extraction costs 2.3 times as much a time point. The
       varactor's 24 devices under the kit's RF card take seven to nine times the time points.
     - The models configuration runs the extraction of the drawn blocks. Trap integration in every
       oscillator deck (half the time points of gear on the varactor's channel network, and 0.64% less
       frequency error), a smaller tail DAC (77 extracted devices from 209), 100 ps noise steps in start-up,
       shorter band windows and shared static bit buffers. No varactor geometry keeps its tuning and Q with
       fewer points (design failures).
     - ``time`` on .ci/run and each bench's CPU in the README. The CI run of commit d1378d8 on the extraction
       took 622 CPU-minutes and 7262 s, over the budget and over CI's limit; the trim deck then moved to
       reltol 2e-3 and CI to a quarter more runs than cores. Parallel copies joined with m and trtol 20 then
       halved the band runs; the CI run of commit c0a5fd7 took 582 CPU-minutes and 6399 s. The trim deck had run
       at trtol 1, which ngspice sets in any circuit with an XSPICE instance unless xtrtol is given; with xtrtol
       20 the CI run of commit a0d7f4e took 395 CPU-minutes and 3475 s, and that of commit 06e1445 374 and
       3415 s. With the base steps of H1 the CI run of commit 5510880 took 537 and 4888 s (design failures),
       and with the hold bench of T1 that of commit 466acc2 542 and 5288 s
       (f85ac71, the same benches, 639 and 5405 s).
       Listed as pending.
   * - B1
     - serious
     - The start-up bench reported t90 = 106.6 ns as met at tt, 1.08 V, 85 C with the unshielded coil, where
       the final swing is 1.4 mV: nothing had started.
     - A run whose final swing has not grown to 30 times the noise before enable and to 50 mV, drifts by more
       than 5% or runs outside 1.8 to 3.2 GHz prints no time and fails.
     - That crossing in ``crossings/startup.toml`` (crossings record), which starts since the base follows the
       band code (H1).
   * - H1
     - serious
     - ss and ff at 1.08 V and 85 C, unshielded coil, band code 31, tail code 0: no start, loop gain 0.972 and
       1.024.
     - Base of 10 to 13 units, stepped by BAND[4:3].
     - ``crossings/startup.toml`` at every crossing; loopgain rows at band codes 7, 15, 23 and 31.
   * - T1
     - moderate
     - Shielded coil, band 3, VTUNE 0.6 V, typ, extracted: trimmed to 371.1 mV at 27 C, 1.2 V, the stored
       code reads 351.5 mV at 85 C, 1.08 V.
     - Code step halved to 10 uA.
     - Rows held_swing_hot, held_swing_cold; ``make hold-sweep``.
