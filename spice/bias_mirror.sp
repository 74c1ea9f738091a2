* bias_mirror: IREF copied into four starving-bias pairs
.subckt bias_mirror VDD VSS EN IREF VBN0 VBN1 VBN2 VBN3 VBP0 VBP1 VBP2 VBP3

* enable inverter
XMNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input diode; IREF always returns to VSS here and never reaches VDD, so the
* bench reference may stay on in power-down
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCREF IREF VSS cap_cmim w=10u l=10u

* the delay-line pairs turn their starving devices fully on in power-down, so
* that every delay cell rests as a plain buffer instead of floating
XB0 VDD VSS EN enb IREF VBN0 VBP0 bias_pair_line
XB1 VDD VSS EN enb IREF VBN1 VBP1 bias_pair_line
XB2 VDD VSS EN enb IREF VBN2 VBP2 bias_pair_line
XB3 VDD VSS EN enb IREF VBN3 VBP3 bias_pair_off
.ends bias_mirror

* output pair: an N copy loads a P diode (VBP), whose copy feeds an N diode (VBN);
* in power-down VBN goes to VDD and VBP to VSS, with both diodes switched away
.subckt bias_pair_line VDD VSS EN ENB NREF VBN VBP
XMNC a NREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN pdiode EN a VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD pdiode pdiode VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC b pdiode VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP ndiode ENB b VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND ndiode ndiode VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias lines switched from the diodes to the power-down rails
XMTPN pdiode EN VBP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPP pdiode ENB VBP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNN ndiode EN VBN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTNP ndiode ENB VBN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOP VBN EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON VBP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling against kick-back from the switching cells
XCN VBN VSS cap_cmim w=10u l=10u
XCP VBP VDD cap_cmim w=10u l=10u

* wire estimates
Cwn VBN VSS 10f
Cwp VBP VSS 10f
.ends bias_pair_line

* output pair for the Pierce core: off rails in power-down
.subckt bias_pair_off VDD VSS EN ENB NREF VBN VBP
XMNC a NREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN VBP EN a VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC b VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP VBN ENB b VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCN VBN VSS cap_cmim w=10u l=10u
XCP VBP VDD cap_cmim w=10u l=10u
Cwn VBN VSS 10f
Cwp VBP VSS 10f
.ends bias_pair_off
