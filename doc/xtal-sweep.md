# Crystal sweep

`make xtal-sweep` runs the real-number model, noiseless, over the injection error and over the crystal's motional parameters, and draws doc/xtal_sweep.png. The record below was made on 2026-12-22 on commit 29c5afc with the parameters of run model-typ (`tclsh scripts/xtal_sweep.tcl build/signoff/model-typ/spec/model/typ/model.par`). That run took the Pierce core's figures from an earlier state of the pierce bench (steady amplitude 170 uA from its short runs, against 169 uA on the committed bench).

The injection error is forced from -6,000 to +6,000 ppm in 500 ppm steps. Start-up is about symmetric in the error: 99 cycles at 0 ppm, 103 and 104 at -2,000 and +2,000 ppm, where the injection still leaves the crystal within 10% of the steady state, and 1,073 and 1,103 at -6,000 and +6,000 ppm, all within the specification's 3,000 cycles.

Each motional parameter is then set to 0.5, 0.71, 1.41 and 2 times the bench crystal's, with the line latching the crystal's own period and with the error forced to plus and minus 5,800 ppm (cycles from START to within 10% of steady state; -1 means the amplitude never settled within 20,000 cycles).

| Factor | Lm, own period | Lm, +5,800 | Cm, own period | Cm, +5,800 | Rm, own period | Rm, +5,800 |
|---|---|---|---|---|---|---|
| 0.5 | 13,771 | 543 | 1,059 | 1,907 | -1 | -1 |
| 0.71 | code_error | 781 | code_error | 1,419 | -1 | -1 |
| 1 | 99 | 1,055 | 99 | 1,055 | 99 | 1,055 |
| 1.41 | 124 | 1,404 | 11,292 | 768 | 315 | 784 |
| 2 | 937 | 1,848 | 15,381 | 493 | 755 | 606 |

With Lm or Cm at 0.71 the period is 70.7 ns, and the model's line raises code_error, because the fixed delays of run model-typ leave stage 1 with too little to measure. The long start-ups with the line's own period at Lm 0.5 and Cm 1.41 and 2 are excesses, not shortfalls: the drive leaves the crystal well above the core's steady state, and an excess settles only with 2 Lm / Rm. At Rm of 0.5 and 0.71 of the bench value the Pierce core's R_neg tables, which run from 0.3 to 1.5 of the steady state, have no crossing with Rm, so the model finds no steady state. These are limits of the model's data, not findings about the circuit.
