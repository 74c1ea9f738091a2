Pierce core with the crystal: negative resistance at run and start bias, loop time constants, release from drive

.include $ROOT/spice/tia.sp
.param vsup={vdd}
.param lmot=25.3m cmot=10f rmot=100
.param fser={1/(6.283185307*sqrt(lmot*cmot))}
.param tser={1/fser}
.param zmot={sqrt(lmot/cmot)}
* steady state aimed at, in A; the runs start at fixed shares of it
.param imss=200u
* HOLD and the drivers fall at trel in the driven copy
.param trel=0.3u

* One copy of the core with its own supplies, bias mirror and TIA, so that every run
* below shares one transient without disturbing the others
.subckt rig xi xo vdd vss holdv=0 release=1
vdd vsrc 0 {vsup}
rvdd vsrc vdd 0.5
rvss vss 0 0.5
iref vsrc iref {10u*iref_tol}
ven en 0 {vsup}
xbias vdd vdd vss en iref vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* sequencer levels through 1 kOhm with 200 ps edges
vhold holds 0 pwl(0 {holdv} {release} {holdv} {release+200p} 0)
rhold holds hold 1k
vloads loadss 0 {vsup}
rloads loadss loads 1k
* core supply current
vcore vdd vddc 0
xdut vddc vss en loads hold vbn3 vbp3 xi xo pierce_core

* TIA on XI as in the macro: held while the drivers run, then in RUN, where XI
* feeds its gain stage and loads the core with the idle TIA core's input
vrun runs 0 pwl(0 {vsup-holdv} {release} {vsup-holdv} {release+200p} {vsup})
rrun runs run 1k
xtia vdd vss en hold run vss vdd xi clk_ref tia
cclk clk_ref vss 20f

* pad and board wiring, 1 pF each on XI and XO (estimates)
cpadi xi 0 1p
cbrdi xi 0 1p
cpado xo 0 1p
cbrdo xo 0 1p
.ends rig

* Run copies from set motional currents. A voltage step in the motional loop leaves
* the branch ringing at zmot times less current, so that the operating point is solved
* first and the crystal set after. The idle injection driver is the 0.1 pF on each pin
* that an .ac run of the driver alone gave, to keep the run short
xr03 xir03 xor03 vddr03 vssr03 rig
c0r03 xir03 xor03 5p
lmr03 xor03 m1r03 {lmot}
cmr03 m1r03 m2r03 {cmot}
rmr03 m2r03 m3r03 {rmot}
vkr03 m3r03 xir03 pwl(0 0 10n 0 11n {0.3*imss*zmot})
cdir03 xir03 vssr03 0.1p
cdor03 xor03 vssr03 0.1p
* small-signal probes, 1 A of AC: between the pins, where the motional branch is Rm at fser,
* into ctl for the loop filter, and into XO for the XI bias point
iac xor03 xir03 dc 0 ac 1

xr06 xir06 xor06 vddr06 vssr06 rig
c0r06 xir06 xor06 5p
lmr06 xor06 m1r06 {lmot}
cmr06 m1r06 m2r06 {cmot}
rmr06 m2r06 m3r06 {rmot}
vkr06 m3r06 xir06 pwl(0 0 10n 0 11n {0.6*imss*zmot})
cdir06 xir06 vssr06 0.1p
cdor06 xor06 vssr06 0.1p
iacf vssr06 xr06.xdut.ctl dc 0 ac 1

xr10 xir10 xor10 vddr10 vssr10 rig
c0r10 xir10 xor10 5p
lmr10 xor10 m1r10 {lmot}
cmr10 m1r10 m2r10 {cmot}
rmr10 m2r10 m3r10 {rmot}
vkr10 m3r10 xir10 pwl(0 0 10n 0 11n {1.0*imss*zmot})
cdir10 xir10 vssr10 0.1p
cdor10 xor10 vssr10 0.1p
iacb vssr10 xor10 dc 0 ac 1

xr15 xir15 xor15 vddr15 vssr15 rig
c0r15 xir15 xor15 5p
lmr15 xor15 m1r15 {lmot}
cmr15 m1r15 m2r15 {cmot}
rmr15 m2r15 m3r15 {rmot}
vkr15 m3r15 xir15 pwl(0 0 10n 0 11n {1.5*imss*zmot})
cdir15 xir15 vssr15 0.1p
cdor15 xor15 vssr15 0.1p

