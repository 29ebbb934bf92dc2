Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the schematic, from the configuration
``signoff/rictanktrim.toml`` where a bench is named, and otherwise from scratch ngspice runs of the block
that are not committed.

Band bank pull resistors in every slice
---------------------------------------
With a 20 kohm rppd pull on each switch node of every slice, one slice had an off-state Q of about 2, and the 62
resistors loaded the tank. The pulls were moved to one pair per bit, as 150 kohm rhigh, because rppd of that
value added about 1.6 fF on each switch node.

Band bank bit slow to turn on
-----------------------------
With resistors alone on the switch nodes, a bit that turned on kept its switch at zero gate-source voltage
until the nodes had discharged from VDD, tens of nanoseconds for the MSB. A small NMOS pull-down on each
switch node, gated by the bit, fixed it without adding loss.

Band bank Q at slow and hot
---------------------------
The 4 um switch reached a Q of 38 at ss, 1.08 V and 85 C (band_bank_q, run once outside CI). It was widened to
4.5 um (Q 44.6 there), which cost about 3.6 fF of all-off capacitance.

CML buffer tail headroom
------------------------
The first bias (a divider at 0.75 VDD and a 10 um pair) left the tail at 109 mV at slow_cold, and the tail
current fell by about 10%. Widening the pair to 16 um and raising the divider to 0.76 VDD put the tail at
165 mV (buffer_swing, slow_cold).

Varactor bench sign
-------------------
The first correlation in the varactor bench took the sine term with the wrong sign and gave a negative
capacitance. Both phasors are now conjugated.

Buffer bench current
--------------------
The buffer bench first counted the reference's 20 uA in the buffer current. The reference now has a supply of
its own.

Buffer outputs left off the macro's vco instance
------------------------------------------------
The first macro netlist left OUTP and OUTM off the vco instance, and ngspice stopped with too few nodes. The
instance now carries every port of vco.

Start-up bench and the co-simulation
------------------------------------
The start-up bench sized its noise source in a noise analysis and then used ``reset`` before the transient.
Icarus cannot restart a finished simulation, so the sequencer inside the macro lost its ports. The start-up
bench needs no sequencer at tail code 0, so it drives the tank side (``vco``) through kit buffers instead.

Band bench after the VTUNE step
-------------------------------
The varactor gates are biased through 51 kohm into about 0.88 pF, a time constant of about 45 ns. A first
band bench measured the codes at the new VTUNE 13 ns after the step. The bench now starts at 1.0 V, which the
operating point settles, and leaves 16 points (208 ns) after the step to 0.2 V before it measures again.

Tail mirror cascode biased from VBN
-----------------------------------
A cascode on the IREF diode with its gate at VBN sat in triode at fast_hot, where the diode's Vgs is only
0.25 V, and the copy ran 8 to 16% high. IREF is now a plain diode, and a copy of it is held at the IREF
voltage by a replica-biased long cascode.

Tail mirror at one fixed drain voltage
--------------------------------------
The tail node falls by about 56 mV from code 0 to code 31 at slow_cold as the pair's Vgs grows, so a mirror
held at one drain voltage missed code 31 by 3.4%. An amplifier now forces the bus reference drain to the
filtered tail voltage.

Tail groups on the IREF diode
-----------------------------
A 16-unit gate line dumping its charge onto the 20 uA diode took tens of nanoseconds to recover. The gate
lines now switch to a bus driven by a follower inside the regulation loop.

Tail amplifier input pair in triode
-----------------------------------
The first level shift of the bus amplifier was too large and left its input pair in triode at slow_cold.
Short, wide PMOS shifters and a long, narrow NMOS pair fixed it. Its loads moved to weak inversion
(w=80u l=4u), which brought the offset from about 15 mV to the residual listed as pending.

Bus loop held off with EN
-------------------------
With the bus loop pulled to VSS while EN was low, it needed about 160 ns to slew after EN. EN now switches only
the gate lines and the loop stays biased.

Bus loop compensation
---------------------
A tail filter of 10 or 27 ns gave 30 to 60% start-up overshoot, and a grounded capacitor on the reference drain
made the loop oscillate at low frequency. The 60 ns filter was kept with Miller compensation, and cutting the
Miller capacitor from 2.4 pF to 0.6 pF brought the error 112 ns after a code step below 2%.

Core coupling and gate resistor
-------------------------------
A 216 fF coupling capacitor gave a loop gain of 1.29 instead of 1.50 against a pair gate of about 140 fF, and a
9.4 kohm gate resistor loaded the tank. The coupling is about 8 times the gate, and the resistor about 21 kohm.

Code 0 above 440 mV at 2.60 GHz with the shielded coil
------------------------------------------------------
With a base current of 13 units the first whole-circuit trim (trim, typ, shielded coil at band code 3) ended
at code 0 with 511 mV. The tail node's capacitance turns the pair current into pulses, which give about 14%
more fundamental than the square-wave estimate. The base current was cut, and the core pairs widened to keep
the loop gain at code 0 for start-up with the unshielded coil at fast_hot.

Core widened too far
--------------------
Pairs of 90 um at 11 units started in 49 ns at fast_hot (startup), but the core then took about 93 fF more
in oscillation against the 59 fF that the small-signal bench showed, and the band top fell to 2.593 GHz at
typ with the shielded coil (band, typ). The pairs are 75 um at a base of 10 units (0.20 mA), and the fixed
MIM gave up 46 fF of its 60 fF. A trial at 10 units with 90 um pairs had started in 63 ns at fast_hot with
the unshielded coil.

Replica gate at VREF
--------------------
With its gate at VREF the replica sat at 0.54 to 0.64 V, above the comparator's range, because weak-inversion
followers have little Vgs. The replica gate moved to the upper tap (0.60 V) of a three-resistor divider of
VREF, so the threshold stays a ratio of VREF.

Detector bench loop variables
-----------------------------
Vectors made with ``let`` disappeared once each transient made a new plot, so ``alterparam`` got an empty
value. The loop state is kept in ``set`` variables.

False comparator offset
-----------------------
A 20 mV preconditioning step through 5 kohm and 1 pF still had 27% left at the decision and showed as a 6.9 mV
offset. The step is earlier, smaller (6 mV) and through 2 kohm.

State-dependent comparator offset
---------------------------------
A NOR SR latch placed directly on the StrongARM outputs loaded them differently with the held state, which
gave about 0.2 mV of offset. Inverters in front of a NAND latch make the loading symmetric.

