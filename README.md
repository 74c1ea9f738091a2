# period-latch

period-latch is a quick-start 10 MHz crystal oscillator macro for duty-cycled radios, on IHP SG13G2 with sg13_lv devices only (1.08 to 1.32 V, -40 to 85 C). A voltage step rings the crystal, a transimpedance amplifier squares the ringing, and a three-stage current-starved delay line latches one ringing period. The line then closes into a ring, and the XOR of its output with its midpoint tap drives the crystal at the latched period for 100 cycles before a Pierce core takes over. There is no trim.

```
         VDD,VDDA VDRV   IREF                          START  PD
             |     |      |                              |     |
        +----+-----+------+------------------------------+-----+----+
        |  power_control: headers, reset   bias_mirror --> line, pierce|
        |                                                            |
  XI ---+------- tia: core -> gain stage -> squarer --CLK_REF--+     |
        |                                          CLK_OUT <---+     |
        |   delay_line: 3 stages, sampler bank, muxes, ring, XOR     |
        |             ^ CLK_REF            | Q[27:0]   | CLK_INJ     |
        |             |          sequencer (SystemVerilog)           |
        |             |           decoders, switch control, timer    |
  XI,XO +--- injection_driver (on VDRV): antiphase drive, step, clamp|
  XI,XO +--- pierce_core: starved core, amplitude loop, cmim loads   |
        +------------------------------------------------------------+
```

## Results

The TIA core is drawn, and every bench that holds it simulates its extraction (capacitance only); every other block is a schematic with estimated wire loads. The figures come from `signoff sim` runs of 2026-12-21 and 2026-12-22, as the Run column says; the whole-circuit runs named pshunt-* ran on the netlists of this commit. The line's own figures (runs tg-*) predate the TIA core's extraction, the analog supply pair and the reference model of this commit. The specification's limits are in `signoff/period-latch.limits.toml`; what is not met or not run yet is listed in `signoff/pending`.

