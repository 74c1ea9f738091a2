# period-latch

period-latch is a quick-start 10 MHz crystal oscillator macro for duty-cycled radios, on IHP SG13G2 with sg13_lv devices only (1.08 to 1.32 V, -40 to 85 C). A voltage step rings the crystal, a transimpedance amplifier squares the ringing, and a three-stage current-starved delay line latches one ringing period. The line then closes into a ring, and the XOR of its output with its midpoint tap drives the crystal at the latched period for 100 cycles before a Pierce core takes over. There is no trim.

```
            VDD   VDRV   IREF                          START  PD
             |     |      |                              |     |
        +----+-----+------+------------------------------+-----+----+
        |        bias_mirror --vbias--> delay_line, pierce_core      |
        |                                                            |
  XI ---+------- tia: core -> gain stage -> squarer --CLK_REF--+     |
        |                                          CLK_OUT <---+     |
        |          delay_line: 3 stages, flops, muxes, ring, XOR     |
        |             ^ CLK_REF            | Q[71:0]   | CLK_INJ     |
        |             |          sequencer (SystemVerilog)           |
        |             |           decoders, switch control, timer    |
  XI,XO +--- injection_driver (on VDRV): antiphase drive, step, clamp|
  XI,XO +--- pierce_core: starved core, amplitude loop, cmim loads   |
        +------------------------------------------------------------+
```

## Results

Every figure below is from the schematic (no layout exists yet) with estimated wire loads, run with `signoff sim` or `signoff run` on 2026-12-20. The specification's limits are in `signoff/period-latch.limits.toml`; what is not met or not run yet is listed in `signoff/pending`.

| Figure | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Injection error over the first 13 injection cycles, whole circuit (ppm) | within 2000 | +87 | no injection (code error) | +14,927 | calibration |
| START to injection enable (crystal cycles) | at most 16 | 10.8 | no injection | 9.7 | calibration |
| Motional ringing after the START step (uA) | at least 0.9 | 1.57 | 1.39 | 1.70 | calibration |
| Ringing frequency against series resonance (ppm) | within 200 | +69 | +83 | +85 | calibration |
| CLK_REF period over edges 3 to 8 against the crystal's zero-crossing period (ps) | within 20 | -278 | -235 | -60 | calibration |
| TIA rms edge jitter, estimated from .noise (ps) | at most 90 | 75.1 | 81.3 | 78.7 | tia_noise |
| TIA loop phase margin (deg) | at least 55 | 83.6 | 85.5 | 83.9 | tia_loop |
| Pierce small-signal R_neg over Rm | at least 3 | 4.04 | 4.13 | 4.06 | pierce |
| Power-down current (uA) | at most 2 at fast | | | 16.3 (unmet) | pd |
| Injection error, delay line alone, no mismatch (ppm) | within 2000 | +1235 | not run | not run | line |
| Motional current after 100 driven cycles, driver alone (uA) | | 181 | 170 | 188 | driver |
| Bare crystal frequency error at the benches' step (ppm) | within 20 | -13.2 | -13.2 | -13.2 | xtal |
| Delay elements, stage 1 / 2 / 3 | | 8.14 ns / 851 ps / 86 ps | | | chain |
| Sequencer bench, failed checks of 2,343,318 | 0 | 0 | | | logic (Icarus) |
| Sequencer reset test, unknown output bits | 0 | 0 | | | logic (Icarus) |
| Sequencer setup / hold slack, 5% derate (ns) | at least 0 | | 65.3 / 0.364 | 67.9 / 0.125 | flow (kit's slow and fast Liberty) |
| Sequencer routing violations | 0 | 0 | | | flow |

The calibration figures come from runs on the netlists of commit 1da8af6 (trapezoidal integration, before KLU was added) on 2026-12-20. The line figure comes from one run at typical on commit 90eda26 with Gear integration (the bench now uses trapezoidal integration and KLU). The whole-circuit bench `top` has not completed a run, because one run takes two to three hours of CPU (see below); the `calibration` bench runs the same circuit from START into the first injection cycles. The pierce, driver and xtal figures are from the block benches of the Pierce core and the injection driver (doc/pierce.md), and the TIA figures from `signoff run` (doc/tia.md).

## Getting started

The tools are those of this machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off command `signoff` is a tool the project needs; it runs every bench at the corners and judges each figure against the specification. Only a run that ends in SIGNOFF PASS is signed off.

```
make tt      # whole circuit at typical, START to the end of injection (hours of CPU)
make test    # Tcl measurement tests, ending with 'N passed, N failed'
```

`make corners` repeats the whole-circuit bench at slow and fast, and `make mc` runs the delay line with fixed-seed mismatch at every corner; these three use `benches/long-runs.toml`, because their runs take hours. `make logic` runs the sequencer's self-checking bench and reset test, `make flow` takes the sequencer through the kit's OpenROAD flow, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet. The CI sign-off takes about an hour on 8 cores, most of it the calibration bench at the three corners.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `delay_line.sp` is generated by `scripts/gen_delay_line.tcl` |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches and their Tcl post scripts |
| scripts/ | Tcl measurement code, the line generator, the synthesis script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | Tcl tests of the measurement code |
| doc/ | design notes, the design review and the failure notes |

## CPU time of the benches

One thread, schematic, on this machine with other runs beside it.

| Bench | Simulated | CPU time |
|---|---|---|
| calibration | 2.5 us, whole circuit with d_cosim | 40.7 min at typical (84,425 iterations, 21,838 time points) |
| tia_loop | .op and .ac | about 1 s |
| tia_noise | .op, .ac and .noise | 4 to 7 s |
| tia_step | 1.1 us | 69 s |
| xtal | bare crystal | about 1 s |
| pierce | .ac and short transients | 170 to 180 s |
| driver | 10 us | 130 to 145 s |
| chain | 560 ns | about 30 s |
| seq_smoke | 12 us, logic only | about 300 s in its first run; a later run on a loaded machine had not finished after 30 minutes, not investigated |
| pd | 2 us, whole macro with the sequencer's gates | about 440 s |
| logic | Icarus, both sequencer benches | about 10 s |
| flow | ihp-sg13g2 flow on 2 cores, then OpenSTA at slow and fast | about 2.7 min |
| line | 2.3 us, line with d_cosim | 43 min (99,102 iterations, 22,373 time points) |
| top | 11.8 us at a 200 ps step | not completed; two to three hours by extrapolation from the calibration run |

The bare-crystal bench checks that trapezoidal integration at the 200 ps step of every crystal bench shifts the resonance by -13.2 ppm and Q by 0.15%.
