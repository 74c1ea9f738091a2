Injection driver alone: 100 cycles into the crystal from rest, edge resistance, power-down leakage

.param vsup={vdd}
.param lmot=25.3m cmot=10f rmot=100
.param fser={1/(6.283185307*sqrt(lmot*cmot))}
.param tser={1/fser}
.param tstart=10n

* supplies
vdd vsrc 0 {vsup}
rvdd vsrc vdd 0.5
rvss vss 0 0.5
vdrv vdrvs 0 {0.76*vdrv_tol}
rdrv vdrvs vdrv 5

* control levels through 1 kOhm with 200 ps edges
ven ens 0 pwl(0 0 {tstart} 0 {tstart+200p} {vsup})
ren ens en 1k
vclk clks 0 pulse(0 {vsup} {tstart} 200p 200p {tser/2-200p} {tser})
rclk clks clk 500
cclk clk 0 5f
vstep steps 0 0
rstep steps step 1k
vclamp clamps 0 0
rclamp clamps clamp 1k
xdrv vdd vss vdrv en clk step clamp vss xi xo injection_driver

* Pierce core idle with its loads switched in, as during injection
vbn vbn vss 0
vbp vbp vdd 0
vloads loadss 0 {vsup}
rloads loadss loads 1k
xcore vdd vss vss loads vss vbn vbp xi xo pierce_core

* crystal, pads and board wiring (1 pF each, estimates)
c0 xi xo 5p
lm xo m1 {lmot}
cm m1 m2 {cmot}
rm m2 m3 {rmot}
vim m3 xi 0
cpadi xi 0 1p
cbrdi xi 0 1p
cpado xo 0 1p
cbrdo xo 0 1p

* second driver in power-down, with its own supplies and crystal; PD alone holds the
* clamps, because the unpowered sequencer leaves CLAMP at 0 V
vddp vsrcp 0 {vsup}
rvddp vsrcp vddp 0.5
rvssp vssp 0 0.5
vdrvp vdrvsp 0 {0.76*vdrv_tol}
rdrvp vdrvsp vdrvp 5
vpdp pdsp 0 {vsup}
rpdp pdsp pdp 1k
xdrvp vddp vssp vdrvp vssp vssp vssp vssp pdp xip xop injection_driver
xcorep vddp vssp vssp vssp vssp vssp vddp xip xop pierce_core
c0p xip xop 5p
lmp xop m1p {lmot}
cmp m1p m2p {cmot}
rmp m2p xip {rmot}
cpadip xip 0 1p
cbrdip xip 0 1p
cpadop xop 0 1p
cbrdop xop 0 1p

.options method=trap
.save v(xi) v(xo) v(vdrv) v(xip) v(xop) v(vddp) i(vim) i(vddp) i(vdrvp)

.control
set num_threads=1
tran 200p 10.1u 0 200p

* Figures are computed here, because a param .meas evaluated a second time in batch
* mode reports failed. The driven period ends at 10.0159 us
meas tran im_end max i(vim) from=9.916u to=10.0159u
let im_end_ua = 1e6*im_end
echo "im_end_ua = $&im_end_ua"

* XI edge, 10 to 90 percent of VDRV after 5 us, as a resistance into 31 pF
meas tran vdrv_level find v(vdrv) at=5u
let vlow = 0.1*vdrv_level
let vhigh = 0.9*vdrv_level
meas tran tr1 when v(xi)=$&vlow rise=1 td=5u
meas tran tr2 when v(xi)=$&vhigh rise=1 td=$&tr1
meas tran tf1 when v(xi)=$&vhigh fall=1 td=5u
meas tran tf2 when v(xi)=$&vlow fall=1 td=$&tf1
let rdrv_rise_ohm = (tr2 - tr1)/(2.197*31e-12)
let rdrv_fall_ohm = (tf2 - tf1)/(2.197*31e-12)
echo "rdrv_rise_ohm = $&rdrv_rise_ohm"
echo "rdrv_fall_ohm = $&rdrv_fall_ohm"

* power-down: supply currents of the clamped copy, driver and idle core together
meas tran ipdd avg i(vddp) from=9u to=10u
meas tran ipdr avg i(vdrvp) from=9u to=10u
let ipd_vdd_ua = -1e6*ipdd
let ipd_vdrv_ua = -1e6*ipdr
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vdrv_ua = $&ipd_vdrv_ua"

* clamp levels in power-down
meas tran xi_pd avg v(xip) from=9u to=10u
meas tran xo_pd avg v(xop) from=9u to=10u
meas tran vdd_pd avg v(vddp) from=9u to=10u
let xi_pd_mv = 1e3*xi_pd
let xo_pd_drop_mv = 1e3*(vdd_pd - xo_pd)
echo "xi_pd_mv = $&xi_pd_mv"
echo "xo_pd_drop_mv = $&xo_pd_drop_mv"
rusage totiter tranpoints traniter trantime
.endc
.end
