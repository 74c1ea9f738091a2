Delay elements of the three stages, biased from the mirror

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
Xbias vdd vss en iref_pin vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* input edges through a kit inverter
Vin in_source 0 PULSE({vdd} 0 100n 200p 200p 200n 400n)
Rin in_source in_a 1k
Xinv in in_a vdd vss sg13g2_inv_1

* three elements of each stage, as placed in the line
X1a vdd vss vbn0 vbp0 in s1a delay_cell ms=1 cside=6.2u
X1b vdd vss vbn0 vbp0 s1a s1b delay_cell ms=1 cside=6.2u
X1c vdd vss vbn0 vbp0 s1b s1c delay_cell ms=1 cside=6.2u
X2a vdd vss vbn1 vbp1 in s2a delay_cell ms=6 rp=2.5 cside=4.3u
X2b vdd vss vbn1 vbp1 s2a s2b delay_cell ms=6 rp=2.5 cside=4.3u
X2c vdd vss vbn1 vbp1 s2b s2c delay_cell ms=6 rp=2.5 cside=4.3u
X3a vdd vss vbn2 vbp2 in s3a fine_cell ms=24 wi=1u
X3b vdd vss vbn2 vbp2 s3a s3b fine_cell ms=24 wi=1u
X3c vdd vss vbn2 vbp2 s3b s3c fine_cell ms=24 wi=1u

.control
set num_threads=1
tran 100p 560n 0 100p
meas tran d1r trig v(s1a) val=0.5 td=100n rise=1 targ v(s1b) val=0.5 td=100n rise=1
meas tran d1f trig v(s1a) val=0.5 td=100n fall=1 targ v(s1b) val=0.5 td=100n fall=1
meas tran d2r trig v(s2a) val=0.5 td=100n rise=1 targ v(s2b) val=0.5 td=100n rise=1
meas tran d2f trig v(s2a) val=0.5 td=100n fall=1 targ v(s2b) val=0.5 td=100n fall=1
meas tran d3r trig v(s3a) val=0.5 td=100n rise=1 targ v(s3b) val=0.5 td=100n rise=1
meas tran d3f trig v(s3a) val=0.5 td=100n fall=1 targ v(s3b) val=0.5 td=100n fall=1
let d1_ns = (d1r + d1f) / 2 * 1e9
let d2_ps = (d2r + d2f) / 2 * 1e12
let d3_ps = (d3r + d3f) / 2 * 1e12
let d1_rise_fall_pct = (d1r - d1f) / (d1r + d1f) * 200
let d2_rise_fall_pct = (d2r - d2f) / (d2r + d2f) * 200
let d3_rise_fall_pct = (d3r - d3f) / (d3r + d3f) * 200
let stage2_span_ratio = 24 * d2_ps * 1e-3 / d1_ns
let stage3_span_ratio = 28 * d3_ps / d2_ps
echo "d1_ns = $&d1_ns"
echo "d2_ps = $&d2_ps"
echo "d3_ps = $&d3_ps"
echo "d1_rise_fall_pct = $&d1_rise_fall_pct"
echo "d2_rise_fall_pct = $&d2_rise_fall_pct"
echo "d3_rise_fall_pct = $&d3_rise_fall_pct"
echo "stage2_span_ratio = $&stage2_span_ratio"
echo "stage3_span_ratio = $&stage3_span_ratio"
.endc
.end
