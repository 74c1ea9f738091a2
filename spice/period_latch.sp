* period_latch: quick-start crystal oscillator macro
.subckt period_latch VDD VSS VDDA VSSA VDRV IREF START PD XI XO CLK_OUT READY

* power switches and the sequencer's reset after power-up
Xpower VDD VSS VDDA PD pd_seq vdd_line vdd_tia vdd_seq power_control

Xbias VDD vdd_line VSS bias_en IREF vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror
* The TIA, the driver and the Pierce core are on the analog pair VDDA and VSSA. XI sits at
* the TIA's trip point and XO on the driver's ground, so the line's current bursts on
* VDD and VSS would otherwise drive the crystal's C0 and move CLK_REF's edges.
Xtia vdd_tia VSSA tia_en tia_hold tia_run vbn0 vbp0 XI clk_ref tia
Xline vdd_line VSS line_en clk_ref ring gate fall half pol sample vbn0 vbn1 vbn2 vbp0 vbp1 vbp2
+ bank0 bank1 bank2 bank_n0 bank_n1 bank_n2 launch0 launch1 launch2 launch_n0 launch_n1 launch_n2
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65
+ sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4
+ sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17
+ sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29
+ sel_n30 sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41
+ sel_n42 sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53
+ sel_n54 sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sel_n64 sel_n65
+ sel_n66 sel_n67 sel_n68 sel_n69 sel_n70 sel_n71 sel_n72 sel_n73 sel_n74 sel_n75 mid0 mid1 mid2
+ mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17 mid18 mid19
+ mid_n0 mid_n1 mid_n2 mid_n3 mid_n4 mid_n5 mid_n6 mid_n7 mid_n8 mid_n9 mid_n10 mid_n11 mid_n12
+ mid_n13 mid_n14 mid_n15 mid_n16 mid_n17 mid_n18 mid_n19 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ring_out clk_inj
+ delay_line
Xdriver VDDA VSSA VDRV drv_en clk_inj step clamp PD XI XO injection_driver
Xpierce VDDA VSSA pierce_en loads pierce_hold vbn3 vbp3 XI XO pierce_core

* the sequencer is the logic of the macro; decks bind it to d_cosim or to its gates
Xsequencer vdd_seq VSS clk_ref clk_inj START pd_seq q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 bias_en tia_en tia_hold
+ tia_run line_en gate ring fall half sample bank0 bank1 bank2 bank_n0 bank_n1 bank_n2 launch0
+ launch1 launch2 launch_n0 launch_n1 launch_n2 pol drv_en step clamp pierce_en loads pierce_hold
+ READY sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48
+ sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64
+ sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel_n0 sel_n1 sel_n2 sel_n3
+ sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16
+ sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28
+ sel_n29 sel_n30 sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40
+ sel_n41 sel_n42 sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52
+ sel_n53 sel_n54 sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sel_n64
+ sel_n65 sel_n66 sel_n67 sel_n68 sel_n69 sel_n70 sel_n71 sel_n72 sel_n73 sel_n74 sel_n75 mid0 mid1
+ mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17 mid18
+ mid19 mid_n0 mid_n1 mid_n2 mid_n3 mid_n4 mid_n5 mid_n6 mid_n7 mid_n8 mid_n9 mid_n10 mid_n11
+ mid_n12 mid_n13 mid_n14 mid_n15 mid_n16 mid_n17 mid_n18 mid_n19 code_error sequencer

* clock output buffer, on the TIA's rail so it does not float in power-down
XMN1 clk_out_n clk_ref VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 clk_out_n clk_ref vdd_tia vdd_tia sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 CLK_OUT clk_out_n VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 CLK_OUT clk_out_n vdd_tia vdd_tia sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates on the long control and clock nets
Cw_clk_ref clk_ref VSS 20f
Cw_clk_inj clk_inj VSS 20f
Cw_vbn3 vbn3 VSS 20f
Cw_vbp3 vbp3 VSS 20f
.ends period_latch
