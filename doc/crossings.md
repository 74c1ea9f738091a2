# Block benches at the crossings

CI judges every block at three corners, and each of them moves process, supply, temperature and passives together (slow is ss at 1.08 V and -40 C, fast is ff at 1.32 V and 85 C). The specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow, where those directions pull apart. We run five of them:

| Crossing | Process | VDD | Temperature | res, cap, hbt | iref_tol | vdrv_tol |
|---|---|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 85 C | wcs | 0.9 | 0.97 |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | 1.1 | 1.03 |
| fast_cold | ff | 1.32 V | -40 C | bcs | 1.1 | 1.03 |
| slow_rc_best | ss | 1.08 V | -40 C | bcs | 0.9 | 0.97 |
| fast_rc_worst | ff | 1.32 V | 85 C | wcs | 1.1 | 1.03 |

The first three keep the passives and the reference tolerances of the nearest locked corner. The last two set the passives against the transistors at the supply and temperature of the locked slow and fast corners. The slow and cold case is the locked slow corner itself, so CI already covers it.

The crossings are extra corners in benches/crossings.toml. That configuration includes the locked limits, lists the same cells and block benches as the signoff configuration, and copies the project rows that those benches feed, so every run prints met or missed. It is kept out of signoff/ because CI would otherwise run it. The locked corners stay in it as well, since an included file cannot be narrowed, and signoff accepts the added corners beside them. `make crossings` runs every bench at every crossing, one `signoff sim` call each, into build/signoff/crossings-BENCH-CROSSING. For example:

    signoff sim benches/crossings.toml chain --corner slow_hot --out build/signoff/crossings-chain-slow_hot

The whole-circuit benches (top, line) and the power-down bench (pd) are left out. They take too long for this record and are judged at the locked corners. The line runs at every crossing of supply and temperature with each process in a record of its own (line crossings record).

## The run

The record below was run on 2026-12-21 on the working tree of that day, which holds uncommitted changes on top of commit e9f9080. It used signoff 1.6c and ngspice 45 on one thread per run, with three runs side by side on a shared machine. The 55 runs took 4,651 s of CPU in all (77.5 min) and 26 min of wall time. The pierce and driver benches take most of it, 355 to 487 s and 301 to 330 s a run. Every figure is from the schematic with estimated wire loads.

For comparison we also ran chain at the locked slow and fast corners and tia_noise at typ, slow and fast on the same tree, outside the record and its CPU total. The figures quoted below for those corners come from these runs.

Each table gives the bench's figures at each crossing. Rows of the specification or of the project say met or missed, and figures without a row are printed for context.

### TIA

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Loop phase margin (deg) | tia_loop | at least 55 | 84.3 met | 82.8 met | 84.3 met | 84.6 met | 84.8 met |
| Unity-gain frequency (MHz) | tia_loop | no row | 13.6 | 17.8 | 30.3 | 24.1 | 14.3 |
| rms edge jitter, from .noise (ps) | tia_noise | at most 90 | 91.2 missed | 95.2 missed | 78.2 met | 86.6 met | 68.8 met |
| Supply current (mA) | tia_noise | no row | 0.68 | 1.40 | 2.93 | 0.48 | 2.66 |
| Hold from START (ns) | tia_step | 30 to 60 | 51.5 met | 33.2 met | 32.3 met | 37.2 met | 48.6 met |
| CLK_REF rising, edges 9 to 10 (ps) | tia_step | -20 to 20 | 4.88 met | 1.78 met | 0.88 met | 4.84 met | -3.32 met |
| CLK_REF falling, edges 10.5 to 11.5 (ps) | tia_step | -20 to 20 | 1.91 met | 2.07 met | 1.39 met | 3.20 met | -1.05 met |

The jitter misses come at 1.08 V and 85 C, with either process. For comparison, tia_noise gave 76.2 ps at typ, 81.7 ps at slow and 79.9 ps at fast on the same tree.

### Crystal

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Ringing frequency against series resonance (ppm) | xtal | -20 to 20 | -13.16 met | -13.16 met | -13.16 met | -13.16 met | -13.16 met |
| Ringing Q against Lm, Cm and Rm (%) | xtal | -1 to 1 | 0.154 met | 0.154 met | 0.154 met | 0.154 met | 0.154 met |

