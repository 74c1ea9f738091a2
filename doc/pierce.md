# Injection driver and Pierce core

Two blocks sit on the crystal pins. The injection driver owns XI and XO from power-down until the end of injection: it clamps them, gives the crystal its START step, and then drives it in antiphase from CLK_INJ. The Pierce core takes over when HOLD falls and keeps the crystal running at its own steady state.

## Injection driver

Each pin has one output stage on the VDRV supply (0.76 V nominal), a wide PMOS to VDRV and an NMOS to VSS. The gates are split and come from VDD-level NAND and NOR gates, so the output is high-impedance whenever EN is low, and the two stages see CLK and its inverse. XI follows CLK inverted and XO follows CLK, which puts a square of plus and minus VDRV across the crystal.

The PMOS wells sit on VDD because XO is clamped to VDD in power-down. With the well on VDRV, the drain junction of the XO pull-up would be forward-biased by VDD - VDRV. The PMOS only gets VDRV of gate drive, so it is 160 um wide to stay under 250 ohm at the slow corner.

STEP turns on an 8 um NMOS from XO to VSS, so XO falls from VDD within a few ns at START. CLAMP ties XI to VSS and XO to VDD through about 2 kOhm of rhigh each. With C0 across the pins, the motional branch sees roughly 1.5 kOhm of real part, so a leftover ringing decays with about 30 us. That is quicker than the 45 us the architecture assumed, and quicker is the safe side.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | logic and wells |
| VDRV | supply | drive level, from the bench reference |
| EN | in | drivers on, high-impedance when low |
| CLK | in | injection clock, rail to rail on VDD |
| STEP | in | XO pulled to VSS |
| CLAMP | in | power-down clamps on |
| XI, XO | inout | crystal pins |

## Pierce core

The amplifier is a single NMOS (80 um / 0.5 um) with a PMOS current source as its load. The source is 8 units of the bias contract from VBP3 (80 uA at typical) for the run bias, plus 16 more units switched in at the drain for the start bias. A 1 MOhm rhigh resistor from XO to XI sets the DC point, which lands at about 0.29 V on both pins at typical.

We dropped the PMOS half of a complementary inverter on purpose. A stack with starving devices on both sides has no small-signal gain unless both virtual rails are bypassed with tens of pF, so the NMOS does all the work and the PMOS starving device is its load. VBN3 is only used by the peak detector.

C1 and C2 are 20 pF of cap_cmim each. LOADS ties their bottom plates to VSS through 40 um NMOS switches of about 15 ohm. An NMOS footer cuts the amplifier while EN is low, so the drivers never fight it during the first 90 cycles of injection.

### Start and run bias

HOLD keeps the detector reset and the start bias on. The detector AC-couples XI (1 pF) onto the gate of a small copy of the VBN diode, whose mean current grows with the swing. That current is compared with one VBP unit on a 2 pF node. Once it wins, an inverter cuts the start group and a weak NMOS latches the state until the next reset.

When the drivers let go, XI and XO are left at 0 and VDRV, and XI would need about R_F C1 (20 us) to get back to its bias point. In the meantime the amplifier sits off and the crystal decays. We therefore short XI to XO through about 2 kOhm for the first 100 ns after HOLD falls, which brings both pins to the trip point in tens of ns. The detector reset is stretched to about 0.85 us after HOLD falls, so the DC step on XI has left the coupling capacitor before the detector looks. Both delays are rhigh and cap_cmim RC stages.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| EN | in | core on, everything off and no static current when low |
| LOADS | in | C1 and C2 connected |
| HOLD | in | start bias held on, detector reset |
| VBN, VBP | in | bias index 3 of bias_mirror |
| XI, XO | inout | crystal pins |

## Results

All figures are from the schematic with estimated wire loads, run with `signoff sim` on 2026-12-20. Every bench with the crystal uses method=trap and a maximum step of 200 ps. At 250 ps trapezoidal integration pulls the resonance 20.6 ppm low, which is just outside the 20 ppm the bare-crystal check allows.

| Figure | Bench | typ | slow | fast |
|---|---|---|---|---|
| xtal_freq_error_ppm | xtal | -13.2 | -13.2 | -13.2 |
| xtal_q_error_pct | xtal | 0.15 | 0.15 | 0.15 |
| rneg_ratio (run bias) | pierce | 3.41 | 3.25 | 3.60 |
| rneg_0p3 (ohm) | pierce | 283 | 241 | 318 |
| rneg_0p6 (ohm) | pierce | 184 | 138 | 223 |
| rneg_1p0 (ohm) | pierce | 106 | 45 | 144 |
| rneg_1p5 (ohm) | pierce | 53 | -21 | 71 |
| im_ss_ua | pierce | 558 | 403 | 688 |
| rneg_release (ohm, start bias) | pierce | 413 | 437 | 265 |
| start_held | pierce | 1 | 1 | 1 |
| im_end_ua | driver | 182 | 169 | 189 |
| rdrv_rise_ohm | driver | 99 | 214 | 59 |
| rdrv_fall_ohm | driver | 129 | 194 | 104 |
| ipd_vdd_ua (driver and idle core) | driver | 0.006 | 0.0001 | 0.44 |
| ipd_vdrv_ua | driver | -0.003 | 0.000 | -0.29 |

The runs of pierce start at 0.3, 0.6, 1.0 and 1.5 of 530 uA, and the amplitudes in the table are those reached in the measured windows (about 160, 318, 529 and 792 uA). The crystal runs are independent of the corner, as expected of a bench with no transistors. The negative resistance and im_ss_ua come from four runs of 2.5 us, so im_ss_ua is an interpolation and not a settled amplitude.

One thread took about 1 s for xtal, 133 to 154 s for pierce and 92 to 126 s for driver. Both transistor benches are over the one minute that the architecture budgets for a block bench.

## Known gaps

The steady state is about 560 uA at typical (400 to 690 uA over the corners), not the 200 uA the architecture aims at. In a current-limited NMOS core the swing at which the gain has fallen to the loss is tied to the small-signal margin. A ratio of 3 at run bias already puts XI near 0.25 V, and 200 uA gives only about 0.1 V on XI with C1 = C2 = 20 pF and C0 = 5 pF. Meeting both would take smaller loads, a larger C2 than C1, or a continuous amplitude loop that regulates below the run bias. Until then the 100-cycle injection lands near 0.35 of the steady state and the start bias carries the rest.

The detector trips between 450 and 530 uA at typical with the start bias on (0.8 to 0.95 of the steady state), from one run at each amplitude. Its trip point has not been run at the slow or fast corner.

In power-down at the fast corner, 0.29 uA flows from the clamped XO back into VDRV through the 160 um pull-up, which sits at zero gate-source voltage with XO as its source. Together with 0.15 uA to VSS, the driver and the idle core draw 0.44 uA from VDD, against a combined budget of 0.5 uA and a driver share of 0.3 uA. A longer channel on the two pull-ups, or a second PMOS in series that is off in power-down, should bring it down. Neither has been run yet.
