v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
testcap.sch  self-test capacitors with plate drivers
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {ipin.sym} -520 -460 0 0 {name=p1 lab=TDP}
C {ipin.sym} -520 -420 0 0 {name=p2 lab=TDN}
C {iopin.sym} -360 -380 0 0 {name=p3 lab=SP}
C {iopin.sym} -360 -340 0 0 {name=p4 lab=SN}
C {iopin.sym} -360 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 -260 0 0 {name=p6 lab=VSS}
T {positive plate buffer} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TDPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TDP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {same input stage as the driver} -60 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=TDPB}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=TDP}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {same input stage as the driver} -60 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=XM3 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=TDPD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=TDPB}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {long L delays TPP to match PM} 440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=XM4 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l13 lab=TDPD}
C {lab_pin.sym} 480 220 0 0 {name=l14 lab=TDPB}
C {lab_pin.sym} 520 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l16 lab=VSS}
T {long L delays TPP to match PM} 440 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=XM5 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=TDPE}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=TDPD}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VDD}
T {long L delays TPP to match PM} 940 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=XM6 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l21 lab=TDPE}
C {lab_pin.sym} 980 220 0 0 {name=l22 lab=TDPD}
C {lab_pin.sym} 1020 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l24 lab=VSS}
T {long L delays TPP to match PM} 940 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=XM7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l25 lab=TPP}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=TDPE}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
T {rail-to-rail plate, 5 fF load} 1440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=XM8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l29 lab=TPP}
C {lab_pin.sym} 1480 220 0 0 {name=l30 lab=TDPE}
C {lab_pin.sym} 1520 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l32 lab=VSS}
T {rail-to-rail plate, 5 fF load} 1440 262 0 0 0.2 0.2 {}
T {negative plate buffer} -40 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=TDNB}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=TDN}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {same input stage as the driver} -60 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=XM10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l37 lab=TDNB}
C {lab_pin.sym} -20 820 0 0 {name=l38 lab=TDN}
C {lab_pin.sym} 20 850 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l40 lab=VSS}
T {same input stage as the driver} -60 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=XM11 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l41 lab=TDND}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=TDNB}
C {lab_pin.sym} 520 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 520 600 0 1 {name=l44 lab=VDD}
T {long L delays TPN to match PM} 440 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 820 0 0 {name=XM12 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l45 lab=TDND}
C {lab_pin.sym} 480 820 0 0 {name=l46 lab=TDNB}
C {lab_pin.sym} 520 850 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 520 820 0 1 {name=l48 lab=VSS}
T {long L delays TPN to match PM} 440 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=XM13 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l49 lab=TDNE}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=TDND}
C {lab_pin.sym} 1020 570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {name=l52 lab=VDD}
T {long L delays TPN to match PM} 940 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=XM14 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 1 {name=l53 lab=TDNE}
C {lab_pin.sym} 980 820 0 0 {name=l54 lab=TDND}
C {lab_pin.sym} 1020 850 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 820 0 1 {name=l56 lab=VSS}
T {long L delays TPN to match PM} 940 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=XM15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l57 lab=TPN}
C {lab_pin.sym} 1480 600 0 0 {name=l58 lab=TDNE}
C {lab_pin.sym} 1520 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1520 600 0 1 {name=l60 lab=VDD}
T {rail-to-rail plate, 5 fF load} 1440 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 820 0 0 {name=XM16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 1 {name=l61 lab=TPN}
C {lab_pin.sym} 1480 820 0 0 {name=l62 lab=TDNE}
C {lab_pin.sym} 1520 850 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 820 0 1 {name=l64 lab=VSS}
T {rail-to-rail plate, 5 fF load} 1440 862 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 40 0 0 {name=XC1 model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 10 0 1 {name=l65 lab=SP}
C {lab_pin.sym} 2000 70 0 1 {name=l66 lab=TPP}
T {5 fF Ctest, top plate on SP} 1940 82 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 640 0 0 {name=XC2 model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 610 0 1 {name=l67 lab=SN}
C {lab_pin.sym} 2000 670 0 1 {name=l68 lab=TPN}
T {5 fF Ctest, identical to XC1} 1940 682 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 0 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 2500 -30 0 1 {name=l69 lab=TPP}
C {lab_pin.sym} 2500 30 0 1 {name=l70 lab=VSS}
T {wire estimate} 2440 42 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 2500 130 0 1 {name=l71 lab=TPN}
C {lab_pin.sym} 2500 190 0 1 {name=l72 lab=VSS}
T {wire estimate} 2440 202 0 0 0.2 0.2 {}
