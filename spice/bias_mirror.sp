* bias_mirror: IREF copied into four cascoded starving-bias pairs
.subckt bias_mirror VDD VDDL VSS EN IREF VBN0 VBN1 VBN2 VBN3 VBP0 VBP1 VBP2 VBP3

* enable inverter
XMNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input, a wide-swing cascode biased by its own rppd (low TC, unlike rhigh, which
* pushed the cascodes out of saturation when cold). IREF sits IR above the unit
* device's gate and serves as the cascode gate, so the unit device runs at a low,
* fixed drain voltage that every copy repeats. The reference must be off in
* power-down, because this branch passes whatever IREF carries to VSS
XRIN IREF ngate VSS rppd w=0.5e-6 l=24e-6 m=1
XMCI ngate IREF nsrc VSS sg13_lv_nmos w=16u l=1u ng=2 as=3.04p ad=5.44p ps=19.04u pd=32.68u
XMNI nsrc ngate VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCREF ngate VSS cap_cmim w=10u l=10u

* Gate and cascode gate of the copies, both grounded while EN is low. The 1 um
* cascode alone leaks about 0.3 uA at the fast corner with its gate at VSS, so the
* copy under it is switched off too and the stack holds the leakage down
XMTGN ngate EN ncopy VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTGP ngate enb ncopy VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOGN ncopy enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTCN IREF EN ncas VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTCP IREF enb ncas VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOCN ncas enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P cascode gates, one for the line's rail and one for VDD
XPL VDDL VSS EN ncopy ncas pcasl pcas_bias
XPD VDD VSS EN ncopy ncas pcasd pcas_bias

* the line pairs sit on the line's switched rail, so VBP follows it. With EN low
* they turn their starving devices fully on and the cells rest as plain buffers
XB0 VDDL VSS EN enb ncopy ncas pcasl VBN0 VBP0 bias_pair_line
XB1 VDDL VSS EN enb ncopy ncas pcasl VBN1 VBP1 bias_pair_line
XB2 VDDL VSS EN enb ncopy ncas pcasl VBN2 VBP2 bias_pair_line
XB3 VDD VSS EN enb ncopy ncas pcasd VBN3 VBP3 bias_pair_off
.ends bias_mirror

* P cascode gate, a double P diode and IR below the rail, fed by a cascoded N copy,
* so the P copies hold a fixed voltage across their channel whatever the rail
.subckt pcas_bias VDD VSS EN NGATE NCAS PCAS
XMPB pdio pdio VDD VDD sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRPB pdio PCAS VSS rppd w=0.5e-6 l=34e-6 m=1
XMCB PCAS NCAS nb VSS sg13_lv_nmos w=16u l=1u ng=2 as=3.04p ad=5.44p ps=19.04u pd=32.68u
XMNB nb NGATE VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rail-referred hold-off while EN is low
XMOB PCAS EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCPB PCAS VDD cap_cmim w=5u l=5u
.ends pcas_bias

* line pair: a cascoded N copy loads the P diode (VBP), and a cascoded P copy of that
* diode feeds the N diode (VBN). The diodes are plain unit devices, so each line sits
* where an uncascoded starving device needs it. EN low parts the diodes from the
* lines, which go to VDD (VBN) and VSS (VBP)
.subckt bias_pair_line VDD VSS EN ENB NGATE NCAS PCAS VBN VBP
* Each branch runs at four times IREF (m=4). A stage's starving gates load its lines with 3 to
* 6 pF, and at one IREF the lines were still settling, by 5% of the stage-1 element, when stage 2
* was measured (line bench, typ, 2026-12-21).
XMNC na NGATE VSS VSS sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNK pdiode NCAS na VSS sg13_lv_nmos w=16u l=1u m=4 ng=2 as=3.04p ad=5.44p ps=19.04u pd=32.68u
XMPD pdiode pdiode VDD VDD sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC pa pdiode VDD VDD sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPK ndiode PCAS pa VDD sg13_lv_pmos w=16u l=0.5u m=4 ng=2 as=3.04p ad=5.44p ps=19.04u pd=32.68u
XMND ndiode ndiode VSS VSS sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* diodes to lines, each gate ten times the unit 1u/2u. The lines sit near mid-rail, where
* both channels of a gate are barely on at slow, and they carry 3 to 6 pF of starving gates.
* With one unit gate, VBN0 at slow was still 18 mV high 400 ns after START and 0.4 to 0.8 mV
* high while stage 3 was measured, and the line's injection error was -16,218 ppm; with ten
* unit gates in parallel, VBN0 was within 1 mV from 400 ns after START on and the error
* -7,219 ppm (line bench at slow, runs ldbg-slow and tg-slow, 2026-12-21). They are drawn
* as one wide gate, because ngspice found no operating point for the half_step bench at
* slow with ten parallel units
XMTPN pdiode EN VBP VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMTPP pdiode ENB VBP VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMTNN ndiode EN VBN VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMTNP ndiode ENB VBN VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOP VBN EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON VBP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling against kick-back from the switching cells
XCN VBN VSS cap_cmim w=10u l=10u
XCP VBP VDD cap_cmim w=10u l=10u

* wire estimates
Cwn VBN VSS 10f
Cwp VBP VSS 10f
.ends bias_pair_line

* Pierce pair, the same copies without the line switches; EN low turns it off
.subckt bias_pair_off VDD VSS EN ENB NGATE NCAS PCAS VBN VBP
XMNC na NGATE VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNK VBP NCAS na VSS sg13_lv_nmos w=16u l=1u ng=2 as=3.04p ad=5.44p ps=19.04u pd=32.68u
XMPD VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC pa VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPK VBN PCAS pa VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=3.04p ad=5.44p ps=19.04u pd=32.68u
XMND VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCN VBN VSS cap_cmim w=10u l=10u
XCP VBP VDD cap_cmim w=10u l=10u
Cwn VBN VSS 10f
Cwp VBP VSS 10f
.ends bias_pair_off