| Figure | Limit | typ | slow | fast | Bench, run |
|---|---|---|---|---|---|
| Injection error, delay line alone, no mismatch (ppm) | within 2000 | +348 | -7,219 (unmet) | -411 | line, runs tg-typ, -slow, -fast |
| Delay line alone: selected taps of stages 1 / 2 / 3 | inside each range | 9 / 9 / 24 | 7 / 7 / 9 | 11 / 10 / 22 | line, runs tg-* |
| Delay line alone: stage-3 rising / falling top tap | 1 to 26 | 26 / 22 | 11 / 7 | 23 / 20 | line, runs tg-* |
| Delay line alone: rising against falling loop delay (ppm) | | -3,802 | -27,531 | +763 | line, runs tg-* |
| Line's switched rail, ring against stage-3 latch (uV) | within 100 | +62 | +51 | +69 | line, runs tg-* |
| Delay line with mismatch, ten samples a corner: decoded / within 2000 ppm | ten / ten | 8 / 5 (unmet) | 3 / 0 (unmet) | 6 / 1 (unmet) | line, line mismatch record (superseded: commit fa0bf54, before the bias-line gates, not recounted) |
| Whole circuit into the first injection cycles: decoded | 1 | 1 | 1 | 1 | calibration, runs pshunt-typ, -slow, -fast |
| Injection error over the first injection cycles (ppm) | within 2000 | -976 | -6,869 (unmet) | -1,600 | calibration, runs pshunt-* |
| START to injection enable (crystal cycles) | at most 16 | 12.26 | 12.98 | 11.76 | calibration, runs pshunt-* |
| CLK_INJ over injection cycles 2 to 12 against the latched loop delay (ps) | within 100 | +30 | +714 (unmet) | +175 (unmet) | calibration, runs pshunt-* |
| CLK_REF periods latched by stage 3 against the crystal's zero-crossing period, rising / falling (ps) | within 20 | +9.9 / -7.3 | +6.4 / +1.8 | +0.1 / -3.1 | calibration, runs pshunt-* |
| Line's switched rail, injection cycles 2 to 12 against the stage-3 latch (uV) | within 100 | +63.3 | +52.6 | +69.8 | calibration, runs pshunt-* |
| Motional ringing after the START step (uA) | at least 0.9 | 1.22 | 1.08 | 1.36 | calibration, runs pshunt-* |
| Ringing frequency against series resonance (ppm) | within 200 | +69 | +79 | +88 | calibration, runs pshunt-* |
| Stage-1 element, rising / falling (ns) | | 7.71 / 7.80 | 9.28 / 9.35 | 6.71 / 6.80 | chain, lead-chain-* |
| Stage-2 element, rising / falling (ps) | | 917 / 938 | 1336 / 1347 | 698 / 783 | chain, lead-chain-* |
| Fine element, rising / falling (ps) | mean at most 110 | 103.2 / 95.2 | 148.7 / 154.5 (unmet) | 71.0 / 68.5 | chain, lead-chain-* |
| Stage 1 span (ns) | at least 115 | 155.1 | 186.3 | 135.0 | chain, lead-chain-* |
| Stage 2 / stage 3 span (elements of the stage before) | at least 2.3 | 2.87 / 2.99 | 3.46 / 3.16 | 2.63 / 2.64 | chain, lead-chain-* |
| TIA rms edge jitter, estimated from .noise, extracted core (ps) | at most 90 | 69.2 | 77.3 | 71.4 | tia_noise, run x-noise-corners |
| The same at 1.08 V and 85 C, ss / ff (ps) | at most 90 | | 85.7 | 86.7 | tia_noise, run x-crossings-tia |
| TIA loop phase margin, extracted core (deg) | at least 55 | 84.0 | 84.7 | 84.9 | tia_loop, run x-loop-corners |
| The same at 1.08 V and 85 C, ss / ff (deg) | at least 55 | | 84.1 | 83.8 | tia_loop, run x-loop-corners |
| TIA with the driver and an idle Pierce core: CLK_REF periods stage 3 latches, rising / falling, against the crystal (ps) | within 20 | 1.4 / 0.8 | 5.0 / 2.2 | -1.5 / -2.4 | tia_step, runs b4-tstep3-* |
| TIA hold after EN (ns) | 30 to 60 | 40.9 | 53.5 | 33.1 | tia_step, runs b4-tstep3-* |
| Power-down current, VDD, VDDA, VDRV and IREF each by magnitude (uA) | at most 2 at fast | | | 1.51 | pd, run fin-pd |
| Current into IREF in power-down through the stopped reference's 10 MOhm (uA) / V(IREF) (V) | | | | 0.12 / 0.10 | pd, run fin-pd |
| XI / XO below VDD at START after 30 us out of power-down (mV) | at most 50 | | | 0.30 / 0.28 | pd_release, run fin-rel |
| Motional ringing after that START (uA) | at least 0.9 | | | 1.18 | pd_release, run fin-rel |
| Bare crystal frequency error / Q error at the benches' step | within 20 ppm / 1% | -13.2 ppm / 0.15% | same | same | xtal, doc/tia.md |
| Sequencer bench, failed checks of 3,278,998 | 0 | 0 | | | logic (Icarus) |
| Sequencer reset test, unknown output bits | 0 | 0 | | | logic (Icarus) |

