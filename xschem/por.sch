v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
por.sch -- supply-good detector for the sequencer reset
--------------------------------------------} -200 -420 0 0 0.4 0.4 {}
T {Without IBIAS the sinks are off, so UNDER stays high and PORN low.} 200 -300 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 -270 0 0 {name=p2 lab=PORN}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREFS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {1/6 of MREF, 1.67 uA through RREF} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MTAIL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {1/6 of MREF, comparator tail} 460 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSINK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=SINK}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {1/6 of MREF, the only pull-down of UNDER} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MHYS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=HYS}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=PORN}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VSS}
T {shorts RHYS while PORN is high} 1500 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RREF w=0.5u l=274u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=REF}
T {174 kOhm, REF 0.29 V below VDD} -60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RTOP w=0.5u l=346u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 520 290 0 1 {name=l20 lab=TAP}
T {TAP at 0.70 VDD, trip near 0.91 V} 460 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RBOT w=0.5u l=774u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 1 {name=l21 lab=TAP}
C {lab_pin.sym} 1040 290 0 1 {name=l22 lab=HYS}
T {same width as RTOP for the ratio} 980 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=RHYS w=0.5u l=34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 230 0 1 {name=l23 lab=HYS}
C {lab_pin.sym} 1560 290 0 1 {name=l24 lab=VSS}
T {3 % of the divider, 40 mV hysteresis} 1500 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=FIRST}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=TAP}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=VSS}
T {wide for low VGS, TAIL 0.34 V at the slow trip} -60 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l29 lab=DIODE}
C {lab_pin.sym} 500 520 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 540 550 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 540 520 0 1 {name=l32 lab=VSS}
T {wide for low VGS, TAIL 0.34 V at the slow trip} 460 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l33 lab=DIODE}
C {lab_pin.sym} 1020 520 0 0 {name=l34 lab=DIODE}
C {lab_pin.sym} 1060 490 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1060 520 0 1 {name=l36 lab=VDD}
T {L 2 um mirror load} 980 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l37 lab=FIRST}
C {lab_pin.sym} 1540 520 0 0 {name=l38 lab=DIODE}
C {lab_pin.sym} 1580 490 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1580 520 0 1 {name=l40 lab=VDD}
T {L 2 um mirror load} 1500 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MUP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=UNDER}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=FIRST}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=VDD}
T {pulls UNDER high while TAP is above REF} -60 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MDN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l45 lab=UNDER}
C {lab_pin.sym} 500 780 0 0 {name=l46 lab=FIRST}
C {lab_pin.sym} 540 810 0 1 {name=l47 lab=SINK}
C {lab_pin.sym} 540 780 0 1 {name=l48 lab=VSS}
T {current-limited by MSINK} 460 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MWEAK l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l49 lab=UNDER}
C {lab_pin.sym} 1020 780 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1060 750 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1060 780 0 1 {name=l52 lab=VDD}
T {0.6 uA, holds UNDER high with no bias} 980 835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=CUNDER model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1560 810 0 1 {name=l54 lab=UNDER}
T {37 fF to VDD, UNDER follows a fast ramp} 1500 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MINVP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=PORN}
C {lab_pin.sym} -20 1040 0 0 {name=l56 lab=UNDER}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l58 lab=VDD}
T {L 0.5 um limits crossover current} -60 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MINVN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l59 lab=PORN}
C {lab_pin.sym} 500 1040 0 0 {name=l60 lab=UNDER}
C {lab_pin.sym} 540 1070 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 540 1040 0 1 {name=l62 lab=VSS}
T {L 0.5 um limits crossover current} 460 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=CPORN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 1 {name=l63 lab=PORN}
C {lab_pin.sym} 1040 1070 0 1 {name=l64 lab=VSS}
T {37 fF, holds PORN low below the NMOS threshold} 980 1095 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2080 -30 0 1 {name=l65 lab=REF}
C {lab_pin.sym} 2080 30 0 1 {name=l66 lab=VSS}
T {wire estimate} 2020 55 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 160 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 2080 130 0 1 {name=l67 lab=TAP}
C {lab_pin.sym} 2080 190 0 1 {name=l68 lab=VSS}
T {wire estimate} 2020 215 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 320 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 2080 290 0 1 {name=l69 lab=TAIL}
C {lab_pin.sym} 2080 350 0 1 {name=l70 lab=VSS}
T {wire estimate} 2020 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 480 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 2080 450 0 1 {name=l71 lab=DIODE}
C {lab_pin.sym} 2080 510 0 1 {name=l72 lab=VSS}
T {wire estimate} 2020 535 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 640 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 2080 610 0 1 {name=l73 lab=FIRST}
C {lab_pin.sym} 2080 670 0 1 {name=l74 lab=VSS}
T {wire estimate} 2020 695 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 800 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 2080 770 0 1 {name=l75 lab=UNDER}
C {lab_pin.sym} 2080 830 0 1 {name=l76 lab=VSS}
T {wire estimate} 2020 855 0 0 0.2 0.2 {}
