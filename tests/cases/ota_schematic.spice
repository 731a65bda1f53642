* ota with named first-stage nets, as xschem writes it
.subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS
*.PININFO SP:I SN:I OUTP:O OUTN:O VOCM:I IB:I CMO:B CMI:B VDD:B VSS:B
XMP0 TAIL IB VDD VDD sg13_lv_pmos w=124u l=0.5u ng=31
CW3 TAIL VSS 5f
XMP1 DP SP TAIL TAIL sg13_lv_pmos w=64u l=0.18u ng=16
XMP2 DN SN TAIL TAIL sg13_lv_pmos w=64u l=0.18u ng=16
XCNN SN DP cap_cmim w=5u l=5u
XCNP SP DN cap_cmim w=5u l=5u
CW5 DP VSS 3f
CW6 DN VSS 3f
XMN1 DP NBIAS VSS VSS sg13_lv_nmos w=21.6u l=2u ng=6
XMN3 DP CMI VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XMN2 DN NBIAS VSS VSS sg13_lv_nmos w=21.6u l=2u ng=6
XMN4 DN CMI VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XMN5 FP NCAS DP VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMN6 FN NCAS DN VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMP3 FP PLB VDD VDD sg13_lv_pmos w=6u l=2u ng=3
XMP4 FN PLB VDD VDD sg13_lv_pmos w=6u l=2u ng=3
CW1 FP VSS 5f
CW2 FN VSS 5f
XMP7 OUTP FP VDD VDD sg13_lv_pmos w=20u l=0.2u ng=5
XMN7 OUTP NBIAS VSS VSS sg13_lv_nmos w=38.4u l=2u ng=16
XRZP FP ZP VSS rppd w=1u l=8.5u b=0
XCCP ZP OUTP cap_cmim w=23u l=23u
XMP8 OUTN FN VDD VDD sg13_lv_pmos w=20u l=0.2u ng=5
XMN8 OUTN NBIAS VSS VSS sg13_lv_nmos w=38.4u l=2u ng=16
XRZN FN ZN VSS rppd w=1u l=8.5u b=0
XCCN ZN OUTN cap_cmim w=23u l=23u
XMPB IB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMP11 NBIAS IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMN9C NBIAS NCAS NBY VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMN9 NBY NBIAS VSS VSS sg13_lv_nmos w=4.8u l=2u ng=2
XMP12 NCAS IB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMN10 NCAS NCAS NX VSS sg13_lv_nmos w=4.8u l=0.5u ng=2
XMN11 NX NCAS VSS VSS sg13_lv_nmos w=0.8u l=3.5u ng=1
XMP5 PLB PLB VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN13 PLB NBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1
XMP9 CMTA IB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
XMC1 CMO OUTP CMTA CMTA sg13_lv_pmos w=12u l=0.3u ng=3
XMC2 CMR VOCM CMTA CMTA sg13_lv_pmos w=12u l=0.3u ng=3
XMP10 CMTB IB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
XMC3 CMO OUTN CMTB CMTB sg13_lv_pmos w=12u l=0.3u ng=3
XMC4 CMR VOCM CMTB CMTB sg13_lv_pmos w=12u l=0.3u ng=3
CW4 CMO VSS 3f
XMNCC CMO NCAS CMY VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMNC CMY CMO VSS VSS sg13_lv_nmos w=4.67u l=1u ng=2
XMNRC CMR NCAS CRY VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMNR CRY CMR VSS VSS sg13_lv_nmos w=4.67u l=1u ng=2
.ends
