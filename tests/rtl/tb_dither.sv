`timescale 1ps/1fs

module tb_dither #(
    // true bit delays in fine steps
    parameter real TRUE0 = 0.13,
    parameter real TRUE1 = 0.24,
    parameter real TRUE2 = 0.52,
    // learnt values at reset, fine steps with 6 fractional bits
    parameter int  START0 = 8,
    parameter int  START1 = 16,
    parameter int  START2 = 32,
    // CKV offset from REF: a slow drift a cycle, a fraction of the period a cycle, and white jitter
    parameter real DRIFT_PS = 0.37,
    parameter real STEP_UI = 0.0,
    parameter real JITTER_PS = 0.3,
    parameter int  CYCLES = 40000,
    // the dither told to expect phi a cycle later than it comes, to show that alignment matters
    parameter bit  MISALIGNED = 1'b0,
    parameter int  SEED = 7
);

    localparam real REF_PERIOD = 1.0e12 / 130.0e6;
    localparam real DCO_PERIOD = 250.0;
    localparam real COARSE_DELAY = 40.0;
    localparam logic [11:0] KRES = 12'd1190;
    localparam real K = KRES / 256.0;
    localparam real FINE_STEP = COARSE_DELAY / K;
    localparam real T_FINE = DCO_PERIOD / FINE_STEP;
    localparam real RESIDUE_OFFSET = 1.3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic tracking = 1'b0;
    logic signed [16:0] phi = '0;
    logic phi_valid = 1'b0;
    logic [2:0] dither, dither_code;
    logic [7:0] delay0, delay1, delay2;

    adpll_dither #(.LATENCY(MISALIGNED ? 2 : 1), .DELAY0_RESET(8'(START0)), .DELAY1_RESET(8'(START1)),
                   .DELAY2_RESET(8'(START2))) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .tracking(tracking), .phi(phi), .phi_valid(phi_valid),
        .dither(dither), .dither_code(dither_code), .delay0(delay0), .delay1(delay1), .delay2(delay2)
    );

    // the decoder in front of the phase detector, with the dither's delays
    logic [12:0] tc = '0;
    logic [7:0]  tr = '0, tf = '0;
    logic signed [16:0] t_rise, t_fall;
    logic [3:0]  tap_rise, tap_fall, residue_rise, residue_fall;
    logic [9:0]  dither_shift;
    logic        valid, miss;
    adpll_tdc decoder (
        .clk(clk), .rst_n(rst_n), .codes_valid(1'b1), .tc(tc), .tr(tr), .tf(tf), .kres(KRES),
        .dither_code(dither_code), .dither_delay0(delay0), .dither_delay1(delay1), .dither_delay2(delay2),
        .tap_rise(tap_rise), .tap_fall(tap_fall), .residue_rise(residue_rise), .residue_fall(residue_fall),
        .t_rise(t_rise), .t_fall(t_fall), .dither_shift(dither_shift), .valid(valid), .miss(miss)
    );

    always #(REF_PERIOD / 2.0) clk = !clk;

    int failures = 0;
    int seed = SEED;

    function automatic real wrap(input real value, input real span);
        return value - span * $floor(value / span + 0.5);
    endfunction

    // codes of the chain and the two arrays for a rising edge offset ps after the delayed REF, the
    // first one after tap 0
    function automatic logic [7:0] residue_code(input real offset);
        int fine;
        fine = $rtoi($floor(($ceil(offset / COARSE_DELAY) * COARSE_DELAY - offset) / FINE_STEP + RESIDUE_OFFSET));
        fine = fine < 0 ? 0 : fine > 8 ? 8 : fine;
        return 8'((9'd1 << fine) - 9'd1);
    endfunction

    task automatic convert(input real rise);
        real fall;
        fall = rise > DCO_PERIOD / 2.0 ? rise - DCO_PERIOD / 2.0 : rise + DCO_PERIOD / 2.0;
        for (int k = 0; k < 13; k++)
            tc[k] = wrap(k * COARSE_DELAY - rise, DCO_PERIOD) >= 0.0 ? 1'b1 : 1'b0;
        tr = residue_code(rise);
        tf = residue_code(fall);
    endtask

    // The pins must hold across every rising edge. Each rising edge converts the offset that the
    // code on the pins leaves and hands on its true offset.
    real base = 123.0;
    real offset;
    real offsets [2];
    int  codes [8];
    int  bit_sum [3];
    int  pair_sum [3];
    int  code_errors = 0;
    logic [2:0] code_at_edge = '0;
    realtime rising_edge = -1.0;
    always @(posedge clk)
        rising_edge = $realtime;
    always @(dither) begin
        if ($realtime == rising_edge) begin
            failures++;
            $display("FAIL dither changed at a rising edge, %t", $realtime);
        end
    end

    always @(posedge clk) begin
        real true_delay, delayed;
        if (rst_n && dither_code !== code_at_edge)
            code_errors++;
        code_at_edge = dither;
        codes[dither]++;
        for (int b = 0; b < 3; b++) begin
            bit_sum[b] += dither[b];
            pair_sum[b] += dither[b] == dither[(b + 1) % 3];
        end

        base = base + DRIFT_PS + STEP_UI * DCO_PERIOD;
        base = base - DCO_PERIOD * $floor(base / DCO_PERIOD);
        offset = base + $dist_normal(seed, 0, 1000) * JITTER_PS / 1000.0;
        offset = offset - DCO_PERIOD * $floor(offset / DCO_PERIOD);
        true_delay = (dither[0] * TRUE0 + dither[1] * TRUE1 + dither[2] * TRUE2) * FINE_STEP;
        delayed = offset - true_delay;
        if (delayed <= 0.0)
            delayed += DCO_PERIOD;
        offsets[1] = offsets[0];
        offsets[0] = offset;
        #(REF_PERIOD / 2.0);
        convert(delayed);
    end

    // phase error of the decoded reading, as the tracking loop sees it, wrapped to +-1/2 UI
    always @(negedge clk) begin
        real error;
        if (valid) begin
            error = wrap((t_rise / 256.0 + RESIDUE_OFFSET - offsets[1] / FINE_STEP) / T_FINE, 1.0);
            phi <= 17'($rtoi($floor(error * 4096.0 + 0.5)));
        end
        phi_valid <= valid;
    end

    // The last bit of a learnt delay toggles about the true value, so its mean over the last
    // quarter of the run is held closer than the value at the end.
    real mean_delay [3];
    task automatic check(input string name, input logic [7:0] learnt, input real mean, input real expected);
        if ($abs(learnt / 64.0 - expected) > 1.0 / 16.0 || $abs(mean - expected) > 1.0 / 32.0) begin
            failures++;
            $display("FAIL %s: learnt %.4f step, mean %.4f, true %.4f", name, learnt / 64.0, mean, expected);
        end else begin
            $display("ok %s: learnt %.4f step, mean %.4f, true %.4f", name, learnt / 64.0, mean, expected);
        end
    endtask

    // pins of the first cycles, for the bits' agreement at short lags
    localparam int LAGS = 64;
    localparam int KEPT = 4096;
    logic [2:0] pins [KEPT];
    int         kept = 0;
    always @(posedge clk)
        if (enable && kept < KEPT) begin
            pins[kept] = dither;
            kept++;
        end

    initial begin
        #(3.2 * REF_PERIOD);
        rst_n = 1'b1;

        // disabled: the pins stay at zero and nothing is learnt
        repeat (200) @(posedge clk);
        tracking = 1'b1;
        repeat (200) @(posedge clk);
        if (dither !== 3'b000 || dither_code !== 3'b000 || {delay0, delay1, delay2} !== {8'(START0), 8'(START1), 8'(START2)}) begin
            failures++;
            $display("FAIL disabled: dither %b code %b delays %0d %0d %0d", dither, dither_code, delay0, delay1, delay2);
        end

        // learning in tracking
        @(negedge clk);
        enable = 1'b1;
        foreach (codes[k])
            codes[k] = 0;
        foreach (bit_sum[b]) begin
            bit_sum[b] = 0;
            pair_sum[b] = 0;
        end
        repeat (CYCLES * 3 / 4) @(posedge clk);
        foreach (mean_delay[b])
            mean_delay[b] = 0.0;
        repeat (CYCLES / 4) begin
            @(posedge clk);
            mean_delay[0] += delay0 / 64.0 / (CYCLES / 4);
            mean_delay[1] += delay1 / 64.0 / (CYCLES / 4);
            mean_delay[2] += delay2 / 64.0 / (CYCLES / 4);
        end
        $display("learnt %0d %0d %0d, unrounded %.4f %.4f %.4f step", delay0, delay1, delay2,
                 dut.accumulator[0] / 2.0 ** 18, dut.accumulator[1] / 2.0 ** 18, dut.accumulator[2] / 2.0 ** 18);
        check("bit 0", delay0, mean_delay[0], TRUE0);
        check("bit 1", delay1, mean_delay[1], TRUE1);
        check("bit 2", delay2, mean_delay[2], TRUE2);

        // every code about equally often, every bit half the time and unrelated to the next
        foreach (codes[k]) begin
            if ($abs(codes[k] / real'(CYCLES) - 0.125) > 0.01) begin
                failures++;
                $display("FAIL code %0d on %0d of %0d cycles", k, codes[k], CYCLES);
            end
        end
        foreach (bit_sum[b]) begin
            if ($abs(bit_sum[b] / real'(CYCLES) - 0.5) > 0.01 || $abs(pair_sum[b] / real'(CYCLES) - 0.5) > 0.01) begin
                failures++;
                $display("FAIL bit %0d set on %0d and equal to the next on %0d of %0d cycles", b,
                         bit_sum[b], pair_sum[b], CYCLES);
            end
        end
        // no bit repeats another, or itself, a few cycles later
        begin
            real worst;
            int  worst_lag, worst_pair;
            worst = 0.0;
            for (int lag = 0; lag <= LAGS; lag++)
                for (int pair = 0; pair < 9; pair++) begin
                    int  first, second, equal;
                    real agreement;
                    first = pair / 3;
                    second = pair % 3;
                    if (lag == 0 && first >= second)
                        continue;
                    equal = 0;
                    for (int n = lag; n < kept; n++) begin
                        logic [2:0] later, earlier;
                        later = pins[n];
                        earlier = pins[n - lag];
                        equal += later[first] == earlier[second];
                    end
                    agreement = $abs(real'(equal) / real'(kept - lag) - 0.5);
                    if (agreement > worst) begin
                        worst = agreement;
                        worst_lag = lag;
                        worst_pair = pair;
                    end
                end
            $display("bits agree within %.4f of one half at lags up to %0d (worst bit %0d against bit %0d %0d cycles earlier)",
                     worst, LAGS, worst_pair / 3, worst_pair % 3, worst_lag);
            if (worst > 0.05) begin
                failures++;
                $display("FAIL bits correlated at a short lag");
            end else begin
                $display("ok short lags");
            end
        end
        $display("codes %0d %0d %0d %0d %0d %0d %0d %0d", codes[0], codes[1], codes[2], codes[3],
                 codes[4], codes[5], codes[6], codes[7]);
        if (code_errors != 0) begin
            failures++;
            $display("FAIL dither_code differed from the code at the last rising edge %0d times", code_errors);
        end

        // outside tracking the delays hold
        @(negedge clk);
        tracking = 1'b0;
        @(negedge clk);
        begin
            logic [23:0] held;
            held = {delay0, delay1, delay2};
            repeat (2000) @(posedge clk);
            if ({delay0, delay1, delay2} !== held) begin
                failures++;
                $display("FAIL delays moved outside tracking");
            end
        end

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "tb_dither failed");
        $finish;
    end

endmodule
