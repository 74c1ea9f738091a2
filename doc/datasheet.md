# period-latch datasheet

period-latch starts a 10 MHz crystal without trim, within about 390 cycles at typical on the noiseless model against the Pierce core's settled amplitude, and within 3,000 cycles at typical, slow and fast with the injection error widened by the period jitter. At START a voltage step rings the crystal, and a transimpedance amplifier squares the ringing into a clock. A three-stage current-starved delay line latches one period of that clock, closes into a ring, and drives the crystal in antiphase at the latched period for 100 cycles. An amplitude-regulated Pierce core then takes over, and CLK_OUT carries the squared oscillation. The macro is built on IHP SG13G2 with sg13_lv devices only.

Every figure below names the run that made it and says whether it comes from the schematic, the extracted TIA core (the only block drawn so far) or the real-number model. A figure marked unmet misses the specification's limit, and signoff/pending lists it with its reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, for the delay line, the sequencer, the bias mirror and the power control |
| VDDA, VSSA | supply | the same supply on pins of its own, for the TIA, the injection driver and the Pierce core. They need pads and bond wires of their own and may meet VDD and VSS only at the board supply, with at most 50 mOhm shared in each path |
| VDRV | supply | drive level of the injection driver, about 0.76 V, applied no earlier than VDDA |
| IREF | input | reference current, 10 uA nominal, sunk to VSS. The reference must be off while PD is high |
| START | input | a rising edge starts the crystal, at least 50 ns after PD falls |
| PD | input | power-down, high for at least 0.5 ms between runs. PD must be high while VDD and VDDA come up, because only PD resets the sequencer |
| XI, XO | analog | crystal pins |
| CLK_OUT | output | the squared oscillation, rail to rail on VDDA |
| READY | output | high once the Pierce core has taken over |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD = VDDA | 1.08 | 1.2 | 1.32 | V |
| VDRV | | 0.76 | | V |
| IREF | | 10 | | uA |
| Junction temperature | -40 | 27 | 85 | C |
| Crystal (bench model) | | Lm 25.3 mH, Cm 10 fF, Rm 100 ohm, C0 5 pF | | |
| Load on XI and XO (pad and board estimate) | | 2 | | pF each |

VDD and VDDA are one supply on separate pins, applied and removed together.

## Start-up sequence

| Phase | Cycles from START | What happens |
|---|---|---|
| Step | 0 to 0.5 | The mirror and the TIA turn on with the TIA held. The held TIA takes XI to its trip point while the driver pulls XO from VDD to VSS, so the crystal sees a step of VDD plus about 0.55 V. The TIA releases itself after 33 to 54 ns. |
| Blank | 0.5 to 4 | The ringing (about 1.1 uA peak) is squared into CLK_REF. The sequencer ignores the first four rising edges while the squarer settles. |
| Latch | 4 to 11 | Each stage of the line is launched on one rising CLK_REF edge and sampled on the next. Stage 3 is latched on a rising and on a falling edge, and the mean of its codes is used. |
| Close | 11 to 13 | The line closes into a ring. The XOR of its output and its midpoint tap is CLK_INJ. |
| Inject | 13 to 113 | The driver drives XI and XO in antiphase from CLK_INJ, a square of plus and minus VDRV. The Pierce loads are connected at the first drive edge, and the Pierce bias is enabled ten cycles before the end. |
| Run | from 113 | The driver lets go, READY rises, and the Pierce core starts at three times its run bias until its detector trips near the target amplitude. |

START to injection enable is 11.8 to 13.0 cycles over the corners (calibration bench), and the injection ends about 113 cycles after START.

## Power-down

While PD is high every block is off, the sequencer is held in reset, and XI and XO are clamped to VSS and VDD through about 2 kOhm each, so a crystal left ringing by an earlier run decays with about 30 us. The reference current must be off as well, because a current source cannot be stopped by a switch in the macro's branch. PD must stay high for at least 0.5 ms between runs, so that a leftover ringing cannot cancel the next START step. PD must be high while VDD and VDDA come up, because only PD resets the sequencer: every sequencer flop, START's latch among them, is cleared by PD alone, and the power control's reset acts while PD is high and, after PD falls, only while the sequencer's rail lags VDD. With PD held low through a slow supply ramp no reset comes, and the sequencer can power up with START's latch set, after which it ignores START.

## Electrical characteristics

Figures are from the clean-clone CI run of commit fc2f913 (2026-12-23, `signoff run signoff/period-latch.toml`, runs under build/signoff/period-latch/spec, and the TIA loop from `signoff run signoff/tia-core.toml`), unless a row names another run. typ is tt at 1.2 V and 27 C, slow is ss at 1.08 V and -40 C, fast is ff at 1.32 V and 85 C. The TIA core is its extraction; every other block is a schematic with estimated wire loads.

