Delay line with the bias mirror and the sequencer, fed a square at series resonance

.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/spice/delay_line.sp

* supplies, 0.5 ohm in each rail
Vdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Vss vss_source 0 0
Rvss vss_source VSS 0.5

* reference current from its own bench rail
Vref_rail ref_rail 0 {vdd}
Iref ref_rail IREF {10u*iref_tol}
Rref_shunt ref_rail IREF 10Meg

* crystal period: series resonance of Lm 25.3 mH and Cm 10 fF
.param fs=10.0059855e6
.param half_period={0.5/fs}

* CLK_REF, square at series resonance through a kit inverter
Vclk clk_source 0 PULSE({vdd} 0 150n 200p 200p {half_period-200p} {2*half_period})
Rclk clk_source clk_in 1k
Xclk_inv CLK_REF clk_in VDD VSS sg13g2_inv_1

* START pulse, PD low
Vstart start_source 0 PULSE(0 {vdd} 50n 1n 1n 40n 1)
Rstart start_source START 1k
Vpd pd_source 0 PWL(0 {vdd} 30n {vdd} 31n 0)
Rpd pd_source PD 1k

Xbias VDD VSS BIAS_EN IREF VBN0 VBN1 VBN2 VBN3 VBP0 VBP1 VBP2 VBP3 bias_mirror
Xline VDD VSS LINE_EN CLK_REF RING GATE FALL HALF VBN0 VBN1 VBN2 VBP0 VBP1 VBP2 SAMPLE0 SAMPLE1 SAMPLE2 SEL0
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18
+ SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34
+ SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50
+ SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64 SEL65 SEL66
+ SEL67 SEL68 SEL69 SEL70 SEL71 MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12
+ MID13 MID14 MID15 MID16 MID17 MID18 MID19 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39
+ Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 OUT CLK_INJ delay_line
Xsequencer VDD VSS CLK_REF CLK_INJ START PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39
+ Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 BIAS_EN TIA_EN TIA_HOLD TIA_RUN LINE_EN GATE RING FALL HALF
+ SAMPLE0 SAMPLE1 SAMPLE2 DRV_EN STEP CLAMP PIERCE_EN LOADS PIERCE_HOLD READY SEL0 SEL1 SEL2 SEL3
+ SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20
+ SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36
+ SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52
+ SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64 SEL65 SEL66 SEL67 SEL68
+ SEL69 SEL70 SEL71 MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14
+ MID15 MID16 MID17 MID18 MID19 CODE_ERROR sequencer_cosim

* loads of the outputs not used here (gate estimates)
Cload_drv DRV_EN VSS 10f
Cload_step STEP VSS 10f
Cload_clamp CLAMP VSS 10f

.options method=trap klu
.control
set num_threads=1
set wr_vecnames

save v(CLK_INJ) v(OUT) v(RING) v(CODE_ERROR) v(CLK_REF)
tran 100p 2.3u 0 1n uic
rusage totiter tranpoints traniter trantime
wrdata line.dat v(CLK_INJ) v(OUT) v(RING) v(CODE_ERROR)
.endc
.end
