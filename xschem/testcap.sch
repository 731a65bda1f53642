v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
testcap.sch  self-test capacitors with plate drivers
------------------------------------------------------------} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} 0 160 0 0 {name=p1 lab=TDP}
C {ipin.sym} 0 760 0 0 {name=p2 lab=TDN}
C {ipin.sym} 320 -300 0 0 {name=p3 lab=DEN}
C {iopin.sym} 0 -300 0 0 {name=p4 lab=VMID}
C {iopin.sym} 0 -270 0 0 {name=p5 lab=SP}
C {iopin.sym} 0 -240 0 0 {name=p6 lab=SN}
C {iopin.sym} 0 -210 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p8 lab=VSS}
T {While DEN is low and the plate is enabled, the switch parks the plate
at VMID. The reset then stores the plate mid-swing, and the self-test
step does not follow the duty cycle of the clock.} 1440 470 0 0 0.2 0.2 {}
T {positive plate driver} 0 -60 0 0 0.3 0.3 {}
N 0 160 60 160 {lab=TDP}
N 60 100 60 220 {lab=TDP}
N 60 100 80 100 {lab=TDP}
N 60 220 80 220 {lab=TDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l2 lab=VDD}
T {same input stage as the driver} 40 28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l4 lab=VSS}
T {same input stage as the driver} 40 262 0 0 0.2 0.2 {}
N 120 130 120 160 {lab=TDPB}
N 120 160 120 190 {lab=TDPB}
N 120 160 260 160 {lab=TDPB}
C {lab_pin.sym} 220 160 3 1 {name=l5 lab=TDPB}
N 260 100 260 220 {lab=TDPB}
N 260 100 280 100 {lab=TDPB}
N 260 220 280 220 {lab=TDPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=XM3 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l7 lab=VDD}
T {long L delays TPP to match PM} 240 28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=XM4 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l9 lab=VSS}
T {long L delays TPP to match PM} 240 262 0 0 0.2 0.2 {}
N 320 130 320 160 {lab=TDPD}
N 320 160 320 190 {lab=TDPD}
N 320 160 480 160 {lab=TDPD}
C {lab_pin.sym} 420 160 3 1 {name=l10 lab=TDPD}
N 480 40 480 160 {lab=TDPD}
N 480 160 480 370 {lab=TDPD}
N 480 370 480 490 {lab=TDPD}
N 480 40 540 40 {lab=TDPD}
N 480 160 540 160 {lab=TDPD}
N 480 370 540 370 {lab=TDPD}
N 480 490 540 490 {lab=TDPD}
T {0.3/0.65u, NMOS doubled for the stack;
long L: second half of the TPP delay} 540 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 40 0 0 {name=XM5 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 10 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 40 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 40 0 0 {name=XM6 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 10 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 40 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 740 40 0 0 {name=l15 lab=DEN}
N 580 70 580 100 {lab=PGP}
N 780 70 780 100 {lab=PGP}
N 580 100 780 100 {lab=PGP}
N 580 100 580 130 {lab=PGP}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=XM17 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 1 {name=l16 lab=VSS}
N 580 190 580 220 {lab=PGPX}
C {lab_pin.sym} 580 205 0 1 {name=l17 lab=PGPX}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 250 0 0 {name=XM18 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 280 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 580 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 540 250 0 0 {name=l20 lab=DEN}
N 780 100 1480 100 {lab=PGP}
C {lab_pin.sym} 1100 100 3 1 {name=l21 lab=PGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 370 0 0 {name=XM19 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 340 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 580 370 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 490 0 0 {name=XM20 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 520 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 580 490 0 1 {name=l25 lab=VSS}
T {0.3/0.15u, long L as the
NAND: pull-down edge
with the pull-up} 300 390 0 0 0.2 0.2 {}
N 580 400 580 430 {lab=NGP}
N 580 430 580 460 {lab=NGP}
N 580 430 820 430 {lab=NGP}
C {lab_pin.sym} 700 430 3 1 {name=l26 lab=NGP}
N 820 220 820 280 {lab=NGP}
N 820 280 820 430 {lab=NGP}
N 820 430 820 490 {lab=NGP}
N 820 280 880 280 {lab=NGP}
N 820 490 880 490 {lab=NGP}
N 820 220 1480 220 {lab=NGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=XM7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l28 lab=VDD}
T {rail-to-rail plate, 5 fF load} 1440 28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=XM8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l30 lab=VSS}
T {rail-to-rail plate, 5 fF load} 1440 262 0 0 0.2 0.2 {}
N 1520 130 1520 160 {lab=TPP}
N 1520 160 1520 190 {lab=TPP}
N 1520 160 1660 160 {lab=TPP}
N 1660 160 1860 160 {lab=TPP}
C {lab_pin.sym} 1760 160 3 1 {name=l31 lab=TPP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 280 0 0 {name=XM21 l=0.65u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 920 280 0 1 {name=l33 lab=VDD}
N 920 310 920 340 {lab=PKPX}
C {lab_pin.sym} 920 325 0 1 {name=l34 lab=PKPX}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 370 0 0 {name=XM22 l=0.65u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 880 370 0 0 {name=l36 lab=DEN}
N 920 400 920 430 {lab=PKNP}
N 920 430 1120 430 {lab=PKNP}
N 920 430 920 460 {lab=PKNP}
N 1120 430 1120 460 {lab=PKNP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 490 0 0 {name=XM23 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 490 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 490 0 0 {name=XM24 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 490 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1080 490 0 0 {name=l41 lab=DEN}
T {long L as the NAND,
PMOS doubled for the stack} 880 535 0 0 0.2 0.2 {}
N 1120 430 1240 430 {lab=PKNP}
C {lab_pin.sym} 1180 430 3 1 {name=l42 lab=PKNP}
N 1240 370 1240 430 {lab=PKNP}
N 1240 430 1240 490 {lab=PKNP}
N 1240 370 1280 370 {lab=PKNP}
N 1240 490 1280 490 {lab=PKNP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 370 0 0 {name=XM25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 340 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 370 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 490 0 0 {name=XM26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 490 0 1 {name=l46 lab=VSS}
T {0.6/0.3u as the plate stage,
drives the switch PMOS} 1240 535 0 0 0.2 0.2 {}
N 1320 400 1320 430 {lab=PKPP}
N 1320 430 1320 460 {lab=PKPP}
N 1320 430 1400 430 {lab=PKPP}
C {lab_pin.sym} 1400 430 0 1 {name=l47 lab=PKPP}
N 1660 160 1660 310 {lab=TPP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 340 0 0 {name=XM27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 340 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1620 340 0 0 {name=l49 lab=PKNP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 340 2 1 {name=XM28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 340 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1820 340 0 0 {name=l51 lab=PKPP}
T {0.3/0.6u: passes VMID both
ways, small load on VMID} 1890 390 0 0 0.2 0.2 {}
N 1660 370 1660 400 {lab=VMID}
N 1660 400 1760 400 {lab=VMID}
N 1760 400 1860 400 {lab=VMID}
N 1860 370 1860 400 {lab=VMID}
N 1760 400 1760 430 {lab=VMID}
C {lab_pin.sym} 1760 430 0 1 {name=l52 lab=VMID}
T {negative plate driver} 0 540 0 0 0.3 0.3 {}
N 0 760 60 760 {lab=TDN}
N 60 700 60 820 {lab=TDN}
N 60 700 80 700 {lab=TDN}
N 60 820 80 820 {lab=TDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 120 700 0 1 {name=l54 lab=VDD}
T {same input stage as the driver} 40 628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 820 0 0 {name=XM10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 120 820 0 1 {name=l56 lab=VSS}
T {same input stage as the driver} 40 862 0 0 0.2 0.2 {}
N 120 730 120 760 {lab=TDNB}
N 120 760 120 790 {lab=TDNB}
N 120 760 260 760 {lab=TDNB}
C {lab_pin.sym} 220 760 3 1 {name=l57 lab=TDNB}
N 260 700 260 820 {lab=TDNB}
N 260 700 280 700 {lab=TDNB}
N 260 820 280 820 {lab=TDNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=XM11 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 320 700 0 1 {name=l59 lab=VDD}
T {long L delays TPN to match PM} 240 628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=XM12 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 320 820 0 1 {name=l61 lab=VSS}
T {long L delays TPN to match PM} 240 862 0 0 0.2 0.2 {}
N 320 730 320 760 {lab=TDND}
N 320 760 320 790 {lab=TDND}
N 320 760 480 760 {lab=TDND}
C {lab_pin.sym} 420 760 3 1 {name=l62 lab=TDND}
N 480 640 480 760 {lab=TDND}
N 480 760 480 970 {lab=TDND}
N 480 970 480 1090 {lab=TDND}
N 480 640 540 640 {lab=TDND}
N 480 760 540 760 {lab=TDND}
N 480 970 540 970 {lab=TDND}
N 480 1090 540 1090 {lab=TDND}
T {0.3/0.65u, NMOS doubled for the stack;
long L: second half of the TPN delay} 540 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 640 0 0 {name=XM13 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 580 640 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 640 0 0 {name=XM14 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 610 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 780 640 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 740 640 0 0 {name=l77 lab=DEN}
N 580 670 580 700 {lab=PGN}
N 780 670 780 700 {lab=PGN}
N 580 700 780 700 {lab=PGN}
N 580 700 580 730 {lab=PGN}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 760 0 0 {name=XM29 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 760 0 1 {name=l78 lab=VSS}
N 580 790 580 820 {lab=PGNX}
C {lab_pin.sym} 580 805 0 1 {name=l79 lab=PGNX}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 850 0 0 {name=XM30 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 880 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 580 850 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 540 850 0 0 {name=l82 lab=DEN}
N 780 700 1480 700 {lab=PGN}
C {lab_pin.sym} 1100 700 3 1 {name=l83 lab=PGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 970 0 0 {name=XM31 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 940 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 580 970 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1090 0 0 {name=XM32 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1120 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 580 1090 0 1 {name=l87 lab=VSS}
T {0.3/0.15u, long L as the
NAND: pull-down edge
with the pull-up} 300 990 0 0 0.2 0.2 {}
N 580 1000 580 1030 {lab=NGN}
N 580 1030 580 1060 {lab=NGN}
N 580 1030 820 1030 {lab=NGN}
C {lab_pin.sym} 700 1030 3 1 {name=l88 lab=NGN}
N 820 820 820 880 {lab=NGN}
N 820 880 820 1030 {lab=NGN}
N 820 1030 820 1090 {lab=NGN}
N 820 880 880 880 {lab=NGN}
N 820 1090 880 1090 {lab=NGN}
N 820 820 1480 820 {lab=NGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=XM15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1520 700 0 1 {name=l90 lab=VDD}
T {rail-to-rail plate, 5 fF load} 1440 628 0 0 0.2 0.2 {}
N 1520 730 1520 760 {lab=TPN}
N 1520 760 1520 790 {lab=TPN}
N 1520 760 1660 760 {lab=TPN}
N 1660 760 1860 760 {lab=TPN}
C {lab_pin.sym} 1760 760 3 1 {name=l93 lab=TPN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=XM33 l=0.65u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 920 880 0 1 {name=l95 lab=VDD}
N 920 910 920 940 {lab=PKNX}
C {lab_pin.sym} 920 925 0 1 {name=l96 lab=PKNX}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 970 0 0 {name=XM34 l=0.65u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 880 970 0 0 {name=l98 lab=DEN}
N 920 1000 920 1030 {lab=PKNN}
N 920 1030 1120 1030 {lab=PKNN}
N 920 1030 920 1060 {lab=PKNN}
N 1120 1030 1120 1060 {lab=PKNN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1090 0 0 {name=XM35 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 920 1090 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1090 0 0 {name=XM36 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1120 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1120 1090 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1080 1090 0 0 {name=l103 lab=DEN}
T {long L as the NAND,
PMOS doubled for the stack} 880 1135 0 0 0.2 0.2 {}
N 1120 1030 1240 1030 {lab=PKNN}
C {lab_pin.sym} 1180 1030 3 1 {name=l104 lab=PKNN}
N 1240 970 1240 1030 {lab=PKNN}
N 1240 1030 1240 1090 {lab=PKNN}
N 1240 970 1280 970 {lab=PKNN}
N 1240 1090 1280 1090 {lab=PKNN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 970 0 0 {name=XM37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 940 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1320 970 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1090 0 0 {name=XM38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1120 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1320 1090 0 1 {name=l108 lab=VSS}
T {0.6/0.3u as the plate stage,
drives the switch PMOS} 1240 1135 0 0 0.2 0.2 {}
N 1320 1000 1320 1030 {lab=PKPN}
N 1320 1030 1320 1060 {lab=PKPN}
N 1320 1030 1400 1030 {lab=PKPN}
C {lab_pin.sym} 1400 1030 0 1 {name=l109 lab=PKPN}
N 1660 760 1660 910 {lab=TPN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 940 0 0 {name=XM39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 940 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1620 940 0 0 {name=l111 lab=PKNN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 940 2 1 {name=XM40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 940 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1820 940 0 0 {name=l113 lab=PKPN}
T {0.3/0.6u: passes VMID both
ways, small load on VMID} 1890 990 0 0 0.2 0.2 {}
N 1660 970 1660 1000 {lab=VMID}
N 1660 1000 1760 1000 {lab=VMID}
N 1760 1000 1860 1000 {lab=VMID}
N 1860 970 1860 1000 {lab=VMID}
N 1760 1000 1760 1030 {lab=VMID}
C {lab_pin.sym} 1760 1030 0 1 {name=l114 lab=VMID}
N 1860 670 1860 760 {lab=TPN}
N 1860 760 1860 910 {lab=TPN}
N 1860 670 2000 670 {lab=TPN}
N 1860 70 1860 160 {lab=TPP}
N 1860 160 1860 310 {lab=TPP}
N 1860 70 2000 70 {lab=TPP}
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
