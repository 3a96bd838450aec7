`timescale 1ps/1fs

module adpll_kres #(
    parameter logic [11:0] KRES = 12'd940,
    parameter logic [15:0] TFINE = 16'd10675,
    parameter int CAL_LOG2 = 14,
    parameter int CAL_TAP_FIRST = 2,
    parameter int TIME_WIDTH = 17,
    parameter int TAP_WIDTH = 4
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          sample_valid_in,
    input  logic signed [TIME_WIDTH-1:0]  t_rise_in,
    input  logic signed [TIME_WIDTH-1:0]  t_fall_in,
    input  logic [3:0]                    residue_rise_in,
    input  logic [TAP_WIDTH-1:0]          tap_rise_in,
    input  logic [3:0]                    sud,
    input  logic                          calibrate,
    input  logic                          tracking,
    output logic [11:0]                   kres,
    output logic [15:0]                   tfine,
    output logic [20:0]                   fine_weight,
    output logic [23:0]                   coarse_weight,
    output logic                          busy,
    output logic                          done,
    output logic                          range_error,
    output logic                          uneven,
    output logic                          drift
);

    localparam int HIT_WIDTH = CAL_LOG2 + 1;
    localparam int SUM_WIDTH = TIME_WIDTH + 8;
    localparam int MIN_SET = 8;
    localparam logic [20:0] FINE_WEIGHT = 21'(32'hffff_ffff / TFINE);
    localparam logic [23:0] COARSE_WEIGHT = 24'((64'(KRES) * 64'(FINE_WEIGHT)) >> 8);

    // the statistics run a cycle behind the loop, off its timing path
    logic                         sample_valid;
    logic signed [TIME_WIDTH-1:0] t_rise, t_fall;
    logic [3:0]                   residue_rise;
    logic [TAP_WIDTH-1:0]         tap_rise;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_valid <= 1'b0;
            t_rise       <= '0;
            t_fall       <= '0;
            residue_rise <= '0;
            tap_rise     <= '0;
        end else begin
            sample_valid <= sample_valid_in;
            t_rise       <= t_rise_in;
            t_fall       <= t_fall_in;
            residue_rise <= residue_rise_in;
            tap_rise     <= tap_rise_in;
        end
    end

    // code density of the array #1 residue
    logic [HIT_WIDTH-1:0] hits [0:8];
    logic [CAL_LOG2-1:0]  samples;
    logic [CAL_LOG2+2:0]  attempts;
    logic                 counting;
    logic                 calibrate_seen;
    logic [3:0]           sud_at_end;

    // Landings are uniform over a DCO period, so only whole coarse delays inside one period count.
    // The window starts at the second delay after tap 0 and ends a tap short of T_fine / K_res, so
    // that preset errors of less than a tap cannot bring in a partly covered delay. It is held
    // through the count, because a tap that joined it halfway would fail the even-hit check.
    localparam int TAPS = 1 << TAP_WIDTH;
    logic [TAPS-1:0] in_period;
    logic            in_window;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            in_period <= '0;
        else if (!counting)
            for (int tap = 0; tap < TAPS; tap++)
                in_period[tap] <= (tap >= CAL_TAP_FIRST)
                               && (TAP_WIDTH+13)'(tap + 1) * (TAP_WIDTH+13)'(kres) <= (TAP_WIDTH+13)'(tfine);
    end
    assign in_window = in_period[tap_rise];

    // the full codes lie strictly between the lowest and the highest code hit, wherever the
    // Vernier's constant offset puts them
    logic [3:0]           code_low, code_high, full_codes;
    logic [HIT_WIDTH-1:0] interior;
    logic                 code_missing;
    always_comb begin
        code_low  = 4'd8;
        code_high = 4'd0;
        for (int code = 8; code >= 0; code--)
            if (hits[code] != '0)
                code_low = 4'(code);
        for (int code = 0; code <= 8; code++)
            if (hits[code] != '0)
                code_high = 4'(code);
        interior     = '0;
        code_missing = 1'b0;
        for (int code = 1; code < 8; code++)
            if (code > code_low && code < code_high) begin
                interior     = interior + hits[code];
                code_missing = code_missing || (hits[code] == '0);
            end
    end
    assign full_codes = (code_high > code_low + 4'd1) ? code_high - code_low - 4'd1 : 4'd0;

    logic                     density_start;
    logic [CAL_LOG2+10:0]     density_numerator;
    logic [CAL_LOG2+10:0]     density_quotient;
    logic                     density_done;

    assign density_numerator = (CAL_LOG2+11)'(full_codes) << (CAL_LOG2 + 8);

    adpll_div #(.NUM_WIDTH(CAL_LOG2 + 11), .DEN_WIDTH(HIT_WIDTH)) density_divider (
        .clk(clk), .rst_n(rst_n), .start(density_start),
        .numerator(density_numerator), .denominator(interior),
        .quotient(density_quotient), .busy(), .done(density_done)
    );

    // the code density gives the whole of K_res. The SUD reading carries the Vernier's offset, so it
    // is taken from the lowest code hit; it comes from a replica tap, so it only has to agree within
    // one and a half steps.
    logic signed [CAL_LOG2+12:0] above_sud;
    logic                        sud_agrees;
    assign above_sud  = $signed({2'b00, density_quotient})
                      - $signed((CAL_LOG2+13)'({sud_at_end - code_low, 8'h00}));
    assign sud_agrees = (above_sud >= -384) && (above_sud < 384);

    // a missing code inside the range or a saturated array leaves K_res unknown
    logic density_usable;
    assign density_usable = !code_missing && full_codes >= 4'd2 && code_high < 4'd8;

    logic sud_in_range;
    assign sud_in_range = (sud >= 4'd2) && (sud <= 4'd7);

    // Even-hit check, one tap a cycle after the count, done well before the divider: every tap in
    // the window must hold the mean number of landings within 25 %, or the offset did not sweep
    // the period evenly and the density is biased.
    localparam int SPREAD_WIDTH = HIT_WIDTH + TAP_WIDTH + 3;
    logic [HIT_WIDTH-1:0]    tap_hits [0:TAPS-1];
    logic                    checking;
    logic [TAP_WIDTH-1:0]    check_tap;
    logic [TAP_WIDTH:0]      window_taps;
    logic [SPREAD_WIDTH-1:0] spread;
    logic                    tap_uneven;
    assign window_taps = (TAP_WIDTH+1)'($countones(in_period));
    assign spread      = SPREAD_WIDTH'(tap_hits[check_tap]) * SPREAD_WIDTH'(window_taps) << 2;
    assign tap_uneven  = in_period[check_tap] && (spread < SPREAD_WIDTH'(3 << CAL_LOG2)
                                                  || spread > SPREAD_WIDTH'(5 << CAL_LOG2));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int code = 0; code <= 8; code++)
                hits[code] <= '0;
            samples        <= '0;
            attempts       <= '0;
            counting       <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            range_error    <= 1'b0;
            calibrate_seen <= 1'b0;
            density_start  <= 1'b0;
            sud_at_end     <= '0;
            kres           <= KRES;
            for (int tap = 0; tap < TAPS; tap++)
                tap_hits[tap] <= '0;
            checking       <= 1'b0;
            check_tap      <= '0;
            uneven         <= 1'b0;
        end else begin
            calibrate_seen <= calibrate;
            density_start  <= 1'b0;

            if (checking) begin
                uneven    <= uneven || tap_uneven;
                check_tap <= check_tap + 1'b1;
                if (&check_tap)
                    checking <= 1'b0;
            end

            if (calibrate && !calibrate_seen && !busy) begin
                for (int code = 0; code <= 8; code++)
                    hits[code] <= '0;
                for (int tap = 0; tap < TAPS; tap++)
                    tap_hits[tap] <= '0;
                samples     <= '0;
                attempts    <= '0;
                counting    <= 1'b1;
                busy        <= 1'b1;
                done        <= 1'b0;
                range_error <= 1'b0;
                uneven      <= 1'b0;
            end else if (counting && sample_valid) begin
                attempts <= attempts + 1'b1;
                if (&attempts) begin
                    // a DCO that does not sweep the window never fills the count
                    counting    <= 1'b0;
                    busy        <= 1'b0;
                    range_error <= 1'b1;
                end else if (in_window) begin
                    if (residue_rise <= 4'd8)
                        hits[residue_rise] <= hits[residue_rise] + 1'b1;
                    tap_hits[tap_rise] <= tap_hits[tap_rise] + 1'b1;
                    samples <= samples + 1'b1;
                    if (&samples) begin
                        counting  <= 1'b0;
                        checking  <= 1'b1;
                        check_tap <= '0;
                        if (sud_in_range) begin
                            density_start <= 1'b1;
                            sud_at_end    <= sud;
                        end else begin
                            busy        <= 1'b0;
                            range_error <= 1'b1;
                        end
                    end
                end
            end else if (density_done) begin
                busy <= 1'b0;
                if (uneven) begin
                    done <= 1'b0;
                end else if (sud_agrees && density_usable && density_quotient < (CAL_LOG2+11)'(4096)) begin
                    kres <= density_quotient[11:0];
                    done <= 1'b1;
                end else begin
                    range_error <= 1'b1;
                end
            end
        end
    end

    // drift of the SUD reading away from the reading taken with K_res. The replica tap may read
    // one below K_res's integer part, so the reference is that reading, not K_res itself.
    logic [3:0] sud_reference;
    logic [7:0] drift_samples;
    logic [8:0] drift_mismatches;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sud_reference    <= KRES[11:8];
            drift_samples    <= '0;
            drift_mismatches <= '0;
            drift            <= 1'b0;
        end else if (calibrate && !calibrate_seen) begin
            drift_samples    <= '0;
            drift_mismatches <= '0;
            drift            <= 1'b0;
        end else if (density_done && sud_agrees) begin
            sud_reference <= sud_at_end;
        end else if (sample_valid && !busy) begin
            drift_samples    <= drift_samples + 1'b1;
            drift_mismatches <= drift_mismatches + 9'(sud != sud_reference);
            if (&drift_samples) begin
                drift_mismatches <= '0;
                if (drift_mismatches + 9'(sud != sud_reference) > 9'd128)
                    drift <= 1'b1;
            end
        end
    end

    // period in fine steps from both CKV phases, whatever the duty cycle
    logic [9:0]           window;
    logic [SUM_WIDTH-1:0] sum_high, sum_low;
    logic [10:0]          count_high, count_low;
    logic [SUM_WIDTH-1:0] sum_high_next, sum_low_next;
    logic [10:0]          count_high_next, count_low_next;
    logic                 period_start;

    // T_fine comes from windows whose landings cover every phase bin, and a new K_res or a change of
    // tracking restarts the window. Weighted by a few landing phases, as in lock at FCW 30.75 or
    // after a phase kick, the two means read the period up to 2% off. Out of lock the window closes
    // once 8 bins hold 4 landings each, so that a T_fine preset well off still fills them. In lock
    // it runs 1024 cycles and counts only if each of 16 bins holds 8 landings, which four landing
    // phases and their noise never reach; all its landings are used, because 8 a bin from a slow
    // sweep sample the TDC's nonlinearity at 16 points and read 1.4% long with 56 ps taps.
    localparam int BINS = 16;
    localparam int BIN_LANDINGS = 4;
    localparam int BIN_LANDINGS_LOCK = 8;
    logic [31:0] landing_phase;
    logic [3:0]  bin;
    logic [3:0]  bin_landings [0:BINS-1];
    logic [3:0]  bin_limit;
    logic        bin_open, bins_full, tracking_seen;
    logic [11:0] kres_seen;
    assign landing_phase = 32'(t_rise) * 32'(fine_weight);
    assign bin       = tracking ? landing_phase[31:28] : {1'b0, landing_phase[31:29]};
    assign bin_limit = tracking ? 4'(BIN_LANDINGS_LOCK) : 4'(BIN_LANDINGS);
    assign bin_open  = tracking || bin_landings[bin] < bin_limit;
    always_comb begin
        bins_full = 1'b1;
        for (int k = 0; k < BINS; k++)
            if (tracking || k < 8)
                bins_full = bins_full && bin_landings[k] >= bin_limit;
    end

    always_comb begin
        sum_high_next   = sum_high;
        sum_low_next    = sum_low;
        count_high_next = count_high;
        count_low_next  = count_low;
        if (bin_open && t_fall < t_rise) begin
            sum_high_next   = sum_high + SUM_WIDTH'(t_rise - t_fall);
            count_high_next = count_high + 1'b1;
        end else if (bin_open) begin
            sum_low_next   = sum_low + SUM_WIDTH'(t_fall - t_rise);
            count_low_next = count_low + 1'b1;
        end
    end

    logic restart;
    assign restart = kres != kres_seen || tracking != tracking_seen;

    logic [SUM_WIDTH-1:0] divide_high, divide_low;
    logic [10:0]          divide_count_high, divide_count_low;
    logic [SUM_WIDTH-1:0] mean_high, mean_low;
    logic                 mean_done, mean_busy_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window            <= '0;
            for (int k = 0; k < BINS; k++)
                bin_landings[k] <= '0;
            sum_high          <= '0;
            sum_low           <= '0;
            count_high        <= '0;
            count_low         <= '0;
            period_start      <= 1'b0;
            kres_seen         <= KRES;
            tracking_seen     <= 1'b0;
            divide_high       <= '0;
            divide_low        <= '0;
            divide_count_high <= '0;
            divide_count_low  <= '0;
        end else begin
            period_start  <= 1'b0;
            kres_seen     <= kres;
            tracking_seen <= tracking;
            if (sample_valid || restart) begin
                window <= window + 1'b1;
                if (&window || (bins_full && !tracking) || restart) begin
                    window <= '0;
                    for (int k = 0; k < BINS; k++)
                        bin_landings[k] <= '0;
                    sum_high   <= '0;
                    sum_low    <= '0;
                    count_high <= '0;
                    count_low  <= '0;
                    if (bins_full && !restart && count_high >= MIN_SET && count_low >= MIN_SET && !mean_busy_high) begin
                        divide_high       <= sum_high;
                        divide_low        <= sum_low;
                        divide_count_high <= count_high;
                        divide_count_low  <= count_low;
                        period_start      <= 1'b1;
                    end
                end else begin
                    if (bin_landings[bin] < bin_limit)
                        bin_landings[bin] <= bin_landings[bin] + 1'b1;
                    sum_high   <= sum_high_next;
                    sum_low    <= sum_low_next;
                    count_high <= count_high_next;
                    count_low  <= count_low_next;
                end
            end
        end
    end

    adpll_div #(.NUM_WIDTH(SUM_WIDTH), .DEN_WIDTH(11)) high_divider (
        .clk(clk), .rst_n(rst_n), .start(period_start),
        .numerator(divide_high), .denominator(divide_count_high),
        .quotient(mean_high), .busy(mean_busy_high), .done(mean_done)
    );

    adpll_div #(.NUM_WIDTH(SUM_WIDTH), .DEN_WIDTH(11)) low_divider (
        .clk(clk), .rst_n(rst_n), .start(period_start),
        .numerator(divide_low), .denominator(divide_count_low),
        .quotient(mean_low), .busy(), .done()
    );

    logic [SUM_WIDTH:0] period_sum;
    logic [15:0]        period;
    assign period_sum = {1'b0, mean_high} + {1'b0, mean_low};
    assign period = (period_sum > (SUM_WIDTH+1)'(16'hffff)) ? 16'hffff : period_sum[15:0];

    // weights of a fine step (1 / T_fine) and a coarse tap (K_res / T_fine) in UI with 24
    // fractional bits, so that epsilon needs neither a divider nor a wide multiplier
    logic [15:0] period_pending;
    logic [31:0] reciprocal;
    logic        reciprocal_start, reciprocal_done;

    adpll_div #(.NUM_WIDTH(32), .DEN_WIDTH(16)) reciprocal_divider (
        .clk(clk), .rst_n(rst_n), .start(reciprocal_start),
        .numerator(32'hffff_ffff), .denominator(period_pending),
        .quotient(reciprocal), .busy(), .done(reciprocal_done)
    );

    // period and reciprocal change together
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tfine            <= TFINE;
            fine_weight      <= FINE_WEIGHT;
            period_pending   <= TFINE;
            reciprocal_start <= 1'b0;
        end else begin
            reciprocal_start <= 1'b0;
            if (mean_done && period != tfine) begin
                period_pending   <= period;
                reciprocal_start <= 1'b1;
            end
            if (reciprocal_done) begin
                tfine <= period_pending;
                fine_weight <= (reciprocal > 32'h1f_ffff) ? 21'h1f_ffff : reciprocal[20:0];
            end
        end
    end

    logic [32:0] coarse_product;
    assign coarse_product = 33'(kres) * 33'(fine_weight);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            coarse_weight <= COARSE_WEIGHT;
        else
            coarse_weight <= (coarse_product[32:8] > 25'hff_ffff) ? 24'hff_ffff : coarse_product[31:8];
    end

endmodule
