v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 4x the gate} -425 -115 0 0 0.2 0.2 {}
T {about 4x the gate} 335 -115 0 0 0.2 0.2 {}
T {30k, light tank load} -290 20 0 0 0.2 0.2 {}
T {30k, light tank load} 170 20 0 0 0.2 0.2 {}
T {850 ohm, swing and bandwidth} -330 -265 0 0 0.2 0.2 {}
T {850 ohm, swing and bandwidth} 140 -265 0 0 0.2 0.2 {}
T {switches with 0.3 V at the gates} -330 45 0 0 0.2 0.2 {}
T {switches with 0.3 V at the gates} 130 45 0 0 0.2 0.2 {}
T {thirty iref units, 0.6 mA} 30 175 0 0 0.2 0.2 {}
T {gate bias at 3/4 vdd} 520 70 0 0 0.2 0.2 {}
T {20 uA divider} 520 270 0 0 0.2 0.2 {}
T {wire estimates} -800 500 0 0 0.2 0.2 {}
N -800 -400 800 -400 {}
N -800 300 800 300 {}
N -800 -80 -440 -80 {}
N -440 -20 -440 0 {}
N -440 0 -160 0 {}
N -300 -20 -300 0 {}
N 800 -80 440 -80 {}
N 440 -20 440 0 {}
N 440 0 160 0 {}
N 300 -20 300 0 {}
N -120 -400 -120 -230 {}
N -120 -170 -120 -30 {}
N 120 -400 120 -230 {}
N 120 -170 120 -30 {}
N -120 -150 -800 -150 {}
N 120 -150 800 -150 {}
N -120 0 -110 0 {}
N -110 0 -110 -40 {}
N 120 0 110 0 {}
N 110 0 110 -40 {}
N -120 30 -120 60 {}
N 120 30 120 60 {}
N -120 60 120 60 {}
N 0 60 0 100 {}
N 0 130 0 160 {}
N 0 160 0 300 {}
N -800 200 -60 200 {}
N -60 200 -60 130 {}
N -60 130 -40 130 {}
N 500 160 500 190 {}
N 500 250 500 300 {}
N -800 480 0 480 {}
N -760 380 -760 350 {}
N -760 440 -760 480 {}
N -640 380 -640 350 {}
N -640 440 -640 480 {}
N -520 380 -520 350 {}
N -520 440 -520 480 {}
N -400 380 -400 350 {}
N -400 440 -400 480 {}
N -280 380 -280 350 {}
N -280 440 -280 480 {}
N -160 380 -160 350 {}
N -160 440 -160 480 {}
N -40 380 -40 350 {}
N -40 440 -40 480 {}
C {devices/iopin.sym} -800 -80 0 1 {name=p1 lab=P}
C {devices/iopin.sym} 800 -80 0 0 {name=p2 lab=M}
C {devices/opin.sym} 800 -150 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -800 -150 0 1 {name=p4 lab=OUTM}
C {devices/iopin.sym} -800 200 0 1 {name=p5 lab=IREF}
C {devices/iopin.sym} -800 -400 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -800 300 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -440 -50 0 0 {name=C1 w=10e-6 l=10e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -50 0 1 {name=C2 w=10e-6 l=10e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 -50 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=30k}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l1 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 300 -50 0 1 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=30k}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l2 sig_type=std_logic lab=VB}
C {devices/lab_wire.sym} -360 0 0 0 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_wire.sym} 410 0 0 0 {name=l4 sig_type=std_logic lab=GM}
C {sg13g2_pr/rppd.sym} 500 130 0 0 {name=R5 w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=14k}
C {devices/lab_pin.sym} 500 100 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 500 220 0 0 {name=R6 w=0.5e-6 l=87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=45k}
C {devices/lab_pin.sym} 500 175 0 0 {name=l6 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} -120 -200 0 1 {name=R3 w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=845}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=R4 w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=845}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 0 {name=M1 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -110 -40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 1 {name=M2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 110 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 70 60 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 130 0 0 {name=M10 w=20u l=2u ng=4 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -800 480 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -760 410 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -760 350 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} -640 410 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -640 350 0 1 {name=l12 sig_type=std_logic lab=OUTM}
C {sg13g2_pr/cap_cpara.sym} -520 410 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -520 350 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/cap_cpara.sym} -400 410 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -400 350 0 1 {name=l14 sig_type=std_logic lab=GP}
C {sg13g2_pr/cap_cpara.sym} -280 410 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -280 350 0 1 {name=l15 sig_type=std_logic lab=GM}
C {sg13g2_pr/cap_cpara.sym} -160 410 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -160 350 0 1 {name=l16 sig_type=std_logic lab=P}
C {sg13g2_pr/cap_cpara.sym} -40 410 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -40 350 0 1 {name=l17 sig_type=std_logic lab=M}
