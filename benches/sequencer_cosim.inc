* Sequencer in d_cosim behind kit inverters

.subckt sequencer_cosim VDD VSS CLK_REF CLK_INJ START PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11
+ Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34
+ Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57
+ Q58 Q59 Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 BIAS_EN TIA_EN TIA_HOLD TIA_RUN
+ LINE_EN GATE RING FALL HALF SAMPLE0 SAMPLE1 SAMPLE2 DRV_EN STEP CLAMP PIERCE_EN LOADS
+ PIERCE_HOLD READY SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28
+ SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43
+ SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58
+ SEL59 SEL60 SEL61 SEL62 SEL63 SEL64 SEL65 SEL66 SEL67 SEL68 SEL69 SEL70 SEL71 MID0 MID1 MID2
+ MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16 MID17 MID18 MID19
+ CODE_ERROR

* Bridges and logic
* Every bridge and the d_cosim instance keep the 1 ns XSPICE default delay, written out here. An
* input edge reaches an output pin about 2 ns and two cell delays later, and no latched period
* passes through this path.
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=1n
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Input inverters
Xin_clk_ref clk_ref_n CLK_REF VDD VSS sg13g2_inv_1
Xin_clk_inj clk_inj_n CLK_INJ VDD VSS sg13g2_inv_1
Xin_start start_n START VDD VSS sg13g2_inv_1
Xin_pd pd_n PD VDD VSS sg13g2_inv_1
Xin_q0 q0_n Q0 VDD VSS sg13g2_inv_1
Xin_q1 q1_n Q1 VDD VSS sg13g2_inv_1
Xin_q2 q2_n Q2 VDD VSS sg13g2_inv_1
Xin_q3 q3_n Q3 VDD VSS sg13g2_inv_1
Xin_q4 q4_n Q4 VDD VSS sg13g2_inv_1
Xin_q5 q5_n Q5 VDD VSS sg13g2_inv_1
Xin_q6 q6_n Q6 VDD VSS sg13g2_inv_1
Xin_q7 q7_n Q7 VDD VSS sg13g2_inv_1
Xin_q8 q8_n Q8 VDD VSS sg13g2_inv_1
Xin_q9 q9_n Q9 VDD VSS sg13g2_inv_1
Xin_q10 q10_n Q10 VDD VSS sg13g2_inv_1
Xin_q11 q11_n Q11 VDD VSS sg13g2_inv_1
Xin_q12 q12_n Q12 VDD VSS sg13g2_inv_1
Xin_q13 q13_n Q13 VDD VSS sg13g2_inv_1
Xin_q14 q14_n Q14 VDD VSS sg13g2_inv_1
Xin_q15 q15_n Q15 VDD VSS sg13g2_inv_1
Xin_q16 q16_n Q16 VDD VSS sg13g2_inv_1
Xin_q17 q17_n Q17 VDD VSS sg13g2_inv_1
Xin_q18 q18_n Q18 VDD VSS sg13g2_inv_1
Xin_q19 q19_n Q19 VDD VSS sg13g2_inv_1
Xin_q20 q20_n Q20 VDD VSS sg13g2_inv_1
Xin_q21 q21_n Q21 VDD VSS sg13g2_inv_1
Xin_q22 q22_n Q22 VDD VSS sg13g2_inv_1
Xin_q23 q23_n Q23 VDD VSS sg13g2_inv_1
Xin_q24 q24_n Q24 VDD VSS sg13g2_inv_1
Xin_q25 q25_n Q25 VDD VSS sg13g2_inv_1
Xin_q26 q26_n Q26 VDD VSS sg13g2_inv_1
Xin_q27 q27_n Q27 VDD VSS sg13g2_inv_1
Xin_q28 q28_n Q28 VDD VSS sg13g2_inv_1
Xin_q29 q29_n Q29 VDD VSS sg13g2_inv_1
Xin_q30 q30_n Q30 VDD VSS sg13g2_inv_1
Xin_q31 q31_n Q31 VDD VSS sg13g2_inv_1
Xin_q32 q32_n Q32 VDD VSS sg13g2_inv_1
Xin_q33 q33_n Q33 VDD VSS sg13g2_inv_1
Xin_q34 q34_n Q34 VDD VSS sg13g2_inv_1
Xin_q35 q35_n Q35 VDD VSS sg13g2_inv_1
Xin_q36 q36_n Q36 VDD VSS sg13g2_inv_1
Xin_q37 q37_n Q37 VDD VSS sg13g2_inv_1
Xin_q38 q38_n Q38 VDD VSS sg13g2_inv_1
Xin_q39 q39_n Q39 VDD VSS sg13g2_inv_1
Xin_q40 q40_n Q40 VDD VSS sg13g2_inv_1
Xin_q41 q41_n Q41 VDD VSS sg13g2_inv_1
Xin_q42 q42_n Q42 VDD VSS sg13g2_inv_1
Xin_q43 q43_n Q43 VDD VSS sg13g2_inv_1
Xin_q44 q44_n Q44 VDD VSS sg13g2_inv_1
Xin_q45 q45_n Q45 VDD VSS sg13g2_inv_1
Xin_q46 q46_n Q46 VDD VSS sg13g2_inv_1
Xin_q47 q47_n Q47 VDD VSS sg13g2_inv_1
Xin_q48 q48_n Q48 VDD VSS sg13g2_inv_1
Xin_q49 q49_n Q49 VDD VSS sg13g2_inv_1
Xin_q50 q50_n Q50 VDD VSS sg13g2_inv_1
Xin_q51 q51_n Q51 VDD VSS sg13g2_inv_1
Xin_q52 q52_n Q52 VDD VSS sg13g2_inv_1
Xin_q53 q53_n Q53 VDD VSS sg13g2_inv_1
Xin_q54 q54_n Q54 VDD VSS sg13g2_inv_1
Xin_q55 q55_n Q55 VDD VSS sg13g2_inv_1
Xin_q56 q56_n Q56 VDD VSS sg13g2_inv_1
Xin_q57 q57_n Q57 VDD VSS sg13g2_inv_1
Xin_q58 q58_n Q58 VDD VSS sg13g2_inv_1
Xin_q59 q59_n Q59 VDD VSS sg13g2_inv_1
Xin_q60 q60_n Q60 VDD VSS sg13g2_inv_1
Xin_q61 q61_n Q61 VDD VSS sg13g2_inv_1
Xin_q62 q62_n Q62 VDD VSS sg13g2_inv_1
Xin_q63 q63_n Q63 VDD VSS sg13g2_inv_1
Xin_q64 q64_n Q64 VDD VSS sg13g2_inv_1
Xin_q65 q65_n Q65 VDD VSS sg13g2_inv_1
Xin_q66 q66_n Q66 VDD VSS sg13g2_inv_1
Xin_q67 q67_n Q67 VDD VSS sg13g2_inv_1
Xin_q68 q68_n Q68 VDD VSS sg13g2_inv_1
Xin_q69 q69_n Q69 VDD VSS sg13g2_inv_1
Xin_q70 q70_n Q70 VDD VSS sg13g2_inv_1
Xin_q71 q71_n Q71 VDD VSS sg13g2_inv_1

