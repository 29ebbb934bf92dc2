v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and pmos mirror} -1600 -960 0 0 0.4 0.4 {}
T {bus amplifier} -300 -960 0 0 0.4 0.4 {}
T {follower, base, bits and band steps} 1500 -960 0 0 0.4 0.4 {}
T {cascode bias,
150 mV extra vsg} -1280 -830 0 0 0.2 0.2 {}
T {mirror input,
cascode below} -1100 -830 0 0 0.2 0.2 {}
T {copy of the mirror,
cascode below} -920 -830 0 0 0.2 0.2 {}
T {start-up leak,
under 1 uA} -740 -830 0 0 0.2 0.2 {}
T {mirror output,
cascode below} -560 -830 0 0 0.2 0.2 {}
T {shifter bias,
cascode below} -380 -830 0 0 0.2 0.2 {}
T {load, weak inversion} -220 -830 0 0 0.2 0.2 {}
T {load, weak inversion} 40 -830 0 0 0.2 0.2 {}
T {shifter bias,
cascode below} 500 -830 0 0 0.2 0.2 {}
T {reference unit,
plain diode} -1600 515 0 0 0.2 0.2 {}
T {vbn replica feed,
always on} -1440 515 0 0 0.2 0.2 {}
T {feeds the pmos
cascode bias} -1280 515 0 0 0.2 0.2 {}
T {copy of the
reference} -1100 515 0 0 0.2 0.2 {}
T {replica of the
reference diode} -920 515 0 0 0.2 0.2 {}
T {bus reference unit} -560 515 0 0 0.2 0.2 {}
T {20 uA tail} 0 515 0 0 0.2 0.2 {}
T {follower bias,
80 uA} 1200 515 0 0 0.2 0.2 {}
T {10 units, code 0
under 440 mV at 2.6 GHz} 1500 515 0 0 0.2 0.2 {}
T {1/2 unit, 10 uA LSB} 2000 515 0 0 0.2 0.2 {}
T {1 unit} 2480 515 0 0 0.2 0.2 {}
T {2 units} 2960 515 0 0 0.2 0.2 {}
T {4 units} 3440 515 0 0 0.2 0.2 {}
T {8 units} 3920 515 0 0 0.2 0.2 {}
T {holds d1 at iref,
long for dibl} -1250 230 0 0 0.2 0.2 {}
T {sets the copy
drain to iref} -880 180 0 0 0.2 0.2 {}
T {level shift,
0.15 V input} -340 -250 0 0 0.2 0.2 {}
T {level shift,
0.15 V input} 400 -230 0 0 0.2 0.2 {}
T {input pair,
long for offset} -330 -480 0 0 0.2 0.2 {}
T {input pair,
long for offset} 160 -320 0 0 0.2 0.2 {}
T {1.0 pF miller, vc to db,
crossing near 5 MHz} 435 -30 0 0 0.2 0.2 {}
T {15.8k, moves the zero
into the left half plane} 435 140 0 0 0.2 0.2 {}
T {100k, with C1 60 ns} 560 -440 0 0 0.2 0.2 {}
T {600 fF, removes 2f ripple} 560 -205 0 0 0.2 0.2 {}
T {bus driver,
low vgs at ss} 1250 -290 0 0 0.2 0.2 {}
T {gate switch, 5 ns} 1360 130 0 0 0.2 0.2 {}
T {gate pull-down} 1630 310 0 0 0.2 0.2 {}
T {gate switch} 1860 -60 0 0 0.2 0.2 {}
T {gate switch} 1860 130 0 0 0.2 0.2 {}
T {gate pull-down} 1740 310 0 0 0.2 0.2 {}
T {gate pull-down} 2110 310 0 0 0.2 0.2 {}
T {gate switch} 2340 -60 0 0 0.2 0.2 {}
T {gate switch} 2340 130 0 0 0.2 0.2 {}
T {gate pull-down} 2220 310 0 0 0.2 0.2 {}
T {gate pull-down} 2590 310 0 0 0.2 0.2 {}
T {gate switch} 2820 -60 0 0 0.2 0.2 {}
T {gate switch} 2820 130 0 0 0.2 0.2 {}
T {gate pull-down} 2700 310 0 0 0.2 0.2 {}
T {gate pull-down} 3070 310 0 0 0.2 0.2 {}
T {gate switch} 3300 -60 0 0 0.2 0.2 {}
T {gate switch} 3300 130 0 0 0.2 0.2 {}
T {gate pull-down} 3180 310 0 0 0.2 0.2 {}
T {gate pull-down} 3550 310 0 0 0.2 0.2 {}
T {gate switch} 3780 -60 0 0 0.2 0.2 {}
T {gate switch} 3780 130 0 0 0.2 0.2 {}
T {gate pull-down} 3660 310 0 0 0.2 0.2 {}
T {gate pull-down} 4030 310 0 0 0.2 0.2 {}
T {array dummies, 2 fingers at
the row ends, bit 0 in one} 350 815 0 0 0.2 0.2 {}
T {minimum inverters for EN, the bits and the band bits} -1700 580 0 0 0.2 0.2 {}
T {start-up: pulls VC up
while DB sits at VDD
(replica still off); off
in regulation, where DB
is 0.2 V below VC} 280 -585 0 0 0.2 0.2 {}
N -1800 -760 1300 -760 {}
N -1800 500 5060 500 {}
N -1800 360 1180 360 {}
N -1580 450 -1580 500 {}
N -1580 420 -1580 450 {}
N -1620 420 -1620 360 {}
N -1580 390 -1580 360 {}
N -1420 450 -1420 500 {}
N -1420 420 -1420 450 {}
N -1460 420 -1460 360 {}
N -1420 390 -1420 300 {}
N -1420 300 -1800 300 {}
N -1260 450 -1260 500 {}
N -1260 420 -1260 450 {}
N -1300 420 -1300 360 {}
N -1260 390 -1260 -670 {}
N -1260 -730 -1260 -760 {}
N -1260 -700 -1260 -730 {}
N -1300 -700 -1300 -520 {}
N -1300 -520 -1260 -520 {}
N -1260 -520 -400 -520 {}
N -1080 450 -1080 500 {}
N -1080 420 -1080 450 {}
N -1120 420 -1120 360 {}
N -1080 390 -1080 330 {}
N -1080 300 -1090 300 {}
N -1090 300 -1090 260 {}
N -1040 300 -1040 240 {}
N -1040 240 -940 240 {}
N -1080 270 -1080 -560 {}
N -1080 -480 -1160 -480 {}
N -1160 -480 -1160 -640 {}
N -1160 -640 -400 -640 {}
N -1080 -730 -1080 -760 {}
N -1080 -700 -1080 -730 {}
N -1120 -700 -1120 -640 {}
N -1080 -670 -1080 -620 {}
N -1120 -590 -1120 -520 {}
N -1080 -590 -1070 -590 {}
N -1070 -590 -1070 -760 {}
N -900 -730 -900 -760 {}
N -900 -700 -900 -730 {}
N -940 -700 -940 -640 {}
N -900 -670 -900 -620 {}
N -940 -590 -940 -520 {}
N -900 -590 -890 -590 {}
N -890 -590 -890 -760 {}
N -900 -560 -900 270 {}
N -720 -730 -720 -760 {}
N -720 -700 -720 -730 {}
N -760 -700 -760 -520 {}
N -720 -670 -720 -480 {}
N -720 -480 -900 -480 {}
N -940 300 -940 240 {}
N -940 240 -900 240 {}
N -900 300 -890 300 {}
N -890 300 -890 260 {}
N -900 330 -900 390 {}
N -940 420 -940 380 {}
N -940 380 -900 380 {}
N -900 450 -900 500 {}
N -900 420 -900 450 {}
N -540 -730 -540 -760 {}
N -540 -700 -540 -730 {}
N -580 -700 -580 -640 {}
N -540 -670 -540 -620 {}
N -580 -590 -580 -520 {}
N -540 -590 -530 -590 {}
N -530 -590 -530 -760 {}
N -540 -560 -540 390 {}
N -540 450 -540 500 {}
N -540 420 -540 450 {}
N -540 -300 -400 -300 {}
N -360 -730 -360 -760 {}
N -360 -700 -360 -730 {}
N -400 -700 -400 -640 {}
N -360 -670 -360 -620 {}
N -400 -590 -400 -520 {}
N -360 -590 -350 -590 {}
N -350 -590 -350 -760 {}
N -360 -560 -360 -330 {}
N -360 -300 -350 -300 {}
N -350 -300 -350 -340 {}
N -360 -270 -360 -240 {}
N -360 -420 -140 -420 {}
N -100 -730 -100 -760 {}
N -100 -700 -100 -730 {}
N 140 -730 140 -760 {}
N 140 -700 140 -730 {}
N -60 -700 100 -700 {}
N -100 -650 20 -650 {}
N 20 -650 20 -700 {}
N -100 -670 -100 -450 {}
N 140 -670 140 -450 {}
N -100 -420 -90 -420 {}
N -90 -420 -90 -460 {}
N 140 -420 130 -420 {}
N 130 -420 130 -460 {}
N -100 -390 -100 -360 {}
N 140 -390 140 -360 {}
N -100 -360 140 -360 {}
N 20 -360 20 390 {}
N -20 420 -20 360 {}
N 20 450 20 500 {}
N 20 420 20 450 {}
N 140 -500 260 -500 {}
N 420 -180 420 0 {}
N 260 -500 420 -500 {}
N 420 -500 420 -180 {}
N 420 -180 1180 -180 {}
N 520 -730 520 -760 {}
N 520 -700 520 -730 {}
N 520 -670 520 -620 {}
N 520 -590 530 -590 {}
N 530 -590 530 -760 {}
N 520 -560 520 -330 {}
N 520 -300 510 -300 {}
N 510 -300 510 -250 {}
N 520 -270 520 -240 {}
N 520 -350 200 -350 {}
N 200 -350 200 -420 {}
N 200 -420 180 -420 {}
N 700 -350 700 -300 {}
N 700 -300 680 -300 {}
N 680 -300 560 -300 {}
N 1220 -210 1220 -760 {}
N 1220 -150 1220 -100 {}
N 1220 -180 1230 -180 {}
N 1230 -180 1230 -220 {}
N 1220 390 1220 -100 {}
N 1180 420 1180 360 {}
N 1220 450 1220 500 {}
N 1220 420 1220 450 {}
N 1220 -100 4860 -100 {}
N 1540 340 5060 340 {}
N 1500 -100 1500 70 {}
N 1500 100 1510 100 {}
N 1510 100 1510 60 {}
N 1500 130 1500 170 {}
N 1500 170 1620 170 {}
N 1500 170 1500 420 {}
N 1620 170 1620 210 {}
N 1620 240 1620 270 {}
N 1620 270 1620 300 {}
N 1540 390 1540 340 {}
N 1540 450 1540 500 {}
N 1540 420 1540 450 {}
N 1980 -100 1980 -30 {}
N 1980 0 1990 0 {}
N 1990 0 1990 -40 {}
N 1980 30 1980 70 {}
N 1980 100 1990 100 {}
N 1990 100 1990 60 {}
N 1980 130 1980 170 {}
N 1860 170 2100 170 {}
N 1980 170 1980 420 {}
N 1860 170 1860 210 {}
N 1860 240 1860 270 {}
N 1860 270 1860 300 {}
N 2100 170 2100 210 {}
N 2100 240 2100 270 {}
N 2100 270 2100 300 {}
N 2020 390 2020 340 {}
N 2020 450 2020 500 {}
N 2020 420 2020 450 {}
N 2460 -100 2460 -30 {}
N 2460 0 2470 0 {}
N 2470 0 2470 -40 {}
N 2460 30 2460 70 {}
N 2460 100 2470 100 {}
N 2470 100 2470 60 {}
N 2460 130 2460 170 {}
N 2340 170 2580 170 {}
N 2460 170 2460 420 {}
N 2340 170 2340 210 {}
N 2340 240 2340 270 {}
N 2340 270 2340 300 {}
N 2580 170 2580 210 {}
N 2580 240 2580 270 {}
N 2580 270 2580 300 {}
N 2500 390 2500 340 {}
N 2500 450 2500 500 {}
N 2500 420 2500 450 {}
N 2940 -100 2940 -30 {}
N 2940 0 2950 0 {}
N 2950 0 2950 -40 {}
N 2940 30 2940 70 {}
N 2940 100 2950 100 {}
N 2950 100 2950 60 {}
N 2940 130 2940 170 {}
N 2820 170 3060 170 {}
N 2940 170 2940 420 {}
N 2820 170 2820 210 {}
N 2820 240 2820 270 {}
N 2820 270 2820 300 {}
N 3060 170 3060 210 {}
N 3060 240 3060 270 {}
N 3060 270 3060 300 {}
N 2980 390 2980 340 {}
N 2980 450 2980 500 {}
N 2980 420 2980 450 {}
N 3420 -100 3420 -30 {}
N 3420 0 3430 0 {}
N 3430 0 3430 -40 {}
N 3420 30 3420 70 {}
N 3420 100 3430 100 {}
N 3430 100 3430 60 {}
N 3420 130 3420 170 {}
N 3300 170 3540 170 {}
N 3420 170 3420 420 {}
N 3300 170 3300 210 {}
N 3300 240 3300 270 {}
N 3300 270 3300 300 {}
N 3540 170 3540 210 {}
N 3540 240 3540 270 {}
N 3540 270 3540 300 {}
N 3460 390 3460 340 {}
N 3460 450 3460 500 {}
N 3460 420 3460 450 {}
N 3900 -100 3900 -30 {}
N 3900 0 3910 0 {}
N 3910 0 3910 -40 {}
N 3900 30 3900 70 {}
N 3900 100 3910 100 {}
N 3910 100 3910 60 {}
N 3900 130 3900 170 {}
N 3780 170 4020 170 {}
N 3900 170 3900 420 {}
N 3780 170 3780 210 {}
N 3780 240 3780 270 {}
N 3780 270 3780 300 {}
N 4020 170 4020 210 {}
N 4020 240 4020 270 {}
N 4020 270 4020 300 {}
N 3940 390 3940 340 {}
N 3940 450 3940 500 {}
N 3940 420 3940 450 {}
N -1700 620 160 620 {}
N -1700 880 160 880 {}
N -1600 660 -1600 620 {}
N -1600 690 -1600 660 {}
N -1600 840 -1600 880 {}
N -1600 810 -1600 840 {}
N -1600 720 -1600 780 {}
N -1640 690 -1640 810 {}
N -1640 750 -1660 750 {}
N -1380 660 -1380 620 {}
N -1380 690 -1380 660 {}
N -1380 840 -1380 880 {}
N -1380 810 -1380 840 {}
N -1380 720 -1380 780 {}
N -1420 690 -1420 810 {}
N -1420 750 -1440 750 {}
N -1160 660 -1160 620 {}
N -1160 690 -1160 660 {}
N -1160 840 -1160 880 {}
N -1160 810 -1160 840 {}
N -1160 720 -1160 780 {}
N -1200 690 -1200 810 {}
N -1200 750 -1220 750 {}
N -940 660 -940 620 {}
N -940 690 -940 660 {}
N -940 840 -940 880 {}
N -940 810 -940 840 {}
N -940 720 -940 780 {}
N -980 690 -980 810 {}
N -980 750 -1000 750 {}
N -720 660 -720 620 {}
N -720 690 -720 660 {}
N -720 840 -720 880 {}
N -720 810 -720 840 {}
N -720 720 -720 780 {}
N -760 690 -760 810 {}
N -760 750 -780 750 {}
N -500 660 -500 620 {}
N -500 690 -500 660 {}
N -500 840 -500 880 {}
N -500 810 -500 840 {}
N -500 720 -500 780 {}
N -540 690 -540 810 {}
N -540 750 -560 750 {}
N 260 -650 260 -760 {}
N 260 -590 260 -500 {}
N 260 -620 270 -620 {}
N 270 -620 270 -660 {}
N 320 720 320 800 {}
N 280 750 280 700 {}
N 280 700 320 700 {}
N 320 700 320 720 {}
C {devices/iopin.sym} 5060 340 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -1800 300 0 1 {name=p2 lab=IBN}
C {devices/iopin.sym} -1800 360 0 1 {name=p3 lab=IREF}
C {devices/ipin.sym} -1800 -400 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -1800 -360 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -1800 -320 0 0 {name=p6 lab=B0}
C {devices/ipin.sym} -1800 -280 0 0 {name=p7 lab=B1}
C {devices/ipin.sym} -1800 -240 0 0 {name=p8 lab=B2}
C {devices/ipin.sym} -1800 -200 0 0 {name=p9 lab=B3}
C {devices/ipin.sym} -1800 -160 0 0 {name=p10 lab=B4}
C {devices/ipin.sym} -1800 -120 0 0 {name=p13 lab=BAND3}
C {devices/ipin.sym} -1800 -80 0 0 {name=p14 lab=BAND4}
C {devices/iopin.sym} -1800 -760 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} -1800 500 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1620 690 0 0 {name=MI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 810 0 0 {name=MI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 690 0 0 {name=MI3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 810 0 0 {name=MI4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1200 -520 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 690 0 0 {name=MI5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 345 0 0 {name=l2 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 810 0 0 {name=MI6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1090 260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1080 -300 0 1 {name=l4 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} -1000 -640 0 0 {name=l5 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 690 0 0 {name=MI7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -628 0 0 {name=l6 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 810 0 0 {name=MI8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 690 0 0 {name=MI9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -900 -628 0 0 {name=l7 sig_type=std_logic lab=XS}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 810 0 0 {name=MI10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 690 0 0 {name=MI11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -900 -200 0 1 {name=l8 sig_type=std_logic lab=NC}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 810 0 0 {name=MI12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -890 260 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -900 345 0 1 {name=l10 sig_type=std_logic lab=R2}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 420 0 0 {name=M1 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 420 0 0 {name=M2 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -540 -628 0 0 {name=l11 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -700 0 0 {name=M3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -540 -150 0 1 {name=l12 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -700 0 0 {name=M4 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 420 0 0 {name=l13 sig_type=std_logic lab=BUS}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -590 0 0 {name=M5 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -360 -628 0 0 {name=l14 sig_type=std_logic lab=XB1}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -700 0 0 {name=M6 w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -360 -460 0 1 {name=l15 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 300 0 0 {name=M7 w=40u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -350 -340 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -240 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 420 0 0 {name=M8 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 420 0 0 {name=M9 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -100 -550 0 1 {name=l18 sig_type=std_logic lab=XA}
C {devices/lab_wire.sym} 140 -550 0 0 {name=l19 sig_type=std_logic lab=VC}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 300 0 1 {name=M10 w=40u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -90 -460 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -700 0 0 {name=M11 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 -460 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 80 -360 0 0 {name=l22 sig_type=std_logic lab=OT}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -590 0 0 {name=M12 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -700 0 0 {name=M13 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 0 {name=l23 sig_type=std_logic lab=CZ}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -590 0 0 {name=M14 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 420 0 0 {name=M15 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l25 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 520 -628 0 0 {name=l26 sig_type=std_logic lab=XA1}
C {sg13g2_pr/rhigh.sym} 700 -380 0 1 {name=R1 w=0.5u l=36u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=107k}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 520 -460 0 1 {name=l28 sig_type=std_logic lab=SA}
C {sg13g2_pr/cap_cmim.sym} 680 -270 0 1 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 510 -250 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 1 {name=M16 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -410 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 640 -300 0 0 {name=l32 sig_type=std_logic lab=TAILF}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=M17 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -590 0 0 {name=M18 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -300 0 0 {name=M19 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1360 -100 0 0 {name=l35 sig_type=std_logic lab=BUS}
C {devices/lab_wire.sym} 1700 340 0 0 {name=l36 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -700 0 0 {name=M20 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1510 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l39 sig_type=std_logic lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -590 0 0 {name=M21 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -420 0 0 {name=M22 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -420 0 1 {name=M23 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l42 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1990 -40 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l44 sig_type=std_logic lab=H0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M24 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l45 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1990 60 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l47 sig_type=std_logic lab=G0}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -700 0 1 {name=M25 w=80u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 240 0 1 {name=l48 sig_type=std_logic lab=B0B}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -700 0 0 {name=M26 w=80u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l50 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2100 300 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 30 0 0 {name=C2 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 90 0 0 {name=R2 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1 value=15.8k}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2470 -40 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 50 0 0 {name=l54 sig_type=std_logic lab=H1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=M27 w=160u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l55 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2470 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l57 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=M28 w=80u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 240 0 1 {name=l58 sig_type=std_logic lab=B1B}
C {devices/lab_pin.sym} 2340 300 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 100 0 0 {name=M32 w=13u l=0.13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 240 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2580 300 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M33 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 420 0 0 {name=M34 w=200u l=2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l62 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2950 -40 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 50 0 0 {name=l64 sig_type=std_logic lab=H2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=M35 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 100 0 0 {name=l65 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2950 60 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l67 sig_type=std_logic lab=G2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 100 0 0 {name=M36 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 240 0 1 {name=l68 sig_type=std_logic lab=B2B}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 240 0 1 {name=M37 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3060 300 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 240 0 0 {name=M38 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 420 0 0 {name=M39 w=10u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l72 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 3430 -40 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 50 0 0 {name=l74 sig_type=std_logic lab=H3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=M40 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l75 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3430 60 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l77 sig_type=std_logic lab=G3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 100 0 0 {name=M41 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3340 240 0 1 {name=l78 sig_type=std_logic lab=B3B}
C {devices/lab_pin.sym} 3300 300 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 240 0 1 {name=M42 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3500 240 0 0 {name=l80 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3540 300 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 240 0 0 {name=M43 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 420 0 0 {name=M44 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 0 0 0 {name=l82 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 3910 -40 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3900 50 0 0 {name=l84 sig_type=std_logic lab=H4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 0 0 0 {name=M45 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 100 0 0 {name=l85 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3910 60 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3900 230 0 1 {name=l87 sig_type=std_logic lab=G4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 100 0 0 {name=M46 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 240 0 1 {name=l88 sig_type=std_logic lab=B4B}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 240 0 1 {name=M47 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l90 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 240 0 0 {name=M48 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1700 620 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1700 880 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 420 0 0 {name=M49 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=M50 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1660 750 0 0 {name=l94 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1600 750 0 1 {name=l95 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=M51 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 240 0 1 {name=M52 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1440 750 0 0 {name=l96 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -1380 750 0 1 {name=l97 sig_type=std_logic lab=B0B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 240 0 0 {name=M53 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 420 0 0 {name=M54 w=80u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1220 750 0 0 {name=l98 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -1160 750 0 1 {name=l99 sig_type=std_logic lab=B1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 0 0 0 {name=M55 w=16u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 100 0 0 {name=M56 w=16u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1000 750 0 0 {name=l100 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -940 750 0 1 {name=l101 sig_type=std_logic lab=B2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 240 0 1 {name=M57 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 240 0 0 {name=M58 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 750 0 0 {name=l102 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -720 750 0 1 {name=l103 sig_type=std_logic lab=B3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 420 0 0 {name=M59 w=160u l=2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 420 0 0 {name=M60 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -560 750 0 0 {name=l104 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -500 750 0 1 {name=l105 sig_type=std_logic lab=B4B}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -620 0 0 {name=M61 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l106 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 270 -660 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M62 w=70u l=2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {1 unit with BAND3} 4400 515 0 0 0.2 0.2 {}
T {gate switch} 4260 -60 0 0 0.2 0.2 {}
T {gate switch} 4260 130 0 0 0.2 0.2 {}
T {gate pull-down} 4140 310 0 0 0.2 0.2 {}
T {gate pull-down} 4510 310 0 0 0.2 0.2 {}
N 4380 -100 4380 -30 {}
N 4380 0 4390 0 {}
N 4390 0 4390 -40 {}
N 4380 30 4380 70 {}
N 4380 100 4390 100 {}
N 4390 100 4390 60 {}
N 4380 130 4380 170 {}
N 4260 170 4500 170 {}
N 4380 170 4380 420 {}
N 4260 170 4260 210 {}
N 4260 240 4260 270 {}
N 4260 270 4260 300 {}
N 4500 170 4500 210 {}
N 4500 240 4500 270 {}
N 4500 270 4500 300 {}
N 4420 390 4420 340 {}
N 4420 450 4420 500 {}
N 4420 420 4420 450 {}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l109 sig_type=std_logic lab=BAND3}
C {devices/lab_pin.sym} 4390 -40 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4380 50 0 0 {name=l111 sig_type=std_logic lab=HS3}
C {devices/lab_pin.sym} 4340 100 0 0 {name=l112 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4390 60 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4380 230 0 1 {name=l114 sig_type=std_logic lab=GS3}
C {devices/lab_pin.sym} 4300 240 0 1 {name=l115 sig_type=std_logic lab=BAND3B}
C {devices/lab_pin.sym} 4260 300 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4460 240 0 0 {name=l117 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4500 300 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 0 0 0 {name=M63 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 100 0 0 {name=M64 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 240 0 1 {name=M65 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 240 0 0 {name=M66 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 420 0 0 {name=M67 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 units with BAND4; base of
10 to 13 units, more in the lower
bands, where the tank loss is highest} 4880 515 0 0 0.2 0.2 {}
T {gate switch} 4740 -60 0 0 0.2 0.2 {}
T {gate switch} 4740 130 0 0 0.2 0.2 {}
T {gate pull-down} 4620 310 0 0 0.2 0.2 {}
T {gate pull-down} 4990 310 0 0 0.2 0.2 {}
N 4860 -100 4860 -30 {}
N 4860 0 4870 0 {}
N 4870 0 4870 -40 {}
N 4860 30 4860 70 {}
N 4860 100 4870 100 {}
N 4870 100 4870 60 {}
N 4860 130 4860 170 {}
N 4740 170 4980 170 {}
N 4860 170 4860 420 {}
N 4740 170 4740 210 {}
N 4740 240 4740 270 {}
N 4740 270 4740 300 {}
N 4980 170 4980 210 {}
N 4980 240 4980 270 {}
N 4980 270 4980 300 {}
N 4900 390 4900 340 {}
N 4900 450 4900 500 {}
N 4900 420 4900 450 {}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l119 sig_type=std_logic lab=BAND4}
C {devices/lab_pin.sym} 4870 -40 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4860 50 0 0 {name=l121 sig_type=std_logic lab=HS4}
C {devices/lab_pin.sym} 4820 100 0 0 {name=l122 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4870 60 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4860 230 0 1 {name=l124 sig_type=std_logic lab=GS4}
C {devices/lab_pin.sym} 4780 240 0 1 {name=l125 sig_type=std_logic lab=BAND4B}
C {devices/lab_pin.sym} 4740 300 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4940 240 0 0 {name=l127 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4980 300 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 0 0 0 {name=M68 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 100 0 0 {name=M69 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 240 0 1 {name=M70 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 240 0 0 {name=M71 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 420 0 0 {name=M72 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 660 -240 620 {}
N -240 690 -240 660 {}
N -240 840 -240 880 {}
N -240 810 -240 840 {}
N -240 720 -240 780 {}
N -280 690 -280 810 {}
N -280 750 -300 750 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 690 0 0 {name=MI13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 810 0 0 {name=MI14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -300 750 0 0 {name=l129 sig_type=std_logic lab=BAND3}
C {devices/lab_pin.sym} -240 750 0 1 {name=l130 sig_type=std_logic lab=BAND3B}
N 60 660 60 620 {}
N 60 690 60 660 {}
N 60 840 60 880 {}
N 60 810 60 840 {}
N 60 720 60 780 {}
N 20 690 20 810 {}
N 20 750 0 750 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 690 0 0 {name=MI15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 810 0 0 {name=MI16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l131 sig_type=std_logic lab=BAND4}
C {devices/lab_pin.sym} 60 750 0 1 {name=l132 sig_type=std_logic lab=BAND4B}
