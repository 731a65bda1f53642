v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
demod_200ff.sch  demodulator, half-current low-pass
------------------------------------------------------------} -120 -860 0 0 0.4 0.4 {}
C {iopin.sym} 2120 40 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 2080 640 0 1 {name=p2 lab=OUTN}
C {ipin.sym} 40 40 0 0 {name=p3 lab=DEM}
C {ipin.sym} 40 410 0 0 {name=p4 lab=DEN}
C {opin.sym} 4400 300 0 0 {name=p5 lab=VOP}
C {opin.sym} 4400 560 0 0 {name=p6 lab=VON}
C {iopin.sym} -80 -640 0 0 {name=p7 lab=VDD}
C {iopin.sym} -80 -600 0 0 {name=p8 lab=VSS}
T {input inverters} 100 -160 0 0 0.3 0.3 {}
C {lab_pin.sym} 220 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -20 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {minimum inverter} 140 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 320 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 350 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 470 0 1 {name=l8 lab=VSS}
T {minimum inverter} 140 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 650 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 400 680 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 400 830 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 400 800 0 1 {name=l12 lab=VSS}
T {minimum inverter,
true phase for gate B} 320 880 0 0 0.2 0.2 {}
T {phase A gate} 760 -140 0 0 0.3 0.3 {}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 820 80 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 160 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 960 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 960 300 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1100 330 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1100 300 0 1 {name=l22 lab=VSS}
T {three in series,
rise matched to fall} 880 40 0 0 0.2 0.2 {}
T {minimum pull-downs} 760 420 0 0 0.2 0.2 {}
T {phase B gate} 760 560 0 0 0.3 0.3 {}
C {lab_pin.sym} 820 670 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 700 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 820 780 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 860 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 820 1030 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 960 1030 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 960 1000 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1100 1030 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 1000 0 1 {name=l32 lab=VSS}
T {three in series,
rise matched to fall} 880 740 0 0 0.2 0.2 {}
T {minimum pull-downs} 760 1120 0 0 0.2 0.2 {}
T {switch gate buffers} 1240 60 0 0 0.3 0.3 {}
C {lab_pin.sym} 1320 140 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1320 170 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1320 320 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1320 290 0 1 {name=l36 lab=VSS}
T {taper 3} 1240 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 140 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1560 170 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1560 320 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1560 290 0 1 {name=l40 lab=VSS}
T {two switch gates,
about 40 fF} 1480 370 0 0 0.2 0.2 {}
T {switch gate buffers} 1240 760 0 0 0.3 0.3 {}
C {lab_pin.sym} 1320 840 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1320 870 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1320 1020 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 990 0 1 {name=l44 lab=VSS}
T {taper 3} 1240 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 840 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1560 870 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1560 1020 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1560 990 0 1 {name=l48 lab=VSS}
T {two switch gates,
about 40 fF} 1480 1070 0 0 0.2 0.2 {}
T {non-overlap delay of phase B} 1240 -600 0 0 0.3 0.3 {}
C {lab_pin.sym} 1580 -490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 -460 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1580 -310 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1580 -340 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1280 -490 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 -460 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1280 -310 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 -340 0 0 {name=l56 lab=VSS}
T {long L sets the non-overlap time} 1240 -260 0 0 0.2 0.2 {}
T {non-overlap delay of phase A} 1240 1400 0 0 0.3 0.3 {}
C {lab_pin.sym} 1580 1470 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1580 1650 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1580 1620 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1280 1470 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1280 1500 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1280 1650 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 1620 0 0 {name=l64 lab=VSS}
T {long L sets the non-overlap time} 1240 1700 0 0 0.2 0.2 {}
C {lab_wire.sym} 1680 230 0 0 {name=l65 lab=GA}
C {lab_wire.sym} 1680 930 0 0 {name=l66 lab=GB}
C {lab_pin.sym} 1680 330 0 1 {name=l67 lab=VSS}
T {wire estimate} 1700 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1030 0 1 {name=l68 lab=VSS}
T {wire estimate} 1700 990 0 0 0.2 0.2 {}
T {switches} 2140 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 2320 100 0 1 {name=l69 lab=VSS}
T {under 500 Ohm at slow_cold
near VOCM} 2380 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 400 0 1 {name=l70 lab=VSS}
T {identical to XM35} 2380 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 700 0 1 {name=l71 lab=VSS}
T {identical to XM35} 2380 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1060 0 1 {name=l72 lab=VSS}
T {identical to XM35} 2380 1050 0 0 0.2 0.2 {}
T {low-pass filter} 2640 -40 0 0 0.3 0.3 {}
T {25 kOhm at typical, twice that of the
50 fF demodulator, so half the switch
current at the same 1 us} 2720 70 0 0 0.2 0.2 {}
T {identical to XR1} 2720 400 0 0 0.2 0.2 {}
C {lab_wire.sym} 2580 160 0 0 {name=l73 lab=DMP}
C {lab_wire.sym} 2580 460 0 0 {name=l74 lab=DMN}
C {lab_pin.sym} 2580 250 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2580 550 0 1 {name=l76 lab=VSS}
T {wire estimate} 2560 275 0 0 0.2 0.2 {}
T {wire estimate} 2560 575 0 0 0.2 0.2 {}
T {5 pF each, 20 pF in all, half that of the 50 fF
demodulator. Plates alternate for symmetry.} 2940 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 680 0 0 {name=XM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 800 0 0 {name=XM4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=XM5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 470 0 0 {name=XM6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=XM7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=XM8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=XM9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=XM10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=XM11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=XM12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=XM13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=XM14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 860 0 0 {name=XM15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=XM16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1000 0 0 {name=XM17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 0 {name=XM18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 170 0 0 {name=XM19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 290 0 0 {name=XM20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 170 0 0 {name=XM21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 290 0 0 {name=XM22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 870 0 0 {name=XM23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 990 0 0 {name=XM24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 870 0 0 {name=XM25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 990 0 0 {name=XM26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 1 {name=XM27 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1620 0 1 {name=XM28 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 1 {name=XM29 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1620 0 1 {name=XM30 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -460 0 1 {name=XM31 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -340 0 1 {name=XM32 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -460 0 1 {name=XM33 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 1 {name=XM34 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=XM35 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1060 0 0 {name=XM36 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=XM37 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=XM38 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 190 0 0 {name=XR1 w=1u l=97.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 490 0 0 {name=XR2 w=1u l=97.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2960 430 0 0 {name=XC1 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3380 430 2 0 {name=XC2 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3800 430 0 0 {name=XC3 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4220 430 2 0 {name=XC4 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {devices/capa.sym} 1680 300 0 0 {name=Cw1 m=1 value=3f}
C {devices/capa.sym} 1680 1000 0 0 {name=Cw2 m=1 value=3f}
C {devices/capa.sym} 2580 220 0 0 {name=Cw3 m=1 value=5f}
C {devices/capa.sym} 2580 520 0 0 {name=Cw4 m=1 value=5f}
N 40 40 160 40 {lab=DEM}
N 40 410 160 410 {lab=DEN}
N 160 -20 160 40 {lab=DEM}
N 160 -20 180 -20 {lab=DEM}
N 160 40 160 100 {lab=DEM}
N 160 100 180 100 {lab=DEM}
N 160 350 160 410 {lab=DEN}
N 160 350 180 350 {lab=DEN}
N 160 410 160 470 {lab=DEN}
N 160 470 180 470 {lab=DEN}
N 220 10 220 40 {}
N 220 40 220 70 {}
N 220 40 300 40 {}
N 220 380 220 410 {}
N 220 410 220 440 {}
N 220 410 560 410 {}
N 300 40 300 740 {}
N 300 40 740 40 {}
N 300 740 340 740 {}
N 340 680 340 740 {}
N 340 680 360 680 {}
N 340 740 340 800 {}
N 340 800 360 800 {}
N 400 710 400 740 {}
N 400 740 400 770 {}
N 400 740 740 740 {}
N 560 120 560 410 {}
N 560 120 700 120 {}
N 560 410 560 820 {}
N 560 820 700 820 {}
N 660 -400 660 160 {}
N 660 -400 1280 -400 {}
N 660 160 660 400 {}
N 660 160 780 160 {}
N 660 400 1040 400 {}
N 660 860 660 1100 {}
N 660 860 780 860 {}
N 660 1100 660 1560 {}
N 660 1100 1040 1100 {}
N 660 1560 1280 1560 {}
N 700 80 700 120 {}
N 700 80 780 80 {}
N 700 120 700 360 {}
N 700 360 900 360 {}
N 700 780 700 820 {}
N 700 780 780 780 {}
N 700 820 700 1060 {}
N 700 1060 900 1060 {}
N 740 0 740 40 {}
N 740 0 780 0 {}
N 740 40 740 300 {}
N 740 300 780 300 {}
N 740 700 740 740 {}
N 740 700 780 700 {}
N 740 740 740 1000 {}
N 740 1000 780 1000 {}
N 820 30 820 50 {}
N 820 110 820 130 {}
N 820 190 820 230 {}
N 820 230 820 270 {}
N 820 230 960 230 {}
N 820 730 820 750 {}
N 820 810 820 830 {}
N 820 890 820 930 {}
N 820 930 820 970 {}
N 820 930 960 930 {}
N 900 300 900 360 {}
N 900 300 920 300 {}
N 900 1000 900 1060 {}
N 900 1000 920 1000 {}
N 960 230 960 270 {}
N 960 230 1100 230 {}
N 960 930 960 970 {}
N 960 930 1100 930 {}
N 1040 300 1040 400 {}
N 1040 300 1060 300 {}
N 1040 1000 1040 1100 {}
N 1040 1000 1060 1000 {}
N 1100 230 1100 270 {}
N 1100 230 1260 230 {}
N 1100 930 1100 970 {}
N 1100 930 1260 930 {}
N 1260 170 1260 230 {}
N 1260 170 1280 170 {}
N 1260 230 1260 290 {}
N 1260 290 1280 290 {}
N 1260 870 1260 930 {}
N 1260 870 1280 870 {}
N 1260 930 1260 990 {}
N 1260 990 1280 990 {}
N 1280 -430 1280 -400 {}
N 1280 -400 1280 -370 {}
N 1280 1530 1280 1560 {}
N 1280 1560 1280 1590 {}
N 1320 -460 1340 -460 {}
N 1320 -340 1340 -340 {}
N 1320 200 1320 230 {}
N 1320 230 1320 260 {}
N 1320 230 1500 230 {}
N 1320 900 1320 930 {}
N 1320 930 1320 960 {}
N 1320 930 1500 930 {}
N 1320 1500 1340 1500 {}
N 1320 1620 1340 1620 {}
N 1340 -460 1340 -400 {}
N 1340 -400 1340 -340 {}
N 1340 -400 1580 -400 {}
N 1340 1500 1340 1560 {}
N 1340 1560 1340 1620 {}
N 1340 1560 1580 1560 {}
N 1500 170 1500 230 {}
N 1500 170 1520 170 {}
N 1500 230 1500 290 {}
N 1500 290 1520 290 {}
N 1500 870 1500 930 {}
N 1500 870 1520 870 {}
N 1500 930 1500 990 {}
N 1500 990 1520 990 {}
N 1560 200 1560 230 {lab=GA}
N 1560 230 1560 260 {lab=GA}
N 1560 230 1680 230 {lab=GA}
N 1560 900 1560 930 {lab=GB}
N 1560 930 1560 960 {lab=GB}
N 1560 930 1680 930 {lab=GB}
N 1580 -430 1580 -400 {}
N 1580 -400 1580 -370 {}
N 1580 1530 1580 1560 {}
N 1580 1560 1580 1590 {}
N 1620 -460 1640 -460 {lab=GB}
N 1620 -340 1640 -340 {lab=GB}
N 1620 1500 1640 1500 {lab=GA}
N 1620 1620 1640 1620 {lab=GA}
N 1640 -460 1640 -400 {lab=GB}
N 1640 -400 1640 -340 {lab=GB}
N 1640 -400 1840 -400 {lab=GB}
N 1640 1500 1640 1560 {lab=GA}
N 1640 1560 1640 1620 {lab=GA}
N 1640 1560 1800 1560 {lab=GA}
N 1680 230 1680 270 {lab=GA}
N 1680 230 1800 230 {lab=GA}
N 1680 930 1680 970 {lab=GB}
N 1680 930 1840 930 {lab=GB}
N 1800 230 1800 1560 {lab=GA}
N 1800 230 2240 230 {lab=GA}
N 1840 -400 1840 930 {lab=GB}
N 1840 930 2260 930 {lab=GB}
N 2080 640 2160 640 {lab=OUTN}
N 2120 40 2200 40 {lab=OUTP}
N 2160 640 2160 1000 {lab=OUTN}
N 2160 640 2320 640 {lab=OUTN}
N 2160 1000 2320 1000 {lab=OUTN}
N 2200 40 2200 340 {lab=OUTP}
N 2200 40 2320 40 {lab=OUTP}
N 2200 340 2320 340 {lab=OUTP}
N 2240 100 2240 230 {lab=GA}
N 2240 100 2280 100 {lab=GA}
N 2240 230 2240 1060 {lab=GA}
N 2240 1060 2280 1060 {lab=GA}
N 2260 400 2260 700 {lab=GB}
N 2260 400 2280 400 {lab=GB}
N 2260 700 2260 930 {lab=GB}
N 2260 700 2280 700 {lab=GB}
N 2320 40 2320 70 {lab=OUTP}
N 2320 130 2320 160 {lab=DMP}
N 2320 160 2440 160 {lab=DMP}
N 2320 340 2320 370 {lab=OUTP}
N 2320 430 2320 460 {lab=DMN}
N 2320 460 2480 460 {lab=DMN}
N 2320 640 2320 670 {lab=OUTN}
N 2320 730 2320 760 {lab=DMP}
N 2320 760 2440 760 {lab=DMP}
N 2320 1000 2320 1030 {lab=OUTN}
N 2320 1090 2320 1120 {lab=DMN}
N 2320 1120 2480 1120 {lab=DMN}
N 2440 160 2440 760 {lab=DMP}
N 2440 160 2580 160 {lab=DMP}
N 2480 460 2480 1120 {lab=DMN}
N 2480 460 2580 460 {lab=DMN}
N 2580 160 2580 190 {lab=DMP}
N 2580 160 2700 160 {lab=DMP}
N 2580 460 2580 490 {lab=DMN}
N 2580 460 2700 460 {lab=DMN}
N 2700 220 2700 300 {lab=VOP}
N 2700 300 2960 300 {lab=VOP}
N 2700 520 2700 560 {lab=VON}
N 2700 560 2960 560 {lab=VON}
N 2960 300 2960 400 {lab=VOP}
N 2960 300 3380 300 {lab=VOP}
N 2960 460 2960 560 {lab=VON}
N 2960 560 3380 560 {lab=VON}
N 3380 300 3380 400 {lab=VOP}
N 3380 300 3800 300 {lab=VOP}
N 3380 460 3380 560 {lab=VON}
N 3380 560 3800 560 {lab=VON}
N 3800 300 3800 400 {lab=VOP}
N 3800 300 4220 300 {lab=VOP}
N 3800 460 3800 560 {lab=VON}
N 3800 560 4220 560 {lab=VON}
N 4220 300 4220 400 {lab=VOP}
N 4220 300 4400 300 {lab=VOP}
N 4220 460 4220 560 {lab=VON}
N 4220 560 4400 560 {lab=VON}