* Input bridges
Ain_bridge [ clk_ref_n clk_inj_n start_n pd_n q0_n q1_n q2_n q3_n q4_n q5_n q6_n q7_n q8_n q9_n
+ q10_n q11_n q12_n q13_n q14_n q15_n q16_n q17_n q18_n q19_n q20_n q21_n q22_n q23_n q24_n
+ q25_n q26_n q27_n q28_n q29_n q30_n q31_n q32_n q33_n q34_n q35_n q36_n q37_n q38_n q39_n
+ q40_n q41_n q42_n q43_n q44_n q45_n q46_n q47_n q48_n q49_n q50_n q51_n q52_n q53_n q54_n
+ q55_n q56_n q57_n q58_n q59_n q60_n q61_n q62_n q63_n q64_n q65_n q66_n q67_n q68_n q69_n
+ q70_n q71_n
+ ] [ d_clk_ref_n d_clk_inj_n d_start_n d_pd_n d_q0_n d_q1_n d_q2_n d_q3_n d_q4_n d_q5_n d_q6_n
+ d_q7_n d_q8_n d_q9_n d_q10_n d_q11_n d_q12_n d_q13_n d_q14_n d_q15_n d_q16_n d_q17_n d_q18_n
+ d_q19_n d_q20_n d_q21_n d_q22_n d_q23_n d_q24_n d_q25_n d_q26_n d_q27_n d_q28_n d_q29_n
+ d_q30_n d_q31_n d_q32_n d_q33_n d_q34_n d_q35_n d_q36_n d_q37_n d_q38_n d_q39_n d_q40_n
+ d_q41_n d_q42_n d_q43_n d_q44_n d_q45_n d_q46_n d_q47_n d_q48_n d_q49_n d_q50_n d_q51_n
+ d_q52_n d_q53_n d_q54_n d_q55_n d_q56_n d_q57_n d_q58_n d_q59_n d_q60_n d_q61_n d_q62_n
+ d_q63_n d_q64_n d_q65_n d_q66_n d_q67_n d_q68_n d_q69_n d_q70_n d_q71_n ] sequencer_adc

