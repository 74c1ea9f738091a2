# Injection driver and Pierce core

Two blocks sit on the crystal pins. The injection driver owns XI and XO from power-down until the end of injection: it clamps them, gives the crystal its START step, and then drives it in antiphase from CLK_INJ. The Pierce core takes over when HOLD falls and regulates the crystal to about 200 uA peak of motional current.

## Injection driver

Each pin has one output stage on the VDRV supply (0.76 V nominal), a wide PMOS to VDRV and an NMOS to VSS. The gates are split and come from VDD-level NAND and NOR gates, so the output is high-impedance whenever EN is low, and the two stages see CLK and its inverse. XI follows CLK inverted and XO follows CLK, which puts a square of plus and minus VDRV across the crystal.

The PMOS wells sit on VDD because XO is clamped to VDD in power-down. With the well on VDRV, the drain junction of the XO pull-up would be forward-biased by VDD - VDRV. The PMOS only gets VDRV of gate drive, so it is 240 um wide to stay under 250 ohm at the slow corner.

The pull-ups have a 0.3 um channel. In power-down the clamped XO is the source of the XO pull-up and its gate is at VDD, so it sits at zero gate-source voltage and leaks into VDRV. At 0.13 um that was 0.29 uA at the fast corner. Over 0.3 to 0.8 um the product of leakage and on-resistance hardly changes, and at equal on-resistance a second PMOS in series cut the leakage by only 1.3 times at 0.13 um and hardly at all at 0.2 um (hand-run operating points at the fast corner), so we stopped at 0.3 um. The NAND gates that drive the larger pull-up gates are twice as wide as before.

STEP turns on an 8 um NMOS from XO to VSS, so XO falls from VDD within a few ns at START. CLAMP ties XI to VSS and XO to VDD through about 2 kOhm of rhigh each. With C0 across the pins, the motional branch sees roughly 1.5 kOhm of real part, so a leftover ringing decays with about 30 us.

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

The amplifier is a single NMOS (80 um / 0.5 um) with a PMOS current source as its load. A 1 MOhm rhigh resistor from XO to XI sets the DC point, about 0.3 V on both pins at typical with no swing. We dropped the PMOS half of a complementary inverter on purpose. A stack with starving devices on both sides has no small-signal gain unless both virtual rails are bypassed with tens of pF.

C1 and C2 are 20 pF of cap_cmim each. LOADS ties their bottom plates to VSS through 40 um NMOS switches of about 15 ohm. An NMOS footer cuts the amplifier while EN is low, so the drivers never fight it during injection.

### Amplitude loop

A current-limited core settles where its large-signal gain has fallen to the loss, and with a small-signal margin of 3 that is about 560 uA. We therefore regulate the bias. XI is AC-coupled (2 pF) onto the gates of two PMOS detectors (32 um / 0.5 um), biased by a wide PMOS diode that carries a quarter of a VBN unit (about 2.5 uA). At that density they run near weak inversion, and their mean current more than doubles between no swing and 0.1 V.

One detector feeds node ctl, where an NMOS copy of VBN sinks about 6 uA. A PMOS diode on ctl carries the difference, and the run and start devices of the core mirror it through a 250 kOhm and 2 pF filter. With no swing the run device carries about 86 uA, and the core current falls as the swing grows, reaching zero when the detector current passes the VBN copy. Near 200 uA of motional current a 10% rise in amplitude roughly halves the core current.

The loop has one slow pole, the crystal envelope itself. Near the target it settles with about 100 us, far slower than the 0.5 us filter, so the amplitude cannot ring. The 60 us runs described under the results approach the target monotonically from both sides.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| EN | in | core on, everything off and no static current when low |
| LOADS | in | C1 and C2 connected |
| HOLD | in | start bias held on, detectors reset |
| VBN, VBP | in | bias index 3 of bias_mirror (VBN feeds the detectors and the loop, VBP is unused) |
| XI, XO | inout | crystal pins |

### Start bias

The start group adds twice the run device, so the core starts at three times its run current. It is switched at its drain by a PMOS whose gate is the latched output (trip) of the second detector. That detector compares its mean current with about 4 uA from VBN on a 2 pF node (det). It trips a little below the regulated swing, and a weak PMOS then holds det high until the next reset. Because the start group hangs on the same ctl diode, the loop also limits the amplitude while the start bias is on.

