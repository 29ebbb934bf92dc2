* outside tank coil, lumped spiral model
* pgs = 0: unshielded coil, pgs = 1: patterned ground shield (no Rp, Cs 18 fF, Cp 123 fF)

.subckt coil P M VSS
lcoil P mid 8.2n
rcoil mid M 13.4
ccoil P M {pgs > 0.5 ? 18f : 26f}
cport_p P VSS {pgs > 0.5 ? 123f : 102.7f}
cport_m M VSS {pgs > 0.5 ? 123f : 102.7f}
* substrate loss of the unshielded coil only
rport_p P VSS {pgs > 0.5 ? 1e15 : 1.7k}
rport_m M VSS {pgs > 0.5 ? 1e15 : 1.7k}
.ends
