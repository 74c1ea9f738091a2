# TIA

The TIA turns the ringing current of the crystal into the clock CLK_REF. A voltage step at START makes the crystal ring with about 1.0 to 1.2 uA peak of motional current, and the TIA squares that current so the delay line can latch the period between rising edges.

## Circuit

The core (`tia_core`, the cell that will be drawn) is a long-channel inverter with shunt feedback R_F of 20 kOhm in rsil, drawn and simulated as eight equal segments. XI is wired straight to the core input. We tried a series switch at XI first, but at the slow corner it was the largest noise source in the whole path, so the core now leaves XI by turning off instead. The end of R_F away from the input is its own pin (FB), joined to OUT in `tia` through a switch, which lets `tia_loop` break the loop on the cell itself.

Behind the core, the signal goes through a 2 pF cap_cmim into an inverter gain stage that is self-biased through rppd. The stage gain and the bias resistor set a high-pass corner at 4.4 to 6.9 MHz. Two RC low-pass sections in rppd and cap_cmim follow, together about 7 MHz. The high-pass and the low-pass together keep the noise bandwidth close to the ringing frequency, and that bandwidth is what sets the jitter. The squarer is an inverter with the gain stage's proportions followed by a latch with a weak long-channel keeper, which gives the hysteresis. A NAND forces CLK_REF low whenever the TIA is held, and after the release until the squarer latch has been low once.

| Part | Devices | Why |
|---|---|---|
| Core inverter | N 60u/0.5u, P 300u/0.5u, 5u fingers | gm about 22 mS at about 2 mA at typ, open-loop gain above 30, trip point near VDD/2; the width holds the jitter at 1.08 V and 85 C |
| Core footer | N 120u/0.13u | about 20 mV drop. With EN low the PMOS lifts OUT to VDD, so no header is needed |
| R_F | 8 x rsil 0.5u x 184.5u | 20 kOhm, segmented for the meander's distributed capacitance |
| Hold switch | N 5u, P 10u | settles the held input in a few ns |
| R_F switch | N 8u, P 16u | opens FB whenever the core is off |
| Dummy core | copy of the core inverter, diode-connected | carries the core's current in HOLD, so the load on VDD does not move |
| Coupling capacitor | cap_cmim 36.5u x 36.5u (2 pF) | against about 0.5 pF at the gain stage input |
| RUN coupling | cap_cmim 11.5u x 11.5u (0.2 pF), grounded outside RUN | in RUN, XI reaches the gain stage through it; through the full 2 pF the self-biased stage loaded XI with about 10 kOhm and cut the Pierce core's negative resistance by a fifth at fast |
| Gain stage | N 8u/0.3u, P 40u/0.3u | about 0.3 mA and a gain of about 15 at 10 MHz |
| Bias resistor | rppd 0.5u x 320u | high-pass at 4.4 to 6.9 MHz |
| Low-pass | 2 x (rppd 0.5u x 23.5u, cap_cmim 21u x 21u) | noise bandwidth |
| Squarer keeper | N 0.15u/4u, P 0.3u/4u | about 40 mV of hysteresis at the squarer input at slow, against about 145 mV of peak swing |
| Hold timer | rppd 0.5u x 113u, cap_cmim 25.8u x 25.8u (1 pF), two inverters | release 33 to 54 ns after EN |
| Output arming | AOI latch on act and s2o | the first CLK_REF edge is always one the crystal made |

The whole block has 89 MOS devices in its schematic (82 in `tia` and 7 in `tia_core`), 12 resistors and 5 cap_cmim. The extracted core has 129, because every finger and dummy is its own device there. The VBN and VBP pins are no longer used inside the block.

## Operation

| State | EN | HOLD | RUN | Core | Gain stage and squarer | CLK_REF |
|---|---|---|---|---|---|---|
| Power-down | 0 | x | x | off, R_F open | off | low |
| Hold timer | 1 | 0 | 0 | on, input shorted to output | held | low |
| Calibrate | 1 | 0 | 0 | on, TIA | running from the core | ringing squared |
| HOLD | 1 | 1 | 0 | off, dummy on | held | low |
| RUN | 1 | 0 | 1 | off | running from XI | Pierce oscillation squared |

