Whole macro in power-down, sequencer as its synthesised gates

.include $ROOT/benches/sequencer_gates_top.inc
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/tia.sp
.include $ROOT/spice/power_control.sp
.include $ROOT/spice/period_latch.sp

* supplies, 0.5 ohm in each rail; the current of every pin is measured
Vdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Vdda vdda_source 0 {vdd}
Rvdda vdda_source VDDA 0.5
Vss vss_source 0 0
Rvss vss_source VSS 0.5
Rvssa vss_source VSSA 0.5
Vdrv vdrv_source 0 {0.76*vdrv_tol}
Rvdrv vdrv_source VDRV 0.5

.include $ROOT/benches/reference.inc

* crystal with pads and board wiring (1 pF each, estimates)
Lm XI m1 25.3m
Cm m1 m2 10f
Rm m2 XO 100
C0 XI XO 5p
Cpad_xi XI 0 1p
Cboard_xi XI 0 1p
Cpad_xo XO 0 1p
Cboard_xo XO 0 1p

* PD high, START low
Vpd pd_source 0 {vdd}
Rpd pd_source PD 1k
Vstart start_source 0 0
Rstart start_source START 1k

Xdut VDD VSS VDDA VSSA VDRV IREF START PD XI XO CLK_OUT READY period_latch
Cload_clk_out CLK_OUT 0 50f
Cload_ready READY 0 10f

.ic v(XI)=0 v(XO)={vdd} v(m1)=0 v(m2)={vdd}
.options method=trap
.control
set num_threads=1
tran 1n 2u 0 10n uic
* settled leakage, averaged over the last microsecond
meas tran idd avg i(Vdd) from=1u to=2u
meas tran idda avg i(Vdda) from=1u to=2u
meas tran idrv avg i(Vdrv) from=1u to=2u
meas tran ireference avg i(Vref_rail) from=1u to=2u
meas tran iref_pin_v avg v(IREF) from=1u to=2u
* VDRV can take current back from the clamped XO, so every pin counts by its magnitude
let ipd_ua = (abs(idd) + abs(idda) + abs(idrv) + abs(ireference)) * 1e6
let ivdd_ua = -idd * 1e6
let ivdda_ua = -idda * 1e6
let ivdrv_ua = -idrv * 1e6
let iref_ua = -ireference * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdda_ua = $&ivdda_ua"
echo "ivdrv_ua = $&ivdrv_ua"
echo "iref_ua = $&iref_ua"
rusage totiter tranpoints traniter trantime
.endc
.end
