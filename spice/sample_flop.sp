* sample_flop: true single-phase clock flop on a delay-line tap, inverted output
.subckt sample_flop VDD VSS D CK RST QN

* precharged input stage, transparent while CK is low
XM1 n1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2 x CK n1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3 x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* evaluate stage, precharged high while CK is low
XM4 y CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5 y x n2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6 n2 CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output stage; QN holds on its own capacitance while CK is low, which lasts
* about half a crystal period before the sequencer has read it
XM7 QN y VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM8 QN CK n3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM9 n3 y VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset, so that QN does not drift to mid-rail and load the sequencer's inputs
* while the line is off
XM10 QN RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
Cwq QN VSS 2f
Cwx x VSS 0.5f
Cwy y VSS 0.5f
.ends sample_flop
