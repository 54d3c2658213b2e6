`timescale 1ns/1fs

module lesgain_reset_tb;

    localparam real PERIOD_NS = 1000.0 / 28.0;
    localparam real LSB_V = 2.0 * 0.83 / 512.0;
    localparam int  CYCLES = 14;
    localparam int  PHASES = 12;
    localparam int  CASES = 3 * PHASES;
    localparam int  OUTPUTS = 13;

    // rising edges counted from the start; the first reset releases before edge 3,
    // so cycle 0 is entered at edge 5
    localparam real FIRST_RELEASE_NS = 2.3 * PERIOD_NS;
    localparam int  FIRST_CYCLE0_EDGE = 5;
    localparam int  SECOND_RESET_SAMPLE = 2;
    localparam int  CHECKED_CYCLES = 4 * CYCLES + 6;

    real source = 0.0;
    logic clk = 1'b0;
    logic [1:0] mode = 2'd0;
    int seed = 7;

    // each case counts every output at every clock edge after its release as one
    // observation, and unknown_outputs is the number of observations that were x or z
    int unknown_outputs = 0;
    int case_observations[CASES], case_unknown[CASES], case_pulses[CASES];

    function automatic real rising_edge_ns(input int count);
        return (count - 0.5) * PERIOD_NS;
    endfunction

    // phases after a rising edge, with both edges met exactly and 2 ps either side
    function automatic real phase_ns(input int index);
        case (index % PHASES)
            0:  return 0.0;
            1:  return 0.002;
            2:  return PERIOD_NS / 4.0;
            3:  return PERIOD_NS * 3.0 / 8.0;
            4:  return PERIOD_NS / 2.0 - 0.002;
            5:  return PERIOD_NS / 2.0;
            6:  return PERIOD_NS / 2.0 + 0.002;
            7:  return PERIOD_NS * 5.0 / 8.0;
            8:  return PERIOD_NS * 3.0 / 4.0;
            9:  return PERIOD_NS * 7.0 / 8.0;
            10: return PERIOD_NS - 0.002;
            default: return PERIOD_NS / 8.0;
        endcase
    endfunction

    // 0 from power-up with every flop unknown, 1 while tracking, 2 while converting
    function automatic int scenario(input int index);
        return index / PHASES;
    endfunction

    function automatic int assert_cycle(input int index);
        case (scenario(index))
            0:       return -1;
            1:       return index % 3;
            default: return 3 + index % 11;
        endcase
    endfunction

    function automatic int assert_edge(input int index);
        if (scenario(index) == 0)
            return 2;
        return FIRST_CYCLE0_EDGE + SECOND_RESET_SAMPLE * CYCLES + assert_cycle(index);
    endfunction

    function automatic real assert_ns(input int index);
        return rising_edge_ns(assert_edge(index)) + phase_ns(index);
    endfunction

    // release phases run through every phase in another order, after 0 to 2 whole cycles
    function automatic real release_ns(input int index);
        int held;
        real phase;
        held = index % 3;
        phase = phase_ns(index * 5 + 7);
        if (held == 0 && phase <= phase_ns(index))
            held = 1;
        return rising_edge_ns(assert_edge(index) + held) + phase;
    endfunction

    function automatic real end_ns(input int index);
        return release_ns(index) + CHECKED_CYCLES * PERIOD_NS;
    endfunction

    initial begin : clock
        longint count;
        count = 1;
        forever begin
            #(count * PERIOD_NS / 2.0 - $realtime);
            clk = ~clk;
            count++;
        end
    end

    // source and MODE move every cycle, away from both clock edges
    always @(posedge clk) begin
        #(PERIOD_NS / 4.0);
        mode = 2'($unsigned($random(seed)) % 4);
        #(PERIOD_NS / 2.0);
        source = ($unsigned($random(seed)) % 601 - 300.0) * 1.03 * LSB_V;
    end

    for (genvar index = 0; index < CASES; index++) begin : reset_case
        logic rst_n;
        logic [8:0] code;
        logic gain, valid;
        logic [10:0] word;

        lesgain_model #(.SEED(index + 1)) dut (
            .source(source), .clk(clk), .rst_n(rst_n), .mode(mode),
            .code(code), .gain(gain), .word(word), .valid(valid)
        );

        initial begin
            if (scenario(index) == 0) begin
                rst_n = 1'b1;
            end else begin
                rst_n = 1'b0;
                #(FIRST_RELEASE_NS) rst_n = 1'b1;
            end
            #(assert_ns(index) - $realtime) rst_n = 1'b0;
            #(release_ns(index) - $realtime) rst_n = 1'b1;
        end

        task automatic observe(input string name, input bit unknown_now);
            case_observations[index]++;
            if (unknown_now) begin
                case_unknown[index]++;
                unknown_outputs++;
                if (case_unknown[index] <= 4)
                    $display("case %0d: %s unknown at %0.3f ns, %0.3f ns after release",
                             index, name, $realtime, $realtime - release_ns(index));
            end
        endtask

        always @(clk)
            if ($realtime > release_ns(index) && $realtime <= end_ns(index)) begin
                observe("code", $isunknown(code));
                observe("gain", $isunknown(gain));
                observe("word", $isunknown(word));
                observe("valid", $isunknown(valid));
                observe("track", $isunknown(dut.track));
                observe("clkc", $isunknown(dut.clkc));
                observe("sel", $isunknown(dut.sel));
                observe("en_u", $isunknown(dut.en_u));
                observe("en_h", $isunknown(dut.en_h));
                observe("xu", $isunknown(dut.xu));
                observe("yu", $isunknown(dut.yu));
                observe("xh", $isunknown(dut.xh));
                observe("yh", $isunknown(dut.yh));
            end

        always @(posedge valid)
            if ($realtime > release_ns(index))
                case_pulses[index]++;
    end

    initial begin : report
        real last_ns;
        int short_cases;
        last_ns = 0.0;
        for (int index = 0; index < CASES; index++)
            if (end_ns(index) > last_ns)
                last_ns = end_ns(index);
        #(last_ns + PERIOD_NS - $realtime);
        short_cases = 0;
        for (int index = 0; index < CASES; index++) begin
            if (scenario(index) == 0)
                $display("case %2d: from power-up, asserted %6.3f ns after a rising edge, held %7.3f ns, %0d valid pulses, %0d unknown",
                         index, phase_ns(index), release_ns(index) - assert_ns(index),
                         case_pulses[index], case_unknown[index]);
            else
                $display("case %2d: in cycle %2d, asserted %6.3f ns after a rising edge, held %7.3f ns, %0d valid pulses, %0d unknown",
                         index, assert_cycle(index), phase_ns(index), release_ns(index) - assert_ns(index),
                         case_pulses[index], case_unknown[index]);
            if (case_observations[index] < (2 * CHECKED_CYCLES - 1) * OUTPUTS)
                short_cases++;
        end
        if (short_cases > 0)
            $fatal(1, "reset bench: %0d cases were not observed through their whole window", short_cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
