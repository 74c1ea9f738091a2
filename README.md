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

The TIA core is drawn, and every bench that holds it simulates its extraction (capacitance only); every other block is a schematic with estimated wire loads. Unless the Run column says otherwise, the figures come from the clean-clone CI run of commit fc2f913 (2026-12-23), whose runs are those of `signoff run` under build/signoff/period-latch/spec and build/signoff/tia-core/spec; the delay line alone ran inside its model bench (model/CORNER/line). The specification's limits are in `signoff/period-latch.limits.toml`; what is not met or not run yet is listed in `signoff/pending`. The [datasheet](doc/datasheet.md) gives the macro's pins, conditions, characteristics over corners, start-up sequence, energy and plots.

| Figure | Limit | typ | slow | fast | Bench, run |
|---|---|---|---|---|---|
| Injection error, delay line alone, no mismatch (ppm) | within 2000 | +23 | -161 | -317 | line, in the model bench, CI run of fc2f913 |
| Delay line alone: selected taps of stages 1 / 2 / 3 | inside each range | 9 / 14 / 14 | 7 / 10 / 11 | 11 / 14 / 15 | line, the same runs |
| Delay line alone: stage-3 rising / falling top tap | 1 to 30 | 13 / 14 | 10 / 12 | 15 / 15 | line, the same runs |
| Delay line alone: stage-3 margin (codes) | at least 2 (project row, line crossings record) | 8.7 | 7.4 | 9.0 | line, the same runs |
| Delay line alone: rising against falling loop delay (ppm) | | +39 | -7,570 | +3,306 | line, the same runs |
| Line's switched rail, ring against stage-3 latch (uV) | within 100 | +53 | +43 | +68 | line, the same runs |
| Delay line with mismatch, ten samples a corner: decoded / within 2000 ppm | ten / ten | 8 / 5 (unmet) | 3 / 0 (unmet) | 6 / 1 (unmet) | line, line mismatch record (superseded: commit fa0bf54, before the bias-line gates and the 32-tap stage 3) |
| Whole circuit into the first injection cycles: decoded | 1 | 1 | 1 | 1 | calibration, CI run of fc2f913 |
| Stage-3 margin, whole circuit (codes) | at least 2 (project row) | 8.2 | 7.7 | 9.6 | calibration |
| Injection error over the first injection cycles (ppm) | within 2000 | +925 | -778 | -1,256 | calibration |
| START to injection enable (crystal cycles) | at most 16 | 12.81 | 12.98 | 11.76 | calibration |
| CLK_INJ over injection cycles 2 to 12 against the latched loop delay (ps) | within 100 | -84 | +65 | +146 (unmet) | calibration |
| CLK_REF periods latched by stage 3 against the crystal's zero-crossing period, rising / falling (ps) | within 20 | +6.7 / -11.7 | +6.0 / -1.2 | -2.2 / -2.9 | calibration |
| Line's switched rail, injection cycles 2 to 12 against the stage-3 latch (uV) | within 100 | +53.2 | +44.1 | +76.7 | calibration |
| Motional ringing after the START step (uA) | at least 0.9 | 1.22 | 1.08 | 1.36 | calibration |
| Ringing frequency against series resonance (ppm) | within 200 | +69 | +79 | +88 | calibration |
| Stage-1 element, rising / falling (ns) | | 7.99 / 8.01 | 9.51 / 9.53 | 6.97 / 6.98 | chain |
| Stage-2 element, rising / falling (ps) | | 950 / 956 | 1372 / 1382 | 774 / 793 | chain |
| Fine element, rising / falling (ps) | mean at most 110 | 102.9 / 95.0 | 148.7 / 154.4 (unmet) | 70.6 / 68.1 | chain |
| Stage 1 span (ns) | at least 115 | 160.0 | 190.4 | 139.5 | chain |
| Stage 2 / stage 3 span (elements of the stage before) | at least 2.3 | 2.86 / 3.32 | 3.47 / 3.52 | 2.70 / 2.83 | chain |
| Half element against a fine element | 0.35 to 0.65 | 0.49 | 0.46 | 0.48 | half_step |
| TIA rms edge jitter, estimated from .noise, extracted core (ps) | at most 90 | 69.2 | 77.1 | 71.4 | tia_noise |
| The same at 1.08 V and 85 C, ss / ff (ps) | at most 90 | | 85.5 | 86.7 | tia_noise |
| TIA loop phase margin, extracted core (deg) | at least 55 | 83.0 | 83.9 | 84.3 | tia_loop |
| The same at 1.08 V and 85 C, ss / ff (deg) | at least 55 | | 83.1 | 82.9 | tia_loop |
| TIA with the driver and an idle Pierce core: CLK_REF periods stage 3 latches, rising / falling, against the crystal (ps) | within 20 | 1.4 / 0.8 | 5.0 / 2.2 | -1.5 / -2.4 | tia_step |
| TIA hold after EN (ns) | 30 to 60 | 40.9 | 53.5 | 33.1 | tia_step |
| Motional current at the end of injection, whole circuit (uA) | at least 80 | not run | not run | not run | top, not run (signoff/pending) |
| Motional current after 100 driven cycles, driver alone at series resonance (uA) | at least 155 | 181 | 170 | 188 | driver |
| Pierce small-signal R_neg over Rm | at least 3 | 3.59 | 3.86 | 3.29 | pierce |
| Pierce steady motional current from the bench's short runs (uA) | 180 to 220 at typ | 169 (unmet) | 169 | 213 | pierce; the settling run gives about 205 uA at typ (Injection driver and Pierce core) |
| START to within 10% of steady state, model, error widened by 3 sigma of period jitter (cycles) | at most 3000 | 116 | 676 | 1,014 | model |
| The same, noiseless, against the pierce bench's short-run steady state (cycles) | at most 1000 at typ (stretch) | 98 | 106 | 295 | model |
| The same, noiseless, against the settled steady state, 205 uA at typ and 184 uA at slow (cycles) | at most 1000 at typ (stretch) | 387 | 132 | | model by hand, parameters of the clean-clone CI run of 3460f76 (Real-number model, The steady state the model is given) |
| Start-up energy, noiseless model, against the short-run steady state (nJ) | at most 100 at typ | 34.3 | 17.5 | 79.6 | model |
| Start-up energy, noiseless model, against the settled steady state (nJ) | at most 100 at typ | 52.0 | | | the same hand run |
| Model injection error against the transistor line (ppm) | within 500 | 43 | 190 | 316 | model |
| Power-down current, VDD, VDDA, VDRV and IREF each by magnitude (uA) | at most 2 at fast | | | 1.54 | pd |
| Current into IREF in power-down through the stopped reference's 10 MOhm (uA) / V(IREF) (V) | | | | 0.12 / 0.10 | pd |
| Power-down current of the always-on blocks (uA) | at most 1.2 | 0.12 | 0.08 | 0.88 | pd_blocks |
| XI / XO below VDD at START after 30 us out of power-down (mV) | at most 50 | | | 0.30 / 0.28 | pd_release |
| Motional ringing after that START (uA) | at least 0.9 | | | 1.18 | pd_release |
| Bare crystal frequency error / Q error at the benches' step | within 20 ppm / 1% | -13.2 ppm / 0.15% | same | same | xtal |
| Sequencer bench, failed checks of 3,278,998 | 0 | 0 | | | logic (Icarus) |
| Sequencer reset test, unknown output bits | 0 | 0 | | | logic (Icarus) |
| Sequencer setup / hold slack at the kit's slow and fast Liberty corners (ns) | at least 0 | 65.6 / 0.124 | | | flow |

