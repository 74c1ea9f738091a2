Bare crystal ringing with the integration options of every crystal bench

.param lmot=25.3m cmot=10f rmot=100
.param fser={1/(6.283185307*sqrt(lmot*cmot))}
.param qser={6.283185307*fser*lmot/rmot}
.param tser={1/fser}
.param cycles=380

* motional branch with its terminals shorted through the probe, so C0 is shorted too.
* XO is the ground: a floating LC loop picked up about 8% of extra damping in ngspice
lm 0 m1 {lmot} ic=200u
cm m1 m2 {cmot}
rm m2 xi {rmot}
c0 xi 0 5p
vprobe xi 0 0

.options method=trap
* 200 ps rather than 250 ps, because trapezoidal integration pulls the resonance down
* by (omega h)^2/12, which is 20.6 ppm at 250 ps and 13 ppm at 200 ps
.tran 200p 40u 0 200p uic

* frequency from zero crossings
.meas tran tfirst when i(vprobe)=0 rise=5
.meas tran tlast when i(vprobe)=0 rise=385
.meas tran fring param='cycles/(tlast-tfirst)'
.meas tran xtal_freq_error_ppm param='(fring/fser-1)*1e6'

* Q from two one-cycle windows exactly cycles periods apart
.meas tran peak1 max i(vprobe) from={1u} to={1u+tser}
.meas tran peak2 max i(vprobe) from={1u+cycles*tser} to={1u+(cycles+1)*tser}
.meas tran qring param='3.141592654*cycles/ln(peak1/peak2)'
.meas tran xtal_q_error_pct param='(qring/qser-1)*100'

.control
set num_threads=1
.endc
.end
