* a bank of ideal capacitors for the code bench's test: 50 fF fixed and one capacitor a bit, the bit's voltage
* setting the conductance in series with it (1.2 S when high, none when low), with the bit weights in fF set by
* the parameters w0 to w4
.subckt band_bank P M B0 B1 B2 B3 B4 VDD VSS
cfixed P M 50f
b0 P n0 i = v(P, n0) * v(B0, VSS)
c0 n0 M {w0 * 1f}
r0 n0 M 1e12
b1 P n1 i = v(P, n1) * v(B1, VSS)
c1 n1 M {w1 * 1f}
r1 n1 M 1e12
b2 P n2 i = v(P, n2) * v(B2, VSS)
c2 n2 M {w2 * 1f}
r2 n2 M 1e12
b3 P n3 i = v(P, n3) * v(B3, VSS)
c3 n3 M {w3 * 1f}
r3 n3 M 1e12
b4 P n4 i = v(P, n4) * v(B4, VSS)
c4 n4 M {w4 * 1f}
r4 n4 M 1e12
.ends
