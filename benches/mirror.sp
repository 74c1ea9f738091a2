* mirror: starving currents of the bias mirror, their supply sensitivity and the start from EN
.include $ROOT/spice/power_control.sp
.param vsup={vdd}

* supplies; the reference has its own rail and is never stepped
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5
vref ref_rail 0 {vsup}
iref ref_rail iref {10u*iref_tol}

* the line's rail through its header, PD low
vpd pd_in 0 0
rpd pd_in pd 1k
xpower vdd vss vdd pd pd_seq vddl vdd_tia vdd_seq power_control

* EN rises at 20 ns from a cold mirror
ven en_in 0 dc {vsup} pwl(0 0 20n 0 20.2n {vsup})
ren en_in en 1k
xdut vdd vddl vss en iref vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* One unit starving device of each type on every pair. The drains sit at half
* their rail, where a cell's starving device is while its ramp crosses the trip
* point, so a supply step also moves them by half the step. The fixed copies hold
* each drain still against its source and so show the mirror's own share
.subckt cell_load rail vss vbn vbp
en dn vss rail vss 0.5
vn dn nd 0
xmn nd vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ep dp vss rail vss 0.5
vp pd dp 0
xmp pd vbp rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cell_load
.subckt fixed_load rail vss vbn vbp
vn nd vss {vsup/2}
xmn nd vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vp rail pd {vsup/2}
xmp pd vbp rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends fixed_load
xl0 vddl vss vbn0 vbp0 cell_load
xl1 vddl vss vbn1 vbp1 cell_load
xl2 vddl vss vbn2 vbp2 cell_load
xl3 vdd vss vbn3 vbp3 cell_load
xf0 vddl vss vbn0 vbp0 fixed_load
xf1 vddl vss vbn1 vbp1 fixed_load
xf2 vddl vss vbn2 vbp2 fixed_load
xf3 vdd vss vbn3 vbp3 fixed_load

.csparam vsup={vsup}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1

* start from EN rising, settling to 1% of the final current
tran 100p 1u 0 1n
foreach k 0 1 2 3
  foreach dev n p
    let wave = abs(i(v.xl{$k}.v{$dev}))
    let final = wave[length(wave)-1]
    let limit = 0.99*final
    meas tran tset when wave=$&limit rise=last
    let tstart_ns = (tset - 20.2e-9)*1e9
    echo "start_ib{$dev}{$k}_ns = $&tstart_ns"
  end
end
rusage totiter tranpoints traniter trantime

* supply 50 mV below and above nominal, EN high, then the nominal point
let vlow = vsup - 0.05
let vhigh = vsup + 0.05
* The sweep starts at the high end and steps down, because a cold start at the low
* end does not converge at the slow corner with these tolerances
dc vdd $&vhigh $&vlow -0.01
let last = length(v(vdd)) - 1
foreach k 0 1 2 3
  foreach dev n p
    let cur = abs(i(v.xl{$k}.v{$dev}))
    let ppm = 2e6*(cur[0] - cur[last])/(cur[0] + cur[last])
    echo "dib{$dev}{$k}_ppm_per_100mv = $&ppm"
    let cur = abs(i(v.xf{$k}.v{$dev}))
    let ppm = 2e6*(cur[0] - cur[last])/(cur[0] + cur[last])
    echo "dib{$dev}{$k}_mirror_ppm_per_100mv = $&ppm"
  end
end
rusage totiter

op
let iload = 0
foreach k 0 1 2 3
  foreach dev n p
    let cur = abs(i(v.xl{$k}.v{$dev}))*1e6
    echo "ib{$dev}{$k}_ua = $&cur"
  end
  let iload = iload + abs(i(v.xl{$k}.vp))
end

* the mirror's own draw from VDD and the line's rail; the fixed loads return their
* current to their own rail, the others' P currents are taken out
let imirror_ua = (abs(i(vdd)) - iload)*1e6
echo "imirror_ua = $&imirror_ua"
rusage totiter time
.endc
.end