StrongARM kickback
------------------
The large StrongARM input pair kicked DET by 110 mV and REP by 45 mV, and their unequal recovery moved the trip
by tens of mV. A weak tail made the decision too slow for one clock period. A static preamplifier now sits in
front, which also brought the offset sigma from 0.96 to 0.46 mV.

Preamplifier recovery
---------------------
With 100 kohm loads the preamplifier recovered too slowly from the StrongARM's kick and left about 2 mV of
memory offset. 40 kohm loads and a smaller StrongARM pair removed it.

Trip drifting with temperature
------------------------------
With the replica at 3.5 times the detector's per-device current the trip fell by about 1% from -20 to 85 C.
A ratio of 3.0 holds it to 0.12 to 0.18% (detector_trip).

Varactor without its well loss
------------------------------
The first varactor (one sg13_lv_pmos a side, w=14u l=1u ng=7) showed a Q above 10,000 with the kit's default
model, which has no well resistance. Under the RF model (rfmode 1) its Q at 2.45 GHz was 1.1 and the bottom
code no longer tuned (-0.4% from 0.2 to 1.0 V), with the band bottom at fast_hot rising to 2.31 GHz. The RF
model charges the well resistance per finger and per width, so the varactor is now twelve single 5 um fingers
of 0.3 um a side, each in its own n-well tap ring. The extraction gives Q of 32 and 13 at 0.2 and 1.0 V
(varactor_tune, signoff/varactor.toml, typ).

Core pairs under the RF model
-----------------------------
With rfmode 1 on the core pairs the code-0 loop gain at the start-up point fell by about 5% (1.108 to 1.055
at fast_hot with the unshielded coil, loopgain on the schematic), more than the 2% that would let the default
model stand, so the pairs keep the RF model. Finger counts of 6, 12, 24 and 30 and pair widths of 50 to 75 um
moved it by no more than 2%. The bank switches moved a band edge by 0.6% under the RF model and keep the
default one.

Extraction pulling the band down
--------------------------------
With the four blocks extracted the band top at slow_cold fell from 2.634 to 2.548 GHz (small-signal sweep of
the tank side). Most of it is the core's own wiring, 67 fF on each of P and M against an estimate of 6 fF,
mainly sidewall capacitance between the source and drain strips of the fingered pairs, and the bank's
all-off capacitance, 76 fF against 50 fF. The pairs went from 60 to 50 um and the estimated wiring between the
blocks from 60 to 30 fF a side, since each drawn block now brings its own. The top at slow_cold is back at
2.661 GHz and the bottom at fast_hot at 2.250 GHz (small-signal, extracted).

Bus loop with its Miller capacitor across the break
---------------------------------------------------
The bus amplifier's 0.6 pF Miller capacitor ran from VC to the replica drain, so it closed a second, positive
loop round the amplifier once the follower's gate was broken for the loop-gain run. The return ratio then had a
right-half-plane pole, its phase rose to 210 degrees at unity gain, and the margin read from it was about 25
degrees. The compensation is now 7 pF (a 70 um MIM) from VC to VSS with 2.4 kohm in series, which gives 53 to
73 degrees over codes 0 and 31 at every corner (dac_loop on the schematic). Magic's MIM generator clips each
side to 30 um unless its wmax and lmax are raised, which first left VC unconnected in the layout.

Simulation time under the RF model
----------------------------------
With the RF model on 28 devices of the tank the band run took 45 to 48 min of CPU (was 16 to 22), because the
non-quasi-static model takes four to five times as many time points at full swing. With reltol 1e-3 it took
16 min. The band figures moved by at most a sixth of their margins, the band step by more than a tenth, so the
band bench kept reltol 1e-4 and the others used 1e-3; later, for CI time, the band bench moved to 1e-3 as
well (review row V5 in the design review).

Band frequency against the time step
------------------------------------
A 40 ns start of the tank side gave 2.3059, 2.3100 and 2.3161 GHz at maximum steps of 5, 10 and 20 ps. The
band bench keeps 10 ps, which reads about 0.2% high against 5 ps.

Floating bias pin in the extraction
-----------------------------------
The tail DAC's VBN port connects to nothing inside the block. On the schematic ngspice accepted it, but the
extracted netlist left the loop-gain bench's reference copy with a floating node and no operating point. The
bench now ties that pin to ground through 1 Gohm.

Start-up near a loop gain of one
--------------------------------
At fast_hot with the unshielded coil the code-0 loop gain is about 1.08 and the swing settles near 75 mV, so
the first crossing of 90% of the final swing depends on where the final window sits (108 ns with a window at
250 to 300 ns, 190 ns with one at 210 to 250 ns). The start-up bench keeps the late window.

Code-0 loop gain short of 1.1 at fast_hot
-----------------------------------------
The code-0 loop gain at the start-up point (band code 31, VTUNE 1.0 V, unshielded coil) stays under 1.1 at
fast_hot. The base current cannot rise, because code 0 with the shielded coil at 2.60 GHz already gives
close to 420 mV. Three attempts were run on the small-signal sweep of the tank side, each against the band
edges and the bottom code's tuning:

#. Varactor geometry: single fingers of 0.2 um (16 a side) raised the loop gain from 1.10 to 1.15 with the
   default core model, but the bottom code tuned by 2.3% small-signal at slow_cold, about 1.8% in
   oscillation. Twelve fingers of 0.3 um a side were kept.
#. Pair width and fingers under the RF model: 50, 60 and 75 um, 6 to 30 fingers, gave 1.013 to 1.057 at
   fast_hot on the schematic. Wider PMOS alone (80 um) gave 1% more but put the band top under 2.60 GHz.
#. Gate bias resistors of the NMOS pair from 40 to 80 um of rppd gave 0.5% more.

With the extraction the figure was 1.076, and the start-up row (at most 200 ns) was still met. The base now
follows the band code (start-up at low supply and heat, below), which meets the row.

Extracted transients past CI's limit
------------------------------------
With the four drawn blocks extracted, the models configuration did not fit CI. Magic extracts every finger as
a device of its own, so the tank side held 863 MOS devices (about 150 on the schematics), 64 of them under the
RF model, and 1775 wiring capacitors. The band runs had used 43 min of CPU each without finishing when the run
was stopped, and a start-up run at slow_cold passed its time-out. The configuration runs the schematics instead,
with the tank wiring of the drawn blocks as an estimate of 90 fF a side at the level above. That value puts the
small-signal band bottom at fast_hot at 2.2506 GHz against 2.2500 GHz on the extraction. The top of the band
comes out about 1.2% higher than on the extraction (2.694 against 2.661 GHz at slow_cold), because the
extraction adds most at the bank's all-off state.