HOLD keeps det low and the start bias on. The detector reset also pulls the detector gates to VDD, because the drivers swing XI by VDRV and the loop would otherwise switch the core off and keep it off for about 1 us after HOLD falls. With the detectors off, the core draws its full current during the reset (about 430 uA at typical with the start group). We first shorted the gates to their bias instead, but that switch had too little gate drive at the slow corner, and R_neg after release fell to 20 ohm there. The reset is stretched to about 0.85 us after HOLD falls, so the DC step on XI has left the coupling capacitor before the detectors look.

When the drivers let go, XI and XO are left at 0 and VDRV, and XI would need about R_F C1 (20 us) to get back to its bias point. We short XI to XO through about 2 kOhm for the first 100 ns after HOLD falls, which brings both pins to the trip point in tens of ns. Both delays are rhigh and cap_cmim RC stages.

## Results

All figures are from the schematic with estimated wire loads, run with `signoff sim` on 2026-12-20, one bench at one corner. Every bench with the crystal uses method=trap and a maximum step of 200 ps. At 250 ps trapezoidal integration pulls the resonance 20.6 ppm low, which is just outside the 20 ppm the bare-crystal check allows.

| Figure | Bench | typ | slow | fast |
|---|---|---|---|---|
| xtal_freq_error_ppm | xtal | -13.2 | -13.2 | -13.2 |
| xtal_q_error_pct | xtal | 0.15 | 0.15 | 0.15 |
| rneg_ratio (run bias, small-signal) | pierce | 4.04 | 4.13 | 4.06 |
| rneg_0p3 (ohm, at 61 uA) | pierce | 383 | 383 | 392 |
| rneg_0p6 (ohm, at 121 uA) | pierce | 302 | 264 | 330 |
| rneg_1p0 (ohm, at 200 uA) | pierce | 14 | -9 | 150 |
| rneg_1p5 (ohm, at 299 uA) | pierce | -17 | -11 | -19 |
| im_ss_ua (short runs) | pierce | 176 | 168 | 229 |
| rneg_release (ohm, start bias, from about 100 uA) | pierce | 727 | 707 | 589 |
| start_held | pierce | 1 | 1 | 1 |
| im_end_ua | driver | 181 | 170 | 188 |
| rdrv_rise_ohm | driver | 133 | 195 | 95 |
| rdrv_fall_ohm | driver | 134 | 198 | 112 |
| ipd_vdd_ua (driver and idle core) | driver | 0.006 | 0.0002 | 0.31 |
| ipd_vdrv_ua | driver | -0.001 | 0.000 | -0.088 |

The pierce runs start at 0.3, 0.6, 1.0 and 1.5 of 200 uA, and R_neg comes from the envelope growth between one-cycle windows at 1.2 and 2.5 us. im_ss_ua interpolates between the two runs on either side of Rm. The XI bias point moves with the core current through R_F C1 (about 20 us), so these short runs do not see the settled bias point, and im_ss_ua reads low near the target.

The settled amplitude was checked at typical with two longer runs (60 us each, hand-run ngspice decks outside the project, not part of any bench). They used an earlier netlist whose loop filter was 500 kOhm (1 us) and which lacked the reset switch on the detector gates, otherwise the same. They have not been repeated on the final netlist. Started at 260 uA and at 140 uA, the envelopes moved monotonically to 231.7 and 162.8 uA. Their final growth rates give R_neg of about 19 ohm at 232 uA and 206 ohm at 163 uA, which puts the crossing of Rm at about 200 uA. Each took about 490 s of CPU, too long for the bench.

One thread took about 1 s for xtal, 171 to 182 s for pierce and 133 to 144 s for driver, with other simulations sharing the machine. Both transistor benches are over the one minute that the architecture budgets for a block bench. The pierce core has 43 MOS devices, 13 rhigh resistors and 8 cap_cmim capacitors, and the driver has 31 MOS devices and 2 rhigh resistors.

## Known gaps

The settled amplitude has only been run at typical. At slow and fast, im_ss_ua comes from the short runs alone, which read about 12% low at typical.

In power-down at the fast corner, the driver and the idle core draw 0.31 uA from VDD, of which 0.09 uA returns into VDRV through the XO pull-up. The net draw from the two supplies is 0.22 uA. The 0.22 uA that flows to VSS is spread over the two XO pull-downs, the core footer stack, the bias and restore switches and the control inverters, and has not been broken down further.

The start detector trip point has not been run against amplitude at any corner. The release run only shows that the start bias is still on 2 us after HOLD falls.
