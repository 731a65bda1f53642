v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch  proof-mass carrier driver with common-mode cancellation
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {ipin.sym} -520 -460 0 0 {name=p1 lab=CAR}
C {opin.sym} -360 -420 0 0 {name=p2 lab=PM}
C {iopin.sym} -360 -380 0 0 {name=p3 lab=SP}
C {iopin.sym} -360 -340 0 0 {name=p4 lab=SN}
C {iopin.sym} -360 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 -260 0 0 {name=p6 lab=VSS}
T {input stage} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CARB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CAR}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {gate load only for the bridge} -60 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=CARB}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=CAR}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {gate load only for the bridge} -60 262 0 0 0.2 0.2 {}
T {proof-mass chain} 460 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=XM3 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=PREA}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=CARB}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {taper 2.8} 440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=XM4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l13 lab=PREA}
C {lab_pin.sym} 480 220 0 0 {name=l14 lab=CARB}
C {lab_pin.sym} 520 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l16 lab=VSS}
T {taper 2.8} 440 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=XM5 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=PREB}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=PREA}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VDD}
T {taper 2.7} 940 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=XM6 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l21 lab=PREB}
C {lab_pin.sym} 980 220 0 0 {name=l22 lab=PREA}
C {lab_pin.sym} 1020 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l24 lab=VSS}
T {taper 2.7} 940 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=XM7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l25 lab=PM}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=PREB}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
T {0.5 ns edge into 1.1 pF at slow_cold} 1440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=XM8 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l29 lab=PM}
C {lab_pin.sym} 1480 220 0 0 {name=l30 lab=PREB}
C {lab_pin.sym} 1520 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l32 lab=VSS}
T {0.5 ns edge into 1.1 pF at slow_cold} 1440 262 0 0 0.2 0.2 {}
T {cancellation chain} 460 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l33 lab=CANA}
C {lab_pin.sym} 480 600 0 0 {name=l34 lab=CARB}
C {lab_pin.sym} 520 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 520 600 0 1 {name=l36 lab=VDD}
T {PMB delay within 0.2 ns of PM} 440 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 820 0 0 {name=XM10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l37 lab=CANA}
C {lab_pin.sym} 480 820 0 0 {name=l38 lab=CARB}
C {lab_pin.sym} 520 850 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 820 0 1 {name=l40 lab=VSS}
T {PMB delay within 0.2 ns of PM} 440 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=XM11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l41 lab=PMB}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=CANA}
C {lab_pin.sym} 1020 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {name=l44 lab=VDD}
T {PMB edge near the PM edge} 940 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=XM12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 1 {name=l45 lab=PMB}
C {lab_pin.sym} 980 820 0 0 {name=l46 lab=CANA}
C {lab_pin.sym} 1020 850 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 820 0 1 {name=l48 lab=VSS}
T {PMB edge near the PM edge} 940 862 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 640 0 0 {name=XC1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 610 0 1 {name=l49 lab=SP}
C {lab_pin.sym} 1500 670 0 1 {name=l50 lab=PMB}
T {50 fF, equal to one stator} 1440 682 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 840 0 0 {name=XC2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 810 0 1 {name=l51 lab=SN}
C {lab_pin.sym} 1500 870 0 1 {name=l52 lab=PMB}
T {50 fF, identical to XC1} 1440 882 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 0 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 2000 -30 0 1 {name=l53 lab=CARB}
C {lab_pin.sym} 2000 30 0 1 {name=l54 lab=VSS}
T {wire estimate} 1940 42 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 160 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 2000 130 0 1 {name=l55 lab=PREA}
C {lab_pin.sym} 2000 190 0 1 {name=l56 lab=VSS}
T {wire estimate} 1940 202 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 320 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 2000 290 0 1 {name=l57 lab=PREB}
C {lab_pin.sym} 2000 350 0 1 {name=l58 lab=VSS}
T {wire estimate} 1940 362 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 480 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 2000 450 0 1 {name=l59 lab=CANA}
C {lab_pin.sym} 2000 510 0 1 {name=l60 lab=VSS}
T {wire estimate} 1940 522 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 640 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 2000 610 0 1 {name=l61 lab=PMB}
C {lab_pin.sym} 2000 670 0 1 {name=l62 lab=VSS}
T {wire estimate} 1940 682 0 0 0.2 0.2 {}
