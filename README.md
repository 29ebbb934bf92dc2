# rictanktrim

rictanktrim is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for radio transceivers. It is built from sg13_lv
devices, MIM capacitors and poly resistors of the PDK, with the tank coil outside the macro on its P and M
terminals. The band is set by a 5-bit code that the tester chooses from a measured frequency, and the swing is
trimmed on chip to 400 mV peak differential: a successive-approximation sequencer steps a 5-bit tail DAC until
a replica-referenced peak detector and a StrongARM comparator say that the swing has reached the threshold.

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
   P,M ---| vco_core |--- TAIL ---| tail_dac |<--- IREF, EN, tail code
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
| BAND[4:0] | input | CMOS | band code, set by the tester |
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

1. Power up with RST_N low, EN high, VREF at 0.80 V, IREF at 20 uA and CLK at 40 MHz.
2. Measure the frequency at VTUNE 0.6 V and set BAND to the code nearest the channel.
3. Release RST_N, then raise START. DONE rises 27 clocks after START is sampled, and TAIL[4:0] then holds the
   trimmed code. Store it with the band code.
4. In the product, drive TAIL_SET[4:0] from the stored code and hold TAIL_SEL high. The DAC follows TAIL_SET
   directly, so neither CLK nor VREF is needed, and RST_N may stay low.

## Results

The rows of `signoff/rictanktrim.toml` run on the schematics with the estimated tank wiring (see Layout), in
the CI run of commit 9fb0981 on a clean clone (the project's own rows startup_loop_gain and
decision_settling included). The drawn blocks' own rows run on their extraction in their analog
configurations. unsh. is the unshielded coil (pgs 0), PGS the patterned ground shield coil (pgs 1).
The trim runs set the band near 2.30 GHz on the unshielded coil and 2.60 GHz on the shielded one, from a
small-signal sweep of the extracted tank side; on the schematic the shielded point sits about 1% higher.

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| tank Q at 2.44 GHz (model) | reported | 6.95 unsh., 9.38 PGS | | | `python3 -m model.tank` |
| startup, 90% of final swing after EN, code 0 | at most 200 ns | 160.0 unsh., 61.0 PGS | 157.2 unsh., 95.3 PGS | 207.0 unsh. (unmet), 43.4 PGS | bench startup |
| startup_loop_gain, code 0, band 31, VTUNE 1.0 V | at least 1.1 | 1.089 unsh. (unmet), 1.347 PGS | 1.170 unsh., 1.435 PGS | 1.046 unsh. (unmet), 1.304 PGS | bench loopgain |
| band_bottom, lowest frequency | at most 2.30 GHz | 2.208 unsh., 2.212 PGS | 2.166 unsh., 2.167 PGS | 2.253 unsh., 2.258 PGS | bench band |
| band_top, highest frequency | at least 2.60 GHz | 2.759 unsh., 2.744 PGS | 2.739 unsh., 2.715 PGS | 2.770 unsh., 2.754 PGS | bench band |
| band_step, largest adjacent step | at most 1.2% | 0.898 unsh., 0.854 PGS | 0.985 unsh., 0.945 PGS | 0.820 unsh., 0.783 PGS | bench band |
| band_tuning, smallest tuning of a code | at least 2% | 3.329 unsh., 3.184 PGS | 3.107 unsh., 2.914 PGS | 3.465 unsh., 3.156 PGS | bench band |
| function_typ, trimmed_swing, power | 360 to 440 mV, at most 3.6 mW | 395.9 mV unsh. (code 8), 1.61 mW; 406.5 mV PGS (code 1), 1.45 mW | 401.8 mV unsh. (code 8); 406.4 mV PGS (code 1) | 390.0 mV unsh. (code 9); 398.3 mV PGS (code 1) | bench trim |
| dac_loop_stability, bus-loop phase margin, codes 0 and 31 | at least 45 deg | 69.7, 73.0 | 61.2, 70.7 | 66.4, 66.7 | bench dac_loop |
| bias_startup, tail within 2% after the supply ramp | at most 1000 ns | 256.5 | 579.8 | 169.5 | bench bias_startup |
| decision_settling, DET less REP at the decision after code 16 to 8, PGS | at most 0.5 mV | 1.737 (unmet) | 1.677 (unmet) | 0.305 | bench decision |
| agreement, trim_code, trim_swing | | not built yet | | | pending |
| logic_bench, logic_reset, flow rows | | not built yet | | | pending |
| phase noise (stretch) | at most -105 dBc/Hz | not built yet | | | |

Some of the same rows on the extraction of the drawn blocks are in `doc/extracted.rst`.

Drawn blocks, extracted, in their analog configurations:

| Row | Limit | typ | slow_cold | fast_hot | Configuration |
|---|---|---|---|---|---|
| core_gm, negative conductance at 2.25 GHz and 0.2 mA | at least 1.46 mS | 1.704 | 1.913 | 1.548 | signoff/vco_core.toml |
| tail_ratio, tail current against (10 + code) x IREF, codes 0 and 31 | -5 to 5% | 0.53, 0.46 | -0.82, -0.82 | 3.64, 1.57 | signoff/tail_dac.toml |
| varactor_tune, bottom code tuning, small-signal | at least 2% | 2.87 | 2.83 | 2.88 | signoff/varactor.toml |
| band_bank_q, bank Q with every bit on at 2.3 GHz | at least 40 | 67.9 | 52.5 | 73.5 | signoff/band_bank.toml |

