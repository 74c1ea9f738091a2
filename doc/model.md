# Real-number model

`model/period_latch_model.sv` follows the macro from START to the Pierce core's steady state in Icarus Verilog, fast enough to sweep (about a second a run). It takes every figure it needs from the block benches at the same corner, so a corner of the model is a corner of the circuit, not a separate guess.

## What it models

The crystal is its motional branch (Lm, Cm, Rm) with C0 and the capacitance of each pin, integrated in real time through the START step, the ringing and the injection. Between source changes the circuit is linear, so each step applies the exact transfer matrix of that step, and a 100-cycle injection keeps its phase to well under a ppm.

| Part | In the model | From |
|---|---|---|
| START step | XI held by the TIA and XO pulled to VSS, a step of VDD plus V_M | tia_noise (vm_v) |
| TIA | each CLK_REF edge at a zero crossing of the motional current plus the TIA's delay, with its rms edge jitter from a seeded generator | tia_noise (jitter_ps), tia_step (hold, edge delay) |
| Sequencer | the schedule of rtl/sequencer.sv: four blanked edges, stages 1 and 2 launched on edges 5 and 7, stage 3 on edge 9 and on the falling edge after 10, ring closed on edge 12 | rtl/sequencer.sv |
| Delay line | rising and falling element delays of each stage; stages 1 and 2 hand on the tap below the highest reached, stage 3 is counted on both polarities and the ring carries the mean code plus half an element | chain |
| Fixed delays | the launch path ahead of stage 1 and the hand-offs into stages 2 and 3 | the transistor line's codes (see below) |
| Injection | 100 cycles of CLK_INJ, XI and XO driven in antiphase between VSS and VDRV, each through the driver's output resistance; the Pierce loads connect at the first drive edge | driver (vdrv_level, rdrv_rise_ohm, rdrv_fall_ohm) |
| Pierce core | the envelope moves with (R_neg - Rm) / (2 Lm), with R_neg read from tables at 0.3, 0.6, 1.0 and 1.5 of the steady amplitude at run and at start bias, the start bias cut when a filtered detector passes trip_frac of the steady amplitude, and the XI bias point settling with tau_bias | pierce |
| Energy | each block's supply current over its phase, and the driver's energy from its integrated current | tia_noise (idd_ma), line (idd_line_ua), pierce (i_run_ua, i_start_ua) |

The CLK_OUT buffer and the idle mirror after READY are not measured by any bench yet, so the model keeps its own estimates for them (0.3 mA and 20 uA). The steady amplitude is the pierce bench's im_ss_ua, which its short runs read about 18% low near the target (169 uA at typical, where the long settling run settles at about 205 uA, Pierce core record). The model's window of 10% around the steady state therefore sits around the short runs' reading, and the R_neg tables are shifted, with the bias path's time constant, so that they cross Rm there.

The fixed delays need a word. The codes the line decides depend on the launch path ahead of stage 1 and on the replicated hand-offs, which no block bench times. The model bench therefore takes them from the transistor line run at the same corner: the fixed delays are set so that one series-resonance period lands in the middle of the element each transistor code names, and are kept for every later run, so a sweep of the crystal moves the codes as it would on the circuit. The model then decides the same stage-1 and stage-2 codes and the same mean stage-3 code. What it cannot know is where inside the last fine element the period fell, so its own injection error is the error of an ideal line with the transistor element delays.

## The model bench

`benches/model.tcl` is signoff's `model` bench. At its corner it runs tia_noise, chain, tia_step, driver, pierce and line through signoff's header and netlist (the TIA core is its extraction), writes the parameters to `model.par` in its run folder, and runs the model four times:

| Run | Injection error | Figures |
|---|---|---|
| noiseless | the model's own line | model_inj_error_ppm, agreement_ppm, startup_cycles_noiseless, energy_nj and its parts |
| widened low and high | forced to the transistor line's error minus and plus three sigma of the latched period | startup_cycles (the larger of the two) |
| seeded | the model's own line with jitter (seed jitter_seed) | startup_cycles_seeded |