The bare crystal is a bench model with no kit device in it, so it gives the same figures everywhere. The bench checks the integration method, not the corner.

### Delay elements

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Stage 1 span (ns) | chain | at least 115 | 177.3 met | 111.3 missed | 122.7 met | 147.5 met | 155.1 met |
| Stage 2 span (stage-1 elements) | chain | at least 2.3 | 3.16 met | 3.05 met | 2.56 met | 3.57 met | 2.28 missed |
| Stage 3 span (stage-2 elements) | chain | at least 2.3 | 3.94 met | 4.07 met | 2.78 met | 3.88 met | 2.64 met |
| Fine element, mean of both edges (ps) | chain | at most 110 | 164.3 missed | 102.9 met | 64.8 met | 151.9 missed | 69.7 met |
| Stage-1 element (ns) | chain | no row | 8.87 | 5.57 | 6.13 | 7.37 | 7.75 |
| Stage-2 element (ps) | chain | no row | 1168 | 708 | 654 | 1097 | 738 |

Stage 1 has 20 elements, so its span falls below 115 ns once an element is shorter than 5.75 ns, which happens at ff, 1.08 V and 85 C. At fast_rc_worst the worst-case passives lengthen the stage-1 element by 22% against the locked fast corner (6.37 ns there) and the stage-2 element by only 9% (675 ps), so the 24 stage-2 elements cover just under 2.3 stage-1 elements. Note that the fine element also misses at the locked slow corner on the same tree (151.7 ps), so that miss is not particular to the crossings.

### Half element

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Half element against a fine element | half_step | 0.35 to 0.65 | 0.481 met | 0.456 met | 0.492 met | 0.424 met | 0.516 met |
| Half element (ps) | half_step | no row | 61.9 | 36.2 | 26.5 | 56.0 | 29.1 |
| Fine element (ps) | half_step | no row | 128.7 | 79.4 | 53.9 | 132.2 | 56.3 |

At slow_rc_best the operating point did not converge and ngspice fell back to a transient one. The bench settles for 140 ns before it measures, and its figures there are in line with slow_hot.

### Bias mirror

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Own N current change per 100 mV (ppm) | mirror | at most 4000 | 3646 met | 3232 met | 1669 met | 2952 met | 2376 met |
| Own P current change per 100 mV (ppm) | mirror | at most 4000 | 2324 met | 1879 met | 1303 met | 2062 met | 1375 met |
| Start from EN to 1% (ns) | mirror | at most 500 | 102.1 met | 69.0 met | 55.9 met | 158.0 met | 69.6 met |
| N starving current, operating point (uA) | mirror | no row | 8.75 | 11.00 | 11.46 | 224 (void) | 11.62 |

The rows come from the transient and the DC sweep, which both converged. The operating point at the end of the bench failed at slow_rc_best and fell back to a transient one, which left the mirror in a wrong state (224 uA on pairs 0 to 2 and almost nothing on pair 3), so its current figures there are void.

### Power switches and reset

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| PD_SEQ falls after VDD_SEQ reaches 90% (ns) | power_up | at least 5 | 26.7 met | 15.3 met | 13.6 met | 19.8 met | 19.6 met |
| PD falling to PD_SEQ falling (ns) | power_up | at most 45 | 38.7 met | 23.2 met | 18.9 met | 31.6 met | 25.5 met |

### Always-on leakage

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Power-down current of the always-on blocks (uA) | pd_blocks | at most 1.2 | 0.0708 met | 0.620 met | 0.0238 met | 0.00101 not judged | 0.685 met |

At slow_rc_best the bench printed 0.00101 uA (1.0 nA), and signoff did not judge it, because a figure that small seems to lack its unit's prefix. The locked slow corner prints the same figure and is refused in the same way. Giving the pd_blocks bench `as_printed = ["always_on_ua"]` lets the row be judged, and on a copy of the configuration it was then met at slow_rc_best.

### Injection driver

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Motional current after 100 driven cycles (uA) | driver | at least 155 | 169.5 met | 186.3 met | 189.1 met | 172.3 met | 187.0 met |
| Output resistance, rising (ohm) | driver | no row | 179 | 81 | 92 | 172 | 108 |
| Output resistance, falling (ohm) | driver | no row | 218 | 146 | 93 | 175 | 126 |
| Power-down draw from VDD (uA) | driver | no row | 0.016 | 0.282 | 0.005 | 0.0002 | 0.314 |

