// ngspice d_cosim wrapper of the sequencer, for Icarus through ivlng

`timescale 1ns/1ps
`default_nettype none

// ivlng keeps each port in one 32-bit word and hangs on a wider port, so din and dout are split
// into ports of at most 32 bits, taken in declaration order. When the model also carried the
// inverted selects sel_n and mid_n (215 outputs in seven ports), ngspice stopped loading it in the
// corner runs with a realloc of -2 GB, so they are left out here and made by XSPICE inverters in
// the connect modules. d_cosim hands the first bit of a port to its MSB, so the ranges ascend and
// SPICE bit k lands on index k.
module sequencer_cosim (
    input  wire [0:31] din_0,
    input  wire [0:3]  din_1,
    output wire [0:31] dout_0,
    output wire [0:31] dout_1,
    output wire [0:31] dout_2,
    output wire [0:30] dout_3
);

    localparam int INPUTS  = 36;
    localparam int OUTPUTS = 127;

    // Outputs leaving through a kit inverter, which the wrapper inverts back
    localparam logic [OUTPUTS-1:0] INVERTED = OUTPUTS'({7'h7f, 13'h0, 10'h3ff});

    logic [OUTPUTS-1:0] dout;
    logic [OUTPUTS-1:0] pins;

    assign pins = dout ^ INVERTED;

    for (genvar i = 0; i < 32; i++) begin : g_word
        assign dout_0[i] = pins[i];
        assign dout_1[i] = pins[32 + i];
        assign dout_2[i] = pins[64 + i];
    end

    for (genvar i = 0; i < 31; i++) begin : g_dout_3
        assign dout_3[i] = pins[96 + i];
    end

    // Inputs arrive through connect modules, with no inversion
    logic [INPUTS-1:0] inputs;

    for (genvar i = 0; i < 32; i++) begin : g_din_0
        assign inputs[i] = din_0[i];
    end

    for (genvar i = 0; i < 4; i++) begin : g_din_1
        assign inputs[32 + i] = din_1[i];
    end

    sequencer core (
        .clk_ref    (inputs[0]),
        .clk_inj    (inputs[1]),
        .start      (inputs[2]),
        .pd         (inputs[3]),
        .q          (inputs[35:4]),
        .bias_en    (dout[0]),
        .tia_en     (dout[1]),
        .tia_hold   (dout[2]),
        .tia_run    (dout[3]),
        .line_en    (dout[4]),
        .gate       (dout[5]),
        .ring       (dout[6]),
        .fall       (dout[7]),
        .half       (dout[8]),
        .sample     (dout[9]),
        .bank       (dout[12:10]),
        .bank_n     (dout[15:13]),
        .launch     (dout[18:16]),
        .launch_n   (dout[21:19]),
        .pol        (dout[22]),
        .drv_en     (dout[23]),
        .step       (dout[24]),
        .clamp      (dout[25]),
        .pierce_en  (dout[26]),
        .loads      (dout[27]),
        .pierce_hold(dout[28]),
        .ready      (dout[29]),
        .sel        (dout[105:30]),
        .sel_n      (),
        .mid        (dout[125:106]),
        .mid_n      (),
        .code_error (dout[126])
    );

endmodule

`default_nettype wire
