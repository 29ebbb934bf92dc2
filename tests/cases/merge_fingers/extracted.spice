* an extraction in the form Magic writes, made for the finger-joining test: four fingers of one pair device, drawn with
* source and drain exchanged on alternate fingers, a shorted dummy, a MIM and a wiring capacitor
.subckt pair A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X1 B G A VSS sg13_lv_nmos ad=3p pd=6u as=4p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X2 A G B VSS sg13_lv_nmos ad=5p pd=10u as=6p ps=12u w=5u l=0.13u pre_layout=0 rfmode=1
X3 b g a VSS sg13_lv_nmos ad=7p pd=14u as=9p ps=18u w=5u l=0.13u pre_layout=0 rfmode=1
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u pre_layout=0
X5 A VDD cap_cmim l=10u w=10u
Cw0 A B 1.5e-15
.ends pair