Fix: the configuration runs the drawn blocks on their extraction again, with the fingers of each schematic
transistor joined into one multi-finger instance (layout/merge_fingers.py, make extracted). The script keeps
every wiring capacitor, MIM and resistor segment of signoff's extraction and sums each finger's own junction
areas and perimeters on each terminal; a group of fingers that does not add up to a schematic device stops the
build. The core pairs then run as the schematic's 10-finger RF devices rather than as ten single-finger ones,
which is the kit model's description of a multi-finger device. The estimate at the level above is back to
30 fF a side, for the wiring between the blocks only.

Bias start-up close to its limit at slow_cold
---------------------------------------------
The bias_startup bench gave 948 to 975 ns at slow_cold (limit 1000 ns), and in one CI run no value at all:
the tail current came up from below and never crossed 102% of its final value, so the crossing measure
found nothing. Two delays added up after the supply ramp: the cascode bias chain (NC through M6, a 0.5/8 um
trickle device) needed about 250 ns to turn on, and only then did DB rise to VDD and the bus amplifier slew
VC from 0 to 0.84 V into its 8.4 pF compensation capacitor, about 640 ns, slowing near the top as its PMOS
load ran out of headroom.

Fix: a start-up device M61 (NMOS 8/0.5 um, drain VDD, gate DB, source VC) pulls VC up while DB sits at VDD,
that is while the replica unit carries no current. In regulation DB is about 0.2 V and VC 0.5 to 0.84 V, so
its gate is below its source and it is off; it adds about 30 fF to VC. A larger trickle device M6 was tried as
well (1/2 um and 0.5/2 um) and left out: it moved the tail current by 0.4 to 1.6%, through the cascode bias
of the reference branch. An NMOS from VDD to NC with its gate on N1 also shortened the dead time, and was
left out because it leaked at fast_hot (0.6% more tail current). With M61 alone the bench gives 256.5, 579.8
and 169.5 ns at typ, slow_cold and fast_hot (signoff sim bias_startup, schematic). The settling time is now
the last time point outside 2% of the final current, which needs no crossing.

Decision before DET has settled
-------------------------------
The decision bench, built for review fault R7, steps the tail code from 16 to 8 on a rising CLK edge and reads
DET less REP over the 2 ns before the comparator's decision 112.5 ns later. On the extraction (shielded coil,
trim band point) it is 1.82, 1.50 and 0.27 mV from its value 200 ns later at typ, slow_cold and fast_hot,
after a step of 67 to 70 mV, against the 0.5 mV that the review asks (the comparator's offset is 0.5 mV at
1 sigma). The value 8 and 9 clocks after the decision differs by 0.02 to 0.04 mV, so the reference is
settled. The residual is 2 to 3% of the step. A probe run of the same bench at typ on the extraction, with BUS,
VC and the DAC gates saved, shows BUS and VC back within 1 mV 25 ns after the step, while DET less REP decays
with a time constant of about 28 ns (18.6 mV off 50 ns after the step, 3.1 mV off 100 ns after it). The
residual is therefore the detector's: its hold node (about 1 pF pulled down by a sink of about 3.3 uA) and the
follower gates' bias network (about 30 kohm and 0.5 pF). Nothing is mended yet: a larger sink moves the trip
amplitude, a smaller gate resistor loads the tank, and a longer settle count changes DONE and the trim
bench's length; each needs the trip and trim runs again.

