* ----------------------------------------------------------------------------
* budget_ota.spice -- amplifier cut down to one finger a device
* ----------------------------------------------------------------------------
.subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS
X0 tail IB VDD VDD sg13_lv_pmos w=4u l=0.5u
X1 dp SP tail tail sg13_lv_pmos w=4u l=0.18u
X2 tail SN dn tail sg13_lv_pmos w=4u l=0.18u
X3 tail tail tail tail sg13_lv_pmos w=4u l=0.18u
X4 dp nbias VSS VSS
+ sg13_lv_nmos w=3.6u l=2u
X5 VSS nbias dn VSS sg13_lv_nmos w=3.6u l=2u
X6 dp CMI VSS VSS sg13_lv_nmos w=2u l=1u
X7 dn CMI VSS VSS sg13_lv_nmos w=2u l=1u
X8 fp ncas dp VSS sg13_lv_nmos w=6u l=0.5u
X9 dn ncas fn VSS sg13_lv_nmos w=6u l=0.5u
X10 fp plb VDD VDD sg13_lv_pmos w=2u l=2u
X11 VDD plb fn VDD sg13_lv_pmos w=2u l=2u
X12 OUTP fp VDD VDD sg13_lv_pmos w=4u l=0.2u
X13 OUTN fn VDD VDD sg13_lv_pmos w=4u l=0.2u
X14 OUTP nbias VSS VSS sg13_lv_nmos w=2.4u l=2u
X15 VSS nbias OUTN VSS sg13_lv_nmos w=2.4u l=2u
X16 fp zp VSS rppd l=8.5u w=1u
X17 fn zn VSS rppd l=8.5u w=1u
X18 zp OUTP cap_cmim l=23u w=23u
X19 zn OUTN cap_cmim l=23u w=23u
X20 SP dn cap_cmim l=5u w=5u
X21 SN dp cap_cmim l=5u w=5u
X22 IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u
X23 nbias IB VDD VDD sg13_lv_pmos w=4u l=0.5u
X24 nbias ncas nby VSS sg13_lv_nmos w=5u l=0.5u
X25 nby nbias VSS VSS sg13_lv_nmos w=2.4u l=2u
X26 ncas IB VDD VDD sg13_lv_pmos w=4u l=0.5u
X27 ncas ncas nx VSS sg13_lv_nmos w=2.4u l=0.5u
X28 nx ncas VSS VSS sg13_lv_nmos w=0.8u l=3.5u
X29 plb plb VDD VDD sg13_lv_pmos w=2u l=2u
X30 plb nbias VSS VSS sg13_lv_nmos w=2.4u l=2u
X31 cmta IB VDD VDD sg13_lv_pmos w=4u l=0.5u
X32 CMO OUTP cmta cmta sg13_lv_pmos w=4u l=0.3u
X33 cmr VOCM cmta cmta sg13_lv_pmos w=4u l=0.3u
X34 cmtb IB VDD VDD sg13_lv_pmos w=4u l=0.5u
X35 cmtb OUTN CMO cmtb sg13_lv_pmos w=4u l=0.3u
X36 cmr VOCM cmtb cmtb sg13_lv_pmos w=4u l=0.3u
X37 CMO ncas cmy VSS sg13_lv_nmos w=6u l=0.5u
X38 cmy CMO VSS VSS sg13_lv_nmos w=2.3u l=1u
X39 cmr ncas cry VSS sg13_lv_nmos w=6u l=0.5u
X40 cry cmr VSS VSS sg13_lv_nmos w=2.3u l=1u
Cw1 SN SP 3.5f
Cw2 SP dp 1.65e-15
Cw3 dn SP 0.88f
Cw4 SP VOCM 0.23f
Cw5 SN VOCM 0.70f
Cw6 fn fp 2.6e-17
Rfloat0 net_1 0 1e15
.ends ota
