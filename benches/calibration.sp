Whole macro with the crystal, START through calibration into the first injection cycles

.include $ROOT/benches/whole_circuit.inc

.control
set num_threads=1
set wr_vecnames
save i(Vim) v(XI) v(XO) v(xdut.clk_ref) v(xdut.clk_inj) v(xdut.drv_en) v(READY) v(xdut.code_error) v(START) v(xdut.ring) v(xdut.vdd_line)
tran 100p 2.8u 0 200p uic
rusage totiter tranpoints traniter trantime
wrdata calibration.dat i(Vim) v(xdut.clk_ref) v(xdut.clk_inj) v(xdut.drv_en) v(READY) v(xdut.code_error) v(START) v(xdut.ring) v(xdut.vdd_line) v(XI) v(XO)
.endc
.end
