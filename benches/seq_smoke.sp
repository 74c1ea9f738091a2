Sequencer smoke test in d_cosim

.include $ROOT/benches/sequencer_cosim.inc

* Supplies
Vdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Vss vss_source 0 0
Rvss vss_source VSS 0.5

* CLK_REF, 10.006 MHz square through a kit inverter
Vref ref_source 0 PULSE(0 {vdd} 0 1n 1n 48.97n 99.94n)
Rref ref_source ref_in 1k
Xref CLK_REF ref_in VDD VSS sg13g2_inv_1

* START pulse and PD
* PD is held high for the first 100 ns, because the START latch has no reset but PD and would
* otherwise start unknown, as a flop does on silicon at power-up.
Vstart start_source 0 PULSE(0 {vdd} 200n 1n 1n 20n 1)
Rstart start_source START 1k
Vpd pd_source 0 PULSE({vdd} 0 100n 1n 1n 1 2)
Rpd pd_source PD 1k

* Thermometer codes
* Stage 1 reaches tap 12 and stage 2 tap 9, which selects their taps 11 and 8 and midpoint 5.
* Stage 3 reads 10 on the rising edge and 27 on the falling one, which selects its tap 19 with
* HALF low.
Vq_high q_high_source 0 {vdd}
Rq_high q_high_source q_high 1k
Vq_low q_low_source 0 0
Rq_low q_low_source q_low 1k

* CLK_INJ stand-in
* inj_time counts microseconds from RING (1 mA into 1 nF). The square starts low at a quarter
* period before its first rising edge, which comes 50 ns after RING.
Binj_time 0 inj_time I = v(RING) > {vdd/2} ? 1m : 0
Cinj_time inj_time 0 1n
Rinj_time inj_time 0 1T
Binj inj_source 0 V = {vdd} * 0.5 * (1 + tanh(20 * (v(inj_time) < 0.025 ? -1 : -cos(2 * pi * 10 * (v(inj_time) - 0.025)))))
Rinj inj_source CLK_INJ 1k

Xsequencer VDD VSS CLK_REF CLK_INJ START PD q_high q_high q_high q_high q_high q_high q_high
+ q_high q_high q_high q_high q_high q_high q_low q_low q_low q_low q_low q_low q_low q_high
+ q_high q_high q_high q_high q_high q_high q_high q_high q_high q_low q_low q_low q_low q_low
+ q_low q_low q_low q_low q_low q_low q_low q_low q_low q_high q_high q_high q_high q_high
+ q_high q_high q_high q_high q_high q_high q_low q_low q_low q_low q_low q_low q_low q_low
+ q_low q_low q_low q_low q_low q_low q_low q_low q_low BIAS_EN TIA_EN TIA_HOLD TIA_RUN LINE_EN
+ GATE RING FALL HALF SAMPLE0 SAMPLE1 SAMPLE2 DRV_EN STEP CLAMP PIERCE_EN LOADS PIERCE_HOLD
+ READY SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30
+ SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45
+ SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60
+ SEL61 SEL62 SEL63 SEL64 SEL65 SEL66 SEL67 SEL68 SEL69 SEL70 SEL71 MID0 MID1 MID2 MID3 MID4
+ MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16 MID17 MID18 MID19
+ CODE_ERROR sequencer_cosim

* Gate load estimates
Cbias_en BIAS_EN VSS 10f
Ctia_en TIA_EN VSS 10f
Ctia_hold TIA_HOLD VSS 10f
Ctia_run TIA_RUN VSS 10f
Cline_en LINE_EN VSS 10f
Cgate GATE VSS 10f
Cring RING VSS 10f
Cfall FALL VSS 10f
Chalf HALF VSS 10f
Csample0 SAMPLE0 VSS 10f
Csample1 SAMPLE1 VSS 10f
Csample2 SAMPLE2 VSS 10f
Cdrv_en DRV_EN VSS 10f
Cstep STEP VSS 10f
Cclamp CLAMP VSS 10f
Cpierce_en PIERCE_EN VSS 10f
Cloads LOADS VSS 10f
Cpierce_hold PIERCE_HOLD VSS 10f
Cready READY VSS 10f
Ccode_error CODE_ERROR VSS 10f

* Figures
Bready_flag ready_flag 0 V = v(READY) > {vdd/2} ? 1 : 0
Btime_us time_us 0 V = time * 1e6
Bcode_flag code_flag 0 V = v(CODE_ERROR) > {vdd/2} ? 1 : 0
Bselect_flag select_flag 0 V = (v(SEL11) + v(SEL28) + v(SEL63) + v(MID5) > {3.5*vdd}) && (v(HALF) < {vdd/2}) ? 1 : 0
.meas tran ready_us find v(time_us) when v(ready_flag)=0.5 rise=1
.meas tran code_error find v(code_flag) at=11.9u
.meas tran selects_ok find v(select_flag) at=11.9u

.control
set num_threads=1
set wr_vecnames
save v(clk_inj) v(drv_en) v(ready_flag) v(code_flag) v(select_flag) v(time_us)
tran 0.1n 12u 0 1n
wrdata seq_smoke.dat v(clk_inj) v(drv_en)
.endc

.end
