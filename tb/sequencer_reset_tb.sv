// Reset test of the sequencer: once PD has been asserted, no output bit may be X or Z

`timescale 1ns/1ps
`default_nettype none

module sequencer_reset_tb;

    localparam int OUTPUT_BITS = 112;
    localparam int HALF_PERIOD = 50;

    // Every input starts unknown
    logic        clk_ref;
    logic        clk_inj;
    logic        start;
    logic        pd;
    logic [71:0] q;

    wire         bias_en, tia_en, tia_hold, tia_run, line_en, gate, ring, fall, half;
    wire         drv_en, step, clamp, pierce_en, loads, pierce_hold, ready, code_error;
    wire  [2:0]  sample;
    wire  [71:0] sel;
    wire  [19:0] mid;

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
        .drv_en     (drv_en),
        .step       (step),
        .clamp      (clamp),
        .pierce_en  (pierce_en),
        .loads      (loads),
        .pierce_hold(pierce_hold),
        .ready      (ready),
        .sel        (sel),
        .mid        (mid),
        .code_error (code_error)
    );

    // Unknown bits
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int                     moments      = 0;

    task automatic look(input string name, input logic [71:0] value, input int width, input int offset);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                if (!unknown_seen[offset + i])
                    $display("%t  %s[%0d] is %b", $realtime, name, i, value[i]);
                unknown_seen[offset + i] = 1'b1;
            end
    endtask

    task automatic look_all;
        moments++;
        look("bias_en",     bias_en,     1,  0);
        look("tia_en",      tia_en,      1,  1);
        look("tia_hold",    tia_hold,    1,  2);
        look("tia_run",     tia_run,     1,  3);
        look("line_en",     line_en,     1,  4);
        look("gate",        gate,        1,  5);
        look("ring",        ring,        1,  6);
        look("fall",        fall,        1,  7);
        look("half",        half,        1,  8);
        look("sample",      sample,      3,  9);
        look("drv_en",      drv_en,      1, 12);
        look("step",        step,        1, 13);
        look("clamp",       clamp,       1, 14);
        look("pierce_en",   pierce_en,   1, 15);
        look("loads",       loads,       1, 16);
        look("pierce_hold", pierce_hold, 1, 17);
        look("ready",       ready,       1, 18);
        look("sel",         sel,        72, 19);
        look("mid",         mid,        20, 91);
        look("code_error",  code_error,  1, 111);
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

    function automatic logic [27:0] ones_through(input int top);
        ones_through = '0;
        for (int i = 0; i <= top && i < 28; i++)
            ones_through[i] = 1'b1;
    endfunction

    task automatic clock_ref(input int edges);
        repeat (edges) begin
            clk_ref = 1'b1;
            #(HALF_PERIOD);
            clk_ref = 1'b0;

            // Falling sample of stage 3
            if (fall === 1'b1)
                q[71:44] = ~ones_through(13);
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

    // A short run with valid codes held on Q, except the falling sample of stage 3
    task automatic start_run;
        q = {ones_through(12), 24'(ones_through(7)), 20'(ones_through(9) & ~ones_through(4))};
        start = 1'b1;
        #20;
        start = 1'b0;
        #80;
        clock_ref(12);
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
        clock_ref(6);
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

        $display("checked_moments = %0d", moments);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule

`default_nettype wire
