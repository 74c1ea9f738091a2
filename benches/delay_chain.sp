Delay elements of the three stages, biased from the mirror, each tap loaded as in the line

* supplies, 0.5 ohm in each rail
Vdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Vss vss_source 0 0
Rvss vss_source vss 0.5

* reference current from its own bench rail
Vref_rail ref_rail 0 {vdd}
Iref ref_rail iref_pin {10u*iref_tol}
Rref_shunt ref_rail iref_pin 10Meg
Ven en_source 0 PWL(0 0 10n 0 11n {vdd})
Ren en_source en 1k
Xbias vdd vdd vss en iref_pin vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* input edges through a kit inverter
Vin in_source 0 PULSE({vdd} 0 600n 200p 200p 200n 400n)
Rin in_source in_a 1k
Xinv in in_a vdd vss sg13g2_inv_1

* four elements of each stage with the line's sizes
X1a vdd vss vbn0 vbp0 in s1a delay_cell ms=1 cside=7.1u
X1b vdd vss vbn0 vbp0 s1a s1b delay_cell ms=1 cside=7.1u
X1c vdd vss vbn0 vbp0 s1b s1c delay_cell ms=1 cside=7.1u
X1d vdd vss vbn0 vbp0 s1c s1d delay_cell ms=1 cside=7.1u
X2a vdd vss vbn1 vbp1 in s2a delay_cell ms=1 cside=2.3u
X2b vdd vss vbn1 vbp1 s2a s2b delay_cell ms=1 cside=2.3u
X2c vdd vss vbn1 vbp1 s2b s2c delay_cell ms=1 cside=2.3u
X2d vdd vss vbn1 vbp1 s2c s2d delay_cell ms=1 cside=2.3u
X3a vdd vss vbn2 vbp2 in s3a fine_cell ms=12 wi=1u
X3b vdd vss vbn2 vbp2 s3a s3b fine_cell ms=12 wi=1u
X3c vdd vss vbn2 vbp2 s3b s3c fine_cell ms=12 wi=1u
X3d vdd vss vbn2 vbp2 s3c s3d fine_cell ms=12 wi=1u

* the tap loads of the line: an idle mux leg and an open bank switch on each, behind a
* tap buffer in stage 2
XL1a vdd vss s1a idle1a dl_tapload
XL1b vdd vss s1b idle1b dl_tapload
XL1c vdd vss s1c idle1c dl_tapload
XL1d vdd vss s1d idle1d dl_tapload
XL2a vdd vss s2a idle2a dl_tapbuffer
XL2b vdd vss s2b idle2b dl_tapbuffer
XL2c vdd vss s2c idle2c dl_tapbuffer
XL2d vdd vss s2d idle2d dl_tapbuffer
XL3a vdd vss s3a idle3a dl_tapload
XL3b vdd vss s3b idle3b dl_tapload
XL3c vdd vss s3c idle3c dl_tapload
XL3d vdd vss s3d idle3d dl_tapload

.subckt dl_tapload VDD VSS A B
XMLEG A VSS mux VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN A VSS B VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBP A VDD B VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cmux mux VSS 10f
Cbank B VSS 5f
.ends dl_tapload

.subckt dl_tapbuffer VDD VSS A B
XMN buffered A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP buffered A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL VDD VSS buffered B dl_tapload
.ends dl_tapbuffer

.control
set num_threads=1
tran 100p 1060n 0 100p
let half = v(vdd)[0] / 2
* an element is timed from one tap to the next
meas tran d1r trig v(s1b) val=$&half td=600n rise=1 targ v(s1c) val=$&half td=600n rise=1
meas tran d1f trig v(s1b) val=$&half td=600n fall=1 targ v(s1c) val=$&half td=600n fall=1
meas tran d2r trig v(s2b) val=$&half td=600n rise=1 targ v(s2c) val=$&half td=600n rise=1
meas tran d2f trig v(s2b) val=$&half td=600n fall=1 targ v(s2c) val=$&half td=600n fall=1
meas tran d3r trig v(s3b) val=$&half td=600n rise=1 targ v(s3c) val=$&half td=600n rise=1
meas tran d3f trig v(s3b) val=$&half td=600n fall=1 targ v(s3c) val=$&half td=600n fall=1
let d1_rise_ns = d1r * 1e9
let d1_fall_ns = d1f * 1e9
let d2_rise_ps = d2r * 1e12
let d2_fall_ps = d2f * 1e12
let d3_rise_ps = d3r * 1e12
let d3_fall_ps = d3f * 1e12
let d1_ns = (d1r + d1f) / 2 * 1e9
let d2_ps = (d2r + d2f) / 2 * 1e12
let d3_ps = (d3r + d3f) / 2 * 1e12
let stage1_span_ns = 20 * d1_ns
let stage2_span = 24 * d2_ps * 1e-3 / d1_ns
let stage3_span = 32 * d3_ps / d2_ps
echo "d1_rise_ns = $&d1_rise_ns"
echo "d1_fall_ns = $&d1_fall_ns"
echo "d2_rise_ps = $&d2_rise_ps"
echo "d2_fall_ps = $&d2_fall_ps"
echo "d3_rise_ps = $&d3_rise_ps"
echo "d3_fall_ps = $&d3_fall_ps"
echo "d1_ns = $&d1_ns"
echo "d2_ps = $&d2_ps"
echo "d3_ps = $&d3_ps"
echo "stage1_span_ns = $&stage1_span_ns"
echo "stage2_span = $&stage2_span"
echo "stage3_span = $&stage3_span"
rusage totiter tranpoints traniter trantime
.endc
.end
