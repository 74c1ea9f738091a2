Half fine element of the ring, switched against a fine element

.include $ROOT/spice/delay_line.sp

* supplies, 0.5 ohm in each rail
Vdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Vss vss_source 0 0
Rvss vss_source vss 0.5

* reference current from its own bench rail
Vref_rail ref_rail 0 {vdd}
Iref ref_rail iref_pin {10u*iref_tol}
Rref_shunt ref_rail iref_pin 10Meg
Xbias vdd vdd vss vdd iref_pin vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* input edges through a kit inverter
Vin in_source 0 PULSE({vdd} 0 50n 200p 200p 50n 100n)
Rin in_source in_a 1k
Xinv in in_a vdd vss sg13g2_inv_1

* half element off and on, and one fine element, each driving a ring-inverter load
Xoff vdd vss vbn2 vbp2 in out_off vss vdd dl_half
Xon vdd vss vbn2 vbp2 in out_on vdd vss dl_half
Xfine vdd vss vbn2 vbp2 in out_fine fine_cell ms=12 wi=1u
Xfine2 vdd vss vbn2 vbp2 out_fine out_fine2 fine_cell ms=12 wi=1u
Xl1 vdd vss out_off l1 dl_inv
Xl2 vdd vss out_on l2 dl_inv
Xl3 vdd vss out_fine2 l3 dl_inv

.control
set num_threads=1
tran 20p 260n 0 20p
meas tran t_off_r trig v(in) val=0.6 td=140n rise=1 targ v(out_off) val=0.6 td=140n rise=1
meas tran t_on_r trig v(in) val=0.6 td=140n rise=1 targ v(out_on) val=0.6 td=140n rise=1
meas tran t_off_f trig v(in) val=0.6 td=140n fall=1 targ v(out_off) val=0.6 td=140n fall=1
meas tran t_on_f trig v(in) val=0.6 td=140n fall=1 targ v(out_on) val=0.6 td=140n fall=1
meas tran t_fine_r trig v(out_fine) val=0.6 td=140n rise=1 targ v(out_fine2) val=0.6 td=140n rise=1
meas tran t_fine_f trig v(out_fine) val=0.6 td=140n fall=1 targ v(out_fine2) val=0.6 td=140n fall=1
let half_ps = ((t_on_r + t_on_f) - (t_off_r + t_off_f)) / 2 * 1e12
let fine_ps = (t_fine_r + t_fine_f) / 2 * 1e12
let half_ratio = half_ps / fine_ps
echo "half_ps = $&half_ps"
echo "fine_ps = $&fine_ps"
echo "half_ratio = $&half_ratio"
.endc
.end
