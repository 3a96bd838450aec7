`timescale 1ps/1fs

module adpll_kres #(
    parameter logic [11:0] KRES = adpll::KRES_PRESET,
    parameter logic [15:0] TFINE = adpll::TFINE_PRESET,
    parameter int CAL_LOG2 = 14,
    parameter int CAL_TAP_FIRST = 1,
    parameter int TIME_WIDTH = 17,
    parameter int TAPS = 13,
    parameter int TAP_WIDTH = 4,
    parameter int ARBITERS = 8,
    localparam int RESIDUE_WIDTH = $clog2(ARBITERS + 1)
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          sample_valid_in,
    input  logic signed [TIME_WIDTH-1:0]  t_rise_in,
    input  logic signed [TIME_WIDTH-1:0]  t_fall_in,
    input  logic [RESIDUE_WIDTH-1:0]      residue_rise_in,
    input  logic [TAP_WIDTH-1:0]          tap_rise_in,
    input  logic [TAP_WIDTH-1:0]          boundaries_in,
    input  logic [RESIDUE_WIDTH-1:0]      sud,
    input  logic                          calibrate,
    input  logic                          tracking,
    // phase error of the same conversion as t_rise_in, and whether the dither runs
    input  logic signed [16:0]            phi_in = '0,
    input  logic                          phi_valid_in = 1'b0,
    input  logic                          dither_on = 1'b0,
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
    logic [RESIDUE_WIDTH-1:0]     residue_rise;
    logic [TAP_WIDTH-1:0]         tap_rise, boundaries;
    logic signed [16:0]           phi;
    logic                         phi_valid;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phi          <= '0;
            phi_valid    <= 1'b0;
            sample_valid <= 1'b0;
            t_rise       <= '0;
            t_fall       <= '0;
            residue_rise <= '0;
            tap_rise     <= '0;
            boundaries   <= '0;
        end else begin
            sample_valid <= sample_valid_in;
            t_rise       <= t_rise_in;
            t_fall       <= t_fall_in;
            residue_rise <= residue_rise_in;
            tap_rise     <= tap_rise_in;
            boundaries   <= boundaries_in;
            phi          <= phi_in;
            phi_valid    <= phi_valid_in;
        end
    end

    // code density of the array #1 residue
    logic [HIT_WIDTH-1:0] hits [0:ARBITERS];
    logic [CAL_LOG2-1:0]  samples;
    logic [CAL_LOG2+2:0]  attempts;
    logic                 counting;
    logic                 checking;
    logic                 calibrate_seen;
    logic [RESIDUE_WIDTH-1:0] sud_at_end;

    // The count starts by finding the DCO period in taps, P, from the CKV edges in the sampled
    // code: with the DCO's phase uniform over a period, a code spanning TAPS - 1 tap delays holds
    // 2 (TAPS - 1) / P edges on average, whatever K_res, T_fine, the duty cycle or the sampler's
    // window. 2^SPAN_LOG2 conversions give P within about 0.5 %. The presets play no part, so one
    // preset set serves the chain at every corner (P about 3.6, 4.9 and 6.9 at ss, tt and ff).
    localparam int SPAN_LOG2 = 10;
    localparam int SPAN_WIDTH = SPAN_LOG2 + TAP_WIDTH;
    localparam int SPAN_EDGES = (2 * (TAPS - 1)) << SPAN_LOG2;
    logic                  spanning;
    logic [SPAN_LOG2-1:0]  span_samples;
    logic [SPAN_WIDTH-1:0] edges, edges_total;
    assign edges_total = edges + SPAN_WIDTH'(boundaries);

    // Landings are uniform over a DCO period, so only whole coarse delays inside one period count.
    // The window starts at tap 1, the first boundary the decoding reports, and ends a tap short of
    // P, (tap + 1) <= P, so that a tap partly outside the period never joins it. A 71 ps chain at
    // the slow corner leaves only taps 1 and 2 inside a period. It is set at the end of the span and
    // held to the end of the even-hit check.
    localparam int WINDOW_TAPS = 1 << TAP_WIDTH;
    localparam int WINDOW_WIDTH = SPAN_WIDTH + TAP_WIDTH + 1;
    logic [WINDOW_TAPS-1:0] in_period;
    logic                   in_window;
    assign in_window = in_period[tap_rise];

    // T_fine follows from the same span once K_res is known, P K_res, which puts it within the
    // capture of the phase-bin measurement below whatever the preset
    localparam int SEED_WIDTH = SPAN_WIDTH + 14;
    logic                  seed_start, seed_done;
    logic [SEED_WIDTH-1:0] seed_period;
    adpll_div #(.NUM_WIDTH(SEED_WIDTH), .DEN_WIDTH(SPAN_WIDTH)) seed_divider (
        .clk(clk), .rst_n(rst_n), .start(seed_start),
        .numerator(SEED_WIDTH'(SPAN_EDGES) * SEED_WIDTH'(kres)), .denominator(edges),
        .quotient(seed_period), .busy(), .done(seed_done)
    );

    // Full codes lie at least a quarter tap plus one code inside the lowest and the highest code
    // hit, because each tap's residue range ends in a slightly different place and the decision's
    // uncertainty spreads both ends. An array too short for that margin, as the 8-arbiter one at
    // 3.7 codes a tap, keeps the widest margin that leaves at least two codes.
    logic [RESIDUE_WIDTH-1:0] code_low, code_high, margin, margin_rule, margin_room, full_codes;
    logic [HIT_WIDTH-1:0]     interior;
    logic                     code_missing;
    logic [12:0]              margin_sum;
    assign margin_sum  = 13'(kres) + 13'd2047;
    assign margin_rule = RESIDUE_WIDTH'(margin_sum[12:10]);
    assign margin_room = (code_high > code_low) ? (code_high - code_low - 1'b1) >> 1 : '0;
    assign margin      = (margin_rule > margin_room) ? margin_room : margin_rule;
    always_comb begin
        code_low  = RESIDUE_WIDTH'(ARBITERS);
        code_high = '0;
        for (int code = ARBITERS; code >= 0; code--)
            if (hits[code] != '0)
                code_low = RESIDUE_WIDTH'(code);
        for (int code = 0; code <= ARBITERS; code++)
            if (hits[code] != '0)
                code_high = RESIDUE_WIDTH'(code);
        interior     = '0;
        full_codes   = '0;
        code_missing = 1'b0;
        for (int code = 1; code < ARBITERS; code++)
            if ((RESIDUE_WIDTH+1)'(code) >= (RESIDUE_WIDTH+1)'(code_low) + (RESIDUE_WIDTH+1)'(margin)
                && (RESIDUE_WIDTH+1)'(code) + (RESIDUE_WIDTH+1)'(margin) <= (RESIDUE_WIDTH+1)'(code_high)) begin
                interior     = interior + hits[code];
                full_codes   = full_codes + 1'b1;
                code_missing = code_missing || (hits[code] == '0);
            end
    end

    localparam int DENSITY_WIDTH = CAL_LOG2 + 8 + RESIDUE_WIDTH;
    logic                     density_start;
    logic [DENSITY_WIDTH-1:0] density_numerator;
    logic [DENSITY_WIDTH-1:0] density_quotient;
    logic                     density_done;

    assign density_numerator = DENSITY_WIDTH'(full_codes) << (CAL_LOG2 + 8);

    adpll_div #(.NUM_WIDTH(DENSITY_WIDTH), .DEN_WIDTH(HIT_WIDTH)) density_divider (
        .clk(clk), .rst_n(rst_n), .start(density_start),
        .numerator(density_numerator), .denominator(interior),
        .quotient(density_quotient), .busy(), .done(density_done)
    );

    // the code density gives the whole of K_res. The SUD reading carries the Vernier's offset, so it
    // is taken from the lowest code hit; it comes from a replica tap, so it only has to agree within
    // one and a half steps.
    logic signed [DENSITY_WIDTH+1:0] above_sud;
    logic                            sud_agrees;
    assign above_sud  = $signed({2'b00, density_quotient})
                      - $signed((DENSITY_WIDTH+2)'({sud_at_end - code_low, 8'h00}));
    assign sud_agrees = (above_sud >= -384) && (above_sud < 384);

    // a missing code inside the range or a saturated array leaves K_res unknown
    logic density_usable;
    assign density_usable = !code_missing && full_codes >= RESIDUE_WIDTH'(2)
                         && code_high < RESIDUE_WIDTH'(ARBITERS);

    logic sud_in_range;
    assign sud_in_range = (sud >= RESIDUE_WIDTH'(2)) && (sud < RESIDUE_WIDTH'(ARBITERS));

    // Even-hit check, one tap a cycle after the count, done well before the divider: every tap in
    // the window must hold the mean number of landings within 25 %, or the offset did not sweep
    // the period evenly and the density is biased.
    localparam int SPREAD_WIDTH = HIT_WIDTH + TAP_WIDTH + 3;
    logic [HIT_WIDTH-1:0]    tap_hits [0:WINDOW_TAPS-1];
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
            for (int code = 0; code <= ARBITERS; code++)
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
            spanning       <= 1'b0;
            span_samples   <= '0;
            edges          <= '0;
            in_period      <= '0;
            seed_start     <= 1'b0;
            for (int tap = 0; tap < WINDOW_TAPS; tap++)
                tap_hits[tap] <= '0;
            checking       <= 1'b0;
            check_tap      <= '0;
            uneven         <= 1'b0;
        end else begin
            calibrate_seen <= calibrate;
            density_start  <= 1'b0;
            seed_start     <= 1'b0;

            if (checking) begin
                uneven    <= uneven || tap_uneven;
                check_tap <= check_tap + 1'b1;
                if (&check_tap)
                    checking <= 1'b0;
            end

            if (calibrate && !calibrate_seen && !busy) begin
                for (int code = 0; code <= ARBITERS; code++)
                    hits[code] <= '0;
                for (int tap = 0; tap < WINDOW_TAPS; tap++)
                    tap_hits[tap] <= '0;
                samples      <= '0;
                attempts     <= '0;
                span_samples <= '0;
                edges        <= '0;
                spanning     <= 1'b1;
                counting     <= 1'b0;
                busy         <= 1'b1;
                done        <= 1'b0;
                range_error <= 1'b0;
                uneven      <= 1'b0;
            end else if (spanning && sample_valid) begin
                attempts     <= attempts + 1'b1;
                edges        <= edges_total;
                span_samples <= span_samples + 1'b1;
                if (&span_samples) begin
                    spanning <= 1'b0;
                    counting <= 1'b1;
                    for (int tap = 0; tap < WINDOW_TAPS; tap++)
                        in_period[tap] <= (tap >= CAL_TAP_FIRST)
                                       && WINDOW_WIDTH'(tap + 1) * WINDOW_WIDTH'(edges_total)
                                          <= WINDOW_WIDTH'(SPAN_EDGES);
                end
            end else if (counting && sample_valid) begin
                attempts <= attempts + 1'b1;
                if (&attempts) begin
                    // a DCO that does not sweep the window never fills the count
                    counting    <= 1'b0;
                    busy        <= 1'b0;
                    range_error <= 1'b1;
                end else if (in_window) begin
                    if (residue_rise <= RESIDUE_WIDTH'(ARBITERS))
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
                end else if (sud_agrees && density_usable && density_quotient < DENSITY_WIDTH'(4096)) begin
                    kres       <= density_quotient[11:0];
                    done       <= 1'b1;
                    seed_start <= !tracking;
                end else begin
                    range_error <= 1'b1;
                end
            end
        end
    end

    // drift of the SUD reading away from the reading taken with K_res. The replica tap may read
    // one below K_res's integer part, so the reference is that reading, not K_res itself.
    logic [RESIDUE_WIDTH-1:0] sud_reference;
    logic [7:0] drift_samples;
    logic [8:0] drift_mismatches;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sud_reference    <= RESIDUE_WIDTH'(KRES[11:8]);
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

    // the window also restarts when the seeded T_fine lands, since its landings were binned by the old one
    logic restart, seeding, seed_pending, seed_landed;
    assign restart = kres != kres_seen || tracking != tracking_seen || seed_landed;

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
    logic        reciprocal_start, reciprocal_busy, reciprocal_done;

    adpll_div #(.NUM_WIDTH(32), .DEN_WIDTH(16)) reciprocal_divider (
        .clk(clk), .rst_n(rst_n), .start(reciprocal_start),
        .numerator(32'hffff_ffff), .denominator(period_pending),
        .quotient(reciprocal), .busy(reciprocal_busy), .done(reciprocal_done)
    );

    // In lock 1/T_fine follows the correlation of phi with the landing phase about its mean. A
    // weight off by a factor 1 + e leaves e times the landing phase in phi, a pattern that the loop
    // does not remove at FCW 30.75, where the phase bins never fill. The landing phase is taken as
    // the reading plus phi, the reference's own phase, because the reading alone carries the DCO's
    // phase error too, whose variance would bias the weight high by 12 times its square in UI.
    // Each cycle moves the weight by -phi * (x - mean x) / 2^17 of its LSB with phi and x in UI,
    // a time constant of about 2^13 / (T_fine var(x)) cycles. Samples beyond a quarter UI are
    // skipped, because there phi may have wrapped. Without the dither the four landings of FCW
    // 30.75 keep fixed quantisation errors, whose chance slope against x is up to 1 / T_fine, so
    // the weight adapts only while the dither runs.
    localparam int ADAPT_FRACTION = 8;
    logic signed [38:0]            landing_product;
    logic signed [19:0]            landing, landing_centred;
    logic signed [27:0]            landing_mean;
    logic signed [36:0]            correlation;
    logic                          adapt;
    logic [ADAPT_FRACTION-1:0]     weight_fraction;
    logic signed [22+ADAPT_FRACTION:0] weight_adapted;
    assign landing_product = t_rise * $signed({1'b0, fine_weight});
    assign landing         = 20'(landing_product >>> 16) + 20'(phi <<< 4);
    assign landing_centred = landing - 20'(landing_mean >>> 8);
    assign correlation     = phi * landing_centred;
    assign adapt           = tracking && dither_on && sample_valid && phi_valid && phi > -17'sd1024
                           && phi < 17'sd1024;
    assign weight_adapted  = $signed({2'b00, fine_weight, weight_fraction})
                           - $signed((23+ADAPT_FRACTION)'(correlation >>> 9));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            landing_mean <= '0;
        else if (sample_valid && phi_valid)
            landing_mean <= landing_mean + 28'(landing) - (landing_mean >>> 8);
    end

    // T_fine follows the adapted weight through a divider of its own
    logic [31:0] period_adapted;
    logic        adapted_start, adapted_busy, adapted_done;
    adpll_div #(.NUM_WIDTH(32), .DEN_WIDTH(21)) period_divider (
        .clk(clk), .rst_n(rst_n), .start(adapted_start),
        .numerator(32'hffff_ffff), .denominator(fine_weight),
        .quotient(period_adapted), .busy(adapted_busy), .done(adapted_done)
    );

    // period and reciprocal change together, a seeded period waits for the reciprocal's divider and
    // wins over a measured one, and a measured period wins over the adaptation
    logic [SEED_WIDTH-1:0] seed_value;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tfine            <= TFINE;
            fine_weight      <= FINE_WEIGHT;
            weight_fraction  <= '0;
            period_pending   <= TFINE;
            reciprocal_start <= 1'b0;
            adapted_start    <= 1'b0;
            seed_value       <= '0;
            seed_pending     <= 1'b0;
            seeding          <= 1'b0;
            seed_landed      <= 1'b0;
        end else begin
            reciprocal_start <= 1'b0;
            seed_landed      <= 1'b0;
            adapted_start    <= tracking && dither_on && !adapted_busy && !adapted_start && !reciprocal_start;
            if (seed_done) begin
                seed_value   <= seed_period;
                seed_pending <= 1'b1;
            end
            if (seed_pending && !reciprocal_busy && !reciprocal_start) begin
                period_pending   <= (seed_value > SEED_WIDTH'(16'hffff)) ? 16'hffff : seed_value[15:0];
                reciprocal_start <= 1'b1;
                seed_pending     <= 1'b0;
                seeding          <= 1'b1;
            end else if (mean_done && period != tfine && !seed_pending && !seeding) begin
                period_pending   <= period;
                reciprocal_start <= 1'b1;
            end
            if (reciprocal_done && seeding) begin
                seeding     <= 1'b0;
                seed_landed <= 1'b1;
            end
            if (reciprocal_done) begin
                tfine           <= period_pending;
                fine_weight     <= (reciprocal > 32'h1f_ffff) ? 21'h1f_ffff : reciprocal[20:0];
                weight_fraction <= '0;
            end else begin
                if (adapt && weight_adapted > 0 && weight_adapted[22+ADAPT_FRACTION:21+ADAPT_FRACTION] == 2'b00)
                    {fine_weight, weight_fraction} <= weight_adapted[20+ADAPT_FRACTION:0];
                if (adapted_done && tracking && dither_on)
                    tfine <= (period_adapted > 32'hffff) ? 16'hffff : period_adapted[15:0];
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
