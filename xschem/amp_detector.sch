v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak detector} -700 -620 0 0 0.4 0.4 {}
T {vref taps and replica} 560 -620 0 0 0.4 0.4 {}
T {coupling, 10x follower gate} -820 -365 0 0 0.2 0.2 {}
T {coupling, 10x follower gate} 120 -320 0 0 0.2 0.2 {}
T {30k, settles gate in 20 ns} -565 -165 0 0 0.2 0.2 {}
T {30k, settles gate in 20 ns} 115 -145 0 0 0.2 0.2 {}
T {three units, short for 2.6 GHz,
wide for match} -340 -385 0 0 0.2 0.2 {}
T {three units, averages dl} -70 -370 0 0 0.2 0.2 {}
T {hold, 1 pF} 15 -150 0 0 0.2 0.2 {}
T {unit stack of 6, 20u/6 A} -500 -140 0 0 0.2 0.2 {}
T {stack unit, matches iref diode} 15 -65 0 0 0.2 0.2 {}
T {stack unit, matches iref diode} 15 25 0 0 0.2 0.2 {}
T {stack unit, matches iref diode} 15 115 0 0 0.2 0.2 {}
T {stack unit, matches iref diode} 15 205 0 0 0.2 0.2 {}
T {stack unit, matches iref diode} 15 295 0 0 0.2 0.2 {}
T {tap divider top} 300 -110 0 0 0.2 0.2 {}
T {tap divider} 300 0 0 0 0.2 0.2 {}
T {tap divider bottom} 300 120 0 0 0.2 0.2 {}
T {matches R1} 600 -275 0 0 0.2 0.2 {}
T {replica coupling,
matches C1 and C2} 710 -340 0 0 0.2 0.2 {}
T {replica, twelve of the same unit} 940 -370 0 0 0.2 0.2 {}
T {hold, equal to C5} 935 -130 0 0 0.2 0.2 {}
T {one unit, 20 uA} 1180 -110 0 0 0.2 0.2 {}
T {wire estimates} -1000 620 0 0 0.2 0.2 {}
N -1000 -520 1320 -520 {}
N -1000 400 1320 400 {}
N -1000 -400 -580 -400 {}
N -580 -400 -580 -380 {}
N -580 -320 -580 -250 {}
N -580 -280 -400 -280 {}
N -360 -310 -360 -520 {}
N -360 -250 -360 -220 {}
N -360 -280 -350 -280 {}
N -350 -280 -350 -320 {}
N -120 -310 -120 -520 {}
N -120 -250 -120 -220 {}
N -120 -280 -130 -280 {}
N -130 -280 -130 -320 {}
N 100 -280 -80 -280 {}
N 300 -400 100 -400 {}
N 100 -400 100 -380 {}
N 100 -320 100 -250 {}
N -360 -220 0 -220 {}
N 0 -220 0 -130 {}
N 0 -70 0 400 {}
N 0 -160 400 -160 {}
N -240 -220 -240 -180 {}
N -240 -120 -240 -90 {}
N -240 -30 -240 0 {}
N -240 60 -240 90 {}
N -240 150 -240 180 {}
N -240 240 -240 270 {}
N -240 330 -240 400 {}
N -240 300 -240 330 {}
N -340 -180 -340 300 {}
N -340 -150 -280 -150 {}
N -340 -60 -280 -60 {}
N -340 30 -280 30 {}
N -340 120 -280 120 {}
N -340 210 -280 210 {}
N -340 300 -280 300 {}
N -240 -150 -230 -150 {}
N -230 -150 -230 -190 {}
N -240 -60 -230 -60 {}
N -230 -60 -230 -100 {}
N -240 30 -230 30 {}
N -230 30 -230 -10 {}
N -240 120 -230 120 {}
N -230 120 -230 80 {}
N -240 210 -230 210 {}
N -230 210 -230 170 {}
N 580 -150 580 -170 {}
N 580 -90 580 -30 {}
N 580 30 580 90 {}
N 580 150 580 400 {}
N 580 -60 700 -60 {}
N 700 -60 700 -190 {}
N 580 60 520 60 {}
N 700 -250 700 -280 {}
N 700 -280 880 -280 {}
N 800 -280 800 -250 {}
N 800 -190 800 400 {}
N 920 -310 920 -520 {}
N 920 -280 930 -280 {}
N 930 -280 930 -320 {}
N 920 -250 920 -200 {}
N 920 -140 920 400 {}
N 920 -225 1160 -225 {}
N 1160 -225 1160 -180 {}
N 1160 -120 1160 400 {}
N 1160 -150 1160 -120 {}
N 1160 -225 1320 -225 {}
N -1000 580 -280 580 {}
N -1000 480 -1000 450 {}
N -1000 540 -1000 580 {}
N -880 480 -880 450 {}
N -880 540 -880 580 {}
N -760 480 -760 450 {}
N -760 540 -760 580 {}
N -640 480 -640 450 {}
N -640 540 -640 580 {}
N -520 480 -520 450 {}
N -520 540 -520 580 {}
N -400 480 -400 450 {}
N -400 540 -400 580 {}
N -400 580 -280 580 {}
C {devices/ipin.sym} -1000 -400 0 0 {name=p1 lab=P}
C {devices/ipin.sym} 300 -400 0 1 {name=p2 lab=M}
C {devices/ipin.sym} -1000 -300 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -1000 -260 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} 400 -160 0 0 {name=p5 lab=DET}
C {devices/opin.sym} 1320 -225 0 0 {name=p6 lab=REP}
C {devices/iopin.sym} -1000 -520 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -1000 400 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -580 -350 0 0 {name=C1 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -350 0 0 {name=C2 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} -580 -220 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=30k}
C {devices/lab_pin.sym} -580 -190 0 0 {name=l1 sig_type=std_logic lab=TAPD}
C {sg13g2_pr/rppd.sym} 100 -220 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=30k}
C {devices/lab_pin.sym} 100 -190 0 0 {name=l2 sig_type=std_logic lab=TAPD}
C {devices/lab_wire.sym} -470 -280 0 0 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_wire.sym} 30 -280 0 0 {name=l4 sig_type=std_logic lab=GM}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -280 0 0 {name=M1[2:0] w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -350 -320 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -280 0 1 {name=M4[2:0] w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -320 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -60 -220 0 0 {name=l7 sig_type=std_logic lab=DET}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=M7[11:0] w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -340 -180 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {sg13g2_pr/cap_cmim.sym} 800 -220 0 0 {name=C3[1:0] w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -230 -190 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -105 0 0 {name=l10 sig_type=std_logic lab=SINK1}
C {sg13g2_pr/rppd.sym} 700 -220 0 1 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=30k}
C {devices/lab_pin.sym} -230 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -15 0 0 {name=l12 sig_type=std_logic lab=SINK2}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C5 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -230 -10 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 75 0 0 {name=l14 sig_type=std_logic lab=SINK3}
C {sg13g2_pr/cap_cmim.sym} 920 -170 0 0 {name=C6 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -230 80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 165 0 0 {name=l16 sig_type=std_logic lab=SINK4}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -150 0 0 {name=M19 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 170 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 255 0 0 {name=l18 sig_type=std_logic lab=SINK5}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -60 0 0 {name=M20 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 30 0 0 {name=M21 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 120 0 0 {name=M22 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 210 0 0 {name=M23 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 660 -60 0 0 {name=l20 sig_type=std_logic lab=TAPR}
C {devices/lab_pin.sym} 520 60 0 0 {name=l21 sig_type=std_logic lab=TAPD}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 300 0 0 {name=M24 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 780 -280 0 0 {name=l22 sig_type=std_logic lab=GREP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -150 0 0 {name=M25 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -120 0 1 {name=R4 w=2e-6 l=153.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20k}
C {devices/lab_pin.sym} 930 -320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 580 0 0 1 {name=R5 w=2e-6 l=123.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=16k}
C {sg13g2_pr/rppd.sym} 580 120 0 1 {name=R6 w=2e-6 l=337.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=44k}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l24 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -1000 580 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -1000 510 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -1000 450 0 1 {name=l26 sig_type=std_logic lab=DET}
C {sg13g2_pr/cap_cpara.sym} -880 510 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -880 450 0 1 {name=l27 sig_type=std_logic lab=REP}
C {sg13g2_pr/cap_cpara.sym} -760 510 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -760 450 0 1 {name=l28 sig_type=std_logic lab=GP}
C {sg13g2_pr/cap_cpara.sym} -640 510 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -640 450 0 1 {name=l29 sig_type=std_logic lab=GM}
C {sg13g2_pr/cap_cpara.sym} -520 510 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -520 450 0 1 {name=l30 sig_type=std_logic lab=TAPD}
C {sg13g2_pr/cap_cpara.sym} -400 510 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -400 450 0 1 {name=l31 sig_type=std_logic lab=TAPR}
