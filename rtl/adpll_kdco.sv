`timescale 1ps/1fs

module adpll_kdco #(
    parameter logic [15:0] KDCO_NORM = 16'd10947,
    // Each window's count is good to one DCO cycle at either end. At 4096 cycles and 190 kHz a
    // code that gives the gain to 1.1% and a 37-code step to 0.75 codes.
    parameter int          WINDOW_LOG2 = 12,
    parameter int          SETTLE = 8,
    parameter logic [6:0]  FINE_LOW = 7'd16,
    parameter logic [6:0]  FINE_HIGH = 7'd48,
    parameter logic [6:0]  FINE_MIDDLE = 7'd32,
    parameter int          BANDS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [6:0]  band,
    input  logic [7:0]  count,
    input  logic [6:0]  coarse,
    output logic        busy,
    output logic [6:0]  coarse_request,
    output logic [6:0]  fine_request,
    output logic        done,
    output logic        fail,
    output logic [15:0] kdco_norm,
    output logic [15:0] step_up,
    output logic [15:0] step_down,
    output logic        steps_valid,
    output logic [15:0] step_largest
);

    // windows: the two fine codes at the band, then the middle code at each band about it
    localparam int WINDOWS = 2 * BANDS + 3;
    localparam int STEPS = 2 * BANDS;
    localparam int INDEX_WIDTH = $clog2(WINDOWS + 1);
    localparam int COUNT_WIDTH = WINDOW_LOG2 + 6;
    localparam int DIVIDEND_WIDTH = WINDOW_LOG2 + 22;
    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1) + 1;
    localparam logic [6:0] SPAN = FINE_HIGH - FINE_LOW;

    // kdco_norm is the window in reference cycles times the span in codes over the DCO cycles
    // the span adds, in codes per UI with 4 fractional bits
    localparam logic [DIVIDEND_WIDTH-1:0] NORM_DIVIDEND = DIVIDEND_WIDTH'(SPAN) << (WINDOW_LOG2 + 4);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DIVIDING} state_t;
    state_t state;

    logic [INDEX_WIDTH-1:0]  window;
    logic [SETTLE_WIDTH-1:0] settle_cycles;
    logic [WINDOW_LOG2:0]    window_cycles;
    logic [7:0]              count_previous;
    logic [COUNT_WIDTH-1:0]  window_sum;
    logic [COUNT_WIDTH-1:0]  counts [WINDOWS];
    logic [WINDOWS-1:0]      counted;
    logic [6:0]              measured_band;

    // band of each window, and whether it lies in the bank
    function automatic logic signed [8:0] window_band(input logic [6:0] centre, input logic [INDEX_WIDTH-1:0] index);
        if (index < 2)
            return $signed({2'b00, centre});
        return $signed({2'b00, centre}) + $signed(9'(index)) - $signed(9'(2 + BANDS));
    endfunction

    logic signed [8:0] next_band;
    logic              next_in_bank;
    assign next_band    = window_band(measured_band, window);
    assign next_in_bank = next_band >= 0 && next_band <= 127;

    // gain and step differences
    logic signed [COUNT_WIDTH:0] fine_difference;
    assign fine_difference = $signed({1'b0, counts[1]}) - $signed({1'b0, counts[0]});

    // one restoring divider serves the gain and every step
    logic [INDEX_WIDTH-1:0]        division;
    logic [DIVIDEND_WIDTH-1:0]     dividend, quotient;
    logic [COUNT_WIDTH:0]          remainder, divisor;
    localparam int BITS_WIDTH = $clog2(DIVIDEND_WIDTH + 2);
    localparam logic [BITS_WIDTH-1:0] DIVISION_END = BITS_WIDTH'(DIVIDEND_WIDTH + 1);
    logic [BITS_WIDTH-1:0]         division_bits;
    logic [COUNT_WIDTH+1:0]        remainder_shifted;
    logic                          remainder_fits;
    assign divisor           = fine_difference[COUNT_WIDTH:0];
    assign remainder_shifted = {remainder, dividend[DIVIDEND_WIDTH-1]};
    assign remainder_fits    = remainder_shifted >= (COUNT_WIDTH+2)'(divisor);

    // division k takes the windows at band k-1-BANDS and k-BANDS
    logic [COUNT_WIDTH-1:0]      step_upper, step_lower;
    logic                        step_measured;
    logic signed [COUNT_WIDTH:0] step_difference;
    logic [DIVIDEND_WIDTH-1:0]   step_dividend;
    always_comb begin
        step_upper    = '0;
        step_lower    = '0;
        step_measured = 1'b0;
        for (int k = 0; k < STEPS; k++)
            if (division == INDEX_WIDTH'(k + 1)) begin
                step_upper    = counts[k + 3];
                step_lower    = counts[k + 2];
                step_measured = counted[k + 3] && counted[k + 2];
            end
    end
    assign step_difference = $signed({1'b0, step_upper}) - $signed({1'b0, step_lower});
    assign step_dividend   = (DIVIDEND_WIDTH'(step_difference) * DIVIDEND_WIDTH'(SPAN)) << 8;

    logic [15:0]      steps [STEPS];
    logic [STEPS-1:0] step_valid;
    logic             result_fits;
    assign result_fits = quotient[DIVIDEND_WIDTH-1:16] == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            window         <= '0;
            settle_cycles  <= '0;
            window_cycles  <= '0;
            count_previous <= '0;
            window_sum     <= '0;
            counted        <= '0;
            measured_band  <= '0;
            coarse_request <= '0;
            fine_request   <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            kdco_norm      <= KDCO_NORM;
            division       <= '0;
            dividend       <= '0;
            quotient       <= '0;
            remainder      <= '0;
            division_bits  <= '0;
            step_valid     <= '0;
            for (int k = 0; k < WINDOWS; k++)
                counts[k] <= '0;
            for (int k = 0; k < STEPS; k++)
                steps[k] <= '0;
        end else begin
            count_previous <= count;

            if (cancel) begin
                state <= IDLE;
                busy  <= 1'b0;
                done  <= 1'b0;
                if (busy)
                    step_valid <= '0;
            end else if (start) begin
                state          <= SETTLING;
                window         <= '0;
                settle_cycles  <= '0;
                counted        <= '0;
                step_valid     <= '0;
                measured_band  <= band;
                coarse_request <= band;
                fine_request   <= FINE_LOW;
                busy           <= 1'b1;
                done           <= 1'b0;
                fail           <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // codes change here and the DCO and COUNT's pipeline settle
                    SETTLING: begin
                        if (window == INDEX_WIDTH'(WINDOWS)) begin
                            state         <= DIVIDING;
                            division      <= '0;
                            division_bits <= '0;
                        end else if (!next_in_bank) begin
                            window <= window + 1'b1;
                        end else begin
                            coarse_request <= next_band[6:0];
                            fine_request   <= window == 0 ? FINE_LOW : window == 1 ? FINE_HIGH : FINE_MIDDLE;
                            settle_cycles  <= settle_cycles + 1'b1;
                            if (settle_cycles == SETTLE_WIDTH'(SETTLE)) begin
                                state         <= COUNTING;
                                settle_cycles <= '0;
                                window_cycles <= '0;
                                window_sum    <= '0;
                            end
                        end
                    end

                    // COUNT wraps at 256, so its advance is summed a cycle at a time
                    COUNTING: begin
                        window_sum    <= window_sum + COUNT_WIDTH'(8'(count - count_previous));
                        window_cycles <= window_cycles + 1'b1;
                        if (window_cycles == (WINDOW_LOG2+1)'(1 << WINDOW_LOG2)) begin
                            counts[window]  <= window_sum;
                            counted[window] <= 1'b1;
                            window          <= window + 1'b1;
                            state           <= SETTLING;
                        end
                    end

                    // division 0 gives kdco_norm, division k the step from band k-1-BANDS to k-BANDS
                    DIVIDING: begin
                        if (division_bits == DIVISION_END) begin
                            division_bits <= '0;
                            division      <= division + 1'b1;
                            if (division == 0) begin
                                if (result_fits && quotient != 0)
                                    kdco_norm <= quotient[15:0];
                                else
                                    fail <= 1'b1;
                            end else begin
                                for (int k = 0; k < STEPS; k++)
                                    if (division == INDEX_WIDTH'(k + 1)) begin
                                        steps[k]      <= quotient[15:0];
                                        step_valid[k] <= result_fits;
                                    end
                                if (!result_fits)
                                    fail <= 1'b1;
                            end
                        end else if (division_bits != 0) begin
                            dividend      <= dividend << 1;
                            quotient      <= {quotient[DIVIDEND_WIDTH-2:0], remainder_fits};
                            remainder     <= remainder_fits ? (COUNT_WIDTH+1)'(remainder_shifted - (COUNT_WIDTH+2)'(divisor))
                                                            : remainder_shifted[COUNT_WIDTH:0];
                            division_bits <= division_bits + 1'b1;
                        end else if (fine_difference <= 0 || !counted[0] || !counted[1]) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end else if (division == INDEX_WIDTH'(STEPS + 1)) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end else if (division != 0 && (!step_measured || step_difference <= 0)) begin
                            // A step outside the bank or one that does not rise is left invalid, so
                            // tracking never takes it. Either step next to the band must rise.
                            if (division == INDEX_WIDTH'(BANDS) || division == INDEX_WIDTH'(BANDS + 1))
                                fail <= 1'b1;
                            division <= division + 1'b1;
                        end else begin
                            dividend      <= (division == 0 ? NORM_DIVIDEND : step_dividend) + DIVIDEND_WIDTH'(divisor >> 1);
                            quotient      <= '0;
                            remainder     <= '0;
                            division_bits <= division_bits + 1'b1;
                        end
                    end
                endcase
            end
        end
    end

    // steps next to the coarse code in use
    logic signed [8:0] up_index, down_index;
    logic              up_valid, down_valid;
    assign up_index   = $signed({2'b00, coarse}) - $signed({2'b00, measured_band}) + $signed(9'(BANDS));
    assign down_index = up_index - 9'sd1;

    always_comb begin
        step_up      = '0;
        step_down    = '0;
        up_valid     = 1'b0;
        down_valid   = 1'b0;
        step_largest = '0;
        for (int k = 0; k < STEPS; k++) begin
            if (up_index == 9'(k)) begin
                step_up  = steps[k];
                up_valid = step_valid[k];
            end
            if (down_index == 9'(k)) begin
                step_down  = steps[k];
                down_valid = step_valid[k];
            end
            if (step_valid[k] && steps[k] > step_largest)
                step_largest = steps[k];
        end
        steps_valid = up_valid && down_valid && !busy;
    end

endmodule
