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
        |             ^ CLK_REF            | Q[31:0]   | CLK_INJ     |
        |             |          sequencer (SystemVerilog)           |
        |             |           decoders, switch control, timer    |
  XI,XO +--- injection_driver (on VDRV): antiphase drive, step, clamp|
  XI,XO +--- pierce_core: starved core, amplitude loop, cmim loads   |
        +------------------------------------------------------------+
```

## Results

The TIA core is drawn, and every bench that holds it simulates its extraction (capacitance only); every other block is a schematic with estimated wire loads. Unless the Run column says otherwise, the figures come from the clean-clone CI run of commit 3460f76 (2026-12-22), whose runs are those of `signoff run` under build/signoff/period-latch/spec and build/signoff/tia-core/spec; the delay line alone ran inside its model bench (model/CORNER/line). The specification's limits are in `signoff/period-latch.limits.toml`; what is not met or not run yet is listed in `signoff/pending`. The [datasheet](doc/datasheet.md) gives the macro's pins, conditions, characteristics over corners, start-up sequence, energy and plots.

| Figure | Limit | typ | slow | fast | Bench, run |
|---|---|---|---|---|---|
| Injection error, delay line alone, no mismatch (ppm) | within 2000 | +538 | -8,771 (unmet) | -523 | line, in the model bench, CI run of 3460f76 |
| Delay line alone: selected taps of stages 1 / 2 / 3 | inside each range | 9 / 9 / 24 | 7 / 7 / 10 | 11 / 10 / 22 | line, the same runs |
| Delay line alone: stage-3 rising / falling top tap | 1 to 26 | 26 / 22 | 12 / 7 | 23 / 20 | line, the same runs |
| Delay line alone: rising against falling loop delay (ppm) | | -4,295 | -28,501 | +658 | line, the same runs |
| Line's switched rail, ring against stage-3 latch (uV) | within 100 | +61 | +51 | +64 | line, the same runs |
| Delay line with mismatch, ten samples a corner: decoded / within 2000 ppm | ten / ten | 8 / 5 (unmet) | 3 / 0 (unmet) | 6 / 1 (unmet) | line, line mismatch record (superseded: commit fa0bf54, before the bias-line gates) |
| Whole circuit into the first injection cycles: decoded | 1 | 1 | 1 | 1 | calibration, CI run of 3460f76 |
| Injection error over the first injection cycles (ppm) | within 2000 | -465 | -8,159 (unmet) | -1,048 | calibration |
| START to injection enable (crystal cycles) | at most 16 | 12.26 | 12.98 | 11.76 | calibration |
| CLK_INJ over injection cycles 2 to 12 against the latched loop delay (ps) | within 100 | -28 | +844 (unmet) | +119 (unmet) | calibration |
| CLK_REF periods latched by stage 3 against the crystal's zero-crossing period, rising / falling (ps) | within 20 | +7.8 / -7.4 | +7.4 / +2.3 | -0.5 / -3.3 | calibration |
| Line's switched rail, injection cycles 2 to 12 against the stage-3 latch (uV) | within 100 | +62.8 | +52.4 | +68.2 | calibration |
| Motional ringing after the START step (uA) | at least 0.9 | 1.22 | 1.08 | 1.36 | calibration |
| Ringing frequency against series resonance (ppm) | within 200 | +69 | +79 | +88 | calibration |
| Stage-1 element, rising / falling (ns) | | 7.88 / 8.14 | 9.52 / 9.73 | 6.86 / 7.07 | chain |
| Stage-2 element, rising / falling (ps) | | 924 / 967 | 1337 / 1349 | 742 / 791 | chain |
| Fine element, rising / falling (ps) | mean at most 110 | 102.9 / 95.5 | 148.7 / 154.4 (unmet) | 70.6 / 68.1 | chain |
| Stage 1 span (ns) | at least 115 | 160.2 | 192.5 | 139.4 | chain |
| Stage 2 / stage 3 span (elements of the stage before) | at least 2.3 | 2.83 / 2.94 | 3.35 / 3.16 | 2.64 / 2.53 | chain |
| Half element against a fine element | 0.35 to 0.65 | 0.49 | 0.46 | 0.48 | half_step |
| TIA rms edge jitter, estimated from .noise, extracted core (ps) | at most 90 | 69.2 | 77.1 | 71.4 | tia_noise |
| The same at 1.08 V and 85 C, ss / ff (ps) | at most 90 | | 85.5 | 86.7 | tia_noise |
| TIA loop phase margin, extracted core (deg) | at least 55 | 83.0 | 83.9 | 84.3 | tia_loop |
| The same at 1.08 V and 85 C, ss / ff (deg) | at least 55 | | 83.1 | 82.9 | tia_loop |
| TIA with the driver and an idle Pierce core: CLK_REF periods stage 3 latches, rising / falling, against the crystal (ps) | within 20 | 1.4 / 0.8 | 5.0 / 2.2 | -1.5 / -2.4 | tia_step |
| TIA hold after EN (ns) | 30 to 60 | 40.9 | 53.5 | 33.1 | tia_step |
| Motional current after 100 driven cycles, driver alone (uA) | at least 155 | 181 | 170 | 188 | driver |
| Pierce small-signal R_neg over Rm | at least 3 | 3.59 | 3.86 | 3.29 | pierce |
| Pierce steady motional current from the bench's short runs (uA) | 180 to 220 at typ | 169 (unmet) | 169 | 213 | pierce; the settling run gives about 205 uA at typ (doc/pierce.md) |
| START to within 10% of steady state, model, error widened by 3 sigma of period jitter (cycles) | at most 3000 | 407 | 2,398 | 1,051 | model |
| The same, noiseless (cycles) | at most 1000 at typ (stretch) | 98 | 106 | 290 | model |
| Start-up energy, noiseless model (nJ) | at most 100 at typ | 34.4 | 17.5 | 79.2 | model |
| Model injection error against the transistor line (ppm) | within 500 | 612 (unmet) | 8,843 (unmet) | 504 (unmet) | model |
| Power-down current, VDD, VDDA, VDRV and IREF each by magnitude (uA) | at most 2 at fast | | | 1.52 | pd |
| Current into IREF in power-down through the stopped reference's 10 MOhm (uA) / V(IREF) (V) | | | | 0.12 / 0.10 | pd |
| Power-down current of the always-on blocks (uA) | at most 1.2 | 0.12 | 0.08 | 0.88 | pd_blocks |
| XI / XO below VDD at START after 30 us out of power-down (mV) | at most 50 | | | 0.30 / 0.28 | pd_release |
| Motional ringing after that START (uA) | at least 0.9 | | | 1.18 | pd_release |
| Bare crystal frequency error / Q error at the benches' step | within 20 ppm / 1% | -13.2 ppm / 0.15% | same | same | xtal |
| Sequencer bench, failed checks of 3,278,998 | 0 | 0 | | | logic (Icarus) |
| Sequencer reset test, unknown output bits | 0 | 0 | | | logic (Icarus) |
| Sequencer setup / hold slack at the kit's slow and fast Liberty corners (ns) | at least 0 | 65.5 / 0.127 | | | flow |

The calibration figures differ from the earlier runs pshunt-typ, -slow and -fast (-976, -6,869 and -1,600 ppm, 2026-12-22), although the calibrated circuit changed since then only in the Pierce core's detector coupling capacitor, which sits behind a switch that is open until ten cycles before the end of injection, and the post script's edge picking moved into scripts/measure.tcl. At slow the shift is about one fine element (1,516 ppm). The cause has not been traced; the plan puts the bench's numerical error at about 300 ppm at typical.

The whole-circuit bench `top` (START to the end of injection) has not been run on this design: its cost is about two hours on one thread by the calibration bench's rate (see below), so it stays in `make tt` and `make corners`, and CI runs the `calibration` bench, the same circuit into the first injection cycles. The TIA, the injection driver and the Pierce core sit on a supply pair of their own (VDDA, VSSA). On the shared pair the line's current bursts moved the on-chip rails, and through the crystal's C0 that moved CLK_REF's edges, so stage 3 latched rising periods 35 to 84 ps short (failure notes, Crystal pins and rails); they are now within 8 ps at every corner. At slow the ring runs 844 ps longer than the loop delay that stage 3 latched. That has two known causes. The line carries twice as many edges while it is latched as while it rings, and its cells run faster the more edges are in flight. The ring's closure is also slower than its replica in the launch path (failure notes, Delay line and sequencer). The fast corner decodes with little margin. A bench reference 0.65% lower (without its 10 MOhm output resistance) pushed the rising stage-3 code over the top of stage 3, and code_error was raised (failure notes, Crystal pins and rails). The line's thirty mismatch samples (line mismatch record, before the bias-line gates, superseded) decoded in 17 cases and met 2,000 ppm in 6; they are not in CI, because signoff would run them before the calibration bench and CI would then take about two hours.

The real-number model (doc/model.md) takes its parameters from the block benches at the same corner and meets the start-up rows at every corner and the energy row at typical. Those start-up figures rest on the pierce bench's steady state, which reads about 18% low: with the settled 205 uA in its place, by hand, the widened start-up is 1,365 cycles at typical, and with the settled 184 uA at slow 3,364 cycles, over the 3,000 of the specification (doc/model.md; listed in signoff/pending). Its agreement with the transistor line misses 500 ppm at every corner, because the model puts the latched period in the middle of the fine element that the transistor codes name, so the figure is the transistor line's error beyond an ideal line with the same element delays. The Pierce core, driver and mirror figures are in doc/pierce.md, the blocks' benches and doc/crossings.md.

## Getting started

The tools are those of this machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, KLayout, netgen, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`, and gnuplot for the plots. The sign-off command `signoff` is a tool the project needs; it runs every bench at the corners and judges each figure against the specification. Only a run that ends in SIGNOFF PASS is signed off.

