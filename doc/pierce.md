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

A current-limited core settles where its large-signal gain has fallen to the loss, and with a small-signal margin of 3 that is about 560 uA. We therefore regulate the bias. XI is AC-coupled (2.5 pF) onto the gates of two PMOS detectors (32 um / 0.5 um), biased by a wide PMOS diode that carries a quarter of a VBN unit (about 2.5 uA). At that density they run near weak inversion, and their mean current more than doubles between no swing and 0.1 V. The coupling sets the regulated swing, because about 0.3 pF of gate sits behind it. With 2 pF the loop settled well above 200 uA at typical (R_neg at 200 uA was still 117 ohm after 20 us in hand run pa-exp2), and 2.5 pF brings it to about 205 uA.

One detector feeds node ctl, where an NMOS copy of VBN sinks about 6 uA. A PMOS diode on ctl carries the difference, and the run and start devices of the core mirror it through a 250 kOhm and 2 pF filter. With no swing the run device carries about 86 uA, and the core current falls as the swing grows, reaching zero when the detector current passes the VBN copy.

Near the target R_neg falls by about 2.3 ohm per uA of motional current, so the envelope settles with 2 Lm / (A dR_neg/dA), about 100 us at typical. Everything else in the loop is fast in small signal. From the detector current at ctl to the core gates the group delay is 0.75 us, and from a change of the core current to the XI bias point it is 1.3 us (both at the operating point without swing). A sudden swing is another matter. The detector then pulls ctl up and switches the core off for about 1.5 us, the XO mean falls to about 0.1 V, and the loop needs about 3 us to recover, with a tail of about 10 us in the XO mean (hand runs pa-diag and pa-exp2 at typical). During start-up the envelope moves by less than 1% a microsecond, so the loop follows it closely, and the settling runs below approach the target from both sides without passing it.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| EN | in | core on, everything off and no static current when low |
| LOADS | in | C1 and C2 connected |
| HOLD | in | start bias held on, detectors reset |
| VBN, VBP | in | bias index 3 of bias_mirror (VBN feeds the detectors and the loop, VBP is unused) |
| XI, XO | inout | crystal pins |

### Start bias

The start group adds twice the run device, so the core starts at three times its run current. It is switched at its drain by a PMOS whose gate is the latched output (trip) of the second detector. That detector compares its mean current with about 4 uA from VBN on a 2 pF node (det). It tripped at 164 uA of motional current at typical on a settling run from half the target, 0.80 of the settled amplitude (see Settling), and a weak PMOS then holds det high until the next reset. Because the start group hangs on the same ctl diode, the loop also limits the amplitude while the start bias is on.

HOLD keeps det low and the start bias on. The detector reset also pulls the detector gates to VDD, because the drivers swing XI by VDRV and the loop would otherwise switch the core off and keep it off for about 1 us after HOLD falls. With the detectors off, the core draws its full current during the reset (about 430 uA at typical with the start group). We first shorted the gates to their bias instead, but that switch had too little gate drive at the slow corner, and R_neg after release fell to 20 ohm there. The reset is stretched to about 0.85 us after HOLD falls, so the DC step on XI has left the coupling capacitor before the detectors look.

When the drivers let go, XI and XO are left at 0 and VDRV, and XI would need about R_F C1 (20 us) to get back to its bias point. We short XI to XO through about 2 kOhm for the first 100 ns after HOLD falls, which brings both pins to the trip point in tens of ns. Both delays are rhigh and cap_cmim RC stages.

## Results

All figures are from the schematic with estimated wire loads, run with `signoff sim`, one bench at one corner. Every bench with the crystal uses method=trap and a maximum step of 200 ps, except the pierce bench at 150 ps. At 250 ps trapezoidal integration pulls the resonance 20.6 ppm low, which is just outside the 20 ppm the bare-crystal check allows. The xtal and driver rows are from 2026-12-20, before the coupling capacitor grew from 2 to 2.5 pF. That change leaves the idle core as it was, because the coupling switch is open while EN is low.