The whole-circuit bench `top` (START to the end of injection) has not been run on this design: its cost is about two and a half hours on one thread by the calibration bench's rate (see below), so it stays in `make tt` and `make corners`, and CI runs the `calibration` bench, the same circuit into the first injection cycles. The TIA, the injection driver and the Pierce core sit on a supply pair of their own (VDDA, VSSA). On the shared pair the line's current bursts moved the on-chip rails, and through the crystal's C0 that moved CLK_REF's edges, so stage 3 latched rising periods 35 to 84 ps short (failure notes, Crystal pins and rails); they are now within 10 ps at every corner. At slow the ring runs 714 ps longer than the loop delay that stage 3 latched. That has two known causes. The line carries twice as many edges while it is latched as while it rings, and its cells run faster the more edges are in flight. The ring's closure is also slower than its replica in the launch path (failure notes, Delay line and sequencer). The fast corner decodes with little margin. A bench reference 0.65% lower (without its 10 MOhm output resistance) pushed the rising stage-3 code over the top of stage 3, and code_error was raised (failure notes, Crystal pins and rails). The line's own figures are from runs before these changes. Its thirty mismatch samples (line mismatch record, before the bias-line gates, superseded) decoded in 17 cases and met 2,000 ppm in 6; they are not in CI, because signoff would run them before the calibration bench and CI would then take about two hours. The Pierce core, driver and mirror figures are in doc/pierce.md, the blocks' benches and doc/crossings.md.

## Getting started

