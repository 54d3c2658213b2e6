`timescale 1ns/1ps

// Both drivers load the source as inverting amplifiers whose summing nodes are virtual grounds,
// so the pins form a resistive divider. While the high-gain path clamps, its summing node moves
// by clamp_share of the pin voltage beyond the knee, and its input current falls with it.
module lesgain_pins_model (
    input  real source,
    input  real source_ohm,
    input  real input_ohm,
    input  real hg_input_ohm,
    input  real clamp_share,
    input  real knee,
    output real pin
);

    real conductance, linear, sign;

    always @* begin
        conductance = 1.0 / source_ohm + 1.0 / input_ohm;
        linear = source / (source_ohm * conductance);
        sign = linear < 0.0 ? -1.0 : 1.0;
        if (sign * linear <= knee || clamp_share == 0.0)
            pin = linear;
        else
            pin = (source / source_ohm - clamp_share * sign * knee / hg_input_ohm)
                  / (conductance - clamp_share / hg_input_ohm);
    end

endmodule
