# Delay line with mismatch: the first thirty samples

The delay line's injection error must stay within 2,000 ppm of series resonance in every mismatch sample. This record holds the only mismatch run so far. It is the `line` bench (delay line, mirror, power switches and sequencer in d_cosim, fed a square at series resonance through a kit inverter, 1.8 us at a 200 ps maximum step) on signoff's fixed mismatch draw, ten samples at each corner. The samples ran in the clean-clone `.ci/run` of commit fa0bf54 on 2026-12-21, which held the line bench in the sign-off configuration, on the netlists of that commit. Those netlists predate the widening of the line pairs' bias switches to ten gates, and no sample has run since. The run was stopped after its thirty line samples, 74 min after it started and before its calibration runs had finished, so it gave no verdict.

## Status of the figures

The figures were first read from each sample's post log. Those logs and the samples' run folders no longer exist (no folder of that run is left under `build/signoff/`), so the figures below have not been recounted from the logs.

The first version of this record contradicted itself. Its summary gave 8 samples that decoded and met the row, 11 that decoded and missed it and 11 that raised code_error. Its table gave 17 decoded samples and 13 with codes out of range, and it counted four typ samples within 2,000 ppm although five of its listed typ values are. The counts below are taken from the per-sample injection errors in the table, which agree with its decoded counts and its codes out of range. Which of the typ count and the typ values was miscopied cannot be checked without the logs.

## Results

The row is far from met. Of the 30 samples, 17 decoded and 13 did not. Of the decoded samples, 6 met 2,000 ppm and 11 missed it.

| Corner | Decoded | Within 2,000 ppm | Injection error of the decoded samples (ppm) | Codes out of range |
|---|---|---|---|---|
| typ | 8 of 10 | 5 | +4,168, +4,012, -174, -688, -1,515, -1,283, +3,275, +1,632 | 2 falling codes at the top (27) |
| slow | 3 of 10 | 0 | -10,295, -22,388, -16,209 | 7, with stage-3 codes at or below 0, or stage 2 empty |
| fast | 6 of 10 | 1 | -1,371, +5,264, +3,159, -6,067, -4,651, +3,270 | 4, with rising codes at the top (27) or falling codes at 0 |

Without mismatch the same bench gave +342 / -16,218 / +16 ppm, with stage-3 codes of 25 and 24 at typ, 2 and 9 at slow and 23 and 20 at fast (runs oline-typ, -slow and -fast).

## What the samples show

- **Stage 3's centre moves by several codes with mismatch.** The stage-2 codes spread from 4 to 10 at typ, where the nominal run reads 9. The stage-3 codes then cover most of the 28 taps, and the rising and falling codes differ by up to 18.
- **Decoded samples miss by up to 4,168 ppm at typ and 6,067 ppm at fast.** That is four to six fine elements. It is far more than the 200 ppm that the error budget gives to the mismatch of what the latch does not measure.
- **Slow fails without mismatch too.** Its nominal error of -16,218 ppm came mostly from the bias lines, which were still settling when stage 3 was measured. With ten gates in each line's switch the same bench gives -7,219 ppm (run tg-slow, failure notes, Delay line and sequencer).

## Cost

A full sample took 1,042 to 1,313 s of CPU and 74,267 to 91,902 iterations, with eight samples side by side on the eight cores. A sample that raised code_error stops its ring early and took 752 to 915 s.
