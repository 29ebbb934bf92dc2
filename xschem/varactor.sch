v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=M}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=GP}
T {series mim, over 4x the varactor} 30 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l4 sig_type=std_logic lab=VTUNE}
T {about 50k, keeps q above 40} -230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M1 l=1u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 50 0 0 {name=l5 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 20 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {l 1u for tuning ratio, 2u fingers} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 180 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 150 0 0 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 210 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {tank feed} 20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 180 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -100 150 0 0 {name=l11 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -100 210 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {gate strap} -180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l13 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l14 sig_type=std_logic lab=GM}
T {series mim, over 4x the varactor} 530 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l15 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l16 sig_type=std_logic lab=VTUNE}
T {about 50k, keeps q above 40} 270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 50 0 0 {name=M2 l=1u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 50 0 0 {name=l17 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 520 20 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 50 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {l 1u for tuning ratio, 2u fingers} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 180 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 150 0 0 {name=l21 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 500 210 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {tank feed} 520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 180 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 150 0 0 {name=l23 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 400 210 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {gate strap} 320 170 0 0 0.2 0.2 {}
