v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
bias.sch -- reference mirrors and VOCM
--------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 -270 0 0 {name=p2 lab=IB}
C {opin.sym} -200 -240 0 0 {name=p3 lab=VOCM}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {10 uA reference, L 2 um} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MIB l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {5:6 of MREF offsets CLM at 0.7 V VDS} 460 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=PREF}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {2:6 of MREF, 3.9 uA} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPD l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=PREF}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=PREF}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VDD}
T {L 2 um for supply rejection} 1500 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPV l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=VOCM}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PREF}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {copy of MPD into ROCM} -60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=ROCM w=0.5u l=163u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 1 {name=l21 lab=VOCM}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=VSS}
T {84 kOhm, VOCM 0.33 V at 3.9 uA} 460 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=COCM model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l23 lab=VOCM}
C {lab_pin.sym} 1040 290 0 1 {name=l24 lab=VSS}
T {1 pF, recharges the inputs after a clamp} 980 315 0 0 0.2 0.2 {}
