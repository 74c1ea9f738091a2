Design review
=============

Two readings of the plan before design work, each with only the specification,
the locked limits and the plan in hand, gave the cases R1 to R13 and S1 to S6.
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
     - ``line`` prints ``rise_fall_ppm`` and ``inj_error_ppm`` in ten mismatch
       samples at every corner.
   * - R3
     - A stage hand-off leaves the next stage too little time, its code is 0.
     - critical
     - Tap one below the highest handed on; 24 elements in stage 2, 28 in
       stage 3.
     - none yet: the recorded sweep of ``line`` in 40 ps steps over two stage-2
       elements at slow and fast has not been run.
   * - R4
     - Sample-clock delay adds to the closure path instead of cancelling it.
     - critical
     - Launch and sample edges made from IN inside ``delay_line``; the launch path
       holds replicas of the stage-3 clock driver, fine mux leg, ring inverter and
       half element.
     - ``calibration`` at every corner through ``inj_error_ppm`` (+87 ppm at
       typical). The flops still sample their taps directly, without the replica
       of the mux leg and the path into the next stage, and at slow a stage-3 code
       falls out of range for it; the check with codes held (ring period against
       the latched one within 50 ps) is not built yet.
   * - R5
     - A current-limited Pierce core settles with 2 Lm / Rm whatever its gain.
     - critical
     - Start bias three times the run bias, cut by a peak detector on XI.
     - the model, which is not built yet, so none yet.
   * - R6
     - Gain stage not held, so the START step saturates it and a decaying
       baseline shifts the latched period.
     - critical
     - Core and gain stage held and released together, high-pass at 4 MHz or
       above.
     - ``calibration`` holds ``clk_ref_error_ps`` (CLK_REF period over edges 3
       to 8 against the crystal's zero-crossing period) to 20 ps and
       ``enable_cycles`` to 16 at every corner; ``top`` prints both.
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
     - ``tia_step`` prints ``hold_ns`` (51 ns at typical, 2026-12-20).
   * - R12
     - Turning the TIA off at Close moves VDD between latch and ring.
     - major
     - TIA held and biased until READY, 0.5 Ohm in each rail of every bench.
     - ``calibration`` through ``inj_error_ppm`` over the first injection
       cycles at every corner; the separate CLK_INJ period over cycles 13 to 23
       is not printed yet.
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
     - ``half_step`` measures the half element against a fine element (0.48 at
       typical and fast, 2026-12-20); ``line`` and ``top`` through
       ``inj_error_ppm``, one residue per run.
   * - S3
     - The mismatch row runs the line without the TIA, crystal and driver.
     - major
     - none yet.
     - none yet; listed in signoff/pending.
   * - S4
     - A start-bias cut at 90% leaves 5 mV for detector error.
     - major
     - The cut is aimed at 1.0 of the steady-state amplitude.
     - ``pierce``; the threshold with mismatch is not measured yet.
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
       bench checks START pulses and START inside PD.
