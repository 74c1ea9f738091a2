# period-latch datasheet

period-latch starts a 10 MHz crystal in a few hundred cycles without trim. At START a voltage step rings the crystal, and a transimpedance amplifier squares the ringing into a clock. A three-stage current-starved delay line latches one period of that clock, closes into a ring, and drives the crystal in antiphase at the latched period for 100 cycles. An amplitude-regulated Pierce core then takes over, and CLK_OUT carries the squared oscillation. The macro is built on IHP SG13G2 with sg13_lv devices only.

Every figure below names the run that made it and says whether it comes from the schematic, the extracted TIA core (the only block drawn so far) or the real-number model. A figure marked unmet misses the specification's limit, and signoff/pending lists it with its reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, for the delay line, the sequencer, the bias mirror and the power control |
| VDDA, VSSA | supply | the same supply on pins of its own, for the TIA, the injection driver and the Pierce core. They need pads and bond wires of their own and may meet VDD and VSS only at the board supply, with at most 50 mOhm shared in each path |
| VDRV | supply | drive level of the injection driver, about 0.76 V, applied no earlier than VDDA |
| IREF | input | reference current, 10 uA nominal, sunk to VSS. The reference must be off while PD is high |
| START | input | a rising edge starts the crystal, at least 50 ns after PD falls |
| PD | input | power-down, high for at least 0.5 ms between runs |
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

START to injection enable is about 12 to 13 cycles, and the injection ends about 113 cycles after START.

## Power-down

While PD is high every block is off, the sequencer is held in reset, and XI and XO are clamped to VSS and VDD through about 2 kOhm each, so a crystal left ringing by an earlier run decays with about 30 us. The reference current must be off as well, because a current source cannot be stopped by a switch in the macro's branch. PD must stay high for at least 0.5 ms between runs, so that a leftover ringing cannot cancel the next START step.

## Electrical characteristics

Figures are from the clean-clone sign-off run of commit 29c5afc (2026-12-22, `signoff run`, runs under build/signoff/period-latch/spec), unless a row names another run. typ is tt at 1.2 V and 27 C, slow is ss at 1.08 V and -40 C, fast is ff at 1.32 V and 85 C. The TIA core is its extraction; every other block is a schematic with estimated wire loads.

@CHARACTERISTICS@

## Start-up energy

The model integrates each block's supply current over its phase, and the driver's current from VDRV, from START until the amplitude is within 10% of its steady state (model bench, noiseless, same run).

@ENERGY@

The TIA takes most of the energy, because it draws its full current from START until READY, through the latch, the ring and the 100 injection cycles. That was chosen so that the load on VDD would not change between the latch and the ring. Since the TIA moved to its own supply pair (VDDA, VSSA), its current no longer passes through the line's rails, so turning it off at the ring closure would save about three quarters of its share. That change has not been simulated. A complementary Pierce core would reach the same gm on about half the current, but the Pierce core's share is small here, because the injection leaves the crystal close to its steady state at typical.

## Plots

Start-up envelope from the model at the three corners (noiseless, `make plots` from the model runs):

![start-up envelope](startup_envelope.png)

Injection error on transistors over the corners, with the mismatch samples of the line mismatch record (older netlists, decoded samples only) (`make plots`, table doc/injection_error.tsv):

![injection error](injection_error.png)

Start-up against injection error and the crystal's motional parameters, from the model with the parameters of run model-typ (`make xtal-sweep`, crystal sweep record):

![crystal sweep](xtal_sweep.png)

TIA core layout (`make layout-png`):

![tia_core layout](tia_core.png)