Source: X is a bench that holds the TIA core's extraction (with every other block from its schematic), S a bench of schematics alone, M the real-number model with the parameters that its model bench took from the block benches at the same corner. A blank cell is a corner the specification does not ask for.

| Parameter | Limit | typ | slow | fast | Unit | Source, bench |
|---|---|---|---|---|---|---|
| START to amplitude within 10% of steady state, error widened by 3 sigma of period jitter | at most 3000 | 116 | 676 | 1,014 | cycles | M, model |
| The same, noiseless, against the pierce bench's short-run steady state | at most 1000 at typ (stretch) | 98 | 106 | 295 | cycles | M, model |
| The same, noiseless, against the settled steady state (205 uA at typ, 184 uA at slow) | at most 1000 at typ (stretch) | 387 | 132 | | cycles | M, hand runs on the parameters of the clean-clone CI run of 3460f76 (Real-number model, The steady state the model is given) |
| Start-up energy, noiseless, against the short-run steady state | at most 100 at typ | 34.3 | 17.5 | 79.6 | nJ | M, model |
| Start-up energy, noiseless, against the settled steady state | at most 100 at typ | 52.0 | | | nJ | M, the same hand run |
| Model injection error against the transistor line | at most 500 | 43 | 190 | 316 | ppm | M and S, model |
| Injection error over the first injection cycles, whole circuit | within 2000 | +925 | -778 | -1,256 | ppm | X, calibration |
| Injection error, delay line alone | within 2000 | +23 | -161 | -317 | ppm | S, line in the model bench |
| START to injection enable | at most 16 | 12.81 | 12.98 | 11.76 | cycles | X, calibration |
| Motional ringing after the START step | at least 0.9 | 1.22 | 1.08 | 1.36 | uA | X, calibration |
| Ringing frequency against series resonance | within 200 | +69 | +79 | +88 | ppm | X, calibration |
| CLK_REF period latched by stage 3 against the crystal, rising / falling | within 20 | +6.7 / -11.7 | +6.0 / -1.2 | -2.2 / -2.9 | ps | X, calibration |
| CLK_INJ period against the loop delay stage 3 latched, injection cycles 2 to 12 | within 100 | -84 | +65 | +146 (unmet) | ps | X, calibration |
| Line's switched rail, ring against latch | within 100 | +53 | +44 | +77 | uV | X, calibration |
| TIA rms edge jitter, from .noise | at most 90 | 69.2 | 77.1 | 71.4 | ps | X, tia_noise |
| The same at 1.08 V and 85 C | at most 90 | | 85.5 | 86.7 | ps | X, tia_noise |
| TIA loop phase margin (and at 1.08 V, 85 C) | at least 55 | 83.0 | 83.9 (83.1) | 84.3 (82.9) | deg | X, tia_loop |
| TIA hold from START to its own release | 30 to 60 | 40.9 | 53.5 | 33.1 | ns | X, tia_step |
| Fine element, mean of rising and falling | at most 110 | 99.0 | 151.6 (unmet) | 69.4 | ps | S, chain |
| Stage 1 span | at least 115 | 160.0 | 190.4 | 139.5 | ns | S, chain |
| Stage 2 / stage 3 span, in elements of the stage before | at least 2.3 | 2.86 / 3.32 | 3.47 / 3.52 | 2.70 / 2.83 | | S, chain |
| Stage-3 margin over the residue window, whole circuit (project row) | at least 2 | 8.2 | 7.7 | 9.6 | codes | X, calibration |
| Motional current at the end of injection, whole circuit | at least 80 | not run | not run | not run | uA | X, top (not run, signoff/pending) |
| Motional current after 100 driven cycles, driver alone at series resonance | at least 155 | 181 | 170 | 188 | uA | S, driver |
| Pierce small-signal R_neg over Rm | at least 3 | 3.59 | 3.86 | 3.29 | | X, pierce |
| Pierce steady motional current, from the bench's short runs | 180 to 220 at typ | 169 (unmet) | 169 | 213 | uA | X, pierce |
| Pierce steady motional current, settled | | about 205 | | | uA | X, pierce_settle run pa-settle-typ-1p2 (Pierce core record) |
| Power-down current, whole macro, each supply and IREF | at most 2 at fast | | | 1.54 | uA | X, pd |
| Power-down current of the always-on blocks | at most 1.2 | 0.12 | 0.08 | 0.88 | uA | S, pd_blocks |
| XI / XO below VDD at START, 30 us out of power-down | at most 50 | | | 0.30 / 0.28 | mV | X, pd_release |
| Motional ringing after that START | at least 0.9 | | | 1.18 | uA | X, pd_release |
| PD falling to the sequencer's release | at most 45 | 26.6 | 40.7 | 19.1 | ns | S, power_up |
| Mirror start from EN, to 1% of final current | at most 500 | 138 | 306 | 125 | ns | S, mirror |