First attempt, not adopted: the hold capacitors C5 and C6 halved in area (26 to 18.4 um a side), in a copy
of the schematic netlist of the decision bench (run once each, typ and slow_cold, shielded coil). The error
fell from 1.74 to 1.22 mV at typ and from 1.68 to 1.58 mV at slow_cold, still three times the 0.5 mV asked,
so the hold node is not the main time constant. A probe run of the same bench at typ (schematic, DET, REP and
the tank's common mode averaged over 2 ns at the same phase of CLK) shows the tank's common mode settled
within 20 ns of the step, DET still 3.0 mV above its settled value at the decision and drifting by a further
2 mV between 300 and 465 ns, and REP, which the code step does not drive directly, 8 mV up 55 ns after the step and 1.3 mV
up at the decision. Both point to the follower gates' bias networks: DET's gates (30 kohm to TAPD with the
0.5 pF coupling capacitor and the followers' gate capacitance) and the replica's gate (30 kohm and 1 pF to
TAPR, which itself sits behind the divider's resistance of about 15 kohm), so the comparator's kick and the
detector's own charge reach them and leave with time constants of 20 to 70 ns. Next: a stiffer divider and
a smaller replica gate resistor, with the trip bench and the trim runs repeated at every corner.

Probes of the same bench at typ and slow_cold (schematic netlists of this revision, the peak differential
swing and the 2 ns averages of DET, REP, TAPD, TAPR, the tail node and the tail DAC's filtered sense node
TAILF every 25 ns) split the residual by corner:

- At typ the tank's swing is settled at the decision (670.2 mV against 670.1 mV 225 ns later). DET is 3.0
  mV high: 1.3 mV of it is TAPD, which the detector gates' charge lifts by up to 12 mV through R1 and R2
  after the step, and 1.7 mV is DET less TAPD itself, which decays with about 33 ns, the gate bias resistor
  (30 kohm) on the coupling capacitor and the followers' gates. REP is 1.3 mV high behind TAPR (0.9 mV).
- At slow_cold the swing is still drifting down at the decision (647.9 mV, 645.5 mV 225 ns later) while
  TAILF settles with about 130 ns: the tail DAC's drain-voltage sense filter (rhigh of 107 kohm nominal on
  600 fF) and the tail node settle together, so DET is 1.15 mV high and REP 0.53 mV low.

Attempts on copies of the schematic netlists, run once each with the decision bench (shielded coil):

- Second attempt, not adopted: the detector gate resistors R1 and R2 halved to 15 kohm: 0.526 mV at typ and
  1.30 mV at slow_cold. With the replica's gate resistor R3 halved as well: 0.709 mV at typ, worse, because
  REP then follows TAPR's bump sooner. R1 and R2 at 12 kohm alone: 0.306 mV at typ. The lower resistors load
  the tank: the code-0 loop gain at fast_hot with the unshielded coil fell from 1.046 to 1.036 with 15
  kohm (loopgain), on a row that is already short of 1.1.
- Third attempt, not adopted: R1 and R2 at 12 kohm and the tail sense filter four times faster (rhigh 9 um
  in place of 36 um): 0.583 mV at slow_cold, but 0.939 mV at typ, where the faster sense moves the tail
  with the step. The bus loop kept 61 to 75 degrees of phase margin (dac_loop at the three corners, codes 0
  and 31).

No variant meets 0.5 mV at both corners, and each costs loop gain on the unmet start-up rows, so the circuit
is unchanged and the row stays on the pending list. The probe shows how late a decision would meet it on the
present circuit: at typ DET less REP is 0.63 mV from its settled value 135 ns after the step and 0.19 mV
after 160 ns; at slow_cold 1.10, 0.77, 0.55 and 0.40 mV after 135, 160, 185 and 210 ns. A later decision
is what the probes support: a settle count of 9 clocks in place of 5 (decision 212.5 ns after the code
change) would meet it at both corners on the present circuit, but moves DONE by 20 clocks and lengthens
every trim run by 500 ns; the faster tail sense filter would shorten what slow_cold needs. Neither is
built.

CI near its limit
-----------------
The CI run of commit 8b0fd32 took 6077 s on 8 cores. The whole-circuit trim bench was the cause: each of its
six runs simulated 925 ns of the macro at full swing with the varactor and core pairs under the kit's RF model,
whose non-quasi-static network (five points a device) makes about 2.5 times the work of the default model
(the trim deck cut to 250 ns, typ, unshielded coil, schematic, run once each: 303 s with the RF model, 121 s
without it, 219 s and 249 s with it on the core or the varactor alone). A larger trtol changed nothing, and a
20 ps time step saved 17% over the same 250 ns. The slow_cold runs took over an hour, and the trim runs start
only after the start-up and band runs have freed their cores.

Mended in the trim deck, from runs of the schematic netlists that the CI run of commit 1de0b15 wrote (the
same circuit as now), eight ngspice runs sharing the 8 cores, CPU time from /usr/bin/time:

- START at 22 ns in place of 100 ns, so that code 16 is set at 80 ns and DONE rises at 705 ns, and the swing
  read over 760 to 800 ns, 55 ns after DONE, in place of 835 to 925 ns: 800 ns simulated in place of 925.
  At slow_cold with the shielded coil under gear integration: code 1 and 406.263 mV against 406.246 mV from
  the old deck, 3946 s of CPU against 4462 s. At fast_hot with the unshielded coil: code 10 and 413.919 mV
  against 414.118 mV. The swing over the last 20 ns alone agreed with the 40 ns window to 0.03 mV in all six
  runs below.
- Trapezoidal integration in the trim deck alone (a later .option in the deck wins over the configuration's
  gear): at slow_cold with the shielded coil 406.389 mV and 1863 s against gear's 406.263 mV and 3946 s on
  the same deck. With both changes the six runs gave code 8 and 395.885 mV (typ, unshielded; CI run 8 and
  395.841), code 1 and 406.542 mV (typ, shielded; 1 and 405.676), code 8 and 401.794 mV (slow_cold,
  unshielded; 8 and 401.848), code 1 and 406.389 mV (slow_cold, shielded), code 9 and 390.014 mV (fast_hot,
  unshielded; 10 and 414.118) and code 1 and 398.279 mV (fast_hot, shielded; 1 and 397.052), with 1131 to
  1863 s of CPU each. Gear damps the oscillation a little and trap does not, so trap reads the swing up to
  1.2 mV higher. At fast_hot with the unshielded coil the code-10 swing lies close to the trip amplitude (the
  trip bench's mean at fast_hot is 414.0 mV, measured with the shielded coil at 2.60 GHz; not run at this
  coil's band point), and the last decision goes the other way: code 9 in place of 10, 390.0 in place of 414.1 mV,
  both inside 360 to 440 mV and one LSB apart. Everywhere else the code is the same and the swing within
  1.2 mV, under a tenth of its margin (at least 33 mV). Adopted; the CI run of commit 9d956ef gave the same
  six codes and swings and took 3238 s in all, the trim runs 20 to 33 min each.

Tried for the band bench and not adopted:

- Points of 9 ns, with the period count starting 4.5 ns after the code step in place of 6.5 ns (run once at
  slow_cold with the unshielded coil and at typ with the shielded coil): every code within 0.12% of the 12 ns
  run except code 16 at slow_cold, 0.63% higher, where bit 3's slice has just turned off and bit 4's turned
  on. A run with 14 ns points (8.5 ns settling, slow_cold, unshielded) put code 16 0.055% above the 12 ns run
  and the largest step, 15 to 16, at 1.159% against 1.236%. The six corners and coils with 14 ns points
  (schematic netlists of the CI run of commit 9d956ef, run once each) gave largest steps of 1.084 and 1.035%
  at typ, 1.159 and 1.147% at slow_cold and 0.995 and 0.928% at fast_hot (unshielded and shielded), band
  edges within 0.02% of the 12 ns runs. 18 ns points at slow_cold with the unshielded coil gave 1.097%, and
  moved every code from 0 to 15 down by 0.01 to 0.1% against 14 ns (the codes above 15 by less than 0.04%):
  the first half of the sweep is still settling slowly, probably the off slices' bottom plates, which the
  swing pumps and only the rhigh bias resistors restore. The band step is therefore not settled at 12, 14 or
  18 ns (1.236, 1.159 and 1.097% at slow_cold, unshielded); the method that replaced the 12 ns points is in
  the next section.
- Trapezoidal integration in the band deck: the frequencies rose by 0.1 to 0.3% against gear on the same
  9 ns deck, more than a tenth of the band edges' margins, so the band bench keeps gear.

Band steps read before the bank had settled
-------------------------------------------
The band bench counted the code up in points of 12 ns from 60 ns after a weak start kick, and read each code
from 6.5 ns after its step. It gave 1.236% for the step from 15 to 16 at slow_cold with the unshielded coil,
over the 1.2% limit. Runs of the same schematic netlists (slow_cold, unshielded coil, VTUNE 1.0 V, one
ngspice each, the codes held by kit buffers as in the bench) found two causes:

- The oscillation had not started when the sweep began: with the 20 uA kick the swing was still 30 uV at
  60 ns and reached its final size only at about 80 ns, so the first codes were read during start-up.
  After that the bias networks of the core gates and of the tail's sense filter settle over some 300 ns
  and pull the frequency down by 0.6% in all (code 15 held from the start: 2.3847 GHz at 100 ns,
  2.3753 at 200, 2.3722 at 300 and 2.3708 at 480 ns).
- A bit that turns off is slow: its switch nodes rise through one 150 kohm resistor shared by all of its
  slices. Held codes 7, 8, 15 and 16 in turn (one run, 4-period windows every 1.6 ns): after 7 to 8 (bits 0
  to 2 off) the frequency settled within 0.01% in about 17 ns, after 15 to 16 (bits 0 to 3 off) it was 0.19%
  low 6.5 ns after the step, 0.06% low after 30 ns and 0.03% after 50 ns, and settled after about 80 ns.
  A bit that turns on settles within 4 ns. With codes held from the start for 480 ns the step from 15 to
  16 is 0.85% (2.3708 and 2.3508 GHz).

The bench now starts the oscillation with a kick of 0.3 pC, near its final swing, reads the first code at
100 ns, and waits after each step by the highest bit that has turned off: 56 ns for bit 3 (code 16), 16 ns
for bit 2, 8 and 5 ns for bits 1 and 0, and 4 ns when a bit only turns on, each code read for 8 periods in
5 ns. Each VTUNE run is 458 ns in place of 444 ns. Run once at each corner and coil on the schematic
netlists of this revision (six runs sharing the machine with up to three others, 17 to 23 min of wall time
each): largest steps of 0.898 and 0.854% at typ, 0.985 and 0.945% at slow_cold and 0.820 and 0.783% at
fast_hot (unshielded and shielded), band edges within 0.2% of the old deck. The same deck with every wait
doubled and the first code at 200 ns (slow_cold, unshielded, 34 min) gave 0.938% in place of 0.985%, and
the codes read up to 0.5% (VTUNE 1.0 V) and 0.2% (0.2 V) lower near code 0, because the slow drift above
still runs during the sweep. It adds to every step, so the bench reads the steps up to 0.07% high, on the
safe side of the limit, and the top of the band, code 0 at 0.2 V, up to 0.2% high against 5% of margin.

The same deck on the extraction (``extracted/rictanktrim.toml``) is not settled: its steps alternate around
every code that turns a bit off, because the drawn wiring of each bit's switch nodes adds capacitance behind
the bias resistors, and its largest steps read 1.22 to 1.29% (``doc/extracted.rst``). The waits have to be
measured on the extraction; not done yet.

Start-up bench timing a failed start
------------------------------------
The start-up bench took 90% of whatever swing it found at the end, so a tank that never started still printed
a time. At tt, 1.08 V and 85 C with the unshielded coil the swing settled at 1.4 mV (schematic, gear) and the
bench printed 106.6 ns (design review, B1). The bench now prints no time unless the final swing is at least 30
times the noise swing before enable and at least 50 mV, where the pairs begin to switch, its envelope holds
within 5% over the last 50 ns and it runs between 1.8 and 3.2 GHz. A first version compared the final swing
with the swing 2 to 12 ns after enable, which the shielded coil at fast_hot has already grown by then (8.1 mV,
against 224 mV at the end), and failed that start. At the crossing on the extraction (``signoff sim
crossings/crossings.toml startup --corner typ_hot_low --at pgs=0``) the swing is 16.3 mV at the end and
falling, 32% below the window before it, and the run fails.

Gear reading the frequency low
------------------------------
Gear integration damps the tank numerically. A kicked start of the tank side at typ with the shielded coil on
the extraction (60 ns, frequency over 40 periods from 40 ns, one ngspice run each) read 2.2359 GHz with gear
at a 10 ps maximum step, 2.2468 GHz with trap at 10 ps and 2.2503 GHz with trap at 2 ps. Gear at 10 ps reads
0.64% low and trap 0.15% low, and trap took 9,519 time points against 20,702. The start-up, band and decision
decks now integrate with trap, as the trim deck did already. The band edges read about 0.5% higher than with
gear, which takes the margin at the bottom of the band at fast_hot.

Varactor stiffening the transient
---------------------------------
The kit's RF card runs the varactor's channel as a non-quasi-static network of five collocation points, whose
fastest mode is near 1 ps at 0.3 um. In accumulation it carries almost no charge, and the step control chases
it in bursts. The 60 ns kicked start-up (typ, shielded coil, schematic, gear) took 27,678 time points against
3,075 with a quasi-static copy of the card. Finger widths of 3 to 10 um, counts of 6 to 20 and lengths of 0.2
to 0.4 um were tried (12,801 to 31,154 points). Only the length moves it, and the card's well and bulk
resistance grows with length (Q at 1.0 V 8.1 at 0.4 um against 11.8 at 0.3 um), so the geometry is unchanged.
A larger chgtol (1e-13) halved a kicked start but left the band deck's points unchanged (37,314 against 37,612
over six codes), and was not adopted.

Single vias in the varactor and core
------------------------------------
The varactor's gates reached their MIMs through six single via3 and via4 stacks a side, about 3.75 ohm in
series, and the core's drain straps and gate risers used single cuts (about 5.6 ohm from P to its drains and
26 ohm from the coupling MIM to the gates). Neither shows in a capacitance-only extraction. The varactor now
has a metal4 sheet with 92 via3 and 92 via4 a side, and the core has 3 x 3 via arrays on 1.6 um straps and
risers and two vias on every source strip (1.3 and 6.8 ohm). With resistance extracted (copies of the block
configurations with parasitics = "rc", run once) the varactor's Q at typ rose from 28.0 and 11.0 to 30.5 and
11.9 at 0.2 and 1.0 V, and core_gm at typ from 1.671 to 1.690 mS against 1.704 mS capacitance only. The core
gained 2 fF of differential capacitance.

Tail DAC loop broken inside its compensation
--------------------------------------------
The 8.4 pF shunt capacitor from VC replaced a 0.6 pF Miller capacitor only because the dac_loop bench broke
the loop at the follower's gate, inside the Miller path (entry above). The bench now breaks the loop at both
gates of the amplifier's input pair, with load copies, and the compensation is 1.0 pF in series with 15.8 kohm
from VC to DB. A break at the amplifier output with voltage copies of the loads read 3 degrees, because the
copy of the capacitor fed the injected signal to the measured node. Smaller capacitors were tried: 0.4 pF with
21 kohm gave 46.2 degrees at fast_hot, code 31, and 0.6 pF with 26 kohm limit-cycled in bias_startup at typ
though dac_loop read 88 degrees. The loop now crosses unity at 3.6 to 6.1 MHz against about 27 MHz before, so
a code step settles more slowly: decision_settling at typ on the schematic read 3.80 mV against 1.74 mV.

Tail DAC wiring drops
---------------------
With resistance extracted (a copy of ``signoff/tail_dac.toml`` with parasitics = "rc", run once) the old block
read tail_ratio 7.38% at fast_hot, code 0, over its 5%. The VSS trunk and its pin at the top, the replica's 80
uA on BUS across the array, the IREF diode current past the reference gate tap and a 3.8 mV drop on TAIL
caused it. The redrawn block has a metal5 VSS mesh with its pin at the middle, the sensed and reference units
at the centroid, the replica beside the follower, 1 um IREF and a 1.5 um TAIL trunk, and reads 4.29% at
fast_hot with resistance. Its 0.4 um mesh landings first sat 0.20 um from the next unit's source (54 M4.b
errors) and were cut to 0.3 um.