* Logic
Alogic [ d_clk_ref_n d_clk_inj_n d_start_n d_pd_n d_q0_n d_q1_n d_q2_n d_q3_n d_q4_n d_q5_n
+ d_q6_n d_q7_n d_q8_n d_q9_n d_q10_n d_q11_n d_q12_n d_q13_n d_q14_n d_q15_n d_q16_n d_q17_n
+ d_q18_n d_q19_n d_q20_n d_q21_n d_q22_n d_q23_n d_q24_n d_q25_n d_q26_n d_q27_n d_q28_n
+ d_q29_n d_q30_n d_q31_n d_q32_n d_q33_n d_q34_n d_q35_n d_q36_n d_q37_n d_q38_n d_q39_n
+ d_q40_n d_q41_n d_q42_n d_q43_n d_q44_n d_q45_n d_q46_n d_q47_n d_q48_n d_q49_n d_q50_n
+ d_q51_n d_q52_n d_q53_n d_q54_n d_q55_n d_q56_n d_q57_n d_q58_n d_q59_n d_q60_n d_q61_n
+ d_q62_n d_q63_n d_q64_n d_q65_n d_q66_n d_q67_n d_q68_n d_q69_n d_q70_n d_q71_n
+ ] [ d_bias_en d_tia_en d_tia_hold d_tia_run d_line_en d_gate d_ring d_fall d_half d_sample0
+ d_sample1 d_sample2 d_drv_en d_step d_clamp d_pierce_en d_loads d_pierce_hold d_ready d_sel0
+ d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13
+ d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21 d_sel22 d_sel23 d_sel24
+ d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31 d_sel32 d_sel33 d_sel34 d_sel35
+ d_sel36 d_sel37 d_sel38 d_sel39 d_sel40 d_sel41 d_sel42 d_sel43 d_sel44 d_sel45 d_sel46
+ d_sel47 d_sel48 d_sel49 d_sel50 d_sel51 d_sel52 d_sel53 d_sel54 d_sel55 d_sel56 d_sel57
+ d_sel58 d_sel59 d_sel60 d_sel61 d_sel62 d_sel63 d_sel64 d_sel65 d_sel66 d_sel67 d_sel68
+ d_sel69 d_sel70 d_sel71 d_mid0 d_mid1 d_mid2 d_mid3 d_mid4 d_mid5 d_mid6 d_mid7 d_mid8 d_mid9
+ d_mid10 d_mid11 d_mid12 d_mid13 d_mid14 d_mid15 d_mid16 d_mid17 d_mid18 d_mid19 d_code_error ]
+ sequencer_logic

