`timescale 1ns/1ps

// Decides on the rising edge of clkc, on the array that sel names, and holds its decision
// through reset as the output latch does.
module lesgain_comparator_model #(
    parameter int SEED = 2
) (
    input  real  unity,
    input  real  high,
    input  logic sel,
    input  logic clkc,
    input  real  offset,
    input  real  noise,
    input  real  delay_ns,
    output logic decision
);

    int  seed = SEED;
    real input_now;

    initial decision = 1'b0;

    always @(posedge clkc) begin
        input_now = (sel ? high : unity) + offset + noise * lesgain_noise::normal($random(seed), $random(seed));
        decision <= #(delay_ns) input_now > 0.0;
    end

endmodule
