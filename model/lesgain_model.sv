`timescale 1ns/1ps

// The analog side of the channel as real numbers, around the channel's own logic. Every value
// below is the ideal channel's until a parameter file (+parameters=FILE, lines of "name value")
// replaces it with figures of the block runs at one corner.
module lesgain_model #(
    parameter int SEED = 1
) (
    input  real         source,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    output logic [8:0]  code,
    output logic        gain,
    output logic [10:0] word,
    output logic        valid
);

    // pins
    real source_ohm = 50.0, input_ohm = 977.0, clamp_siemens = 0.0, knee = 1.0;

    // drivers, differential volts out per volt in
    real unity_gain = -1.0, unity_offset = 0.0, unity_cubic = 0.0;
    real unity_bandwidth_hz = 0.0, unity_delay_ns = 0.0, unity_noise = 0.0;
    real hg_gain = -3.92, hg_offset = 0.0, hg_cubic = 0.0, hg_clamp = 0.0;
    real hg_bandwidth_hz = 0.0, hg_delay_ns = 0.0, hg_noise = 0.0;

    // arrays: one side's capacitance, in units of 8 fF unless the netlist's figures are loaded
    real vref = 0.83, aperture_ns = 0.0;
    real weight7 = 128.0, weight6 = 64.0, weight5 = 32.0, weight4 = 16.0;
    real weight3 = 8.0, weight2 = 4.0, weight1 = 2.0, weight0 = 1.0;
    real sampled = 256.0, total = 256.0;

    // comparator
    real comparator_offset = 0.0, comparator_noise = 0.0, comparator_delay_ns = 2.0;

    real pin, unity_out, hg_out, unity_top, hg_top;
    logic track, clkc, sel, en_u, en_h, cmp;
    logic [7:0] xu, yu, xh, yh;

    initial begin : load
        string path, name;
        int file, count;
        real value;
        if ($value$plusargs("parameters=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: no parameter file %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "model: unreadable line in %s", path);
                if (name == "source_ohm") source_ohm = value;
                else if (name == "input_ohm") input_ohm = value;
                else if (name == "clamp_siemens") clamp_siemens = value;
                else if (name == "knee") knee = value;
                else if (name == "unity_gain") unity_gain = value;
                else if (name == "unity_offset") unity_offset = value;
                else if (name == "unity_cubic") unity_cubic = value;
                else if (name == "unity_bandwidth_hz") unity_bandwidth_hz = value;
                else if (name == "unity_delay_ns") unity_delay_ns = value;
                else if (name == "unity_noise") unity_noise = value;
                else if (name == "hg_gain") hg_gain = value;
                else if (name == "hg_offset") hg_offset = value;
                else if (name == "hg_cubic") hg_cubic = value;
                else if (name == "hg_clamp") hg_clamp = value;
                else if (name == "hg_bandwidth_hz") hg_bandwidth_hz = value;
                else if (name == "hg_delay_ns") hg_delay_ns = value;
                else if (name == "hg_noise") hg_noise = value;
                else if (name == "vref") vref = value;
                else if (name == "aperture_ns") aperture_ns = value;
                else if (name == "weight0") weight0 = value;
                else if (name == "weight1") weight1 = value;
                else if (name == "weight2") weight2 = value;
                else if (name == "weight3") weight3 = value;
                else if (name == "weight4") weight4 = value;
                else if (name == "weight5") weight5 = value;
                else if (name == "weight6") weight6 = value;
                else if (name == "weight7") weight7 = value;
                else if (name == "sampled") sampled = value;
                else if (name == "total") total = value;
                else if (name == "comparator_offset") comparator_offset = value;
                else if (name == "comparator_noise") comparator_noise = value;
                else if (name == "comparator_delay_ns") comparator_delay_ns = value;
                else $fatal(1, "model: unknown parameter %s in %s", name, path);
            end
            $fclose(file);
        end
    end

    lesgain_pins_model pins (
        .source(source), .source_ohm(source_ohm), .input_ohm(input_ohm),
        .clamp_siemens(clamp_siemens), .knee(knee), .pin(pin)
    );

    lesgain_driver_model drive_u (
        .pin(pin), .track(track), .gain(unity_gain), .offset(unity_offset), .cubic(unity_cubic),
        .clamp(0.0), .bandwidth_hz(unity_bandwidth_hz), .delay_ns(unity_delay_ns), .out(unity_out)
    );

    lesgain_driver_model drive_h (
        .pin(pin), .track(track), .gain(hg_gain), .offset(hg_offset), .cubic(hg_cubic),
        .clamp(hg_clamp), .bandwidth_hz(hg_bandwidth_hz), .delay_ns(hg_delay_ns), .out(hg_out)
    );

    lesgain_array_model #(.SEED(SEED * 3 + 1)) array_u (
        .bottom(unity_out), .track(track), .enable(en_u), .x(xu), .y(yu), .vref(vref),
        .weight7(weight7), .weight6(weight6), .weight5(weight5), .weight4(weight4),
        .weight3(weight3), .weight2(weight2), .weight1(weight1), .weight0(weight0), .sampled(sampled), .total(total), .noise(unity_noise),
        .aperture_ns(aperture_ns), .top(unity_top)
    );

    lesgain_array_model #(.SEED(SEED * 3 + 2)) array_h (
        .bottom(hg_out), .track(track), .enable(en_h), .x(xh), .y(yh), .vref(vref),
        .weight7(weight7), .weight6(weight6), .weight5(weight5), .weight4(weight4),
        .weight3(weight3), .weight2(weight2), .weight1(weight1), .weight0(weight0), .sampled(sampled), .total(total), .noise(hg_noise),
        .aperture_ns(aperture_ns), .top(hg_top)
    );

    lesgain_comparator_model #(.SEED(SEED * 3 + 3)) compare (
        .unity(unity_top), .high(hg_top), .sel(sel), .clkc(clkc), .offset(comparator_offset),
        .noise(comparator_noise), .delay_ns(comparator_delay_ns), .decision(cmp)
    );

    lesgain_logic logic_core (
        .clk(clk), .rst_n(rst_n), .mode(mode), .cmp(cmp), .track(track), .clkc(clkc), .sel(sel),
        .en_u(en_u), .en_h(en_h), .xu(xu), .yu(yu), .xh(xh), .yh(yh), .code(code), .gain(gain),
        .word(word), .valid(valid)
    );

endmodule
