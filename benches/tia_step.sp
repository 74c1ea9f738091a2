* tia_step: step-excited crystal squared by the tia, from START
.include $ROOT/spice/tia.sp
.param vsup={vdd}
.param iref={10u*iref_tol}

* supplies
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5

* START at 100 ns, through a kit-like source impedance
vstart start_in 0 pulse(0 {vsup} 100n 200p 200p 10u 20u)
rstart start_in start 1k
* HOLD at 1.0 us: CLK_REF must stay low and the supply current must not move
vhold hold_in 0 pulse(0 {vsup} 1u 200p 200p 10u 20u)
rhold hold_in hold 1k
vrun run_in 0 0
rrun run_in run 1k

* bias mirror with the bench reference current pushed into IREF
vrefsup vrefsup 0 {vsup}
iref vrefsup iref_pin {iref}
xbias vdd vss start iref_pin vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

xtia vdd vss start hold run vbn0 vbp0 xi clk_ref tia
* CLK_REF load: the delay line input and a kit inverter, estimated
cclk clk_ref vss 20f

* crystal
lm xi m1 25.3m
cm m1 m2 10f
rm m2 m3 100
vim m3 xo 0
c0 xi xo 5p
* pads and board wiring, 1 pF each on XI and XO, are estimates
cpadxi xi vss 1p
cboardxi xi vss 1p
cpadxo xo vss 1p
cboardxo xo vss 1p

* driver stand-in: XO clamped to VDD through 2 kOhm in power-down, pulled to
* VSS through 100 ohm from START; XI clamped to VSS through 2 kOhm until START
vxo xo_drv 0 pulse({vsup} 0 100n 1n 1n 10u 20u)
rxo xo_drv xo 100
vclamp clamp 0 pulse({vsup} 0 100n 200p 200p 10u 20u)
sclamp xi vss clamp 0 swclamp
.model swclamp sw vt={vsup/2} vh=0.01 ron=2k roff=1e12

.options method=trap maxstep=250p klu
.tran 50p 1.2u

.control
set num_threads=1
save v(vdd_in) v(start) v(xtia.act) v(clk_ref) i(vim) v(xi) i(vdd) v(xtia.core_out) v(xtia.go) v(xtia.s1o) v(xtia.n4) v(hold)
run
rusage cputime

* hold release, CLK_REF edges 3 to 8 and the motional current's zero crossings
let vh = v(vdd_in)[0]/2
meas tran t_start when v(start)=$&vh rise=1
meas tran t_rel when v(xtia.act)=$&vh rise=1
meas tran tc3 when v(clk_ref)=$&vh rise=3
meas tran tc8 when v(clk_ref)=$&vh rise=8
meas tran tm3 when i(vim)=0 rise=3 from=$&t_rel
meas tran tm8 when i(vim)=0 rise=8 from=$&t_rel
meas tran im_pk max i(vim) from=$&t_rel to=$&tm3
meas tran vm avg v(xi) from=$&tm3 to=$&tm8
meas tran idd avg i(vdd) from=$&tm3 to=$&tm8
meas tran idd_hold avg i(vdd) from=1.1u to=1.2u
meas tran clk_hold max v(clk_ref) from=1.02u to=1.2u
let hold_ns = (t_rel-t_start)*1e9
let clk_period_ns = (tc8-tc3)/5*1e9
let period_error_ppm = ((tc8-tc3)/(tm8-tm3)-1)*1e6
let ringing_pull_ppm = (5/(tm8-tm3)*2*pi*sqrt(25.3m*10f)-1)*1e6
let im_pk_ua = im_pk*1e6
let vm_v = vm
let idd_ma = -idd*1e3
let hold_step_ua = (idd-idd_hold)*1e6
let clk_hold_v = clk_hold
print hold_ns clk_period_ns period_error_ppm ringing_pull_ppm im_pk_ua vm_v idd_ma hold_step_ua clk_hold_v
.endc
.end
