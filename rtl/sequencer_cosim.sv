// ngspice d_cosim wrapper of the sequencer, for Icarus through ivlng

`timescale 1ns/1ps
`default_nettype none

// ivlng keeps each port in one 32-bit word and hangs on a wider port, so din and dout are split
// into ports of at most 32 bits, taken in declaration order. d_cosim hands the first bit of a
// port to its MSB, so the ranges ascend and SPICE bit k lands on index k.
module sequencer_cosim (
    input  wire [0:31] din_low,
    input  wire [0:31] din_mid,
    input  wire [0:11] din_high,
    output wire [0:31] dout_0,
    output wire [0:31] dout_1,
    output wire [0:31] dout_2,
    output wire [0:15] dout_3
);

    logic [75:0]  din;
    logic [111:0] dout;

    for (genvar i = 0; i < 32; i++) begin : g_word
        assign din[i]      = din_low[i];
        assign din[32 + i] = din_mid[i];
        assign dout_0[i]   = !dout[i];
        assign dout_1[i]   = !dout[32 + i];
        assign dout_2[i]   = !dout[64 + i];
    end

    for (genvar i = 0; i < 12; i++) begin : g_din_high
        assign din[64 + i] = din_high[i];
    end

    for (genvar i = 0; i < 16; i++) begin : g_dout_3
        assign dout_3[i] = !dout[96 + i];
    end

    // Inputs arrive through kit inverters, and outputs leave through them
    logic        clk_ref, clk_inj, start, pd;
    logic [71:0] q;

    assign clk_ref = !din[0];
    assign clk_inj = !din[1];
    assign start   = !din[2];
    assign pd      = !din[3];
    assign q       = ~din[75:4];

    sequencer core (
        .clk_ref    (clk_ref),
        .clk_inj    (clk_inj),
        .start      (start),
        .pd         (pd),
        .q          (q),
        .bias_en    (dout[0]),
        .tia_en     (dout[1]),
        .tia_hold   (dout[2]),
        .tia_run    (dout[3]),
        .line_en    (dout[4]),
        .gate       (dout[5]),
        .ring       (dout[6]),
        .fall       (dout[7]),
        .half       (dout[8]),
        .sample     (dout[11:9]),
        .drv_en     (dout[12]),
        .step       (dout[13]),
        .clamp      (dout[14]),
        .pierce_en  (dout[15]),
        .loads      (dout[16]),
        .pierce_hold(dout[17]),
        .ready      (dout[18]),
        .sel        (dout[90:19]),
        .mid        (dout[110:91]),
        .code_error (dout[111])
    );

endmodule

`default_nettype wire
