* tia_noise: TIA edge jitter from .noise, calibrating, with crystal and pads
.include $ROOT/spice/tia.sp
.param vsup={vdd}

* supplies
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5
vdrv vdrv_in 0 {0.76*vdrv_tol}
rvdrv vdrv_in vdrv 0.5

* controls, calibrating: enabled, not held, not in RUN
ven en_in 0 {vsup}
ren en_in en 1k
vhold hold_in 0 0
rhold hold_in hold 1k
vrun run_in 0 0
rrun run_in run 1k

* the hold timer needs no bias, so VBN and VBP are tied off
xtia vdd vss en hold run vss vdd xi clk_ref tia
cclk clk_ref vss 20f

* Crystal. The ringing crystal acts as a current source, so the test current
* is placed in series with the motional branch; Rm's own noise is left out,
* because it falls in a band of about 600 Hz around series resonance.
lm xi m1 25.3m
cm m1 m2 10f
rm m2 m3 100
isig m3 xo dc 0 ac 1
rsigdc m3 xo 1e12
c0 xi xo 5p
* pads and board wiring, 1 pF each on XI and XO, are estimates
cpadxi xi vss 1p
cboardxi xi vss 1p
cpadxo xo vss 1p
cboardxo xo vss 1p
* Neighbours on XI and XO as the TIA calibrates. The driver holds XO at VSS through
* its START switch (STEP high, EN, CLAMP and CLK low) and the Pierce core is idle on
* the mirror's bias.
vstep step_in 0 {vsup}
rstep step_in step 1k
xdriver vdd vss vdrv vss vss step vss vss xi xo injection_driver
vref ref_rail 0 {vsup}
iref ref_rail iref {10u*iref_tol}
xbias vdd vdd vss en iref vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror
xpierce vdd vss vss vss vss vbn3 vbp3 xi xo pierce_core

* rsil noise check: the eight R_F segments alone, against the thermal noise
* of an ideal 10 kOhm resistor at the same temperature
irsil 0 rt dc 1u ac 0
xrt1 rt rt1 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt2 rt1 rt2 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt3 rt2 rt3 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt4 rt3 rt4 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt5 rt4 rt5 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt6 rt5 rt6 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt7 rt6 rt7 vss rsil w=0.5e-6 l=184.5e-6 m=1
xrt8 rt7 vss vss rsil w=0.5e-6 l=184.5e-6 m=1
iref10k 0 r10k dc 0 ac 0
r10k r10k vss 10k

* Start the squarer latch in its calibrating state. The dummy's nodes sit
* between off devices, and without a guess the operating point fails at the
* slow corner.
.nodeset v(xtia.s2o)=0 v(xtia.dummy)={vsup} v(xtia.dsn)=0 v(xtia.dsm)=0

.control
set num_threads=1
op
let vdd_v = v(vdd_in)
let vm_v = v(xi)
let act_v = v(xtia.act)
let rf_ohm = (v(rt)-v(vss))/1u
let idd_ma = -i(vdd)*1e3

* transimpedance to the squarer input, and the load the motional branch sees
ac lin 1 10.006meg 10.006meg

* Squarer-input noise, integrated from 10 kHz to 2 GHz, where the path has
* fallen by more than 60 dB on both sides. This is an estimate from .noise on
* the calibrating operating point, because ngspice has no periodic noise
* analysis; the squarer's own noise after its input is left out.
noise v(xtia.lp2) isig dec 40 10k 2g

* rsil thermal noise against an ideal resistor, at 1 MHz
noise v(rt) irsil lin 2 1meg 1.001meg
noise v(r10k) iref10k lin 2 1meg 1.001meg

* I_ring = (VDD + V_M) sqrt(Cm/Lm); jitter = vn / (2 pi f0 |Zt| I_ring)
let f0 = 10.006e6
let zt = mag(ac1.v(xtia.lp2))
let xload = imag(ac1.v(xo)-ac1.v(xi))
let rload_ohm = real(ac1.v(xo)-ac1.v(xi))
let vn_rms = noise2.onoise_total
let iring = (op1.vdd_v + op1.vm_v)*sqrt(10f/25.3m)
let iring_ua = iring*1e6
let in_rms_na = vn_rms/zt*1e9
let jitter_ps = vn_rms/(2*pi*f0*zt*iring)*1e12
let ringing_pull_ppm = -xload/(2*2*pi*f0*25.3m)*1e6
let zt_kohm = zt/1e3
let vm_v = op1.vm_v
let act_v = op1.act_v
let idd_ma = op1.idd_ma
let rsil_noise_ratio = noise3.onoise_spectrum[0]^2/(noise5.onoise_spectrum[0]^2/10k*op1.rf_ohm)
print jitter_ps ringing_pull_ppm vm_v
print iring_ua in_rms_na zt_kohm rload_ohm act_v idd_ma rsil_noise_ratio
rusage totiter tranpoints traniter trantime cputime
.endc
.end
