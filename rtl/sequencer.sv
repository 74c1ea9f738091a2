// Start-up sequencer of period-latch.
//
// START is latched without a clock and turns the bias, the TIA and the delay line on. We then
// count CLK_REF rising edges to open and sample the three delay-line stages in turn through one
// bank of 32 samplers, switched to the stage being measured, and priority-decode each code into a
// one-hot tap select (stage 3 is sampled on a rising and a falling edge and the mean code is used).
// Once the ring is closed, its XOR clock CLK_INJ times 100 drive cycles, enables the Pierce bias
// ten cycles before the end and raises READY.

`timescale 1ns/1ps
`default_nettype none

module sequencer (
    input  wire         clk_ref,
    input  wire         clk_inj,
    input  wire         start,
    input  wire         pd,
    input  wire  [31:0] q,
    output logic        bias_en,
    output logic        tia_en,
    output logic        tia_hold,
    output logic        tia_run,
    output logic        line_en,
    output logic        gate,
    output logic        ring,
    output logic        fall,
    output logic        half,
    output logic        sample,
    output logic [2:0]  bank,
    output logic [2:0]  bank_n,
    output logic [2:0]  launch,
    output logic [2:0]  launch_n,
    output logic        pol,
    output logic        drv_en,
    output logic        step,
    output logic        clamp,
    output logic        pierce_en,
    output logic        loads,
    output logic        pierce_hold,
    output logic        ready,
    output logic [75:0] sel,
    output logic [75:0] sel_n,
    output logic [19:0] mid,
    output logic [19:0] mid_n,
    output logic        code_error
);

    localparam int STAGE1_TAPS  = 20;
    localparam int STAGE2_TAPS  = 24;
    localparam int STAGE3_TAPS  = 32;
    localparam int STAGE2_BASE  = STAGE1_TAPS;
    localparam int STAGE3_BASE  = STAGE1_TAPS + STAGE2_TAPS;
    localparam int DRIVE_CYCLES = 100;
    localparam int PIERCE_LEAD  = 10;

    // Tap polarity
    // The delay cells do not invert, and stage 2 alone is read through inverting tap buffers.
    // Tap j of stage s counts as reached when q[j] ^ Cs is set. The ring closes with one
    // inversion whatever the codes, so POL is held low.
    localparam bit C1 = 1'b0;
    localparam bit C2 = 1'b1;
    localparam bit C3 = 1'b0;
    localparam bit CP = 1'b0;

    // Schedule
    // CLK_REF rising edges ignored before the first launch, while the TIA's baseline settles.
    // Every later event of the schedule counts from here.
    localparam int BLANK_EDGES  = 4;
    localparam int DECODE1_EDGE = BLANK_EDGES + 3;
    localparam int DECODE2_EDGE = BLANK_EDGES + 5;
    localparam int RISE_EDGE    = BLANK_EDGES + 7;
    localparam int CLOSE_EDGE   = BLANK_EDGES + 8;
    localparam int LAST_EDGE    = BLANK_EDGES + 9;
    localparam int EDGE_BITS    = $clog2(LAST_EDGE + 1);

    // One-hot mark of the highest set tap
    function automatic logic [31:0] highest(input logic [31:0] taps);
        logic above;
        above = 1'b0;
        for (int i = 31; i >= 0; i--) begin
            highest[i] = taps[i] && !above;
            above      = above || taps[i];
        end
    endfunction

    function automatic logic [4:0] encode(input logic [31:0] hot);
        encode = '0;
        for (int i = 0; i < 32; i++)
            if (hot[i])
                encode = encode | 5'(i);
    endfunction

    // START latch
    // START has no clock to meet, so it clocks its own flop. It must stay high for the flop's
    // minimum clock pulse width (0.18 ns at the slow Liberty corner with sharp edges, 0.85 ns with
    // 0.5 ns edges), far below the shortest START pulse of 20 ns.
    logic started;

    always_ff @(posedge start or posedge pd)
        if (pd)
            started <= 1'b0;
        else
            started <= 1'b1;

    // Calibration state
    // PD clears every flop directly, so the sequencer leaves power-down in reset whatever its
    // flops powered up to. Until START the CLK_REF domain holds its reset state.
    logic [EDGE_BITS-1:0]   edge_count;
    logic [4:0]             rise_code;
    logic                   rise_valid;
    logic                   ring_closed;
    logic                   hold_set;
    logic                   past_stage1, past_stage2;
    logic [STAGE1_TAPS-1:1] stage1_select;
    logic [STAGE2_TAPS-1:1] stage2_select;
    logic [STAGE3_TAPS-1:1] stage3_select;
    logic [19:1]            mid_select;
    logic                   stage1_moved, stage2_moved, stage3_moved, mid_moved;
    logic                   stage1_set, stage2_set, stage3_set;

    // Stage decodes
    // Each stage hands on the tap one below the highest it reached, so select bit i follows
    // mark i + 1, and the midpoint takes half of that index. Stage 3 uses the mean of its codes.
    logic [STAGE1_TAPS-1:0] stage1_reached;
    logic [STAGE2_TAPS-1:0] stage2_reached;
    logic [STAGE3_TAPS-1:0] stage3_reached;
    logic [STAGE1_TAPS:0]   stage1_top;
    logic [STAGE2_TAPS:0]   stage2_top;
    logic [STAGE3_TAPS-1:0] stage3_rise, stage3_fall, stage3_hot;
    logic [19:1]            mid_hot;
    logic [4:0]             fall_code;
    logic [5:0]             stage3_sum;
    logic [4:0]             stage3_code;
    logic                   stage1_valid, stage2_valid, rise_ok, fall_ok, stage3_valid;

    assign stage1_reached = q[STAGE1_TAPS-1:0] ^ {STAGE1_TAPS{C1}};
    assign stage2_reached = q[STAGE2_TAPS-1:0] ^ {STAGE2_TAPS{C2}};
    assign stage3_reached = q ^ {STAGE3_TAPS{C3}};

    always_comb begin
        stage1_top  = (STAGE1_TAPS + 1)'(highest(32'(stage1_reached)));
        stage2_top  = (STAGE2_TAPS + 1)'(highest(32'(stage2_reached)));
        stage3_rise = highest(stage3_reached);
        stage3_fall = highest(~stage3_reached);

        for (int m = 1; m < 10; m++)
            mid_hot[m] = stage1_top[2*m+1] || stage1_top[2*m+2];
        mid_hot[19:10] = '0;

        fall_code   = encode(stage3_fall);
        stage3_sum  = rise_code + fall_code;
        stage3_code = 5'((stage3_sum + 6'd1) >> 1);
        stage3_hot  = STAGE3_TAPS'(1) << stage3_code;
    end

    // A code of 0, or none at all, leaves no tap below it. Stage 3 also rejects a code at its
    // top, on either edge, because the edge may have run past the stage.
    assign stage1_valid = |stage1_reached && !stage1_top[0];
    assign stage2_valid = |stage2_reached && !stage2_top[0];
    assign rise_ok      = |stage3_reached && !stage3_rise[0] && !stage3_rise[STAGE3_TAPS-1];
    assign fall_ok      = !(&stage3_reached) && !stage3_fall[0] && !stage3_fall[STAGE3_TAPS-1];
    assign stage3_valid = rise_valid && fall_ok;

    // Calibration on CLK_REF
    always_ff @(posedge clk_ref or posedge pd)
        if (pd) begin
            edge_count    <= '0;
            gate          <= 1'b0;
            sample        <= 1'b0;
            fall          <= 1'b0;
            half          <= 1'b0;
            ring_closed   <= 1'b0;
            hold_set      <= 1'b0;
            past_stage1   <= 1'b0;
            past_stage2   <= 1'b0;
            rise_code     <= '0;
            rise_valid    <= 1'b0;
            code_error    <= 1'b0;
            stage1_select <= '0;
            stage2_select <= '0;
            stage3_select <= '0;
            mid_select    <= '0;
            stage1_moved  <= 1'b0;
            stage2_moved  <= 1'b0;
            stage3_moved  <= 1'b0;
            mid_moved     <= 1'b0;
            stage1_set    <= 1'b0;
            stage2_set    <= 1'b0;
            stage3_set    <= 1'b0;
        end else if (started && edge_count != EDGE_BITS'(LAST_EDGE)) begin
            edge_count <= edge_count + 1'b1;

            case (edge_count + 1'b1)
                EDGE_BITS'(BLANK_EDGES): gate <= 1'b1;

                EDGE_BITS'(BLANK_EDGES + 1): begin
                    gate   <= 1'b0;
                    sample <= 1'b1;
                end

                EDGE_BITS'(BLANK_EDGES + 2): begin
                    sample      <= 1'b0;
                    gate        <= 1'b1;
                    past_stage1 <= 1'b1;
                end

                EDGE_BITS'(DECODE1_EDGE): begin
                    gate        <= 1'b0;
                    sample      <= 1'b1;
                    if (stage1_valid) begin
                        stage1_select <= stage1_top[STAGE1_TAPS:2];
                        stage1_moved  <= !stage1_top[1];
                        stage1_set    <= 1'b1;
                        mid_select    <= mid_hot;
                        mid_moved     <= !stage1_top[1] && !stage1_top[2];
                    end else begin
                        code_error <= 1'b1;
                    end
                end

                EDGE_BITS'(BLANK_EDGES + 4): begin
                    sample      <= 1'b0;
                    gate        <= 1'b1;
                    past_stage2 <= 1'b1;
                end

                EDGE_BITS'(DECODE2_EDGE): begin
                    sample      <= 1'b1;
                    if (stage2_valid) begin
                        stage2_select <= stage2_top[STAGE2_TAPS:2];
                        stage2_moved  <= !stage2_top[1];
                        stage2_set    <= 1'b1;
                    end else begin
                        code_error <= 1'b1;
                    end
                end

                EDGE_BITS'(BLANK_EDGES + 6): begin
                    gate   <= 1'b0;
                    sample <= 1'b0;
                end

                EDGE_BITS'(RISE_EDGE): begin
                    fall       <= 1'b1;
                    sample     <= 1'b1;
                    rise_code  <= encode(stage3_rise);
                    rise_valid <= rise_ok;
                end

                EDGE_BITS'(CLOSE_EDGE): begin
                    sample      <= 1'b0;
                    ring_closed <= 1'b1;
                    hold_set    <= 1'b1;
                    if (stage3_valid) begin
                        stage3_select <= stage3_hot[STAGE3_TAPS-1:1];
                        stage3_moved  <= !stage3_hot[0];
                        stage3_set    <= 1'b1;
                        half          <= !stage3_sum[0];
                    end else begin
                        code_error <= 1'b1;
                    end
                end

                EDGE_BITS'(LAST_EDGE): fall <= 1'b0;

                default: ;
            endcase
        end

    // Injection timer on CLK_INJ
    // The domains meet only through ring_closed and done. CLK_INJ does not run before RING is
    // asserted, and the TIA forces CLK_REF low once TIA_HOLD is asserted, so neither crossing
    // needs a synchroniser.
    logic       injecting;
    logic       done;
    logic [6:0] drive_count;

    always_ff @(posedge clk_inj or posedge pd)
        if (pd) begin
            injecting   <= 1'b0;
            done        <= 1'b0;
            drive_count <= '0;
            drv_en      <= 1'b0;
            loads       <= 1'b0;
            pierce_hold <= 1'b0;
            pierce_en   <= 1'b0;
        end else if (!injecting) begin
            if (ring_closed) begin
                injecting   <= 1'b1;
                drv_en      <= 1'b1;
                loads       <= 1'b1;
                pierce_hold <= 1'b1;
            end
        end else if (!done) begin
            drive_count <= drive_count + 7'd1;
            if (drive_count + 7'd1 == 7'(DRIVE_CYCLES - PIERCE_LEAD))
                pierce_en <= 1'b1;
            if (drive_count + 7'd1 == 7'(DRIVE_CYCLES)) begin
                done        <= 1'b1;
                drv_en      <= 1'b0;
                pierce_hold <= 1'b0;
            end
        end

    // Outputs
    // Each gated output below combines flops that never change together outside reset, so none
    // can glitch in operation.
    // Every select stays low until its stage is decoded, so each stage runs its whole length
    // while it is measured. Cells past a selected tap keep toggling in the ring.
    assign bias_en  = started;
    assign tia_en   = started;
    assign clamp    = !started;
    assign line_en  = started && !done;
    assign step     = started && !injecting;
    assign ring     = ring_closed && !done;
    assign tia_hold = hold_set && !done;
    assign tia_run  = done;
    assign ready    = done;
    assign pol      = CP;

    // Sampler bank and launch path
    // The bank follows the stage being measured and stays on stage 3 through the ring. Both move
    // on at a stage's sample edge, a cycle before the next launch, because the line's input
    // switches with the launch path. The launch path is opened at ring closure.
    assign bank     = {past_stage2, past_stage1 && !past_stage2, started && !past_stage1};
    assign bank_n   = ~bank;
    assign launch   = bank & {3{!ring_closed}};
    assign launch_n = ~launch;

    assign sel[STAGE2_BASE-1:0]           = {stage1_select, stage1_set && !stage1_moved};
    assign sel[STAGE3_BASE-1:STAGE2_BASE] = {stage2_select, stage2_set && !stage2_moved};
    assign sel[75:STAGE3_BASE]            = {stage3_select, stage3_set && !stage3_moved};
    assign mid                            = {mid_select, stage1_set && !mid_moved};

    // The line's mux legs are transmission gates, so each select also leaves inverted
    assign sel_n = ~sel;
    assign mid_n = ~mid;

endmodule

`default_nettype wire
