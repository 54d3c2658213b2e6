module lesgain_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        cmp,
    output logic        track,
    output logic        clkc,
    output logic        sel,
    output logic        en_u,
    output logic        en_h,
    output logic [7:0]  xu,
    output logic [7:0]  yu,
    output logic [7:0]  xh,
    output logic [7:0]  yh,
    output logic [8:0]  code,
    output logic        gain,
    output logic [10:0] word,
    output logic        valid
);

    localparam logic [3:0] LAST = 4'd13;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [3:0] cycle;
    logic [1:0] mode_meta, mode_sync, mode_held;
    logic       sign, high, cmp_en;
    logic       small_sample, choose_high;
    logic [7:0] x_chosen;
    logic [8:0] code_next;
    logic [2:0] bit_index;

    // array choice at the threshold test
    assign small_sample = cmp != sign;
    assign choose_high  = mode_held == 2'd2 || (mode_held != 2'd1 && small_sample);

    // the x bits of the chosen array hold the decisions d0 to d7
    assign x_chosen  = high ? xh : xu;
    assign code_next = {~x_chosen[7], x_chosen[6:0], cmp};

    // weight switched on entry to cycles 6 to 13
    assign bit_index = 3'd7 - 3'(cycle - 4'd5);

    // cmp_en only changes on the rising edge, while clk is high, so the gate
    // cannot glitch. An asynchronous reset may still cut a decision short.
    assign clkc = ~clk & cmp_en;

    // reset asserts at once and releases two rising edges later, so every
    // flop below leaves reset on the same cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cycle counter
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            cycle <= LAST;
        else if (cycle == LAST)
            cycle <= '0;
        else
            cycle <= cycle + 4'd1;

    // mode synchroniser and capture
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_meta <= '0;
            mode_sync <= '0;
            mode_held <= '0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            if (cycle == 4'd2)
                mode_held <= mode_sync;
        end

    // sequence and switching
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            track  <= 1'b1;
            cmp_en <= 1'b0;
            en_u   <= 1'b0;
            en_h   <= 1'b0;
            sel    <= 1'b0;
            sign   <= 1'b0;
            high   <= 1'b0;
            xu     <= '0;
            yu     <= '0;
            xh     <= '0;
            yh     <= '0;
        end else begin
            case (cycle)
                4'd2: begin
                    track  <= 1'b0;
                    cmp_en <= 1'b1;
                    en_u   <= 1'b1;
                end
                4'd3: begin
                    sign <= cmp;
                    xu[5] <= cmp;
                    xu[3] <= cmp;
                    xu[2] <= cmp;
                    xu[1] <= cmp;
                    yu[5] <= ~cmp;
                    yu[3] <= ~cmp;
                    yu[2] <= ~cmp;
                    yu[1] <= ~cmp;
                end
                4'd4: begin
                    high <= choose_high;
                    sel  <= choose_high;
                    en_h <= choose_high;
                    xu   <= '0;
                    yu   <= '0;
                end
                4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12: begin
                    if (high) begin
                        xh[bit_index] <= cmp;
                        yh[bit_index] <= ~cmp;
                    end else begin
                        xu[bit_index] <= cmp;
                        yu[bit_index] <= ~cmp;
                    end
                end
                LAST: begin
                    track  <= 1'b1;
                    cmp_en <= 1'b0;
                    en_u   <= 1'b0;
                    en_h   <= 1'b0;
                    sel    <= 1'b0;
                    high   <= 1'b0;
                    xu     <= '0;
                    yu     <= '0;
                    xh     <= '0;
                    yh     <= '0;
                end
                default: ;
            endcase
        end

    // results, registered on entry to cycle 0
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code  <= '0;
            gain  <= 1'b0;
            word  <= '0;
            valid <= 1'b0;
        end else if (cycle == LAST && cmp_en) begin
            code  <= code_next;
            gain  <= high;
            word  <= high ? {{2{code_next[8]}}, code_next} : {code_next, 2'b00};
            valid <= 1'b1;
        end else begin
            valid <= 1'b0;
        end

endmodule