| Figure | Bench | typ | slow | fast |
|---|---|---|---|---|
| xtal_freq_error_ppm | xtal | -13.2 | -13.2 | -13.2 |
| xtal_q_error_pct | xtal | 0.15 | 0.15 | 0.15 |
| im_end_ua | driver | 181 | 170 | 188 |
| rdrv_rise_ohm | driver | 133 | 195 | 95 |
| rdrv_fall_ohm | driver | 134 | 198 | 112 |
| ipd_vdd_ua (driver and idle core) | driver | 0.006 | 0.0002 | 0.31 |
| ipd_vdrv_ua | driver | -0.001 | 0.000 | -0.088 |

### Pierce bench

The pierce bench was run on 2026-12-22 on commit 29c5afc with the bench's maximum step at 150 ps, in runs pierce-150p-typ, -slow and -fast under build/signoff, three runs side by side. At 200 ps the fast corner had stopped on a time step too small at 1.71 us (pa-pierce-fast, and the clean-clone CI run of 29c5afc). Against the 200 ps runs of the same bench at typical and slow (pa-pierce-typ and -slow, figures rounded as in the table) R_neg moved by under 1 ohm at typical and by up to 2 ohm at slow (rneg_0p6 255 to 257, rneg_1p0 -3 to -1), and im_ss_ua by under 1 uA.

| Figure | typ | slow | fast |
|---|---|---|---|
| rneg_ratio (run bias, small-signal) | 3.59 | 3.86 | 3.29 |
| rneg_0p3 (ohm, at 60 uA) | 340 | 360 | 333 |
| rneg_0p6 (ohm, at 121 uA) | 269 | 257 | 281 |
| rneg_1p0 (ohm, at 200 uA) | -6 | -1 | 118 |
| rneg_1p5 (ohm, at 299 uA) | -16 | -5 | -22 |
| im_ss_ua (short runs) | 169 | 169 | 213 |
| rneg_start_0p3 (ohm) | 612 | 629 | 594 |
| rneg_start_0p6 (ohm) | 548 | 539 | 556 |
| rneg_start_1p0 (ohm) | -28 | -23 | 308 |
| rneg_start_1p5 (ohm) | -22 | -19 | -32 |
| trip_frac | 0.81 | 0.74 | 0.84 |
| tau_filter_us | 0.75 | 1.09 | 0.51 |
| tau_bias_us | 1.30 | 1.66 | 1.27 |
| i_run_ua | 47 | 42 | 52 |
| i_start_ua | 110 | 99 | 132 |
| im_release_ua | 98 | 98 | 99 |
| rneg_release (ohm, start bias) | 691 | 685 | 642 |
| start_held | 1 | 1 | 1 |
| analysis time (s) | 838 | 894 | 732 |

Each copy of the core starts from its operating point with the crystal set to a share of 200 uA, and R_neg comes from the envelope growth between one-cycle windows at 1.2 and 1.7 us. The run copies start with the start detector tripped. In the start copies a source holds det at 0.4 VDD through 1 kOhm (10 kOhm let det rise and trip the detector, see the failure notes), so the start group stays on at every swing, and the source's mean current is the start detector's excess over its sink. trip_frac is the motional current where that excess crosses zero (a quadratic through three start copies), divided by im_ss_ua. i_run_ua and i_start_ua are the mean VDD currents of the core alone over five cycles from 1.2 us, interpolated to im_ss_ua. tau_filter_us and tau_bias_us are group delays from .ac runs at the operating point: from a current into ctl to the core gates (ctlf), and from a current into XO to XI. The driven copy lets go at 0.3 us. rneg_release comes from its growth between 0.2 and 1.4 us after HOLD falls, and start_held asks that trip stays low until 1.5 us after HOLD falls, about 0.65 us after the detectors start to look.

