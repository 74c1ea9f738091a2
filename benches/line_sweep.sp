Delay line with the bias mirror, power switches and sequencer, fed a square one period_shift longer than series resonance

* period_shift comes from signoff sim --at, for the recorded sweeps of the input period
.param fs=10.0059855e6
.param half_period={0.5/fs + period_shift/2}

.include $ROOT/benches/line_circuit.inc
