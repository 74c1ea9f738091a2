// Self-checking testbench of the sequencer, around a behavioural model of the delay line's sampler bank

`timescale 1ns/1ps
`default_nettype none

module sequencer_tb;

    localparam int SEED_CODES    = 4711;
    localparam int RANDOM_RUNS   = 400;
    localparam int ABORTED_RUNS  = 80;
    localparam int SHOWN_ERRORS  = 40;

    localparam int STAGE1_TAPS   = 20;
    localparam int STAGE2_TAPS   = 24;
    localparam int STAGE3_TAPS   = 32;
    localparam int DRIVE_CYCLES  = 100;
    localparam int PIERCE_CYCLES = 90;
    localparam int BLANK_EDGES   = 4;
    localparam int DECODE1_EDGE  = BLANK_EDGES + 3;
    localparam int DECODE2_EDGE  = BLANK_EDGES + 5;
    localparam int SAMPLE1_EDGE  = BLANK_EDGES + 2;
    localparam int SAMPLE2_EDGE  = BLANK_EDGES + 4;
    localparam int CLOSE_EDGE    = BLANK_EDGES + 8;
    localparam int LAST_EDGE     = BLANK_EDGES + 9;
    localparam int REF_EDGES     = LAST_EDGE + 3;
    localparam int ENABLE_CYCLES = 16;

    // Tap polarity, as in the sequencer
    localparam bit C1 = 1'b0;
    localparam bit C2 = 1'b1;
    localparam bit C3 = 1'b0;

    // Every stimulus event lies on a 5 ns grid and every check 1 ns after an event, so a check
    // never shares a time step with an event.
    localparam int GRID          = 5;
    localparam int HALF_PERIOD   = 50;
    localparam int WATCHDOG_NS   = 50_000_000;

    // Stimulus
    logic        clk_ref = 1'b0;
    logic        clk_inj = 1'b0;
    logic        start   = 1'b0;
    logic        pd      = 1'b0;
    logic [31:0] q       = '0;

    // Sequencer
    wire         bias_en, tia_en, tia_hold, tia_run, line_en, gate, ring, fall, half, sample;
    wire         pol, drv_en, step, clamp, pierce_en, loads, pierce_hold, ready, code_error;
    wire  [2:0]  bank, bank_n, launch, launch_n;
    wire  [75:0] sel, sel_n;
    wire  [19:0] mid, mid_n;

    sequencer dut (
        .clk_ref    (clk_ref),
        .clk_inj    (clk_inj),
        .start      (start),
        .pd         (pd),
        .q          (q),
        .bias_en    (bias_en),
        .tia_en     (tia_en),
        .tia_hold   (tia_hold),
        .tia_run    (tia_run),
        .line_en    (line_en),
        .gate       (gate),
        .ring       (ring),
        .fall       (fall),
        .half       (half),
        .sample     (sample),
        .bank       (bank),
        .bank_n     (bank_n),
        .launch     (launch),
        .launch_n   (launch_n),
        .pol        (pol),
        .drv_en     (drv_en),
        .step       (step),
        .clamp      (clamp),
        .pierce_en  (pierce_en),
        .loads      (loads),
        .pierce_hold(pierce_hold),
        .ready      (ready),
        .sel        (sel),
        .sel_n      (sel_n),
        .mid        (mid),
        .mid_n      (mid_n),
        .code_error (code_error)
    );

    // Codes of the current run
    // A top of -1 marks no flop at all (all zeros, or all ones for the falling sample).
    int stage1_top;
    int stage1_length;
    int stage2_top;
    int rise_top;
    int fall_top;

    string run_name   = "";
    int    runs       = 0;
    int    checks     = 0;
    int    failures   = 0;
    bit    checking   = 1'b0;
    integer seed      = SEED_CODES;

    function automatic int pick(input int low, input int high);
        pick = low + int'({$random(seed)} % (high - low + 1));
    endfunction

    function automatic logic [31:0] ones_through(input int top);
        ones_through = '0;
        for (int i = 0; i <= top && i < 32; i++)
            ones_through[i] = 1'b1;
    endfunction

    // Sampler bank
    // The bank samples the stage that BANK selects. Stage 1 catches the launched pulse with its
    // trailing edge, which leaves a run of reached taps that ends at the highest one. Stage 2 is
    // read inverted, and samplers past the end of a stage read anything. Stage 3 is sampled again
    // on the falling edge of CLK_REF while FALL is high, and the bank is held at 0 while the line
    // is off.
    logic [31:0] junk;

    always @(posedge clk_ref) begin
        junk = 32'($random(seed));
        if (sample === 1'b1 && fall === 1'b0)
            case (bank)
                3'b001: q <= #0.3 {junk[31:20], 20'(ones_through(stage1_top)
                                                    & ~ones_through(stage1_top - stage1_length))
                                                ^ {20{C1}}};
                3'b010: q <= #0.3 {junk[31:24], 24'(ones_through(stage2_top)) ^ {24{C2}}};
                3'b100: q <= #0.3 ones_through(rise_top) ^ {32{C3}};
                default: q <= #0.3 'x;
            endcase
    end

    always @(negedge clk_ref)
        if (sample === 1'b1 && fall === 1'b1)
            q <= #0.3 bank === 3'b100 ? ~ones_through(fall_top) ^ {32{C3}} : 'x;

    always @(line_en)
        if (line_en !== 1'b1)
            q <= '0;

    // Reference model
    bit ref_started = 1'b0;
    int ref_edges   = 0;
    int ref_drives  = 0;

    always @(posedge pd) begin
        ref_started = 1'b0;
        ref_edges   = 0;
        ref_drives  = 0;
    end

    always @(posedge start)
        if (pd === 1'b0 && !ref_started)
            ref_started = 1'b1;

    always @(posedge clk_ref)
        if (ref_started && ref_edges < LAST_EDGE)
            ref_edges++;

    always @(posedge clk_inj)
        if (ref_started && ref_edges >= CLOSE_EDGE && ref_drives <= DRIVE_CYCLES)
            ref_drives++;

    // Checks
    task automatic check_value(input string name, input logic [75:0] got, input logic [75:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= SHOWN_ERRORS)
                $display("%t  %s: %s is %0h, expected %0h (edge %0d, drive edge %0d)",
                         $realtime, run_name, name, got, want, ref_edges, ref_drives);
        end
    endtask

    task automatic check_outputs;
        int          sum, tap3, schedule;
        bit          done, driving, valid1, valid2, valid3, decoded1, decoded2, decoded3;
        logic [75:0] sel_want;
        logic [19:0] mid_want;
        logic [2:0]  bank_want, launch_want;

        schedule = ref_edges - BLANK_EDGES;
        done     = ref_drives > DRIVE_CYCLES;
        driving  = ref_drives >= 1 && !done;

        // Stage 3 takes the mean of its rising and falling codes, rounded up. A code at the top
        // of stage 3 on either edge is saturated.
        sum    = rise_top + fall_top;
        tap3   = sum / 2 + sum % 2;
        valid1 = stage1_top >= 1;
        valid2 = stage2_top >= 1;
        valid3 = rise_top >= 1 && rise_top < STAGE3_TAPS - 1 && fall_top >= 1 && fall_top < STAGE3_TAPS - 1;

        decoded1 = ref_edges >= DECODE1_EDGE && valid1;
        decoded2 = ref_edges >= DECODE2_EDGE && valid2;
        decoded3 = ref_edges >= CLOSE_EDGE && valid3;

        // The bank follows the stage being measured, and the launch path closes with the ring
        if (!ref_started)
            bank_want = 3'b000;
        else if (ref_edges < SAMPLE1_EDGE)
            bank_want = 3'b001;
        else if (ref_edges < SAMPLE2_EDGE)
            bank_want = 3'b010;
        else
            bank_want = 3'b100;
        launch_want = ref_edges >= CLOSE_EDGE ? 3'b000 : bank_want;

        sel_want = '0;
        mid_want = '0;
        if (decoded1) begin
            sel_want[stage1_top - 1]       = 1'b1;
            mid_want[(stage1_top - 1) / 2] = 1'b1;
        end
        if (decoded2)
            sel_want[STAGE1_TAPS + stage2_top - 1] = 1'b1;
        if (decoded3)
            sel_want[STAGE1_TAPS + STAGE2_TAPS + tap3] = 1'b1;

        check_value("bias_en",     bias_en,     ref_started);
        check_value("tia_en",      tia_en,      ref_started);
        check_value("clamp",       clamp,       !ref_started);
        check_value("line_en",     line_en,     ref_started && !done);
        check_value("step",        step,        ref_started && ref_drives == 0);

        check_value("gate",        gate,        schedule == 0 || schedule == 2 || schedule == 4 || schedule == 5);
        check_value("sample",      sample,      schedule == 1 || schedule == 3 || schedule == 5 || schedule == 7);
        check_value("fall",        fall,        schedule == 7 || schedule == 8);
        check_value("ring",        ring,        ref_edges >= CLOSE_EDGE && !done);
        check_value("tia_hold",    tia_hold,    ref_edges >= CLOSE_EDGE && !done);

        check_value("bank",        bank,        bank_want);
        check_value("bank_n",      bank_n,      3'(~bank_want));
        check_value("launch",      launch,      launch_want);
        check_value("launch_n",    launch_n,    3'(~launch_want));
        check_value("pol",         pol,         1'b0);

        check_value("sel stage 1", sel[19:0],   sel_want[19:0]);
        check_value("sel stage 2", sel[43:20],  sel_want[43:20]);
        check_value("sel stage 3", sel[75:44],  sel_want[75:44]);
        check_value("mid",         mid,         mid_want);
        check_value("sel_n",       sel_n,       ~sel_want);
        check_value("mid_n",       mid_n,       76'(20'(~mid_want)));
        check_value("half",        half,        decoded3 && sum % 2 == 0);
        check_value("code_error",  code_error,
                    (ref_edges >= DECODE1_EDGE && !valid1) || (ref_edges >= DECODE2_EDGE && !valid2)
                    || (ref_edges >= CLOSE_EDGE && !valid3));

        check_value("drv_en",      drv_en,      driving);
        check_value("pierce_hold", pierce_hold, driving);
        check_value("loads",       loads,       ref_drives >= 1);
        check_value("pierce_en",   pierce_en,   ref_drives > PIERCE_CYCLES);
        check_value("tia_run",     tia_run,     done);
        check_value("ready",       ready,       done);
    endtask

    always @(clk_ref or clk_inj or start or pd)
        if (checking) begin
            #1;
            check_outputs();
        end

    // Drive cycles as the outputs show them
    int  drive_cycles = 0;
    int  pierce_lead  = 0;
    real start_time   = -1.0;
    real enable_time  = -1.0;

    always @(posedge start)
        if (start_time < 0.0)
            start_time = $realtime;

    always @(posedge drv_en)
        if (enable_time < 0.0)
            enable_time = $realtime;

    always @(posedge clk_inj) begin
        if (drv_en === 1'b1)
            drive_cycles++;
        if (drv_en === 1'b1 && pierce_en === 1'b1)
            pierce_lead++;
    end

    // Run settings
    int  ref_delay;
    int  close_delay;
    int  start_width;
    bit  hold_stops_ref;
    int  abort_edge;
    int  abort_drive;
    int  restart_edge;
    int  restart_drive;
    bit  ref_finished;
    bit  inj_finished;
    bit  nominal_timing;

    task automatic default_settings(input string name);
        run_name       = name;
        stage1_top     = 12;
        stage1_length  = 5;
        stage2_top     = 9;
        rise_top       = 14;
        fall_top       = 15;
        ref_delay      = 80;
        close_delay    = 215;
        start_width    = 20;
        hold_stops_ref = 1'b0;
        abort_edge     = -1;
        abort_drive    = -1;
        restart_edge   = -1;
        restart_drive  = -1;
        nominal_timing = 1'b1;
    endtask

    task automatic random_codes;
        stage1_top    = pick(1, STAGE1_TAPS - 1);
        stage1_length = pick(1, 8);
        stage2_top    = pick(1, STAGE2_TAPS - 1);
        rise_top      = pick(1, STAGE3_TAPS - 2);

        // Half the falling codes lie near the rising one, as on a real ring
        if (pick(0, 1)) begin
            fall_top = pick(1, STAGE3_TAPS - 2);
        end else begin
            fall_top = rise_top + pick(-3, 3);
            if (fall_top < 1)
                fall_top = 1;
            if (fall_top > STAGE3_TAPS - 2)
                fall_top = STAGE3_TAPS - 2;
        end

        // An empty code, one that stops at tap 0, or a saturated stage-3 code, in one stage of
        // every eight runs
        case (pick(0, 39))
            0: stage1_top = pick(-1, 0);
            1: stage2_top = pick(-1, 0);
            2: rise_top   = pick(-1, 0);
            3: fall_top   = pick(-1, 0);
            4: rise_top   = STAGE3_TAPS - 1;
            default: ;
        endcase
        if (pick(0, 39) == 0)
            fall_top = STAGE3_TAPS - 1;

        ref_delay      = GRID * pick(10, 60);
        close_delay    = GRID * pick(20, 60) + 15;
        hold_stops_ref = pick(0, 1);
        start_width    = pick(0, 7) == 0 ? GRID * pick(5, 400) : 20;
        nominal_timing = 1'b0;
    endtask

    // One run from power-down through START, calibration and injection
    task automatic drive_start;
        start = 1'b1;
        #(start_width);
        start = 1'b0;
    endtask

    task automatic drive_ref;
        bit running;

        #(ref_delay);
        running = 1'b1;
        for (int n = 1; n <= REF_EDGES && running; n++) begin
            clk_ref = 1'b1;
            #(GRID);

            // The TIA forces CLK_REF low a few ns after TIA_HOLD is asserted
            if (hold_stops_ref && tia_hold === 1'b1) begin
                clk_ref = 1'b0;
                running = 1'b0;
            end else begin
                #(HALF_PERIOD - GRID);
                clk_ref = 1'b0;
                #(HALF_PERIOD);
            end
        end
        #(2 * HALF_PERIOD);
        ref_finished = 1'b1;
    endtask

    task automatic drive_inj;
        int edges;
        int tail;

        wait (ring === 1'b1 || pd === 1'b1 || ref_finished);
        #(close_delay);

        // Two more edges after RING falls, as the opened ring drains
        edges = 0;
        tail  = 0;
        while (tail < 2 && edges < DRIVE_CYCLES + 12) begin
            if (ring !== 1'b1)
                tail++;
            clk_inj = 1'b1;
            #(HALF_PERIOD);
            clk_inj = 1'b0;
            #(HALF_PERIOD);
            edges++;
        end
        inj_finished = 1'b1;
    endtask

    task automatic drive_abort;
        if (abort_edge >= 0) begin
            wait (ref_edges >= abort_edge || ref_finished);
            #(GRID * pick(1, 18));
            pd = 1'b1;
        end else if (abort_drive >= 0) begin
            wait ((ref_edges >= CLOSE_EDGE && ref_drives >= abort_drive) || inj_finished);
            #(GRID * pick(1, 18));
            pd = 1'b1;
        end
    endtask

    task automatic drive_restart;
        if (restart_drive >= 0)
            wait (ref_edges >= CLOSE_EDGE && ref_drives >= restart_drive);
        else
            wait (ref_edges >= restart_edge);
        #(25);
        start = 1'b1;
        #(20);
        start = 1'b0;
    endtask

    task automatic run_sequence;
        bit complete;

        runs++;
        ref_finished = 1'b0;
        inj_finished = 1'b0;

        pd = 1'b1;
        #(200);
        pd = 1'b0;
        #(100);

        drive_cycles = 0;
        pierce_lead  = 0;
        start_time   = -1.0;
        enable_time  = -1.0;
        fork
            drive_start();
            drive_ref();
            drive_inj();
            drive_abort();
        join

        // Timer as counted on the outputs
        complete = abort_edge < 0 && abort_drive < 0;
        if (complete) begin
            check_value("drive cycles", drive_cycles, DRIVE_CYCLES);
            check_value("pierce lead",  pierce_lead,  DRIVE_CYCLES - PIERCE_CYCLES);
        end

        // START to enable, with the first CLK_REF edge 80 ns after START and the first CLK_INJ
        // edge 215 ns after RING
        if (complete && nominal_timing) begin
            checks++;
            if (enable_time < 0.0 || enable_time - start_time > ENABLE_CYCLES * 2 * HALF_PERIOD) begin
                failures++;
                $display("%t  %s: enable %.1f ns after START", $realtime, run_name, enable_time - start_time);
            end
            if (runs == 1)
                $display("enable_cycles = %.2f", (enable_time - start_time) / (2 * HALF_PERIOD));
        end
        #(100);
    endtask

    task automatic run_with_restart;
        fork
            run_sequence();
            drive_restart();
        join
    endtask

    // START while PD is high, released before PD falls and held across it
    task automatic run_start_in_power_down(input string name, input bit held);
        default_settings(name);
        runs++;

        pd = 1'b1;
        #(100);
        start = 1'b1;
        #(20);
        if (!held)
            start = 1'b0;
        #(100);
        pd = 1'b0;
        #(100);
        start = 1'b0;
        #(100);

        ref_finished = 1'b0;
        inj_finished = 1'b0;
        fork
            drive_ref();
            drive_inj();
        join
        #(100);
    endtask

    task automatic run_codes(input string name, input int top1, input int top2, input int rise, input int falling);
        default_settings(name);
        stage1_top = top1;
        stage2_top = top2;
        rise_top   = rise;
        fall_top   = falling;
        run_sequence();
    endtask

    // Watchdog
    initial begin
        #(WATCHDOG_NS);
        failures++;
        $display("%t  %s: watchdog expired", $realtime, run_name);
        report();
    end

    task automatic report;
        $display("runs = %0d", runs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #(100);
        checking = 1'b1;

        // Nominal run and START pulse lengths
        default_settings("nominal");
        run_sequence();

        default_settings("START held across ten CLK_REF edges");
        start_width = 1500;
        run_sequence();

        default_settings("CLK_REF stopped by TIA_HOLD");
        hold_stops_ref = 1'b1;
        run_sequence();

        // Edge codes
        run_codes("lowest taps",              1,  1,  1,  1);
        run_codes("top taps",                19, 23, 30, 30);
        run_codes("stage 3 sum odd",         12,  9, 10, 11);
        run_codes("stage 3 sum even",        12,  9, 12, 12);
        run_codes("stage 3 sum odd at top",  12,  9, 30, 29);
        run_codes("stage 3 sum odd at 3",    12,  9,  1,  2);
        run_codes("stage 3 rise far below",  12,  9,  2, 30);

        // Taps n1 and n2 handed on by stages 1 and 2 of either parity, which leave POL low
        run_codes("n1 odd, n2 odd",          12, 10, 14, 15);
        run_codes("n1 odd, n2 even",         12,  9, 14, 15);
        run_codes("n1 even, n2 odd",         13, 10, 14, 15);
        run_codes("n1 even, n2 even",        13,  9, 14, 15);
        run_codes("n1 0, n2 0",               1,  1, 14, 15);

        default_settings("stage 1 all ones");
        stage1_top    = 19;
        stage1_length = 20;
        run_sequence();

        default_settings("stage 1 single one at tap 1");
        stage1_top    = 1;
        stage1_length = 1;
        run_sequence();

        // Codes with no tap below them
        run_codes("stage 1 stops at 0",       0,  9, 14, 15);
        run_codes("stage 1 empty",           -1,  9, 14, 15);
        run_codes("stage 2 stops at 0",      12,  0, 14, 15);
        run_codes("stage 2 empty",           12, -1, 14, 15);
        run_codes("rise stops at 0",         12,  9,  0, 15);
        run_codes("rise empty",              12,  9, -1, 15);
        run_codes("fall stops at 0",         12,  9, 14,  0);
        run_codes("fall all ones",           12,  9, 14, -1);
        run_codes("every stage empty",       -1, -1, -1, -1);

        // Saturated stage-3 codes
        run_codes("rise at the top",         12,  9, 31, 15);
        run_codes("fall at the top",         12,  9, 14, 31);
        run_codes("both at the top",         12,  9, 31, 31);
        run_codes("stage 1 empty, stage 2 odd", -1, 10, 14, 15);

        // START while PD is high
        run_start_in_power_down("START inside PD", 1'b0);
        run_start_in_power_down("START held across the fall of PD", 1'b1);

        // A second START during a run
        default_settings("second START in calibration");
        restart_edge = BLANK_EDGES + 4;
        run_with_restart();

        default_settings("second START in injection");
        restart_drive = 40;
        run_with_restart();

        // PD in the middle of a run
        for (int edge_index = 0; edge_index <= LAST_EDGE; edge_index++) begin
            default_settings($sformatf("PD after CLK_REF edge %0d", edge_index));
            abort_edge = edge_index;
            run_sequence();
        end

        for (int drive_index = 0; drive_index <= DRIVE_CYCLES + 1; drive_index += 10) begin
            default_settings($sformatf("PD after CLK_INJ edge %0d", drive_index));
            abort_drive = drive_index;
            run_sequence();
        end

        for (int run = 0; run < ABORTED_RUNS; run++) begin
            default_settings($sformatf("random PD %0d", run));
            random_codes();
            if (pick(0, 1))
                abort_edge = pick(0, LAST_EDGE);
            else
                abort_drive = pick(0, DRIVE_CYCLES + 1);
            run_sequence();
        end

        // Random codes
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            default_settings($sformatf("random %0d", run));
            random_codes();
            run_sequence();
        end

        report();
    end

endmodule

`default_nettype wire
