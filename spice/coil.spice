* outside tank coil, lumped spiral model
* pgs = 0: unshielded coil, pgs = 1: patterned ground shield (no Rp, Cs 18 fF, Cp 123 fF)

.subckt coil P M VSS
lcoil P mid 8.2n
rcoil mid M 13.4
ccoil P M {pgs > 0.5 ? 18f : 26f}
cport_p P VSS {pgs > 0.5 ? 123f : 102.7f}
cport_m M VSS {pgs > 0.5 ? 123f : 102.7f}

* substrate loss of the unshielded coil. The spiral reaches the substrate only through its oxide, so each Rp
* has a 10 pF block in series: 6.5 ohm at 2.44 GHz against 1.7 kohm, and no DC path from the tank to VSS.
rport_p P substrate_p {pgs > 0.5 ? 1e15 : 1.7k}
rport_m M substrate_m {pgs > 0.5 ? 1e15 : 1.7k}
cblock_p substrate_p VSS 10p
cblock_m substrate_m VSS 10p
.ends
