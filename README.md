# rictanktrim

rictanktrim is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for radio transceivers. It is built from sg13_lv
devices, MIM capacitors and poly resistors of the PDK, with the tank coil outside the macro on its P and M
terminals. The band is set by a 5-bit code that the tester chooses from a measured frequency, and the swing is
trimmed on chip to 400 mV peak differential: a successive-approximation sequencer steps a 5-bit tail DAC until
a replica-referenced peak detector and a StrongARM comparator say that the swing has reached the threshold.
The tail's base current follows the two upper band bits, from 10 units of the reference current in the top
eight band codes to 13 units in the bottom eight, where the tank loss is highest, so that the oscillator starts
at tail code 0 in every band. Each step of the tail code adds half a unit (10 uA), 5% of the smallest base
current, so that the trim lands close enough to the threshold for a stored code to hold over supply and
temperature.

The trim is ratiometric. The detector followers are AC-coupled to the tank and biased from a tap of VREF, and
the replica follower that faces them sits on a higher tap of the same divider and runs at three times the
detector's per-device current. Follower Vgs, tank common mode and supply cancel, and so does the
rectification drop over temperature, so the threshold is set by VREF and one resistor ratio.

## Block diagram

```
              VTUNE           BAND[4:0]
                |                 |
          +----------+     +-----------+     +------+
   P,M ---| varactor |-----| band_bank |-----| coil |   outside, on the P and M terminals
          +----------+     +-----------+     +------+
   P,M ---| vco_core |--- TAIL ---| tail_dac |<--- IREF, EN, tail code, BAND[4:3]
          +----------+            +----------+
   P,M ---| cml_buffer |---> OUTP, OUTM (20 fF each)
   P,M ---| amp_detector |--- DET, REP --->| strongarm |--- ABOVE --->| tail_sar |---> TAIL[4:0], DONE
          +--------------+                 +-----------+             +----------+
                 ^ VREF                          ^ CLK       CLK, RST_N, START, TAIL_SEL, TAIL_SET[4:0]
```

## Ports

| Port | Direction | Range or level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for analog and logic |
| P, M | analog | | tank terminals for the outside coil |
| EN | input | CMOS | enables the tail current |
| BAND[4:0] | input | CMOS | band code, set by the tester; BAND[4:3] also step the tail's base current |
| VTUNE | analog input | 0.2 to 1.0 V | varactor tuning, frequency falls as VTUNE rises |
| IREF | analog input | 20 uA into the pin | reference current for every bias |
| VREF | analog input | 0.80 V | amplitude reference |
| CLK | input | 40 MHz CMOS | comparator and sequencer clock |
| RST_N | input | CMOS, active low | holds the sequencer's code at 0 |
| START | input | CMOS | starts the amplitude search on its rising edge |
| TAIL_SEL | input | CMOS | when high, the tail DAC follows TAIL_SET, with no clock |
| TAIL_SET[4:0] | input | CMOS | stored tail code |
| TAIL[4:0], DONE | outputs | CMOS | tail code in use and end of search |
| OUTP, OUTM | outputs | CML | buffered tank signal to a divider input of 20 fF per side |

## Tester procedure

1. Power up at 1.20 V and 27 C with RST_N low, EN high, VREF at 0.80 V, IREF at 20 uA and CLK at 40 MHz.
2. Measure the frequency at VTUNE 0.6 V and set BAND to the code nearest the channel.
3. Release RST_N, then raise START. DONE rises 27 clocks after START is sampled, and TAIL[4:0] then holds the
   trimmed code. Store it with the band code.
4. In the product, drive TAIL_SET[4:0] from the stored code and hold TAIL_SEL high. The DAC follows TAIL_SET
   directly, so neither CLK nor VREF is needed, and RST_N may stay low.

## Results