The latched period's sigma is that of two edges, the square root of two times the TIA's rms edge jitter. The widened runs start from the transistor line's error rather than the model's, because the model places the period in the middle of its last element.

agreement_ppm is the model's noiseless injection error against the transistor line's at the same corner. With the codes matched, it is the transistor line's error beyond the model's, that is the quantisation residue plus every effect the model leaves out (the ring running at a different edge activity than the latch, the closure against its replica, the supply). It must stay within 500 ppm.

`make model` runs the bench at typical (CORNER=slow or fast for the others), and `make xtal-sweep` runs the model over the injection error and over Lm, Cm and Rm from the parameters of the last typical run.

## Results

From the model benches of the clean-clone CI run of commit fc2f913 (2026-12-23), noiseless unless the row says otherwise.

| Figure | typ | slow | fast |
|---|---|---|---|
| Codes of stages 1 / 2 / 3 (rising, falling) | 9 / 14 / 13, 14 | 7 / 10 / 10, 12 | 11 / 14 / 12, 18 |
| START to injection enable (cycles) | 12.72 | 12.85 | 12.66 |
| Ringing after the step (uA) | 1.11 | 1.00 | 1.24 |
| Motional current at the end of injection, at the model's own injection error (uA) | 178 | 163 | 187 |
| Steady state, from the pierce bench (uA) | 169 | 169 | 213 |
| Model injection error (ppm) | -20 | +29 | -0.4 |
| Transistor line's injection error (ppm) | +23 | -161 | -317 |
| agreement_ppm (limit 500) | 43 | 190 | 316 |
| Sigma of the latched period (ppm) | 979 | 1,091 | 1,011 |
| startup_cycles, widened low / high | 110 / 116 | 676 / 580 | 1,014 / 936 |
| startup_cycles (limit 3000) | 116 | 676 | 1,014 |
| startup_cycles_noiseless | 98.1 | 105.7 | 295 |
| startup_cycles_seeded (seed jitter_seed) | 98.1 | 106.2 | 308 |
| energy_nj (limit 100 at typ) | 34.3 | 17.5 | 79.6 |
| Wall time of the bench, block benches one after another (s) | 5,856 | 5,856 | 5,616 |

The model's stage-3 codes are those it decides with the fitted fixed delays; the transistor line decided 13 and 14 at typ, 10 and 12 at slow and 15 and 15 at fast, and the model's mean stage-3 code matches the line's. The line's rising and falling stage-3 codes now sit within two of each other, because its cells do not invert, and its error is within 317 ppm at the three corners. Almost all of the bench's time goes to the pierce bench (2,392 s at typ) and the transistor line (2,539 s), which the bench now runs side by side with its other block benches.

### The steady state the model is given

The model takes the Pierce core's steady state and its run-bias R_neg table from the pierce bench, whose short runs read the steady state about 18% low (169 uA at typical, where the settling runs give 205 and 206 uA, Pierce core record). The start-up figures above are therefore measured against a target that is too low. To see how much that matters, the model was run by hand on 2026-12-22 with the typical parameters of the clean-clone CI run of 3460f76 and the settled figures in their place (im_ss 205 uA, R_neg at run bias 340, 268 and 100 ohm at 0.3, 0.6 and 1.0 of it, trip_frac 0.80, script not kept): start-up took 387 cycles noiseless and 1,050 and 1,365 cycles at the widened low and high errors, and the noiseless energy was 52.0 nJ. Both stay within their limits at typical. At slow the settling run from 1.2 of the target (pierce-settle-slow-1p2, Pierce core record) gives 184 uA. With that in place (R_neg 360, 257 and 100 ohm at 0.3, 0.6 and 1.0 of it, the slow trip_frac of 0.74 kept as a share of it), start-up took 132 cycles noiseless and 3,364 and 2,059 cycles at the widened low and high errors. A first hand run with 205 uA assumed at slow, before that settling run, gave 3,467 cycles at the low end. The low end, -12,046 ppm, came from the transistor line's -8,771 ppm at slow before the line's stage-3 rework. The line now gives -161 ppm at slow, and these hand runs have not been repeated with it. signoff/pending lists this as startup_steady_state.
