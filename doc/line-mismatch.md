# Delay line with mismatch: the first thirty samples

Run: the clean-clone `.ci/run` of commit fa0bf54 on 2026-12-21, which held the line bench in the sign-off configuration. The bench is `line` (delay line, mirror, power switches and sequencer in d_cosim, fed a square at series resonance through a kit inverter, 1.8 us at a 200 ps maximum step). The samples are signoff's fixed mismatch draw, ten at each corner. The netlists are those of commit fa0bf54, before the line pairs' bias switches were widened to ten gates; no sample has run since. The run was stopped after its thirty line samples, 74 min after it started, before its calibration runs had finished, so it gave no verdict. Its line figures below were read from each sample's post log.

The specification's row holds every sample within 2,000 ppm. 8 of 30 samples decoded and met it, 11 decoded and missed it, and 11 raised code_error, so the row is far from met.

| Corner | Decoded | Within 2,000 ppm | Injection error of the decoded samples (ppm) | Codes out of range |
|---|---|---|---|---|
| typ | 8 of 10 | 4 | +4,168, +4,012, -174, -688, -1,515, -1,283, +3,275, +1,632 | 2 falling codes at the top (27) |
| slow | 3 of 10 | 0 | -10,295, -22,388, -16,209 | 7, with stage-3 codes at or below 0, or stage 2 empty |
| fast | 6 of 10 | 1 | -1,371, +5,264, +3,159, -6,067, -4,651, +3,270 | 4, with rising codes at the top (27) or falling codes at 0 |

Without mismatch the same bench gave +342 / -16,218 / +16 ppm, with stage-3 codes of 25 and 24 at typ, 2 and 9 at slow and 23 and 20 at fast (runs oline-typ, -slow and -fast).

What the samples show:
- **Stage 3's centre moves by several codes with mismatch.** The stage-2 codes spread from 4 to 10 at typ, where the nominal run reads 9. The stage-3 codes then cover most of the 28 taps, and the rising and falling codes differ by up to 18.
- **Decoded samples miss by up to 6,000 ppm at typ and fast.** That is four to six fine elements. It is far more than the 200 ppm that the error budget gives to the mismatch of what the latch does not measure.
- **Slow fails without mismatch too.** Its nominal error of -16,218 ppm came mostly from the bias lines, which were still settling when stage 3 was measured. With ten gates in each line's switch the same bench gives -7,219 ppm (run tg-slow, failure notes, Delay line and sequencer).

Cost: a full sample took 1,042 to 1,313 s of CPU, 74,267 to 91,902 iterations, with eight samples side by side on the eight cores. A sample that raised code_error stops its ring early and took 752 to 915 s.
