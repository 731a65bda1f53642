v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
testcap.sch  self-test capacitors with plate drivers
------------------------------------------------------------} 560 -320 0 0 0.4 0.4 {}
C {ipin.sym} 640 160 0 0 {name=p1 lab=TDP}
C {ipin.sym} 640 760 0 0 {name=p2 lab=TDN}
C {iopin.sym} 560 -200 0 0 {name=p3 lab=SP}
C {iopin.sym} 560 -170 0 0 {name=p4 lab=SN}
C {iopin.sym} 560 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} 560 -110 0 0 {name=p6 lab=VSS}
T {positive plate buffer} 650 -40 0 0 0.3 0.3 {}
N 640 160 710 160 {lab=TDP}
N 730 100 710 100 {lab=TDP}
N 710 100 710 160 {lab=TDP}
N 710 160 710 220 {lab=TDP}
N 710 220 730 220 {lab=TDP}
N 770 130 770 160 {lab=TDPB}
N 770 160 770 190 {lab=TDPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same input stage as the driver} 690 28 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 770 100 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 220 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 770 220 0 1 {name=l4 lab=VSS}
T {same input stage as the driver} 690 262 0 0 0.2 0.2 {}
N 770 160 865 160 {lab=TDPB}
N 865 160 960 160 {lab=TDPB}
C {lab_pin.sym} 865 160 3 1 {name=l5 lab=TDPB}
N 980 100 960 100 {lab=TDPB}
N 960 100 960 160 {lab=TDPB}
N 960 160 960 220 {lab=TDPB}
N 960 220 980 220 {lab=TDPB}
N 1020 130 1020 160 {lab=TDPD}
N 1020 160 1020 190 {lab=TDPD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=XM3 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L delays TPP to match PM} 940 28 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1020 100 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=XM4 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l9 lab=VSS}
T {long L delays TPP to match PM} 940 262 0 0 0.2 0.2 {}
N 1020 160 1115 160 {lab=TDPD}
N 1115 160 1210 160 {lab=TDPD}
C {lab_pin.sym} 1115 160 3 1 {name=l10 lab=TDPD}
N 1230 100 1210 100 {lab=TDPD}
N 1210 100 1210 160 {lab=TDPD}
N 1210 160 1210 220 {lab=TDPD}
N 1210 220 1230 220 {lab=TDPD}
N 1270 130 1270 160 {lab=TDPE}
N 1270 160 1270 190 {lab=TDPE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 100 0 0 {name=XM5 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L delays TPP to match PM} 1190 28 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1270 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 220 0 0 {name=XM6 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 250 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1270 220 0 1 {name=l14 lab=VSS}
T {long L delays TPP to match PM} 1190 262 0 0 0.2 0.2 {}
N 1270 160 1365 160 {lab=TDPE}
N 1365 160 1460 160 {lab=TDPE}
C {lab_pin.sym} 1365 160 3 1 {name=l15 lab=TDPE}
N 1480 100 1460 100 {lab=TDPE}
N 1460 100 1460 160 {lab=TDPE}
N 1460 160 1460 220 {lab=TDPE}
N 1460 220 1480 220 {lab=TDPE}
N 1520 130 1520 160 {lab=TPP}
N 1520 160 1520 190 {lab=TPP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=XM7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rail-to-rail plate, 5 fF load} 1440 28 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 70 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=XM8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l19 lab=VSS}
T {rail-to-rail plate, 5 fF load} 1440 262 0 0 0.2 0.2 {}
N 1520 160 1800 160 {lab=TPP}
N 1800 160 1800 70 {lab=TPP}
N 1800 70 2000 70 {lab=TPP}
T {negative plate buffer} 650 560 0 0 0.3 0.3 {}
N 640 760 710 760 {lab=TDN}
N 730 700 710 700 {lab=TDN}
N 710 700 710 760 {lab=TDN}
N 710 760 710 820 {lab=TDN}
N 710 820 730 820 {lab=TDN}
N 770 730 770 760 {lab=TDNB}
N 770 760 770 790 {lab=TDNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 700 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same input stage as the driver} 690 628 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 670 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 770 700 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 820 0 0 {name=XM10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 850 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 770 820 0 1 {name=l23 lab=VSS}
T {same input stage as the driver} 690 862 0 0 0.2 0.2 {}
N 770 760 865 760 {lab=TDNB}
N 865 760 960 760 {lab=TDNB}
C {lab_pin.sym} 865 760 3 1 {name=l24 lab=TDNB}
N 980 700 960 700 {lab=TDNB}
N 960 700 960 760 {lab=TDNB}
N 960 760 960 820 {lab=TDNB}
N 960 820 980 820 {lab=TDNB}
N 1020 730 1020 760 {lab=TDND}
N 1020 760 1020 790 {lab=TDND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=XM11 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L delays TPN to match PM} 940 628 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 670 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 700 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=XM12 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 820 0 1 {name=l28 lab=VSS}
T {long L delays TPN to match PM} 940 862 0 0 0.2 0.2 {}
N 1020 760 1115 760 {lab=TDND}
N 1115 760 1210 760 {lab=TDND}
C {lab_pin.sym} 1115 760 3 1 {name=l29 lab=TDND}
N 1230 700 1210 700 {lab=TDND}
N 1210 700 1210 760 {lab=TDND}
N 1210 760 1210 820 {lab=TDND}
N 1210 820 1230 820 {lab=TDND}
N 1270 730 1270 760 {lab=TDNE}
N 1270 760 1270 790 {lab=TDNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 700 0 0 {name=XM13 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L delays TPN to match PM} 1190 628 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 670 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1270 700 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 820 0 0 {name=XM14 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 850 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1270 820 0 1 {name=l33 lab=VSS}
T {long L delays TPN to match PM} 1190 862 0 0 0.2 0.2 {}
N 1270 760 1365 760 {lab=TDNE}
N 1365 760 1460 760 {lab=TDNE}
C {lab_pin.sym} 1365 760 3 1 {name=l34 lab=TDNE}
N 1480 700 1460 700 {lab=TDNE}
N 1460 700 1460 760 {lab=TDNE}
N 1460 760 1460 820 {lab=TDNE}
N 1460 820 1480 820 {lab=TDNE}
N 1520 730 1520 760 {lab=TPN}
N 1520 760 1520 790 {lab=TPN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=XM15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rail-to-rail plate, 5 fF load} 1440 628 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 670 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1520 700 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 820 0 0 {name=XM16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
N 1520 760 1800 760 {lab=TPN}
N 1800 760 1800 670 {lab=TPN}
N 1800 670 2000 670 {lab=TPN}
