// Reset test of the sequencer: once PD has been asserted, no output bit may be X or Z

`timescale 1ns/1ps
`default_nettype none

module sequencer_reset_tb;

    localparam int OUTPUT_BITS  = 223;
    localparam int HALF_PERIOD  = 50;
    localparam int POWER_UPS    = 40;
    localparam int SEED_FLOPS   = 1913;
    localparam int SHOWN_ERRORS = 40;

    // Every input starts unknown
    logic        clk_ref;
    logic        clk_inj;
    logic        start;
    logic        pd;
    logic [31:0] q;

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

    // Every output as one vector, in the order of the ports
    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {code_error, mid_n, mid, sel_n, sel, ready, pierce_hold, loads, pierce_en, clamp, step, drv_en,
                      pol, launch_n, launch, bank_n, bank, sample, half, fall, ring, gate, line_en,
                      tia_run, tia_hold, tia_en, bias_en};

    // Reset levels: CLAMP (bit 25), the inverted bank and launch selects (bits 13 to 15 and 19
    // to 21) and the inverted tap selects (bits 106 to 181 and 202 to 221) high, everything else low
    localparam logic [OUTPUT_BITS-1:0] RESET_LEVELS = OUTPUT_BITS'(1) << 25 | OUTPUT_BITS'(7) << 19
                                                      | OUTPUT_BITS'(7) << 13
                                                      | {OUTPUT_BITS'({76{1'b1}})} << 106
                                                      | {OUTPUT_BITS'({20{1'b1}})} << 202;

    // Unknown bits
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int                     moments      = 0;
    int                     failures     = 0;

    task automatic look_all;
        moments++;
        if (^outputs !== 1'bx)
            return;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_seen[i])
                    $display("%t  output bit %0d is %b", $realtime, i, outputs[i]);
                unknown_seen[i] = 1'b1;
            end
    endtask

    // Outputs are looked at half a ns off the whole-ns grid of the input events, to avoid racing them
    initial begin
        #0.1;
        look_all();
        #0.4;
        forever begin
            look_all();
            #1;
        end
    end

    task automatic expect_reset(input string when);
        if (outputs !== RESET_LEVELS) begin
            failures++;
            if (failures <= SHOWN_ERRORS)
                $display("%t  %s: outputs %h, expected %h", $realtime, when, outputs, RESET_LEVELS);
        end
    endtask

    function automatic logic [31:0] ones_through(input int top);
        ones_through = '0;
        for (int i = 0; i <= top && i < 32; i++)
            ones_through[i] = 1'b1;
    endfunction

    task automatic clock_ref(input int edges);
        repeat (edges) begin
            clk_ref = 1'b1;
            #(HALF_PERIOD);
            clk_ref = 1'b0;

            // Falling sample of stage 3
            if (fall === 1'b1)
                q = ~ones_through(13);
            #(HALF_PERIOD);
        end
    endtask

    task automatic clock_inj(input int edges);
        repeat (edges) begin
            clk_inj = 1'b1;
            #(HALF_PERIOD);
            clk_inj = 1'b0;
            #(HALF_PERIOD);
        end
    endtask

    // A short run with one valid code held on Q for every stage, except the falling sample
    task automatic start_run;
        q = ones_through(12);
        start = 1'b1;
        #20;
        start = 1'b0;
        #80;
        clock_ref(16);
    endtask

    // Power-up state
    // Every flop of the sequencer takes a random value. PD rises in the same time step, as the
    // switched rail and PD come up together, so the flops see its edge.
    integer seed = SEED_FLOPS;

    task automatic power_up_random;
        pd = 1'b0;
        dut.started       = 1'($random(seed));
        dut.edge_count    = 4'($random(seed));
        dut.rise_code     = 5'($random(seed));
        dut.rise_valid    = 1'($random(seed));
        dut.ring_closed   = 1'($random(seed));
        dut.hold_set      = 1'($random(seed));
        dut.past_stage1   = 1'($random(seed));
        dut.past_stage2   = 1'($random(seed));
        dut.stage1_select = 19'($random(seed));
        dut.stage2_select = 23'($random(seed));
        dut.stage3_select = 31'($random(seed));
        dut.mid_select    = 19'($random(seed));
        dut.stage1_moved  = 1'($random(seed));
        dut.stage2_moved  = 1'($random(seed));
        dut.stage3_moved  = 1'($random(seed));
        dut.mid_moved     = 1'($random(seed));
        dut.stage1_set    = 1'($random(seed));
        dut.stage2_set    = 1'($random(seed));
        dut.stage3_set    = 1'($random(seed));
        dut.gate          = 1'($random(seed));
        dut.sample        = 1'($random(seed));
        dut.fall          = 1'($random(seed));
        dut.half          = 1'($random(seed));
        dut.code_error    = 1'($random(seed));
        dut.injecting     = 1'($random(seed));
        dut.done          = 1'($random(seed));
        dut.drive_count   = 7'($random(seed));
        dut.drv_en        = 1'($random(seed));
        dut.loads         = 1'($random(seed));
        dut.pierce_hold   = 1'($random(seed));
        dut.pierce_en     = 1'($random(seed));
        pd <= 1'b1;
    endtask

    // One power-up into random flops: clocks and codes move under PD and after it, START held at
    // a random level and never raised, then one START
    task automatic random_power_up(input int trial);
        bit start_level;

        start_level = 1'($random(seed));
        clk_ref     = 1'b0;
        clk_inj     = 1'b0;
        start       = start_level;
        q           = 32'($random(seed));
        power_up_random();
        #100;
        expect_reset($sformatf("power-up %0d under PD", trial));
        clock_ref(2);
        clock_inj(2);

        pd = 1'b0;
        #100;
        start = 1'b0;
        #100;
        repeat (8) begin
            q = 32'($random(seed));
            clock_ref(2);
            clock_inj(1);
            expect_reset($sformatf("power-up %0d without START", trial));
        end

        start_run();
        if (bank !== 3'b010 && bank !== 3'b100) begin
            failures++;
            $display("%t  power-up %0d: START did not start the calibration", $realtime, trial);
        end
        pd = 1'b1;
        #100;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // PD from time zero, with every other input unknown
        // The nonblocking write makes PD rise from x after the sequencer's processes are waiting,
        // as a driver switching on at power-up would.
        pd <= 1'b1;
        #1;

        // Clocks and codes move under PD
        clk_ref = 1'b0;
        clk_inj = 1'b0;
        start   = 1'b0;
        q       = '0;
        #10;
        clock_ref(3);
        clock_inj(3);
        q = '1;
        clock_ref(2);
        #100;

        // Short run, PD in calibration
        pd = 1'b0;
        #100;
        q = '0;
        start = 1'b1;
        #20;
        start = 1'b0;
        #80;
        clock_ref(8);
        pd = 1'b1;
        #100;

        // Inputs unknown again under PD
        clk_ref = 1'bx;
        clk_inj = 1'bx;
        start   = 1'bx;
        q       = 'x;
        #100;
        clk_ref = 1'b0;
        clk_inj = 1'b0;
        start   = 1'b0;
        q       = '0;
        #100;

        // Whole run to READY, then PD
        pd = 1'b0;
        #100;
        start_run();
        clock_inj(105);
        pd = 1'b1;
        #100;

        // Run cut by PD in injection
        pd = 1'b0;
        #100;
        start_run();
        clock_inj(40);
        pd = 1'b1;
        #100;
        clock_ref(2);
        clock_inj(2);
        #100;

        // Power-ups into random flops
        for (int trial = 0; trial < POWER_UPS; trial++)
            random_power_up(trial);

        $display("checked_moments = %0d", moments);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
