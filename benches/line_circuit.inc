* delay line with the bias mirror, power switches and sequencer, shared by the line and
* line_sweep decks; each deck sets half_period, the half period of the square on CLK_REF
.include $ROOT/benches/sequencer_top.inc
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/power_control.sp

* supplies, 0.5 ohm in each rail
Vdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Vss vss_source 0 0
Rvss vss_source VSS 0.5

.include $ROOT/benches/reference.inc

* CLK_REF, square at series resonance through a kit inverter
Vclk clk_source 0 PULSE({vdd} 0 150n 200p 200p {half_period-200p} {2*half_period})
Rclk clk_source clk_in 1k
Xclk_inv CLK_REF clk_in VDD VSS sg13g2_inv_1

* PD low at 10 ns, START a 20 ns pulse at 100 ns, after the sequencer has left reset
Vpd pd_source 0 PWL(0 {vdd} 10n {vdd} 11n 0)
Rpd pd_source PD 1k
Vstart start_source 0 PULSE(0 {vdd} 100n 1n 1n 20n 1)
Rstart start_source START 1k

Xpower VDD VSS VDD PD PD_SEQ VDD_LINE VDD_TIA VDD_SEQ power_control
Xbias VDD VDD_LINE VSS BIAS_EN IREF VBN0 VBN1 VBN2 VBN3 VBP0 VBP1 VBP2 VBP3 bias_mirror
Xline VDD_LINE VSS LINE_EN CLK_REF RING GATE FALL HALF POL SAMPLE VBN0 VBN1 VBN2 VBP0 VBP1 VBP2
+ BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 LAUNCH0 LAUNCH1 LAUNCH2 LAUNCH_N0 LAUNCH_N1 LAUNCH_N2
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17
+ SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33
+ SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49
+ SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64 SEL65
+ SEL66 SEL67 SEL68 SEL69 SEL70 SEL71 SEL72 SEL73 SEL74 SEL75 SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4
+ SEL_N5 SEL_N6 SEL_N7 SEL_N8 SEL_N9 SEL_N10 SEL_N11 SEL_N12 SEL_N13 SEL_N14 SEL_N15 SEL_N16 SEL_N17
+ SEL_N18 SEL_N19 SEL_N20 SEL_N21 SEL_N22 SEL_N23 SEL_N24 SEL_N25 SEL_N26 SEL_N27 SEL_N28 SEL_N29
+ SEL_N30 SEL_N31 SEL_N32 SEL_N33 SEL_N34 SEL_N35 SEL_N36 SEL_N37 SEL_N38 SEL_N39 SEL_N40 SEL_N41
+ SEL_N42 SEL_N43 SEL_N44 SEL_N45 SEL_N46 SEL_N47 SEL_N48 SEL_N49 SEL_N50 SEL_N51 SEL_N52 SEL_N53
+ SEL_N54 SEL_N55 SEL_N56 SEL_N57 SEL_N58 SEL_N59 SEL_N60 SEL_N61 SEL_N62 SEL_N63 SEL_N64 SEL_N65
+ SEL_N66 SEL_N67 SEL_N68 SEL_N69 SEL_N70 SEL_N71 SEL_N72 SEL_N73 SEL_N74 SEL_N75 MID0 MID1 MID2
+ MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16 MID17 MID18 MID19
+ MID_N0 MID_N1 MID_N2 MID_N3 MID_N4 MID_N5 MID_N6 MID_N7 MID_N8 MID_N9 MID_N10 MID_N11 MID_N12
+ MID_N13 MID_N14 MID_N15 MID_N16 MID_N17 MID_N18 MID_N19 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 OUT CLK_INJ delay_line
Xsequencer VDD_SEQ VSS CLK_REF CLK_INJ START PD_SEQ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13
+ Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 BIAS_EN TIA_EN TIA_HOLD
+ TIA_RUN LINE_EN GATE RING FALL HALF SAMPLE BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 LAUNCH0
+ LAUNCH1 LAUNCH2 LAUNCH_N0 LAUNCH_N1 LAUNCH_N2 POL DRV_EN STEP CLAMP PIERCE_EN LOADS PIERCE_HOLD
+ READY SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32
+ SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48
+ SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64
+ SEL65 SEL66 SEL67 SEL68 SEL69 SEL70 SEL71 SEL72 SEL73 SEL74 SEL75 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ SEL_N4 SEL_N5 SEL_N6 SEL_N7 SEL_N8 SEL_N9 SEL_N10 SEL_N11 SEL_N12 SEL_N13 SEL_N14 SEL_N15 SEL_N16
+ SEL_N17 SEL_N18 SEL_N19 SEL_N20 SEL_N21 SEL_N22 SEL_N23 SEL_N24 SEL_N25 SEL_N26 SEL_N27 SEL_N28
+ SEL_N29 SEL_N30 SEL_N31 SEL_N32 SEL_N33 SEL_N34 SEL_N35 SEL_N36 SEL_N37 SEL_N38 SEL_N39 SEL_N40
+ SEL_N41 SEL_N42 SEL_N43 SEL_N44 SEL_N45 SEL_N46 SEL_N47 SEL_N48 SEL_N49 SEL_N50 SEL_N51 SEL_N52
+ SEL_N53 SEL_N54 SEL_N55 SEL_N56 SEL_N57 SEL_N58 SEL_N59 SEL_N60 SEL_N61 SEL_N62 SEL_N63 SEL_N64
+ SEL_N65 SEL_N66 SEL_N67 SEL_N68 SEL_N69 SEL_N70 SEL_N71 SEL_N72 SEL_N73 SEL_N74 SEL_N75 MID0 MID1
+ MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16 MID17 MID18
+ MID19 MID_N0 MID_N1 MID_N2 MID_N3 MID_N4 MID_N5 MID_N6 MID_N7 MID_N8 MID_N9 MID_N10 MID_N11
+ MID_N12 MID_N13 MID_N14 MID_N15 MID_N16 MID_N17 MID_N18 MID_N19 CODE_ERROR sequencer

