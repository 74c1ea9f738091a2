Delay line with the bias mirror, power switches and sequencer, fed a square at series resonance

* crystal period: series resonance of Lm 25.3 mH and Cm 10 fF
.param fs=10.0059855e6
.param half_period={0.5/fs}

.include $ROOT/benches/line_circuit.inc