Band bank with a bias network in every slice
--------------------------------------------
The bank's bits are not binary on the extraction, because each bit's switch nodes run the length of the array
to its drivers (step between codes 7 and 8 1.86 times the mean, bench band_bank_codes on
``signoff/band_bank.toml`` at typ). A redraw gave every slice its own pull-down and 50 um rhigh pull-up, so
that only the bit lines run the array, and via arrays on the tank paths. Its weights came out nearly binary
(largest step 1.08 times the mean) and band_bank_q with resistance extracted rose from 33.0 to 58.2 at typ,
but the 62 pull-ups cut the bank's off-state Q from 67.6 to 17.0 at typ (band_bank_lsb), adding about 8 to 10%
to the tank's loss at code 0. The extraction grew from 163 devices and 723 capacitors to 413 and 3712, and a
band run on it had not finished its first sweep after 59 CPU-minutes. Not adopted. Grouped pull-ups (one for
each group of adjacent slices of a bit, pull-downs per slice), tried once on a copy of the schematic netlist
at typ, gave an off-state Q of 49.9 but weights of 5.22 to 5.80 fF a slice.

The third attempt kept one bias network a bit and moved the slices instead. The old order was symmetric about
the LSB, and every bit's SA and SB tracks started at the far end of the array. With the MSB's sixteen slices
farthest from the drivers and the LSB beside them, and each track starting at its bit's first slice, a bit's
tracks pass about as many slices as it holds. That alone took the largest step from 1.86 to 1.51 times the
mean (typ). The lower bits stayed light, because the wiring at their drivers is a larger share of their few
units, so their unit capacitors were made larger: sides of 3.37, 3.26, 3.19, 3.16 and 3.16 um for bits 0 to 4
against 3.1 um for all, chosen with band_bank_codes on the extraction. At the old 4.4 um slice pitch the larger
units failed TM1.b (TopMetal1 space 1.64 um), so the pitch is 4.64 um. The largest step is now 1.089, 1.082 and
1.148 times the mean at typ, slow_cold and fast_hot, the bank has the same 25 devices after joining, and
band_bank_q reads 49.7 to 69.5 against 52.5 to 73.5.

