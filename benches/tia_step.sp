* tia_step: step-excited crystal squared by the tia, from START
.include $ROOT/spice/tia.sp
.param vsup={vdd}

* supplies
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5
vdrv vdrv_in 0 {0.76*vdrv_tol}
rvdrv vdrv_in vdrv 0.5
* reference current; it stops while PD is high, as the system's bias block
* powers down with the macro
giref vdd_in iref vdd_in pd_in {10u*iref_tol/vsup}

* Sequencer outputs as in the macro while the TIA calibrates, through a kit-like
* source impedance. PD falls at 10 ns; START raises the TIA, bias and STEP enables
* and drops CLAMP at 100 ns. DRV_EN stays low. The driver's CLK is held low: in the
* macro CLK_INJ toggles a few times while the TIA calibrates, but with DRV_EN low
* the driver's output gates ignore it.
vpd pd_in 0 pwl(0 {vsup} 10n {vsup} 10.2n 0)
rpd pd_in pd 1k
vstart start_in 0 pulse(0 {vsup} 100n 200p 200p 10u 20u)
rstart start_in start 1k
rbias start_in bias_en 1k
rstep start_in step 1k
vclamp clamp_in 0 pulse({vsup} 0 100n 200p 200p 10u 20u)
rclamp clamp_in clamp 1k
vdrven drv_en 0 0
vclk clk 0 0
* HOLD at 1.45 us, after the twelfth edge: CLK_REF must stay low and the supply
* current must not move
vhold hold_in 0 pulse(0 {vsup} 1.45u 200p 200p 10u 20u)
rhold hold_in hold 1k
vrun run_in 0 0
rrun run_in run 1k

* the hold timer needs no bias, so the TIA's VBN and VBP are tied off; vtia
* reads the TIA's own supply current
vtia vdd vdd_tia 0
xtia vdd_tia vss start hold run vss vdd xi clk_ref tia
* CLK_REF load: the delay line input and a kit inverter, estimated
cclk clk_ref vss 20f

* neighbours on XI and XO: the injection driver holding XO low through STEP, and the
* Pierce core off, with its loads open and the bias it sees in the macro
xbias vdd vdd vss bias_en iref vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror
xdrv vdd vss vdrv drv_en clk step clamp pd xi xo injection_driver
vpierce pierce_off 0 0
xpierce vdd vss pierce_off pierce_off pierce_off vbn3 vbp3 xi xo pierce_core

* crystal
lm xi m1 25.3m
cm m1 m2 10f
rm m2 m3 100
vim m3 xo 0
c0 xi xo 5p
* pads and board wiring, 1 pF each on XI and XO to board ground, are estimates
cpadxi xi 0 1p
cboardxi xi 0 1p
cpadxo xo 0 1p
cboardxo xo 0 1p

* the crystal benches' integration: trapezoidal, 200 ps maximum step
.options method=trap maxstep=200p klu
.tran 50p 1.6u

.control
set num_threads=1
save v(vdd_in) v(start) v(xtia.act) v(clk_ref) i(vim) v(xi) v(xo) i(vtia)
run
rusage totiter tranpoints traniter trantime
wrdata tia_step.dat i(vim) v(clk_ref) v(start) v(xtia.act)

* hold release, and the operating point over edges 3 to 8
let vh = v(vdd_in)[0]/2
meas tran t_start when v(start)=$&vh rise=1
meas tran t_rel when v(xtia.act)=$&vh rise=1
meas tran tc3 when v(clk_ref)=$&vh rise=3 from=$&t_rel
meas tran tc8 when v(clk_ref)=$&vh rise=8 from=$&t_rel
meas tran im_pk max i(vim) from=$&t_rel to=$&tc3
meas tran vm avg v(xi) from=$&tc3 to=$&tc8
meas tran vxo avg v(xo) from=$&tc3 to=$&tc8
meas tran idd avg i(vtia) from=$&tc3 to=$&tc8

* held after the twelfth edge
meas tran idd_hold avg i(vtia) from=1.5u to=1.6u
meas tran clk_hold max v(clk_ref) from=1.47u to=1.6u
let hold_ns = (t_rel-t_start)*1e9
let im_pk_ua = im_pk*1e6
let vm_v = vm
let xo_mv = vxo*1e3
let idd_ma = idd*1e3
let hold_step_ua = (idd_hold-idd)*1e6
let clk_hold_v = clk_hold
print hold_ns im_pk_ua vm_v xo_mv idd_ma hold_step_ua clk_hold_v
.endc
.end
