v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
feedback_200ff.sch  Cfb and reset for 200 fF stators
------------------------------------------------------------} -160 -300 0 0 0.4 0.4 {}
C {iopin.sym} 1020 280 1 0 {name=p1 lab=SP}
C {iopin.sym} 1520 280 1 0 {name=p2 lab=SN}
C {iopin.sym} 1520 -120 3 0 {name=p3 lab=OUTP}
C {iopin.sym} 1020 -120 3 0 {name=p4 lab=OUTN}
C {ipin.sym} -120 60 0 0 {name=p5 lab=RST}
C {ipin.sym} -120 410 0 0 {name=p6 lab=CLP}
C {iopin.sym} -120 -200 0 0 {name=p7 lab=VCL}
C {iopin.sym} -120 -170 0 0 {name=p8 lab=VDD}
C {iopin.sym} -120 -140 0 0 {name=p9 lab=VSS}
T {The middle nodes RMP and RMN sit at VCL while the reset is open,
so the switch next to SP and SN has no voltage across it and leaks little.} 760 380 0 0 0.2 0.2 {}
T {reset drive} -60 -120 0 0 0.3 0.3 {}
N -120 60 -40 60 {lab=RST}
N -40 60 -40 0 {lab=RST}
N -40 0 -20 0 {lab=RST}
N -40 60 -40 120 {lab=RST}
N -40 120 -20 120 {lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
T {minimum inverter} -60 170 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=RSTB}
N 20 60 20 90 {lab=RSTB}
N 20 60 100 60 {lab=RSTB}
N 100 60 140 60 {lab=RSTB}
C {lab_pin.sym} 100 60 3 1 {name=l5 lab=RSTB}
N 140 60 140 0 {lab=RSTB}
N 140 0 160 0 {lab=RSTB}
N 140 60 140 120 {lab=RSTB}
N 140 120 160 120 {lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 0 0 0 {name=XM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 200 0 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 120 0 0 {name=XM4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 200 120 0 1 {name=l9 lab=VSS}
T {drives all four
reset gates} 140 170 0 0 0.2 0.2 {}
N 200 30 200 60 {lab=RSTG}
N 200 60 200 90 {lab=RSTG}
N 200 60 300 60 {lab=RSTG}
C {lab_pin.sym} 300 60 0 1 {name=l10 lab=RSTG}
C {capa.sym} 300 120 0 0 {name=Cw1 m=1 value=2f}
N 300 60 300 90 {lab=RSTG}
C {lab_pin.sym} 300 150 0 1 {name=l11 lab=VSS}
T {wire estimate} 320 110 0 0 0.2 0.2 {}
T {clamp drive} -60 230 0 0 0.3 0.3 {}
N -120 410 -40 410 {lab=CLP}
N -40 410 -40 350 {lab=CLP}
N -40 350 -20 350 {lab=CLP}
N -40 410 -40 470 {lab=CLP}
N -40 470 -20 470 {lab=CLP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=XM5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=XM6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l15 lab=VSS}
T {minimum inverter} -60 520 0 0 0.2 0.2 {}
N 20 380 20 410 {lab=CLPB}
N 20 410 20 440 {lab=CLPB}
N 20 410 100 410 {lab=CLPB}
N 100 410 140 410 {lab=CLPB}
C {lab_pin.sym} 100 410 3 1 {name=l46 lab=CLPB}
N 140 410 140 350 {lab=CLPB}
N 140 350 160 350 {lab=CLPB}
N 140 410 140 470 {lab=CLPB}
N 140 470 160 470 {lab=CLPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 350 0 0 {name=XM7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 320 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 200 350 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 470 0 0 {name=XM8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 500 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 200 470 0 1 {name=l19 lab=VSS}
T {drives both
clamp gates} 140 520 0 0 0.2 0.2 {}
N 200 380 200 410 {lab=CLPG}
N 200 410 200 440 {lab=CLPG}
N 200 410 300 410 {lab=CLPG}
C {lab_pin.sym} 300 410 0 1 {name=l20 lab=CLPG}
C {capa.sym} 300 470 0 0 {name=Cw2 m=1 value=2f}
N 300 410 300 440 {lab=CLPG}
C {lab_pin.sym} 300 500 0 1 {name=l21 lab=VSS}
T {wire estimate} 320 460 0 0 0.2 0.2 {}
T {SP side: Cfb to OUTN, T-switch, clamp} 760 -200 0 0 0.3 0.3 {}
N 1020 -120 1020 -60 {lab=OUTN}
N 880 -60 1020 -60 {lab=OUTN}
N 1020 -60 1020 -30 {lab=OUTN}
N 880 -60 880 30 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 880 60 2 0 {name=XC1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {100 fF Cfb,
top plate on SP} 760 40 0 0 0.2 0.2 {}
N 880 90 880 220 {lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=XM10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=RSTG}
C {lab_pin.sym} 1020 0 0 1 {name=l23 lab=VSS}
T {1.5/0.13: lower R against the 620 fF input,
raises pm_reset from 44 to 46 deg at fast_hot} 1040 -40 0 0 0.2 0.2 {}
N 1020 30 1020 60 {lab=RMP}
N 1020 60 1020 90 {lab=RMP}
N 1020 60 1100 60 {lab=RMP}
N 1100 60 1160 60 {lab=RMP}
N 1160 60 1220 60 {lab=RMP}
N 1100 60 1100 90 {lab=RMP}
C {capa.sym} 1100 120 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1100 150 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1160 60 3 1 {name=l44 lab=RMP}
T {wire estimate} 1060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=XM9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l25 lab=RSTG}
C {lab_pin.sym} 1020 120 0 1 {name=l26 lab=VSS}
T {identical to XM10,
its release charge lands on SP} 1040 190 0 0 0.2 0.2 {}
N 1020 150 1020 220 {lab=SP}
N 880 220 1020 220 {lab=SP}
N 1020 220 1220 220 {lab=SP}
N 1020 220 1020 280 {lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 30 0 0 {name=XM13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=VCL}
C {lab_pin.sym} 1180 30 0 0 {name=l28 lab=RSTB}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=VSS}
T {holds RMP at VCL,
on-resistance uncritical} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 2 1 {name=XM15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l30 lab=VCL}
C {lab_pin.sym} 1180 250 0 0 {name=l31 lab=CLPG}
C {lab_pin.sym} 1220 250 0 1 {name=l32 lab=VSS}
T {clamp, long L for low leakage} 1260 240 0 0 0.2 0.2 {}
T {SN side, mirror of the SP side} 1660 -200 0 0 0.3 0.3 {}
N 1520 -120 1520 -60 {lab=OUTP}
N 1380 -60 1520 -60 {lab=OUTP}
N 1520 -60 1520 -30 {lab=OUTP}
N 1380 -60 1380 30 {lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1380 60 2 0 {name=XC2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {100 fF Cfb,
identical to XC1} 1260 100 0 0 0.2 0.2 {}
N 1380 90 1380 220 {lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=XM12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l33 lab=RSTG}
C {lab_pin.sym} 1520 0 0 1 {name=l34 lab=VSS}
T {identical to XM10} 1540 -40 0 0 0.2 0.2 {}
N 1520 30 1520 60 {lab=RMN}
N 1520 60 1520 90 {lab=RMN}
N 1520 60 1600 60 {lab=RMN}
N 1600 60 1660 60 {lab=RMN}
N 1660 60 1720 60 {lab=RMN}
N 1600 60 1600 90 {lab=RMN}
C {capa.sym} 1600 120 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1600 150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1660 60 3 1 {name=l45 lab=RMN}
T {wire estimate} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=XM11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l36 lab=RSTG}
C {lab_pin.sym} 1520 120 0 1 {name=l37 lab=VSS}
T {identical to XM9} 1540 190 0 0 0.2 0.2 {}
N 1520 150 1520 220 {lab=SN}
N 1380 220 1520 220 {lab=SN}
N 1520 220 1720 220 {lab=SN}
N 1520 220 1520 280 {lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 30 0 0 {name=XM14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l38 lab=VCL}
C {lab_pin.sym} 1680 30 0 0 {name=l39 lab=RSTB}
C {lab_pin.sym} 1720 30 0 1 {name=l40 lab=VSS}
T {identical to XM13} 1760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 2 1 {name=XM16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 280 0 1 {name=l41 lab=VCL}
C {lab_pin.sym} 1680 250 0 0 {name=l42 lab=CLPG}
C {lab_pin.sym} 1720 250 0 1 {name=l43 lab=VSS}
T {identical to XM15} 1760 240 0 0 0.2 0.2 {}
