# Delay line at the crossings

The delay line has to decode every stage and enable injection within 16 crystal cycles of START at every supply and temperature with each process. The locked corners move process, supply and temperature together, so the line is also run at the twelve crossings of 1.08 and 1.32 V, -40 and 85 C with tt, ss and ff, and at four of them with a tenth less or more IREF than the process corner's own tolerance. The stage-3 codes sit nearest the ends of their range there.

The bench is `line` (delay line, mirror, power switches and the sequencer in d_cosim, fed a square at series resonance through a kit inverter, 1.8 us at a 200 ps maximum step, no mismatch). The crossings are corners of `benches/line-crossings.toml`, whose passives and reference tolerances follow the locked corner of the same process. `make line-crossings` runs them all, and `make line-crossing-CROSSING` one, into build/signoff/line-crossings-CROSSING. The configuration includes the locked limits and adds three project rows:

| Row | Figure | Limit |
|---|---|---|
| line_decoded | every stage decoded inside its range, no code_error | 1 |
| line_enable | START to injection enable (crystal cycles) | at most 16 |
| line_stage3_margin | distance of both stage-3 samples' windows from the rejected codes (fine elements) | at least 2 |

The stage-3 margin takes the tap crossing times around each sample clock (benches/stage_windows.inc). Each stage-3 sample can land anywhere in a window one stage-2 element wide, placed by where the stage-2 sample fell inside its element, and the margin is the least distance from either window to code 0 or code 31, which the sequencer rejects. The line's injection error is printed as well. The specification holds it to 2,000 ppm at every corner, crossings included; the model bench runs the same bench at the locked corners.

## Results

Runs line-crossings-CROSSING of commit fc2f913 (2026-12-23), one thread each, up to seven side by side.

| Crossing | Decoded | Taps of stages 1 / 2 / 3 | Stage-3 tops, rising / falling | Margin (codes) | Enable (cycles) | Injection error (ppm) |
|---|---|---|---|---|---|---|
| ss_low_cold | 1 | 7 / 10 / 11 | 10 / 12 | 7.4 | 11.57 | -161 |
| ff_low_cold | 1 | 13 / 12 / 6 | 7 / 4 | 3.3 | 12.54 | -724 |
| ff_high_cold | 1 | 12 / 9 / 16 | 19 / 13 | 4.3 | 12.54 | -1,911 |
| tt_high_cold_iref_down | 1 | 8 / 12 / 18 | 15 / 21 | 5.6 | 12.55 | -2,766 |
| ff_high_cold_iref_down | 1 | 11 / 8 / 9 | 11 / 6 | 4.1 | 12.54 | -1,082 |
| tt_low_hot_iref_up | 1 | 11 / 9 / 12 | 11 / 12 | 7.0 | 11.56 | +71 |
| ss_low_hot_iref_up | 1 | 8 / 10 / 11 | 8 / 13 | 8.4 | 11.56 | -1,469 |

Every crossing that ran decodes and meets its three rows. The least stage-3 margin is 3.3 codes, at ff, 1.08 V, -40 C, where both stage-3 codes sit low in the stage. The injection error is within 2,000 ppm at every crossing that ran but one: at tt, 1.32 V, -40 C with a tenth less IREF the line gives -2,766 ppm (signoff/pending, crossing_injection_error). Before the stage-3 rework the line failed at ff, 1.32 V, -40 C with stage-3 tops of 25 and 27 (run lc-old-ff_high_cold, commit a838d54; failure notes, Stage-3 range).

Not run yet on this line: tt_low_cold, tt_low_hot, tt_high_cold, tt_high_hot, ss_low_hot, ss_high_cold, ss_high_hot, ff_low_hot, ff_high_hot. Each run takes about 45 min of CPU on this machine, and they are listed in signoff/pending (line_crossings_runs).
