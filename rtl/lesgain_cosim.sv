`timescale 1ns/1ps

module lesgain_cosim (
    input  logic [4:0]  pins_in,
    output logic [9:0]  control_out,
    output logic [31:0] unity_out,
    output logic [31:0] high_out,
    output logic [21:0] result_out
);

    logic        track, clkc, sel, en_u, en_h, gain, valid;
    logic [7:0]  xu, yu, xh, yh;
    logic [8:0]  code;
    logic [10:0] word;

    lesgain_logic logic_core (
        .clk   (pins_in[4]),
        .rst_n (pins_in[3]),
        .mode  (pins_in[2:1]),
        .cmp   (pins_in[0]),
        .track (track),
        .clkc  (clkc),
        .sel   (sel),
        .en_u  (en_u),
        .en_h  (en_h),
        .xu    (xu),
        .yu    (yu),
        .xh    (xh),
        .yh    (yh),
        .code  (code),
        .gain  (gain),
        .word  (word),
        .valid (valid)
    );

    // complements as a flop's Q_N would give them. The Icarus shim of d_cosim keeps each port
    // in one 32-bit word, so the outputs go out on four ports, in the subcircuit's pin order.
    assign control_out = {track, ~track, clkc, ~clkc, sel, ~sel, en_u, ~en_u, en_h, ~en_h};
    assign unity_out   = {xu, ~xu, yu, ~yu};
    assign high_out    = {xh, ~xh, yh, ~yh};
    assign result_out  = {code, gain, word, valid};

endmodule
