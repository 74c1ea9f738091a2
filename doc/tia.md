# TIA

The TIA turns the ringing current of the crystal into the clock CLK_REF. A voltage step at START makes the crystal ring with about 1.0 to 1.2 uA peak of motional current, and the TIA squares that current so the delay line can latch the period between rising edges.

## Circuit

The core (`tia_core`, the cell that will be drawn) is a long-channel inverter with shunt feedback R_F of 20 kOhm in rsil, drawn and simulated as eight equal segments. XI is wired straight to the core input. We tried a series switch at XI first, but at the slow corner it was the largest noise source in the whole path, so the core now leaves XI by turning off instead. The end of R_F away from the input is its own pin (FB), joined to OUT in `tia` through a switch, which lets `tia_loop` break the loop on the cell itself.

Behind the core, the signal goes through a 2 pF cap_cmim into an inverter gain stage that is self-biased through rppd. The stage gain and the bias resistor set a high-pass corner at 4.4 to 6.9 MHz. Two RC low-pass sections in rppd and cap_cmim follow, together about 7 MHz. The high-pass and the low-pass together keep the noise bandwidth close to the ringing frequency, and that bandwidth is what sets the jitter. The squarer is an inverter with the gain stage's proportions followed by a latch with a weak long-channel keeper, which gives the hysteresis. A NAND forces CLK_REF low whenever the TIA is held.

| Part | Devices | Why |
|---|---|---|
| Core inverter | N 40u/0.5u, P 200u/0.5u, 5u fingers | gm about 15 mS at about 1.1 mA at typ, open-loop gain above 30, trip point near VDD/2 |
| Core footer | N 80u/0.13u | about 20 mV drop. With EN low the PMOS lifts OUT to VDD, so no header is needed |
| R_F | 8 x rsil 0.5u x 184.5u | 20 kOhm, segmented for the meander's distributed capacitance |
| Hold switch | N 5u, P 10u | settles the held input in a few ns |
| R_F switch | N 8u, P 16u | opens FB whenever the core is off |
| Dummy core | copy of the core inverter, diode-connected | carries the core's current in HOLD, so the load on VDD does not move |
| Coupling capacitor | cap_cmim 36.5u x 36.5u (2 pF) | against about 0.5 pF at the gain stage input |
| Gain stage | N 8u/0.3u, P 40u/0.3u | about 0.3 mA and a gain of about 15 at 10 MHz |
| Bias resistor | rppd 0.5u x 320u | high-pass at 4.4 to 6.9 MHz |
| Low-pass | 2 x (rppd 0.5u x 23.5u, cap_cmim 21u x 21u) | noise bandwidth |
| Hold timer | 4 delay_cell on bias index 0, fill and release latches | release after the START step has settled |

The whole block has 160 MOS devices (105 in `tia`, 7 in `tia_core` and 48 in the four delay cells), 11 resistors and 12 cap_cmim.

## Operation

| State | EN | HOLD | RUN | Core | Gain stage and squarer | CLK_REF |
|---|---|---|---|---|---|---|
| Power-down | 0 | x | x | off, R_F open | off | low |
| Hold timer | 1 | 0 | 0 | on, input shorted to output | held | low |
| Calibrate | 1 | 0 | 0 | on, TIA | running from the core | ringing squared |
| HOLD | 1 | 1 | 0 | off, dummy on | held | low |
| RUN | 1 | 0 | 1 | off | running from XI | Pierce oscillation squared |

When EN rises, the held core pulls XI to its trip point V_M while the driver pulls XO from VDD to VSS, so the crystal sees a step of VDD + V_M. The delay cells float while the mirror is off and their ramps drift by leakage, so a plain chain could hold any state at START and release too early. The hold timer therefore first fills the chain with ones, which is also the state it is left in after release. Only then does it launch a falling edge, and the hold ends when that edge leaves the fourth cell. On the typical corner this takes 76 ns from START, of which about 40 ns is the bias mirror starting up. That is longer than the 30 ns planned, and it uses about half a cycle of the start-up margin.

The gain stage is held by a switch from its input to its output. The squarer's first inverter has no switch of its own, because a shorted squarer would pull the held gain stage off its trip point. That offset would then decay through the high-pass after release and move the first edges. Held, the squarer input already sits at the gain stage's trip point.

## Results

All figures are from the schematic with estimated wire loads, run on 2026-12-20.

| Bench | Figure | typ | slow | fast |
|---|---|---|---|---|
| tia_loop | pm_deg | 83.6 | 85.5 | 83.9 |
| tia_loop | ugf_mhz | 19.9 | 19.9 | 18.6 |
| tia_noise | jitter_ps | 75.1 | 81.3 | 78.7 |
| tia_noise | ringing_pull_ppm | 84.6 | 100.5 | 101.2 |
| tia_noise | vm_v | 0.575 | 0.509 | 0.658 |
| tia_noise | input-referred noise (nA rms) | 5.27 | 5.11 | 6.15 |
| tia_noise | TIA and mirror current (mA) | 1.52 | 0.55 | 2.75 |
| tia_step | hold_ns | 75.7 | not run | not run |
| tia_step | period_error_ppm, edges 3 to 8 | 37.6 | not run | not run |
| tia_step | ringing_pull_ppm | 75.9 | not run | not run |

The jitter is an estimate from .noise at the calibrating operating point, because ngspice has no periodic noise analysis. The squarer-input noise is integrated from 10 kHz to 2 GHz and referred to the input through the transimpedance at 10.006 MHz. The ringing current comes from the step of each corner, (VDD + V_M) sqrt(Cm/Lm). The bench also checks that rsil makes thermal noise in .noise: the eight segments alone give 0.9999 of 4kTR.

In tia_step, every CLK_REF period from the third rising edge on lies within 8 ps of the crystal's zero-crossing period. The ringing pull from the transient (75.9 ppm) includes about -20 ppm of trapezoidal error at the 250 ps step, so it agrees with the 84.6 ppm from the .ac load impedance. With HOLD asserted, CLK_REF stays below 1 mV and the supply current moves by 16 uA out of 1.5 mA.

## Open points

- The power-down current of the TIA at the fast corner was 0.45 uA in a hand run, against a share of 0.4 uA. Most of what remains is leakage from OUT (held at VDD by the core PMOS) through the off switches towards XI, plus the core footer.
- RUN mode is wired but has not been simulated.
- tia_step has only been run at typ. The bias for its hold timer comes from bias_mirror, and the step bench takes about 70 s of CPU time.
- The loop bench copies the loads of `tia` (R_F switch, select switch, coupling capacitor, gain stage), so it has to follow any change to those sizes.
