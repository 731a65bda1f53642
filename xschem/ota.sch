v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
ota.sch -- two-stage Miller OTA with CMFB
--------------------------------------------} -200 -420 0 0 0.4 0.4 {}
T {Clamp SP and SN to VOCM before the reset closes.} 200 -300 0 0 0.25 0.25 {}
T {With the inputs tied to the outputs, the all-high state is stable.} 200 -260 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=SP}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=SN}
C {opin.sym} -200 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 -210 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=VOCM}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=IB}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=CMO}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=CMI}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.18u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
T {97 uA, flicker-limited, 17 um2 against Cin 137 fF} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.18u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=SN}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=DN}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=TAIL}
T {97 uA, flicker-limited, 17 um2 against Cin 137 fF} 460 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP3 l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=PCAS}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=FP}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=DP}
T {own well, low VSG for headroom} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP4 l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=DN}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=PCAS}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=FN}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=DN}
T {own well, low VSG for headroom} 1500 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP5 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PCAS}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=PCAS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=TAIL}
T {short L tracks the MP3 threshold, MP1 VSD flat over corners} -60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN13 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 lab=PCAS}
C {lab_pin.sym} 500 260 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 540 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 540 260 0 1 {name=l24 lab=VSS}
T {sink for MP5} 460 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MP0 l=0.5u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 260 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1060 290 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1060 260 0 1 {name=l28 lab=VDD}
T {40 x IB unit, 200 uA} 980 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1540 260 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 1580 290 0 1 {name=l31 lab=IB}
C {lab_pin.sym} 1580 260 0 1 {name=l32 lab=VDD}
T {IB diode, 4 um fingers as every mirror} 1500 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN1 l=4u w=14.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=FP}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {long L, fixed share of the load current} -60 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MN2 l=4u w=14.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l37 lab=FN}
C {lab_pin.sym} 500 520 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 540 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 520 0 1 {name=l40 lab=VSS}
T {long L, fixed share of the load current} 460 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MN3 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l41 lab=FP}
C {lab_pin.sym} 1020 520 0 0 {name=l42 lab=CMI}
C {lab_pin.sym} 1060 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 520 0 1 {name=l44 lab=VSS}
T {load share under CMFB} 980 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MN4 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 1540 520 0 0 {name=l46 lab=CMI}
C {lab_pin.sym} 1580 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 520 0 1 {name=l48 lab=VSS}
T {load share under CMFB} 1500 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN7 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=FP}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
T {second stage, 78 uA} -60 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MN8 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 500 780 0 0 {name=l54 lab=FN}
C {lab_pin.sym} 540 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 780 0 1 {name=l56 lab=VSS}
T {second stage, 78 uA} 460 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MP7 l=0.5u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1020 780 0 0 {name=l58 lab=IB}
C {lab_pin.sym} 1060 810 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 1060 780 0 1 {name=l60 lab=VDD}
T {15 x IB, 78 uA, gm of MN7 against the demodulator load} 980 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 780 0 0 {name=MP8 l=0.5u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1540 780 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 1580 810 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 1580 780 0 1 {name=l64 lab=VDD}
T {15 x IB, 78 uA, gm of MN8 against the demodulator load} 1500 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP9 l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=CMTA}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VDD}
T {5 x IB, 25 uA DDA tail} -60 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=MP10 l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 500 1040 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 540 1070 0 1 {name=l71 lab=CMTB}
C {lab_pin.sym} 540 1040 0 1 {name=l72 lab=VDD}
T {5 x IB, 25 uA DDA tail} 460 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=MC1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l73 lab=CMTA}
C {lab_pin.sym} 1020 1040 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 1060 1070 0 1 {name=l75 lab=CMO}
C {lab_pin.sym} 1060 1040 0 1 {name=l76 lab=CMTA}
T {12 uA, narrow to hold CMFB loop gain down} 980 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1040 0 0 {name=MC2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l77 lab=CMTA}
C {lab_pin.sym} 1540 1040 0 0 {name=l78 lab=VOCM}
C {lab_pin.sym} 1580 1070 0 1 {name=l79 lab=CMR}
C {lab_pin.sym} 1580 1040 0 1 {name=l80 lab=CMTA}
T {12 uA, narrow to hold CMFB loop gain down} 1500 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MC3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=CMTB}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=OUTN}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=CMO}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=CMTB}
T {12 uA, narrow to hold CMFB loop gain down} -60 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 0 {name=MC4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l85 lab=CMTB}
C {lab_pin.sym} 500 1300 0 0 {name=l86 lab=VOCM}
C {lab_pin.sym} 540 1330 0 1 {name=l87 lab=CMR}
C {lab_pin.sym} 540 1300 0 1 {name=l88 lab=CMTB}
T {12 uA, narrow to hold CMFB loop gain down} 460 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MNC l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l89 lab=CMO}
C {lab_pin.sym} 1020 1300 0 0 {name=l90 lab=CMO}
C {lab_pin.sym} 1060 1330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1060 1300 0 1 {name=l92 lab=VSS}
T {CMFB diode, equal L to MN3} 980 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MNR l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l93 lab=CMR}
C {lab_pin.sym} 1540 1300 0 0 {name=l94 lab=CMR}
C {lab_pin.sym} 1580 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 1300 0 1 {name=l96 lab=VSS}
T {matches MC2 and MC4 drains to MC1 and MC3} 1500 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=NBIAS}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VDD}
T {2 x IB, 10 uA} -60 1615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MN9 l=4u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l101 lab=NBIAS}
C {lab_pin.sym} 500 1560 0 0 {name=l102 lab=NBIAS}
C {lab_pin.sym} 540 1590 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 540 1560 0 1 {name=l104 lab=VSS}
T {10 uA diode, MN1 and MN13 mirror it} 460 1615 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RZP w=1u l=8.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l105 lab=FP}
C {lab_pin.sym} 0 1850 0 1 {name=l106 lab=ZP}
T {2.25 kOhm, LHP zero for reset-loop phase margin} -60 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1820 0 0 {name=RZN w=1u l=8.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1790 0 1 {name=l107 lab=FN}
C {lab_pin.sym} 520 1850 0 1 {name=l108 lab=ZN}
T {2.25 kOhm, LHP zero for reset-loop phase margin} 460 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1820 0 0 {name=CCP model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l109 lab=OUTP}
C {lab_pin.sym} 1040 1850 0 1 {name=l110 lab=ZP}
T {1.18 pF, 41 MHz signal-loop crossover} 980 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1820 0 0 {name=CCN model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 1 {name=l111 lab=OUTN}
C {lab_pin.sym} 1560 1850 0 1 {name=l112 lab=ZN}
T {1.18 pF, 41 MHz signal-loop crossover} 1500 1875 0 0 0.2 0.2 {}