### Pierce core

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Small-signal negative resistance over Rm | pierce | at least 3 | 4.91 met | 3.51 met | 5.50 met | 4.97 met | 5.52 met |
| R_neg at 200 uA (ohm) | pierce | no row | 82 | 97 | -14 | -11 | 107 |
| Settled amplitude from the short runs (uA) | pierce | no row | 188 | 199 | 174 | 170 | 206 |
| R_neg after release, start bias (ohm) | pierce | no row | 451 | 648 | 674 | 476 | 642 |
| Start bias held after release | pierce | no row | 1 | 1 | 1 | 1 | 1 |

The start margin is smallest at fast_hot_low (3.51 times Rm), against 4.9 to 5.5 at the other crossings.

## Misses

Every row missed at a crossing, with its figure:

- Fine element (chain): 164.3 ps at slow_hot and 151.9 ps at slow_rc_best, against at most 110 ps.
- Stage 1 span (chain): 111.3 ns at fast_hot_low, against at least 115 ns.
- Stage 2 span (chain): 2.28 stage-1 elements at fast_rc_worst, against at least 2.3.
- TIA rms edge jitter (tia_noise): 95.2 ps at fast_hot_low and 91.2 ps at slow_hot, against at most 90 ps.
- Always-on leakage (pd_blocks): not judged at slow_rc_best, where the figure of 0.00101 uA is far inside the 1.2 uA limit.

No bench stopped or failed to converge in its transient. The operating points of mirror and half_step at slow_rc_best fell back to a transient start, as noted above.

## Mends after the record

The two span misses were mended by larger ramp capacitors, 7.1 um instead of 6.9 um on a side in stage 1 and 2.3 um instead of 2.1 um in stage 2. The chain bench then gave, on 2026-12-21 (runs lead-chain-* and lead-chainx-*):

| Figure | typ | slow | fast | fast_hot_low | fast_rc_worst |
|---|---|---|---|---|---|
| Stage 1 span (ns) | 155.1 | 186.3 | 135.0 | 118.1 | 164.6 |
| Stage 2 span (stage-1 elements) | 2.87 | 3.46 | 2.63 | 3.19 | 2.42 |
| Stage 3 span (stage-2 elements) | 2.99 | 3.16 | 2.64 | 3.66 | 2.35 |
| Fine element (ps) | 99.2 | 151.6 | 69.7 | 102.9 | 69.7 |

Every span row is now met at these corners. The other crossings were not rerun on the larger capacitors. The fine element is not mended and stands in signoff/pending.

The TIA's jitter at 1.08 V and 85 C was mended by a core inverter 1.5 times wider and a START switch four times wider in the driver, which holds XO while the TIA calibrates (failure notes, TIA jitter). The core is now drawn, and tia_noise has the real driver and an idle Pierce core on XI and XO. tia_noise and tia_loop were rerun at all five crossings on the extracted core on 2026-12-21 (run x-crossings-tia):

| Figure | Bench | Limit | slow_hot | fast_hot_low | fast_cold | slow_rc_best | fast_rc_worst |
|---|---|---|---|---|---|---|---|
| Loop phase margin (deg) | tia_loop | at least 55 | 84.1 met | 83.8 met | 84.5 met | 83.6 met | 85.8 met |
| Unity-gain frequency (MHz) | tia_loop | no row | 12.5 | 16.1 | 26.5 | 21.3 | 12.5 |
| rms edge jitter, from .noise (ps) | tia_noise | at most 90 | 85.7 met | 86.7 met | 68.7 met | 80.3 met | 63.9 met |
| Ringing pull (ppm) | tia_noise | no row | 158.6 | 119.3 | 54.2 | 63.3 | 180.6 |
| Supply current (mA) | tia_noise | no row | 1.20 | 2.25 | 4.39 | 0.93 | 3.99 |

The sign-off holds the jitter and the phase margin at slow_hot and fast_hot_low as rows. The ringing pull reaches 180.6 ppm at fast_rc_worst, where rsil is high against fast transistors, against the 150 ppm that the error budget gives it; the calibration bench holds the pull to 200 ppm at the three corners only. tia_step was not rerun at the crossings.
