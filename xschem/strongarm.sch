v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=29.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=PRETAIL}
T {about 10 uA, tracks vdd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M24 w=96u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=PRETAIL}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {area for offset, static gate} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M25 w=96u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l7 sig_type=std_logic lab=PRETAIL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {area for offset, static gate} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=1e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l11 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 960 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {40k load, recovers in a few ns} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R3 w=1e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {40k load, recovers in a few ns} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {limits peak current} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l21 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {small, low kickback} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l25 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {small, low kickback} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 220 0 0 {name=l28 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l29 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 220 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {latch, long for match} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l31 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 300 220 0 0 {name=l32 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 340 250 0 1 {name=l33 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 340 220 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {latch, long for match} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M6 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l35 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 620 220 0 0 {name=l36 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 660 250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 220 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {latch, long for match} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l39 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 940 220 0 0 {name=l40 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 980 250 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {latch, long for match} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l43 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l44 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {reset, small load} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l47 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l48 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {reset, small load} 1640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l51 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l52 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 220 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {reset, small load} 1960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 190 0 1 {name=l55 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l56 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 220 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {reset, small load} 2280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l60 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 470 0 1 {name=l61 sig_type=std_logic lab=OAN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {equal load on both sides} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l63 sig_type=std_logic lab=OAN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l64 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 340 470 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 440 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {minimum, light load} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 440 0 0 {name=l68 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 660 470 0 1 {name=l69 sig_type=std_logic lab=OBN}
C {devices/lab_pin.sym} 660 440 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {minimum latch device} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l71 sig_type=std_logic lab=OBN}
C {devices/lab_pin.sym} 940 440 0 0 {name=l72 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 980 470 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {minimum, light load} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l76 sig_type=std_logic lab=OBN}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {nand latch} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l80 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {minimum latch device} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l83 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l84 sig_type=std_logic lab=OBN}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l85 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {minimum latch device} 1960 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 440 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 410 0 1 {name=l87 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l88 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 440 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {minimum latch device} 2280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l92 sig_type=std_logic lab=OAN}
C {devices/lab_pin.sym} 20 690 0 1 {name=l93 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 20 660 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {nand latch} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 660 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 660 0 0 {name=l96 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 340 690 0 1 {name=l97 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 340 660 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {minimum latch device} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l99 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 620 660 0 0 {name=l100 sig_type=std_logic lab=OAN}
C {devices/lab_pin.sym} 660 690 0 1 {name=l101 sig_type=std_logic lab=SR2}
C {devices/lab_pin.sym} 660 660 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {minimum latch device} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l103 sig_type=std_logic lab=SR2}
C {devices/lab_pin.sym} 940 660 0 0 {name=l104 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 690 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 660 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {minimum latch device} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 660 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l107 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {wire estimate} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 660 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l109 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1600 690 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {wire estimate} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 660 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l111 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {wire estimate} 1960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 660 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2240 630 0 1 {name=l113 sig_type=std_logic lab=PRETAIL}
C {devices/lab_pin.sym} 2240 690 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {wire estimate} 2280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 1 {name=l115 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 0 910 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {wire estimate} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 880 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 1 {name=l117 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 320 910 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {wire estimate} 360 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 880 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 1 {name=l119 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 640 910 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {wire estimate} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 880 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 960 850 0 1 {name=l121 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 960 910 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {wire estimate} 1000 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 880 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l123 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {wire estimate} 1320 920 0 0 0.2 0.2 {}