Trip amplitude of the detector and comparator over 20 fixed mismatch seeds (bench trip, shielded coil,
2.60 GHz, schematic, run once with `signoff sim ... trip --samples 20`): 404.8 to 415.2 mV (mean 410.3,
standard deviation 3.8) at typ, 399.6 to 410.0 mV (406.4, 3.7) at slow_cold, and 405.5 to 420.9 mV (413.9,
4.5) at fast_hot (all 20 draws; an earlier run there was stopped after 15). The bench resolves the
trip only to the 5 mV step of its ramp between decisions, which is part of the spread.

## Verification

The machine's sign-off command, `signoff`, is a tool that the project needs (`signoff help`). It runs the
benches at the corners of the configuration and holds every figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row, cell and fault not yet met or built, with its reason.

| Command | What it does |
|---|---|
| `make` | netlists from the xschem schematics, GDS of the drawn blocks from their Magic scripts, their extraction with the fingers joined, and the sequencer compiled for ngspice's d_cosim |
| `make rules` | the project's own LU.b and wide-line spacing measure on every GDS |
| `make crossings` | block benches at the crossings of the ranges, outside CI (record in `doc/crossings.rst`) |
| `make run` | the whole-circuit trim at typical with the shielded coil, 27 min in the CI run of commit 9fb0981 beside seven other runs; prints the chosen code, swing and power |
| `make test` | the project's own tests: coil model, directed sequencer testbench, rule measure, finger joining, bank code bench and bus-loop phase margin |
| `bash .ci/run` | build, tests, `signoff run` on every configuration in `signoff/`, and the pending list |

Tools used from the machine: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, the IHP
SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`. The first build installs pytest and
the klayout module into `build/venv`.

| Bench | Deck | Runs | Wall time per run in the CI run of commit 9fb0981 |
|---|---|---|---|
| trim | bench/trim.spice | 6 (3 corners, 2 coils) | 19 to 21 min at fast_hot, 23 to 27 at typ, 25 to 31 at slow_cold |
| band | bench/band.spice | 6 | 19 to 24 min |
| decision | bench/decision.spice | 3 (shielded coil) | 12 min |
| startup | bench/startup.spice | 6 | 4 to 6 min |
| dac_loop, loopgain, bias_startup | | 6, 6, 3 | under 1 min |

Each run is one single-threaded ngspice process, with up to eight sharing the 8 cores, so the wall time of a
run is close to its CPU time; the times are read from the run folders' file times. The CI run of commit
9fb0981 on a clean clone with an empty HOME took 3422 s, 57 minutes, against the 30 minutes aimed at and
inside CI's limit of 120; the models configuration took 3334 s of it. The trim runs for the unshielded and
shielded coil at slow_cold and fast_hot start only when the band runs free their cores, about 20 minutes in
(the rows' order), and the slow_cold run with the shielded coil ends last. The band deck of this revision
waits after each code step until the bank has settled (runs in `doc/design_failures.rst`), 458 ns a VTUNE
in place of 444 ns; the CI run of commit 9d956ef, with the earlier band deck, took 3238 s, that of commit
8b0fd32 6077 s, and the remote CI of the last landing passed in 5753 s. Every configuration but the models
one passed; every miss of the models configuration, and the planted base-current fault, whose row already
fails without it, are on the pending list.

## Layout

The core, tail DAC, varactor and band bank are drawn in Magic, one Tcl script a block under `layout/`, which
place the PDK's device generators and wire them (`make layout` writes the GDS to `build/gds`). The layout
procedures shared by the four scripts are in `layout/procs/drawing.tcl`. Magic leaves the resistor marker
layers out, and `layout/resistor_layers.py` adds them to the GDS.

| Block | Size | Arrangement |
|---|---|---|
| vco_core | 106 x 46 um | each pair device as two 5-finger units in A B B A order with dummies, halves mirrored, VBN replica below |
| tail_dac | 135 x 267 um | 6 x 8 array of 20 um / 2 um units with the sensed and reference units at its centre and dummies at the row ends, a Metal5 VSS mesh with its pin at the middle, amplifier rows and the 1.0 pF Miller MIM |
| varactor | 69 x 45 um | twelve single-finger PMOS a side, each gate in its own n-well tap ring |
| band_bank | 176 x 42 um | 31 identical slices in one array, ordered 4 ... 3 2 2 1 0 1 2 2 3 ... 4, bit drivers at the end |

Each drawn block has a configuration of kind analog, `signoff/CELL.toml`, with zero DRC errors in the PDK's
KLayout deck, an LVS match and one row on its extraction at the three corners. The rows of
`signoff/rictanktrim.toml` run on the same extraction, capacitance only, with the fingers of each transistor
joined into the schematic's multi-finger device (`make extracted`, `layout/merge_fingers.py`), and 30 fF a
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
| crossings | the configuration of the block benches at the crossings of the ranges (make crossings) |
| spice | the coil model, the tank side (`vco`), the macro (`rictanktrim`) and the estimate of the wiring between the drawn blocks, hand-written |
| rtl | the sequencer and its d_cosim wrapper |
| bench | ngspice decks of the rows and of the blocks |
| model | the Python model, so far the coil and tank Q |
| signoff | the sign-off configuration, its locked limits and the pending list |
| doc | design review, design failures, the crossings and extraction records, layout pictures |
