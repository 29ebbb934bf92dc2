v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=IBN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=B0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=B1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=B2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=B3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=B4}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {inverter} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 340 0 2 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {inverter} 400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 2 0 {name=l10 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=B0B}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {inverter} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=B0B}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l14 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {inverter} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l18 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=B1B}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {inverter} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=B1B}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l22 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {inverter} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MI7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 0 2 0 {name=l26 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l27 sig_type=std_logic lab=B2B}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {inverter} 2200 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MI8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l29 sig_type=std_logic lab=B2B}
C {devices/lab_pin.sym} 2500 0 2 0 {name=l30 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {inverter} 2560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MI9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 2 0 {name=l34 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 sig_type=std_logic lab=B3B}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {inverter} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MI10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 0 {name=l37 sig_type=std_logic lab=B3B}
C {devices/lab_pin.sym} 340 260 2 0 {name=l38 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 380 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {inverter} 400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MI11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 260 2 0 {name=l42 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 740 290 0 0 {name=l43 sig_type=std_logic lab=B4B}
C {devices/lab_pin.sym} 740 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {inverter} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MI12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l45 sig_type=std_logic lab=B4B}
C {devices/lab_pin.sym} 1060 260 2 0 {name=l46 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {inverter} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l49 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 260 2 0 {name=l50 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {reference unit, plain diode} 1480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1780 260 2 0 {name=l54 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {feeds the pmos cascode bias} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 260 2 0 {name=l58 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2180 290 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {cascode bias, 150 mV extra vsg} 2200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 260 2 0 {name=l62 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l63 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 2540 260 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {copy of the mirror} 2560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} -20 520 2 0 {name=l66 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 550 0 0 {name=l67 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {mirror cascode} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=M6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 520 2 0 {name=l70 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 550 0 0 {name=l71 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 380 520 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {start-up leak, under 1 uA} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M7 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=l73 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 700 520 2 0 {name=l74 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 740 550 0 0 {name=l75 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 740 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {sets the copy drain to iref} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M8 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l77 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1060 520 2 0 {name=l78 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {replica of the reference diode} 1120 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M9 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l81 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1420 520 2 0 {name=l82 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1460 550 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {copy of the reference} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M10 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l85 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1780 520 2 0 {name=l86 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l87 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {holds d1 at iref, long for dibl} 1840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 520 0 0 {name=M11 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 490 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 520 2 0 {name=l90 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2180 550 0 0 {name=l91 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {mirror input} 2200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 520 0 0 {name=M12 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 490 0 0 {name=l93 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2500 520 2 0 {name=l94 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2540 550 0 0 {name=l95 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {mirror cascode} 2560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M13 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 780 2 0 {name=l98 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l99 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 20 780 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {mirror output} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=M14 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l101 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 340 780 2 0 {name=l102 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 810 0 0 {name=l103 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 380 780 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {mirror cascode} 400 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=M15 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 0 {name=l105 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 700 780 2 0 {name=l106 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 740 810 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 780 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {bus reference unit} 760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 780 0 0 {name=R1 w=0.5u l=36u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l109 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1080 810 0 0 {name=l110 sig_type=std_logic lab=TAILF}
T {100k, with C1 60 ns} 1120 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 780 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l111 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 1440 810 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {600 fF, removes 2f ripple} 1480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=M16 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l113 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1780 780 2 0 {name=l114 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {level shift, 0.15 V input} 1840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 780 0 0 {name=M17 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 780 2 0 {name=l118 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2180 810 0 0 {name=l119 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {shifter bias} 2200 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 780 0 0 {name=M18 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 750 0 0 {name=l121 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 2500 780 2 0 {name=l122 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2540 810 0 0 {name=l123 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {shifter bias cascode} 2560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M19 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l125 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -20 1040 2 0 {name=l126 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {level shift, 0.15 V input} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=M20 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 1040 2 0 {name=l130 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l131 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {shifter bias} 400 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=M21 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l133 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 700 1040 2 0 {name=l134 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l135 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {shifter bias cascode} 760 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=M22 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=l137 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1060 1040 2 0 {name=l138 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l139 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1100 1040 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {input pair, long for offset} 1120 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=M23 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l141 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1420 1040 2 0 {name=l142 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l143 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1460 1040 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {input pair, long for offset} 1480 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=M24 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l145 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1780 1040 2 0 {name=l146 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {20 uA tail} 1840 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1040 0 0 {name=M25 l=4u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1010 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 1040 2 0 {name=l150 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2180 1070 0 0 {name=l151 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2180 1040 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {load, weak inversion} 2200 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1040 0 0 {name=M26 l=4u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1010 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1040 2 0 {name=l154 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 2540 1070 0 0 {name=l155 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 2540 1040 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {load, weak inversion} 2560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l157 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l158 sig_type=std_logic lab=CZ}
T {0.6 pF miller, 9 to 17% overshoot} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1300 0 0 {name=R2 w=1u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l159 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l160 sig_type=std_logic lab=DB}
T {2k nulling zero} 400 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M27 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1300 2 0 {name=l162 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l163 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {bus driver, low vgs at ss} 760 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=M28 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l165 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1060 1300 2 0 {name=l166 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {follower bias, 80 uA} 1120 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=M29 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 0 {name=l169 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1420 1300 2 0 {name=l170 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1460 1330 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1300 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {follower bias, 80 uA} 1480 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=M30 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l173 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1780 1300 2 0 {name=l174 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {follower bias, 80 uA} 1840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1300 0 0 {name=M31 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1270 0 0 {name=l177 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 2140 1300 2 0 {name=l178 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2180 1330 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {follower bias, 80 uA} 2200 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1300 0 0 {name=M32 l=0.13u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1270 0 0 {name=l181 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 2500 1300 2 0 {name=l182 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2540 1330 0 0 {name=l183 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 2540 1300 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {gate switch, 5 ns} 2560 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l185 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -20 1560 2 0 {name=l186 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {gate pull-down} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=M34 l=2u w=260u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1530 0 0 {name=l189 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 1560 2 0 {name=l190 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 380 1590 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {13 units, base 0.26 mA} 400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=M35 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l193 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 700 1560 2 0 {name=l194 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 740 1590 0 0 {name=l195 sig_type=std_logic lab=H0}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {gate switch} 760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=M36 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l197 sig_type=std_logic lab=H0}
C {devices/lab_pin.sym} 1060 1560 2 0 {name=l198 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1100 1590 0 0 {name=l199 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1100 1560 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {gate switch} 1120 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1560 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1530 0 0 {name=l201 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1420 1560 2 0 {name=l202 sig_type=std_logic lab=B0B}
C {devices/lab_pin.sym} 1460 1590 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1560 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {gate pull-down} 1480 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l205 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1780 1560 2 0 {name=l206 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {gate pull-down} 1840 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1560 0 0 {name=M39 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1530 0 0 {name=l209 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2140 1560 2 0 {name=l210 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 2180 1590 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1560 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {1 unit} 2200 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1560 0 0 {name=M40 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1530 0 0 {name=l213 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 2500 1560 2 0 {name=l214 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2540 1590 0 0 {name=l215 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 2540 1560 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {gate switch} 2560 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M41 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l217 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} -20 1820 2 0 {name=l218 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l219 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {gate switch} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1820 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l221 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 340 1820 2 0 {name=l222 sig_type=std_logic lab=B1B}
C {devices/lab_pin.sym} 380 1850 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {gate pull-down} 400 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l225 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 700 1820 2 0 {name=l226 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 1850 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1820 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {gate pull-down} 760 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1820 0 0 {name=M44 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l229 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 1820 2 0 {name=l230 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1100 1850 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1820 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {2 units} 1120 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=M45 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1790 0 0 {name=l233 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1420 1820 2 0 {name=l234 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1460 1850 0 0 {name=l235 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 1460 1820 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {gate switch} 1480 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=M46 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l237 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 1780 1820 2 0 {name=l238 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l239 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {gate switch} 1840 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1820 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1790 0 0 {name=l241 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 2140 1820 2 0 {name=l242 sig_type=std_logic lab=B2B}
C {devices/lab_pin.sym} 2180 1850 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1820 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {gate pull-down} 2200 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1820 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1790 0 0 {name=l245 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 2500 1820 2 0 {name=l246 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2540 1850 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 1820 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {gate pull-down} 2560 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M49 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l249 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 2080 2 0 {name=l250 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {4 units} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=M50 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2050 0 0 {name=l253 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 340 2080 2 0 {name=l254 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 380 2110 0 0 {name=l255 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {gate switch} 400 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=M51 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2050 0 0 {name=l257 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 700 2080 2 0 {name=l258 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 2110 0 0 {name=l259 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 740 2080 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {gate switch} 760 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2050 0 0 {name=l261 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1060 2080 2 0 {name=l262 sig_type=std_logic lab=B3B}
C {devices/lab_pin.sym} 1100 2110 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 2080 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {gate pull-down} 1120 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2080 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2050 0 0 {name=l265 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1420 2080 2 0 {name=l266 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1460 2110 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 2080 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {gate pull-down} 1480 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=M54 l=2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 0 {name=l269 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 2080 2 0 {name=l270 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1820 2110 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2080 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {8 units} 1840 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2080 0 0 {name=M55 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2050 0 0 {name=l273 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 2140 2080 2 0 {name=l274 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2180 2110 0 0 {name=l275 sig_type=std_logic lab=H4}
C {devices/lab_pin.sym} 2180 2080 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {gate switch} 2200 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2080 0 0 {name=M56 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2050 0 0 {name=l277 sig_type=std_logic lab=H4}
C {devices/lab_pin.sym} 2500 2080 2 0 {name=l278 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2540 2110 0 0 {name=l279 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 2540 2080 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {gate switch} 2560 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l281 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} -20 2340 2 0 {name=l282 sig_type=std_logic lab=B4B}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {gate pull-down} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2340 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2310 0 0 {name=l285 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 340 2340 2 0 {name=l286 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 380 2370 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {gate pull-down} 400 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2340 0 0 {name=M59 l=2u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2310 0 0 {name=l289 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 2340 2 0 {name=l290 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2340 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {16 units} 760 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2340 0 0 {name=M60 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2310 0 0 {name=l293 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1060 2340 2 0 {name=l294 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1100 2370 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 2340 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {vbn replica feed, always on} 1120 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2340 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2310 0 0 {name=l297 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {bus wiring} 1480 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2340 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1800 2310 0 0 {name=l299 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {tail strap} 1840 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 2340 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2160 2310 0 0 {name=l301 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2160 2370 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {bias line} 2200 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2340 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2310 0 0 {name=l303 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2520 2370 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {sense node} 2560 2270 0 0 0.2 0.2 {}
