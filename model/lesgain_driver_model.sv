`timescale 1ns/1ps

// A static polynomial with an optional output clamp, then two real poles. The first pole sets
// the bandwidth, the second adds what the group delay at 1 MHz asks beyond it. The input is taken
// as piecewise linear between its changes, so each pole advances exactly on a stimulus grid.
module lesgain_driver_model (
    input  real  pin,
    input  logic track,
    input  real  gain,
    input  real  offset,
    input  real  cubic,
    input  real  clamp,
    input  real  bandwidth_hz,
    input  real  delay_ns,
    output real  out
);

    real static_now, static_last;
    real pole1, pole2, stage1, time_last;
    bit  started;

    function automatic real transfer(input real v);
        real value;
        value = offset + gain * v + cubic * v * v * v;
        if (clamp > 0.0) begin
            if (value > clamp) value = clamp;
            if (value < -clamp) value = -clamp;
        end
        return value;
    endfunction

    // one real pole driven by a ramp from start to stop over span
    function automatic real advance(input real state, input real start, input real stop,
                                    input real span, input real tau);
        real decay, slope;
        if (tau <= 0.0 || span <= 0.0)
            return stop;
        decay = $exp(-span / tau);
        slope = (stop - start) / span;
        return stop - slope * tau + (state - start + slope * tau) * decay;
    endfunction

    task automatic step(input real now, input real target);
        real span, middle;
        span = now - time_last;
        middle = stage1;
        stage1 = advance(stage1, static_last, target, span, pole1);
        out = advance(out, middle, stage1, span, pole2);
        time_last = now;
        static_last = target;
    endtask

    always @(pin or bandwidth_hz or delay_ns) begin
        pole1 = bandwidth_hz > 0.0 ? 1e9 / (2.0 * 3.141592653589793 * bandwidth_hz) : 0.0;
        pole2 = delay_ns > pole1 ? delay_ns - pole1 : 0.0;
        static_now = transfer(pin);
        if (!started || $realtime == 0.0) begin
            started = 1;
            stage1 = static_now;
            out = static_now;
            time_last = $realtime;
            static_last = static_now;
        end else if ($realtime > time_last) begin
            step($realtime, static_now);
        end
    end

    // the poles catch up at the sampling instant, with the input held since its last change
    always @(negedge track)
        if (started && $realtime > time_last)
            step($realtime, static_last);

endmodule
