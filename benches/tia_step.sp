* tia_step: step-excited crystal squared by the tia, from START
.include $ROOT/spice/tia.sp
.param vsup={vdd}

* supplies
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5

* START at 100 ns, through a kit-like source impedance
vstart start_in 0 pulse(0 {vsup} 100n 200p 200p 10u 20u)
rstart start_in start 1k
* HOLD at 1.45 us, after the twelfth edge: CLK_REF must stay low and the supply
* current must not move
vhold hold_in 0 pulse(0 {vsup} 1.45u 200p 200p 10u 20u)
rhold hold_in hold 1k
vrun run_in 0 0
rrun run_in run 1k

* the hold timer needs no bias, so VBN and VBP are tied off
xtia vdd vss start hold run vss vdd xi clk_ref tia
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

* the crystal benches' integration: trapezoidal, 200 ps maximum step
.options method=trap maxstep=200p klu
.tran 50p 1.6u

.control
set num_threads=1
save v(vdd_in) v(start) v(xtia.act) v(clk_ref) i(vim) v(xi) i(vdd)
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
meas tran idd avg i(vdd) from=$&tc3 to=$&tc8

* held after the twelfth edge
meas tran idd_hold avg i(vdd) from=1.5u to=1.6u
meas tran clk_hold max v(clk_ref) from=1.47u to=1.6u
let hold_ns = (t_rel-t_start)*1e9
let im_pk_ua = im_pk*1e6
let vm_v = vm
let idd_ma = -idd*1e3
let hold_step_ua = (idd-idd_hold)*1e6
let clk_hold_v = clk_hold
print hold_ns im_pk_ua vm_v idd_ma hold_step_ua clk_hold_v
.endc
.end
