`timescale 1ns/1fs

module lesgain_logic_tb;

    localparam real PERIOD_NS = 1000.0 / 28.0;
    localparam real LSB_V = 2.0 * 0.83 / 512.0;
    localparam real PIN_PER_SOURCE = 977.0 / 1027.0;
    localparam real HIGH_GAIN = 3.92;
    localparam real THRESHOLD = 46.0;
    localparam real FULL_SCALE = 0.80 / LSB_V;
    localparam real GUARD = 1e-6;
    localparam int  CYCLES = 14;

    // rising edges counted from the release of RST_N; the reset synchroniser
    // holds the cycle counter until edge 3, which enters cycle 0
    localparam int FIRST_CYCLE0_EDGE = 3;
    localparam int FIRST_SAMPLE_EDGE = FIRST_CYCLE0_EDGE + 3;
    localparam int RESULT_DELAY = CYCLES - 3;

    localparam int RANDOM_SAMPLES = 300;
    localparam int EVERY_CYCLE_SAMPLES = 200;
    localparam int EVERY_CYCLE = -1;

    real source = 0.0;
    logic clk = 1'b0, rst_n;
    logic [1:0] mode = 2'd0;
    logic [8:0] code;
    logic gain, valid;
    logic [10:0] word;

    lesgain_model dut (
        .source(source), .clk(clk), .rst_n(rst_n), .mode(mode),
        .code(code), .gain(gain), .word(word), .valid(valid)
    );

    int seed = 20261221;
    int checks = 0, failures = 0;

    // sample plan: pin voltage in LSB, and the MODE to hold or EVERY_CYCLE
    real plan_x[$];
    int  plan_mode[$];

    // what each sampling instant saw
    real sampled_x[$];
    int  captured_mode[$];
    int  edge_index = 0;
    int  mode_at_edge[$];
    int  valid_pulses = 0;
    int  path_count[2] = '{0, 0};
    int  mode_count[4] = '{0, 0, 0, 0};
    bit  done = 1'b0;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real distance_to_integer(input real value);
        return magnitude(value - $floor(value + 0.5));
    endfunction

    // any comparison of the conversion that would be decided by a tie
    function automatic bit near_tie(input real x);
        if (magnitude(x) < GUARD || magnitude(magnitude(x) - THRESHOLD) < GUARD)
            return 1'b1;
        if (magnitude(x) < 256.0 && distance_to_integer(x) < GUARD)
            return 1'b1;
        if (magnitude(HIGH_GAIN * x) < 256.0 && distance_to_integer(HIGH_GAIN * x) < GUARD)
            return 1'b1;
        return 1'b0;
    endfunction

    function automatic real random_x();
        real centres[9];
        real x;
        centres = '{0.0, THRESHOLD, -THRESHOLD, 256.0 / HIGH_GAIN, -256.0 / HIGH_GAIN,
                    FULL_SCALE, -FULL_SCALE, 256.0, -256.0};
        do begin
            if ($unsigned($random(seed)) % 2 == 0)
                x = uniform(-300.0, 300.0);
            else
                x = centres[$unsigned($random(seed)) % 9] + uniform(-2.5, 2.5);
        end while (near_tie(x));
        return x;
    endfunction

    function automatic int clip(input int value);
        if (value > 255) return 255;
        if (value < -256) return -256;
        return value;
    endfunction

    // ideal conversion; a tie resolves low because the comparator asks value > 0,
    // so the code is the largest integer below the scaled input (floor off a tie)
    task automatic expect_result(input real x, input int captured,
                                 output int expected_code, output bit expected_gain,
                                 output int expected_word);
        bit positive, inside_threshold;
        positive = x > 0.0;
        inside_threshold = positive ? x - THRESHOLD < 0.0 : x + THRESHOLD > 0.0;
        expected_gain = captured == 2 || (captured != 1 && inside_threshold);
        if (expected_gain) begin
            expected_code = clip(int'($ceil(HIGH_GAIN * x)) - 1);
            expected_word = expected_code;
        end else begin
            expected_code = clip(int'($ceil(x)) - 1);
            expected_word = expected_code * 4;
        end
    endtask

    function automatic real edge_time(input longint count);
        return count * PERIOD_NS / 2.0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // plan
    initial begin : build_plan
        real directed[27];
        directed = '{0.0, 0.01, -0.01, 0.4, -0.4, 44.5, -44.5, 45.5, -45.5, 45.9, -45.9,
                     46.1, -46.1, 47.5, -47.5, 65.2, -65.2, 65.4, -65.4, FULL_SCALE, -FULL_SCALE,
                     255.6, -255.6, 256.4, -256.4, 300.0, -300.0};
        for (int held = 0; held < 4; held++)
            foreach (directed[i]) begin
                if (directed[i] != 0.0 && near_tie(directed[i]))
                    $fatal(1, "logic bench: directed input %f LSB lies on a tie", directed[i]);
                plan_x.push_back(directed[i]);
                plan_mode.push_back(held);
            end
        repeat (RANDOM_SAMPLES) begin
            plan_x.push_back(random_x());
            plan_mode.push_back($unsigned($random(seed)) % 4);
        end
        repeat (EVERY_CYCLE_SAMPLES) begin
            plan_x.push_back(random_x());
            plan_mode.push_back(EVERY_CYCLE);
        end
    end

    // clock from the edge count, so the period does not drift
    initial begin : clock
        longint count;
        count = 1;
        forever begin
            #(edge_time(count) - $realtime);
            clk = ~clk;
            count++;
        end
    end

    initial begin : reset
        rst_n = 1'b0;
        #0;
        source = plan_x[0] * LSB_V / PIN_PER_SOURCE;
        mode = plan_mode[0] == EVERY_CYCLE ? 2'd0 : 2'(plan_mode[0]);
        #(PERIOD_NS * 2.3) rst_n = 1'b1;
    end

    // MODE only matters at rising edges, which never see it change
    always @(posedge clk)
        if (rst_n) begin
            edge_index++;
            mode_at_edge.push_back(mode);
        end

    function automatic int sample_at_edge(input int index);
        if (index < FIRST_SAMPLE_EDGE || (index - FIRST_SAMPLE_EDGE) % CYCLES != 0)
            return -1;
        return (index - FIRST_SAMPLE_EDGE) / CYCLES;
    endfunction

    function automatic int cycle_at_edge(input int index);
        if (index < FIRST_CYCLE0_EDGE)
            return -1;
        return (index - FIRST_CYCLE0_EDGE) % CYCLES;
    endfunction

    // sampling instant, then the next sample's level
    always @(posedge clk) begin : sampling
        int sample;
        #1;
        sample = sample_at_edge(edge_index);
        if (sample >= 0 && sample < plan_x.size()) begin
            checks++;
            if (dut.track !== 1'b0)
                fail($sformatf("sample %0d: track still %b after its sampling edge", sample, dut.track));
            sampled_x.push_back(dut.pin / LSB_V);
            captured_mode.push_back(mode_at_edge[edge_index - 3]);
            if (sample + 1 < plan_x.size())
                source = plan_x[sample + 1] * LSB_V / PIN_PER_SOURCE;
        end
    end

    // MODE for the next capture, changed away from both clock edges; the captured value
    // is the one at the rising edge two before the sampling edge
    always @(posedge clk) begin : mode_drive
        int next_sample, policy;
        real offset;
        next_sample = (edge_index + CYCLES - FIRST_SAMPLE_EDGE + 2) / CYCLES;
        if (next_sample < plan_mode.size()) begin
            policy = plan_mode[next_sample];
            if ($unsigned($random(seed)) % 2 == 0)
                offset = uniform(2.0, PERIOD_NS / 2.0 - 2.0);
            else
                offset = uniform(PERIOD_NS / 2.0 + 2.0, PERIOD_NS - 2.0);
            #(offset);
            mode = policy == EVERY_CYCLE ? 2'($unsigned($random(seed)) % 4) : policy[1:0];
        end
    end

    // levels of TRACK and VALID in every cycle, and the result in cycle 0
    always @(negedge clk) begin : outputs
        int cycle, sample, expected_code, expected_word;
        bit expected_gain, expected_valid;
        #1;
        cycle = cycle_at_edge(edge_index);
        if (cycle >= 0 && !done) begin
            sample = (edge_index - FIRST_SAMPLE_EDGE - RESULT_DELAY) / CYCLES;
            expected_valid = cycle == 0 && edge_index >= FIRST_SAMPLE_EDGE + RESULT_DELAY;

            checks++;
            if (dut.track !== (cycle <= 2))
                fail($sformatf("cycle %0d: track %b", cycle, dut.track));

            checks++;
            if (valid !== expected_valid)
                fail($sformatf("cycle %0d: valid %b, expected %b", cycle, valid, expected_valid));

            if (expected_valid) begin
                expect_result(sampled_x[sample], captured_mode[sample],
                              expected_code, expected_gain, expected_word);
                path_count[expected_gain]++;
                mode_count[captured_mode[sample]]++;
                checks += 3;
                if ($isunknown(code) || $signed(code) != expected_code)
                    fail($sformatf("sample %0d, x %0.6f LSB, mode %0d: code %0d, expected %0d",
                                   sample, sampled_x[sample], captured_mode[sample],
                                   $signed(code), expected_code));
                if (gain !== expected_gain)
                    fail($sformatf("sample %0d, x %0.6f LSB, mode %0d: gain %b, expected %b",
                                   sample, sampled_x[sample], captured_mode[sample],
                                   gain, expected_gain));
                if ($isunknown(word) || $signed(word) != expected_word)
                    fail($sformatf("sample %0d, x %0.6f LSB, mode %0d: word %0d, expected %0d",
                                   sample, sampled_x[sample], captured_mode[sample],
                                   $signed(word), expected_word));
                if (sample == plan_x.size() - 1)
                    done = 1'b1;
            end
        end
    end

    // a pulse between the checks above would still be counted here
    always @(posedge valid) valid_pulses++;

    initial begin : finish
        wait (done);
        #(PERIOD_NS * 2.0);
        checks++;
        if (valid_pulses != plan_x.size())
            fail($sformatf("%0d valid pulses for %0d samples", valid_pulses, plan_x.size()));
        $display("%0d samples, %0d on the high-gain path and %0d on the unity path",
                 plan_x.size(), path_count[1], path_count[0]);
        $display("captured MODE 0, 1, 2 and 3 in %0d, %0d, %0d and %0d samples",
                 mode_count[0], mode_count[1], mode_count[2], mode_count[3]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin : watchdog
        #(PERIOD_NS * CYCLES * 1000.0);
        $fatal(1, "logic bench: no end after %0d sample periods", 1000);
    end

endmodule