* Start-bias copies. The source on det holds the start detector below its trip point, so
* the start group stays on at every swing, and its current is the detector's excess over
* its sink: the start bias is cut where that current crosses zero. The 1 kOhm is needed,
* because with the source straight on det the operating point failed at slow
xs03 xis03 xos03 vdds03 vsss03 rig
c0s03 xis03 xos03 5p
lms03 xos03 m1s03 {lmot}
cms03 m1s03 m2s03 {cmot}
rms03 m2s03 m3s03 {rmot}
vks03 m3s03 xis03 pwl(0 0 10n 0 11n {0.3*imss*zmot})
cdis03 xis03 vsss03 0.1p
cdos03 xos03 vsss03 0.1p
vts03 vtf03 vsss03 {0.4*vsup}
rts03 xs03.xdut.det vtf03 1k

xs06 xis06 xos06 vdds06 vsss06 rig
c0s06 xis06 xos06 5p
lms06 xos06 m1s06 {lmot}
cms06 m1s06 m2s06 {cmot}
rms06 m2s06 m3s06 {rmot}
vks06 m3s06 xis06 pwl(0 0 10n 0 11n {0.6*imss*zmot})
cdis06 xis06 vsss06 0.1p
cdos06 xos06 vsss06 0.1p
vts06 vtf06 vsss06 {0.4*vsup}
rts06 xs06.xdut.det vtf06 1k

xs10 xis10 xos10 vdds10 vsss10 rig
c0s10 xis10 xos10 5p
lms10 xos10 m1s10 {lmot}
cms10 m1s10 m2s10 {cmot}
rms10 m2s10 m3s10 {rmot}
vks10 m3s10 xis10 pwl(0 0 10n 0 11n {1.0*imss*zmot})
cdis10 xis10 vsss10 0.1p
cdos10 xos10 vsss10 0.1p
vts10 vtf10 vsss10 {0.4*vsup}
rts10 xs10.xdut.det vtf10 1k

xs15 xis15 xos15 vdds15 vsss15 rig
c0s15 xis15 xos15 5p
lms15 xos15 m1s15 {lmot}
cms15 m1s15 m2s15 {cmot}
rms15 m2s15 m3s15 {rmot}
vks15 m3s15 xis15 pwl(0 0 10n 0 11n {1.5*imss*zmot})
cdis15 xis15 vsss15 0.1p
cdos15 xos15 vsss15 0.1p
vts15 vtf15 vsss15 {0.4*vsup}
rts15 xs15.xdut.det vtf15 1k

* Driven copy: HOLD and the drivers high until trel, crystal set to 0.47 of the steady
* state. The clock puts XI high for the first half cycle after the kick, in phase with
* the current that the kick sets up
xd xid xod vddd vssd rig holdv={vsup} release={trel}
c0d xid xod 5p
lmd xod m1d {lmot}
cmd m1d m2d {cmot}
rmd m2d m3d {rmot}
vkd m3d xid pwl(0 0 10n 0 11n {0.47*imss*zmot})
vdrv vdrvs 0 {0.76*vdrv_tol}
rdrv vdrvs vdrv 5
vdren drens 0 pwl(0 {vsup} {trel} {vsup} {trel+200p} 0)
rdren drens dren 1k
vclk clks 0 pulse(0 {vsup} {10.5n+tser/2} 200p 200p {tser/2-200p} {tser})
rclk clks clk 500
cclk clk 0 5f
vstep steps 0 0
rstep steps step 1k
vclamp clamps 0 0
rclamp clamps clamp 1k
xdrv vddd vssd vdrv dren clk step clamp vssd xid xod injection_driver

* run bias: the start detector begins tripped (det high)
.nodeset v(xr03.xdut.det)={vsup} v(xr06.xdut.det)={vsup} v(xr10.xdut.det)={vsup} v(xr15.xdut.det)={vsup}

.options method=trap
.save v(xir03) v(xor03) v(xr06.xdut.ctlf) v(xir10)
.save i(vkr03) i(vkr06) i(vkr10) i(vkr15) i(vks03) i(vks06) i(vks10) i(vks15)
.save i(v.xr03.vcore) i(v.xr06.vcore) i(v.xr10.vcore) i(v.xr15.vcore)
.save i(v.xs03.vcore) i(v.xs06.vcore) i(v.xs10.vcore) i(v.xs15.vcore)
.save i(vts03) i(vts06) i(vts10) i(vts15) i(vkd) v(xd.xdut.trip) v(vddd)

.control
set num_threads=1

* small-signal negative resistance at fser (10.0059855 MHz), with the motional branch,
* which is exactly Rm there, taken off in parallel. This runs from the control block
* because .meas ac found nothing once the deck also had a .tran
ac lin 3 10005984.5 10005986.5
let zpins = v(xir03)[1] - v(xor03)[1]
let zcore = 1/(1/zpins - 1/100)
let rneg_ratio = -real(zcore)/100
echo "rneg_ratio = $&rneg_ratio"

