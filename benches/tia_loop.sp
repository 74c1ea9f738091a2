* tia_loop: TIA core loop gain, broken at the core output
.param vsup={vdd}

* supplies
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5

* controls, calibrating: enabled, not held
ven en_in 0 {vsup}
ren en_in en 1k
vhold hold_in 0 0
rhold hold_in hold 1k

* core; the loop is opened by a 1 kH choke from OUT to the R_F switch, which
* keeps the DC point, and the test signal enters there through 1 F
xcore vdd vss en hold xi out fb tia_core
lbreak out brk 1k
cinj brk inj 1
vinj inj 0 dc 0 ac 1

* R_F switch as in the tia, closed
xrfn brk vdd fb vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrfp brk vss fb vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
cwfb fb vss 5f

* XI side: crystal C0 to XO, which the driver's START switch holds at VSS through about 15 ohm.
* Pads and board wiring of 1 pF each on XI and on XO are estimates.
c0 xi xo 5p
cpadxi xi vss 1p
cboardxi xi vss 1p
cpadxo xo vss 1p
cboardxo xo vss 1p
rxo xo vss 15

* OUT side as in the tia: select switch, coupling capacitor and gain stage input
xscn out vdd cin vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xscp out vss cin vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsrn xi vss xrun vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrp xi vdd xrun vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsg xrun vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr xrun cin cap_cmim w=11.5u l=11.5u
xcc cin g cap_cmim w=36.5u l=36.5u
xgn go g gsn vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xgp go g vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xge1 gsn en gsm vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xge2 gsm en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrb go g vss rppd w=0.5e-6 l=320e-6 m=1
xcg go vss cap_cmim w=22.4u l=22.4u
cwco out vss 10f
cwci cin vss 5f
cwg g vss 5f

.options savecurrents=0
.control
set num_threads=1
op
let vm = v(xi)
let icore = -i(vdd)
ac dec 40 100k 2g
let t = -v(out)/v(brk)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac phugf find tph at=ugf
meas ac t10 find tmag at=10.006e6
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phugf
let t10_db = 20*log10(t10)
let vm_v = op1.vm
let icore_ma = op1.icore*1e3
print pm_deg ugf_mhz t10_db vm_v icore_ma
.endc
.end
