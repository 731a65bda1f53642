v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
por.sch -- supply-good detector for the sequencer reset
--------------------------------------------} -200 -560 0 0 0.4 0.4 {}
T {Without IBIAS the sinks are off, so UNDER stays high and PORN low.} -200 -440 0 0 0.25 0.25 {}
T {Supply is good while TAP sits below REF. Every rppd body is on VSS, the substrate.} -200 -410 0 0 0.25 0.25 {}
C {ipin.sym} -160 -340 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 1640 -90 0 0 {name=p2 lab=PORN}
C {iopin.sym} -160 -310 0 0 {name=p3 lab=VDD}
C {iopin.sym} -160 -280 0 0 {name=p4 lab=VSS}
T {reference} 40 -320 0 0 0.3 0.3 {}
T {comparator} 300 -320 0 0 0.3 0.3 {}
T {divider and hysteresis} 640 -320 0 0 0.3 0.3 {}
T {output stage} 960 -320 0 0 0.3 0.3 {}
T {inverter} 1380 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 200 0 0 {name=MREFS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 100 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l4 lab=VSS}
T {1/6 of MREF,
1.67 uA in RREF} 110 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 0 {name=MTAIL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 150 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 400 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 400 150 0 1 {name=l8 lab=VSS}
T {1/6 of MREF,
comparator tail} 410 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSINK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VSS}
T {1/6 of MREF, the only
pull-down of UNDER} 1030 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=MHYS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 180 0 0 {name=l14 lab=PORN}
C {lab_pin.sym} 800 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 180 0 1 {name=l16 lab=VSS}
T {shorts RHYS while
PORN is high} 810 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RREF w=0.5u l=274u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l17 lab=VDD}
T {174 kOhm, REF
0.29 V below VDD} 110 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -40 0 0 {name=RTOP w=0.5u l=346u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -70 0 1 {name=l19 lab=VDD}
T {TAP at 0.70 VDD,
trip near 0.91 V} 710 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=RBOT w=0.5u l=774u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {same width as RTOP
for the ratio} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 180 0 0 {name=RHYS w=0.5u l=34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 210 0 1 {name=l24 lab=VSS}
T {3 % of the divider,
40 mV hysteresis} 610 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=VSS}
T {wide for low VGS, TAIL
0.34 V at the slow trip} 500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l32 lab=VSS}
T {wide for low VGS, TAIL
0.34 V at the slow trip} 170 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 1 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 -200 0 0 {name=l36 lab=VDD}
T {L 2 um mirror load} 200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 -200 0 1 {name=l40 lab=VDD}
T {L 2 um mirror load} 490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MUP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -160 0 1 {name=l44 lab=VDD}
T {pulls UNDER high while
TAP is above REF} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=MDN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -20 0 1 {name=l48 lab=VSS}
T {current-limited
by MSINK} 1030 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MWEAK l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -160 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1160 -190 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1160 -160 0 1 {name=l52 lab=VDD}
T {0.6 uA, holds UNDER
high with no bias} 1100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -150 0 0 {name=CUNDER model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -180 0 1 {name=l53 lab=VDD}
T {37 fF to VDD, UNDER
follows a fast ramp} 1230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -160 0 0 {name=MINVP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -190 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1460 -160 0 1 {name=l58 lab=VDD}
T {L 0.5 um limits
crossover current} 1470 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -20 0 0 {name=MINVN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1460 -20 0 1 {name=l62 lab=VSS}
T {L 0.5 um limits
crossover current} 1470 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -30 0 0 {name=CPORN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 0 0 1 {name=l64 lab=VSS}
T {37 fF, holds PORN low
below the NMOS threshold} 1560 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 60 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 200 90 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 600 60 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 600 90 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 500 140 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 500 170 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 240 -50 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 240 -20 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 860 -40 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 860 -10 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 1220 -30 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 1220 0 0 1 {name=l76 lab=VSS}
T {wire loads, estimated} 160 110 0 0 0.2 0.2 {}
N 100 -170 100 0 {lab=REF}
N 100 0 100 170 {lab=REF}
N 100 0 200 0 {lab=REF}
N 200 0 280 0 {lab=REF}
N 200 0 200 30 {lab=REF}
N 320 30 320 80 {lab=TAIL}
N 320 80 400 80 {lab=TAIL}
N 400 80 480 80 {lab=TAIL}
N 480 80 480 30 {lab=TAIL}
N 400 80 400 120 {lab=TAIL}
N 480 80 500 80 {lab=TAIL}
N 500 80 500 110 {lab=TAIL}
N 320 -170 320 -140 {lab=DIODE}
N 320 -140 320 -80 {lab=DIODE}
N 320 -80 320 -30 {lab=DIODE}
N 360 -200 400 -200 {lab=DIODE}
N 400 -200 440 -200 {lab=DIODE}
N 400 -200 400 -140 {lab=DIODE}
N 400 -140 320 -140 {lab=DIODE}
N 320 -80 240 -80 {lab=DIODE}
N 480 -170 480 -100 {lab=FIRST}
N 480 -100 480 -30 {lab=FIRST}
N 480 -100 860 -100 {lab=FIRST}
N 860 -100 960 -100 {lab=FIRST}
N 860 -100 860 -70 {lab=FIRST}
N 980 -160 960 -160 {lab=FIRST}
N 960 -160 960 -100 {lab=FIRST}
N 960 -100 960 -20 {lab=FIRST}
N 960 -20 980 -20 {lab=FIRST}
N 520 0 600 0 {lab=TAP}
N 600 0 700 0 {lab=TAP}
N 600 0 600 30 {lab=TAP}
N 700 -10 700 0 {lab=TAP}
N 700 0 700 30 {lab=TAP}
N 700 90 700 120 {lab=HYS}
N 700 120 700 150 {lab=HYS}
N 700 120 800 120 {lab=HYS}
N 800 120 800 150 {lab=HYS}
N 1020 10 1020 70 {lab=SINK}
N 1020 -130 1020 -90 {lab=UNDER}
N 1020 -90 1020 -50 {lab=UNDER}
N 1020 -90 1160 -90 {lab=UNDER}
N 1160 -130 1160 -90 {lab=UNDER}
N 1160 -90 1220 -90 {lab=UNDER}
N 1220 -90 1220 -60 {lab=UNDER}
N 1220 -90 1280 -90 {lab=UNDER}
N 1280 -120 1280 -90 {lab=UNDER}
N 1280 -90 1400 -90 {lab=UNDER}
N 1420 -160 1400 -160 {lab=UNDER}
N 1400 -160 1400 -90 {lab=UNDER}
N 1400 -90 1400 -20 {lab=UNDER}
N 1400 -20 1420 -20 {lab=UNDER}
N 1460 -130 1460 -90 {lab=PORN}
N 1460 -90 1460 -50 {lab=PORN}
N 1460 -90 1540 -90 {lab=PORN}
N 1540 -90 1540 -60 {lab=PORN}
N 1540 -90 1640 -90 {lab=PORN}
