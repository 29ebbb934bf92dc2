v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -520 -120 0 1 {name=p1 lab=P}
C {devices/iopin.sym} 520 -120 0 0 {name=p2 lab=M}
C {devices/ipin.sym} -520 -200 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -520 160 0 1 {name=p4 lab=VSS}
N -520 -200 -150 -200 {}
N -520 -120 -400 -120 {}
N -520 160 -400 160 {}
N -400 -120 -300 -120 {}
N -400 160 -300 160 {}
N -300 -60 -300 -40 {}
N -300 -40 -300 -20 {}
N -300 -20 -300 40 {}
N -300 -20 -150 -20 {}
N -300 40 -200 40 {}
N -300 160 -140 160 {}
N -160 10 -140 10 {}
N -160 40 -140 40 {}
N -160 70 -140 70 {}
N -150 -200 150 -200 {}
N -150 -150 -150 -200 {}
N -150 -20 -150 -90 {}
N -140 10 -140 40 {}
N -140 40 -140 70 {}
N -140 70 -140 160 {}
N -140 160 140 160 {}
N 140 10 140 40 {}
N 140 40 140 70 {}
N 140 70 140 160 {}
N 140 160 300 160 {}
N 150 -150 150 -200 {}
N 150 -20 150 -90 {}
N 160 10 140 10 {}
N 160 40 140 40 {}
N 160 70 140 70 {}
N 300 -60 300 -40 {}
N 300 -40 300 -20 {}
N 300 -20 150 -20 {}
N 300 -20 300 40 {}
N 300 40 200 40 {}
N 400 -120 300 -120 {}
N 520 -120 400 -120 {}
C {sg13g2_pr/cap_cmim.sym} -300 -90 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -300 -40 0 1 {name=l1 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} -150 -120 2 1 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} -180 40 0 0 {name=M1 l=0.3u w=5u ng=1 m=12 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -90 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 300 -40 0 0 {name=l2 sig_type=std_logic lab=GM}
C {sg13g2_pr/rppd.sym} 150 -120 2 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 180 40 0 1 {name=M2 l=0.3u w=5u ng=1 m=12 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
T {26u mim, about 4x the varactor} -315 -25 0 1 0.2 0.2 {}
T {about 50k, bias only} -130 -70 0 0 0.2 0.2 {}
T {rf model, m=12 single fingers:
loss grows with l and ng,
tuning falls below 0.3u} -330 100 0 0 0.2 0.2 {}
T {26u mim, about 4x the varactor} 315 -25 0 0 0.2 0.2 {}
T {about 50k, bias only} 130 -70 0 1 0.2 0.2 {}
T {rf model, m=12 single fingers:
loss grows with l and ng,
tuning falls below 0.3u} 330 100 0 1 0.2 0.2 {}
