// Start-up sequencer of period-latch.
//
// START is latched without a clock and turns the bias, the TIA and the delay line on. We then
// count CLK_REF rising edges to open and sample the three delay-line stages in turn, and
// priority-decode each thermometer code into a one-hot tap select (stage 3 is sampled on a rising
// and a falling edge and the mean code is used). Once the ring is closed, its XOR clock CLK_INJ
// times 100 drive cycles, enables the Pierce bias ten cycles before the end and raises READY.

`timescale 1ns/1ps
`default_nettype none

module sequencer (
    input  wire         clk_ref,
    input  wire         clk_inj,
    input  wire         start,
    input  wire         pd,
    input  wire  [71:0] q,
    output logic        bias_en,
    output logic        tia_en,
    output logic        tia_hold,
    output logic        tia_run,
    output logic        line_en,
    output logic        gate,
    output logic        ring,
    output logic        fall,
    output logic        half,
    output logic [2:0]  sample,
    output logic        drv_en,
    output logic        step,
    output logic        clamp,
    output logic        pierce_en,
    output logic        loads,
    output logic        pierce_hold,
    output logic        ready,
    output logic [71:0] sel,
    output logic [19:0] mid,
    output logic        code_error
);

    localparam int STAGE1_TAPS  = 20;
    localparam int STAGE2_TAPS  = 24;
    localparam int STAGE3_TAPS  = 28;
    localparam int STAGE2_BASE  = STAGE1_TAPS;
    localparam int STAGE3_BASE  = STAGE1_TAPS + STAGE2_TAPS;
    localparam int LAST_EDGE    = 11;
    localparam int DRIVE_CYCLES = 100;
    localparam int PIERCE_LEAD  = 10;

    // One-hot mark of the highest set tap
    function automatic logic [27:0] highest(input logic [27:0] taps);
        logic above;
        above = 1'b0;
        for (int i = 27; i >= 0; i--) begin
            highest[i] = taps[i] && !above;
            above      = above || taps[i];
        end
    endfunction

    function automatic logic [4:0] encode(input logic [27:0] hot);
        encode = '0;
        for (int i = 0; i < 28; i++)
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
    logic [3:0]             edge_count;
    logic [4:0]             rise_code;
    logic                   rise_valid;
    logic                   ring_closed;
    logic                   hold_set;
    logic [STAGE1_TAPS-1:1] stage1_select;
    logic [STAGE2_TAPS-1:1] stage2_select;
    logic [STAGE3_TAPS-1:1] stage3_select;
    logic [19:1]            mid_select;
    logic                   stage1_moved, stage2_moved, stage3_moved, mid_moved;
    logic                   stage1_set, stage2_set, stage3_set;

    // Stage decodes
    // Each stage hands on the tap one below the highest it reached, so select bit i follows
    // mark i + 1, and the midpoint takes half of that index.
    logic [STAGE1_TAPS-1:0] stage1_q;
    logic [STAGE2_TAPS-1:0] stage2_q;
    logic [STAGE3_TAPS-1:0] stage3_q;
    logic [STAGE1_TAPS:0]   stage1_top;
    logic [STAGE2_TAPS:0]   stage2_top;
    logic [STAGE3_TAPS-1:0] stage3_rise, stage3_fall, stage3_hot;
    logic [19:1]            mid_hot;
    logic [4:0]             fall_code;
    logic [5:0]             stage3_sum;
    logic [4:0]             stage3_code;
    logic                   stage1_valid, stage2_valid, stage3_valid;

    assign {stage3_q, stage2_q, stage1_q} = q;

    always_comb begin
        stage1_top  = (STAGE1_TAPS + 1)'(highest(28'(stage1_q)));
        stage2_top  = (STAGE2_TAPS + 1)'(highest(28'(stage2_q)));
        stage3_rise = highest(stage3_q);
        stage3_fall = highest(~stage3_q);

        for (int m = 1; m < 10; m++)
            mid_hot[m] = stage1_top[2*m+1] || stage1_top[2*m+2];
        mid_hot[19:10] = '0;

        fall_code   = encode(stage3_fall);
        stage3_sum  = rise_code + fall_code;
        stage3_code = 5'((stage3_sum + 6'd1) >> 1);
        stage3_hot  = STAGE3_TAPS'(1) << stage3_code;
    end

    // A code of 0, or none at all, leaves no tap below it
    assign stage1_valid = |stage1_q && !stage1_top[0];
    assign stage2_valid = |stage2_q && !stage2_top[0];
    assign stage3_valid = rise_valid && !(&stage3_q) && !stage3_fall[0] && stage3_code < 5'(STAGE3_TAPS);

    // Calibration on CLK_REF
    always_ff @(posedge clk_ref or negedge started)
        if (!started) begin
            edge_count    <= '0;
            gate          <= 1'b0;
            sample        <= '0;
            fall          <= 1'b0;
            half          <= 1'b0;
            ring_closed   <= 1'b0;
            hold_set      <= 1'b0;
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
        end else if (edge_count != 4'(LAST_EDGE)) begin
            edge_count <= edge_count + 4'd1;

            case (edge_count + 4'd1)
                4'd2: gate <= 1'b1;

                4'd3: begin
                    gate      <= 1'b0;
                    sample[0] <= 1'b1;
                end

                4'd4: begin
                    sample[0] <= 1'b0;
                    gate      <= 1'b1;
                end

                4'd5: begin
                    gate      <= 1'b0;
                    sample[1] <= 1'b1;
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

                4'd6: begin
                    sample[1] <= 1'b0;
                    gate      <= 1'b1;
                end

                4'd7: begin
                    sample[2] <= 1'b1;
                    if (stage2_valid) begin
                        stage2_select <= stage2_top[STAGE2_TAPS:2];
                        stage2_moved  <= !stage2_top[1];
                        stage2_set    <= 1'b1;
                    end else begin
                        code_error <= 1'b1;
                    end
                end

                4'd8: begin
                    gate      <= 1'b0;
                    sample[2] <= 1'b0;
                end

                4'd9: begin
                    fall       <= 1'b1;
                    sample[2]  <= 1'b1;
                    rise_code  <= encode(stage3_rise);
                    rise_valid <= |stage3_q && !stage3_rise[0];
                end

                4'd10: begin
                    sample[2]   <= 1'b0;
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

                4'd11: fall <= 1'b0;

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

    always_ff @(posedge clk_inj or negedge started)
        if (!started) begin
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
    // while it is measured. The line stops the cells past a selected tap.
    assign bias_en  = started;
    assign tia_en   = started;
    assign clamp    = !started;
    assign line_en  = started && !done;
    assign step     = started && !injecting;
    assign ring     = ring_closed && !done;
    assign tia_hold = hold_set && !done;
    assign tia_run  = done;
    assign ready    = done;

    assign sel[STAGE2_BASE-1:0]           = {stage1_select, stage1_set && !stage1_moved};
    assign sel[STAGE3_BASE-1:STAGE2_BASE] = {stage2_select, stage2_set && !stage2_moved};
    assign sel[71:STAGE3_BASE]            = {stage3_select, stage3_set && !stage3_moved};
    assign mid                            = {mid_select, stage1_set && !mid_moved};

endmodule

`default_nettype wire
