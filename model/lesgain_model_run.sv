`timescale 1ns/1fs

// Drives the model from a stimulus file and writes one line a conversion. The file holds the
// source's differential voltage on a uniform grid ("step NS" on its first line, then one value
// a line); the model holds each value for one step. Plusargs: stimulus, out, parameters (read by
// the model), mode, conversions, skip (conversions dropped before the record).
module lesgain_model_run;

    localparam real PERIOD_NS = 1000.0 / 28.0;

    real source = 0.0;
    logic clk = 1'b0, rst_n;
    logic [1:0] mode = 2'd0;
    logic [8:0] code;
    logic gain, valid;
    logic [10:0] word;
    real sampled_pin;

    lesgain_model dut (
        .source(source), .clk(clk), .rst_n(rst_n), .mode(mode),
        .code(code), .gain(gain), .word(word), .valid(valid)
    );

    // clock edges from the cycle count, so a long record keeps its sample rate exactly
    initial begin : clock
        longint edge_count;
        edge_count = 1;
        forever begin
            #(edge_count * PERIOD_NS / 2.0 - $realtime);
            clk = ~clk;
            edge_count++;
        end
    end

    initial begin
        rst_n = 1'b0;
        #(PERIOD_NS * 0.3) rst_n = 1'b1;
    end

    always @(negedge dut.track) sampled_pin = dut.pin;

    initial begin : stimulus
        string path;
        int file, count;
        real step, value;
        longint index;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "run: no +stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "run: no stimulus file %s", path);
        if ($fscanf(file, "step %f\n", step) != 1 || step <= 0.0) $fatal(1, "run: no step line in %s", path);
        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", value);
            if (count != 1) $fatal(1, "run: unreadable value after line %0d of %s", index + 1, path);
            #(index * step - $realtime);
            source = value;
            index++;
        end
        $fclose(file);
        $fatal(1, "run: the stimulus ended before the record");
    end

    initial begin : record
        string path;
        int file, conversions, skip, selected;
        real instant;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "run: no +out");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "run: no +conversions");
        if (!$value$plusargs("skip=%d", skip)) skip = 2;
        if ($value$plusargs("mode=%d", selected)) mode = selected[1:0];
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "run: can't write %s", path);
        $fdisplay(file, "instant_ns pin_v code gain word");
        repeat (skip) @(posedge valid);
        repeat (conversions) begin
            @(negedge dut.track);
            instant = $realtime;
            @(posedge valid);
            #1;
            $fdisplay(file, "%.6f %.9e %0d %0d %0d", instant, sampled_pin, $signed(code), gain, $signed(word));
        end
        $fclose(file);
        $finish;
    end

endmodule
