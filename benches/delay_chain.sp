* delay elements of the three stages, from the bias mirror
.param vsup={vdd}
.param iref={10u*iref_tol}
rvdd vdd_in vdd 0.5
vdd vdd_in 0 {vsup}
rvss vss 0 0.5
iref vrefsup iref_pin {iref}
vrefsup vrefsup 0 {vsup}
ven en 0 {vsup}
xbias vdd vss en iref_pin vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* input edges through a kit-like inverter
vin ina 0 pulse(0 {vsup} 20n 100p 100p 200n 400n)
xinv in ina vdd vss sg13g2_inv_1

* starving current probes
vpn pn 0 0.3
xmpn pn vbn0 vss vss sg13_lv_nmos w=2u l=1u
vpp pp 0 0.9
xmpp pp vbp0 vdd vdd sg13_lv_pmos w=4u l=1u
* stage 1 cells
x1a vdd vss vbn0 vbp0 in s1a delay_cell ms=1 cside=6.2u
x1b vdd vss vbn0 vbp0 s1a s1b delay_cell ms=1 cside=6.2u
x1c vdd vss vbn0 vbp0 s1b s1c delay_cell ms=1 cside=6.2u
* stage 2 cells
x2a vdd vss vbn1 vbp1 in s2a delay_cell ms=6 cside=3.8u
x2b vdd vss vbn1 vbp1 s2a s2b delay_cell ms=6 cside=3.8u
x2c vdd vss vbn1 vbp1 s2b s2c delay_cell ms=6 cside=3.8u
* stage 3 cells
x3a vdd vss vbn2 vbp2 in s3a fine_cell ms=24 wi=1u
x3b vdd vss vbn2 vbp2 s3a s3b fine_cell ms=24 wi=1u
x3c vdd vss vbn2 vbp2 s3b s3c fine_cell ms=24 wi=1u

.options method=trap
.tran 50p 500n
.meas tran d1r trig v(s1a) val={vsup/2} rise=1 targ v(s1b) val={vsup/2} rise=1
.meas tran d1f trig v(s1a) val={vsup/2} fall=1 targ v(s1b) val={vsup/2} fall=1
.meas tran d2r trig v(s2a) val={vsup/2} rise=1 targ v(s2b) val={vsup/2} rise=1
.meas tran d2f trig v(s2a) val={vsup/2} fall=1 targ v(s2b) val={vsup/2} fall=1
.meas tran d3r trig v(s3a) val={vsup/2} rise=1 targ v(s3b) val={vsup/2} rise=1
.meas tran d3f trig v(s3a) val={vsup/2} fall=1 targ v(s3b) val={vsup/2} fall=1
.meas tran vbn0_v find v(vbn0) at=10n
.meas tran vbp0_v find v(vbp0) at=10n
.meas tran in_ua find i(vpn) at=10n
.meas tran ip_ua find i(vpp) at=10n
.meas tran ivdd avg i(vdd) from=300n to=390n
.control
set num_threads=1
run
.endc
.end