* Output bridges
Aout_bridge [ d_bias_en d_tia_en d_tia_hold d_tia_run d_line_en d_gate d_ring d_fall d_half
+ d_sample0 d_sample1 d_sample2 d_drv_en d_step d_clamp d_pierce_en d_loads d_pierce_hold
+ d_ready d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11
+ d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21 d_sel22
+ d_sel23 d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31 d_sel32 d_sel33
+ d_sel34 d_sel35 d_sel36 d_sel37 d_sel38 d_sel39 d_sel40 d_sel41 d_sel42 d_sel43 d_sel44
+ d_sel45 d_sel46 d_sel47 d_sel48 d_sel49 d_sel50 d_sel51 d_sel52 d_sel53 d_sel54 d_sel55
+ d_sel56 d_sel57 d_sel58 d_sel59 d_sel60 d_sel61 d_sel62 d_sel63 d_sel64 d_sel65 d_sel66
+ d_sel67 d_sel68 d_sel69 d_sel70 d_sel71 d_mid0 d_mid1 d_mid2 d_mid3 d_mid4 d_mid5 d_mid6
+ d_mid7 d_mid8 d_mid9 d_mid10 d_mid11 d_mid12 d_mid13 d_mid14 d_mid15 d_mid16 d_mid17 d_mid18
+ d_mid19 d_code_error
+ ] [ a_bias_en a_tia_en a_tia_hold a_tia_run a_line_en a_gate a_ring a_fall a_half a_sample0
+ a_sample1 a_sample2 a_drv_en a_step a_clamp a_pierce_en a_loads a_pierce_hold a_ready a_sel0
+ a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10 a_sel11 a_sel12 a_sel13
+ a_sel14 a_sel15 a_sel16 a_sel17 a_sel18 a_sel19 a_sel20 a_sel21 a_sel22 a_sel23 a_sel24
+ a_sel25 a_sel26 a_sel27 a_sel28 a_sel29 a_sel30 a_sel31 a_sel32 a_sel33 a_sel34 a_sel35
+ a_sel36 a_sel37 a_sel38 a_sel39 a_sel40 a_sel41 a_sel42 a_sel43 a_sel44 a_sel45 a_sel46
+ a_sel47 a_sel48 a_sel49 a_sel50 a_sel51 a_sel52 a_sel53 a_sel54 a_sel55 a_sel56 a_sel57
+ a_sel58 a_sel59 a_sel60 a_sel61 a_sel62 a_sel63 a_sel64 a_sel65 a_sel66 a_sel67 a_sel68
+ a_sel69 a_sel70 a_sel71 a_mid0 a_mid1 a_mid2 a_mid3 a_mid4 a_mid5 a_mid6 a_mid7 a_mid8 a_mid9
+ a_mid10 a_mid11 a_mid12 a_mid13 a_mid14 a_mid15 a_mid16 a_mid17 a_mid18 a_mid19 a_code_error ]
+ sequencer_dac

