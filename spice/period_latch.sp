* period_latch: quick-start crystal oscillator macro
.subckt period_latch VDD VSS VDRV IREF START PD XI XO CLK_OUT READY

Xbias VDD VSS bias_en IREF vbn0 vbn1 vbn2 vbn3 vbp0 vbp1 vbp2 vbp3 bias_mirror
Xtia VDD VSS tia_en tia_hold tia_run vbn0 vbp0 XI clk_ref tia
Xline VDD VSS line_en clk_ref ring gate fall half vbn0 vbn1 vbn2 vbp0 vbp1 vbp2 sample0 sample1 sample2 sel0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34
+ sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50
+ sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65 sel66
+ sel67 sel68 sel69 sel70 sel71 mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12
+ mid13 mid14 mid15 mid16 mid17 mid18 mid19 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 ring_out clk_inj delay_line
Xdriver VDD VSS VDRV drv_en clk_inj step clamp XI XO injection_driver
Xpierce VDD VSS pierce_en loads pierce_hold vbn3 vbp3 XI XO pierce_core

* the sequencer is the logic of the macro; decks bind it to d_cosim or to its gates
Xsequencer VDD VSS clk_ref clk_inj START PD q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 bias_en tia_en tia_hold tia_run line_en gate ring fall half
+ sample0 sample1 sample2 drv_en step clamp pierce_en loads pierce_hold READY sel0 sel1 sel2 sel3
+ sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20
+ sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36
+ sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52
+ sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68
+ sel69 sel70 sel71 mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14
+ mid15 mid16 mid17 mid18 mid19 code_error sequencer

* clock output buffer
XMN1 clk_out_n clk_ref VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 clk_out_n clk_ref VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 CLK_OUT clk_out_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 CLK_OUT clk_out_n VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates on the long control and clock nets
Cw_clk_ref clk_ref VSS 20f
Cw_clk_inj clk_inj VSS 20f
Cw_vbn3 vbn3 VSS 20f
Cw_vbp3 vbp3 VSS 20f
.ends period_latch
