v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
demod.sch  switching demodulator with RC low-pass
------------------------------------------------------------} -100 -560 0 0 0.4 0.4 {}
C {iopin.sym} 1980 480 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 3100 520 0 0 {name=p2 lab=OUTN}
C {ipin.sym} 0 60 0 0 {name=p3 lab=DEM}
C {ipin.sym} 310 680 3 0 {name=p4 lab=DEN}
C {opin.sym} 5100 840 0 0 {name=p5 lab=VOP}
C {opin.sym} 5100 560 0 0 {name=p6 lab=VON}
C {iopin.sym} -100 -300 0 0 {name=p7 lab=VDD}
C {iopin.sym} -100 -270 0 0 {name=p8 lab=VSS}
T {input stage} 0 -160 0 0 0.3 0.3 {}
N 0 60 60 60 {lab=DEM}
N 80 0 60 0 {lab=DEM}
N 60 0 60 60 {lab=DEM}
N 60 60 60 120 {lab=DEM}
N 60 120 80 120 {lab=DEM}
N 120 30 120 60 {lab=DEMB}
N 120 60 120 90 {lab=DEMB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate load only for the bridge} 40 -72 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l4 lab=VSS}
T {gate load only for the bridge} 40 162 0 0 0.2 0.2 {}
N 120 60 240 60 {lab=DEMB}
N 240 60 420 60 {lab=DEMB}
N 420 60 580 60 {lab=DEMB}
C {lab_pin.sym} 420 60 3 1 {name=l5 lab=DEMB}
N 240 60 240 1200 {lab=DEMB}
N 240 1200 310 1200 {lab=DEMB}
N 330 1140 310 1140 {lab=DEMB}
N 310 1140 310 1200 {lab=DEMB}
N 310 1200 310 1260 {lab=DEMB}
N 310 1260 330 1260 {lab=DEMB}
N 370 1170 370 1200 {lab=DEMD}
N 370 1200 370 1230 {lab=DEMD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1140 0 0 {name=XM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {true phase for the B gate} 290 1068 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 1110 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 370 1140 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1260 0 0 {name=XM4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1290 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 370 1260 0 1 {name=l9 lab=VSS}
T {true phase for the B gate} 290 1302 0 0 0.2 0.2 {}
N 370 1200 470 1200 {lab=DEMD}
N 470 1200 580 1200 {lab=DEMD}
C {lab_pin.sym} 470 1200 3 1 {name=l10 lab=DEMD}
N 310 680 310 600 {lab=DEN}
N 330 480 310 480 {lab=DEN}
N 310 480 310 600 {lab=DEN}
N 310 600 330 600 {lab=DEN}
N 370 510 370 540 {lab=DENB}
N 370 540 370 570 {lab=DENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 480 0 0 {name=XM5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate load only for the bridge} 290 408 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 450 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 370 480 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 600 0 0 {name=XM6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 630 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 370 600 0 1 {name=l14 lab=VSS}
T {gate load only for the bridge} 290 642 0 0 0.2 0.2 {}
N 370 540 480 540 {lab=DENB}
N 480 540 620 540 {lab=DENB}
C {lab_pin.sym} 480 540 3 1 {name=l15 lab=DENB}
T {phase A gate} 560 -300 0 0 0.3 0.3 {}
N 680 -200 580 -200 {lab=DEMB}
N 580 -200 580 60 {lab=DEMB}
N 580 60 580 330 {lab=DEMB}
N 580 330 1080 330 {lab=DEMB}
N 1080 330 1080 120 {lab=DEMB}
N 1080 120 1100 120 {lab=DEMB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=XM7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, rise matched to fall} 790 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=VDD}
N 680 -100 620 -100 {lab=DENB}
N 620 -100 620 300 {lab=DENB}
N 620 300 920 300 {lab=DENB}
N 920 300 920 120 {lab=DENB}
N 920 120 940 120 {lab=DENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=XM8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, rise matched to fall} 790 -108 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -100 0 1 {name=l18 lab=VDD}
N 720 -170 720 -150 {lab=NA1}
N 720 -150 720 -130 {lab=NA1}
C {lab_pin.sym} 720 -150 0 1 {name=l19 lab=NA1}
N 680 0 660 0 {lab=GBD}
N 660 0 660 270 {lab=GBD}
N 660 270 760 270 {lab=GBD}
N 760 270 760 120 {lab=GBD}
N 760 120 780 120 {lab=GBD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, rise matched to fall} 790 -8 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VDD}
N 720 -70 720 -50 {lab=NA2}
N 720 -50 720 -30 {lab=NA2}
C {lab_pin.sym} 720 -50 0 1 {name=l21 lab=NA2}
N 1140 60 1140 90 {lab=PHA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 120 0 0 {name=XM10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 150 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1140 120 0 1 {name=l23 lab=VSS}
T {minimum pull-down} 1100 168 0 0 0.2 0.2 {}
N 980 60 980 90 {lab=PHA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=XM11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 980 120 0 1 {name=l25 lab=VSS}
T {minimum pull-down} 940 168 0 0 0.2 0.2 {}
N 820 60 820 90 {lab=PHA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=XM12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l27 lab=VSS}
T {minimum pull-down} 780 168 0 0 0.2 0.2 {}
N 720 30 720 60 {lab=PHA}
N 720 60 820 60 {lab=PHA}
N 820 60 980 60 {lab=PHA}
N 980 60 1140 60 {lab=PHA}
T {phase B gate} 560 840 0 0 0.3 0.3 {}
N 680 940 580 940 {lab=DEMD}
N 580 940 580 1200 {lab=DEMD}
N 580 1200 580 1470 {lab=DEMD}
N 580 1470 1080 1470 {lab=DEMD}
N 1080 1470 1080 1260 {lab=DEMD}
N 1080 1260 1100 1260 {lab=DEMD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 940 0 0 {name=XM13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, rise matched to fall} 790 932 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 940 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 720 910 0 1 {name=l29 lab=VDD}
N 680 1040 620 1040 {lab=DENB}
N 620 1040 620 1440 {lab=DENB}
N 620 1440 920 1440 {lab=DENB}
N 920 1440 920 1260 {lab=DENB}
N 920 1260 940 1260 {lab=DENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=XM14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, rise matched to fall} 790 1032 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1040 0 1 {name=l30 lab=VDD}
N 720 970 720 990 {lab=NB1}
N 720 990 720 1010 {lab=NB1}
C {lab_pin.sym} 720 990 0 1 {name=l31 lab=NB1}
N 680 1140 660 1140 {lab=GAD}
N 660 1140 660 1410 {lab=GAD}
N 660 1410 760 1410 {lab=GAD}
N 760 1410 760 1260 {lab=GAD}
N 760 1260 780 1260 {lab=GAD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1140 0 0 {name=XM15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, rise matched to fall} 790 1132 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1140 0 1 {name=l32 lab=VDD}
N 720 1070 720 1090 {lab=NB2}
N 720 1090 720 1110 {lab=NB2}
C {lab_pin.sym} 720 1090 0 1 {name=l33 lab=NB2}
N 1140 1200 1140 1230 {lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1260 0 0 {name=XM16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1140 1260 0 1 {name=l35 lab=VSS}
T {minimum pull-down} 1100 1308 0 0 0.2 0.2 {}
N 980 1200 980 1230 {lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1260 0 0 {name=XM17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 980 1260 0 1 {name=l37 lab=VSS}
T {minimum pull-down} 940 1308 0 0 0.2 0.2 {}
N 820 1200 820 1230 {lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1260 0 0 {name=XM18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 820 1260 0 1 {name=l39 lab=VSS}
T {minimum pull-down} 780 1308 0 0 0.2 0.2 {}
N 720 1170 720 1200 {lab=PHB}
N 720 1200 820 1200 {lab=PHB}
N 820 1200 980 1200 {lab=PHB}
N 980 1200 1140 1200 {lab=PHB}
N 620 300 620 540 {lab=DENB}
N 620 540 620 1040 {lab=DENB}
T {switch gate buffers} 1290 -160 0 0 0.3 0.3 {}
N 1140 60 1225 60 {lab=PHA}
N 1225 60 1310 60 {lab=PHA}
C {lab_pin.sym} 1225 60 3 1 {name=l40 lab=PHA}
N 1330 0 1310 0 {lab=PHA}
N 1310 0 1310 60 {lab=PHA}
N 1310 60 1310 120 {lab=PHA}
N 1310 120 1330 120 {lab=PHA}
N 1370 30 1370 60 {lab=PHAB}
N 1370 60 1370 90 {lab=PHAB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=XM19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3} 1290 -72 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1370 0 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 120 0 0 {name=XM20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1370 120 0 1 {name=l44 lab=VSS}
T {taper 3} 1290 162 0 0 0.2 0.2 {}
N 1370 60 1470 60 {lab=PHAB}
N 1470 60 1560 60 {lab=PHAB}
C {lab_pin.sym} 1470 60 3 1 {name=l45 lab=PHAB}
N 1580 0 1560 0 {lab=PHAB}
N 1560 0 1560 60 {lab=PHAB}
N 1560 60 1560 120 {lab=PHAB}
N 1560 120 1580 120 {lab=PHAB}
N 1620 30 1620 60 {lab=GA}
N 1620 60 1620 90 {lab=GA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=XM21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two switch gates, about 40 fF} 1540 -72 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=XM22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l49 lab=VSS}
T {drives two switch gates, about 40 fF} 1540 162 0 0 0.2 0.2 {}
N 1140 1200 1225 1200 {lab=PHB}
N 1225 1200 1310 1200 {lab=PHB}
C {lab_pin.sym} 1225 1200 3 1 {name=l50 lab=PHB}
N 1330 1140 1310 1140 {lab=PHB}
N 1310 1140 1310 1200 {lab=PHB}
N 1310 1200 1310 1260 {lab=PHB}
N 1310 1260 1330 1260 {lab=PHB}
N 1370 1170 1370 1200 {lab=PHBB}
N 1370 1200 1370 1230 {lab=PHBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1140 0 0 {name=XM23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3} 1290 1068 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 1110 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1370 1140 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1260 0 0 {name=XM24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1290 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1370 1260 0 1 {name=l54 lab=VSS}
T {taper 3} 1290 1302 0 0 0.2 0.2 {}
N 1370 1200 1470 1200 {lab=PHBB}
N 1470 1200 1560 1200 {lab=PHBB}
C {lab_pin.sym} 1470 1200 3 1 {name=l55 lab=PHBB}
N 1580 1140 1560 1140 {lab=PHBB}
N 1560 1140 1560 1200 {lab=PHBB}
N 1560 1200 1560 1260 {lab=PHBB}
N 1560 1260 1580 1260 {lab=PHBB}
N 1620 1170 1620 1200 {lab=GB}
N 1620 1200 1620 1230 {lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1140 0 0 {name=XM25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two switch gates, about 40 fF} 1540 1068 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1110 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1620 1140 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1260 0 0 {name=XM26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1620 1260 0 1 {name=l59 lab=VSS}
T {drives two switch gates, about 40 fF} 1540 1302 0 0 0.2 0.2 {}
T {non-overlap delays} 1090 280 0 0 0.3 0.3 {}
N 1700 60 1700 440 {lab=GA}
N 1700 440 1440 440 {lab=GA}
N 1420 380 1440 380 {lab=GA}
N 1440 380 1440 440 {lab=GA}
N 1440 440 1440 500 {lab=GA}
N 1440 500 1420 500 {lab=GA}
N 1380 410 1380 440 {lab=GAX}
N 1380 440 1380 470 {lab=GAX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 380 0 1 {name=XM27 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L sets the non-overlap time} 1340 308 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 350 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1380 380 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 1 {name=XM28 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 530 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l63 lab=VSS}
T {long L sets the non-overlap time} 1340 542 0 0 0.2 0.2 {}
N 1380 440 1285 440 {lab=GAX}
N 1285 440 1190 440 {lab=GAX}
C {lab_pin.sym} 1285 440 3 1 {name=l64 lab=GAX}
N 1170 380 1190 380 {lab=GAX}
N 1190 380 1190 440 {lab=GAX}
N 1190 440 1190 500 {lab=GAX}
N 1190 500 1170 500 {lab=GAX}
N 1130 410 1130 440 {lab=GAD}
N 1130 440 1130 470 {lab=GAD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 380 0 1 {name=XM29 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L sets the non-overlap time} 1090 308 0 0 0.2 0.2 {}
C {lab_pin.sym} 1130 350 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1130 380 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 500 0 1 {name=XM30 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1130 500 0 0 {name=l68 lab=VSS}
T {long L sets the non-overlap time} 1090 542 0 0 0.2 0.2 {}
N 1130 440 900 440 {lab=GAD}
N 900 440 660 440 {lab=GAD}
N 660 440 660 1140 {lab=GAD}
C {lab_pin.sym} 900 440 3 1 {name=l69 lab=GAD}
N 1700 1200 1700 800 {lab=GB}
N 1700 800 1440 800 {lab=GB}
N 1420 740 1440 740 {lab=GB}
N 1440 740 1440 800 {lab=GB}
N 1440 800 1440 860 {lab=GB}
N 1440 860 1420 860 {lab=GB}
N 1380 770 1380 800 {lab=GBX}
N 1380 800 1380 830 {lab=GBX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 740 0 1 {name=XM31 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L sets the non-overlap time} 1340 668 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 710 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1380 740 0 0 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 1 {name=XM32 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 890 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1380 860 0 0 {name=l73 lab=VSS}
T {long L sets the non-overlap time} 1340 902 0 0 0.2 0.2 {}
N 1380 800 1285 800 {lab=GBX}
N 1285 800 1190 800 {lab=GBX}
C {lab_pin.sym} 1285 800 3 1 {name=l74 lab=GBX}
N 1170 740 1190 740 {lab=GBX}
N 1190 740 1190 800 {lab=GBX}
N 1190 800 1190 860 {lab=GBX}
N 1190 860 1170 860 {lab=GBX}
N 1130 770 1130 800 {lab=GBD}
N 1130 800 1130 830 {lab=GBD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 740 0 1 {name=XM33 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L sets the non-overlap time} 1090 668 0 0 0.2 0.2 {}
C {lab_pin.sym} 1130 710 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1130 740 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 860 0 1 {name=XM34 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 890 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1130 860 0 0 {name=l78 lab=VSS}
T {long L sets the non-overlap time} 1090 902 0 0 0.2 0.2 {}
N 1130 800 900 800 {lab=GBD}
N 900 800 760 800 {lab=GBD}
N 760 800 760 270 {lab=GBD}
C {lab_pin.sym} 900 800 3 1 {name=l79 lab=GBD}
T {switches} 2040 320 0 0 0.3 0.3 {}
N 1620 60 1700 60 {lab=GA}
N 1700 60 1850 60 {lab=GA}
N 1850 60 1950 60 {lab=GA}
N 1950 60 2060 60 {lab=GA}
N 2060 60 2060 380 {lab=GA}
N 2060 380 2060 600 {lab=GA}
N 2060 600 2080 600 {lab=GA}
C {lab_pin.sym} 1950 60 3 1 {name=l80 lab=GA}
N 2060 380 2960 380 {lab=GA}
N 2960 380 2960 600 {lab=GA}
N 2960 600 2980 600 {lab=GA}
N 1620 1200 1700 1200 {lab=GB}
N 1700 1200 1850 1200 {lab=GB}
N 1850 1200 1950 1200 {lab=GB}
N 1950 1200 2360 1200 {lab=GB}
N 2360 1200 2360 900 {lab=GB}
N 2360 900 2360 600 {lab=GB}
N 2360 600 2380 600 {lab=GB}
C {lab_pin.sym} 1950 1200 3 1 {name=l81 lab=GB}
N 2360 900 2660 900 {lab=GB}
N 2660 900 2660 600 {lab=GB}
N 2660 600 2680 600 {lab=GB}
N 1980 480 2120 480 {lab=OUTP}
N 2120 480 2720 480 {lab=OUTP}
N 2420 520 3020 520 {lab=OUTN}
N 3020 520 3100 520 {lab=OUTN}
N 2120 570 2120 480 {lab=OUTP}
N 2120 630 2120 720 {lab=DMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=XM35 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 600 0 1 {name=l82 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2130 642 0 0 0.2 0.2 {}
N 3020 570 3020 520 {lab=OUTN}
N 3020 630 3020 680 {lab=DMN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=XM36 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 600 0 1 {name=l83 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 3030 642 0 0 0.2 0.2 {}
N 2720 570 2720 480 {lab=OUTP}
N 2720 630 2720 680 {lab=DMN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=XM37 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 600 0 1 {name=l84 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2730 642 0 0 0.2 0.2 {}
N 2420 570 2420 520 {lab=OUTN}
N 2420 630 2420 720 {lab=DMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=XM38 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 600 0 1 {name=l85 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2430 642 0 0 0.2 0.2 {}
T {low-pass filter} 3260 400 0 0 0.3 0.3 {}
N 2720 680 3020 680 {lab=DMN}
N 3020 680 3300 680 {lab=DMN}
N 3300 680 3460 680 {lab=DMN}
N 3460 680 3460 620 {lab=DMN}
N 3460 620 3460 560 {lab=DMN}
N 3460 560 3570 560 {lab=DMN}
C {lab_pin.sym} 3460 620 0 1 {name=l86 lab=DMN}
N 2120 720 2420 720 {lab=DMP}
N 2420 720 3300 720 {lab=DMP}
N 3300 720 3500 720 {lab=DMP}
N 3500 720 3500 780 {lab=DMP}
N 3500 780 3500 840 {lab=DMP}
N 3500 840 3570 840 {lab=DMP}
C {lab_pin.sym} 3500 780 0 1 {name=l87 lab=DMP}
C {sg13g2_pr/rppd.sym} 3600 840 3 1 {name=XR1 w=1u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12.5 kOhm at typical, 48 squares} 3650 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 560 3 0 {name=XR2 w=1u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {identical to XR1} 3390 520 0 0 0.2 0.2 {}
N 3630 560 4100 560 {lab=VON}
N 4100 560 4200 560 {lab=VON}
N 4200 560 4800 560 {lab=VON}
N 4800 560 4900 560 {lab=VON}
N 4900 560 5100 560 {lab=VON}
N 3630 840 4100 840 {lab=VOP}
N 4100 840 4200 840 {lab=VOP}
N 4200 840 4800 840 {lab=VOP}
N 4800 840 4900 840 {lab=VOP}
N 4900 840 5100 840 {lab=VOP}
N 4200 560 4200 670 {lab=VON}
N 4200 730 4200 840 {lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 4200 700 2 0 {name=XC1 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF, one quarter of 40 pF} 4210 520 0 0 0.2 0.2 {}
N 4100 560 4100 670 {lab=VON}
N 4100 730 4100 840 {lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 4100 700 0 0 {name=XC2 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF, plates alternate for symmetry} 3890 520 0 0 0.2 0.2 {}
N 4900 560 4900 670 {lab=VON}
N 4900 730 4900 840 {lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 4900 700 2 0 {name=XC3 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF, one quarter of 40 pF} 4910 520 0 0 0.2 0.2 {}
N 4800 560 4800 670 {lab=VON}
N 4800 730 4800 840 {lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 4800 700 0 0 {name=XC4 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF, plates alternate for symmetry} 4590 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 90 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1850 120 0 1 {name=l88 lab=VSS}
T {wire estimate} 1800 135 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 1230 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 1850 1260 0 1 {name=l89 lab=VSS}
T {wire estimate} 1800 1275 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 750 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 3300 780 0 1 {name=l90 lab=VSS}
T {wire estimate} 3250 795 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 650 2 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 3300 620 0 1 {name=l91 lab=VSS}
T {wire estimate} 3250 575 0 0 0.2 0.2 {}
