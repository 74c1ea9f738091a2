Whole macro with the crystal, START through calibration into the first injection cycles

.include $ROOT/benches/whole_circuit.inc

.control
set num_threads=1
set wr_vecnames
set line = xdut.xline
save v(xdut.xline.flop_clock) v(xdut.xline.tapb20) v(xdut.xline.tapb21) v(xdut.xline.tapb22) v(xdut.xline.tapb23) v(xdut.xline.tapb24) v(xdut.xline.tapb25) v(xdut.xline.tapb26) v(xdut.xline.tapb27) v(xdut.xline.tapb28) v(xdut.xline.tapb29) v(xdut.xline.tapb30) v(xdut.xline.tapb31) v(xdut.xline.tapb32) v(xdut.xline.tapb33) v(xdut.xline.tapb34) v(xdut.xline.tapb35) v(xdut.xline.tapb36) v(xdut.xline.tapb37) v(xdut.xline.tapb38) v(xdut.xline.tapb39) v(xdut.xline.tapb40) v(xdut.xline.tapb41) v(xdut.xline.tapb42) v(xdut.xline.tapb43) v(xdut.xline.tap44) v(xdut.xline.tap45) v(xdut.xline.tap46) v(xdut.xline.tap47) v(xdut.xline.tap48) v(xdut.xline.tap49) v(xdut.xline.tap50) v(xdut.xline.tap51) v(xdut.xline.tap52) v(xdut.xline.tap53) v(xdut.xline.tap54) v(xdut.xline.tap55) v(xdut.xline.tap56) v(xdut.xline.tap57) v(xdut.xline.tap58) v(xdut.xline.tap59) v(xdut.xline.tap60) v(xdut.xline.tap61) v(xdut.xline.tap62) v(xdut.xline.tap63) v(xdut.xline.tap64) v(xdut.xline.tap65) v(xdut.xline.tap66) v(xdut.xline.tap67) v(xdut.xline.tap68) v(xdut.xline.tap69) v(xdut.xline.tap70) v(xdut.xline.tap71) v(xdut.xline.tap72) v(xdut.xline.tap73) v(xdut.xline.tap74) v(xdut.xline.tap75)
save i(Vim) v(XI) v(XO) v(xdut.clk_ref) v(xdut.clk_inj) v(xdut.drv_en) v(READY) v(xdut.code_error) v(START) v(xdut.ring) v(xdut.vdd_line)
save v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16) v(xdut.q17) v(xdut.q18) v(xdut.q19) v(xdut.q20) v(xdut.q21) v(xdut.q22) v(xdut.q23) v(xdut.q24) v(xdut.q25) v(xdut.q26) v(xdut.q27) v(xdut.q28) v(xdut.q29) v(xdut.q30) v(xdut.q31)
save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15) v(xdut.sel16) v(xdut.sel17) v(xdut.sel18) v(xdut.sel19) v(xdut.sel20) v(xdut.sel21) v(xdut.sel22) v(xdut.sel23) v(xdut.sel24) v(xdut.sel25) v(xdut.sel26) v(xdut.sel27) v(xdut.sel28) v(xdut.sel29) v(xdut.sel30) v(xdut.sel31) v(xdut.sel32) v(xdut.sel33) v(xdut.sel34) v(xdut.sel35) v(xdut.sel36) v(xdut.sel37) v(xdut.sel38) v(xdut.sel39) v(xdut.sel40) v(xdut.sel41) v(xdut.sel42) v(xdut.sel43) v(xdut.sel44) v(xdut.sel45) v(xdut.sel46) v(xdut.sel47) v(xdut.sel48) v(xdut.sel49) v(xdut.sel50) v(xdut.sel51) v(xdut.sel52) v(xdut.sel53) v(xdut.sel54) v(xdut.sel55) v(xdut.sel56) v(xdut.sel57) v(xdut.sel58) v(xdut.sel59) v(xdut.sel60) v(xdut.sel61) v(xdut.sel62) v(xdut.sel63) v(xdut.sel64) v(xdut.sel65) v(xdut.sel66) v(xdut.sel67) v(xdut.sel68) v(xdut.sel69) v(xdut.sel70) v(xdut.sel71) v(xdut.sel72) v(xdut.sel73) v(xdut.sel74) v(xdut.sel75)
tran 100p 2.8u 0 200p uic
rusage totiter tranpoints traniter trantime

* Stage codes as the sequencer reads them: the bank 5 ns ahead of CLK_REF edges 11 and 12 after
* START, where it reads the rising and the falling stage-3 code, and the selected tap of each
* stage at the end (-1 for none or several)
let level = vecmax(v(xdut.clk_ref)) / 2
meas tran rise_read when v(xdut.clk_ref)=$&level rise=11 td=101n
meas tran fall_read when v(xdut.clk_ref)=$&level rise=12 td=101n
let rise_index = mean(time lt (rise_read - 5e-9)) * length(time) - 1
let fall_index = mean(time lt (fall_read - 5e-9)) * length(time) - 1
let last = length(time) - 1
let stage3_rise_top = -1
let stage3_fall_top = -1
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if v(xdut.q$j)[rise_index] > level
    let stage3_rise_top = $j
  end
  if v(xdut.q$j)[fall_index] < level
    let stage3_fall_top = $j
  end
end
echo "stage3_rise_top = $&stage3_rise_top"
echo "stage3_fall_top = $&stage3_fall_top"
let stage1_tap = -1
let selected = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  if v(xdut.sel$j)[last] > level
    let stage1_tap = $j - 0
    let selected = selected + 1
  end
end
if selected <> 1
  let stage1_tap = -1
end
echo "stage1_tap = $&stage1_tap"
let stage2_tap = -1
let selected = 0
foreach j 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43
  if v(xdut.sel$j)[last] > level
    let stage2_tap = $j - 20
    let selected = selected + 1
  end
end
if selected <> 1
  let stage2_tap = -1
end
echo "stage2_tap = $&stage2_tap"
let stage3_tap = -1
let selected = 0
foreach j 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75
  if v(xdut.sel$j)[last] > level
    let stage3_tap = $j - 44
    let selected = selected + 1
  end
end
if selected <> 1
  let stage3_tap = -1
end
echo "stage3_tap = $&stage3_tap"
wrdata calibration.dat i(Vim) v(xdut.clk_ref) v(xdut.clk_inj) v(xdut.drv_en) v(READY) v(xdut.code_error) v(START) v(xdut.ring) v(xdut.vdd_line) v(XI) v(XO)
.endc
.include $ROOT/benches/stage_windows.inc
.end