The tools are those of this machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, KLayout, netgen, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`, and gnuplot for the plots. The sign-off command `signoff` is a tool the project needs; it runs every bench at the corners and judges each figure against the specification. Only a run that ends in SIGNOFF PASS is signed off.

```
make tt      # whole circuit at typical, START to the end of injection (hours of CPU)
make test    # Tcl measurement and model tests, ending with 'N passed, N failed'
make model   # block benches at typical, then the real-number model (CORNER=slow or fast)
```

`make corners` repeats the whole-circuit bench at slow and fast, and `make mc` runs the delay line with signoff's fixed mismatch draw, ten samples at every corner; these three use `benches/long-runs.toml`, because their runs take hours. `make sweep-fine` runs the delay line with its input period swept over one fine element in 10 ps steps at typical (`benches/sweeps.toml`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (crossings record). `make layout` draws the TIA core in Magic (`layout/tia_core.tcl`) and runs its sign-off, DRC, LVS and the loop bench on its extraction (`signoff/tia-core.toml`), and `make layout-png` renders `doc/tia_core.png` from the GDS. `make model` runs the model bench at one corner (`CORNER=typ`, `slow` or `fast`): the block benches and the delay line on transistors, then the real-number model in Icarus (doc/model.md). `make xtal-sweep` runs the model over the injection error and the crystal's motional parameters from the parameters of the last typical model run, `make pierce-settle` runs the Pierce core with the crystal until its envelope settles, and `make plots` draws the datasheet's plots with gnuplot. `make logic` runs the sequencer's self-checking bench and reset test, `make flow` takes the sequencer through the kit's OpenROAD flow, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, for the delay line, the sequencer, the bias mirror and the power control |
| VDDA, VSSA | supply | the same supply, on pins of its own, for the TIA, the injection driver and the Pierce core, so the line's current bursts stay off the crystal pins. They must have pads and bond wires of their own and meet VDD and VSS only at the board supply, with at most 50 mOhm shared in each path; VDD and VDDA are one supply, applied and removed together, and VDRV must not come up before VDDA |
| VDRV | supply | drive reference for the injection driver, about 0.76 V |
| IREF | input | reference current, 10 uA nominal, sunk to VSS by the bias mirror. The reference must be off while PD is high, because a current source cannot be stopped by a switch in the macro's branch; the system's bias block powers down with the macro |
| START | input | rising edge starts the crystal, at least 50 ns after PD falls |
| PD | input | power-down, high for at least 0.5 ms between runs |
| XI, XO | analog | crystal pins |
| CLK_OUT | output | the squared oscillation |
| READY | output | high once the Pierce core has taken over |

## TIA core layout

The TIA core is the first block drawn. `layout/tia_core.tcl` draws it in Magic from the kit's devices, and every bench of the macro simulates its extraction (capacitance only). doc/tia.md describes the layout.

![tia_core layout](doc/tia_core.png)

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `delay_line.sp` is generated by `scripts/gen_delay_line.tcl` |
| rtl/ | the sequencer and its d_cosim wrapper |
| layout/ | the Magic script that draws the TIA core, and the KLayout script that renders its picture; the GDS and the extraction stay in build/ |
| benches/ | ngspice testbenches and their Tcl post scripts; the sequencer's bindings (`sequencer_*.inc`) are generated by `scripts/gen_sequencer_netlists.tcl` |
| model/ | the real-number model (`period_latch_model.sv`, Icarus) and its Tcl glue |
| scripts/ | Tcl measurement code, the netlist generators, the synthesis and flow scripts, the crystal sweep and the plot scripts (gnuplot) |
| signoff/ | the sign-off configurations (the macro's, and the drawn TIA core's), the locked limits and the pending list |
| tests/ | Tcl tests of the measurement code, the post scripts and the model; the planted faults in tests/faults/; test inputs in tests/cases/ |
| doc/ | the datasheet, design notes, the design review, the failure notes and the records of the long runs (crossings, line mismatch, Pierce settling, crystal sweep) |

## CPU time of the benches

One thread, schematic, on this machine with other runs beside it (2026-12-21).

| Bench | Simulated | MOS instances | CPU time |
|---|---|---|---|
| line | 1.8 us, line, mirror, power switches and sequencer in d_cosim, 200 ps maximum step | 1,678 | 14.4 min at typ (84,564 iterations, 22,337 time points), 12.9 min at slow (73,305, 19,371) and 15.4 min at fast (90,753, 24,068), runs oline-* (before the bias-line gates); 10 min a sample in the plan |
| calibration | 2.8 us, whole circuit with d_cosim | 1,971 with the extracted TIA core | 33.3 min at typ (147,572 iterations, 38,322 time points), 28.4 min at slow (122,295, 31,972) and 35.3 min at fast (155,910, 40,675), runs pshunt-* with up to nine runs side by side |
| top | 12.2 us, whole circuit with d_cosim | 1,971 | not run; about two and a half hours by the rate of the calibration runs pshunt-*, against 75 minutes in the plan |
| pd | 2 us, whole macro in power-down with the sequencer's gates | about 11,000 with the gates | 5.2 min at fast (749 iterations) |
| pd_release | 30.45 us, TIA, mirror, driver, power switches and sequencer | 232 | 5.1 min at fast (64,881 iterations) |
| chain | 1.06 us, four elements of each stage | 108 | 1.4 min at slow (23,706 iterations) |
| tia_step | 1.6 us, TIA with the driver, an idle Pierce core and the mirror | 89 in the TIA's schematic, 211 with its extracted core | about 2 min |
| tia_loop, tia_noise, xtal, mirror, power_up, pd_blocks, half_step | | | under 40 s each |
| driver | 10 us | | about 5 min |
| pierce | .ac and short transients | | 5.5 to 8 min |
| logic | Icarus, both sequencer benches | | about 15 s |
| flow | ihp-sg13g2 flow on 2 cores, then OpenSTA at slow and fast | | about 9 min |

A clean-clone `.ci/run` with an empty HOME took 40.6 min of wall time (2,434 s) on this 8-core machine for commit 06c8317 (2026-12-22), with nothing else running. It ended in SIGNOFF OPEN for the macro (spec 37 of 49 items, faults 2 of 2) and SIGNOFF PASS for the drawn TIA core, with 34 tests passed and 0 failed. Its longest benches are the three calibration runs, so CI takes longer than the 30 minutes it aims at. The run for commit 8939e62, before the extracted core and the supply pair, took 29.8 min. With the thirty line samples in it as well, a clean-clone run of commit fa0bf54 was stopped after 74 min, before its calibration runs (failure notes, Simulation cost).

The macro has 1,849 MOS instances with its bench fixtures (delay_line 1,566, TIA 89, mirror 62, driver 34, Pierce core 46, power switches 14, sequencer fixtures 34), 1,971 with the extracted TIA core, whose every finger and dummy is a device, against the plan's 1,600 and 1,250 for the line; the first cut had 2,864 and 2,203. The bare-crystal bench checks that trapezoidal integration at the 200 ps step of every crystal bench shifts the resonance by -13.2 ppm and Q by 0.15%.
