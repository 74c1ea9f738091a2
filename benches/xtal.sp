Bare crystal ringing with the integration options of every crystal bench

* motional branch with its terminals shorted through the probe, so C0 is shorted too.
* XO is the ground: a floating LC loop picked up about 8% of extra damping in ngspice
lm 0 m1 25.3m ic=200u
cm m1 m2 10f
rm m2 xi 100
c0 xi 0 5p
vprobe xi 0 0

.options method=trap

.control
set num_threads=1
* 200 ps rather than 250 ps, because trapezoidal integration pulls the resonance down
* by (omega h)^2/12, which is 20.6 ppm at 250 ps and 13 ppm at 200 ps
tran 200p 40u 0 200p uic
rusage totiter tranpoints traniter trantime

* frequency from zero crossings
let cycles = 380
let fser = 1/(2*pi*sqrt(25.3m*10f))
let tser = 1/fser
let qser = 2*pi*fser*25.3m/100
meas tran tfirst when i(vprobe)=0 rise=5
meas tran tlast when i(vprobe)=0 rise=385
let fring = cycles/(tlast-tfirst)
let xtal_freq_error_ppm = (fring/fser-1)*1e6

* Q from two one-cycle windows exactly cycles periods apart
let from1 = 1u
let to1 = 1u+tser
let from2 = 1u+cycles*tser
let to2 = 1u+(cycles+1)*tser
meas tran peak1 max i(vprobe) from=$&from1 to=$&to1
meas tran peak2 max i(vprobe) from=$&from2 to=$&to2
let qring = pi*cycles/ln(peak1/peak2)
let xtal_q_error_pct = (qring/qser-1)*100
print xtal_freq_error_ppm xtal_q_error_pct fring qring
.endc
.end