Band deck time points
---------------------
The first 75 ns of the band deck (typ, shielded coil, six codes, one ngspice each on the extraction) took
23,817 time points and 367 s, with 22% of the points rejected. Joining the parallel copies on the same nets
into one kit device with m (the varactor's 24 single fingers into two devices, a bank bit's switches, the
buffer's 30 tail units, the core's 8 shorted dummies left out) left the points unchanged and cut the time to
273 s, since the work is in evaluating the devices. trtol 20 in place of 7 then took 15,200 points and 173 s.
Against a reference at reltol 1e-4 (and another at a 2 ps maximum step, which agreed to 0.002%), the deck read
the six frequencies 0.12% low before and 0.16% low after, and every step within 0.015%. trtol 40 took 12,392
points and read 0.19% low, and was not taken. A larger chgtol (1e-13) and abstol (1e-9) changed nothing, and
xmu 0.45 moved the steps by up to 0.2%. A whole band run at typ took 18 and 25 min against 38 and 50 min before
(unshielded and shielded, signoff sim beside six other runs).

reltol 2e-3 (the trim deck's) on the whole band deck at typ took 14 and 17 min (unshielded and shielded,
signoff sim beside six trim runs), but moved step_max_pct from 1.053 to 1.035 and from 1.098 to 1.104 against
the CI run of commit c0a5fd7 at reltol 1e-3, up to 0.018 points where the shielded coil at typ has 0.10 of margin
to its 1.2% limit. Not taken.

trtol of one in the trim deck
-----------------------------
In the first 150 ns of the trim deck (typ, shielded coil) trtol 20, 40 and 100 all took 45,828 time points,
against 19,591 with the sequencer, its bridges and d_cosim taken out and the code held by sources, so the
co-simulated sequencer was first taken to hold the step. The cause is ngspice: in any circuit that holds an
XSPICE instance it sets trtol to 1, whatever the options say, unless the option xtrtol is given (its log then
reads "Override trtol to N for xspice 'A' devices"; the string "Reducing trtol to 1" is in the binary). The runs
that showed it, the first four on copies of the trim deck, one ngspice each on the extraction at typ with the
shielded coil:

- the sequencer as 111 XSPICE gates from Yosys in place of d_cosim: 45,609 points in 150 ns (d_cosim 45,344 in
  the same session), so the co-simulation itself costs nothing measurable;
- the code held by sources and no XSPICE instance: 19,636 points; the same with one adc_bridge on the clock
  feeding one XSPICE inverter: 45,885; in the first 60 ns, an XSPICE inverter driven by a d_pulldown and
  connected to nothing analog took 7,694 points against 6,072 without it;
- with that inverter present, trtol 20 and 100, itl4 100 and noopalter gave the same 7,607 points;
- a deck of its own, a resistor and capacitor driven by a 10 MHz sine: 211 points with no XSPICE instance, 437
  with an XSPICE inverter beside it, and 211 again with the inverter and xtrtol 7.

