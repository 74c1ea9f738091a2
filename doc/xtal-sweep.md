# Crystal sweep

`make xtal-sweep` runs the real-number model, noiseless, over the injection error and over the crystal's motional parameters, and draws doc/xtal_sweep.png with scripts/xtal_sweep.gp. The record below was made on 2026-12-22 on commit 3460f76 with the parameters that the model bench wrote at typical in the clean-clone CI run of that commit (`make xtal-sweep XTAL_PARAMETERS=.../spec/model/typ/model.par`). Those parameters take the Pierce core's steady state from the pierce bench's short runs, 169 uA at typical, where the settling run gives about 205 uA (Pierce core record).

The injection error is forced from -6,000 to +6,000 ppm in 500 ppm steps. Start-up is about symmetric in the error. Within 3,000 ppm either way the injection alone leaves the crystal within 10% of the steady state, and start-up takes 98 to 120 cycles. Past 3,500 ppm the Pierce core has to finish the climb, and start-up grows to 1,128 cycles at -6,000 ppm and 1,157 cycles at +6,000 ppm, all within the specification's 3,000 cycles.

| Error (ppm) | -6,000 | -4,000 | -3,000 | -2,000 | 0 | +2,000 | +3,000 | +4,000 | +6,000 |
|---|---|---|---|---|---|---|---|---|---|
| Start-up (cycles) | 1,128 | 627 | 111 | 102 | 98 | 104 | 120 | 685 | 1,157 |
| Motional current at the end of injection (uA) | 91 | 136 | 154 | 167 | 178 | 165 | 151 | 133 | 88 |
| Energy (nJ) | 87.6 | 62.3 | 39.0 | 35.8 | 34.4 | 36.4 | 40.2 | 65.4 | 89.7 |

Each motional parameter is then set to 0.5, 0.71, 1.41 and 2 times the bench crystal's, with the line latching the crystal's own period and with the error forced to plus and minus 5,800 ppm (cycles from START to within 10% of steady state; -1 means the amplitude was not within 10% after 20,000 cycles).

| Factor | Lm, own period | Lm, +5,800 | Lm, -5,800 | Cm, own period | Cm, +5,800 | Cm, -5,800 | Rm, own period | Rm, +5,800 | Rm, -5,800 |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | -1 | 579 | 537 | 1,135 | 1,983 | 1,950 | -1 | -1 | -1 |
| 0.71 | code_error | 828 | 796 | code_error | 1,484 | 1,452 | -1 | -1 | -1 |
| 1 | 98 | 1,110 | 1,082 | 98 | 1,110 | 1,082 | 98 | 1,110 | 1,082 |
| 1.41 | 118 | 1,469 | 1,438 | 17,775 | 814 | 783 | 358 | 905 | 874 |
| 2 | 1,010 | 1,923 | 1,894 | -1 | 528 | 473 | 757 | 607 | 572 |

With Lm or Cm at 0.71 the period is 70.7 ns, and the model's line raises code_error, because the fixed delays of that typical run leave stage 1 with too little to measure. With the line's own period, Lm at 0.5 and Cm at 1.41 and 2 start slowly or not at all. In these cases an injection close to the crystal's own period leaves an amplitude away from the core's steady state, and the model then settles with 2 Lm / Rm or leaves the range of its R_neg tables (0.3 to 1.5 of the steady state); the model's trajectories for these cases have not been examined further. At Rm of 0.5 and 0.71 of the bench value the Pierce core's R_neg tables have no crossing with Rm, so the model finds no steady state. These are limits of the model's data, not findings about the circuit.

An earlier sweep on commit 29c5afc with the parameters of a local model run at typical (model-typ, with the Pierce core's figures from an earlier state of the pierce bench) gave 99 cycles at 0 ppm, 1,073 and 1,103 at -6,000 and +6,000 ppm, and 13,771 and 15,381 cycles with the own period at Lm 0.5 and Cm 2, where this sweep reports -1.