* loads of the outputs not used here (gate estimates)
Cload_drv DRV_EN VSS 10f
Cload_step STEP VSS 10f
Cload_clamp CLAMP VSS 10f
Cload_tia VDD_TIA VSS 1p

.options method=trap klu
.control
set num_threads=1
set wr_vecnames
set line = xline
save v(xline.flop_clock) v(xline.tapb20) v(xline.tapb21) v(xline.tapb22) v(xline.tapb23) v(xline.tapb24) v(xline.tapb25) v(xline.tapb26) v(xline.tapb27) v(xline.tapb28) v(xline.tapb29) v(xline.tapb30) v(xline.tapb31) v(xline.tapb32) v(xline.tapb33) v(xline.tapb34) v(xline.tapb35) v(xline.tapb36) v(xline.tapb37) v(xline.tapb38) v(xline.tapb39) v(xline.tapb40) v(xline.tapb41) v(xline.tapb42) v(xline.tapb43) v(xline.tap44) v(xline.tap45) v(xline.tap46) v(xline.tap47) v(xline.tap48) v(xline.tap49) v(xline.tap50) v(xline.tap51) v(xline.tap52) v(xline.tap53) v(xline.tap54) v(xline.tap55) v(xline.tap56) v(xline.tap57) v(xline.tap58) v(xline.tap59) v(xline.tap60) v(xline.tap61) v(xline.tap62) v(xline.tap63) v(xline.tap64) v(xline.tap65) v(xline.tap66) v(xline.tap67) v(xline.tap68) v(xline.tap69) v(xline.tap70) v(xline.tap71) v(xline.tap72) v(xline.tap73) v(xline.tap74) v(xline.tap75)
save v(CLK_INJ) v(OUT) v(RING) v(CODE_ERROR) v(CLK_REF) v(VDD_LINE) v(START) v(DRV_EN) v(BANK2) i(Vdd)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(Q16) v(Q17) v(Q18) v(Q19) v(Q20) v(Q21) v(Q22) v(Q23) v(Q24) v(Q25) v(Q26) v(Q27) v(Q28) v(Q29) v(Q30) v(Q31)
+ v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15) v(SEL16) v(SEL17) v(SEL18) v(SEL19) v(SEL20) v(SEL21) v(SEL22) v(SEL23) v(SEL24) v(SEL25) v(SEL26) v(SEL27) v(SEL28) v(SEL29) v(SEL30) v(SEL31) v(SEL32) v(SEL33) v(SEL34) v(SEL35) v(SEL36) v(SEL37) v(SEL38) v(SEL39) v(SEL40) v(SEL41) v(SEL42) v(SEL43) v(SEL44) v(SEL45) v(SEL46) v(SEL47) v(SEL48) v(SEL49) v(SEL50) v(SEL51) v(SEL52) v(SEL53) v(SEL54) v(SEL55) v(SEL56) v(SEL57) v(SEL58) v(SEL59) v(SEL60) v(SEL61) v(SEL62) v(SEL63) v(SEL64) v(SEL65) v(SEL66) v(SEL67) v(SEL68) v(SEL69) v(SEL70) v(SEL71) v(SEL72) v(SEL73) v(SEL74) v(SEL75)
* The maximum step is 200 ps, as in every crystal bench. With 1 ns the run stopped on
* "Timestep too small" at 993 ns at typ, and at 808 ns and 1.16 us on a trial netlist; with
* 200 ps it ran through at every corner (2026-12-21).
tran 1n 1.8u 0 200p uic
rusage totiter tranpoints traniter trantime
* supply current of the line, mirror, power switches and sequencer gates, START to the end
meas tran idd_line avg i(Vdd) from=100n to=1.8u
let idd_line_ua = -1e6*idd_line
echo "idd_line_ua = $&idd_line_ua"
wrdata line.dat v(CLK_INJ) v(OUT) v(RING) v(CODE_ERROR) v(CLK_REF) v(VDD_LINE) v(START) v(DRV_EN)
* the codes move only at CLK_REF edges, so the 1 ns output grid keeps them
linearize v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(Q16) v(Q17) v(Q18) v(Q19) v(Q20) v(Q21) v(Q22) v(Q23) v(Q24) v(Q25) v(Q26) v(Q27) v(Q28) v(Q29) v(Q30) v(Q31) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15) v(SEL16) v(SEL17) v(SEL18) v(SEL19) v(SEL20) v(SEL21) v(SEL22) v(SEL23) v(SEL24) v(SEL25) v(SEL26) v(SEL27) v(SEL28) v(SEL29) v(SEL30) v(SEL31) v(SEL32) v(SEL33) v(SEL34) v(SEL35) v(SEL36) v(SEL37) v(SEL38) v(SEL39) v(SEL40) v(SEL41) v(SEL42) v(SEL43) v(SEL44) v(SEL45) v(SEL46) v(SEL47) v(SEL48) v(SEL49) v(SEL50) v(SEL51) v(SEL52) v(SEL53) v(SEL54) v(SEL55) v(SEL56) v(SEL57) v(SEL58) v(SEL59) v(SEL60) v(SEL61) v(SEL62) v(SEL63) v(SEL64) v(SEL65) v(SEL66) v(SEL67) v(SEL68) v(SEL69) v(SEL70) v(SEL71) v(SEL72) v(SEL73) v(SEL74) v(SEL75)
wrdata codes.dat v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(Q16) v(Q17) v(Q18) v(Q19) v(Q20) v(Q21) v(Q22) v(Q23) v(Q24) v(Q25) v(Q26) v(Q27) v(Q28) v(Q29) v(Q30) v(Q31) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15) v(SEL16) v(SEL17) v(SEL18) v(SEL19) v(SEL20) v(SEL21) v(SEL22) v(SEL23) v(SEL24) v(SEL25) v(SEL26) v(SEL27) v(SEL28) v(SEL29) v(SEL30) v(SEL31) v(SEL32) v(SEL33) v(SEL34) v(SEL35) v(SEL36) v(SEL37) v(SEL38) v(SEL39) v(SEL40) v(SEL41) v(SEL42) v(SEL43) v(SEL44) v(SEL45) v(SEL46) v(SEL47) v(SEL48) v(SEL49) v(SEL50) v(SEL51) v(SEL52) v(SEL53) v(SEL54) v(SEL55) v(SEL56) v(SEL57) v(SEL58) v(SEL59) v(SEL60) v(SEL61) v(SEL62) v(SEL63) v(SEL64) v(SEL65) v(SEL66) v(SEL67) v(SEL68) v(SEL69) v(SEL70) v(SEL71) v(SEL72) v(SEL73) v(SEL74) v(SEL75)
.endc
.include $ROOT/benches/stage_windows.inc
.end
