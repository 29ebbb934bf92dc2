v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=M}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=OUTM}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GP}
T {about 4x the gate} 15 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=GM}
T {about 4x the gate} 615 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 100 30 0 0 {name=l6 sig_type=std_logic lab=GP}
T {30k, light tank load} 115 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 700 30 0 0 {name=l8 sig_type=std_logic lab=GM}
T {30k, light tank load} 715 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R5 w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l10 sig_type=std_logic lab=VB}
T {gate bias at 3/4 vdd} 415 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R6 w=0.5e-6 l=87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {20 uA divider} 415 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R3 w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l14 sig_type=std_logic lab=OUTM}
T {850 ohm, swing and bandwidth} 215 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R4 w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l16 sig_type=std_logic lab=OUTP}
T {850 ohm, swing and bandwidth} 815 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {switches with 0.3 V at the gates} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 820 230 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {switches with 0.3 V at the gates} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l100 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 500 0 0 {name=l101 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 530 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 10 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M11 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l104 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 500 0 0 {name=l105 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 530 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 110 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M12 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l108 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 500 0 0 {name=l109 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 530 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 210 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M13 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l112 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 500 0 0 {name=l113 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 530 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 310 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M14 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l116 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 500 0 0 {name=l117 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 530 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 410 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M15 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l120 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 500 0 0 {name=l121 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 530 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 500 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 510 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M16 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l124 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 500 0 0 {name=l125 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 530 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 610 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M17 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l128 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 680 500 0 0 {name=l129 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 530 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 500 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 710 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M18 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l132 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 500 0 0 {name=l133 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 820 530 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 810 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M19 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l136 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 880 500 0 0 {name=l137 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 920 530 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 910 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M20 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l140 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 980 500 0 0 {name=l141 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1010 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M21 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l144 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l145 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1110 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M22 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l148 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l149 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1210 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M23 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l152 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l153 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1310 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M24 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l156 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l157 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1410 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M25 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l160 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l161 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1510 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M26 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l164 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l165 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1610 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M27 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l168 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l169 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1710 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M28 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l172 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l173 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1810 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=M29 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l176 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l177 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 1910 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M30 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l180 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l181 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2010 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M31 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l184 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l185 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2110 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M32 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l188 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l189 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2210 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=M33 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l192 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l193 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2310 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M34 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l196 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l197 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2410 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=M35 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l200 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l201 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2510 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=M36 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l204 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l205 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2610 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=M37 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l208 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l209 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2710 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=M38 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l212 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l213 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2810 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 500 0 0 {name=M39 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l216 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l217 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {iref unit, 20 uA} 2910 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l300 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 830 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {output wire} 15 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 150 770 0 0 {name=l302 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 150 830 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {output wire} 165 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l304 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 300 830 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {tail strap} 315 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 800 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 0 {name=l306 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 450 830 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {gate strap} 465 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l308 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 600 830 0 0 {name=l309 sig_type=std_logic lab=VSS}
T {gate strap} 615 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 800 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 770 0 0 {name=l310 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 750 830 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {tank feed} 765 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l312 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 900 830 0 0 {name=l313 sig_type=std_logic lab=VSS}
T {tank feed} 915 840 0 0 0.2 0.2 {}
