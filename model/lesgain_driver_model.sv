`timescale 1ns/1ps

// A static polynomial with an optional output clamp, then two real poles. The first pole sets
// the bandwidth, the second adds what the group delay at 1 MHz asks beyond it. The input is held
// between its changes, and both poles advance exactly over each held stretch.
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

    // one real pole after span of a held input
    function automatic real settle(input real state, input real held, input real span, input real tau);
        return tau > 0.0 ? held + (state - held) * $exp(-span / tau) : held;
    endfunction

    // both poles after span of the held input, exactly
    task automatic step(input real now);
        real span, first, second, third, tau1, tau2;
        span = now - time_last;
        tau1 = pole1;
        tau2 = pole2;
        if (tau2 > 0.999 * tau1 && tau2 < 1.001 * tau1)
            tau2 = 1.001 * tau1;
        if (tau2 <= 0.0) begin
            stage1 = settle(stage1, static_last, span, tau1);
            out = stage1;
        end else if (tau1 <= 0.0) begin
            stage1 = static_last;
            out = settle(out, static_last, span, tau2);
        end else begin
            first = stage1 - static_last;
            second = first * tau1 / (tau1 - tau2);
            third = out - static_last - second;
            out = static_last + second * $exp(-span / tau1) + third * $exp(-span / tau2);
            stage1 = static_last + first * $exp(-span / tau1);
        end
        time_last = now;
    endtask

    always @(bandwidth_hz or delay_ns) begin
        pole1 = bandwidth_hz > 0.0 ? 1e9 / (2.0 * 3.141592653589793 * bandwidth_hz) : 0.0;
        pole2 = delay_ns > pole1 ? delay_ns - pole1 : 0.0;
    end

    always @(pin or gain or offset or cubic or clamp) begin
        static_now = transfer(pin);
        if (!started || $realtime == 0.0) begin
            started = 1;
            stage1 = static_now;
            out = static_now;
            time_last = $realtime;
            static_last = static_now;
        end else begin
            if ($realtime > time_last)
                step($realtime);
            static_last = static_now;
        end
    end

    // the poles catch up at the sampling instant
    always @(negedge track)
        if (started && $realtime > time_last)
            step($realtime);

endmodule
