Design review
=============

Two readings of the plan before design work, each with only the specification,
the locked limits and the plan in hand, gave the cases R1 to R13 and S1 to S6.
A reading of the first cut and of the revised plan gave F1 to F9 and G1 to G5.
The whole-circuit runs of the reworked design gave H1 to H3.
A third reading, of the reworked line, the blocks around it, the measurements
and the plan revised again, gave L1 to L5, B1 to B5, V1 to V3, P1 to P5 and
M1. The table holds those that this design acts on so far (B2 to B5, V1 to V3
and P5). L1 to L5, B1, P1 to P4 and M1 concern the delay line and have no fix
in this design yet.
Each row names the run or test that covers the case in this project, or says
plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Both crystal pins low in power-down, so the START step is only VDD - V_M
       and the ringing too weak for the jitter limit at slow.
     - critical
     - XO clamped to VDD in power-down and pulled to VSS at START while the held
       TIA lifts XI to V_M.
     - ``calibration`` (whole circuit, START into the first injection cycles)
       holds ``ringing_ua`` (cycles 1 to 3) to at least 0.9 uA at every corner;
       ``top`` prints it too; ``tia_noise`` takes the ringing current from the step
       of its corner.
   * - R2
     - Inverting ring runs at the mean of rising and falling loop delays while
       the latch times one polarity.
     - critical
     - One shared starving pair per cell, inner node loaded like the tap, stage 3
       latched on both edges and the mean code used.
     - ``line`` prints ``rise_fall_ppm``, both stage-3 codes and
       ``inj_error_ppm``, with ten mismatch samples at every corner in
       ``make mc``; the line mismatch record holds the first thirty samples.
       Without mismatch the ring's rising and falling loop delays differed by
       -3,802 / -27,531 / +763 ppm (typ / slow / fast, runs tg-typ, tg-slow
       and tg-fast, 2026-12-21).
   * - R3
     - A stage hand-off leaves the next stage too little time, its code is 0.
     - critical
     - Tap one below the highest handed on; 24 elements in stage 2, 32 in
       stage 3.
     - none yet: the recorded sweep of ``line`` in 40 ps steps over two stage-2
       elements at slow and fast has not been run.
   * - R4
     - Sample-clock delay adds to the closure path instead of cancelling it.
     - critical
     - Launch and sample edges made from IN inside ``delay_line``; the launch path
       holds replicas of the stage-3 clock driver, fine mux leg, ring inverter and
       half element.
     - ``calibration`` at every corner through ``inj_error_ppm`` and
       ``inj_vs_latched_ps`` (CLK_INJ over injection cycles 2 to 12 against the
       loop delay that stage 3 latched). Each stage is now measured through a
       launch path with replicas of the hand-offs after it (F2). The check with
       codes held (ring period against the latched one within 50 ps) is not
       built yet.
   * - R5
     - A current-limited Pierce core settles with 2 Lm / Rm whatever its gain.
     - critical
     - Start bias three times the run bias, cut by a peak detector on XI.
     - ``model`` at every corner (row startup_cycles): the model's start-up
       with the injection error forced to the transistor line's error plus
       and minus three sigma of the latched period, and R_neg at run and at
       start bias from the pierce bench at 0.3 to 1.5 of steady state
       (Real-number model).
   * - R6
     - Gain stage not held, so the START step saturates it and a decaying
       baseline shifts the latched period.
     - critical
     - Core and gain stage held and released together, high-pass at 4 MHz or
       above.
     - ``calibration`` holds the CLK_REF periods that stage 3 latches
       (``clk_ref_stage3_rise_ps``, ``clk_ref_stage3_fall_ps``) to 20 ps of the
       crystal's zero-crossing period and ``enable_cycles`` to 16 at every
       corner; ``tia_step`` holds the same periods on the TIA alone; ``top``
       prints them.
   * - R7
     - TIA input impedance pulls the ringing by up to 485 ppm.
     - major
     - R_F of 20 kOhm, core gain at least 20.
     - ``calibration`` holds ``ringing_ppm`` to 200 ppm at every corner;
       ``tia_noise`` prints ``ringing_pull_ppm``.
   * - R8
     - START into leftover ringing in antiphase gives no CLK_REF edges.
     - critical
     - XI and XO clamped through about 2 kOhm of rhigh in power-down, minimum
       power-down time of 0.5 ms.
     - none yet: the recorded ``top`` run at slow restarting into leftover
       ringing has not been run.
   * - R9
     - Trapezoidal integration lowers the crystal resonance by (omega h)^2 / 12.
     - major
     - Maximum step 250 ps in every crystal bench.
     - ``xtal`` (bare crystal with the benches' options) prints the frequency and
       Q errors; CPU times are in the README.
   * - R10
     - The kit's pad model is empty.
     - minor
     - 1 pF pad and 1 pF board wiring on XI and XO, stated as estimates.
     - read in ``top``, ``tia_noise`` and ``pd``.
   * - R11
     - Two coarse cells give too short a TIA hold.
     - minor
     - Four coarse cells.
     - The hold is now timed by an rppd and cap_cmim delay, not by delay
       cells. ``tia_step`` holds ``hold_ns`` between 30 and 60 ns at every
       corner (41 / 54 / 33 ns at typ / slow / fast, 2026-12-21).
   * - R12
     - Turning the TIA off at Close moves VDD between latch and ring.
     - major
     - TIA held and biased until READY, 0.5 Ohm in each rail of every bench.
     - ``calibration`` at every corner holds ``inj_vs_latched_ps`` (CLK_INJ
       over injection cycles 2 to 12 against the latched loop delay) to 100 ps
       and ``rail_shift_uv`` (the line's switched rail over the same cycles
       against the stage-3 latch) to 100 uV; ``top`` prints both over cycles 13
       to 23, but is not in CI.
   * - R13
     - A lumped rsil hides the distributed lag of R_F.
     - major
     - R_F as eight rsil segments.
     - ``tia_loop`` with the segmented R_F at every corner (schematic only).
   * - S1
     - The injection drive on XI trips the Pierce peak detector before Run.
     - critical
     - ``pierce_core`` has a HOLD input that keeps the detector reset and the
       start bias on while the drivers are on.
     - ``pierce`` run from the driven state (``start_held``).
   * - S2
     - The mean of two truncated stage-3 codes leaves up to one fine element of
       error.
     - critical
     - A half element switched in when the code sum is even, so the loop sits at
       the mean position plus half an element and the error stays within half an
       element.
     - ``half_step`` holds the half element between 0.35 and 0.65 of a fine
       element at every corner; ``line`` and ``top`` through ``inj_error_ppm``,
       one residue per run. The sweep over one fine element is not run yet.
   * - S3
     - The mismatch row runs the line without the TIA, crystal and driver.
     - major
     - none yet.
     - none yet; listed in signoff/pending.
   * - S4
     - A start-bias cut at 90% leaves 5 mV for detector error.
     - major
     - The cut is aimed at 1.0 of the steady-state amplitude.
     - ``pierce`` prints the trip point (trip_frac): 0.81, 0.74 and 0.84 of
       the short runs' steady amplitude at typ, slow and fast (clean-clone CI
       run of 3460f76); a settling run from 0.5 at typ tripped at 164 uA, 0.80
       of its settled amplitude (pierce-settle-typ-0p5-ic), so the cut is
       earlier than aimed and the model carries it. The threshold with
       mismatch is not measured yet.
   * - S5
     - The jitter and phase-margin rows are not tied to the extracted core.
     - major
     - none yet: the TIA core is not drawn.
     - none yet; listed in signoff/pending.
   * - S6
     - START treated as a level, so a short pulse hangs the macro.
     - major
     - START latched asynchronously in the sequencer and cleared only by PD.
     - ``calibration`` and ``top`` run with a 20 ns START pulse; the logic
       bench checks START pulses and START inside PD, and the reset test checks
       40 power-ups from random flop states.
   * - F1
     - The whole-circuit run is not in CI: about 2,900 instances and 385,000
       iterations took 2 h 26 min at typical.
     - critical
     - A leaner delay line (one bank of 32 samplers shared by the stages,
       mux legs without select inverters, connect modules at the sequencer's
       static pins): 2,056 instances with fixtures, 1,773 in the line.
     - Not closed. ``top`` still takes hours and stays in ``make tt`` and
       ``make corners``; CI runs ``calibration``. The instance counts miss the
       plan's 1,600 and 1,250 (signoff/pending).
   * - F2
     - Stage 2 decides on its taps without the hand-off into stage 3, so stage
       3 reads low codes and falls out of range at slow.
     - critical
     - Each stage is measured through its own launch path, which holds
       replicas of the hand-offs after it.
     - ``calibration`` through ``decoded`` at every corner (met at typ, slow
       and fast, 2026-12-21); ``line`` prints every stage code. At fast the
       ring still runs 146 ps longer than the latched loop delay (H1,
       signoff/pending).
   * - F3
     - Stage 2 spans only 2.15 stage-1 elements at fast.
     - critical
     - Stages 1 and 2 use the same cell, scaled by the ramp capacitor only.
     - ``chain`` holds ``stage2_span`` and ``stage3_span`` to at least 2.3
       and ``stage1_span`` to 115 ns at every corner; the crossings record
       covers them too.
   * - F4
     - Benches in the configuration that no row uses never run in CI.
     - major
     - Every bench kept has project rows (xtal, tia_step, chain, half_step,
       driver, mirror, power_up, pd_blocks, pd_release); seq_smoke is dropped.
     - CI's spec report.
   * - F5
     - Power-down current 16.3 uA at fast against 2 uA.
     - critical
     - PMOS headers on the line, the TIA and the sequencer, sized from their
       leakage shares; PD forces the clamps.
     - ``pd`` at fast: 1.15 uA (2026-12-21); ``pd_blocks`` holds the always-on
       share.
   * - F6
     - The mirror was not cascoded.
     - major
     - Cascoded on both the N and the P side.
     - ``mirror`` holds the mirror's own share of each starving current's
       change for 100 mV of VDD under 4,000 ppm at every corner.
   * - F7
     - calibration and top are separate copies of one deck.
     - minor
     - Both decks include benches/whole_circuit.inc and differ only in their
       stop time and file names.
     - Read in the two decks.
   * - F8
     - The TIA's baseline is still settling when stage 3 latches.
     - critical
     - Two more blanked CLK_REF edges, a weaker squarer keeper and an arming
       latch on CLK_REF.
     - ``tia_step`` holds the periods stage 3 latches to 20 ps at every corner
       (met on the TIA alone); ``calibration`` holds the same in the whole
       circuit. There the Pierce core's detector coupling fed the START step
       into the TIA until it was opened while the core is off; the rising
       period is still 38 to 88 ps short (signoff/pending).
   * - F9
     - xtrtol=2 moved the top result by one fine element.
     - critical
     - G1's fix, and one numerical setting for every bench (the default
       trtol with d_cosim).
     - none yet: the sweep of ``line`` over one fine element in 10 ps steps
       is not run (signoff/pending).
   * - G1
     - Non-inverting elements time rising and falling edges on different
       starving devices.
     - critical
     - Inverting coarse cells whose two ramps run opposite ways, each half
       with its own starving pair; stage 3 raises code_error on a saturated
       code on either edge.
     - ``chain`` prints rising and falling delays of every element type at
       every corner; the logic bench checks the saturation error.
   * - G2
     - With the clamps driven from PD alone, the pins float between PD and
       START.
     - major
     - PD forces the clamps in power-down and the sequencer holds them until
       START.
     - ``pd_release`` at fast: XI 0.29 mV and XO 0.17 mV below VDD at START
       after 30 us, ringing 1.18 uA (2026-12-21).
   * - G3
     - A header small enough in drop leaks too much, and VBP was referred to
       ungated VDD.
     - major
     - Headers sized from leakage; the line's mirror pairs sit on the line's
       rail.
     - ``pd`` at fast; ``calibration`` holds ``rail_shift_uv`` to 100 uV;
       ``power_up`` holds the header's sensitivity.
   * - G4
     - The top budget did not follow from the measured rates.
     - critical
     - Budgets from measured rates; every deck prints its cost.
     - Not met: see F1. The README's cost table gives the measured runs.
   * - G5
     - The line bench must run to three ring loops.
     - critical
     - ``line`` runs 1.8 us, to about five loops after ring closure.
     - ``line`` prints its iterations and CPU (make mc; the line mismatch
       record gives the CPU of thirty samples).
   * - H1
     - The ring runs longer than the loop that stage 3 latched, most at slow.
       The line carries twice as many edges while it is latched (an edge on
       every CLK_REF edge) as while it rings (one a period), and each ramp's
       start kicks its stage's bias lines; and at slow the bias lines were
       still settling through their switches when stage 3 was measured.
     - critical
     - Switch gates ten times as wide between each line pair and its lines,
       so the lines settle within 1 mV by 400 ns after START: the calibration
       bench's error at slow went from -14,341 to -7,025 ppm (CI run of
       4fe5ffc). Launching one edge a period,
       as the ring does, brought the line at slow to +1,533 ppm with the
       settled lines and met every calibration row at slow, but stage 3's
       codes then saturate at fast, so it is not kept; with a buffer on every
       tap as well, the line decoded at fast with +458 ppm (failure notes,
       Delay line and sequencer).
     - ``calibration`` through ``inj_vs_latched_ps`` and ``inj_error_ppm``,
       and ``line`` through ``inj_error_ppm`` (make mc); with the 32-tap line
       calibration_error is met and ring_against_latch stands in
       signoff/pending at fast only (+146 ps, CI run of fc2f913).
   * - H2
     - At ff, 1.32 V, -40 C stage 3's rising code reached the top, code_error
       rose and the crystal was never driven.
     - critical
     - Non-inverting cells, 32 fine taps, stage-2 tap buffers.
     - ``make line-crossings``; ``line_stage3_margin`` and
       ``calibration_stage3_margin``, at least 2 codes.
   * - H3
     - At ss, 1.32 V, 85 C the whole circuit decodes, but its ring runs longer
       than the crystal's period and injects outside 2,000 ppm.
     - critical
     - None yet.
     - None in the project's benches (signoff/pending,
       crossing_injection_error).
   * - B2
     - In power-down the mirror's input branch still passes IREF to VSS (10 uA
       at the bench, 11 uA at fast), and pd counted only VDD and VDRV.
     - critical
     - The reference is off in power-down; every bench with PD stops its
       reference while PD is high, and pd counts every pin's current (see P5).
     - ``pd`` at fast holds ``powerdown_current``: 1.39 uA with VDD, VDRV and
       IREF each counted by magnitude, 0 uA at IREF (run b2-pd-fast).
   * - B4
     - tia_step stood an ideal switch and a pulse source in for the driver, and
       pierce had no TIA on XI. The whole circuit latched rising stage-3
       periods 84 / 35 / 60 ps short (typ / slow / fast) while the TIA alone
       gave a few ps.
     - major
     - tia_step has the real driver and an idle Pierce core on XI and XO, and
       pierce the TIA in RUN (whose 2 pF RUN coupling loaded the Pierce core
       and is now 0.2 pF). The disturbance's path was the line's current
       bursts on the shared rails, through C0 into XI; the TIA, driver and
       Pierce core now have their own supply pair (VDDA, VSSA), reviewed as A1
       to A4 below.
     - ``calibration`` holds stage3_period_rise: +9.9 / +6.4 / +0.1 ps (runs
       pshunt-typ, -slow, -fast); ``tia_step`` 1.4 / 5.0 / -1.5 ps (runs
       b4-tstep3-*); ``pierce`` rneg_ratio 3.59 / 3.86 / 3.29 (runs
       b4-pierce2-*).
   * - B5
     - TIA jitter 95.2 ps at ff and 91.2 ps at ss, 1.08 V, 85 C, against 90 ps,
       while CI judged only the three corners.
     - critical
     - Core inverter 1.5 times wider, the driver's START switch (which holds XO
       while the TIA calibrates) four times wider; tia_noise runs with the real
       driver and an idle Pierce core.
     - ``tia_noise`` and ``tia_loop`` on the extracted core at ss and ff with
       1.08 V and 85 C (rows tia_jitter_hot_low and tia_phase_margin_hot_low):
       85.5 and 86.7 ps, 83.1 and 82.9 deg (clean-clone CI run of 3460f76).
   * - B3
     - Nothing showed the Pierce amplitude loop settling, and the pierce bench
       gave 176 uA where the specification asks for 200 uA at typical.
     - major
     - Detector coupling raised from 2 to 2.5 pF, so the loop settles at about
       205 uA at typ; pierce_settle runs the core with the crystal until its
       envelope settles (``make pierce-settle``).
     - pierce_settle at typ from 1.2 of the target: 204.7 uA with a time
       constant of 98 us (run pa-settle-typ-1p2, Pierce core record); from 0.5 at
       start bias, the cut at 164 uA after 59 us, within 10% at 158 us and a
       fit of 206.2 uA with 127 us (run pierce-settle-typ-0p5-ic); at slow
       from 1.2, 184.1 uA with 84 us (pierce-settle-slow-1p2). The CI
       bench's short runs still read 169 uA, so the row pierce_amplitude stays
       open, and the model's start-up figures rest on that low reading
       (startup_steady_state in signoff/pending).
   * - V1
     - line_post printed the injection error whatever code_error said, so a
       sample that never decoded could pass injection_error_mismatch.
     - critical
     - line_post prints ``decoded``, and no injection error unless code_error
       stayed low and each stage has exactly one selected tap.
     - tests/line_post.test: the post script on synthetic runs that decoded,
       raised code_error, lack a tap or select two.
   * - V2
     - The post scripts of top, line and tia_step pick every edge, pair and
       window behind the binding rows, and no test covered that picking.
     - major
     - The picking is in scripts/measure.tcl (stage-3 pairs, injection
       windows, hold edges, rail windows, code times), and a missing edge
       raises an error instead of giving a number.
     - tests/measure.test on synthetic waveforms where every period has its
       own error, so a pair or window moved by one edge changes the figure; a
       copy with each picking moved by one edge failed at least one test. The
       post scripts gave the same figures as before on every recorded
       calibration, tia_step and line run.
   * - V3
     - The line mismatch record contradicted itself, and README figures
       predated the netlists they were quoted for.
     - major
     - The record's counts are taken from its own table (its logs no longer
       exist, so it says it was not recounted); README figures name their run
       and netlist, and those older than their block are marked superseded.
     - README and the line mismatch record.
   * - P5
     - Opening the IREF branch cannot stop a current source: the bench's ideal
       source drives the open pin above the rail or into VDD through a
       junction.
     - major
     - The reference is off in power-down, as the README states; the
       benches' reference stops while PD is high; pd prints V(IREF) and each
       pin's current.
     - ``pd`` at fast: ``iref_ua`` 0.12, the stopped reference's 10 MOhm
       against V(IREF) of 0.10 V (clean-clone CI run of 3460f76).

