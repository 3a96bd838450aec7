`timescale 1ps/1fs

module adpll_lock (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic signed [16:0] phi,
    input  logic               phi_valid,
    input  logic [7:0]         count,
    input  logic               count_valid,
    input  logic [23:0]        fcw,
    input  logic               clear,
    output logic               locked,
    output logic               loss_of_lock,
    output logic               lost,
    output logic               count_ok
);

    // thresholds in UI with 12 fractional bits: 0.05 UI is 204.8, 0.25 UI is 1024
    localparam logic signed [16:0] GOOD_LIMIT = 17'sd204;
    localparam logic signed [16:0] BAD_LIMIT  = 17'sd1024;
    localparam int GOOD_CYCLES = 64;
    localparam int WINDOW = 256;
    localparam logic signed [15:0] COUNT_TOLERANCE = 16'sd2;

    logic good, bad;
    assign good = phi >= -GOOD_LIMIT && phi <= GOOD_LIMIT;
    assign bad  = phi > BAD_LIMIT || phi < -BAD_LIMIT;

    // phase: a run of good samples, and the last eight samples
    logic [6:0] run;
    logic [6:0] history;
    logic [7:0] history_next;
    logic       run_complete, phase_loss;
    assign history_next = {history, bad};
    assign run_complete = phi_valid && good && run == 7'(GOOD_CYCLES - 1);
    assign phase_loss   = phi_valid && $countones(history_next) >= 4;

    // frequency: COUNT's advance against the accumulator's whole advance over each window
    logic [7:0]         count_previous;
    logic               primed;
    logic [$clog2(WINDOW)-1:0] cycles;
    logic [15:0]        count_advance, accumulator_advance;
    logic [18:0]        fraction;
    logic [24:0]        fraction_sum;
    logic [7:0]         count_step;
    logic [15:0]        count_total, accumulator_total;
    logic signed [15:0] difference;
    logic               window_end, count_mismatch;
    assign fraction_sum      = 25'(fraction) + 25'(fcw);
    assign count_step        = count - count_previous;
    assign count_total       = count_advance + 16'(count_step);
    assign accumulator_total = accumulator_advance + 16'(fraction_sum[24:19]);
    assign difference        = $signed(count_total - accumulator_total);
    assign window_end        = primed && count_valid && cycles == $clog2(WINDOW)'(WINDOW - 1);
    assign count_mismatch    = window_end && (difference > COUNT_TOLERANCE || difference < -COUNT_TOLERANCE);

    logic lose;
    assign lose = locked && (phase_loss || count_mismatch);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run                 <= '0;
            history             <= '0;
            locked              <= 1'b0;
            lost                <= 1'b0;
            loss_of_lock        <= 1'b0;
            count_ok            <= 1'b1;
            count_previous      <= '0;
            primed              <= 1'b0;
            cycles              <= '0;
            count_advance       <= '0;
            accumulator_advance <= '0;
            fraction            <= '0;
        end else begin
            lost <= enable && lose;
            if (enable && lose)
                loss_of_lock <= 1'b1;
            else if (clear)
                loss_of_lock <= 1'b0;

            if (!enable) begin
                run      <= '0;
                history  <= '0;
                locked   <= 1'b0;
                count_ok <= 1'b1;
            end else begin
                if (phi_valid)
                    history <= history_next[6:0];

                // the run stops at its end, so lock follows as soon as the count check allows
                if (lose)
                    run <= '0;
                else if (phi_valid)
                    run <= !good ? '0 : run_complete ? run : run + 1'b1;

                if (lose)
                    locked <= 1'b0;
                else if (run_complete && count_ok && !count_mismatch)
                    locked <= 1'b1;

                if (window_end)
                    count_ok <= !count_mismatch;
            end

            // the window restarts whenever COUNT has no fresh sample
            count_previous <= count;
            if (!enable || !count_valid) begin
                primed              <= 1'b0;
                cycles              <= '0;
                count_advance       <= '0;
                accumulator_advance <= '0;
            end else begin
                primed   <= 1'b1;
                fraction <= fraction_sum[18:0];
                if (!primed || window_end) begin
                    cycles              <= '0;
                    count_advance       <= '0;
                    accumulator_advance <= '0;
                end else begin
                    cycles              <= cycles + 1'b1;
                    count_advance       <= count_total;
                    accumulator_advance <= accumulator_total;
                end
            end
        end
    end

endmodule
