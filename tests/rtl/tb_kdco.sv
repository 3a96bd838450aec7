`timescale 1ps/1fs

module tb_kdco #(
    parameter int WINDOW_LOG2 = 12,
    parameter int BANDS = 3,
    parameter int SEED = 7,
    // 1: the logic bench's DCO, counter and retiming in place of the model below
    parameter bit ENV = 1'b0
);

    localparam real REF_HZ = 130.0e6;
    localparam real WINDOW = real'(1 << WINDOW_LOG2);
    localparam real SPAN = 32.0;

    logic        clk;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cancel = 1'b0;
    logic [6:0]  band = '0;
    logic [7:0]  count;
    logic [6:0]  coarse = 7'd64;
    logic        busy, done, fail, steps_valid;
    logic [6:0]  coarse_request, fine_request;
    logic [15:0] kdco_norm, step_up, step_down, step_largest;

    adpll_kdco #(.WINDOW_LOG2(WINDOW_LOG2), .BANDS(BANDS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cancel(cancel), .band(band), .count(count),
        .coarse(coarse), .busy(busy), .coarse_request(coarse_request), .fine_request(fine_request),
        .done(done), .fail(fail), .kdco_norm(kdco_norm), .step_up(step_up), .step_down(step_down),
        .steps_valid(steps_valid), .step_largest(step_largest)
    );

    int failures = 0;
    int seed = SEED;

    // DCO of known band frequencies and fine gain. The requested codes reach it a cycle late, as
    // through the filter's registers.
    real  band_hz [128];
    real  gain_hz = 250.0e3;
    real  phase = 0.0;
    logic [6:0] coarse_applied = '0, fine_applied = '0;
    logic [7:0] count_pipe [2];

    function automatic real dco_hz(input logic [6:0] c, input logic [6:0] f);
        return band_hz[c] + gain_hz * real'(f);
    endfunction

    // COUNT rounds the phase at REF, with a little jitter so that near a boundary either count occurs
    function automatic logic [7:0] counted(input real theta);
        real jitter;
        jitter = (real'($urandom(seed) % 2001) - 1000.0) * 2.0e-5;
        return 8'(longint'($floor(theta + 0.5 + jitter)) % 256);
    endfunction

    initial begin
        count_pipe[0] = '0;
        count_pipe[1] = '0;
        count = '0;
        phase = real'($urandom(seed) % 1000) / 1000.0;
    end

    always @(posedge clk)
        if (busy) begin
            coarse_applied <= coarse_request;
            fine_applied   <= fine_request;
        end

    // COUNT held on the falling edge of REF and aligned to the rising edge, as in the core
    logic [7:0]  env_count, count_held;
    logic [63:0] fine_thermometer;
    always_comb
        for (int i = 0; i < 64; i++)
            fine_thermometer[i] = 7'(i) < fine_applied;

    generate
        if (ENV) begin : environment
            adpll_env env (.coarse(coarse_applied), .fine(fine_thermometer), .ref_clk(clk), .count(env_count));
            always @(negedge clk)
                count_held <= env_count;
            always @(posedge clk)
                count <= count_held;
        end else begin : model
            logic reference = 1'b0;
            always #3846 reference = !reference;
            assign clk = reference;
            always @(posedge clk) begin
                phase = phase + dco_hz(coarse_applied, fine_applied) / REF_HZ;
                count <= count_pipe[1];
                count_pipe[1] <= count_pipe[0];
                count_pipe[0] <= counted(phase);
            end
        end
    endgenerate

    // requested codes in order of appearance
    int requests [$];
    always @(posedge clk)
        if (busy && (requests.size() == 0 || requests[$] != {coarse_request, fine_request}))
            requests.push_back({coarse_request, fine_request});

    task automatic bank(input real step_hz);
        band_hz[0] = 3.70e9;
        for (int c = 1; c < 128; c++)
            band_hz[c] = band_hz[c-1] + step_hz;
    endtask

    // the step from band c to c + 1
    task automatic set_step(input int c, input real step_hz);
        real shift;
        shift = band_hz[c] + step_hz - band_hz[c+1];
        for (int k = c + 1; k < 128; k++)
            band_hz[k] = band_hz[k] + shift;
    endtask

    task automatic fail_case(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    task automatic measure(input logic [6:0] chosen, input int limit);
        requests.delete();
        band = chosen;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int k = 0; k < limit && !done; k++)
            @(negedge clk);
        if (!done)
            fail_case($sformatf("band %0d: no result within %0d cycles", chosen, limit));
    endtask

    // The window counts are exact to within one DCO cycle at each end, so each count difference
    // is within two cycles. The bounds follow from that and the rounding of the result.
    function automatic real fine_counts();
        return SPAN * gain_hz * WINDOW / REF_HZ;
    endfunction

    function automatic real norm_bound();
        return (REF_HZ / gain_hz * 16.0) * 2.0 / (fine_counts() - 2.0) + 0.5;
    endfunction

    function automatic real step_bound(input real codes);
        real counts, high, low;
        counts = codes * gain_hz * WINDOW / REF_HZ;
        high = (counts + 2.0) * SPAN / (fine_counts() - 2.0) - codes;
        low = codes - (counts - 2.0) * SPAN / (fine_counts() + 2.0);
        return 256.0 * (high > low ? high : low) + 0.5;
    endfunction

    task automatic check_norm(input string name);
        real expected, error;
        expected = REF_HZ / gain_hz * 16.0;
        error = real'(kdco_norm) - expected;
        $display("kdco_norm %s %0d %.2f %.2f", name, kdco_norm, expected, norm_bound());
        if (fail)
            fail_case($sformatf("%s: fail flagged", name));
        if (error > norm_bound() || error < -norm_bound())
            fail_case($sformatf("%s: kdco_norm %0d, expected %.1f within %.1f", name, kdco_norm, expected, norm_bound()));
    endtask

    task automatic check_steps(input string name, input logic [6:0] chosen, input int at);
        real up_codes, down_codes, up_error, down_error;
        bit  expect_valid;
        coarse = 7'(at);
        #1;
        expect_valid = at - int'(chosen) >= 1 - BANDS && at - int'(chosen) <= BANDS - 1 && at >= 1 && at <= 126
                    && band_hz[at+1] > band_hz[at] && band_hz[at] > band_hz[at-1];
        if (steps_valid !== expect_valid) begin
            fail_case($sformatf("%s: coarse %0d steps_valid %b", name, at, steps_valid));
            return;
        end
        if (!expect_valid)
            return;
        up_codes = (band_hz[at+1] - band_hz[at]) / gain_hz;
        down_codes = (band_hz[at] - band_hz[at-1]) / gain_hz;
        up_error = real'(step_up) - 256.0 * up_codes;
        down_error = real'(step_down) - 256.0 * down_codes;
        $display("step %s %0d %0d %.2f %.2f %0d %.2f %.2f", name, at, step_up, 256.0 * up_codes, step_bound(up_codes),
                 step_down, 256.0 * down_codes, step_bound(down_codes));
        if (up_error > step_bound(up_codes) || up_error < -step_bound(up_codes))
            fail_case($sformatf("%s: coarse %0d step_up %0d, expected %.1f", name, at, step_up, 256.0 * up_codes));
        if (down_error > step_bound(down_codes) || down_error < -step_bound(down_codes))
            fail_case($sformatf("%s: coarse %0d step_down %0d, expected %.1f", name, at, step_down, 256.0 * down_codes));
    endtask

    int cycles;
    logic [15:0] norm_before;

    initial begin
        bank(4.9e6);
        #10000;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        if (busy || done || steps_valid || kdco_norm != 16'd10947)
            fail_case("reset state");

        // the logic bench's DCO: 4.9 MHz bands and 190 kHz a code
        if (ENV) begin
            gain_hz = 0.19e6;
            bank(4.9e6);
            measure(7'd64, 20 * (1 << WINDOW_LOG2));
            check_norm("env_190k");
            for (int c = 62; c <= 66; c++)
                check_steps("env_190k", 7'd64, c);
            $display("failures = %0d", failures);
            if (failures == 0)
                $display("PASS");
            $finish;
        end

        // bands of unequal steps about band 64, the step into it an MSB carry of 37 codes
        gain_hz = 250.0e3;
        set_step(61, 4.1e6);
        set_step(62, 3.5e6);
        set_step(63, 37.0 * 250.0e3);
        set_step(64, 4.6e6);
        set_step(65, 5.3e6);
        set_step(66, 6.0e6);
        cycles = 0;
        fork
            measure(7'd64, 20 * (1 << WINDOW_LOG2));
            while (!done) begin
                @(negedge clk);
                cycles++;
            end
        join
        $display("cycles %0d", cycles);
        check_norm("carry_250k");
        for (int c = 60; c <= 68; c++)
            check_steps("carry_250k", 7'd64, c);
        if (step_largest < 16'(int'(36.0 * 256.0)) || step_largest > 16'(int'(38.0 * 256.0)))
            fail_case($sformatf("largest step %0d", step_largest));

        // the codes were held in the expected order, each window once
        begin
            int expected [$];
            bit same;
            expected.push_back({7'd64, 7'd16});
            expected.push_back({7'd64, 7'd48});
            for (int c = 64 - BANDS; c <= 64 + BANDS; c++)
                expected.push_back({7'(c), 7'd32});
            same = requests.size() == expected.size();
            for (int k = 0; k < expected.size() && same; k++)
                same = requests[k] == expected[k];
            if (!same) begin
                fail_case("requested codes");
                foreach (requests[k])
                    $display("request %0d coarse %0d fine %0d", k, requests[k] >> 7, requests[k] & 127);
            end
        end

        // the plan's nominal gain, and the top of the measured range
        bank(4.9e6);
        gain_hz = 190.0e3;
        measure(7'd40, 20 * (1 << WINDOW_LOG2));
        check_norm("nominal_190k");
        check_steps("nominal_190k", 7'd40, 40);
        bank(5.2e6);
        gain_hz = 266.0e3;
        measure(7'd90, 20 * (1 << WINDOW_LOG2));
        check_norm("fast_266k");
        check_steps("fast_266k", 7'd90, 89);
        check_steps("fast_266k", 7'd90, 91);

        // a band next to the bottom of the bank: the windows below it are skipped
        bank(4.9e6);
        gain_hz = 230.0e3;
        set_step(0, 4.0e6);
        set_step(1, 5.5e6);
        measure(7'd1, 20 * (1 << WINDOW_LOG2));
        check_norm("bottom_230k");
        for (int c = 0; c <= 4; c++)
            check_steps("bottom_230k", 7'd1, c);

        // a fine bank that lowers the frequency fails and keeps the last gain
        norm_before = kdco_norm;
        gain_hz = -230.0e3;
        measure(7'd64, 20 * (1 << WINDOW_LOG2));
        if (!fail || kdco_norm != norm_before)
            fail_case($sformatf("inverted fine bank: fail %b kdco_norm %0d", fail, kdco_norm));
        gain_hz = 230.0e3;

        // a step next to the band that does not rise fails
        bank(4.9e6);
        set_step(64, -1.0e6);
        measure(7'd64, 20 * (1 << WINDOW_LOG2));
        if (!fail)
            fail_case("falling step not flagged");
        coarse = 7'd64;
        #1;
        if (steps_valid)
            fail_case("falling step marked valid");

        // a step further out that does not rise is left out of the table without a failure
        bank(4.9e6);
        set_step(65, -0.5e6);
        measure(7'd64, 20 * (1 << WINDOW_LOG2));
        if (fail)
            fail_case("falling step away from the band flagged");
        check_norm("away_230k");
        for (int c = 63; c <= 66; c++)
            check_steps("away_230k", 7'd64, c);

        // cancel in the middle of a window
        bank(4.9e6);
        band = 7'd50;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (3 << WINDOW_LOG2) @(negedge clk);
        if (!busy)
            fail_case("not busy during measurement");
        cancel = 1'b1;
        @(negedge clk);
        cancel = 1'b0;
        coarse = 7'd50;
        #1;
        if (busy || done || steps_valid)
            fail_case($sformatf("cancel: busy %b done %b steps_valid %b", busy, done, steps_valid));

        // unknown outputs
        if ((^{busy, done, fail, steps_valid, coarse_request, fine_request, kdco_norm, step_up, step_down, step_largest}) === 1'bx)
            fail_case("unknown output");

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

endmodule