Far from the target the short runs read the loop as it settles, but near the target they do not. The kick to 200 uA switches the core off for about 1.5 us (see the amplitude loop), and rneg_1p0 is read while the core recovers. At 120 uA the bench reads 269 ohm at typical, and the settling run from below passes 120 uA with 272 ohm. At 200 uA it reads -6 ohm, where the settled loop has R_neg close to Rm. im_ss_ua from the short runs is therefore 169 uA at typical against about 205 uA settled (18% low), and trip_frac, i_run_ua and i_start_ua, which are scaled to or taken at im_ss_ua, carry the same error. The start detector's trip point from the bench, 0.81 times im_ss_ua, is a motional current of about 137 uA at typical, where the settling run from half the target tripped at 164 uA, 0.80 of its settled amplitude. As a share, trip_frac therefore agrees with the settling run, and it is the share that the model uses.

We tried to start the short runs from the settled state instead. A switch put 10 kOhm across the pins (and in some runs 1 kOhm or 43 kOhm across the filter resistor) until 0.5 or 2 us and then opened. The XO mean then followed XI's, but the core-off excursion still happened, and after 3.5 us the aided copies were no closer to the settled R_neg than the plain ones (hand runs pa-new1 to pa-new3, pa-diag and pa-chk, whose decks are not kept in the project). On the 2 pF netlist R_neg at 200 uA came within 3 ohm of its settled value about 6 us after the kick (pa-exp2), and the nine copies at that length would cost nearly three times the present bench. We also tried kicks closer to the target, in a scratch copy of the bench with the 0.6 and 1.0 copies moved to 0.8 and 0.9 (run probe-0p8-0p9-typ, 2026-12-22, on commit 3460f76). The short runs then read 174 ohm at 160 uA and 94 ohm at 180 uA, against 198 and 155 ohm on the settling run from below, so the kick already disturbs the reading at 0.8 of the target, and im_ss_ua came out at 179 uA, still under the row's 180.

### Settling

The pierce_settle bench runs the core with the same neighbours as the pierce bench (mirror, TIA in RUN, 2 pF on each pin, 0.5 ohm in each rail) from 0.5 or 1.2 of 200 uA, one start a run, and samples the envelope every 1 us. The settled amplitude and the time constant come from a three-point exponential fit to 10 us means spread over the second half of the run. The first two runs below were made on 2026-12-22 on commit 4bf79ad with uncommitted changes to spice/pierce_core.sp, with build/scratch/pierce.toml; the third and fourth on 2026-12-22 on commit 73c46f9, whose Pierce core is the same, with `signoff sim benches/long-runs.toml pierce_settle --corner typ --schematic --at start=0.5` and `--corner slow --schematic --at start=1.2`. The last is at slow, the others at typical. That configuration takes the TIA core from its schematic rather than its extraction, which cuts the run time by about 40%. In RUN the TIA core is idle and only loads XI. The command was `signoff sim build/scratch/pierce.toml pierce_settle --corner typ --at start=...`.

| Run | Start | Length | im_first_ua (2 us) | im_end_ua | im_fit_ua | tau_fit_us | t10_us | t2_us | overshoot_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| pa-settle-typ-1p2 | 1.2 | 170 us | 239.3 | 211.0 | 204.7 | 98 | 50 | not reached | -3.0 | 2309 s |
| pa-settle-typ-0p5 | 0.5 | 250 us | 100.8 | 182.7 | (219) | (188) | not reached | not reached | -16.5 | 3229 s |
| pierce-settle-typ-0p5-ic | 0.5, start bias | 250 us | 101.9 | 195.9 | 206.2 | 127 | 158 | not reached | -4.9 | 2714 s |
| pierce-settle-slow-1p2 (slow) | 1.2 | 170 us | 239.4 | 192.1 | 184.1 | 84 | 96 | not reached | -4.2 | 2261 s |

im_end_ua is the mean of the last 5 us. t10_us and t2_us are the last sample outside 10% and 2% of im_fit_ua, and "not reached" means the envelope was still outside at the end. overshoot_pct is how far the envelope went past im_fit_ua in the direction it came from, so a negative value is the closest it got. From 0.5 the fit spans only the climb, and its figures in parentheses are not a settled value.

