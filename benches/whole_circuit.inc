* whole macro with the crystal and its bench fixtures, shared by the top and calibration decks
.include $ROOT/benches/sequencer_top.inc
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/tia.sp
.include $ROOT/spice/power_control.sp
.include $ROOT/spice/period_latch.sp

* supplies, 0.5 ohm in each rail; the analog pair comes from the same board supply
Vdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Rvdda vdd_source VDDA 0.5
Vss vss_source 0 0
Rvss vss_source VSS 0.5
Rvssa vss_source VSSA 0.5
Vdrv vdrv_source 0 {0.76*vdrv_tol}
Rvdrv vdrv_source VDRV 0.5

.include $ROOT/benches/reference.inc

* crystal: Lm 25.3 mH, Cm 10 fF, Rm 100 ohm, C0 5 pF, with an ammeter in the motional arm
Lm XI m1 25.3m
Cm m1 m2 10f
Rm m2 m3 100
Vim m3 XO 0
C0 XI XO 5p
* pad and board wiring on each pin, 1 pF each; both are estimates
Cpad_xi XI 0 1p
Cboard_xi XI 0 1p
Cpad_xo XO 0 1p
Cboard_xo XO 0 1p

* PD low after 10 ns, START a 20 ns pulse at 100 ns (the shortest the datasheet allows), after
* the sequencer has left its power-up reset
Vpd pd_source 0 PWL(0 {vdd} 10n {vdd} 11n 0)
Rpd pd_source PD 1k
Vstart start_source 0 PULSE(0 {vdd} 100n 1n 1n 20n 1)
Rstart start_source START 1k

Xdut VDD VSS VDDA VSSA VDRV IREF START PD XI XO CLK_OUT READY period_latch
Cload_clk_out CLK_OUT 0 50f
Cload_ready READY 0 10f

* start from the power-down steady state: XI clamped low, XO high, Cm charged to the difference
.ic v(XI)=0 v(XO)={vdd} v(m1)=0 v(m2)={vdd}
.options method=trap klu