Every row of `signoff/rictanktrim.toml` runs on the extraction of the drawn blocks (core, tail DAC, varactor
and band bank, capacitance only, with the fingers of each transistor joined), with the detector, comparator
and buffer from their schematics and 30 fF a side of wiring between the blocks. The figures below come from
the CI run of commit 466acc2 on a clean clone with an empty HOME. The drawn blocks' own rows run on the same
extraction in their analog configurations. unsh. is the unshielded coil (pgs 0), PGS the patterned ground
shield coil (pgs 1). The trim runs set the band at 2.30 GHz on the unshielded coil and 2.60 GHz on the shielded
one, and print the frequency they ran at: 2.3037, 2.3033 and 2.3026 GHz unshielded and 2.6021, 2.6011 and 2.6010
GHz shielded at typ, slow_cold and fast_hot. The decision runs use the trim runs' shielded band points. The held
rows trim at 27 C and 1.2 V with the shielded coil at band code 3 and VTUNE 0.6 V (2.666, 2.651 and 2.683 GHz
at the three corners' transistors, resistors and capacitors) and hold the chosen code through TAIL_SET.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| tank Q at 2.44 GHz (model) | reported | 6.95 unsh., 9.38 PGS | | | `python3 -m model.tank` |
| startup, 90% of final swing after EN, code 0, band 31, VTUNE 1.0 V, started by the circuit's own noise, injected across the tank at the density .noise gives | at most 200 ns | 66.2 unsh., 40.1 PGS | 93.1 unsh., 67.8 PGS | 47.8 unsh., 25.8 PGS | startup |
| startup_loop_gain, code 0, VTUNE 1.0 V, lowest of band codes 7, 15, 23 and 31 | at least 1.1 | 1.304 unsh., 1.668 PGS | 1.431 unsh., 1.766 PGS | 1.223 unsh., 1.590 PGS | loopgain |
| band_bottom, lowest frequency | at most 2.30 GHz | 2.224 unsh., 2.223 PGS | 2.182 unsh., 2.180 PGS | 2.270 unsh., 2.269 PGS | band |
| band_top, highest frequency | at least 2.60 GHz | 2.762 unsh., 2.758 PGS | 2.745 unsh., 2.725 PGS | 2.777 unsh., 2.770 PGS | band |
| band_step, largest adjacent step | at most 1.2% | 0.791 unsh., 0.787 PGS | 0.822 unsh., 0.781 PGS | 0.697 unsh., 0.692 PGS | band |
| band_tuning, smallest tuning of a code | at least 2% | 3.068 unsh., 2.992 PGS | 2.876 unsh., 2.798 PGS | 3.234 unsh., 3.128 PGS | band |
| function_typ, trimmed_swing, power | 360 to 440 mV, at most 3.6 mW | 408.2 mV unsh. (code 11), 1.63 mW; 392.1 mV PGS (code 2), 1.45 mW | 405.5 mV unsh. (code 11); 387.1 mV PGS (code 2) | 413.0 mV unsh. (code 13); 410.7 mV PGS (code 4) | trim |
| held_swing_hot and held_swing_cold, code trimmed at 27 C and 1.2 V held at 85 C and 1.08 V and at -20 C and 1.32 V, PGS, band code 3 | 360 to 440 mV | code 1: 372.0, 406.9 | code 1: 368.1, 403.9 | code 1: 378.7, 411.0 | hold |
| dac_loop_stability, bus-loop phase margin, codes 0 and 31 | at least 45 deg | 76.9, 74.6 | 86.2, 85.9 | 61.1, 57.7 | dac_loop |
| bias_startup, tail within 2% after a 100 ns supply ramp, counted from its end | at most 1000 ns | 329.6 | 501.1 | 227.5 | bias_startup |
| decision_settling, DET less REP at the decision after code 16 to 8, PGS | at most 0.5 mV | 0.71 (unmet) | 0.41 | 0.46 | decision |
| agreement, trim_code, trim_swing | | not built yet | | | pending |
| logic_bench, logic_reset, flow rows | | not built yet | | | pending |
| phase noise (stretch) | at most -105 dBc/Hz | not built yet | | | |

The held code over both coils and band codes 3, 15 and 31 is in the held-code record (`make hold-sweep`,
`doc/held_code.rst`): at the 16 of its 18 points that ran, it reads 366.7 to 385.5 mV hot and at most 436.4 mV
cold, where six cold runs at slow_cold and fast_hot had not yet settled and were still falling. The start-up
and the code-0 loop gain at every crossing of 1.08 and 1.32 V with -20 and 85 C on tt, ss and ff transistors
are in the crossings record (`make crossings`, `doc/crossings.rst`). The bank's slices run from the MSB,
farthest from the bit drivers, to the LSB beside them, with larger units for the lower bits, so its drawn
weights are close to binary (design review L1). Its larger capacitance puts the band bottom at least 1.3%
under 2.30 GHz at every corner, and costs about 1.5% of the code-0 loop gain at band code 31. The band deck
reads each step while the frequency still rises with the settling bias networks, up to 0.05% low at typ and
0.11% at slow_cold with the unshielded coil (band_step_settling in `signoff/pending`). Each unmet figure
stands in `signoff/pending` with its reason.

Drawn blocks, extracted, in their analog configurations (same CI run):

| Row | Limit | typ | slow_cold | fast_hot | Configuration |
|---|---|---|---|---|---|
| core_gm, negative conductance at 2.25 GHz and 0.2 mA | at least 1.46 mS | 1.704 | 1.913 | 1.547 | signoff/vco_core.toml |
| tail_ratio, tail current against (10 + BAND3 + 2 BAND4 + code/2) x IREF, codes 0 and 31 in each base step | -5 to 5% | 0.49 to 0.50, 0.46 | -0.82, -0.82 | 2.37 to 2.81, 1.57 to 1.65 | signoff/tail_dac.toml |
| varactor_tune, bottom code tuning, small-signal | at least 2% | 2.86 | 2.82 | 2.87 | signoff/varactor.toml |
| band_bank_q, bank Q with every bit on at 2.3 GHz | at least 40 | 64.2 | 49.7 | 69.5 | signoff/band_bank.toml |

With wire and via resistance extracted, which CI does not run, core_gm is 0.8% lower and the bank's Q is under
40 (`doc/extracted.rst`). The planted faults: the base current source with 4 units in place of 10 takes
tail_ratio to -60 to -20% over the codes and base steps (signoff/tail_dac.toml), and the core PMOS gate on its
own drain fails LVS (signoff/vco_core.toml).

Trip amplitude of the detector and comparator over 20 fixed mismatch seeds (bench trip, shielded coil,
2.60 GHz, schematic, run once with `signoff sim ... trip --samples 20` before the extraction ran in CI):
404.8 to 415.2 mV (mean 410.3, standard deviation 3.8) at typ, 399.6 to 410.0 mV (406.4, 3.7) at slow_cold,
and 405.5 to 420.9 mV (413.9, 4.5) at fast_hot. The bench resolves the trip only to the 5 mV step of its
ramp between decisions, which is part of the spread.

## Verification

The machine's sign-off command, `signoff`, is a tool that the project needs (`signoff help`). It runs the
benches at the corners of the configuration and holds every figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row, cell and fault not yet met or built, with its reason.

| Command | What it does |
|---|---|
| `make` | netlists from the xschem schematics, GDS of the drawn blocks from their Magic scripts, their extraction with the fingers joined, and the sequencer compiled for ngspice's d_cosim |
| `make rules` | the project's own LU.b and wide-line spacing measure on every GDS |
| `make crossings` | block benches at the crossings of the ranges and the start-up at every crossing, outside CI (record in `doc/crossings.rst`) |
| `make hold-sweep` | the held tail code with both coils at band codes 3, 15 and 31 at the three corners, outside CI (record in `doc/held_code.rst`) |
| `make run` | the whole-circuit trim at typical with the shielded coil, on the extraction, 32.6 min in the CI run of commit 466acc2 beside nine other runs; prints the chosen code, swing and power |
| `make test` | the project's own tests: coil model, directed sequencer testbench, rule measure, finger joining, bank code bench, bus-loop phase margin and the held-code decks |
| `bash .ci/run` | build, tests, `signoff run` on every configuration in `signoff/`, and the pending list |

Tools used from the machine: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, the IHP
SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`. The first build installs pytest and
the klayout module into `build/venv`.

| Bench | Deck | Runs | Wall time per run in the CI run of commit 466acc2 | Wall time per run at typ, signoff sim |
|---|---|---|---|---|
| trim | bench/trim.spice | 6 (3 corners, 2 coils) | 28.8 to 35.4 min (35.4 at fast_hot with the shielded coil) | 22 and 26 min (commit a0d7f4e) |
| band | bench/band.spice | 6 | 33.2 to 43.5 min | 29 and 39 min |
| hold | bench/hold.py | 3 (shielded coil), each a trim run and then two held runs side by side | 40.6 to 42.6 min | |
| decision | bench/decision.spice | 3 (shielded coil) | 24.5 to 28.9 min | 21 min (earlier revision) |
| startup | bench/startup.spice | 6 | 9.8 to 12.1 min | 6.7 min (unshielded coil, alone) |
| dac_loop, loopgain, bias_startup | | 6, 24, 3 | under 1 min, bias_startup 4.4 min at slow_cold | |

The wall times are read from the run folders' file times. CI runs the models configuration with ten
simulations on the 8 cores and the four block configurations beside it, so a run's wall time is up to about
1.7 times its CPU time. The last column comes from `signoff sim` of each bench at typ, both coils (unshielded
first), with three to eight other single-threaded runs on the 8 cores unless it says alone; the trim figures
are from the deck of commit a0d7f4e (the band points before 06e1445) and the decision figure from an earlier
revision of its deck. The CI run of commit 466acc2 on a clean clone with an empty HOME took 542 CPU-minutes
(`time` on .ci/run: user 540m04s, sys 2m00s, real 88m08s, 5288 s by the script's own clock) on an 8-core
Intel(R) Xeon(R) Processor @ 2.00GHz, with two single-threaded runs outside CI beside it for its first 39
minutes and three for its last 38, against a budget of 300 CPU-minutes, the 30 minutes aimed at and CI's limit
of 120 minutes. The hold runs start last, because their rows follow the specification's, and ended the run.
The CI run of commit f85ac71, whose circuits and benches run as those of commit 466acc2 and whose fourteen row
figures in the signoff report matched that run's, took 639 CPU-minutes (user 636m23s, sys 2m31s, real 90m06s,
5405 s by the script's clock) on an 8-core Intel(R) Xeon(R) Processor @ 2.00GHz, the same CPU model, with no
other run of the project beside it.
The CI run of commit 5510880 took 537 CPU-minutes and 4888 s, that of commit 06e1445 374 and 3415 s, and those
of commits a0d7f4e and c0a5fd7 before it 395 and 582 CPU-minutes and 3475 and 6399 s. On the same machine the
startup bench at typ with the unshielded coil, alone, took 6.7 min on commit 5510880 and 4.9 min on commit
06e1445, so at least that bench's rise comes with the commits between them, not the machine; among them is the
base current that follows the band code, with which the final swing at band code 31 is 221 mV in place of 114
mV. Which change costs the time points was not run. The band runs are the largest share, and the CPU budget
stands in `signoff/pending`.

## Layout

The core, tail DAC, varactor and band bank are drawn in Magic, one Tcl script a block under `layout/`, which
place the PDK's device generators and wire them (`make layout` writes the GDS to `build/gds`). The layout
procedures shared by the four scripts are in `layout/procs/drawing.tcl`. Magic leaves the resistor marker
layers out, and `layout/resistor_layers.py` adds them to the GDS.

| Block | Size | Arrangement |
|---|---|---|
| vco_core | 106 x 46 um | each pair device as two 5-finger units in A B B A order with dummies, halves mirrored, VBN replica below |
| tail_dac | 137 x 260 um | 4 x 8 array of 20 um / 2 um units (base, band steps and bits 1 to 4) with the sensed and reference units and bit 1 at its centre, two-finger dummies at the row ends and bit 0, half a unit, in place of one of them, a Metal5 VSS mesh with its pin at the middle, switch and amplifier rows and the 1.0 pF Miller MIM |
| varactor | 69 x 45 um | twelve single-finger PMOS a side, each gate in its own n-well tap ring |
| band_bank | 183 x 42 um | 31 slices in one array, sixteen of bit 4 farthest from the bit drivers and bit 0 beside them, each bit's switch-node tracks starting at its first slice, unit MIMs of 3.37 um a side for bit 0 down to 3.16 um for bits 3 and 4 |

Each drawn block has a configuration of kind analog, `signoff/CELL.toml`, with zero DRC errors in the PDK's
KLayout deck, an LVS match and one row on its extraction at the three corners. The rows of
`signoff/rictanktrim.toml` run on the same extraction, capacitance only, with the fingers of each transistor
joined into the schematic's multi-finger device, identical copies joined into one device with m as the
schematic draws them (the varactor's fingers, a bank bit's switches) and shorted dummies left out (`make
extracted`, `layout/merge_fingers.py`), and 30 fF a
side for the wiring between the blocks (`spice/tank_wiring_extracted.spice`). Runs with resistance extracted,
made once outside CI, are recorded in `doc/extracted.rst`. `make rules` measures two PDK rules of its own on
each GDS: every N+ area outside an n-well within 20 um of a contacted substrate tie (LU.b), and the space
beside wide lines on Metal1 to Metal5 and TopMetal2.

![vco_core](doc/layout_vco_core.png)
![tail_dac](doc/layout_tail_dac.png)
![varactor](doc/layout_varactor.png)
![band_bank](doc/layout_band_bank.png)

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells, drawn by hand except band_bank, which `band_bank.py` writes |
| layout | Magic scripts of the drawn blocks, the project's own rule script and the finger-joining script for the extraction |
| crossings | the configurations of the block benches at the crossings of the ranges and of the start-up at every crossing (make crossings) |
| spice | the coil model, the tank side (`vco`), the macro (`rictanktrim`), the estimate of the wiring between the drawn blocks and the band point that the trim and decision decks share (`band_point`), hand-written |
| rtl | the sequencer and its d_cosim wrapper |
| bench | ngspice decks of the rows and of the blocks |
| model | the Python model, so far the coil and tank Q |
| signoff | the sign-off configuration, its locked limits and the pending list |
| doc | design review, design failures, the crossings, held-code and extraction records, layout pictures |
