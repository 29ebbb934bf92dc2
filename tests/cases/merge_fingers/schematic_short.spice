* the schematic of the finger-joining test with six fingers, two more than the extraction holds
.subckt pair A B G VDD VSS
XM1 A G B VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1 rfmode=1
.ends