When EN rises, the held core pulls XI to its trip point V_M while the driver pulls XO from VDD to VSS, so the crystal sees a step of VDD + V_M. The TIA times its own hold, because no clock exists yet. While EN is low, the inverted EN charges a 1 pF cap_cmim through about 64 kOhm of rppd. When EN rises, the node discharges, and the hold ends when it falls through the trip point of the following inverter. We chose rppd because its sheet resistance moves by only 10% over process and 170 ppm/K with temperature. rhigh would spread the hold by more than two to one over the corners. The hold is 41 ns at typ, 53 ns at slow and 33 ns at fast. The timer needs no bias and no delay cell, so it is ready as soon as the TIA's rail is.

The gain stage is held by a switch from its input to its output. The squarer's first inverter has no switch of its own, because a shorted squarer would pull the held gain stage off its trip point. That offset would then decay through the high-pass after release and move the first edges. Held, the squarer input already sits at the gain stage's trip point.

That also means the squarer latch can rest either way while held. If it rests high, CLK_REF would rise at the release itself, and the sequencer would count that edge as the first. This happened at every corner in the first runs, so the output gate is now driven by an arming latch instead of by act. The latch is set once act is high and s2o has been low, and it is cleared whenever act falls. It reads s2o through an inverter rather than s1o, because a slowly rising s1o set it before s2o had fallen, which let a 0.6 ns runt through at fast. With the arm, the first rising edge after the release is always a crystal edge.

The keeper sets how far from the centre of the swing the squarer trips, and that distance matters more than it seems. The TIA loads the crystal to a Q of about 1,900 at slow, so the ringing decays by about 0.17% per cycle. An edge that trips at a fraction x of the amplitude moves later by about x / (2 pi f) times that decay in every cycle, and so does every period. With the first keeper (0.3u/1u) the squarer tripped at +0.74 and -0.42 of the peak swing at slow, and every period after the settling was 20 ps (rising) and 45 ps (falling) longer than the crystal's. The keeper is now 0.15u/4u, which brings both errors to a few ps. Its hysteresis of about 40 mV at slow is still about 70 times the rms noise at the squarer input there (0.56 mV).

## Layout

`tia_core` is drawn by `layout/tia_core.tcl` in Magic from the kit's device generators, and `make layout` draws it and runs its sign-off (`signoff/tia-core.toml`: DRC, LVS, and tia_loop on the extraction at every corner). The inverter's N and P devices sit in six alternating row pairs, so a gradient across the cell moves both alike, with a dummy finger at each row end, a substrate tap strip under every N row and a well tap strip under every P row. R_F is the schematic's eight rsil segments in one meander, with a metal tap at each joint, and a substrate ring runs round the cell with a wall between R_F and the transistors. IN is fed from the foot of the meander, next to the hold switch, by one metal2 trunk to the twelve gate bars. The cell is 34.4 x 189 um (6,501 um2), with 364 fF of extracted wiring capacitance, and the extraction is capacitance only.

![tia_core layout](tia_core.png)

The picture is rendered from the GDS by `layout/tia_core_png.py` (`make layout-png`).

## Results

tia_loop and tia_noise run on the extracted core, with the rest of the TIA and the neighbours as schematics (runs x-loop-corners and x-noise-corners, 2026-12-21). tia_noise has the injection driver holding XO through its START switch and an idle Pierce core on its mirror bias on XI and XO. tia_step runs on the extracted core too, with the real injection driver holding XO through its START switch, an idle Pierce core and the mirror, driven as the sequencer drives them (runs b4-tstep3-typ, -slow and -fast, 2026-12-22). It uses trapezoidal integration at a 200 ps maximum step, like every bench with the crystal.