The model bench's start-up figures are measured against the steady state that the pierce bench's short runs read, 169 uA at typical and slow, against 205 uA settled at typical and 184 uA at slow. Hand runs of the model with the settled figures in their place (Real-number model, The steady state the model is given) gave the settled rows above, and 1,365 cycles at typical and 3,364 cycles at slow with the injection error widened; they used the parameters of the clean-clone CI run of 3460f76, before the line's stage-3 rework (-8,771 ppm at slow on the transistor line, now -161 ppm), and have not been repeated.

The noiseless rows run the model's own line, which injects at -20 / +29 / -0.4 ppm at typ / slow / fast. The transistor line alone gives +23 / -161 / -317 ppm and the whole circuit +925 / -778 / -1,256 ppm over its first injection cycles. No noiseless run of the model at those errors has been made; the widened row starts from the transistor line's error. The motional current at the end of injection has been measured on the driver alone, driven at series resonance, and on the model at its own injection error (178 / 163 / 187 uA, Real-number model); the whole circuit has not run to the end of injection.

The project's benches have run the whole circuit's injection error at the three locked corners only, and ss and ff at 1.08 V and 85 C neither as the line nor as the whole circuit. The whole circuit fails the specification's 2,000 ppm at ss, 1.32 V, 85 C: it decodes there, but its ring runs longer than the crystal's period. The line alone has run at seven crossings of supply, temperature and IREF and misses 2,000 ppm at one of them (line crossings record).

## Start-up energy

The model integrates each block's supply current over its phase, and the driver's current from VDRV, from START until the amplitude is within 10% of its steady state (model bench, noiseless, same run, against the pierce bench's short-run steady state).

| Block | typ | slow | fast | Unit |
|---|---|---|---|---|
| TIA, START to READY (or to the end of start-up, if sooner) | 26.9 | 10.7 | 59.3 | nJ |
| Delay line, mirror and sequencer | 3.7 | 3.0 | 6.2 | nJ |
| Injection driver, from VDRV | 3.5 | 3.6 | 4.5 | nJ |
| Pierce core | 0.0 | 0.03 | 1.6 | nJ |
| CLK_OUT buffer after READY (model default, 0.3 mA) | 0.0 | 0.0 | 7.2 | nJ |
| Idle bias (model default, 20 uA) | 0.2 | 0.2 | 0.8 | nJ |
| Total | 34.3 | 17.5 | 79.6 | nJ |
| START to within 10% of steady state | 98 | 106 | 295 | cycles |

Against the short runs' 169 uA, the injection alone brings the crystal within 10% of the steady state at typical (98 cycles), before the core is enabled, so the core and CLK_OUT draw nothing inside the start-up in this table. Against the settled 205 uA it does not: the injection leaves 178 uA, outside the 10% window, and the core climbs the rest (the settled rows of the characteristics). At fast the injection leaves 187 uA against a steady state of 213 uA, and the core needs another 182 cycles past READY. The TIA's and the line's currents come from the benches at the same corner (tia_noise and the line); the CLK_OUT buffer and the idle bias are the model's defaults, because no bench measures them yet.

The TIA takes most of the energy, because it draws its full current from START until READY, through the latch, the ring and the 100 injection cycles. That was chosen so that the load on VDD would not change between the latch and the ring. Since the TIA moved to its own supply pair (VDDA, VSSA), its current no longer passes through the line's rails. Turning it off once the ring has closed (about cycle 13) and on again for CLK_OUT at READY would leave about 3.6 of its 26.9 nJ at typical, and the start-up about 11 nJ in all; that estimate is from the model's figures, and the change has not been simulated. A complementary Pierce core would reach the same gm on about half the current, but in this table the Pierce core's share is nil at typical and 2% at fast, because the injection leaves the crystal close to the short runs' steady state.

## Plots

Start-up envelope from the model at the three corners, noiseless, from the model benches of the clean-clone CI run of fc2f913 (`make plots MODEL_RESULTS=.../spec/model/CORNER`). The dashed lines are 10% either side of the steady state at typical, which the model takes from the pierce bench's short runs (169 uA, against about 205 uA settled):

![start-up envelope](startup_envelope.png)

Injection error on transistors over the corners, with the mismatch samples of the line mismatch record (older netlists, decoded samples only; `make plots`, table doc/injection_error.tsv, whose other rows are from the same CI run):

![injection error](injection_error.png)

Start-up against injection error and the crystal's motional parameters, from the model with the typical parameters of the clean-clone CI run of 3460f76, before the line's stage-3 rework (`make xtal-sweep`, crystal sweep record; not rerun since). A cross marks a case that did not settle within 20,000 cycles or whose line raised code_error:

![crystal sweep](xtal_sweep.png)

TIA core layout (`make layout-png`):

![tia_core layout](tia_core.png)
