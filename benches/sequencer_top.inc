* binds the macro's sequencer to the d_cosim model of rtl/sequencer.sv
.include $ROOT/benches/sequencer_cosim.inc
.subckt sequencer VDD VSS CLK_REF CLK_INJ START PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14
+ Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38
+ Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62
+ Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 BIAS_EN TIA_EN TIA_HOLD TIA_RUN LINE_EN GATE RING FALL HALF
+ SAMPLE0 SAMPLE1 SAMPLE2 DRV_EN STEP CLAMP PIERCE_EN LOADS PIERCE_HOLD READY SEL0 SEL1 SEL2 SEL3
+ SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20
+ SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36
+ SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52
+ SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64 SEL65 SEL66 SEL67 SEL68
+ SEL69 SEL70 SEL71 MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14
+ MID15 MID16 MID17 MID18 MID19 CODE_ERROR
Xcosim VDD VSS CLK_REF CLK_INJ START PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40
+ Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 Q64
+ Q65 Q66 Q67 Q68 Q69 Q70 Q71 BIAS_EN TIA_EN TIA_HOLD TIA_RUN LINE_EN GATE RING FALL HALF SAMPLE0
+ SAMPLE1 SAMPLE2 DRV_EN STEP CLAMP PIERCE_EN LOADS PIERCE_HOLD READY SEL0 SEL1 SEL2 SEL3 SEL4 SEL5
+ SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22
+ SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38
+ SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54
+ SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64 SEL65 SEL66 SEL67 SEL68 SEL69 SEL70
+ SEL71 MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16
+ MID17 MID18 MID19 CODE_ERROR sequencer_cosim
.ends sequencer
