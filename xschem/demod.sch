v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
demod.sch  switching demodulator with RC low-pass
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -360 -460 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -360 -420 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -520 -380 0 0 {name=p3 lab=DEM}
C {ipin.sym} -520 -340 0 0 {name=p4 lab=DEN}
C {opin.sym} -360 -300 0 0 {name=p5 lab=VOP}
C {opin.sym} -360 -260 0 0 {name=p6 lab=VON}
C {iopin.sym} -360 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -360 -180 0 0 {name=p8 lab=VSS}
T {input stage} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=DEMB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DEM}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {gate load only for the bridge} -60 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=DEMB}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=DEM}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {gate load only for the bridge} -60 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=XM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l9 lab=DEMD}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=DEMB}
C {lab_pin.sym} 20 570 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=VDD}
T {true phase for the B gate} -60 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=XM4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l13 lab=DEMD}
C {lab_pin.sym} -20 820 0 0 {name=l14 lab=DEMB}
C {lab_pin.sym} 20 850 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l16 lab=VSS}
T {true phase for the B gate} -60 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=XM5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l17 lab=DENB}
C {lab_pin.sym} -20 1200 0 0 {name=l18 lab=DEN}
C {lab_pin.sym} 20 1170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l20 lab=VDD}
T {gate load only for the bridge} -60 1242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=XM6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l21 lab=DENB}
C {lab_pin.sym} -20 1420 0 0 {name=l22 lab=DEN}
C {lab_pin.sym} 20 1450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1420 0 1 {name=l24 lab=VSS}
T {gate load only for the bridge} -60 1462 0 0 0.2 0.2 {}
T {phase A gate} 460 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=XM7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l25 lab=NA1}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=DEMB}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VDD}
T {three in series, rise matched to fall} 440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=XM8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 250 0 1 {name=l29 lab=NA2}
C {lab_pin.sym} 480 220 0 0 {name=l30 lab=DENB}
C {lab_pin.sym} 520 190 0 1 {name=l31 lab=NA1}
C {lab_pin.sym} 520 220 0 1 {name=l32 lab=VDD}
T {three in series, rise matched to fall} 440 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l33 lab=PHA}
C {lab_pin.sym} 480 440 0 0 {name=l34 lab=GBD}
C {lab_pin.sym} 520 410 0 1 {name=l35 lab=NA2}
C {lab_pin.sym} 520 440 0 1 {name=l36 lab=VDD}
T {three in series, rise matched to fall} 440 482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=XM10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=PHA}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=DEMB}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VSS}
T {minimum pull-down} 940 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=XM11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l41 lab=PHA}
C {lab_pin.sym} 980 220 0 0 {name=l42 lab=DENB}
C {lab_pin.sym} 1020 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l44 lab=VSS}
T {minimum pull-down} 940 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=XM12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l45 lab=PHA}
C {lab_pin.sym} 980 440 0 0 {name=l46 lab=GBD}
C {lab_pin.sym} 1020 470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l48 lab=VSS}
T {minimum pull-down} 940 482 0 0 0.2 0.2 {}
T {phase B gate} 460 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=XM13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l49 lab=NB1}
C {lab_pin.sym} 480 720 0 0 {name=l50 lab=DEMD}
C {lab_pin.sym} 520 690 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 520 720 0 1 {name=l52 lab=VDD}
T {three in series, rise matched to fall} 440 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 940 0 0 {name=XM14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l53 lab=NB2}
C {lab_pin.sym} 480 940 0 0 {name=l54 lab=DENB}
C {lab_pin.sym} 520 910 0 1 {name=l55 lab=NB1}
C {lab_pin.sym} 520 940 0 1 {name=l56 lab=VDD}
T {three in series, rise matched to fall} 440 982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1160 0 0 {name=XM15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1190 0 1 {name=l57 lab=PHB}
C {lab_pin.sym} 480 1160 0 0 {name=l58 lab=GAD}
C {lab_pin.sym} 520 1130 0 1 {name=l59 lab=NB2}
C {lab_pin.sym} 520 1160 0 1 {name=l60 lab=VDD}
T {three in series, rise matched to fall} 440 1202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=XM16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l61 lab=PHB}
C {lab_pin.sym} 980 720 0 0 {name=l62 lab=DEMD}
C {lab_pin.sym} 1020 750 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 720 0 1 {name=l64 lab=VSS}
T {minimum pull-down} 940 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 940 0 0 {name=XM17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l65 lab=PHB}
C {lab_pin.sym} 980 940 0 0 {name=l66 lab=DENB}
C {lab_pin.sym} 1020 970 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 940 0 1 {name=l68 lab=VSS}
T {minimum pull-down} 940 982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=XM18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l69 lab=PHB}
C {lab_pin.sym} 980 1160 0 0 {name=l70 lab=GAD}
C {lab_pin.sym} 1020 1190 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 1160 0 1 {name=l72 lab=VSS}
T {minimum pull-down} 940 1202 0 0 0.2 0.2 {}
T {switch gate buffers} 1460 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=XM19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l73 lab=PHAB}
C {lab_pin.sym} 1480 0 0 0 {name=l74 lab=PHA}
C {lab_pin.sym} 1520 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l76 lab=VDD}
T {taper 3} 1440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=XM20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l77 lab=PHAB}
C {lab_pin.sym} 1480 220 0 0 {name=l78 lab=PHA}
C {lab_pin.sym} 1520 250 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l80 lab=VSS}
T {taper 3} 1440 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=XM21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l81 lab=GA}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=PHAB}
C {lab_pin.sym} 2020 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l84 lab=VDD}
T {drives two switch gates, about 40 fF} 1940 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=XM22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l85 lab=GA}
C {lab_pin.sym} 1980 220 0 0 {name=l86 lab=PHAB}
C {lab_pin.sym} 2020 250 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=l88 lab=VSS}
T {drives two switch gates, about 40 fF} 1940 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=XM23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l89 lab=PHBB}
C {lab_pin.sym} 1480 600 0 0 {name=l90 lab=PHB}
C {lab_pin.sym} 1520 570 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1520 600 0 1 {name=l92 lab=VDD}
T {taper 3} 1440 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 820 0 0 {name=XM24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 1 {name=l93 lab=PHBB}
C {lab_pin.sym} 1480 820 0 0 {name=l94 lab=PHB}
C {lab_pin.sym} 1520 850 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 820 0 1 {name=l96 lab=VSS}
T {taper 3} 1440 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=XM25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l97 lab=GB}
C {lab_pin.sym} 1980 600 0 0 {name=l98 lab=PHBB}
C {lab_pin.sym} 2020 570 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2020 600 0 1 {name=l100 lab=VDD}
T {drives two switch gates, about 40 fF} 1940 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 820 0 0 {name=XM26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 790 0 1 {name=l101 lab=GB}
C {lab_pin.sym} 1980 820 0 0 {name=l102 lab=PHBB}
C {lab_pin.sym} 2020 850 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 820 0 1 {name=l104 lab=VSS}
T {drives two switch gates, about 40 fF} 1940 862 0 0 0.2 0.2 {}
T {non-overlap delays} 1460 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=XM27 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l105 lab=GAX}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=GA}
C {lab_pin.sym} 1520 1170 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1520 1200 0 1 {name=l108 lab=VDD}
T {long L sets the non-overlap time} 1440 1242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1420 0 0 {name=XM28 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 1 {name=l109 lab=GAX}
C {lab_pin.sym} 1480 1420 0 0 {name=l110 lab=GA}
C {lab_pin.sym} 1520 1450 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1420 0 1 {name=l112 lab=VSS}
T {long L sets the non-overlap time} 1440 1462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=XM29 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l113 lab=GAD}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=GAX}
C {lab_pin.sym} 2020 1170 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=VDD}
T {long L sets the non-overlap time} 1940 1242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1420 0 0 {name=XM30 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1390 0 1 {name=l117 lab=GAD}
C {lab_pin.sym} 1980 1420 0 0 {name=l118 lab=GAX}
C {lab_pin.sym} 2020 1450 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 1420 0 1 {name=l120 lab=VSS}
T {long L sets the non-overlap time} 1940 1462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=XM31 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l121 lab=GBX}
C {lab_pin.sym} 1480 1800 0 0 {name=l122 lab=GB}
C {lab_pin.sym} 1520 1770 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1520 1800 0 1 {name=l124 lab=VDD}
T {long L sets the non-overlap time} 1440 1842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2020 0 0 {name=XM32 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1990 0 1 {name=l125 lab=GBX}
C {lab_pin.sym} 1480 2020 0 0 {name=l126 lab=GB}
C {lab_pin.sym} 1520 2050 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1520 2020 0 1 {name=l128 lab=VSS}
T {long L sets the non-overlap time} 1440 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=XM33 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l129 lab=GBD}
C {lab_pin.sym} 1980 1800 0 0 {name=l130 lab=GBX}
C {lab_pin.sym} 2020 1770 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2020 1800 0 1 {name=l132 lab=VDD}
T {long L sets the non-overlap time} 1940 1842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2020 0 0 {name=XM34 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1990 0 1 {name=l133 lab=GBD}
C {lab_pin.sym} 1980 2020 0 0 {name=l134 lab=GBX}
C {lab_pin.sym} 2020 2050 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 2020 0 1 {name=l136 lab=VSS}
T {long L sets the non-overlap time} 1940 2062 0 0 0.2 0.2 {}
T {switches} 2460 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=XM35 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l137 lab=OUTP}
C {lab_pin.sym} 2480 0 0 0 {name=l138 lab=GA}
C {lab_pin.sym} 2520 30 0 1 {name=l139 lab=DMP}
C {lab_pin.sym} 2520 0 0 1 {name=l140 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 220 0 0 {name=XM36 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 2480 220 0 0 {name=l142 lab=GA}
C {lab_pin.sym} 2520 250 0 1 {name=l143 lab=DMN}
C {lab_pin.sym} 2520 220 0 1 {name=l144 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2440 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=XM37 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l145 lab=OUTP}
C {lab_pin.sym} 2480 600 0 0 {name=l146 lab=GB}
C {lab_pin.sym} 2520 630 0 1 {name=l147 lab=DMN}
C {lab_pin.sym} 2520 600 0 1 {name=l148 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2440 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 820 0 0 {name=XM38 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 790 0 1 {name=l149 lab=OUTN}
C {lab_pin.sym} 2480 820 0 0 {name=l150 lab=GB}
C {lab_pin.sym} 2520 850 0 1 {name=l151 lab=DMP}
C {lab_pin.sym} 2520 820 0 1 {name=l152 lab=VSS}
T {under 500 Ohm at slow_cold near VOCM} 2440 862 0 0 0.2 0.2 {}
T {low-pass filter} 2960 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3000 40 0 0 {name=XR1 w=1u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 10 0 1 {name=l153 lab=DMP}
C {lab_pin.sym} 3000 70 0 1 {name=l154 lab=VOP}
T {12.5 kOhm at typical, 48 squares} 2940 82 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 640 0 0 {name=XR2 w=1u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 610 0 1 {name=l155 lab=DMN}
C {lab_pin.sym} 3000 670 0 1 {name=l156 lab=VON}
T {identical to XR1} 2940 682 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 40 0 0 {name=XC1 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 10 0 1 {name=l157 lab=VOP}
C {lab_pin.sym} 3500 70 0 1 {name=l158 lab=VON}
T {10 pF, one quarter of 40 pF} 3440 82 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 260 0 0 {name=XC2 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 230 0 1 {name=l159 lab=VON}
C {lab_pin.sym} 3500 290 0 1 {name=l160 lab=VOP}
T {10 pF, plates alternate for symmetry} 3440 302 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 640 0 0 {name=XC3 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 610 0 1 {name=l161 lab=VOP}
C {lab_pin.sym} 3500 670 0 1 {name=l162 lab=VON}
T {10 pF, one quarter of 40 pF} 3440 682 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 860 0 0 {name=XC4 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 830 0 1 {name=l163 lab=VON}
C {lab_pin.sym} 3500 890 0 1 {name=l164 lab=VOP}
T {10 pF, plates alternate for symmetry} 3440 902 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 0 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 4000 -30 0 1 {name=l165 lab=GA}
C {lab_pin.sym} 4000 30 0 1 {name=l166 lab=VSS}
T {wire estimate} 3940 42 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 160 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 4000 130 0 1 {name=l167 lab=GB}
C {lab_pin.sym} 4000 190 0 1 {name=l168 lab=VSS}
T {wire estimate} 3940 202 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 320 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 4000 290 0 1 {name=l169 lab=DMP}
C {lab_pin.sym} 4000 350 0 1 {name=l170 lab=VSS}
T {wire estimate} 3940 362 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 480 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 4000 450 0 1 {name=l171 lab=DMN}
C {lab_pin.sym} 4000 510 0 1 {name=l172 lab=VSS}
T {wire estimate} 3940 522 0 0 0.2 0.2 {}
