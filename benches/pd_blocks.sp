* pd_blocks: power-down current of the always-on blocks, each from its own supply
.include $ROOT/spice/power_control.sp
.param vsup={vdd}

* One source per block, all at VDD, so each share reads apart. The gated rails carry
* 1 MOhm leakage estimates for the line, the TIA and the sequencer, which sit behind
* the headers and are not instantiated here; their VDD_SEQ outputs read 0 V
vpc vdd_pc 0 {vsup}
vmir vdd_mir 0 {vsup}
vdrvd vdd_drv 0 {vsup}
vpie vdd_pie 0 {vsup}
vdrv vdrv 0 {0.76*vdrv_tol}
vss vss 0 0

* PD high and START low through 1 kOhm
vpd pd_in 0 {vsup}
rpd pd_in pd 1k

xpower vdd_pc vss vdd_pc pd pd_seq vdd_line vdd_tia vdd_seq power_control
rline vdd_line vss 1Meg
rtia vdd_tia vss 1Meg
rseq vdd_seq vss 1Meg
cpd_seq pd_seq vss 30f

* reference current with 10 MOhm of output resistance, the source stopped while PD is
* high as the system's bias block is
vref ref_rail 0 {vsup}
gref ref_rail iref ref_rail pd_in {10u*iref_tol/vsup}
rref_out ref_rail iref 10Meg
xbias vdd_mir vdd_line vss vss iref vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror

* driver and Pierce core with the sequencer's outputs at 0 V
xdrv vdd_drv vss vdrv vss vss vss vss pd xi xo injection_driver
xpierce vdd_pie vss vss vss vss vbn3 vbp3 xi xo pierce_core

* crystal with pads and board wiring (1 pF each, estimates)
lm xi m1 25.3m
cm m1 m2 10f
rm m2 xo 100
c0 xi xo 5p
cpadi xi 0 1p
cbrdi xi 0 1p
cpado xo 0 1p
cbrdo xo 0 1p

.options method=trap
.control
set num_threads=1
tran 1n 2u 0 10n
meas tran ipc avg i(vpc) from=1u to=2u
meas tran imir avg i(vmir) from=1u to=2u
meas tran idrvd avg i(vdrvd) from=1u to=2u
meas tran idrv avg i(vdrv) from=1u to=2u
meas tran ipie avg i(vpie) from=1u to=2u
meas tran iref avg i(vref) from=1u to=2u
let power_na = -ipc*1e9
let mirror_na = -imir*1e9
let driver_vdd_na = -idrvd*1e9
let driver_vdrv_na = -idrv*1e9
let pierce_na = -ipie*1e9
let reference_na = -iref*1e9
let always_on_ua = (power_na + mirror_na + driver_vdd_na + driver_vdrv_na + pierce_na + reference_na)/1000
echo "power_na = $&power_na"
echo "mirror_na = $&mirror_na"
echo "driver_vdd_na = $&driver_vdd_na"
echo "driver_vdrv_na = $&driver_vdrv_na"
echo "pierce_na = $&pierce_na"
echo "reference_na = $&reference_na"
echo "always_on_ua = $&always_on_ua"
meas tran xi_v avg v(xi) from=1u to=2u
meas tran xo_v avg v(xo) from=1u to=2u
rusage totiter tranpoints traniter trantime
.endc
.end