```
make tt      # whole circuit at typical, START to the end of injection (hours of CPU)
make test    # Tcl measurement and model tests, ending with 'N passed, N failed'
make model   # block benches at typical, then the real-number model (CORNER=slow or fast)
```

`make corners` repeats the whole-circuit bench at slow and fast, and `make mc` runs the delay line with signoff's fixed mismatch draw, ten samples at every corner; these three use `benches/long-runs.toml`, because their runs take hours. `make sweep-fine` runs the delay line with its input period swept over one fine element in 10 ps steps at typical (`benches/sweeps.toml`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (crossings record). `make line-crossings` runs the delay line with the sequencer at every crossing of supply and temperature with each process, and at four of them with a tenth more or less IREF (`benches/line-crossings.toml`, line crossings record). `make layout` draws the TIA core in Magic (`layout/tia_core.tcl`) and runs its sign-off, DRC, LVS and the loop bench on its extraction (`signoff/tia-core.toml`), and `make layout-png` renders `doc/tia_core.png` from the GDS. `make model` runs the model bench at one corner (`CORNER=typ`, `slow` or `fast`): the block benches and the delay line on transistors, then the real-number model in Icarus (doc/model.md). `make xtal-sweep` runs the model over the injection error and the crystal's motional parameters from the parameters of the last typical model run, `make pierce-settle` runs the Pierce core with the crystal until its envelope settles, and `make plots` draws the datasheet's plots with gnuplot. `make logic` runs the sequencer's self-checking bench and reset test, `make flow` takes the sequencer through the kit's OpenROAD flow, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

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

