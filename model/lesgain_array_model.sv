`timescale 1ns/1ps

// One binary array with its sampler. The top plates open when track falls and hold the driver's
// output, with the array's own kT/C and the path's noise from the seeded generator. The bottom
// plates float until enable, so the top plates stay at their sampled common level. Once enabled,
// bit k moves the differential top voltage by vref * weight[k] / total, down for x and up for y.
module lesgain_array_model #(
    parameter int SEED = 1
) (
    input  real        bottom,
    input  logic       track,
    input  logic       enable,
    input  logic [7:0] x,
    input  logic [7:0] y,
    input  real        vref,
    input  real        weight7, weight6, weight5, weight4,
    input  real        weight3, weight2, weight1, weight0,
    input  real        sampled,
    input  real        total,
    input  real        noise,
    input  real        aperture_ns,
    output real        top
);

    int  seed = SEED;
    real held;

    // the drivers commit their value at the same edge; the short delay orders the two
    always @(negedge track) begin
        #(aperture_ns + 0.001);
        held = bottom + noise * lesgain_noise::normal($random(seed), $random(seed));
    end

    function automatic real level(input real sample, input logic [7:0] down, input logic [7:0] up);
        real weight [8];
        real value;
        weight = '{weight0, weight1, weight2, weight3, weight4, weight5, weight6, weight7};
        value = -sample * sampled / total;
        for (int k = 0; k < 8; k++)
            value += vref * weight[k] * (real'(up[k]) - real'(down[k])) / total;
        return value;
    endfunction

    assign top = !track && enable ? level(held, x, y) : 0.0;

endmodule
