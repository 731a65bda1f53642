v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
por.sch -- supply-good detector for the sequencer reset
--------------------------------------------} -200 -560 0 0 0.4 0.4 {}
T {Supply is good once MDET, with (1 - k) VDD across its gate, carries more than
the IBIAS copy in MDETS. Its VSG at that current has no temperature coefficient,
so the rising threshold is VSG / (1 - k): 0.92 V at tt, 0.85 to 0.99 V over the corners.
Without IBIAS the sinks are off, so UNDER stays high and PORN low.
Every rppd body is on VSS, the substrate.} -200 -470 0 0 0.25 0.25 {}
C {ipin.sym} -160 -340 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 1640 -90 0 0 {name=p2 lab=PORN}
C {iopin.sym} -160 -310 0 0 {name=p3 lab=VDD}
C {iopin.sym} -160 -280 0 0 {name=p4 lab=VSS}
T {divider and hysteresis} 100 -320 0 0 0.3 0.3 {}
T {detector} 400 -320 0 0 0.3 0.3 {}
T {output stage} 960 -320 0 0 0.3 0.3 {}
T {inverter} 1380 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=RTOP w=0.5u l=799u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -70 0 1 {name=l19 lab=VDD}
T {k = 0.308 rising, 0.281 falling;
same width in all three for the ratio} 140 -60 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=RBOT w=0.5u l=313u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {600 kOhm in all,
1.5 uA at the trip} 140 50 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=RHYS w=0.5u l=42u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 210 0 1 {name=l24 lab=VSS}
T {3.6 % of the divider,
about 40 mV hysteresis} 140 170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 180 0 0 {name=MHYS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 180 0 0 {name=l14 lab=PORN}
C {lab_pin.sym} 400 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 400 180 0 1 {name=l16 lab=VSS}
T {shorts RHYS while PORN
is high, a few kOhm} 450 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -160 0 0 {name=MDET l=10u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 460 -160 0 1 {name=l36 lab=VDD}
T {5/10 um: at the MDETS current VSG has
no temperature coefficient at this density;
50 um2 for a small VT spread} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=MDETS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 40 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 460 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 460 40 0 1 {name=l8 lab=VSS}
T {1/6 of MREF, 1.67 uA:
the current MDET must beat} 540 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSINK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VSS}
T {1/6 of MREF, the only
pull-down of UNDER} 1030 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MUP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -160 0 1 {name=l44 lab=VDD}
T {pulls UNDER high while
DET is high} 900 -260 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 860 -40 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 860 -10 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 1220 -30 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 1220 0 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 300 30 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 300 60 0 1 {name=l68 lab=VSS}
T {wire loads, estimated} 620 -70 0 0 0.2 0.2 {}
N 200 -10 200 0 {lab=TAP}
N 200 0 200 30 {lab=TAP}
N 200 0 300 0 {lab=TAP}
N 300 0 380 0 {lab=TAP}
N 380 0 380 -160 {lab=TAP}
N 380 -160 420 -160 {lab=TAP}
N 200 90 200 120 {lab=HYS}
N 200 120 200 150 {lab=HYS}
N 200 120 400 120 {lab=HYS}
N 400 120 400 150 {lab=HYS}
N 460 -130 460 -100 {lab=DET}
N 460 -100 460 10 {lab=DET}
N 460 -100 860 -100 {lab=DET}
N 860 -100 960 -100 {lab=DET}
N 860 -100 860 -70 {lab=DET}
N 980 -160 960 -160 {lab=DET}
N 960 -160 960 -100 {lab=DET}
N 960 -100 960 -20 {lab=DET}
N 960 -20 980 -20 {lab=DET}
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