* Loop time constants as the low-frequency group delay, phase over angular frequency at
* 1 kHz against 1 Hz: from the detector current into ctl to the core's gates (ctlf), and
* from a change of the core current into XO to the XI bias point
ac dec 1 1 1k
let last = length(frequency) - 1
let hf = v(xr06.xdut.ctlf)[last]/v(xr06.xdut.ctlf)[0]
let hb = v(xir10)[last]/v(xir10)[0]
let wlast = 2*pi*real(frequency[last])
let tau_filter_us = -1e6*atan(imag(hf)/real(hf))/wlast
let tau_bias_us = -1e6*atan(imag(hb)/real(hb))/wlast
echo "tau_filter_us = $&tau_filter_us"
echo "tau_bias_us = $&tau_bias_us"

* 150 ps step, because at 200 ps the fast corner stopped on a time step too small
* (failure notes, Pierce core and model)
tran 150p 1.8u 0 150p

* Envelope growth over one-cycle windows at 1.2 and 1.7 us, R_neg = Rm + 2 Lm ln(growth)/time.
* The kick near the target switches the core off for about 1.5 us, and the loop is still
* recovering in the windows, so rneg_1p0 and im_ss_ua read low; pierce_settle gives the settled
* amplitude. Every figure is computed here, because a param .meas evaluated a second time in
* batch mode reports failed
let ta = 1.2e-6
let tb = 1.7e-6
let tae = ta + 99.94e-9
let tbe = tb + 99.94e-9
let span = tb - ta
meas tran p03a max i(vkr03) from=$&ta to=$&tae
meas tran p03b max i(vkr03) from=$&tb to=$&tbe
meas tran p06a max i(vkr06) from=$&ta to=$&tae
meas tran p06b max i(vkr06) from=$&tb to=$&tbe
meas tran p10a max i(vkr10) from=$&ta to=$&tae
meas tran p10b max i(vkr10) from=$&tb to=$&tbe
meas tran p15a max i(vkr15) from=$&ta to=$&tae
meas tran p15b max i(vkr15) from=$&tb to=$&tbe
let rneg_0p3 = 100 + 2*0.0253*ln(p03b/p03a)/span
let rneg_0p6 = 100 + 2*0.0253*ln(p06b/p06a)/span
let rneg_1p0 = 100 + 2*0.0253*ln(p10b/p10a)/span
let rneg_1p5 = 100 + 2*0.0253*ln(p15b/p15a)/span
let im_0p3_ua = 1e6*sqrt(p03a*p03b)
let im_0p6_ua = 1e6*sqrt(p06a*p06b)
let im_1p0_ua = 1e6*sqrt(p10a*p10b)
let im_1p5_ua = 1e6*sqrt(p15a*p15b)
echo "rneg_0p3 = $&rneg_0p3"
echo "rneg_0p6 = $&rneg_0p6"
echo "rneg_1p0 = $&rneg_1p0"
echo "rneg_1p5 = $&rneg_1p5"
echo "im_0p3_ua = $&im_0p3_ua"
echo "im_0p6_ua = $&im_0p6_ua"
echo "im_1p0_ua = $&im_1p0_ua"
echo "im_1p5_ua = $&im_1p5_ua"

* amplitude where R_neg falls through Rm, linear between the bracketing runs
let lo = im_1p0_ua
let hi = im_1p5_ua
let rlo = rneg_1p0
let rhi = rneg_1p5
if rneg_1p0 < 100
  let lo = im_0p6_ua
  let hi = im_1p0_ua
  let rlo = rneg_0p6
  let rhi = rneg_1p0
end
if rneg_0p6 < 100
  let lo = im_0p3_ua
  let hi = im_0p6_ua
  let rlo = rneg_0p3
  let rhi = rneg_0p6
end
let im_ss_ua = lo + (hi - lo)*(rlo - 100)/(rlo - rhi)
echo "im_ss_ua = $&im_ss_ua"

* start bias, same windows
meas tran q03a max i(vks03) from=$&ta to=$&tae
meas tran q03b max i(vks03) from=$&tb to=$&tbe
meas tran q06a max i(vks06) from=$&ta to=$&tae
meas tran q06b max i(vks06) from=$&tb to=$&tbe
meas tran q10a max i(vks10) from=$&ta to=$&tae
meas tran q10b max i(vks10) from=$&tb to=$&tbe
meas tran q15a max i(vks15) from=$&ta to=$&tae
meas tran q15b max i(vks15) from=$&tb to=$&tbe
let rneg_start_0p3 = 100 + 2*0.0253*ln(q03b/q03a)/span
let rneg_start_0p6 = 100 + 2*0.0253*ln(q06b/q06a)/span
let rneg_start_1p0 = 100 + 2*0.0253*ln(q10b/q10a)/span
let rneg_start_1p5 = 100 + 2*0.0253*ln(q15b/q15a)/span
let ims_0p3_ua = 1e6*sqrt(q03a*q03b)
let ims_0p6_ua = 1e6*sqrt(q06a*q06b)
let ims_1p0_ua = 1e6*sqrt(q10a*q10b)
let ims_1p5_ua = 1e6*sqrt(q15a*q15b)
echo "rneg_start_0p3 = $&rneg_start_0p3"
echo "rneg_start_0p6 = $&rneg_start_0p6"
echo "rneg_start_1p0 = $&rneg_start_1p0"
echo "rneg_start_1p5 = $&rneg_start_1p5"

