v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch  proof-mass driver and common-mode cancellation
------------------------------------------------------------} -160 -300 0 0 0.4 0.4 {}
C {ipin.sym} -120 60 0 0 {name=p1 lab=CAR}
C {ipin.sym} 2320 -200 0 0 {name=p2 lab=RST}
C {ipin.sym} 2320 -170 0 0 {name=p3 lab=CLP}
C {ipin.sym} 2320 -140 0 0 {name=p4 lab=VCL}
C {ipin.sym} -880 390 0 0 {name=p5 lab=DEN}
C {opin.sym} 1300 240 0 0 {name=p6 lab=PM}
C {iopin.sym} 1560 650 0 0 {name=p11 lab=VMID}
C {iopin.sym} 1700 740 3 0 {name=p7 lab=SP}
C {iopin.sym} 2300 740 3 0 {name=p8 lab=SN}
C {iopin.sym} -120 -200 0 0 {name=p9 lab=VDD}
C {iopin.sym} -120 -170 0 0 {name=p10 lab=VSS}
T {proof-mass chain, four stages, non-inverting} -60 -160 0 0 0.3 0.3 {}
N -120 60 -40 60 {lab=CAR}
N -40 60 -40 0 {lab=CAR}
N -40 0 -20 0 {lab=CAR}
N -40 60 -40 120 {lab=CAR}
N -40 120 -20 120 {lab=CAR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
T {minimum input stage} -60 170 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=CARB}
N 20 60 20 90 {lab=CARB}
N 20 60 100 60 {lab=CARB}
N 100 60 160 60 {lab=CARB}
C {lab_pin.sym} 100 60 3 1 {name=l5 lab=CARB}
N 160 60 160 0 {lab=CARB}
N 160 0 180 0 {lab=CARB}
N 160 60 160 120 {lab=CARB}
N 160 120 180 120 {lab=CARB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=XM3 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=XM4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=VSS}
T {taper 2.8} 180 170 0 0 0.2 0.2 {}
N 220 30 220 60 {lab=PREA}
N 220 60 220 90 {lab=PREA}
N 220 60 340 60 {lab=PREA}
C {lab_pin.sym} 280 60 3 1 {name=l10 lab=PREA}
N 340 60 340 0 {lab=PREA}
N 340 0 400 0 {lab=PREA}
N 340 60 340 120 {lab=PREA}
N 340 120 400 120 {lab=PREA}
N 340 120 340 300 {lab=PREA}
N 340 300 400 300 {lab=PREA}
N 340 300 340 510 {lab=PREA}
N 340 510 400 510 {lab=PREA}
T {gate drive, both output devices off while DEN is low} 400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=XM21 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=XM22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 600 0 0 0 {name=l15 lab=DEND}
N 440 30 440 60 {lab=PG}
N 640 30 640 60 {lab=PG}
N 440 60 640 60 {lab=PG}
N 440 60 440 90 {lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 0 {name=XM23 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 120 0 1 {name=l16 lab=VSS}
N 440 150 440 180 {lab=PGX}
C {lab_pin.sym} 440 165 0 1 {name=l17 lab=PGX}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 210 0 0 {name=XM24 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l18 lab=DEND}
C {lab_pin.sym} 440 240 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 210 0 1 {name=l20 lab=VSS}
T {stacked pull-down twice the
former 3.8 um stage, PM rise
unchanged} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=XM25 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 440 300 0 1 {name=l22 lab=VDD}
N 440 330 440 360 {lab=NGX}
C {lab_pin.sym} 440 345 0 1 {name=l23 lab=NGX}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 390 0 0 {name=XM26 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l24 lab=DENB}
C {lab_pin.sym} 440 390 0 1 {name=l25 lab=VDD}
N 440 420 440 450 {lab=NG}
N 440 450 640 450 {lab=NG}
N 440 450 440 480 {lab=NG}
N 640 450 640 480 {lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=XM27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 540 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 440 510 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 510 0 0 {name=XM28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 540 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 640 510 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 600 510 0 0 {name=l30 lab=DENB}
T {stacked pull-up, PM fall
unchanged} 480 560 0 0 0.2 0.2 {}
N 640 60 880 60 {lab=PG}
C {lab_pin.sym} 720 60 3 1 {name=l31 lab=PG}
N 640 450 880 450 {lab=NG}
C {lab_pin.sym} 720 450 3 1 {name=l32 lab=NG}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=XM7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 920 60 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=XM8 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 450 0 1 {name=l36 lab=VSS}
T {0.5 ns edge into
1.1 pF at slow_cold} 960 110 0 0 0.2 0.2 {}
N 920 90 920 240 {lab=PM}
N 920 240 920 420 {lab=PM}
N 920 240 1060 240 {lab=PM}
N 1060 240 1240 240 {lab=PM}
N 1240 240 1300 240 {lab=PM}
T {enable delay and inverter} -900 240 0 0 0.3 0.3 {}
T {DEN rises on the clock edge that ends the hold, together with CAR.
The slow stage brings DEND level with PREA and DENB about 0.1 ns
behind it, so the gate drive never sees the enable before the
carrier and puts no runt on PM.} -900 560 0 0 0.2 0.2 {}
N -880 390 -800 390 {lab=DEN}
N -800 390 -800 330 {lab=DEN}
N -800 330 -780 330 {lab=DEN}
N -800 390 -800 450 {lab=DEN}
N -800 450 -780 450 {lab=DEN}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 330 0 0 {name=XM43 l=0.65u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 300 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} -740 330 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 450 0 0 {name=XM44 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 480 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} -740 450 0 1 {name=l109 lab=VSS}
T {slow: DEND ~0.4 ns after
DEN, level with PREA} -820 500 0 0 0.2 0.2 {}
N -740 360 -740 390 {lab=DENS}
N -740 390 -740 420 {lab=DENS}
N -740 390 -540 390 {lab=DENS}
C {lab_pin.sym} -620 390 3 1 {name=l110 lab=DENS}
N -540 390 -540 330 {lab=DENS}
N -540 330 -520 330 {lab=DENS}
N -540 390 -540 450 {lab=DENS}
N -540 450 -520 450 {lab=DENS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 330 0 0 {name=XM45 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 300 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} -480 330 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 450 0 0 {name=XM46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 480 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} -480 450 0 1 {name=l114 lab=VSS}
T {sharp DEND edge into
22 um of gates} -560 500 0 0 0.2 0.2 {}
N -480 360 -480 390 {lab=DEND}
N -480 390 -480 420 {lab=DEND}
N -480 390 -240 390 {lab=DEND}
C {lab_pin.sym} -360 390 3 1 {name=l115 lab=DEND}
N -240 390 -240 330 {lab=DEND}
N -240 330 -220 330 {lab=DEND}
N -240 390 -240 450 {lab=DEND}
N -240 450 -220 450 {lab=DEND}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 330 0 0 {name=XM29 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 300 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -180 330 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 450 0 0 {name=XM30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 480 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -180 450 0 1 {name=l40 lab=VSS}
T {2.4/1u: DENB close behind
DEND into 13 um of gates} -260 500 0 0 0.2 0.2 {}
N -180 360 -180 390 {lab=DENB}
N -180 390 -180 420 {lab=DENB}
N -180 390 -100 390 {lab=DENB}
C {lab_pin.sym} -100 390 0 1 {name=l41 lab=DENB}
T {mid-supply park while DEN is low} 1000 160 0 0 0.3 0.3 {}
N 1060 240 1060 300 {lab=PM}
N 1240 240 1240 300 {lab=PM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 330 0 0 {name=XM31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l42 lab=DENB}
C {lab_pin.sym} 1060 330 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 330 2 1 {name=XM32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 330 0 0 {name=l44 lab=DEND}
C {lab_pin.sym} 1240 330 0 1 {name=l45 lab=VDD}
N 1060 360 1060 390 {lab=VMID}
N 1240 360 1240 390 {lab=VMID}
N 1060 390 1120 390 {lab=VMID}
N 1120 390 1240 390 {lab=VMID}
T {PM to VMID in
under 20 ns} 1340 290 0 0 0.2 0.2 {}
N 1120 390 1120 650 {lab=VMID}
N 1120 650 1120 910 {lab=VMID}
C {lab_pin.sym} 1120 520 0 1 {name=l46 lab=VMID}
N 1120 650 1340 650 {lab=VMID}
N 1340 650 1460 650 {lab=VMID}
N 1460 650 1560 650 {lab=VMID}
C {sg13g2_pr/rppd.sym} 1340 560 0 0 {name=XR1 w=0.5u l=250u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 530 0 1 {name=l47 lab=VDD}
N 1340 590 1340 650 {lab=VMID}
N 1340 650 1340 710 {lab=VMID}
C {sg13g2_pr/rppd.sym} 1340 740 0 0 {name=XR2 w=0.5u l=250u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 770 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 560 0 0 {name=XC5 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l49 lab=VDD}
N 1460 590 1460 650 {lab=VMID}
N 1460 650 1460 710 {lab=VMID}
C {sg13g2_pr/cap_cmim.sym} 1460 740 0 0 {name=XC6 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l50 lab=VSS}
T {130 kOhm each, 4.6 uA. 1 pF to each
rail holds VMID at VDD / 2 through
the carrier and the park} 1140 790 0 0 0.2 0.2 {}
T {cancellation chain, inverted carrier} 380 620 0 0 0.3 0.3 {}
N 100 60 100 640 {lab=CARB}
N 100 640 300 640 {lab=CARB}
N 300 640 300 760 {lab=CARB}
N 300 760 400 760 {lab=CARB}
N 300 760 300 880 {lab=CARB}
N 300 880 400 880 {lab=CARB}
N 300 880 300 1060 {lab=CARB}
N 300 1060 400 1060 {lab=CARB}
N 300 1060 300 1270 {lab=CARB}
N 300 1270 400 1270 {lab=CARB}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 760 0 0 {name=XM33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 730 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 440 760 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=XM34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 640 760 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 600 760 0 0 {name=l55 lab=DEND}
N 440 790 440 820 {lab=PGB}
N 640 790 640 820 {lab=PGB}
N 440 820 640 820 {lab=PGB}
N 440 820 440 850 {lab=PGB}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=XM35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 880 0 1 {name=l56 lab=VSS}
N 440 910 440 940 {lab=PGBX}
C {lab_pin.sym} 440 925 0 1 {name=l57 lab=PGBX}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 970 0 0 {name=XM36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l58 lab=DEND}
C {lab_pin.sym} 440 1000 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 440 970 0 1 {name=l60 lab=VSS}
T {minimum stage, NMOS doubled
for the stack, PMB delay
within 0.2 ns of PM} 560 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1060 0 0 {name=XM37 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 440 1060 0 1 {name=l62 lab=VDD}
N 440 1090 440 1120 {lab=NGBX}
C {lab_pin.sym} 440 1105 0 1 {name=l63 lab=NGBX}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1150 0 0 {name=XM38 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1150 0 0 {name=l64 lab=DENB}
C {lab_pin.sym} 440 1150 0 1 {name=l65 lab=VDD}
N 440 1180 440 1210 {lab=NGB}
N 440 1210 640 1210 {lab=NGB}
N 440 1210 440 1240 {lab=NGB}
N 640 1210 640 1240 {lab=NGB}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1270 0 0 {name=XM39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1300 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 440 1270 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1270 0 0 {name=XM40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1300 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 640 1270 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 600 1270 0 0 {name=l70 lab=DENB}
T {PMOS doubled for the stack} 480 1320 0 0 0.2 0.2 {}
N 640 820 880 820 {lab=PGB}
C {lab_pin.sym} 720 820 3 1 {name=l71 lab=PGB}
N 640 1210 880 1210 {lab=NGB}
C {lab_pin.sym} 720 1210 3 1 {name=l72 lab=NGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 820 0 0 {name=XM11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 790 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 920 820 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1210 0 0 {name=XM12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1240 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 1210 0 1 {name=l76 lab=VSS}
T {PMB edge near
the PM edge} 960 870 0 0 0.2 0.2 {}
N 920 850 920 1000 {lab=PMB}
N 920 1000 920 1180 {lab=PMB}
N 920 1000 1060 1000 {lab=PMB}
N 1060 1000 1240 1000 {lab=PMB}
N 1240 1000 1700 1000 {lab=PMB}
N 1700 1000 2300 1000 {lab=PMB}
C {lab_pin.sym} 1400 1000 3 1 {name=l77 lab=PMB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 940 2 1 {name=XM41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 940 0 0 {name=l78 lab=DENB}
C {lab_pin.sym} 1060 940 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 940 0 0 {name=XM42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 940 0 0 {name=l80 lab=DEND}
C {lab_pin.sym} 1240 940 0 1 {name=l81 lab=VDD}
N 1060 910 1120 910 {lab=VMID}
N 1120 910 1240 910 {lab=VMID}
N 1060 970 1060 1000 {lab=PMB}
N 1240 970 1240 1000 {lab=PMB}
T {a quarter of the PM switch,
for about 110 fF of plates} 1260 1020 0 0 0.2 0.2 {}
N 1700 740 1700 790 {lab=SP}
C {sg13g2_pr/cap_cmim.sym} 1700 820 0 0 {name=XC1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {100 fF in series with XC3 (111 fF): 52.6 fF,
5 % above a stator, which centres stators
15 % off and the cap corner on the reset level} 1820 790 0 0 0.2 0.2 {}
N 1700 850 1700 880 {lab=MP}
C {lab_pin.sym} 1700 870 0 0 {name=l82 lab=MP}
C {sg13g2_pr/cap_cmim.sym} 1700 910 0 0 {name=XC3 model=cap_cmim w=8.55u l=8.55u m=1 spiceprefix=X}
N 1700 940 1700 1000 {lab=PMB}
N 2300 740 2300 790 {lab=SN}
C {sg13g2_pr/cap_cmim.sym} 2300 820 0 0 {name=XC2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {XC2 and XC4 identical to XC1 and XC3} 2420 800 0 0 0.2 0.2 {}
N 2300 850 2300 880 {lab=MN}
C {lab_pin.sym} 2300 870 0 0 {name=l83 lab=MN}
C {sg13g2_pr/cap_cmim.sym} 2300 910 0 0 {name=XC4 model=cap_cmim w=8.55u l=8.55u m=1 spiceprefix=X}
N 2300 940 2300 1000 {lab=PMB}
T {wire estimates} -60 1460 0 0 0.3 0.3 {}
C {capa.sym} 0 1560 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 0 1530 0 1 {name=l84 lab=CARB}
C {lab_pin.sym} 0 1590 0 1 {name=l85 lab=VSS}
C {capa.sym} 160 1560 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 160 1530 0 1 {name=l86 lab=PREA}
C {lab_pin.sym} 160 1590 0 1 {name=l87 lab=VSS}
C {capa.sym} 320 1560 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 320 1530 0 1 {name=l88 lab=PG}
C {lab_pin.sym} 320 1590 0 1 {name=l89 lab=VSS}
C {capa.sym} 480 1560 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 480 1530 0 1 {name=l90 lab=NG}
C {lab_pin.sym} 480 1590 0 1 {name=l91 lab=VSS}
C {capa.sym} 640 1560 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 640 1530 0 1 {name=l92 lab=PGB}
C {lab_pin.sym} 640 1590 0 1 {name=l93 lab=VSS}
C {capa.sym} 800 1560 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 800 1530 0 1 {name=l94 lab=NGB}
C {lab_pin.sym} 800 1590 0 1 {name=l95 lab=VSS}
C {capa.sym} 960 1560 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 960 1530 0 1 {name=l96 lab=PMB}
C {lab_pin.sym} 960 1590 0 1 {name=l97 lab=VSS}
C {capa.sym} 1120 1560 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 1120 1530 0 1 {name=l98 lab=MP}
C {lab_pin.sym} 1120 1590 0 1 {name=l99 lab=VSS}
C {capa.sym} 1280 1560 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 1280 1530 0 1 {name=l100 lab=MN}
C {lab_pin.sym} 1280 1590 0 1 {name=l101 lab=VSS}
C {capa.sym} 1440 1560 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 1440 1530 0 1 {name=l102 lab=NRG}
C {lab_pin.sym} 1440 1590 0 1 {name=l103 lab=VSS}
C {capa.sym} 1600 1560 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 1600 1530 0 1 {name=l104 lab=MRG}
C {lab_pin.sym} 1600 1590 0 1 {name=l105 lab=VSS}
T {middle-node reset, closed with the clamp and the reset} 2300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 60 0 0 {name=XM13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 1 {name=lXM13t lab=VDD}
C {lab_pin.sym} 2360 90 0 1 {name=lXM13s lab=NRA}
C {lab_pin.sym} 2320 60 0 0 {name=lXM13g lab=RST}
C {lab_pin.sym} 2360 60 0 1 {name=lXM13b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 160 0 0 {name=XM14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 130 0 1 {name=lXM14t lab=NRA}
C {lab_pin.sym} 2360 190 0 1 {name=lXM14s lab=NRG}
C {lab_pin.sym} 2320 160 0 0 {name=lXM14g lab=CLP}
C {lab_pin.sym} 2360 160 0 1 {name=lXM14b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 280 0 0 {name=XM15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 250 0 1 {name=lXM15t lab=NRG}
C {lab_pin.sym} 2360 310 0 1 {name=lXM15s lab=VSS}
C {lab_pin.sym} 2320 280 0 0 {name=lXM15g lab=RST}
C {lab_pin.sym} 2360 280 0 1 {name=lXM15b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 280 0 0 {name=XM16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=lXM16t lab=NRG}
C {lab_pin.sym} 2520 310 0 1 {name=lXM16s lab=VSS}
C {lab_pin.sym} 2480 280 0 0 {name=lXM16g lab=CLP}
C {lab_pin.sym} 2520 280 0 1 {name=lXM16b lab=VSS}
T {NOR of RST and CLP} 2300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 160 0 0 {name=XM17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 130 0 1 {name=lXM17t lab=VDD}
C {lab_pin.sym} 2680 190 0 1 {name=lXM17s lab=MRG}
C {lab_pin.sym} 2640 160 0 0 {name=lXM17g lab=NRG}
C {lab_pin.sym} 2680 160 0 1 {name=lXM17b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 280 0 0 {name=XM18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 250 0 1 {name=lXM18t lab=MRG}
C {lab_pin.sym} 2680 310 0 1 {name=lXM18s lab=VSS}
C {lab_pin.sym} 2640 280 0 0 {name=lXM18g lab=NRG}
C {lab_pin.sym} 2680 280 0 1 {name=lXM18b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 160 0 0 {name=XM19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 130 0 1 {name=lXM19t lab=MP}
C {lab_pin.sym} 2840 190 0 1 {name=lXM19s lab=VCL}
C {lab_pin.sym} 2800 160 0 0 {name=lXM19g lab=MRG}
C {lab_pin.sym} 2840 160 0 1 {name=lXM19b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 160 0 0 {name=XM20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 130 0 1 {name=lXM20t lab=MN}
C {lab_pin.sym} 3000 190 0 1 {name=lXM20s lab=VCL}
C {lab_pin.sym} 2960 160 0 0 {name=lXM20g lab=MRG}
C {lab_pin.sym} 3000 160 0 1 {name=lXM20b lab=VSS}
T {minimum switches, gate 0.33 V
below VCL when open} 2800 210 0 0 0.2 0.2 {}