The analog supply pair that B4's fix brought was read by one reviewer with only
the specification, the plan, the netlists and the change, by reading and
arithmetic. Its findings (A5 is from a later reading):

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - A1
     - The split helps only while VDDA and VSSA share no impedance with VDD and
       VSS before the pins. Tied together on chip, the line's bursts reach XI
       again (-84 ps at typ with one pair).
     - major
     - The README requires pads and bond wires of their own, meeting VDD and VSS
       only at the board supply, with at most 50 mOhm shared in each path.
     - Cuts of ``calibration`` to 1.35 us with 50 mOhm shared before the split:
       -4.0 / -5.6 ps at typ and +2.5 / +2.0 ps at slow on the stage-3 periods
       (runs shared-typ, shared-slow).
   * - A2
     - VBN3 is made against VSS and used by the Pierce core against VSSA, about
       2 mV apart at ff during injection, 2 to 2.5% of the start bias.
     - minor
     - None yet: the detector's ratios cancel to first order and the offset is
       under 0.3 mV after READY.
     - None; the pierce bench has one rail.
   * - A3
     - The TIA's header sits on VDDA and is driven from a buffer on VDD. With
       VDDA up and VDD down, the TIA's rail is on in power-down; with VDDA 100
       mV above VDD, the header leaks about 2.3 uA at ff.
     - minor
     - The README makes VDD and VDDA one supply, applied and removed together.
       A PD buffer on VDDA for the header is not added yet.
     - None; ``power_up`` ties VDDA to VDD (signoff/pending, supply_sequencing).
   * - A4
     - VDRV ahead of VDDA forward-biases the driver's PMOS sources into their
       wells on VDDA.
     - minor
     - The README requires that VDRV does not come up before VDDA.
     - None (signoff/pending, supply_sequencing).
   * - A5
     - PD low through a slow supply ramp: no reset reaches the sequencer, and
       START's latch may power up set.
     - major
     - PD high while VDD and VDDA come up, in the pins tables.
     - None; ``power_up`` starts powered.