* Start detector's excess current over its sink, and the core's supply current, both
* averaged over whole cycles between the windows
let tc = ta + 5*99.94e-9
meas tran d03 avg i(vts03) from=$&ta to=$&tc
meas tran d06 avg i(vts06) from=$&ta to=$&tc
meas tran d10 avg i(vts10) from=$&ta to=$&tc
meas tran d15 avg i(vts15) from=$&ta to=$&tc
meas tran ir03 avg i(v.xr03.vcore) from=$&ta to=$&tc
meas tran ir06 avg i(v.xr06.vcore) from=$&ta to=$&tc
meas tran ir10 avg i(v.xr10.vcore) from=$&ta to=$&tc
meas tran ir15 avg i(v.xr15.vcore) from=$&ta to=$&tc
meas tran is03 avg i(v.xs03.vcore) from=$&ta to=$&tc
meas tran is06 avg i(v.xs06.vcore) from=$&ta to=$&tc
meas tran is10 avg i(v.xs10.vcore) from=$&ta to=$&tc
meas tran is15 avg i(v.xs15.vcore) from=$&ta to=$&tc

* trip point, quadratic through three start runs around the sign change of the excess
let x1 = ims_0p6_ua
let x2 = ims_1p0_ua
let x3 = ims_1p5_ua
let y1 = d06
let y2 = d10
let y3 = d15
let xa = x1
let xb = x2
if d10 < 0
  let xa = x2
  let xb = x3
end
if d06 > 0
  let x1 = ims_0p3_ua
  let x2 = ims_0p6_ua
  let x3 = ims_1p0_ua
  let y1 = d03
  let y2 = d06
  let y3 = d10
  let xa = x1
  let xb = x2
end
let c2 = ((y3 - y1)/(x3 - x1) - (y2 - y1)/(x2 - x1))/(x3 - x2)
let c1 = (y2 - y1)/(x2 - x1) - c2*(x1 + x2)
let c0 = y1 - c1*x1 - c2*x1*x1
let root = sqrt(c1*c1 - 4*c2*c0)
let xt = (-c1 + root)/(2*c2)
if (xt < xa) | (xt > xb)
  let xt = (-c1 - root)/(2*c2)
end
let trip_frac = xt/im_ss_ua
echo "trip_frac = $&trip_frac"

* supply currents at the steady amplitude, linear between the bracketing runs
let wa = (im_1p0_ua - im_ss_ua)/(im_1p0_ua - im_0p6_ua)
let i_run_ua = 1e6*(wa*ir06 + (1 - wa)*ir10)
if im_ss_ua > im_1p0_ua
  let wa = (im_1p5_ua - im_ss_ua)/(im_1p5_ua - im_1p0_ua)
  let i_run_ua = 1e6*(wa*ir10 + (1 - wa)*ir15)
end
let wa = (ims_1p0_ua - im_ss_ua)/(ims_1p0_ua - ims_0p6_ua)
let i_start_ua = 1e6*(wa*is06 + (1 - wa)*is10)
if im_ss_ua > ims_1p0_ua
  let wa = (ims_1p5_ua - im_ss_ua)/(ims_1p5_ua - ims_1p0_ua)
  let i_start_ua = 1e6*(wa*is10 + (1 - wa)*is15)
end
echo "i_run_ua = $&i_run_ua"
echo "i_start_ua = $&i_start_ua"

* release from drive: the start bias must still be on, and the envelope growing
meas tran pda max i(vkd) from=0.5u to=0.59994u
meas tran pdb max i(vkd) from=1.7u to=1.79994u
meas tran trip_after max v(xd.xdut.trip) from=0.35u to=1.8u
meas tran vdd_level find v(vddd) at=0.2u
let im_release_ua = 1e6*pda
let rneg_release = 100 + 2*0.0253*ln(pdb/pda)/1.2e-6
let start_held = 0
if trip_after < vdd_level/2
  let start_held = 1
end
echo "im_release_ua = $&im_release_ua"
echo "rneg_release = $&rneg_release"
echo "start_held = $&start_held"
rusage totiter tranpoints traniter trantime time
.endc
.end
