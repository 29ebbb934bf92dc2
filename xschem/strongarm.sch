v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} -800 -600 0 0 0.4 0.4 {}
T {strongarm} -40 -600 0 0 0.4 0.4 {}
T {sr latch} 1060 -600 0 0 0.4 0.4 {}
T {about 10 uA, tracks vdd} -1060 -490 0 0 0.2 0.2 {}
T {area for offset, static gate} -670 -302 0 0 0.2 0.2 {}
T {area for offset, static gate} -400 -385 0 0 0.2 0.2 {}
T {40k load, recovers in a few ns} -665 -160 0 0 0.2 0.2 {}
T {40k load, recovers in a few ns} -445 -160 0 0 0.2 0.2 {}
T {limits peak current} 190 -470 0 0 0.2 0.2 {}
T {small, low kickback} -190 -395 0 0 0.2 0.2 {}
T {small, low kickback} 320 -385 0 0 0.2 0.2 {}
T {latch, long for match} -240 -255 0 0 0.2 0.2 {}
T {latch, long for match} -240 -150 0 0 0.2 0.2 {}
T {latch, long for match} 340 -255 0 0 0.2 0.2 {}
T {latch, long for match} 340 -150 0 0 0.2 0.2 {}
T {reset, small load} -410 100 0 0 0.2 0.2 {}
T {reset, small load} -250 100 0 0 0.2 0.2 {}
T {reset, small load} 290 100 0 0 0.2 0.2 {}
T {reset, small load} 430 100 0 0 0.2 0.2 {}
T {equal load on both sides} 600 -360 0 0 0.2 0.2 {}
T {minimum, light load} 580 -160 0 0 0.2 0.2 {}
T {nand latch} 905 -390 0 0 0.2 0.2 {}
T {minimum latch device} 1090 -390 0 0 0.2 0.2 {}
T {minimum latch device} 690 -215 0 0 0.2 0.2 {}
T {minimum latch device} 950 -100 0 0 0.2 0.2 {}
T {minimum latch device} 1250 -390 0 0 0.2 0.2 {}
T {nand latch} 1480 -390 0 0 0.2 0.2 {}
T {minimum latch device} 1650 -215 0 0 0.2 0.2 {}
T {minimum latch device} 1580 -65 0 0 0.2 0.2 {}
T {equal load on both sides} 1720 -360 0 0 0.2 0.2 {}
T {minimum, light load} 1760 -160 0 0 0.2 0.2 {}
T {wire estimates} -1000 370 0 0 0.2 0.2 {}
N -1100 -520 2000 -520 {}
N -1100 160 2000 160 {}
N -1100 -340 -720 -340 {}
N -860 -520 -860 -480 {}
N -860 -420 -860 -400 {}
N -860 -400 -460 -400 {}
N -680 -400 -680 -370 {}
N -680 -340 -670 -340 {}
N -670 -340 -670 -385 {}
N -460 -400 -460 -370 {}
N -460 -340 -470 -340 {}
N -470 -340 -470 -385 {}
N -680 -310 -680 -240 {}
N -680 -180 -680 160 {}
N -460 -310 -460 -240 {}
N -460 -180 -460 160 {}
N -460 -280 -200 -280 {}
N -200 -280 -200 -340 {}
N -200 -340 -60 -340 {}
N 120 -520 120 -480 {}
N 120 -450 120 -480 {}
N 120 -420 120 -400 {}
N -20 -400 260 -400 {}
N -20 -400 -20 -370 {}
N -20 -340 -10 -340 {}
N -10 -340 -10 -385 {}
N 260 -400 260 -370 {}
N 260 -340 250 -340 {}
N 250 -340 250 -385 {}
N -20 -310 -20 -270 {}
N -20 -240 -30 -240 {}
N -30 -240 -30 -300 {}
N 260 -310 260 -270 {}
N 260 -240 270 -240 {}
N 270 -240 270 -300 {}
N -20 -210 -20 -170 {}
N -20 -140 -20 -110 {}
N -20 -110 -20 160 {}
N 260 -210 260 -170 {}
N 260 -140 260 -110 {}
N 260 -110 260 160 {}
N 20 -240 20 -140 {}
N 220 -240 220 -140 {}
N 20 -215 260 -175 {}
N 220 -215 -20 -175 {}
N 260 -200 480 -200 {}
N 480 -200 480 -250 {}
N 480 -250 520 -250 {}
N -380 30 -380 10 {}
N -380 90 -380 160 {}
N -380 60 -380 90 {}
N -220 30 -220 10 {}
N -220 90 -220 160 {}
N -220 60 -220 90 {}
N 320 30 320 10 {}
N 320 90 320 160 {}
N 320 60 320 90 {}
N 460 30 460 10 {}
N 460 90 460 160 {}
N 460 60 460 90 {}
N 560 -520 560 -330 {}
N 560 -300 560 -330 {}
N 560 -270 560 -230 {}
N 560 -200 560 -170 {}
N 560 -170 560 160 {}
N 520 -300 520 -200 {}
N 560 -250 860 -250 {}
N 900 -520 900 -360 {}
N 900 -330 900 -360 {}
N 1080 -520 1080 -360 {}
N 1080 -330 1080 -360 {}
N 900 -300 900 -290 {}
N 1080 -300 1080 -290 {}
N 900 -290 1080 -290 {}
N 900 -290 900 -250 {}
N 900 -190 900 -150 {}
N 900 -120 900 -90 {}
N 900 -90 900 160 {}
N 900 -220 910 -220 {}
N 910 -220 910 -260 {}
N 860 -330 860 -220 {}
N 940 -120 1010 -120 {}
N 1010 -120 1010 -330 {}
N 1010 -330 1040 -330 {}
N 1560 -520 1560 -360 {}
N 1560 -330 1560 -360 {}
N 1380 -520 1380 -360 {}
N 1380 -330 1380 -360 {}
N 1560 -300 1560 -290 {}
N 1380 -300 1380 -290 {}
N 1380 -290 1560 -290 {}
N 1560 -290 1560 -250 {}
N 1560 -190 1560 -150 {}
N 1560 -120 1560 -90 {}
N 1560 -90 1560 160 {}
N 1560 -220 1550 -220 {}
N 1550 -220 1550 -260 {}
N 1600 -330 1600 -220 {}
N 1520 -120 1450 -120 {}
N 1450 -120 1450 -330 {}
N 1450 -330 1420 -330 {}
N 1450 -120 1450 -20 {}
N 1080 -290 1450 -200 {}
N 1380 -290 1010 -200 {}
N 1900 -520 1900 -330 {}
N 1900 -300 1900 -330 {}
N 1900 -270 1900 -230 {}
N 1900 -200 1900 -170 {}
N 1900 -170 1900 160 {}
N 1940 -300 1940 -200 {}
N 1940 -250 1980 -250 {}
N 1900 -250 1600 -250 {}
N -1000 340 -40 340 {}
N -960 240 -960 210 {}
N -960 300 -960 340 {}
N -840 240 -840 210 {}
N -840 300 -840 340 {}
N -720 240 -720 210 {}
N -720 300 -720 340 {}
N -600 240 -600 210 {}
N -600 300 -600 340 {}
N -480 240 -480 210 {}
N -480 300 -480 340 {}
N -360 240 -360 210 {}
N -360 300 -360 340 {}
N -240 240 -240 210 {}
N -240 300 -240 340 {}
N -120 240 -120 210 {}
N -120 300 -120 340 {}
N 0 240 0 210 {}
N 0 300 0 340 {}
N -40 340 0 340 {}
C {devices/ipin.sym} -1100 -340 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1100 -300 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -1100 -260 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 1450 -20 1 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -1100 -520 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -1100 160 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rhigh.sym} -860 -450 0 0 {name=R1 w=1e-6 l=29.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=42k}
C {devices/lab_wire.sym} -540 -400 0 0 {name=l1 sig_type=std_logic lab=PRETAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -340 0 0 {name=M24 w=96u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -340 0 1 {name=M25 w=96u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -340 0 1 {name=l2 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} -670 -385 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -470 -385 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -10 -385 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -385 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -680 -210 0 0 {name=R2 w=1e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40k}
C {sg13g2_pr/rppd.sym} -460 -210 0 0 {name=R3 w=1e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40k}
C {devices/lab_wire.sym} -680 -265 0 0 {name=l3 sig_type=std_logic lab=AM}
C {devices/lab_wire.sym} -300 -280 0 0 {name=l4 sig_type=std_logic lab=AP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_wire.sym} 200 -400 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -340 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -340 0 1 {name=M3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -340 0 1 {name=l7 sig_type=std_logic lab=AM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 1 {name=M4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -30 -300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -280 0 1 {name=l10 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 260 -280 0 0 {name=l11 sig_type=std_logic lab=XM}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 1 {name=M6 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -140 0 0 {name=M7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -195 0 0 {name=l12 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l13 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 60 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 10 0 1 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -420 60 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 10 0 1 {name=l16 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} -260 60 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l18 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 280 60 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 10 0 1 {name=l20 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 420 60 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -300 0 1 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 1 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 760 -250 0 0 {name=l22 sig_type=std_logic lab=OBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -200 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -330 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 910 -260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -330 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -220 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -120 0 1 {name=M19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -330 0 1 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1550 -260 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -330 0 1 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1065 -290 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_wire.sym} 1420 -290 0 0 {name=l26 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l27 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l28 sig_type=std_logic lab=SR2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -220 0 1 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -120 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -250 0 1 {name=l29 sig_type=std_logic lab=OA}
C {devices/lab_wire.sym} 1700 -250 0 0 {name=l30 sig_type=std_logic lab=OAN}
C {devices/lab_pin.sym} -1000 340 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -960 270 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -960 210 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/cap_cpara.sym} -840 270 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -840 210 0 1 {name=l33 sig_type=std_logic lab=AP}
C {sg13g2_pr/cap_cpara.sym} -720 270 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -720 210 0 1 {name=l34 sig_type=std_logic lab=AM}
C {sg13g2_pr/cap_cpara.sym} -600 270 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -600 210 0 1 {name=l35 sig_type=std_logic lab=PRETAIL}
C {sg13g2_pr/cap_cpara.sym} -480 270 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -480 210 0 1 {name=l36 sig_type=std_logic lab=XP}
C {sg13g2_pr/cap_cpara.sym} -360 270 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -360 210 0 1 {name=l37 sig_type=std_logic lab=XM}
C {sg13g2_pr/cap_cpara.sym} -240 270 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -240 210 0 1 {name=l38 sig_type=std_logic lab=OA}
C {sg13g2_pr/cap_cpara.sym} -120 270 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -120 210 0 1 {name=l39 sig_type=std_logic lab=OB}
C {sg13g2_pr/cap_cpara.sym} 0 270 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l40 sig_type=std_logic lab=OUT}