One thread a run, from the clean-clone CI run of commit 3460f76 (2026-12-22), where signoff ran up to eight runs side by side; times are ngspice's transient analysis time. Instance-iterations are MOS instances times iterations; the plan's budgets at the slowest corner are 450 million for top, 50 million for a line sample and 10 million for any other bench (design plan, Simulation cost).

| Bench | Simulated | MOS instances | Iterations / time points at typ, slow, fast | Instance-iterations (millions) | CPU time |
|---|---|---|---|---|---|
| line (in the model bench) | 1.8 us, line, mirror, power switches and sequencer in d_cosim, 200 ps maximum step | 1,678 | 84,961 / 22,381; 74,318 / 19,514; 91,426 / 24,204 | 143, 125, 153 (unmet) | 11.9, 10.4 and 12.8 min |
| calibration | 2.8 us, whole circuit with d_cosim | 1,971 with the extracted TIA core | 147,519 / 38,298; 122,040 / 31,900; 155,390 / 40,567 | 291, 241, 306 | 24.4, 20.7 and 26.1 min |
| top | 12.2 us, whole circuit with d_cosim | 1,971 | not run | above 1,100 by the plan | about two hours by the calibration bench's rate, against 90 min in the plan |
| pierce | .ac, then 1.8 us of nine copies of the core, each with its mirror and TIA, at a 150 ps step | 2,905 | 47,202 / 13,221; 44,922 / 13,064; 42,652 / 13,299 | 137, 130, 124 (unmet) | 12.4, 14.2 and 11.6 min |
| model | the block benches above at one corner (tia_noise, chain, tia_step, driver, pierce, line), then the Icarus model | | | the sum of its benches (unmet) | 30.0, 29.7 and 29.0 min of wall time a corner |
| driver | 10 us, two drivers and two idle Pierce cores | 160 | 135,061; 139,395; 129,286 | 22, 22, 21 (unmet) | 1.6 min |
| tia_step | 1.6 us, TIA with the driver, an idle Pierce core and the mirror | 353 with the extracted TIA core (211 of them the TIA's) | 69,419; 69,330; 67,400 | 25, 24, 24 (unmet) | 1.7 min |
| pd | 2 us, whole macro in power-down with the sequencer's gates | about 11,000 with the gates | 834 at fast | 9 | 1.4 min at fast |
| pd_release | 30.45 us, TIA, mirror, driver, power switches and sequencer | 354 with the extracted TIA core | 64,916 at fast | 23 (unmet) | 1.8 min at fast |
| chain | 1.06 us, four elements of each stage | 108 | 23,588; 23,771; 23,386 | 2.6 | 24 s |
| tia_loop, tia_noise, xtal, mirror, power_up, pd_blocks, half_step | | | | | under 40 s each |
| logic | Icarus, both sequencer benches | | | | about 15 s |
| flow | ihp-sg13g2 flow on 2 cores, then OpenSTA at slow and fast | | | | about 9 min |

That clean-clone `.ci/run` with an empty HOME took 39.2 min of wall time (2,351 s) on this 8-core machine, with nothing else running. It ended in SIGNOFF OPEN for the macro (spec 39 of 50 items, faults 3 of 3) and SIGNOFF PASS for the drawn TIA core, with 78 tests passed and 0 failed. Its longest items are the three model benches, each of which runs the pierce bench and the line again, and the three calibration runs, so CI takes longer than the 30 minutes it aims at. The run for commit 06c8317, before the model, took 40.6 min, with the three calibration runs the longest. The clean-clone run of commit d944471 gave the same figures in every row and took 54.0 min, because signoff started its calibration run at fast 17 minutes in, beside the model benches.

The macro has 1,849 MOS instances with its bench fixtures (delay_line 1,566, TIA 89, mirror 62, driver 34, Pierce core 46, power switches 14, sequencer fixtures 34), 1,971 with the extracted TIA core, whose every finger and dummy is a device, against the plan's 1,600 and 1,250 for the line; the first cut had 2,864 and 2,203. The bare-crystal bench checks that trapezoidal integration at the 200 ps step of every crystal bench shifts the resonance by -13.2 ppm and Q by 0.15%.
