`timescale 1ns/1ps

// Both drivers load the source as inverting amplifiers whose summing nodes are virtual grounds,
// so the pins form a resistive divider against input_ohm a side. Beyond the knee the high-gain
// path clamps, and its input current a side falls by clamp_siemens times the pin voltage past it.
module lesgain_pins_model (
    input  real source,
    input  real source_ohm,
    input  real input_ohm,
    input  real clamp_siemens,
    input  real knee,
    output real pin
);

    real conductance, linear, sign;

    always @* begin
        conductance = 1.0 / source_ohm + 1.0 / input_ohm;
        linear = source / (source_ohm * conductance);
        sign = linear < 0.0 ? -1.0 : 1.0;
        if (sign * linear <= knee)
            pin = linear;
        else
            pin = (source / source_ohm - clamp_siemens * sign * knee) / (conductance - clamp_siemens);
    end

endmodule
