* delay_cell: current-starved buffer, two starved inverters each restored by a plain inverter
.subckt delay_cell VDD VSS VBN VBP A Y ms=1 wi=0.3u wf=0.3u rp=2 cside=6.2u

* shared starving pair; one N and one P for both halves, so that rising and
* falling edges through the cell see the same two devices. They are the mirror's
* own unit devices (2u/1u and 4u/1u, ms fingers), because a narrower copy loses
* a quarter of its current at the slow corner.
XMSN vgn VBN VSS VSS sg13_lv_nmos w=2u l=1u m={ms} as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP vgp VBP VDD VDD sg13_lv_pmos w=4u l=1u m={ms} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first half
XMN1 ramp1 A vgn VSS sg13_lv_nmos w={wi} l=0.13u as={wi*0.34u} ad={wi*0.34u} ps={2*wi+0.68u} pd={2*wi+0.68u}
XMP1 ramp1 A vgp VDD sg13_lv_pmos w={2*wi} l=0.13u as={wi*0.68u} ad={wi*0.68u} ps={4*wi+0.68u} pd={4*wi+0.68u}
XMN2 inner ramp1 VSS VSS sg13_lv_nmos w={wf} l=0.13u as={wf*0.34u} ad={wf*0.34u} ps={2*wf+0.68u} pd={2*wf+0.68u}
XMP2 inner ramp1 VDD VDD sg13_lv_pmos w={rp*wf} l=0.13u as={rp*wf*0.34u} ad={rp*wf*0.34u} ps={2*rp*wf+0.68u} pd={2*rp*wf+0.68u}

* second half
XMN3 ramp2 inner vgn VSS sg13_lv_nmos w={wi} l=0.13u as={wi*0.34u} ad={wi*0.34u} ps={2*wi+0.68u} pd={2*wi+0.68u}
XMP3 ramp2 inner vgp VDD sg13_lv_pmos w={2*wi} l=0.13u as={wi*0.68u} ad={wi*0.68u} ps={4*wi+0.68u} pd={4*wi+0.68u}
XMN4 Y ramp2 VSS VSS sg13_lv_nmos w={wf} l=0.13u as={wf*0.34u} ad={wf*0.34u} ps={2*wf+0.68u} pd={2*wf+0.68u}
XMP4 Y ramp2 VDD VDD sg13_lv_pmos w={rp*wf} l=0.13u as={rp*wf*0.34u} ad={rp*wf*0.34u} ps={2*rp*wf+0.68u} pd={2*rp*wf+0.68u}

* the inner node carries the gate load of one flop input, as the tap does
XMND dummy inner VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD dummy inner VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* timing capacitors, equal on both ramps; with the starving current they set the element
XC1 ramp1 VSS cap_cmim w={cside} l={cside}
XC2 ramp2 VSS cap_cmim w={cside} l={cside}

* wire estimates
Cw1 ramp1 VSS 1f
Cw2 ramp2 VSS 1f
Cwi inner VSS 2f
Cwy Y VSS 2f
.ends delay_cell
