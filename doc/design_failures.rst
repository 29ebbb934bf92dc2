Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the schematic.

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
