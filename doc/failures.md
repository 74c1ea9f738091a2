# Design failures and their fixes

Each note gives what failed, why, and what we changed. The TIA's own notes are in doc/tia.md and the Pierce core's in doc/pierce.md.

## Delay elements

**Narrow starving devices lost current at the slow corner.** A starving NMOS of 1u/1u copying the mirror's 2u/1u diode carried 3.5 uA instead of 4.5 uA at slow, and the stage-1 element spread 3:1 between slow and fast. Every starving device is now the mirror's own unit (2u/1u N, 4u/1u P) with m fingers, and the currents follow IREF within about 12%.

**A chain of starved inverters did not track the corners.** With slow input ramps the element delay depended on where the next inverter started to conduct, not only on C V / I. Each half of `delay_cell` is now a starved inverter that charges a cap_cmim ramp, followed by a plain inverter that restores the edge.

**The restored cell was too slow for stage 3.** Four inverters in a row gave 177 ps at typical against the 80 ps target. Stage 3 uses `fine_cell`, two lightly starved inverters sharing one starving pair, at 86 ps.

**Stage-2 elements were 6% slower for rising edges.** Both halves of a cell ramp the same way for a given input edge, so the restoring inverter's trip point sets a rise-fall difference. A P/N ratio of 2.5 in the stage-2 restoring inverters brought it to about 2% at typical (chain bench, 2026-12-20). The rest is left to the two-polarity latch of stage 3.

## Delay line and sequencer

**Delay cells floated in power-down.** With the mirror off, both starving devices were off and the ramp nodes drifted to mid-rail. The delay-line bias pairs now pull VBN to VDD and VBP to VSS in power-down, so every cell rests as a plain buffer, and the diodes are switched away from those lines.

**Mux nodes floated while no leg was selected.** Each mux node has a weak long-channel pull-up. The sequencer keeps every select low until its stage is decoded, so each stage runs its whole length while it is measured, and a link after the selected tap stops the rest of the stage.

**ngspice parameters.** `.param` expressions reject `pi` and unit suffixes such as `25.3m` inside a formula. The benches write the series-resonance frequency as a number.

**Time step control with d_cosim.** ngspice lowers `trtol` to 1 when XSPICE devices are present. Raising it back with `set xtrtol=4` or `7` made the line bench stop with "Timestep too small" at 9 ns, 527 ns and 838 ns in three runs, so the benches keep the default.

## Stage-3 hand-off

**Stage 3 read codes near its bottom.** At typical the rising stage-3 code was 4 and the falling one 12 (line bench, 2026-12-20), where one stage-2 element of remainder should give 10 or more. The stage-2 flops sample their taps directly, while the edge reaches stage 3 only after the stage-2 mux, its keeper load and two inverters, so the remainder that stage 3 sees is about half a nanosecond shorter than the one stage 2 measured. At the slow corner the calibration run ended with code_error set and no injection, and at the fast corner the ring ran 14,900 ppm fast (calibration, 2026-12-20), where stage 2 also spans only 2.15 of its elements against the 2.3 planned (chain bench). The fix the plan already names is to feed each flop through a replica of its mux leg and of the path after it; it is not built yet.

## TIA hold

**The hold ended before the TIA had settled.** Once the bias mirror drove the starving devices fully on in power-down, the TIA's four-cell hold timer ran fast while the bias came up, and the hold lasted 19 ns instead of about 30. In the calibration run at typical (2026-12-20, before the fix) the CLK_REF periods over edges 3 to 8 were up to 0.6 ns short of the crystal's zero-crossing period while the gain stage's baseline settled. The timer cells now carry larger timing capacitors (cside 9u), and the hold is 51 ns in tia_step at typical.

## Simulation cost

The whole-circuit bench does not fit CI. The delay-line bench spent 805 s of CPU on its first 1.19 us (36,338 Newton iterations, 18.5 ms each, 29% of the time points rejected), and the calibration run of the whole circuit took 40.7 minutes for 2.5 us (84,425 iterations, 28.8 ms each, typical, 2026-12-20). Profiling on short runs of the line bench showed that device evaluation of the about 2,600 PSP transistors takes 83% of the CPU time, at about 8 us per device and iteration, and that the d_cosim sequencer and its bridges cost nothing measurable; Verilator in place of Icarus changed nothing. KLU made the matrix factorisation 3.4 times faster (about 15% of the total), and trapezoidal integration needed 26% fewer iterations than Gear on the line bench, so both are used. At that rate the full whole-circuit run of 11.8 us needs two to three hours on one thread, so `top` and `line` are in `benches/long-runs.toml` (`make tt`, `make corners`, `make mc`), their rows stand in signoff/pending, and CI runs the `calibration` bench, the same circuit from START into the first injection cycles, at every corner.