The delay line's cells do not invert, so a rising and a falling edge take the same path through every tap, and stage 3 has 32 fine taps. Its stage-3 codes then sit within two codes of each other and at least 7.4 codes inside the stage's range, over the window in which the residue can fall, at the three corners (stage-3 margin rows above). The line decodes and enables injection within 12.6 crystal cycles at every supply and temperature crossing run so far, with at least 3.3 codes of margin (line crossings record). The first runs of this line (runs line-typ and lc-ff_high_cold, with the bias lines' hold-off devices at 10u) gave +254 ppm at typical where the CI run gives +23 ppm; the cause has not been traced.

The whole-circuit bench `top` (START to the end of injection) has not been run on this design: its cost is about five hours on one thread on this machine by the calibration bench's rate (see below), so it stays in `make tt` and `make corners`, and CI runs the `calibration` bench, the same circuit into the first injection cycles. The TIA, the injection driver and the Pierce core sit on a supply pair of their own (VDDA, VSSA). On the shared pair the line's current bursts moved the on-chip rails, and through the crystal's C0 that moved CLK_REF's edges, so stage 3 latched rising periods 35 to 84 ps short (failure notes, Crystal pins and rails); they are now within 12 ps at every corner. At fast the ring runs 146 ps longer than the loop delay that stage 3 latched. That has two known causes. The line carries twice as many edges while it is latched as while it rings, and its cells run faster the more edges are in flight. The ring's closure is also slower than its replica in the launch path (failure notes, Delay line and sequencer). The line's thirty mismatch samples (line mismatch record, before the bias-line gates and the 32-tap stage 3, superseded) decoded in 17 cases and met 2,000 ppm in 6; no sample has run on this line, and they are not in CI, because signoff would run them before the calibration bench.

The real-number model (its record, Real-number model) takes its parameters from the block benches at the same corner and meets the start-up rows at every corner and the energy row at typical, and it agrees with the transistor line within 316 ppm. The model bench's start-up figures rest on the pierce bench's steady state, which reads about 18% low, and on the model's own line. The datasheet's notes under its characteristics say which steady state and which injection error each start-up and motional-current figure rests on, and where the whole circuit's injection error has not run. The Pierce core, driver and mirror figures are in the Pierce core record (Injection driver and Pierce core), the blocks' benches and the crossings record (Block benches at the crossings).

## Getting started

The tools are those of this machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, KLayout, netgen, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`, and gnuplot for the plots. The sign-off command `signoff` is a tool the project needs; it runs every bench at the corners and judges each figure against the specification. Only a run that ends in SIGNOFF PASS is signed off.

```
make tt      # whole circuit at typical, START to the end of injection (hours of CPU)
make test    # Tcl measurement and model tests, ending with 'N passed, N failed'
make model   # block benches at typical, then the real-number model (CORNER=slow or fast)
```

`make corners` repeats the whole-circuit bench at slow and fast, and `make mc` runs the delay line with signoff's fixed mismatch draw, ten samples at every corner; these three use `benches/long-runs.toml`, because their runs take hours. `make sweep-fine` runs the delay line with its input period swept over one fine element in 10 ps steps at typical (`benches/sweeps.toml`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (crossings record). `make line-crossings` runs the delay line with the sequencer at every crossing of supply and temperature with each process, and at four of them with a tenth more or less IREF (`benches/line-crossings.toml`, line crossings record). `make layout` draws the TIA core in Magic (`layout/tia_core.tcl`) and runs its sign-off, DRC, LVS and the loop bench on its extraction (`signoff/tia-core.toml`), and `make layout-png` renders `doc/tia_core.png` from the GDS. `make model` runs the model bench at one corner (`CORNER=typ`, `slow` or `fast`): the block benches and the delay line on transistors, then the real-number model in Icarus (Real-number model). `make xtal-sweep` runs the model over the injection error and the crystal's motional parameters from the parameters of the last typical model run, `make pierce-settle` runs the Pierce core with the crystal until its envelope settles, and `make plots` draws the datasheet's plots with gnuplot. `make logic` runs the sequencer's self-checking bench and reset test, `make flow` takes the sequencer through the kit's OpenROAD flow, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, for the delay line, the sequencer, the bias mirror and the power control |
| VDDA, VSSA | supply | the same supply, on pins of its own, for the TIA, the injection driver and the Pierce core, so the line's current bursts stay off the crystal pins. They must have pads and bond wires of their own and meet VDD and VSS only at the board supply, with at most 50 mOhm shared in each path; VDD and VDDA are one supply, applied and removed together, and VDRV must not come up before VDDA |
| VDRV | supply | drive reference for the injection driver, about 0.76 V |
| IREF | input | reference current, 10 uA nominal, sunk to VSS by the bias mirror. The reference must be off while PD is high, because a current source cannot be stopped by a switch in the macro's branch; the system's bias block powers down with the macro |
| START | input | rising edge starts the crystal, at least 50 ns after PD falls |
| PD | input | power-down, high for at least 0.5 ms between runs. PD must be high while VDD and VDDA come up, because only PD resets the sequencer |
| XI, XO | analog | crystal pins |
| CLK_OUT | output | the squared oscillation |
| READY | output | high once the Pierce core has taken over |

## TIA core layout

The TIA core is the first block drawn. `layout/tia_core.tcl` draws it in Magic from the kit's devices, and every bench of the macro simulates its extraction (capacitance only). The TIA record describes the layout.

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

One thread a run, where signoff ran up to eight runs side by side; times are ngspice's transient analysis time. The line and calibration rows come from the clean-clone CI run of commit fc2f913 (2026-12-23), the others from that of commit 3460f76 (2026-12-22), whose benches have not changed since in their instance or iteration counts. The two runs were on machines of different speed: on the one of fc2f913 the chain bench took 82 s where it took 24 s before, so CPU times of the two columns do not compare, while iterations and instance-iterations do. Instance-iterations are MOS instances times iterations; the plan's budgets at the slowest corner are 450 million for top, 50 million for a line sample and 10 million for any other bench (design plan, Simulation cost).

| Bench | Simulated | MOS instances | Iterations / time points at typ, slow, fast | Instance-iterations (millions) | CPU time |
|---|---|---|---|---|---|
| line (in the model bench) | 1.8 us, line, mirror, power switches and sequencer in d_cosim, 200 ps maximum step | 1,885 | 91,574 / 23,372; 80,098 / 20,587; 97,797 / 25,477 | 173, 151, 184 (unmet) | 42.3, 36.8 and 43.7 min (fc2f913) |
| calibration | 2.8 us, whole circuit with d_cosim | 2,178 with the extracted TIA core | 158,912 / 39,811; 132,821 / 33,759; 170,407 / 43,495 | 346, 289, 371 | 80.7, 67.0 and 87.2 min (fc2f913) |
| top | 12.2 us, whole circuit with d_cosim | 2,178 | not run | above 1,100 by the plan | about five hours by the calibration bench's rate on the machine of fc2f913, against 90 min in the plan |
| pierce | .ac, then 1.8 us of nine copies of the core, each with its mirror and TIA, at a 150 ps step | 2,905 | 47,202 / 13,221; 44,922 / 13,064; 42,652 / 13,299 | 137, 130, 124 (unmet) | 12.4, 14.2 and 11.6 min |
| model | the block benches above at one corner (tia_noise, chain, tia_step, driver, pierce, line), then the Icarus model | | | the sum of its benches (unmet) | 97.6, 97.6 and 93.6 min of wall time a corner with the benches one after another (fc2f913); they now run side by side |
| driver | 10 us, two drivers and two idle Pierce cores | 160 | 135,061; 139,395; 129,286 | 22, 22, 21 (unmet) | 1.6 min |
| tia_step | 1.6 us, TIA with the driver, an idle Pierce core and the mirror | 353 with the extracted TIA core (211 of them the TIA's) | 69,419; 69,330; 67,400 | 25, 24, 24 (unmet) | 1.7 min |
| pd | 2 us, whole macro in power-down with the sequencer's gates | about 11,000 with the gates | 834 at fast | 9 | 1.4 min at fast |
| pd_release | 30.45 us, TIA, mirror, driver, power switches and sequencer | 354 with the extracted TIA core | 64,916 at fast | 23 (unmet) | 1.8 min at fast |
| chain | 1.06 us, four elements of each stage | 108 | 23,588; 23,771; 23,386 | 2.6 | 24 s |
| tia_loop, tia_noise, xtal, mirror, power_up, pd_blocks, half_step | | | | | under 40 s each |
| logic | Icarus, both sequencer benches | | | | about 15 s |
| flow | ihp-sg13g2 flow on 2 cores, then OpenSTA at slow and fast | | | | about 9 min |

The clean-clone `.ci/run` of fc2f913 with an empty HOME took 2 h 08 min of wall time on this 8-core machine, with up to seven line runs of lower priority beside it in its last hour, and 669 min of CPU. Its sign-off took 127 min, because signoff ran one bench a core and the calibration run at fast waited 39 minutes for a core, while the model benches ran their block benches one after another. It ended in SIGNOFF FAIL for the macro only because two pending rows, calibration_error and model_agreement, were met (they are removed), with faults 3 of 3, and in SIGNOFF PASS for the drawn TIA core, with 81 tests passed and 0 failed. `.ci/run` now gives signoff half as many runs again as cores and runs the two configurations side by side, and the model bench starts its block benches together at a lower priority, so that the three calibration runs, the longest, keep a core each. On the machine of 3460f76 the clean-clone run took 39.2 min.

The macro has 2,056 MOS instances with its bench fixtures (delay_line 1,773, TIA 89, mirror 62, driver 34, Pierce core 46, power switches 14, sequencer fixtures 38), 2,178 with the extracted TIA core, whose every finger and dummy is a device, against the plan's 1,600 and 1,250 for the line; the first cut had 2,864 and 2,203. The bare-crystal bench checks that trapezoidal integration at the 200 ps step of every crystal bench shifts the resonance by -13.2 ppm and Q by 0.15%.
