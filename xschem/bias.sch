v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
bias.sch -- reference mirrors, VOCM and clamp level
--------------------------------------------} -200 -260 0 0 0.4 0.4 {}
T {VCL copies VOCM for the clamp and the reset
middle nodes, so a clamped amplifier cannot
pull the CMFB reference.} 840 -20 0 0 0.25 0.25 {}
C {ipin.sym} -120 300 0 0 {name=p1 lab=IBIAS}
N -120 300 -40 300 {lab=IBIAS}
N -40 300 20 300 {lab=IBIAS}
N 20 300 20 370 {lab=IBIAS}
N -40 300 -40 400 {lab=IBIAS}
N -40 400 -20 400 {lab=IBIAS}
N -40 400 -40 470 {lab=IBIAS}
N -40 470 160 470 {lab=IBIAS}
N 160 470 160 400 {lab=IBIAS}
N 160 400 180 400 {lab=IBIAS}
N 160 470 360 470 {lab=IBIAS}
N 360 470 360 400 {lab=IBIAS}
N 360 400 380 400 {lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MREF l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {10 uA reference, L 2 um} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MIB l=2u w=11.4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l8 lab=VSS}
T {0.95 of MREF, 9.4 uA} 140 520 0 0 0.2 0.2 {}
N 220 370 220 260 {lab=IBX}
C {lab_pin.sym} 220 300 0 1 {name=l6 lab=IBX}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 230 0 0 {name=MIBC l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 180 230 0 0 {name=l10 lab=VCN}
N 220 200 280 200 {lab=IB}
C {opin.sym} 280 200 0 0 {name=p2 lab=IB}
T {cascode holds MIB at the VDS of
MREF, so IB does not follow VDD} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l12 lab=VSS}
T {2:6 of MREF, 3.3 uA} 340 520 0 0 0.2 0.2 {}
N 420 370 420 170 {lab=PREF}
N 420 170 420 130 {lab=PREF}
N 360 170 420 170 {lab=PREF}
N 360 170 360 100 {lab=PREF}
N 360 100 380 100 {lab=PREF}
N 420 170 560 170 {lab=PREF}
N 560 170 560 100 {lab=PREF}
N 560 100 580 100 {lab=PREF}
N 560 170 860 170 {lab=PREF}
N 860 170 860 100 {lab=PREF}
N 860 100 880 100 {lab=PREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPD l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=VDD}
T {L 2 um for supply rejection} 300 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPV l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l18 lab=VDD}
T {copy of MPD into ROCM} 560 20 0 0 0.2 0.2 {}
N 620 130 620 230 {lab=VOCM}
N 620 230 620 270 {lab=VOCM}
N 620 230 720 230 {lab=VOCM}
N 720 230 720 270 {lab=VOCM}
N 720 230 780 230 {lab=VOCM}
C {opin.sym} 780 230 0 0 {name=p3 lab=VOCM}
C {sg13g2_pr/rppd.sym} 620 300 0 0 {name=ROCM w=0.5u l=163u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 330 0 1 {name=l21 lab=VSS}
T {84 kOhm, VOCM 0.33 V} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=COCM model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l25 lab=VSS}
T {1 pF, holds VOCM
through the carrier edges} 700 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPC l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=VDD}
T {equal to MPV} 940 120 0 0 0.2 0.2 {}
N 920 130 920 230 {lab=VCL}
N 920 230 920 270 {lab=VCL}
N 920 230 1020 230 {lab=VCL}
N 1020 230 1020 270 {lab=VCL}
N 1020 230 1080 230 {lab=VCL}
C {opin.sym} 1080 230 0 0 {name=p6 lab=VCL}
C {sg13g2_pr/rppd.sym} 920 300 0 0 {name=ROCL w=0.5u l=163u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=VSS}
T {equal to ROCM} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 300 0 0 {name=COCL model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=VSS}
T {1 pF, recharges the inputs
after a clamp} 1000 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 170 0 1 {name=l40 lab=PREF}
T {cascode gate bias} 1120 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l52 lab=PREF}
T {1:4 of MPD, 1 uA} 1240 120 0 0 0.2 0.2 {}
N 1220 130 1220 170 {lab=VCN}
N 1220 170 1220 200 {lab=VCN}
N 1160 170 1220 170 {lab=VCN}
N 1160 170 1160 230 {lab=VCN}
N 1160 230 1180 230 {lab=VCN}
C {lab_pin.sym} 1160 170 0 0 {name=l53 lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 230 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l54 lab=VSS}
T {half the density of MIBC, keeps
MIB 70 mV beyond saturation} 1240 250 0 0 0.2 0.2 {}
N 1220 260 1220 300 {lab=CX}
N 1220 300 1220 330 {lab=CX}
N 1160 300 1220 300 {lab=CX}
N 1160 300 1160 360 {lab=CX}
C {lab_pin.sym} 1160 300 0 0 {name=l57 lab=CX}
N 1160 360 1180 360 {lab=CX}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MCR l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 360 0 1 {name=l56 lab=VSS}
T {density of MREF} 1240 400 0 0 0.2 0.2 {}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=VSS}
