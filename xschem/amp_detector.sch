v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=M}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=DET}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=REP}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=GP}
T {coupling, 10x follower gate} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=GM}
T {coupling, 10x follower gate} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=TAPD}
T {30k, settles gate in 20 ns} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l7 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 960 30 0 1 {name=l8 sig_type=std_logic lab=TAPD}
T {30k, settles gate in 20 ns} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l11 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {short for 2.6 GHz, wide for match} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same unit, averages dl} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M3 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l18 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l19 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same unit, averages dl} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M4 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l22 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l23 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {short for 2.6 GHz, wide for match} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same unit, averages dl} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M6 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same unit, averages dl} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M7 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {replica, same unit} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M8 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 980 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {replica, same unit} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M9 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l43 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {replica, same unit} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M10 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l47 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {replica, same unit} 1640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=M11 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l50 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l51 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1940 220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {replica, same unit} 1960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=M12 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 190 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l54 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l55 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 2260 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {replica, same unit} 2280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l58 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 20 470 0 1 {name=l59 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {replica, same unit} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M14 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 440 0 0 {name=l62 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 340 470 0 1 {name=l63 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 340 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {replica, same unit} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M15 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 440 0 0 {name=l66 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 660 470 0 1 {name=l67 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 660 440 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {replica, same unit} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M16 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 440 0 0 {name=l70 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 980 470 0 1 {name=l71 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 980 440 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {replica, same unit} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M17 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l74 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l75 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {replica, same unit} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M18 w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l78 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l79 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {replica, same unit} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 440 0 0 {name=C3 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l81 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {replica coupling, matches C1} 1960 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 440 0 0 {name=C4 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2240 410 0 1 {name=l83 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {replica coupling, matches C2} 2280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l85 sig_type=std_logic lab=GREP}
C {devices/lab_pin.sym} 0 690 0 1 {name=l86 sig_type=std_logic lab=TAPR}
T {matches R1} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 660 0 0 {name=C5 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l87 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 320 690 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {hold, 1 pF} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 660 0 0 {name=C6 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l89 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 640 690 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {hold, equal to C5} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M19 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l91 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 940 660 0 0 {name=l92 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 980 690 0 1 {name=l93 sig_type=std_logic lab=SINK1}
C {devices/lab_pin.sym} 980 660 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {unit stack of 6, 20u/6 A} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=M20 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l95 sig_type=std_logic lab=SINK1}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l96 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l97 sig_type=std_logic lab=SINK2}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {stack unit, matches iref diode} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=M21 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l99 sig_type=std_logic lab=SINK2}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l100 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l101 sig_type=std_logic lab=SINK3}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {stack unit, matches iref diode} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 660 0 0 {name=M22 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l103 sig_type=std_logic lab=SINK3}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l104 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l105 sig_type=std_logic lab=SINK4}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {stack unit, matches iref diode} 1960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 660 0 0 {name=M23 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l107 sig_type=std_logic lab=SINK4}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l108 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2260 690 0 1 {name=l109 sig_type=std_logic lab=SINK5}
C {devices/lab_pin.sym} 2260 660 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {stack unit, matches iref diode} 2280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M24 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l111 sig_type=std_logic lab=SINK5}
C {devices/lab_pin.sym} -20 880 0 0 {name=l112 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 910 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {stack unit, matches iref diode} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=M25 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l115 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 300 880 0 0 {name=l116 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 340 910 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 880 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {one unit, 20 uA} 360 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=R4 w=2e-6 l=153.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 850 0 1 {name=l119 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 640 910 0 1 {name=l120 sig_type=std_logic lab=TAPR}
T {tap divider top} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=R5 w=2e-6 l=123.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 850 0 1 {name=l121 sig_type=std_logic lab=TAPR}
C {devices/lab_pin.sym} 960 910 0 1 {name=l122 sig_type=std_logic lab=TAPD}
T {sets threshold} 1000 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 880 0 0 {name=R6 w=2e-6 l=337.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l123 sig_type=std_logic lab=TAPD}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {tap divider bottom} 1320 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 880 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l125 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {hold wire} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 880 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l127 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1920 910 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {hold wire} 1960 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 880 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2240 850 0 1 {name=l129 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2240 910 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {gate wire} 2280 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l131 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {gate wire} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l133 sig_type=std_logic lab=TAPD}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {tap wire} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1100 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l135 sig_type=std_logic lab=TAPR}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {tap wire} 680 1140 0 0 0.2 0.2 {}
