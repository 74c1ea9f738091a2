* power_control: PMOS headers of the line, the TIA and the sequencer, and the sequencer's power-up reset
.subckt power_control VDD VSS VDDA PD PD_SEQ VDD_LINE VDD_TIA VDD_SEQ

* PD buffer on the always-on rail; the second stage drives about 30 pF of header gates
XMN1 pd_n PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 pd_n PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 pd_b pd_n VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 pd_b pd_n VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Headers, 0.3 um long in 25 um fingers, the TIA's on the analog rail VDDA. At the
* fast corner the model gives 0.4 nA/um for 10 um fingers but 0.065 nA/um for 25 um
* fingers at a third more resistance, so the layout must keep the finger width. Off
* with the rail at VSS they leak 0.26, 0.13 and 0.065 uA, about half the headers'
* share, the rest held against that geometry dependence
XMHL VDD_LINE pd_b VDD VDD sg13_lv_pmos w=4000u l=0.3u ng=160 as=680p ad=680p ps=4160u pd=4160u
XMHT VDD_TIA pd_b VDDA VDDA sg13_lv_pmos w=2000u l=0.3u ng=80 as=340p ad=340p ps=2080u pd=2080u
XMHS VDD_SEQ pd_b VDD VDD sg13_lv_pmos w=1000u l=0.3u ng=40 as=170p ad=170p ps=1040u pd=1040u

* sequencer rail decoupling
XCS VDD_SEQ VSS cap_cmim w=36.5u l=36.5u

* Power-up reset. rst is held at VDD while PD is high, and after that while VDD_SEQ
* is more than a PMOS threshold below VDD. It then discharges through 50 kOhm of
* rppd into 0.3 pF, so PD_SEQ falls 13 to 29 ns after the sequencer's rail is up
XMPR rst pd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS rst VDD_SEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR rst pd_n r1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRR1 r1 r2 VSS rppd w=0.5e-6 l=44e-6 m=1
XRR2 r2 VSS VSS rppd w=0.5e-6 l=44e-6 m=1
XCR rst VSS cap_cmim w=14u l=14u

* two inverters square the ramp; the first is long to limit its crowbar current
XMN3 rst_n rst VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 rst_n rst VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 PD_SEQ rst_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 PD_SEQ rst_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cwb pd_b VSS 100f
Cwr rst_n VSS 2f
Cws PD_SEQ VSS 20f
.ends power_control