* Output inverters
Xout_bias_en BIAS_EN a_bias_en VDD VSS sg13g2_inv_1
Xout_tia_en TIA_EN a_tia_en VDD VSS sg13g2_inv_1
Xout_tia_hold TIA_HOLD a_tia_hold VDD VSS sg13g2_inv_1
Xout_tia_run TIA_RUN a_tia_run VDD VSS sg13g2_inv_1
Xout_line_en LINE_EN a_line_en VDD VSS sg13g2_inv_1
Xout_gate GATE a_gate VDD VSS sg13g2_inv_1
Xout_ring RING a_ring VDD VSS sg13g2_inv_1
Xout_fall FALL a_fall VDD VSS sg13g2_inv_1
Xout_half HALF a_half VDD VSS sg13g2_inv_1
Xout_sample0 SAMPLE0 a_sample0 VDD VSS sg13g2_inv_1
Xout_sample1 SAMPLE1 a_sample1 VDD VSS sg13g2_inv_1
Xout_sample2 SAMPLE2 a_sample2 VDD VSS sg13g2_inv_1
Xout_drv_en DRV_EN a_drv_en VDD VSS sg13g2_inv_1
Xout_step STEP a_step VDD VSS sg13g2_inv_1
Xout_clamp CLAMP a_clamp VDD VSS sg13g2_inv_1
Xout_pierce_en PIERCE_EN a_pierce_en VDD VSS sg13g2_inv_1
Xout_loads LOADS a_loads VDD VSS sg13g2_inv_1
Xout_pierce_hold PIERCE_HOLD a_pierce_hold VDD VSS sg13g2_inv_1
Xout_ready READY a_ready VDD VSS sg13g2_inv_1
Xout_sel0 SEL0 a_sel0 VDD VSS sg13g2_inv_1
Xout_sel1 SEL1 a_sel1 VDD VSS sg13g2_inv_1
Xout_sel2 SEL2 a_sel2 VDD VSS sg13g2_inv_1
Xout_sel3 SEL3 a_sel3 VDD VSS sg13g2_inv_1
Xout_sel4 SEL4 a_sel4 VDD VSS sg13g2_inv_1
Xout_sel5 SEL5 a_sel5 VDD VSS sg13g2_inv_1
Xout_sel6 SEL6 a_sel6 VDD VSS sg13g2_inv_1
Xout_sel7 SEL7 a_sel7 VDD VSS sg13g2_inv_1
Xout_sel8 SEL8 a_sel8 VDD VSS sg13g2_inv_1
Xout_sel9 SEL9 a_sel9 VDD VSS sg13g2_inv_1
Xout_sel10 SEL10 a_sel10 VDD VSS sg13g2_inv_1
Xout_sel11 SEL11 a_sel11 VDD VSS sg13g2_inv_1
Xout_sel12 SEL12 a_sel12 VDD VSS sg13g2_inv_1
Xout_sel13 SEL13 a_sel13 VDD VSS sg13g2_inv_1
Xout_sel14 SEL14 a_sel14 VDD VSS sg13g2_inv_1
Xout_sel15 SEL15 a_sel15 VDD VSS sg13g2_inv_1
Xout_sel16 SEL16 a_sel16 VDD VSS sg13g2_inv_1
Xout_sel17 SEL17 a_sel17 VDD VSS sg13g2_inv_1
Xout_sel18 SEL18 a_sel18 VDD VSS sg13g2_inv_1
Xout_sel19 SEL19 a_sel19 VDD VSS sg13g2_inv_1
Xout_sel20 SEL20 a_sel20 VDD VSS sg13g2_inv_1
Xout_sel21 SEL21 a_sel21 VDD VSS sg13g2_inv_1
Xout_sel22 SEL22 a_sel22 VDD VSS sg13g2_inv_1
Xout_sel23 SEL23 a_sel23 VDD VSS sg13g2_inv_1
Xout_sel24 SEL24 a_sel24 VDD VSS sg13g2_inv_1
Xout_sel25 SEL25 a_sel25 VDD VSS sg13g2_inv_1
Xout_sel26 SEL26 a_sel26 VDD VSS sg13g2_inv_1
Xout_sel27 SEL27 a_sel27 VDD VSS sg13g2_inv_1
Xout_sel28 SEL28 a_sel28 VDD VSS sg13g2_inv_1
Xout_sel29 SEL29 a_sel29 VDD VSS sg13g2_inv_1
Xout_sel30 SEL30 a_sel30 VDD VSS sg13g2_inv_1
Xout_sel31 SEL31 a_sel31 VDD VSS sg13g2_inv_1
Xout_sel32 SEL32 a_sel32 VDD VSS sg13g2_inv_1
Xout_sel33 SEL33 a_sel33 VDD VSS sg13g2_inv_1
Xout_sel34 SEL34 a_sel34 VDD VSS sg13g2_inv_1
Xout_sel35 SEL35 a_sel35 VDD VSS sg13g2_inv_1
Xout_sel36 SEL36 a_sel36 VDD VSS sg13g2_inv_1
Xout_sel37 SEL37 a_sel37 VDD VSS sg13g2_inv_1
Xout_sel38 SEL38 a_sel38 VDD VSS sg13g2_inv_1
Xout_sel39 SEL39 a_sel39 VDD VSS sg13g2_inv_1
Xout_sel40 SEL40 a_sel40 VDD VSS sg13g2_inv_1
Xout_sel41 SEL41 a_sel41 VDD VSS sg13g2_inv_1
Xout_sel42 SEL42 a_sel42 VDD VSS sg13g2_inv_1
Xout_sel43 SEL43 a_sel43 VDD VSS sg13g2_inv_1
Xout_sel44 SEL44 a_sel44 VDD VSS sg13g2_inv_1
Xout_sel45 SEL45 a_sel45 VDD VSS sg13g2_inv_1
Xout_sel46 SEL46 a_sel46 VDD VSS sg13g2_inv_1
Xout_sel47 SEL47 a_sel47 VDD VSS sg13g2_inv_1
Xout_sel48 SEL48 a_sel48 VDD VSS sg13g2_inv_1
Xout_sel49 SEL49 a_sel49 VDD VSS sg13g2_inv_1
Xout_sel50 SEL50 a_sel50 VDD VSS sg13g2_inv_1
Xout_sel51 SEL51 a_sel51 VDD VSS sg13g2_inv_1
Xout_sel52 SEL52 a_sel52 VDD VSS sg13g2_inv_1
Xout_sel53 SEL53 a_sel53 VDD VSS sg13g2_inv_1
Xout_sel54 SEL54 a_sel54 VDD VSS sg13g2_inv_1
Xout_sel55 SEL55 a_sel55 VDD VSS sg13g2_inv_1
Xout_sel56 SEL56 a_sel56 VDD VSS sg13g2_inv_1
Xout_sel57 SEL57 a_sel57 VDD VSS sg13g2_inv_1
Xout_sel58 SEL58 a_sel58 VDD VSS sg13g2_inv_1
Xout_sel59 SEL59 a_sel59 VDD VSS sg13g2_inv_1
Xout_sel60 SEL60 a_sel60 VDD VSS sg13g2_inv_1
Xout_sel61 SEL61 a_sel61 VDD VSS sg13g2_inv_1
Xout_sel62 SEL62 a_sel62 VDD VSS sg13g2_inv_1
Xout_sel63 SEL63 a_sel63 VDD VSS sg13g2_inv_1
Xout_sel64 SEL64 a_sel64 VDD VSS sg13g2_inv_1
Xout_sel65 SEL65 a_sel65 VDD VSS sg13g2_inv_1
Xout_sel66 SEL66 a_sel66 VDD VSS sg13g2_inv_1
Xout_sel67 SEL67 a_sel67 VDD VSS sg13g2_inv_1
Xout_sel68 SEL68 a_sel68 VDD VSS sg13g2_inv_1
Xout_sel69 SEL69 a_sel69 VDD VSS sg13g2_inv_1
Xout_sel70 SEL70 a_sel70 VDD VSS sg13g2_inv_1
Xout_sel71 SEL71 a_sel71 VDD VSS sg13g2_inv_1
Xout_mid0 MID0 a_mid0 VDD VSS sg13g2_inv_1
Xout_mid1 MID1 a_mid1 VDD VSS sg13g2_inv_1
Xout_mid2 MID2 a_mid2 VDD VSS sg13g2_inv_1
Xout_mid3 MID3 a_mid3 VDD VSS sg13g2_inv_1
Xout_mid4 MID4 a_mid4 VDD VSS sg13g2_inv_1
Xout_mid5 MID5 a_mid5 VDD VSS sg13g2_inv_1
Xout_mid6 MID6 a_mid6 VDD VSS sg13g2_inv_1
Xout_mid7 MID7 a_mid7 VDD VSS sg13g2_inv_1
Xout_mid8 MID8 a_mid8 VDD VSS sg13g2_inv_1
Xout_mid9 MID9 a_mid9 VDD VSS sg13g2_inv_1
Xout_mid10 MID10 a_mid10 VDD VSS sg13g2_inv_1
Xout_mid11 MID11 a_mid11 VDD VSS sg13g2_inv_1
Xout_mid12 MID12 a_mid12 VDD VSS sg13g2_inv_1
Xout_mid13 MID13 a_mid13 VDD VSS sg13g2_inv_1
Xout_mid14 MID14 a_mid14 VDD VSS sg13g2_inv_1
Xout_mid15 MID15 a_mid15 VDD VSS sg13g2_inv_1
Xout_mid16 MID16 a_mid16 VDD VSS sg13g2_inv_1
Xout_mid17 MID17 a_mid17 VDD VSS sg13g2_inv_1
Xout_mid18 MID18 a_mid18 VDD VSS sg13g2_inv_1
Xout_mid19 MID19 a_mid19 VDD VSS sg13g2_inv_1
Xout_code_error CODE_ERROR a_code_error VDD VSS sg13g2_inv_1

.ends sequencer_cosim
