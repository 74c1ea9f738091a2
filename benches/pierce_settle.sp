Pierce core with the crystal: envelope settling from below and above the regulated amplitude

.include $ROOT/spice/tia.sp
.param vsup={vdd}
.param lmot=25.3m cmot=10f rmot=100
.param fser={1/(6.283185307*sqrt(lmot*cmot))}
.param zmot={sqrt(lmot/cmot)}
.param imss=200u

* One start a run, as a share of imss; the configuration runs 0.5 and 1.2 side by side.
* From below, the envelope climbs at start bias and then settles at run bias, so it needs longer
.param start=0.5
.param tstop={start < 1 ? 250u : 170u}
.csparam tstop={tstop}
.csparam fser={fser}
.csparam vsup={vsup}

* core in RUN with its neighbours, as in the pierce bench
vdd vsrc 0 {vsup}
rvdd vsrc vdd 0.5
rvss vss 0 0.5
iref vsrc iref {10u*iref_tol}
ven en 0 {vsup}
xbias vdd vdd vss en iref vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror
vhold hold 0 0
vloads loads 0 {vsup}
xdut vdd vss en loads hold vbn3 vbp3 xi xo pierce_core
vrun run 0 {vsup}
xtia vdd vss en hold run vss vdd xi clk_ref tia
cclk clk_ref vss 20f
cpadi xi 0 1p
cbrdi xi 0 1p
cpado xo 0 1p
cbrdo xo 0 1p
cdi xi vss 0.1p
cdo xo vss 0.1p

* Crystal, set to its starting current after the operating point (see the pierce bench).
* The start detector latch is held low for the operating point (a nodeset lost to the latch),
* so the core starts at start bias as it does after HOLD, and the run shows the cut as well
c0 xi xo 5p
lm xo m1 {lmot}
cm m1 m2 {cmot}
rm m2 m3 {rmot}
vk m3 xi pwl(0 0 10n 0 11n {start*imss*zmot})

.ic v(xdut.det)=0
.options method=trap
.save i(vk) v(xi) v(xo) v(xdut.ctlf) v(xdut.trip)

.control
set num_threads=1
tran 200p $&tstop 0 200p
rusage totiter tranpoints traniter trantime time

* Envelope from the current and its derivative, sampled every 1 us on a uniform grid.
* The quadrature form reads the peak at any instant, so one sample needs no window
linearize i(vk) v(xdut.trip)
let im = i(vk)
let trip = v(xdut.trip)
let iq = deriv(im)/(2*pi*fser)
let env = sqrt(im*im + iq*iq)
let step = 5000
let count = floor(length(env)/step)
let ts = vector(count)*1e-6
let es = vector(count)
let t_trip_us = -1
let im_trip_ua = 0
let k = 0
while k < count
  let es[k] = env[k*step]
  if (t_trip_us < 0) & (trip[k*step] > vsup/2)
    let t_trip_us = ts[k]*1e6
    let im_trip_ua = 1e6*es[k]
  end
  let k = k + 1
end

* settled value and time constant from three 10 us means spaced over the second half
let n3 = count - 6
let n2 = n3 - floor(count/4)
let n1 = n2 - floor(count/4)
let a1 = mean(es[n1-5,n1+5])
let a2 = mean(es[n2-5,n2+5])
let a3 = mean(es[n3-5,n3+5])
let im_fit_ua = 1e6*(a1*a3 - a2*a2)/(a1 + a3 - 2*a2)
let tau_fit_us = (ts[n2] - ts[n1])*1e6/ln((a2 - a1)/(a3 - a2))
let im_end_ua = 1e6*mean(es[count-6,count-1])
let im_first_ua = 1e6*es[2]

* time after which the envelope stays within 10% and 2% of the settled value
let t10_us = 0
let t2_us = 0
let k = 2
while k < count
  let dev = abs(1e6*es[k]/im_fit_ua - 1)
  if dev > 0.1
    let t10_us = ts[k]*1e6
  end
  if dev > 0.02
    let t2_us = ts[k]*1e6
  end
  let k = k + 1
end

* how far the envelope passes the settled value, in the direction it came from
let emax = 1e6*maximum(es[2,count-1])
let emin = 1e6*minimum(es[2,count-1])
let overshoot_pct = 100*(emax - im_fit_ua)/im_fit_ua
if im_first_ua > im_fit_ua
  let overshoot_pct = 100*(im_fit_ua - emin)/im_fit_ua
end

echo "im_first_ua = $&im_first_ua"
echo "im_end_ua = $&im_end_ua"
echo "im_fit_ua = $&im_fit_ua"
echo "tau_fit_us = $&tau_fit_us"
echo "t10_us = $&t10_us"
echo "t2_us = $&t2_us"
echo "overshoot_pct = $&overshoot_pct"
echo "t_trip_us = $&t_trip_us"
echo "im_trip_ua = $&im_trip_ua"
wrdata envelope.txt ts es
.endc
.end
