* the schematic of the finger-joining test drawn as four single-finger copies of one device (m=4)
.subckt pair A B G VDD VSS
XM1 A G B VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=4 rfmode=1
XC1 A VDD cap_cmim w=10u l=10u m=1
.ends