| Bench | Figure | typ | slow | fast | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| tia_loop | pm_deg | 84.0 | 84.7 | 84.9 | 84.1 | 83.8 |
| tia_loop | ugf_mhz | 17.8 | 17.4 | 16.4 | 12.5 | 16.1 |
| tia_noise | jitter_ps | 69.2 | 77.3 | 71.4 | 85.7 | 86.7 |
| tia_noise | ringing_pull_ppm | 102.6 | 90.5 | 134.9 | 158.6 | 119.3 |
| tia_noise | vm_v | 0.575 | 0.509 | 0.658 | 0.516 | 0.527 |
| tia_noise | input-referred noise (nA rms) | 4.85 | 4.86 | 5.58 | 5.41 | 5.51 |
| tia_noise | TIA current (mA) | 2.29 | 0.94 | 3.99 | 1.20 | 2.25 |

The last two columns are the crossings of low supply and high temperature with each process extreme, which gave the largest jitter (run x-crossings-tia), and CI holds them as rows.

| Bench | Figure | typ | slow | fast |
|---|---|---|---|---|
| tia_step | hold_ns | 40.9 | 53.5 | 33.1 |
| tia_step | clk_ref_rise_5_ps (edges 5 to 6) | 1.6 | 4.7 | 0.1 |
| tia_step | clk_ref_rise_7_ps (edges 7 to 8) | 1.4 | 5.3 | 0.8 |
| tia_step | clk_ref_stage3_rise_ps (edges 9 to 10) | 1.4 | 5.0 | -1.5 |
| tia_step | clk_ref_stage3_fall_ps (edges 10.5 to 11.5) | 0.8 | 2.2 | -2.4 |
| tia_step | XO while the TIA calibrates (mV) | 1.16 | 0.49 | 2.01 |
| tia_step | TIA current (mA) | 1.97 | 0.67 | 3.63 |
| tia_step | hold_step_ua | -35.6 | -9.7 | -71.9 |

The jitter is an estimate from .noise at the calibrating operating point, because ngspice has no periodic noise analysis. The squarer-input noise is integrated from 10 kHz to 2 GHz and referred to the input through the transimpedance at 10.006 MHz. The ringing current comes from the step of each corner, (VDD + V_M) sqrt(Cm/Lm). The bench also checks that rsil makes thermal noise in .noise: the eight segments alone give 0.9999 of 4kTR.

tia_step counts CLK_REF rising edges from the release, as the sequencer does, and takes the first falling edge after rising edge k as edge k.5. Each period is compared with the motional current's zero-crossing period over the same cycle. The edges are paired with the zero crossings of the same direction, counting on from the last crossing before the first edge. Only the first two periods after the release are off by more than 20 ps (at slow, -1.36 ns and -37 ps on rising edges, +0.70 ns and -38 ps on falling edges, run b4-tstep3-slow). From the third period on, every rising period lies within 19 ps at every corner and within 6 ps from the fourth. The stage-3 periods therefore have about six cycles of margin. clk_ref_min_pulse_ns is the shortest high or low time over the twelve edges, which shows that no runt pulse reaches CLK_REF.

The ringing pull from the transient includes about -13 ppm of trapezoidal error at the 200 ps step. With HOLD asserted after the twelfth edge, CLK_REF stays below 2 mV and the TIA's supply current moves by at most 72 uA (fast).

## Open points

- The power-down current of the TIA at the fast corner was 0.45 uA in a hand run, against a share of 0.4 uA. Most of what remains is leakage from OUT (held at VDD by the core PMOS) through the off switches towards XI, plus the core footer. The hold timer adds no leakage path, because its resistor only connects the EN inverter and the timing capacitor.
- RUN mode runs only in the pierce bench, which has the TIA on XI (short transients). There CLK_REF toggles at fast, with about 14 mV peak to peak at the gain stage's input; its margin at a low Pierce amplitude has not been checked. The arming latch is cleared by HOLD and set again on the first low of s2o in RUN.
- The ringing pull from tia_noise reads 105 ppm at typ and 137 ppm at fast, against 85 and 101 ppm in the first cut, although nothing on the XI side has changed. The transient in tia_step gives 89 and 104 ppm after its trapezoidal error is added back. This is not yet explained, and the 137 ppm at fast is close to the 150 ppm budgeted for the pull.
- The loop bench copies the loads of `tia` (R_F switch, select switch, RUN coupling, coupling capacitor, gain stage), so it has to follow any change to those sizes.
