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