From 1.2 the envelope falls with the core nearly off and then slows as the loop takes over. It had not passed the settled value after 170 us. From 0.5 the first run started with the start detector latched (the operating point chose det high), so it climbed at run bias. R_neg along that climb was 300 ohm at 100 uA, 272 at 120, 239 at 140, 198 at 160 and 155 at 180 uA, and the fall from 1.2 ended at 85 ohm at 211 uA. Both cross Rm at 205 uA, which agrees with the fit from above. A second run from 0.5 with a nodeset on det (pa-settle-typ-0p5s) gave the same figures, because the latch kept det high through the operating point. The bench now holds det low with .ic for the operating point, so that a run from 0.5 starts at start bias as after HOLD and shows the cut. The 1.2 run was made before that change and started at run bias.

At run bias the climb from 0.5 to within 10% takes well over 250 us, because R_neg is only 150 to 300 ohm on the way. This is the case the start bias is there for. With the start bias (pierce-settle-typ-0p5-ic) the envelope climbed from 102 uA and the start detector tripped after 59 us at 164 uA, 0.80 of the settled amplitude. The 0.81 that the pierce bench prints as trip_frac is therefore right as a share of the settled amplitude, and the bench's error lies in im_ss_ua. After the cut the core climbed at run bias and came within 10% of the settled amplitude at 158 us. It was still 5% below it at 250 us, and its fit gives 206 uA with a time constant of 127 us, which agrees with the 205 uA of the run from above. At slow the run from 1.2 settles lower, at 184 uA by its fit with a time constant of 84 us, against the short runs' 169 uA, which read 8% low there. So from 0.8 of the target the run bias at typical needs about 100 us, some 1,000 crystal cycles, to come within 10%, and a start-up that hands the core less than 0.9 of its steady state pays that.

### Cost

One thread took about 1 s for xtal and 133 to 144 s for driver (2026-12-20). The pierce bench has nine copies of the core, each with its own mirror and TIA, and the injection driver in the driven one. Its CPU times are in the table above, on a machine shared with up to eight other simulations. Before the start copies were added it took 604 s at typical on the same machine earlier that day (pa-base-typ). A version with windows out to 2.2 us took 1158 s at typical. At slow it ran out of signoff's 30 minutes, but the cause was an operating point that did not converge with the ideal source straight on det, which the 1 kOhm now avoids. pierce_settle took 2309 s for 170 us and 3229 s for 250 us with the TIA core's schematic on a shared machine, and 2714 s for 250 us (2,930,710 iterations, 1,256,664 time points) with the start bias. The pierce core has 43 MOS devices, 13 rhigh resistors and 8 cap_cmim capacitors, and the driver has 31 MOS devices and 2 rhigh resistors.

## Known gaps

The pierce bench's im_ss_ua reads about 18% low at typical, because its short runs start from a kick that switches the core off for a while (see Pierce bench). The settled amplitude comes from pierce_settle: 205 and 206 uA at typical and 184 uA at slow (from above only). Nothing yet shows it at fast, and the slow run from below has not been made.

The start detector trips at 0.80 of the settled amplitude at typical (164 uA, pierce-settle-typ-0p5-ic), against the 0.9 that the start-up budget assumes. After the cut the core climbs at run bias, which from 0.8 takes about 100 us to come within 10% at typical (see Settling). A larger sink on det would raise the trip point, but it has not been tried.

tau_bias_us is a small-signal figure without swing. At full swing the XO mean settles with about 10 us (pa-exp2), so a model that uses 1.3 us for the bias path is optimistic. Both are far shorter than the envelope's 100 us.

The pierce bench at 150 ps takes 12 to 15 min of analysis time with three runs side by side, against about 10 min at 200 ps before the start copies were added. Its slow run needs about half of signoff's 30 minutes.

In power-down at the fast corner, the driver and the idle core draw 0.31 uA from VDD, of which 0.09 uA returns into VDRV through the XO pull-up. The net draw from the two supplies is 0.22 uA. The 0.22 uA that flows to VSS is spread over the two XO pull-downs, the core footer stack, the bias and restore switches and the control inverters, and has not been broken down further.
