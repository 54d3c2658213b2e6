`timescale 1ns/1ps

module driver_step_tb;

    real pin = 0.0, out;
    logic track = 1'b1;

    lesgain_driver_model driver (
        .pin(pin), .track(track), .gain(-2.0), .offset(0.0), .cubic(0.0), .clamp(0.0),
        .bandwidth_hz(1e9 / (2.0 * 3.141592653589793 * 10.0)), .delay_ns(13.0), .out(out)
    );

    // a step at 10 ns, then three sampling edges, each read 1 ps later
    initial begin
        #10 pin = 0.1;
        #5 track = 1'b0;
        #0.001 $display("%.3f %.9f", $realtime, out);
        #20 track = 1'b1;
        #5 track = 1'b0;
        #0.001 $display("%.3f %.9f", $realtime, out);
        #60 track = 1'b1;
        #5 track = 1'b0;
        #0.001 $display("%.3f %.9f", $realtime, out);
        $finish;
    end

endmodule
