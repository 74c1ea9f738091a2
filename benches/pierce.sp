Pierce core with the crystal: negative resistance at run bias, envelope growth, release from drive

.include $ROOT/spice/tia.sp
.param vsup={vdd}
.param lmot=25.3m cmot=10f rmot=100
.param fser={1/(6.283185307*sqrt(lmot*cmot))}
.param tser={1/fser}
.param zmot={sqrt(lmot/cmot)}
* steady state aimed at, in A; the runs start at fixed shares of it
.param imss=200u
* HOLD and the drivers fall at trel in the driven copy
.param trel=0.5u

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
xdut vdd vss en loads hold vbn3 vbp3 xi xo pierce_core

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
xr03 xi03 xo03 vdd03 vss03 rig
c003 xi03 xo03 5p
lm03 xo03 m103 {lmot}
cm03 m103 m203 {cmot}
rm03 m203 m303 {rmot}
vk03 m303 xi03 pwl(0 0 10n 0 11n {0.3*imss*zmot})
cdi03 xi03 vss03 0.1p
cdo03 xo03 vss03 0.1p
* small-signal probe, 1 A of AC between the pins; the motional branch is Rm at fser
iac xo03 xi03 dc 0 ac 1

xr06 xi06 xo06 vdd06 vss06 rig
c006 xi06 xo06 5p
lm06 xo06 m106 {lmot}
cm06 m106 m206 {cmot}
rm06 m206 m306 {rmot}
vk06 m306 xi06 pwl(0 0 10n 0 11n {0.6*imss*zmot})
cdi06 xi06 vss06 0.1p
cdo06 xo06 vss06 0.1p

xr10 xi10 xo10 vdd10 vss10 rig
c010 xi10 xo10 5p
lm10 xo10 m110 {lmot}
cm10 m110 m210 {cmot}
rm10 m210 m310 {rmot}
vk10 m310 xi10 pwl(0 0 10n 0 11n {1.0*imss*zmot})
cdi10 xi10 vss10 0.1p
cdo10 xo10 vss10 0.1p

xr15 xi15 xo15 vdd15 vss15 rig
c015 xi15 xo15 5p
lm15 xo15 m115 {lmot}
cm15 m115 m215 {cmot}
rm15 m215 m315 {rmot}
vk15 m315 xi15 pwl(0 0 10n 0 11n {1.5*imss*zmot})
cdi15 xi15 vss15 0.1p
cdo15 xo15 vss15 0.1p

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
.save v(xi03) v(xo03) i(vk03) i(vk06) i(vk10) i(vk15) i(vkd) v(xd.xdut.trip) v(vddd)

.control
set num_threads=1

* small-signal negative resistance at fser (10.0059855 MHz), with the motional branch,
* which is exactly Rm there, taken off in parallel. This runs from the control block
* because .meas ac found nothing once the deck also had a .tran
ac lin 3 10005984.5 10005986.5
let zpins = v(xi03)[1] - v(xo03)[1]
let zcore = 1/(1/zpins - 1/100)
let rneg_ratio = -real(zcore)/100
echo "rneg_ratio = $&rneg_ratio"

tran 200p 2.6u 0 200p

* Envelope growth over one-cycle windows at 1.2 and 2.5 us, R_neg = Rm + 2 Lm ln(growth)/time.
* The first window waits for the amplitude loop filter (0.5 us) to follow the set swing.
* Every figure is computed here, because a param .meas evaluated a second time in batch
* mode reports failed
meas tran p03a max i(vk03) from=1.2u to=1.29994u
meas tran p03b max i(vk03) from=2.5u to=2.59994u
meas tran p06a max i(vk06) from=1.2u to=1.29994u
meas tran p06b max i(vk06) from=2.5u to=2.59994u
meas tran p10a max i(vk10) from=1.2u to=1.29994u
meas tran p10b max i(vk10) from=2.5u to=2.59994u
meas tran p15a max i(vk15) from=1.2u to=1.29994u
meas tran p15b max i(vk15) from=2.5u to=2.59994u
let rneg_0p3 = 100 + 2*0.0253*ln(p03b/p03a)/1.3e-6
let rneg_0p6 = 100 + 2*0.0253*ln(p06b/p06a)/1.3e-6
let rneg_1p0 = 100 + 2*0.0253*ln(p10b/p10a)/1.3e-6
let rneg_1p5 = 100 + 2*0.0253*ln(p15b/p15a)/1.3e-6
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

* release from drive: the start bias must still be on, and the envelope growing
meas tran pda max i(vkd) from=0.7u to=0.79994u
meas tran pdb max i(vkd) from=2.3u to=2.39994u
meas tran trip_after max v(xd.xdut.trip) from=0.55u to=2.5u
meas tran vdd_level find v(vddd) at=0.4u
let im_release_ua = 1e6*pda
let rneg_release = 100 + 2*0.0253*ln(pdb/pda)/1.6e-6
let start_held = 0
if trip_after < vdd_level/2
  let start_held = 1
end
echo "im_release_ua = $&im_release_ua"
echo "rneg_release = $&rneg_release"
echo "start_held = $&start_held"
rusage time
.endc
.end
