* ota, extracted by Magic with the bias cell ahead of it
* bias, extracted by Magic
.subckt bias IBIAS IB VOCM VCL VDD VSS
X0 TAIL IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 IB IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
.ends bias
* ota, extracted by Magic
.subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS
X0 VDD IB tail VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 tail IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 dp SP tail tail sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=4u l=0.18u pre_layout=0
X3 tail SP dp tail sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=4u l=0.18u pre_layout=0
X4 dn SN tail tail sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=4u l=0.18u pre_layout=0
X5 tail SN dn tail sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=4u l=0.18u pre_layout=0
X6 tail VDD tail tail sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=4u l=0.18u pre_layout=0
X7 VSS nbias dp VSS sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=3.6u l=2u pre_layout=0
X8 dp CMI VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=1u pre_layout=0
X9 dn nbias VSS VSS sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=3.6u l=2u pre_layout=0
X10 VSS CMI dn VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=1u pre_layout=0
X11 fp ncas dp VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X12 dn ncas fn VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X13 VDD plb fp VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=2u pre_layout=0
X14 fn plb VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=2u pre_layout=0
X15 OUTP fp VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X16 OUTN fn VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X17 OUTP nbias VSS VSS sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=2u pre_layout=0
X18 fp zp VSS rppd l=8.5u w=1u
X19 zp OUTP cap_cmim l=23u w=23u
X20 SN dp cap_cmim l=5u w=5u
X21 cmta OUTP CMO cmta sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X22 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=1u pre_layout=0
X23 CMO ncas cmy VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X24 nbias IB VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u
+ as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
C0 dp VSS 1.2f
C1 fp VSS 2.5f
.ends ota
