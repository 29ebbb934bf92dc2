* the schematic of the finger-joining test drawn as two 2-finger devices, which the same fingers also make
.subckt pair A B G VDD VSS
XM1[1] A G B VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 rfmode=1
XM1[0] A G B VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 rfmode=1
XC1 A VDD cap_cmim w=10u l=10u m=1
.ends
