* fine_cell: lightly starved two-inverter buffer, the stage-3 element
.subckt fine_cell VDD VSS VBN VBP A Y ms=24 wi=1u

* shared starving pair, unit mirror devices as in delay_cell
XMSN vgn VBN VSS VSS sg13_lv_nmos w=2u l=1u m={ms} as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP vgp VBP VDD VDD sg13_lv_pmos w=4u l=1u m={ms} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* two equal inverters
XMN1 inner A vgn VSS sg13_lv_nmos w={wi} l=0.13u as={wi*0.34u} ad={wi*0.34u} ps={2*wi+0.68u} pd={2*wi+0.68u}
XMP1 inner A vgp VDD sg13_lv_pmos w={2*wi} l=0.13u as={wi*0.68u} ad={wi*0.68u} ps={4*wi+0.68u} pd={4*wi+0.68u}
XMN2 Y inner vgn VSS sg13_lv_nmos w={wi} l=0.13u as={wi*0.34u} ad={wi*0.34u} ps={2*wi+0.68u} pd={2*wi+0.68u}
XMP2 Y inner vgp VDD sg13_lv_pmos w={2*wi} l=0.13u as={wi*0.68u} ad={wi*0.68u} ps={4*wi+0.68u} pd={4*wi+0.68u}

* the inner node carries the gate load of one flop input, as the tap does
XMND dummy inner VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD dummy inner VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire estimates
Cwi inner VSS 2f
Cwy Y VSS 2f
.ends fine_cell
