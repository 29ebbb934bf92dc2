v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=M}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=TAIL}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IBN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {gm/Id 16 at 85 C and 130 uA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 2 0 {name=l6 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {gm/Id 16 at 85 C and 130 uA} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 700 0 2 0 {name=l10 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {gm/Id 18 at 85 C, fits 160 fF} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M4 l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l14 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {gm/Id 18 at 85 C, fits 160 fF} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=M}
T {1.2 pF, 8x the pair gate} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=P}
T {1.2 pF, 8x the pair gate} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=VBN}
T {21k, loads the tank by 2%} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=R2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 230 0 0 {name=l23 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 360 290 0 0 {name=l24 sig_type=std_logic lab=VBN}
T {21k, loads the tank by 2%} 400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 260 2 0 {name=l26 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 740 290 0 0 {name=l27 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 740 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {takes the 20 uA dac unit} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=M6 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 260 2 0 {name=l30 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {x4 so vbn slews in ns} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M7 l=0.13u w=37.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 260 2 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l35 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {pair density at 80 uA} 1480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=R3 w=1u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l37 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {2.4k, tail near 180 mV} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l39 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 550 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {tank wiring} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 520 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 0 {name=l41 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 360 550 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {tank wiring} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 520 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 550 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {tail strap} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 520 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1080 490 0 0 {name=l45 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {gate wiring} 1120 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 490 0 0 {name=l47 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 1440 550 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gate wiring} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {bias line} 1840 450 0 0 0.2 0.2 {}
