v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota.sch -- folded-cascode Miller OTA with CMFB
------------------------------------------------------------} -1300 -1000 0 0 0.4 0.4 {}
T {ports} -1300 -880 0 0 0.3 0.3 {}
C {ipin.sym} -1280 -840 0 0 {name=p1 lab=SP}
C {ipin.sym} -1280 -810 0 0 {name=p2 lab=SN}
C {opin.sym} -1150 -840 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1150 -810 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1280 -780 0 0 {name=p5 lab=VOCM}
C {ipin.sym} -1280 -750 0 0 {name=p6 lab=IB}
C {iopin.sym} -1150 -780 0 0 {name=p9 lab=CMO}
C {iopin.sym} -1150 -750 0 0 {name=p10 lab=CMI}
C {iopin.sym} -1020 -840 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1020 -810 0 0 {name=p8 lab=VSS}
T {first stage: pair, fold, cascodes, loads} -760 -880 0 0 0.3 0.3 {}
T {second stage and compensation} -1300 -680 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=MP0 l=0.5u w=124u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -600 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 0 -630 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 0 -600 0 1 {name=l3 lab=VDD}
T {31 x IB unit, 153 uA tail
0.12 V of VSD left at slow_cold} 30 -660 0 0 0.2 0.2 {}
N 0 -570 0 -480 {lab=TAIL}
N -400 -480 -370 -480 {lab=TAIL}
N -370 -480 0 -480 {lab=TAIL}
N 0 -480 100 -480 {lab=TAIL}
N 100 -480 370 -480 {lab=TAIL}
N 370 -480 400 -480 {lab=TAIL}
T {wire estimate} 110 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -420 -400 0 0 {name=MP1 l=0.18u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -400 0 0 {name=l5 lab=SP}
N -400 -430 -400 -480 {lab=TAIL}
N -400 -400 -370 -400 {lab=TAIL}
N -370 -400 -370 -480 {lab=TAIL}
N -400 -370 -400 -100 {lab=DP}
T {76 uA, flicker-limited; 64 um
holds the gate leakage at fast_hot
near the noise optimum} -620 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 1 {name=MP2 l=0.18u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -400 0 1 {name=l6 lab=SN}
N 400 -430 400 -480 {lab=TAIL}
N 400 -400 370 -400 {lab=TAIL}
N 370 -400 370 -480 {lab=TAIL}
N 400 -370 400 -100 {lab=DN}
T {matches MP1,
common centroid with it} 460 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -300 -160 0 0 {name=CNN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -190 0 1 {name=l7 lab=SN}
N -300 -130 -300 -100 {lab=DP}
T {38 fF from SN to DP cancels
the Miller part of MP2's CGD} -290 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -160 0 0 {name=CNP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 0 {name=l8 lab=SP}
N 300 -130 300 -100 {lab=DN}
T {38 fF from SP to DN,
as CNN} 160 -240 0 0 0.2 0.2 {}

N -680 -270 -680 -100 {lab=DP}
N -780 -100 -680 -100 {lab=DP}
N -680 -100 -580 -100 {lab=DP}
N -580 -100 -500 -100 {lab=DP}
N -500 -100 -400 -100 {lab=DP}
N -400 -100 -300 -100 {lab=DP}
N -780 -100 -780 70 {lab=DP}
N -580 -100 -580 70 {lab=DP}
T {wire estimate} -490 -10 0 0 0.2 0.2 {}
N 680 -270 680 -100 {lab=DN}
N 780 -100 680 -100 {lab=DN}
N 680 -100 580 -100 {lab=DN}
N 580 -100 500 -100 {lab=DN}
N 500 -100 400 -100 {lab=DN}
N 400 -100 300 -100 {lab=DN}
N 780 -100 780 70 {lab=DN}
N 580 -100 580 70 {lab=DN}
T {wire estimate} 510 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=MN1 l=2u w=21.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 100 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} -780 130 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -780 100 0 1 {name=l13 lab=VSS}
T {50 uA fixed share, 2 um
for low gm and flicker} -900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=MN3 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l14 lab=CMI}
C {lab_pin.sym} -580 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 100 0 1 {name=l16 lab=VSS}
T {43 uA under the CMFB, 1 um
keeps the CMO pole high} -700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 1 {name=MN2 l=2u w=21.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 100 0 1 {name=l17 lab=NBIAS}
C {lab_pin.sym} 780 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l19 lab=VSS}
T {as MN1} 800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 1 {name=MN4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=CMI}
C {lab_pin.sym} 580 130 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=VSS}
T {as MN3} 560 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -700 -300 0 0 {name=MN5 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -300 0 0 {name=l23 lab=NCAS}
C {lab_pin.sym} -680 -300 0 1 {name=l24 lab=VSS}
T {17 uA cascode, low VDSAT
at the slow_hot FP level} -900 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 1 {name=MN6 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l25 lab=NCAS}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=VSS}
T {as MN5} 730 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -700 -700 0 0 {name=MP3 l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -700 0 0 {name=l27 lab=PLB}
C {lab_pin.sym} -680 -730 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -680 -700 0 1 {name=l29 lab=VDD}
T {17 uA load, 2 um for output
resistance and low gm} -660 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 1 {name=MP4 l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -700 0 1 {name=l30 lab=PLB}
C {lab_pin.sym} 680 -730 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 680 -700 0 0 {name=l32 lab=VDD}
T {as MP3} 560 -770 0 0 0.2 0.2 {}

N -1080 -600 -950 -600 {lab=FP}
N -950 -600 -820 -600 {lab=FP}
N -820 -600 -680 -600 {lab=FP}
N -680 -670 -680 -600 {lab=FP}
N -680 -600 -680 -330 {lab=FP}
N -950 -600 -950 -450 {lab=FP}
T {wire estimate} -810 -550 0 0 0.2 0.2 {}
N 1080 -600 950 -600 {lab=FN}
N 950 -600 820 -600 {lab=FN}
N 820 -600 680 -600 {lab=FN}
N 680 -670 680 -600 {lab=FN}
N 680 -600 680 -330 {lab=FN}
N 950 -600 950 -450 {lab=FN}
T {wire estimate} 830 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -600 0 1 {name=MP7 l=0.2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -630 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -1120 -600 0 0 {name=l36 lab=VDD}
T {84 uA, its VSG leaves MP3
saturated at fast_hot} -1290 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 200 0 1 {name=MN7 l=2u w=38.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 200 0 1 {name=l37 lab=NBIAS}
C {lab_pin.sym} -1120 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -1120 200 0 0 {name=l39 lab=VSS}
T {8 x MN9, 84 uA sink} -1290 250 0 0 0.2 0.2 {}
N -1120 -570 -1120 -200 {lab=OUTP}
N -1120 -200 -1120 170 {lab=OUTP}
N -950 -200 -1120 -200 {lab=OUTP}
N -950 -270 -950 -200 {lab=OUTP}
C {lab_pin.sym} -1120 -200 0 0 {name=l40 lab=OUTP}
C {sg13g2_pr/rppd.sym} -950 -420 0 0 {name=RZP w=1u l=8.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -950 -390 -950 -330 {lab=ZP}
C {sg13g2_pr/cap_cmim.sym} -950 -300 0 0 {name=CCP model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
T {2.25 kOhm, zero in the left
half plane for the reset loop} -930 -450 0 0 0.2 0.2 {}
T {0.8 pF, signal-loop
crossover near 40 MHz} -930 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MP8 l=0.2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1120 -600 0 1 {name=l42 lab=VDD}
T {as MP7} 1140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MN8 l=2u w=38.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 1120 230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l45 lab=VSS}
T {as MN7} 1140 250 0 0 0.2 0.2 {}
N 1120 -570 1120 -200 {lab=OUTN}
N 1120 -200 1120 170 {lab=OUTN}
N 950 -200 1120 -200 {lab=OUTN}
N 950 -270 950 -200 {lab=OUTN}
C {lab_pin.sym} 1120 -200 0 1 {name=l46 lab=OUTN}
C {sg13g2_pr/rppd.sym} 950 -420 0 0 {name=RZN w=1u l=8.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 950 -390 950 -330 {lab=ZN}
C {sg13g2_pr/cap_cmim.sym} 950 -300 0 0 {name=CCN model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
T {as RZP} 970 -450 0 0 0.2 0.2 {}
T {as CCP} 970 -320 0 0 0.2 0.2 {}

T {bias} -1300 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 600 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -1180 600 0 1 {name=l48 lab=VDD}
N -1220 600 -1220 660 {lab=IB}
N -1220 660 -1180 660 {lab=IB}
N -1180 630 -1180 660 {lab=IB}
C {lab_pin.sym} -1180 660 0 1 {name=l49 lab=IB}
T {IB diode, 4 um fingers
as every IB mirror} -1290 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 600 0 0 {name=MP11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 600 0 0 {name=l50 lab=IB}
C {lab_pin.sym} -980 570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} -980 600 0 1 {name=l52 lab=VDD}
N -980 630 -980 700 {lab=NBIAS}
N -1060 700 -980 700 {lab=NBIAS}
N -1060 700 -1060 820 {lab=NBIAS}
N -1060 820 -1020 820 {lab=NBIAS}
C {lab_pin.sym} -980 700 0 1 {name=l53 lab=NBIAS}
T {10 uA} -970 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 730 0 0 {name=MN9C l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 730 0 0 {name=l54 lab=NCAS}
C {lab_pin.sym} -980 730 0 1 {name=l55 lab=VSS}
N -980 760 -980 790 {lab=NBY}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 820 0 0 {name=MN9 l=2u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 850 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -980 820 0 1 {name=l57 lab=VSS}
T {NBIAS diode, its drain held
at the DP level by MN9C} -1100 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 600 0 0 {name=MP12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 600 0 0 {name=l58 lab=IB}
C {lab_pin.sym} -780 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -780 600 0 1 {name=l60 lab=VDD}
N -780 630 -780 700 {lab=NCAS}
N -850 700 -780 700 {lab=NCAS}
N -850 700 -850 730 {lab=NCAS}
N -850 730 -820 730 {lab=NCAS}
C {lab_pin.sym} -780 700 0 1 {name=l61 lab=NCAS}
T {5 uA} -770 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 730 0 0 {name=MN10 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 730 0 1 {name=l62 lab=VSS}
N -780 760 -780 790 {lab=NX}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 820 0 0 {name=MN11 l=3.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 820 0 0 {name=l63 lab=NCAS}
C {lab_pin.sym} -780 850 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} -780 820 0 1 {name=l65 lab=VSS}
T {MN10 at the MN5 density; MN11 in
triode lifts DP 60 mV or more above
the sinks' VDSAT at every corner} -900 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MP5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} -580 600 0 1 {name=l67 lab=VDD}
N -620 600 -620 660 {lab=PLB}
N -620 660 -580 660 {lab=PLB}
N -580 630 -580 660 {lab=PLB}
N -580 660 -580 700 {lab=PLB}
C {lab_pin.sym} -580 660 0 1 {name=l68 lab=PLB}
T {PLB diode at the MP3 density} -560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 730 0 0 {name=MN13 l=2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 730 0 0 {name=l69 lab=NBIAS}
C {lab_pin.sym} -580 760 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -580 730 0 1 {name=l71 lab=VSS}
T {half of MN9, 5.6 uA} -560 740 0 0 0.2 0.2 {}

T {common-mode feedback} 80 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MP9 l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 560 0 0 {name=l72 lab=IB}
C {lab_pin.sym} 220 530 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 220 560 0 1 {name=l74 lab=VDD}
T {5 x IB, 25 uA} 240 540 0 0 0.2 0.2 {}
N 220 590 220 620 {lab=CMTA}
N 140 620 170 620 {lab=CMTA}
N 170 620 220 620 {lab=CMTA}
N 220 620 270 620 {lab=CMTA}
N 270 620 300 620 {lab=CMTA}
N 140 620 140 670 {lab=CMTA}
N 300 620 300 670 {lab=CMTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 700 0 0 {name=MC1 l=0.3u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 700 0 0 {name=l75 lab=OUTP}
N 140 700 170 700 {lab=CMTA}
N 170 700 170 620 {lab=CMTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 700 0 1 {name=MC2 l=0.3u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 700 0 1 {name=l76 lab=VOCM}
N 300 700 270 700 {lab=CMTA}
N 270 700 270 620 {lab=CMTA}
T {12 uA each, wide for
the CMFB loop gain} 10 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MP10 l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 560 0 0 {name=l77 lab=IB}
C {lab_pin.sym} 720 530 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 720 560 0 1 {name=l79 lab=VDD}
T {as MP9} 740 540 0 0 0.2 0.2 {}
N 720 590 720 620 {lab=CMTB}
N 640 620 670 620 {lab=CMTB}
N 670 620 720 620 {lab=CMTB}
N 720 620 770 620 {lab=CMTB}
N 770 620 800 620 {lab=CMTB}
N 640 620 640 670 {lab=CMTB}
N 800 620 800 670 {lab=CMTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 700 0 0 {name=MC3 l=0.3u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 700 0 0 {name=l80 lab=OUTN}
N 640 700 670 700 {lab=CMTB}
N 670 700 670 620 {lab=CMTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 700 0 1 {name=MC4 l=0.3u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 700 0 1 {name=l81 lab=VOCM}
N 800 700 770 700 {lab=CMTB}
N 770 700 770 620 {lab=CMTB}
T {as MC1 and MC2} 860 740 0 0 0.2 0.2 {}
N 140 730 140 800 {lab=CMO}
N 140 800 330 800 {lab=CMO}
N 330 800 400 800 {lab=CMO}
N 400 800 500 800 {lab=CMO}
N 500 800 640 800 {lab=CMO}
N 640 730 640 800 {lab=CMO}
N 400 800 400 850 {lab=CMO}
C {lab_pin.sym} 140 800 0 0 {name=l82 lab=CMO}
T {wire estimate} 510 850 0 0 0.2 0.2 {}
N 300 730 300 760 {lab=CMR}
N 300 760 800 760 {lab=CMR}
N 800 760 830 760 {lab=CMR}
N 830 760 900 760 {lab=CMR}
N 800 730 800 760 {lab=CMR}
N 900 760 900 850 {lab=CMR}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=MNCC l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 880 0 0 {name=l84 lab=NCAS}
C {lab_pin.sym} 400 880 0 1 {name=l85 lab=VSS}
N 400 910 400 950 {lab=CMY}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 980 0 0 {name=MNC l=1u w=4.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 400 980 0 1 {name=l87 lab=VSS}
N 360 980 330 980 {lab=CMO}
N 330 980 330 800 {lab=CMO}
T {CMO diode, MN3 copies it 1.7:1,
width centres the output CM on VOCM
MNCC holds its drain at the DP level} 150 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 880 0 0 {name=MNRC l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 880 0 0 {name=l88 lab=NCAS}
C {lab_pin.sym} 900 880 0 1 {name=l89 lab=VSS}
N 900 910 900 950 {lab=CRY}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 980 0 0 {name=MNR l=1u w=4.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1010 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 900 980 0 1 {name=l91 lab=VSS}
N 860 980 830 980 {lab=CMR}
N 830 980 830 760 {lab=CMR}
T {matches MNC and MNCC,
so both halves balance at VOCM} 700 1030 0 0 0.2 0.2 {}
C {lab_wire.sym} 0 -530 1 0 {name=lw1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} -400 -240 1 0 {name=lw2 sig_type=std_logic lab=DP}
C {lab_wire.sym} 400 -240 1 0 {name=lw3 sig_type=std_logic lab=DN}
C {lab_wire.sym} -1020 -600 0 0 {name=lw4 sig_type=std_logic lab=FP}
C {lab_wire.sym} 1010 -600 0 0 {name=lw5 sig_type=std_logic lab=FN}
C {lab_wire.sym} -950 -360 1 0 {name=lw6 sig_type=std_logic lab=ZP}
C {lab_wire.sym} 950 -360 1 0 {name=lw7 sig_type=std_logic lab=ZN}
C {lab_wire.sym} -980 770 1 0 {name=lw8 sig_type=std_logic lab=NBY}
C {lab_wire.sym} -780 770 1 0 {name=lw9 sig_type=std_logic lab=NX}
C {lab_wire.sym} 220 600 1 0 {name=lw10 sig_type=std_logic lab=CMTA}
C {lab_wire.sym} 720 600 1 0 {name=lw11 sig_type=std_logic lab=CMTB}
C {lab_wire.sym} 300 740 1 0 {name=lw12 sig_type=std_logic lab=CMR}
C {lab_wire.sym} 400 930 1 0 {name=lw13 sig_type=std_logic lab=CMY}
C {lab_wire.sym} 900 930 1 0 {name=lw14 sig_type=std_logic lab=CRY}
