* delay_cell: current-starved coarse element, two ramps that run opposite ways
.subckt delay_cell VDD VSS VBN VBP A Y ms=1 cside=7.1u

* Each half has its own starving pair. With one pair for both halves the idle
* ramp hangs on the active starving node and takes charge from the ramp being
* timed (4% rise-fall difference per cell in the chain bench). The pairs are
* the mirror's unit devices drawn at twice the length and width, for matching.
XMSN1 vgn1 VBN VSS VSS sg13_lv_nmos w=4u l=2u m={ms} as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP1 vgp1 VBP VDD VDD sg13_lv_pmos w=8u l=2u m={ms} as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSN2 vgn2 VBN VSS VSS sg13_lv_nmos w=4u l=2u m={ms} as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP2 vgp2 VBP VDD VDD sg13_lv_pmos w=8u l=2u m={ms} as=2.72p ad=2.72p ps=16.68u pd=16.68u

* first half: ramp, restoring inverter, inverter, so the second ramp runs the other way
XMN1 ramp1 A vgn1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 ramp1 A vgp1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 restored1 ramp1 VSS VSS sg13_lv_nmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 restored1 ramp1 VDD VDD sg13_lv_pmos w=1.2u l=0.26u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN3 inner restored1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 inner restored1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Second half, equal to the first, output inverter included. The cell does not invert, and
* each ramp is driven by a minimum inverter that sees the load of one ramp, so a rising and a
* falling edge take the same path through every tap. The restoring inverters are drawn larger
* than minimum because their trip-point mismatch sets the cell's random rise-fall difference.
XMN4 ramp2 inner vgn2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 ramp2 inner vgp2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN5 restored2 ramp2 VSS VSS sg13_lv_nmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 restored2 ramp2 VDD VDD sg13_lv_pmos w=1.2u l=0.26u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN6 Y restored2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 Y restored2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* timing capacitors, equal on both ramps
XC1 ramp1 VSS cap_cmim w={cside} l={cside}
XC2 ramp2 VSS cap_cmim w={cside} l={cside}

* wire estimates
Cw1 ramp1 VSS 1f
Cw2 ramp2 VSS 1f
Cwr1 restored1 VSS 1f
Cwr2 restored2 VSS 1f
Cwi inner VSS 1f
Cwy Y VSS 2f
.ends delay_cell
