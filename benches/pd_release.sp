Crystal pins held from power-down until START, 30 us after PD falls

.include $ROOT/benches/sequencer_top.inc
.include $ROOT/spice/tia.sp
.include $ROOT/spice/power_control.sp

* supplies, 0.5 ohm in each rail
Vdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Vss vss_source 0 0
Rvss vss_source VSS 0.5
Vdrv vdrv_source 0 {0.76*vdrv_tol}
Rvdrv vdrv_source VDRV 0.5

.include $ROOT/benches/reference.inc

* crystal with pads and board wiring (1 pF each, estimates), ammeter in the motional arm
Lm XI m1 25.3m
Cm m1 m2 10f
Rm m2 m3 100
Vim m3 XO 0
C0 XI XO 5p
Cpad_xi XI 0 1p
Cboard_xi XI 0 1p
Cpad_xo XO 0 1p
Cboard_xo XO 0 1p

* PD low at 10 ns, START a 20 ns pulse 30 us later
Vpd pd_source 0 PWL(0 {vdd} 10n {vdd} 11n 0)
Rpd pd_source PD 1k
Vstart start_source 0 PULSE(0 {vdd} 30.01u 1n 1n 20n 1)
Rstart start_source START 1k

* the macro's blocks that act before the first injection; the line and the Pierce core stay
* off, so the sequencer's Q inputs and CLK_INJ are tied low
Xpower VDD VSS VDD PD pd_seq vdd_line vdd_tia vdd_seq power_control
Xbias VDD vdd_line VSS bias_en IREF vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror
Xtia vdd_tia VSS tia_en tia_hold tia_run vbn0 vbp0 XI clk_ref tia
Xdriver VDD VSS VDRV drv_en VSS step clamp PD XI XO injection_driver
Xsequencer vdd_seq VSS clk_ref VSS START pd_seq VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS bias_en tia_en
+ tia_hold tia_run line_en gate ring fall half sample bank0 bank1 bank2 bank_n0 bank_n1 bank_n2
+ launch0 launch1 launch2 launch_n0 launch_n1 launch_n2 pol drv_en step clamp pierce_en loads
+ pierce_hold ready sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46
+ sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62
+ sel63 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel_n0 sel_n1 sel_n2
+ sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27
+ sel_n28 sel_n29 sel_n30 sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39
+ sel_n40 sel_n41 sel_n42 sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51
+ sel_n52 sel_n53 sel_n54 sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63
+ sel_n64 sel_n65 sel_n66 sel_n67 sel_n68 sel_n69 sel_n70 sel_n71 sel_n72 sel_n73 sel_n74 sel_n75
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17
+ mid18 mid19 mid_n0 mid_n1 mid_n2 mid_n3 mid_n4 mid_n5 mid_n6 mid_n7 mid_n8 mid_n9 mid_n10 mid_n11
+ mid_n12 mid_n13 mid_n14 mid_n15 mid_n16 mid_n17 mid_n18 mid_n19 code_error sequencer
Cw_clk_ref clk_ref VSS 20f

* start from the power-down steady state: XI clamped low, XO high, Cm charged to the difference
.ic v(XI)=0 v(XO)={vdd} v(m1)=0 v(m2)={vdd}
.options method=trap klu
* A 1 ns step lowers the crystal's resonance by (omega h)^2 / 12, about 0.3%. This bench
* measures levels and the ringing amplitude, not frequency, so it keeps the longer step.
.control
set num_threads=1
save i(Vim) v(XI) v(XO) v(START) v(VDD)
tran 1n 30.45u 0 1n uic
rusage totiter tranpoints traniter trantime
meas tran xi_start find v(XI) at=30.005u
meas tran xo_start find v(XO) at=30.005u
let xi_at_start_mv = xi_start * 1e3
meas tran vdd_start find v(VDD) at=30.005u
let xo_drop_at_start_mv = (vdd_start - xo_start) * 1e3
echo "xi_at_start_mv = $&xi_at_start_mv"
echo "xo_drop_at_start_mv = $&xo_drop_at_start_mv"
meas tran ringing max i(Vim) from=30.13u to=30.41u
let ringing_ua = ringing * 1e6
echo "ringing_ua = $&ringing_ua"
.endc
.end
