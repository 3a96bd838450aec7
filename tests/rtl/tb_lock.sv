`timescale 1ps/1fs

module tb_lock #(
    // 1: COUNT from the logic bench's DCO, counter and retiming at fixed codes in place of the model
    parameter bit ENV = 1'b0,
    parameter int COARSE = 60,
    parameter int FINE = 18,
    parameter int CYCLES = 4096
);

    localparam logic [23:0] FCW_30_75 = 24'd16121856;

    logic               clk;
    logic               rst_n = 1'b0;
    logic               enable = 1'b0;
    logic signed [16:0] phi = '0;
    logic               phi_valid = 1'b0;
    logic [7:0]         count;
    logic               count_valid = 1'b0;
    logic [23:0]        fcw = FCW_30_75;
    logic               clear = 1'b0;
    logic               locked, loss_of_lock, lost, count_ok;

    adpll_lock dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .phi(phi), .phi_valid(phi_valid),
        .count(count), .count_valid(count_valid), .fcw(fcw), .clear(clear),
        .locked(locked), .loss_of_lock(loss_of_lock), .lost(lost), .count_ok(count_ok)
    );

    int failures = 0;
    int losses = 0;

    always @(negedge clk)
        if (lost)
            losses++;

    // COUNT of a DCO whose phase advances by rate each cycle (5 integer and 19 fractional bits),
    // plus an injected offset
    longint dco_phase = 0;
    longint rate = longint'(FCW_30_75);
    int     offset = 0;
    int     slip_period = 0, slip_phase = 0;
    logic [7:0] env_count, count_held;

    generate
        if (ENV) begin : environment
            adpll_env env (.coarse(7'(COARSE)), .fine(64'((65'd1 << FINE) - 1)), .ref_clk(clk), .count(env_count));
            always @(negedge clk)
                count_held <= env_count;
            always @(posedge clk)
                count <= count_held;
        end else begin : model
            logic reference = 1'b0;
            always #3846 reference = !reference;
            assign clk = reference;
            always @(negedge clk) begin
                if (rst_n)
                    dco_phase = dco_phase + rate;
                if (slip_period > 0 && ++slip_phase >= slip_period) begin
                    slip_phase = 0;
                    offset++;
                end
                count = 8'((dco_phase >> 19) + offset);
            end
        end
    endgenerate

    // every window's difference, for the record
    always @(posedge clk)
        if (dut.window_end)
            $display("window %0d", dut.difference);

    task automatic fail_case(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    task automatic sample(input int value, input bit valid = 1'b1);
        @(negedge clk);
        phi = 17'(value);
        phi_valid = valid;
        @(posedge clk);
        #1;
    endtask

    task automatic expect_state(input string name, input bit expect_locked, input bit expect_sticky);
        if (locked !== expect_locked || loss_of_lock !== expect_sticky)
            fail_case($sformatf("%s: locked %b loss_of_lock %b, expected %b %b", name, locked, loss_of_lock,
                                expect_locked, expect_sticky));
        else
            $display("ok %s", name);
    endtask

    // good samples alternate in sign at the edge of the band
    task automatic good_run(input int cycles);
        for (int k = 0; k < cycles; k++)
            sample(k % 2 ? 204 : -204);
    endtask

    task automatic relock(input string name);
        good_run(64);
        expect_state(name, 1'b1, loss_of_lock);
    endtask

    int losses_before;

    initial begin
        #10000;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if (locked !== 1'b0 || loss_of_lock !== 1'b0 || lost !== 1'b0 || count_ok !== 1'b1)
            fail_case("reset state");
        enable = 1'b1;
        count_valid = 1'b1;

        // The logic bench's DCO at fixed codes, with FCW at its frequency from its tuning law. The
        // count check must hold while the landings sweep the period and the retiming aperture.
        if (ENV) begin
            fcw = 24'(longint'((3.700e9 + 123.457e3 + 4.9e6 * COARSE + 0.19e6 * FINE) / 130.0e6 * 524288.0 + 0.5));
            $display("fcw %0d", fcw);
            repeat (CYCLES)
                sample(0);
            expect_state("fixed codes", 1'b1, 1'b0);
            if (losses != 0 || !count_ok)
                fail_case("count check failed in lock");
            $display("failures = %0d", failures);
            if (failures == 0)
                $display("PASS");
            $finish;
        end

        // exactly 64 good samples lock and 63 do not, with 0.05 UI (204.8) the edge of good
        good_run(63);
        expect_state("63 good", 1'b0, 1'b0);
        sample(205);
        expect_state("205 is not good", 1'b0, 1'b0);
        good_run(63);
        sample(-205);
        expect_state("-205 is not good", 1'b0, 1'b0);
        good_run(63);
        expect_state("63 good again", 1'b0, 1'b0);
        sample(0);
        expect_state("64th good", 1'b1, 1'b0);

        // |phi| of exactly 0.25 UI is not bad, so four of them in eight keep lock
        sample(1024);
        sample(-1024);
        sample(1024);
        sample(-1024);
        good_run(4);
        expect_state("0.25 UI four times", 1'b1, 1'b0);

        // three bad in the last eight keep lock, the fourth loses it
        sample(1025);
        sample(0);
        sample(-1025);
        sample(0, 1'b0);
        sample(30000);
        good_run(3);
        expect_state("three of eight", 1'b1, 1'b0);
        losses_before = losses;
        sample(-4096);
        expect_state("fourth bad of eight", 1'b0, 1'b1);
        @(negedge clk);
        #1;
        if (losses != losses_before + 1)
            fail_case($sformatf("lost pulsed %0d times", losses - losses_before));

        // Lock returns after 64 good samples. The loss stays until cleared, and a clear in the
        // same cycle as a loss leaves it set.
        relock("relock");
        expect_state("sticky after relock", 1'b1, 1'b1);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        expect_state("cleared", 1'b1, 1'b0);
        for (int k = 0; k < 3; k++)
            sample(2000);
        @(negedge clk);
        clear = 1'b1;
        phi = 17'sd2000;
        phi_valid = 1'b1;
        @(posedge clk);
        #1;
        clear = 1'b0;
        expect_state("clear against a loss", 1'b0, 1'b1);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        relock("relock after clear");

        // A step of COUNT by 2 against the accumulator keeps lock and a step by 3 loses it, in
        // either direction. Each step shows in one window only.
        losses_before = losses;
        offset = offset + 2;
        good_run(600);
        expect_state("count +2", 1'b1, 1'b0);
        offset = offset - 2;
        good_run(600);
        expect_state("count -2", 1'b1, 1'b0);
        if (losses != losses_before)
            fail_case("count step of 2 lost lock");
        offset = offset + 3;
        good_run(257);
        expect_state("count +3", 1'b0, 1'b1);
        if (count_ok)
            fail_case("count_ok after +3");
        good_run(600);
        expect_state("relock after +3", 1'b1, 1'b1);
        offset = offset - 3;
        good_run(257);
        expect_state("count -3", 1'b0, 1'b1);
        good_run(600);
        expect_state("relock after -3", 1'b1, 1'b1);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;

        // A slip of one cycle every 128 puts exactly 2 in every 256-cycle window and one every 80
        // puts 3 or 4, which pins the window length.
        losses_before = losses;
        slip_period = 128;
        good_run(1200);
        slip_period = 0;
        expect_state("slip every 128 cycles", 1'b1, 1'b0);
        if (losses != losses_before)
            fail_case("slip every 128 cycles lost lock");
        slip_phase = 0;
        slip_period = 80;
        good_run(520);
        slip_period = 0;
        expect_state("slip every 80 cycles", 1'b0, 1'b1);
        good_run(600);
        expect_state("relock after slips", 1'b1, 1'b1);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;

        // the DCO a whole reference frequency away while the fractions still agree: lock is lost
        // within one window and never returns while the count disagrees
        rate = longint'(FCW_30_75) + (longint'(1) << 19);
        good_run(260);
        expect_state("one UI a cycle fast", 1'b0, 1'b1);
        for (int k = 0; k < 1024; k++) begin
            sample(0);
            if (locked)
                fail_case("locked while the count disagrees");
        end
        rate = longint'(FCW_30_75);
        good_run(600);
        expect_state("relock at the right frequency", 1'b1, 1'b1);

        // FCW written with the DCO left behind, as a host write would without a restart
        fcw = FCW_30_75 + (24'd1 << 19);
        good_run(260);
        expect_state("FCW 31.75 with the DCO at 30.75", 1'b0, 1'b1);
        fcw = FCW_30_75;
        good_run(600);
        expect_state("relock at FCW 30.75", 1'b1, 1'b1);

        // disable drops lock without a loss
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        losses_before = losses;
        enable = 1'b0;
        sample(0);
        expect_state("disabled", 1'b0, 1'b0);
        if (losses != losses_before)
            fail_case("disable pulsed lost");

        if ((^{locked, loss_of_lock, lost, count_ok}) === 1'bx)
            fail_case("unknown output");
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

endmodule
