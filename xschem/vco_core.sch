v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -190 0 1 {name=p1 lab=P}
C {devices/iopin.sym} 700 -190 0 0 {name=p2 lab=M}
C {devices/iopin.sym} 150 230 0 0 {name=p3 lab=TAIL}
C {devices/opin.sym} -800 -150 0 1 {name=p4 lab=VBN}
C {devices/iopin.sym} -800 -240 0 1 {name=p5 lab=IBN}
C {devices/iopin.sym} -800 -400 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -800 280 0 1 {name=p7 lab=VSS}
N -800 -400 -660 -400 {}
N -800 -240 -640 -240 {}
N -800 -150 -600 -150 {}
N -800 280 -460 280 {}
N -660 -400 -640 -400 {}
N -660 -300 -660 -400 {}
N -640 -400 -460 -400 {}
N -640 -330 -640 -400 {}
N -640 -300 -660 -300 {}
N -640 -270 -640 -240 {}
N -640 -240 -550 -240 {}
N -600 -300 -550 -300 {}
N -600 -150 -520 -150 {}
N -550 -300 -550 -240 {}
N -550 -300 -500 -300 {}
N -520 -150 -460 -150 {}
N -520 -100 -520 -150 {}
N -500 -100 -520 -100 {}
N -460 -400 -440 -400 {}
N -460 -330 -460 -400 {}
N -460 -300 -440 -300 {}
N -460 -270 -460 -150 {}
N -460 -150 -460 -130 {}
N -460 -100 -440 -100 {}
N -460 -70 -460 -55 {}
N -460 -55 -460 -40 {}
N -460 20 -460 280 {}
N -460 280 -440 280 {}
N -440 -400 -120 -400 {}
N -440 -300 -440 -400 {}
N -440 -100 -440 280 {}
N -440 280 -120 280 {}
N -200 -190 -800 -190 {}
N -120 -400 -100 -400 {}
N -120 -300 -120 -400 {}
N -120 60 -120 280 {}
N -120 280 420 280 {}
N -100 -400 400 -400 {}
N -100 -330 -100 -400 {}
N -100 -300 -120 -300 {}
N -100 -270 -100 -230 {}
N -100 -230 -100 -190 {}
N -100 -190 -200 -190 {}
N -100 -190 -100 30 {}
N -100 60 -120 60 {}
N -100 90 -100 140 {}
N -100 140 150 140 {}
N -60 -300 0 -300 {}
N 0 -300 300 -230 {}
N 0 -230 -100 -230 {}
N 0 60 -60 60 {}
N 40 -170 400 -170 {}
N 40 -140 40 -170 {}
N 40 -80 40 -50 {}
N 40 -50 40 -30 {}
N 40 -30 40 60 {}
N 40 -30 110 -30 {}
N 40 60 0 60 {}
N 110 -30 110 0 {}
N 110 60 110 90 {}
N 110 90 150 90 {}
N 150 90 190 90 {}
N 150 140 150 230 {}
N 150 140 250 140 {}
N 190 -30 190 0 {}
N 190 90 190 60 {}
N 250 140 400 140 {}
N 260 -190 -100 -190 {}
N 260 -140 260 -190 {}
N 260 -80 260 -50 {}
N 260 -50 260 -30 {}
N 260 -30 190 -30 {}
N 260 -30 260 60 {}
N 260 60 300 60 {}
N 300 -300 0 -230 {}
N 300 -230 400 -230 {}
N 300 60 360 60 {}
N 360 -300 300 -300 {}
N 400 -400 420 -400 {}
N 400 -330 400 -400 {}
N 400 -300 420 -300 {}
N 400 -270 400 -230 {}
N 400 -230 400 -190 {}
N 400 -190 400 -170 {}
N 400 -190 500 -190 {}
N 400 -170 400 30 {}
N 400 60 420 60 {}
N 400 140 400 90 {}
N 420 -300 420 -400 {}
N 420 60 420 280 {}
N 500 -190 700 -190 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} -80 -300 0 1 {name=M1 w=50u l=0.13u ng=10 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 380 -300 0 0 {name=M2 w=50u l=0.13u ng=10 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -80 60 0 1 {name=M3 w=50u l=0.13u ng=10 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 380 60 0 0 {name=M4 w=50u l=0.13u ng=10 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 -110 2 0 {name=C1 w=31u l=31u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 -110 2 0 {name=C2 w=31u l=31u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_wire.sym} 40 -50 0 1 {name=l1 sig_type=std_logic lab=GP}
C {devices/lab_wire.sym} 260 -50 0 0 {name=l2 sig_type=std_logic lab=GM}
C {sg13g2_pr/rppd.sym} 110 30 0 0 {name=R1 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 30 0 0 {name=R2 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 150 90 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -300 0 1 {name=M5 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -300 0 0 {name=M6 w=40u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -100 0 0 {name=M7 w=60u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -460 -10 0 0 {name=R3 w=1u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -460 -55 0 1 {name=l9 sig_type=std_logic lab=REP}
T {rf model, 5u fingers, 0.2 mA start} -130 -370 0 1 0.2 0.2 {}
T {rf model, 5u fingers, 0.2 mA start} 430 -370 0 0 0.2 0.2 {}
T {weak inversion, most of the fixed mim} -130 100 0 1 0.2 0.2 {}
T {weak inversion, most of the fixed mim} 430 100 0 0 0.2 0.2 {}
T {1.4 pF, 8x the pair gate} -10 -125 0 1 0.2 0.2 {}
T {1.4 pF, 8x the pair gate} 310 -125 0 0 0.2 0.2 {}
T {42k, loads the tank by 1%} 150 100 0 0 0.15 0.15 {}
T {takes the 20 uA} -670 -290 0 1 0.15 0.15 {}
T {dac unit} -670 -275 0 1 0.15 0.15 {}
T {x4 so vbn} -430 -290 0 0 0.15 0.15 {}
T {slews in ns} -430 -275 0 0 0.15 0.15 {}
T {pair density at 80 uA} -430 -40 0 0 0.15 0.15 {}
T {2.4k, tail} -560 0 0 1 0.15 0.15 {}
T {near 180 mV} -560 15 0 1 0.15 0.15 {}
