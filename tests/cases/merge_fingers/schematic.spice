* the schematic of the finger-joining test: one 4-finger device and the MIM
.subckt pair A B G VDD VSS
XM1 A G B VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1 rfmode=1
XC1 A VDD cap_cmim w=10u l=10u m=1
.ends
