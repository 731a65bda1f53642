v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver_200ff.sch  driver and cancellation for 200 fF stators
------------------------------------------------------------} -160 -300 0 0 0.4 0.4 {}
C {ipin.sym} -120 60 0 0 {name=p1 lab=CAR}
C {ipin.sym} 1320 -200 0 0 {name=p7 lab=RST}
C {ipin.sym} 1320 -170 0 0 {name=p8 lab=CLP}
C {ipin.sym} 1320 -140 0 0 {name=p9 lab=VCL}
C {opin.sym} 720 60 0 0 {name=p2 lab=PM}
C {iopin.sym} 760 120 3 0 {name=p3 lab=SP}
C {iopin.sym} 1060 120 3 0 {name=p4 lab=SN}
C {iopin.sym} -120 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 -170 0 0 {name=p6 lab=VSS}
T {proof-mass chain, four stages, non-inverting} 180 -120 0 0 0.3 0.3 {}
N -120 60 -40 60 {lab=CAR}
N -40 60 -40 0 {lab=CAR}
N -40 0 -20 0 {lab=CAR}
N -40 60 -40 120 {lab=CAR}
N -40 120 -20 120 {lab=CAR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XM1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=XM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
T {minimum input stage} -60 170 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=CARB}
N 20 60 20 90 {lab=CARB}
N 20 60 100 60 {lab=CARB}
N 100 60 160 60 {lab=CARB}
C {lab_pin.sym} 100 60 3 1 {name=l5 lab=CARB}
N 160 60 160 0 {lab=CARB}
N 160 0 180 0 {lab=CARB}
N 160 60 160 120 {lab=CARB}
N 160 120 180 120 {lab=CARB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=XM3 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=XM4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=VSS}
T {taper 2.8} 180 170 0 0 0.2 0.2 {}
N 220 30 220 60 {lab=PREA}
N 220 60 220 90 {lab=PREA}
N 220 60 360 60 {lab=PREA}
C {lab_pin.sym} 300 60 3 1 {name=l10 lab=PREA}
N 360 60 360 0 {lab=PREA}
N 360 0 380 0 {lab=PREA}
N 360 60 360 120 {lab=PREA}
N 360 120 380 120 {lab=PREA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=XM5 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=XM6 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l14 lab=VSS}
T {taper 2.7} 380 170 0 0 0.2 0.2 {}
N 420 30 420 60 {lab=PREB}
N 420 60 420 90 {lab=PREB}
N 420 60 560 60 {lab=PREB}
C {lab_pin.sym} 500 60 3 1 {name=l15 lab=PREB}
N 560 60 560 0 {lab=PREB}
N 560 0 580 0 {lab=PREB}
N 560 60 560 120 {lab=PREB}
N 560 120 580 120 {lab=PREB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=XM7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=XM8 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l19 lab=VSS}
T {0.5 ns edge into
1.1 pF at slow_cold} 560 170 0 0 0.2 0.2 {}
N 620 30 620 60 {lab=PM}
N 620 60 620 90 {lab=PM}
N 620 60 720 60 {lab=PM}
T {cancellation chain, inverted carrier} 180 280 0 0 0.3 0.3 {}
N 100 60 100 410 {lab=CARB}
N 100 410 160 410 {lab=CARB}
N 160 410 160 350 {lab=CARB}
N 160 350 180 350 {lab=CARB}
N 160 410 160 470 {lab=CARB}
N 160 470 180 470 {lab=CARB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=XM9 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 220 350 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 470 0 0 {name=XM10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 500 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 470 0 1 {name=l23 lab=VSS}
T {PMB delay within
0.2 ns of PM} 180 520 0 0 0.2 0.2 {}
N 220 380 220 410 {lab=CANA}
N 220 410 220 440 {lab=CANA}
N 220 410 360 410 {lab=CANA}
C {lab_pin.sym} 300 410 3 1 {name=l24 lab=CANA}
N 360 410 360 350 {lab=CANA}
N 360 350 380 350 {lab=CANA}
N 360 410 360 470 {lab=CANA}
N 360 470 380 470 {lab=CANA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=XM11 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 420 350 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 470 0 0 {name=XM12 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 470 0 1 {name=l28 lab=VSS}
T {PMB edge near
the PM edge} 380 520 0 0 0.2 0.2 {}
N 420 380 420 410 {lab=PMB}
N 420 410 420 440 {lab=PMB}
N 420 410 760 410 {lab=PMB}
N 760 410 1060 410 {lab=PMB}
C {lab_pin.sym} 600 410 3 1 {name=l29 lab=PMB}
N 760 120 760 170 {lab=SP}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=XC1 model=cap_cmim w=15.95u l=15.95u m=1 spiceprefix=X}
T {384 fF in series with XC3 (387 fF), 4 % below
one stator, so that the +10 % cap corner
leaves the inputs under 30 mV above VOCM} 780 190 0 0 0.2 0.2 {}
N 760 230 760 260 {lab=MP}
C {lab_pin.sym} 760 250 0 0 {name=l60 lab=MP}
C {sg13g2_pr/cap_cmim.sym} 760 290 0 0 {name=XC3 model=cap_cmim w=16.01u l=16.01u m=1 spiceprefix=X}
N 760 320 760 410 {lab=PMB}
N 1060 120 1060 170 {lab=SN}
C {sg13g2_pr/cap_cmim.sym} 1060 200 0 0 {name=XC2 model=cap_cmim w=15.95u l=15.95u m=1 spiceprefix=X}
T {XC2 and XC4 identical to XC1 and XC3} 1080 190 0 0 0.2 0.2 {}
N 1060 230 1060 260 {lab=MN}
C {lab_pin.sym} 1060 250 0 0 {name=l61 lab=MN}
C {sg13g2_pr/cap_cmim.sym} 1060 290 0 0 {name=XC4 model=cap_cmim w=16.01u l=16.01u m=1 spiceprefix=X}
N 1060 320 1060 410 {lab=PMB}
T {wire estimates} -60 600 0 0 0.3 0.3 {}
C {capa.sym} 0 700 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 0 670 0 1 {name=l40 lab=CARB}
C {lab_pin.sym} 0 730 0 1 {name=l41 lab=VSS}
C {capa.sym} 160 700 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 160 670 0 1 {name=l42 lab=PREA}
C {lab_pin.sym} 160 730 0 1 {name=l43 lab=VSS}
C {capa.sym} 320 700 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 320 670 0 1 {name=l44 lab=PREB}
C {lab_pin.sym} 320 730 0 1 {name=l45 lab=VSS}
C {capa.sym} 480 700 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 480 670 0 1 {name=l46 lab=CANA}
C {lab_pin.sym} 480 730 0 1 {name=l47 lab=VSS}
C {capa.sym} 640 700 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 640 670 0 1 {name=l48 lab=PMB}
C {lab_pin.sym} 640 730 0 1 {name=l49 lab=VSS}
T {middle-node reset, closed with the clamp and the reset} 1300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 60 0 0 {name=XM13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 30 0 1 {name=lXM13t lab=VDD}
C {lab_pin.sym} 1360 90 0 1 {name=lXM13s lab=NRA}
C {lab_pin.sym} 1320 60 0 0 {name=lXM13g lab=RST}
C {lab_pin.sym} 1360 60 0 1 {name=lXM13b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 160 0 0 {name=XM14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 130 0 1 {name=lXM14t lab=NRA}
C {lab_pin.sym} 1360 190 0 1 {name=lXM14s lab=NRG}
C {lab_pin.sym} 1320 160 0 0 {name=lXM14g lab=CLP}
C {lab_pin.sym} 1360 160 0 1 {name=lXM14b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 280 0 0 {name=XM15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 250 0 1 {name=lXM15t lab=NRG}
C {lab_pin.sym} 1360 310 0 1 {name=lXM15s lab=VSS}
C {lab_pin.sym} 1320 280 0 0 {name=lXM15g lab=RST}
C {lab_pin.sym} 1360 280 0 1 {name=lXM15b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 280 0 0 {name=XM16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=lXM16t lab=NRG}
C {lab_pin.sym} 1520 310 0 1 {name=lXM16s lab=VSS}
C {lab_pin.sym} 1480 280 0 0 {name=lXM16g lab=CLP}
C {lab_pin.sym} 1520 280 0 1 {name=lXM16b lab=VSS}
T {NOR of RST and CLP} 1300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 160 0 0 {name=XM17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 130 0 1 {name=lXM17t lab=VDD}
C {lab_pin.sym} 1680 190 0 1 {name=lXM17s lab=MRG}
C {lab_pin.sym} 1640 160 0 0 {name=lXM17g lab=NRG}
C {lab_pin.sym} 1680 160 0 1 {name=lXM17b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 280 0 0 {name=XM18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 250 0 1 {name=lXM18t lab=MRG}
C {lab_pin.sym} 1680 310 0 1 {name=lXM18s lab=VSS}
C {lab_pin.sym} 1640 280 0 0 {name=lXM18g lab=NRG}
C {lab_pin.sym} 1680 280 0 1 {name=lXM18b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 160 0 0 {name=XM19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 130 0 1 {name=lXM19t lab=MP}
C {lab_pin.sym} 1840 190 0 1 {name=lXM19s lab=VCL}
C {lab_pin.sym} 1800 160 0 0 {name=lXM19g lab=MRG}
C {lab_pin.sym} 1840 160 0 1 {name=lXM19b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 160 0 0 {name=XM20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 130 0 1 {name=lXM20t lab=MN}
C {lab_pin.sym} 2000 190 0 1 {name=lXM20s lab=VCL}
C {lab_pin.sym} 1960 160 0 0 {name=lXM20g lab=MRG}
C {lab_pin.sym} 2000 160 0 1 {name=lXM20b lab=VSS}
T {minimum switches, gate 0.33 V
below VCL when open} 1800 210 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 800 670 0 1 {name=l70 lab=MP}
C {lab_pin.sym} 800 730 0 1 {name=l71 lab=VSS}
C {capa.sym} 960 700 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 960 670 0 1 {name=l72 lab=MN}
C {lab_pin.sym} 960 730 0 1 {name=l73 lab=VSS}
C {capa.sym} 1120 700 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 1120 670 0 1 {name=l74 lab=NRG}
C {lab_pin.sym} 1120 730 0 1 {name=l75 lab=VSS}
C {capa.sym} 1280 700 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 1280 670 0 1 {name=l76 lab=MRG}
C {lab_pin.sym} 1280 730 0 1 {name=l77 lab=VSS}
