`timescale 1ps/1fs

module adpll_band #(
    parameter int WINDOW_LOG2 = 8,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] fcw,
    input  logic [7:0]  count,
    input  logic        count_valid,
    output logic [6:0]  coarse,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    localparam int SUM_WIDTH = WINDOW_LOG2 + 9;
    localparam int ERROR_WIDTH = SUM_WIDTH + 20 - WINDOW_LOG2;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} phase_t;
    phase_t phase;

    // count advance over the window against FCW, in counts with 19 - WINDOW_LOG2 fractional bits
    logic [7:0]                    count_last;
    logic [SUM_WIDTH-1:0]          advance;
    logic [WINDOW_LOG2-1:0]        cycle;
    logic [5:0]                    settle;
    logic signed [ERROR_WIDTH-1:0] error;
    assign error = $signed({1'b0, advance, (19 - WINDOW_LOG2)'(0)}) - $signed(ERROR_WIDTH'(fcw));

    // successive approximation finds the highest band at or below the target, then the band on its
    // other side is measured and the nearer centre is kept
    logic [6:0]                    result;
    logic                          found, last;
    logic [2:0]                    bit_index;
    logic [6:0]                    low;
    logic signed [ERROR_WIDTH-1:0] error_low, error_high;

    function automatic logic [ERROR_WIDTH-1:0] magnitude(input logic signed [ERROR_WIDTH-1:0] value);
        return value < 0 ? -value : value;
    endfunction

    // outside the bank when the target lies more than one band step beyond an end band's centre
    logic signed [ERROR_WIDTH-1:0] step, error_final_low, error_final_high;
    logic                          pick_high, beyond;
    assign error_final_low  = (coarse == low) ? error : error_low;
    assign error_final_high = (coarse == low) ? error_high : error;
    assign step      = error_final_high - error_final_low;
    assign pick_high = magnitude(error_final_high) < magnitude(error_final_low);
    assign beyond    = (low == 7'd0 && !pick_high && error_final_low > 0 && error_final_low > step)
                    || (low == 7'd126 && pick_high && error_final_high < 0 && -error_final_high > step);

    task automatic measure(input logic [6:0] code);
        coarse <= code;
        settle <= 6'(SETTLE_CYCLES);
        phase  <= SETTLE;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            coarse     <= 7'd64;
            result     <= '0;
            found      <= 1'b0;
            last       <= 1'b0;
            bit_index  <= '0;
            low        <= '0;
            error_low  <= '0;
            error_high <= '0;
            count_last <= '0;
            advance    <= '0;
            cycle      <= '0;
            settle     <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            if (count_valid)
                count_last <= count;

            case (phase)
                IDLE: begin
                    if (start) begin
                        result    <= '0;
                        found     <= 1'b0;
                        last      <= 1'b0;
                        bit_index <= 3'd6;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        fail      <= 1'b0;
                        measure(7'd64);
                    end
                end

                // the code reaches the bank a cycle after it leaves here and COUNT one more later
                SETTLE: begin
                    if (count_valid) begin
                        advance <= '0;
                        cycle   <= '0;
                        if (settle == 0)
                            phase <= MEASURE;
                        else
                            settle <= settle - 1'b1;
                    end
                end

                MEASURE: begin
                    if (count_valid) begin
                        advance <= advance + SUM_WIDTH'(8'(count - count_last));
                        cycle   <= cycle + 1'b1;
                        if (&cycle)
                            phase <= DECIDE;
                    end
                end

                DECIDE: begin
                    if (last) begin
                        coarse <= pick_high ? low + 1'b1 : low;
                        fail   <= beyond;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        phase  <= IDLE;
                    end else if (bit_index != 3'd0) begin
                        if (error <= 0) begin
                            result <= coarse;
                            found  <= 1'b1;
                        end
                        bit_index <= bit_index - 1'b1;
                        measure(((error <= 0) ? coarse : result) | (7'd1 << (bit_index - 1'b1)));
                    end else begin
                        last <= 1'b1;
                        if (error <= 0 && coarse == 7'd127) begin
                            low        <= 7'd126;
                            error_high <= error;
                            measure(7'd126);
                        end else if (error <= 0) begin
                            low       <= coarse;
                            error_low <= error;
                            measure(coarse + 1'b1);
                        end else if (found) begin
                            low        <= result;
                            error_high <= error;
                            measure(result);
                        end else begin
                            // every trial lay above the target, the last of them band 1
                            low        <= 7'd0;
                            error_high <= error;
                            measure(7'd0);
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