The trim deck now gives xtrtol=20 beside trtol=20, the tolerance measured on the band deck (band deck time
points, above). The trim deck is the only one with XSPICE instances. Its six runs with xtrtol 20 (signoff sim on
the extraction, all six at once beside two band runs on the 8 cores) chose the same codes as the CI run of
commit c0a5fd7 at every corner and coil, with swings of 403.97 and 370.65 mV at typ, 405.52 and 374.78 at
slow_cold and 402.04 and 405.54 at fast_hot (unshielded and shielded coil) against 404.0, 370.7, 405.6, 374.8,
402.0 and 405.6 there. They took 21 to 35 min each, against 37.5 to 98.0 min in that CI run, which ran ten
simulations on the same number of cores.

CI over its limit on the extraction
-----------------------------------
With every transistor row on the extraction, the CI run of commit d1378d8 on a clean clone took 622 CPU-minutes
and 7262 s, over CI's limit of 7200 s. The trim runs took 31 to 89 min each, the band runs 25 to 42 min, the
decision runs 25 to 28 min and the start-up runs 5 to 8 min. The rows' order starts the trim runs only when the
band runs free their cores, so the trim at slow_cold with the shielded coil (89 min) started 32 min in and
ended last, alone. Two changes followed, neither measured in a whole CI run: the trim deck runs at reltol
2e-3 (the first 150 ns of that trim run at reltol 1e-3 and 2e-3, one ngspice each on the CI run's netlists: 69,492 and 50,773 time points, 999 and 801 s, the peak differential swing at 130 to 150 ns 872.1 and 871.9 mV), and CI runs the models configuration with a quarter more simulations than cores, so
that the trim runs start sooner. A schedule of that run's measured times gives about 107 min for the second
change alone and 80 to 90 min with both. The CI run of commit c0a5fd7, with both changes,
parallel copies joined and trtol 20, took 582 CPU-minutes and 6399 s, not the 80 to 90 min of the schedule: the
trim at slow_cold with the shielded coil took 98 min of wall time, started 8 min in and ended last, alone.
With xtrtol 20 in the trim deck (trtol of one in the trim deck, above), the CI run of commit a0d7f4e took 395
CPU-minutes and 3475 s: the trim runs 19.5 to 38.1 min each, the band runs 27.9 to 39.2 min, the decision runs
15.0 to 19.7 min and the start-up runs 7.4 to 9.0 min. Still over the budget of 300 CPU-minutes, with the band
runs now the largest share. The CI run of commit 06e1445, with the trim band points set again, took 374
CPU-minutes and 3415 s. The CI run of commit 5510880, with the base current that follows the band code, took
537 CPU-minutes and 4888 s: the trim runs 34.0 to 42.0 min, the band runs 37.2 to 57.5 min, the decision runs
21.1 to 27.9 min and the start-up runs 8.0 to 10.6 min. The startup bench at typ with the unshielded coil,
alone on the same machine, took 6.7 min there and 4.9 min on commit 06e1445, where the final swing at band
code 31 was 114 mV against 221 mV.

Trim band points off their frequencies
--------------------------------------
The trim and decision decks are to set the band at 2.30 GHz with the unshielded coil and 2.60 GHz with the
shielded one at each corner. A small-signal sweep of the extracted tank side at tail code 0 (the loopgain
bench's circuit with the band code and VTUNE stepped, resonance where the differential admittance's imaginary
part crosses zero, run once on the netlists of the CI run of commit a0d7f4e) put their points at 2.356, 2.316
and 2.307 GHz unshielded and 2.672, 2.681 and 2.664 GHz shielded at typ, slow_cold and fast_hot, 0.3 to 3.1%
high. The points came from a sweep on an earlier netlist and had not been checked since, and the decks printed
no frequency. New points from the sweep, aimed 0.7% under each frequency for the band deck's large-signal offset
at code 31 (2.224 against 2.209 GHz at typ, unshielded), read 2.2942, 2.2975 and 2.2967 GHz and 2.5849, 2.5897
and 2.5842 GHz in the trim deck (signoff sim, extraction), with codes 8, 8 and 9 and 1, 1 and 2 and swings of
400.4, 397.1 and 406.3 mV and 380.3, 393.7 and 402.8 mV; decision_settling read 1.80, 0.59 and 1.48 mV. The
large-signal frequency is thus 0.4 to 0.6% above the sweep with the unshielded coil and 0.1 to 0.3% with the
shielded one, and VTUNE was set again by interpolating the sweep with those offsets. The trim deck now prints
its frequency after DONE (f_ghz). In the CI run of commit 06e1445 the trim runs read 2.3003, 2.2997 and 2.2994
GHz and 2.6000, 2.5988 and 2.5984 GHz, with codes 8, 8 and 9 and 1, 1 and 1 and swings of 398.2, 394.4 and
404.2 mV and 390.3, 387.1 and 374.9 mV; decision_settling read 1.92, 0.57 and 1.62 mV.

Start-up at low supply and heat
-------------------------------
With the unshielded coil at band code 31, VTUNE 1.0 V and tail code 0, the core ran on the base current of 10
units alone, which did not cover the tank's loss hot and at low supply. On the extraction of commit c15340a
(``crossings/startup.toml``, signoff sim) the code-0 loop gain was 0.972 at ss, 1.08 V, 85 C with wcs passives
and 1.024 at ff, 1.08 V, 85 C with bcs passives, and both start-up runs failed. The first ended at 2.13 mV after
300 ns, against 0.38 mV of noise before enable, and was decaying. The second reached 48.6 mV and was still
growing by 18% over its last 25 ns. At tt, 1.08 V, 85 C the loop gain was 0.984. CI had paired slow
transistors with cold only, and run the start-up bench at the crossings at tt alone.

The base cannot rise at every band code, because code 0 with the shielded coil at 2.60 GHz must stay under the
trip. The loss falls as the frequency rises, so the base now follows the band code. BAND3 switches one more
unit and BAND4 two more, gate-switched from the bus like the DAC bits, which gives 10, 11, 12 and 13 units over
the four steps of eight band codes. Runs of the loopgain bench with the base device scaled in copies of the
schematic and extracted netlists chose the steps. At 10 units the loop gain at tt, 1.08 V, 85 C was 1.160,
1.094, 1.033 and 0.984 at band codes 7, 15, 23 and 31 (the bottom of each step), so one step on BAND4 alone
leaves band code 15 under 1.1. With 11 and 12 units the scaled copies gave 1.177 and 1.186 at codes 15 and 23,
and the redrawn DAC gives 1.199 at code 31 with 13 units, since the loop gain grows more slowly than the
current. The tail DAC's array then needs
two more slots. The VBP and IBN copies of the reference, which feed only bias lines, moved to a row of their own
beside the band-step switches, and the single BAND3 unit shares the outermost free pair of slots with the
amplifier's bias unit. The block grew from 135 x 267 um to 138 x 291 um.

At every crossing of 1.08 and 1.32 V with -20 and 85 C and tt, ss and ff transistors the code-0 loop gain is now
at least 1.160 unshielded and 1.450 shielded, and the start-up takes at most 100.6 ns (``crossings/startup.toml``,
crossings record). With the shielded coil at VTUNE 0.2 V, code 0 at the top of the second, third and fourth
steps (band codes 8, 16 and 24) gives 389.7 to 394.3 mV at typ, 376.1 to 389.6 mV at slow_cold and 399.1 to
402.3 mV at fast_hot (startup bench with ``--at pgs=1 --at band=CODE --at vt=0.2``, signoff sim, extraction),
under the lowest trip of the 20 mismatch draws at each corner (404.8, 399.6 and 405.5 mV).

Band deck reading its first codes during the tail's start
---------------------------------------------------------
The base steps at band codes 8, 16 and 24 were checked in the band deck, which holds the tail code at 12 and
waits 16 ns after code 8. At slow_cold with the unshielded coil (signoff sim of copies of the deck on the
extraction) the step from code 7 to 8 at VTUNE 1.0 V read 0.836% with that wait and 1.113% with 150 ns. A copy
that also stepped the tail code down where the base steps up, which holds the tail current at 22 units, read
0.911% and 1.134%, and one with the DAC's band inputs tied low, which has no base step, 0.827% and 1.134%, so
the frequency after code 8 kept falling for more than 100 ns whether or not the base stepped. The CI run of
commit 1fe3a57 then read band_step at 1.372 and 1.340% at typ (unshielded and shielded), over the 1.2% limit,
against 1.053 and 1.098% in the CI run of commit 06e1445. Its steps alternated over the first eight codes of
each VTUNE run, and from code 8 on its frequencies agreed with the earlier run's within 0.02%.

Each VTUNE run of the deck raised EN 2 ns in and read code 0 at 50 ns, while the tail DAC's bus loop was
still bringing the tail current up after EN (about 100 ns), so the first codes were read at a swing, and a
frequency, that was still moving. Copies of the deck at typ with the unshielded coil read 1.053% with the tail
DAC of commit c15340a, whose start is different, and 0.798% with the first code read at 200 ns. EN is now
high in the operating point. The deck then reads 0.781 and 0.716% at typ and 0.769% at slow_cold (unshielded),
with no alternation, and the step from 7 to 8 at slow_cold and VTUNE 1.0 V reads 0.667% with the 16 ns wait
and 0.471% with 150 ns (signoff sim, extraction). In the CI run of commit 5510880 the largest steps are 0.693
to 0.781% at every corner with both coils.

With EN settled a held code's frequency still rises as the bias networks settle with the swing. A copy of the
deck with the code held at 0 (VTUNE 1.0 V, unshielded coil, read at the deck's windows from 50 to 404 ns)
rose by 0.36% at typ, nearly all of it in the first 250 ns, and by 0.86% at slow_cold, still rising at the
end. Each step therefore reads low by the rise between its two reads: at most 0.053% at typ (codes 7 to 8)
and 0.114% at slow_cold (codes 1 to 2). A deck that sweeps only after the rise has settled (about 250 ns
more for each VTUNE run at typ, more at slow_cold) is not built, and the gap stands in the pending list.

Stored tail code out of the window hot at low supply
----------------------------------------------------
The tester procedure stores the code that the sequencer chooses and drives it through TAIL_SET in the product,
but the trim benches ran the search again at every corner, so no bench held a stored code while the supply and
temperature moved. Bench hold (``bench/hold.py``, rows held_swing_hot and held_swing_cold) trims at 27 C and
1.2 V and then holds the code at 85 C and 1.08 V and at -20 C and 1.32 V, on the shielded coil at band code 3
and VTUNE 0.6 V (2.66 GHz). With the tail DAC's 20 uA code step (signoff sim at typ, extraction) the sequencer
chose code 0 at 371.1 mV, and the held code read 351.5 mV hot at low supply, under the 360 mV limit, and 383.8
mV cold at high supply.

At the lowest codes one step was a tenth of the tail current (10 base units and a 1-unit LSB), and moved the
swing by more than 10% (code 0 read 371.1 mV, and code 1 was above the trip). The search leaves the swing
anywhere from one step under the trip (about 411 mV) up to it, so a chip could trim as low as 371 mV, and a
held code then loses about 5% hot at 1.08 V. The code step is now half a unit (10 uA): the bits are 0.5, 1, 2,
4 and 8 units, bit 0 a 2-finger device at a row end of the array in place of a dummy, and the array 4 by 8
units. The base current and its band steps are unchanged, and code 31 adds 15.5 units, more than twice the 6.5
units of code 13, the highest that a trim run in CI chose. At the same point the sequencer then chose code 1
at 392.8 mV, held at 372.0 mV hot and 406.9 mV cold at typ, 368.1 and 403.9 mV at slow_cold (trimmed at 388.8
mV) and 378.7 and 411.0 mV at fast_hot (397.7 mV) (signoff sim, extraction, and the same in the CI run of commit
466acc2).

A first form of the bench held the code in further transients of the trim deck, with ``option temp`` and the
supply source changed between them. After the first transient the sequencer's d_cosim instance warned
"mismatched XSPICE/co-simulator input counts: 10/0" and its outputs stayed low, with or without a reset
between the runs, so TAIL_SET never reached the DAC. Each condition is now a fresh ngspice run, and the bench
fails when the TAIL pins of a held run do not read the stored code.

Over the band at typ (held-code record) the held runs at -20 C and 1.32 V with the unshielded coil were still
falling at 300 ns, by 1.4 to 3.0% in 20 ns, and read up to 478.8 mV; so were those with the shielded coil at
band codes 15 and 31, by 0.5 and 0.9%. Copies of those five decks run for 1000 ns settled at 406.2 to 425.3
mV, within 0.03% in 20 ns at the end; the unshielded ones at band codes 15 and 31 fell from 521.4 and 562.8 mV
at 200 ns to 425.3 and 420.8 mV. What sets the slow fall, a time constant of about 100 ns, was not run down.
The bench now runs a held run again for 2000 ns when its swing moves by more than 0.25% in its last 20 ns, and
fails if it still does.
