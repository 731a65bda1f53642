v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
feedback.sch  feedback capacitors with reset and clamp switches
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -360 -460 0 0 {name=p1 lab=SP}
C {iopin.sym} -360 -420 0 0 {name=p2 lab=SN}
C {iopin.sym} -360 -380 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -360 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -520 -300 0 0 {name=p5 lab=RST}
C {ipin.sym} -520 -260 0 0 {name=p6 lab=CLP}
C {iopin.sym} -360 -220 0 0 {name=p7 lab=VOCM}
C {iopin.sym} -360 -180 0 0 {name=p8 lab=VDD}
C {iopin.sym} -360 -140 0 0 {name=p9 lab=VSS}
T {reset input stage} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RSTB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {gate load only for the bridge} -60 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=RSTB}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {gate load only for the bridge} -60 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=XM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=RSTG}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=RSTB}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {drives both reset gates, one node} 440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=XM4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l13 lab=RSTG}
C {lab_pin.sym} 480 220 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 520 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l16 lab=VSS}
T {drives both reset gates, one node} 440 262 0 0 0.2 0.2 {}
T {clamp input stage} -40 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=XM5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=CLPB}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=CLP}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
T {gate load only for the bridge} -60 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=XM6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l21 lab=CLPB}
C {lab_pin.sym} -20 820 0 0 {name=l22 lab=CLP}
C {lab_pin.sym} 20 850 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l24 lab=VSS}
T {gate load only for the bridge} -60 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=XM7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l25 lab=CLPG}
C {lab_pin.sym} 480 600 0 0 {name=l26 lab=CLPB}
C {lab_pin.sym} 520 570 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 520 600 0 1 {name=l28 lab=VDD}
T {drives both clamp gates, one node} 440 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 820 0 0 {name=XM8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l29 lab=CLPG}
C {lab_pin.sym} 480 820 0 0 {name=l30 lab=CLPB}
C {lab_pin.sym} 520 850 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 820 0 1 {name=l32 lab=VSS}
T {drives both clamp gates, one node} 440 862 0 0 0.2 0.2 {}
T {reset switches} 960 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=XM9 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=RMP}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=RSTG}
C {lab_pin.sym} 1020 30 0 1 {name=l35 lab=SP}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=VSS}
T {two in series stay under 1 kOhm at slow_cold} 940 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=XM10 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=RSTG}
C {lab_pin.sym} 1520 30 0 1 {name=l39 lab=RMP}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VSS}
T {two in series stay under 1 kOhm at slow_cold} 1440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=XM11 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l41 lab=RMN}
C {lab_pin.sym} 980 220 0 0 {name=l42 lab=RSTG}
C {lab_pin.sym} 1020 250 0 1 {name=l43 lab=SN}
C {lab_pin.sym} 1020 220 0 1 {name=l44 lab=VSS}
T {identical to XM9, injection cancels} 940 262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=XM12 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=RSTG}
C {lab_pin.sym} 1520 250 0 1 {name=l47 lab=RMN}
C {lab_pin.sym} 1520 220 0 1 {name=l48 lab=VSS}
T {identical to XM10} 1440 262 0 0 0.2 0.2 {}
T {The middle nodes are held at VOCM while the reset is open,
so the switch next to SP and SN has no voltage across it and leaks little.} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=XM13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l49 lab=VOCM}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=RMP}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=VSS}
T {holds RMP at VOCM, on-resistance uncritical} 1940 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=XM14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l53 lab=VOCM}
C {lab_pin.sym} 1980 220 0 0 {name=l54 lab=RSTB}
C {lab_pin.sym} 2020 250 0 1 {name=l55 lab=RMN}
C {lab_pin.sym} 2020 220 0 1 {name=l56 lab=VSS}
T {holds RMN at VOCM, on-resistance uncritical} 1940 262 0 0 0.2 0.2 {}
T {clamp switches} 960 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=XM15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=VOCM}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=CLPG}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=SP}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VSS}
T {start-up clamp, long L for low leakage} 940 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=XM16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 790 0 1 {name=l61 lab=VOCM}
C {lab_pin.sym} 980 820 0 0 {name=l62 lab=CLPG}
C {lab_pin.sym} 1020 850 0 1 {name=l63 lab=SN}
C {lab_pin.sym} 1020 820 0 1 {name=l64 lab=VSS}
T {identical to XM15} 940 862 0 0 0.2 0.2 {}
T {feedback capacitors} 2460 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2500 40 0 0 {name=XC1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 10 0 1 {name=l65 lab=SP}
C {lab_pin.sym} 2500 70 0 1 {name=l66 lab=OUTN}
T {100 fF Cfb, top plate on SP} 2440 82 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 260 0 0 {name=XC2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 230 0 1 {name=l67 lab=SN}
C {lab_pin.sym} 2500 290 0 1 {name=l68 lab=OUTP}
T {100 fF Cfb, identical to XC1} 2440 302 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 3000 -30 0 1 {name=l69 lab=RSTG}
C {lab_pin.sym} 3000 30 0 1 {name=l70 lab=VSS}
T {wire estimate} 2940 42 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 160 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 3000 130 0 1 {name=l71 lab=CLPG}
C {lab_pin.sym} 3000 190 0 1 {name=l72 lab=VSS}
T {wire estimate} 2940 202 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 320 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 3000 290 0 1 {name=l73 lab=RMP}
C {lab_pin.sym} 3000 350 0 1 {name=l74 lab=VSS}
T {wire estimate} 2940 362 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 480 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 3000 450 0 1 {name=l75 lab=RMN}
C {lab_pin.sym} 3000 510 0 1 {name=l76 lab=VSS}
T {wire estimate} 2940 522 0 0 0.2 0.2 {}
