`timescale 1ps/1fs

module tb_mon #(
    // expectations from another FCW than the one applied, or an unknown sample in the first
    // window, to show that the checks can fail
    parameter bit WRONG_PERIOD = 1'b0,
    parameter bit UNKNOWN_SAMPLE = 1'b0
);

    localparam real REF_PERIOD = 1.0e12 / 130.0e6;
    localparam logic [23:0] FCW_30_75 = 24'd16121856;
    localparam logic [23:0] FCW_31_54 = 24'd16536044;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic signed [16:0] phi = '0;
    logic               phi_valid = 1'b0;
    logic [23:0]        fcw = FCW_30_75;
    logic signed [31:0] mean_fs;
    logic [31:0]        rms_fs;
    logic               update;

    adpll_mon dut (
        .clk(clk), .rst_n(rst_n), .phi(phi), .phi_valid(phi_valid), .fcw(fcw),
        .mean_fs(mean_fs), .rms_fs(rms_fs), .update(update)
    );

    always #(REF_PERIOD / 2.0) clk = !clk;

    int failures = 0;
    int cycle = 0;
    int last_update = -1;
    int spacing = 0;
    always @(posedge clk) begin
        cycle++;
        if (update) begin
            spacing = cycle - last_update;
            last_update = cycle;
        end
    end

    function automatic real period_fs(input logic [23:0] word);
        return 1.0e15 / (130.0e6 * word / 2.0 ** 19);
    endfunction

    // one window of 256 valid samples from values, with a junk sample on a hold cycle every gap
    // samples; Icarus takes no queue as a task argument
    int values[$];
    task automatic window(input string name, input int gap, input real limit_fs);
        real sum, squares, period, mean_expected, rms_expected;
        int  index;
        sum = 0.0;
        squares = 0.0;
        index = 0;
        while (index < 256) begin
            @(negedge clk);
            if (gap > 0 && index % gap == gap - 1 && !phi_valid) begin
                phi       = 17'sh0ffff;
                phi_valid = 1'b0;
                @(negedge clk);
            end
            phi       = 17'(values[index % values.size()]);
            phi_valid = 1'b1;
            if (UNKNOWN_SAMPLE && index == 100 && name == "static 30 ps")
                phi = 'x;
            sum      += values[index % values.size()];
            squares  += real'(values[index % values.size()]) ** 2;
            index++;
        end
        @(negedge clk);
        phi_valid = 1'b0;
        phi       = 17'sh0aaaa;

        period = period_fs(WRONG_PERIOD ? 24'd15728640 : fcw);
        mean_expected = sum / 256.0 / 4096.0 * period;
        rms_expected  = $sqrt(squares / 256.0) / 4096.0 * period;
        @(posedge update);
        #1;
        if ($isunknown({mean_fs, rms_fs})) begin
            failures++;
            $display("FAIL %s: unknown result", name);
        end else if ($abs(mean_fs - mean_expected) > limit_fs || $abs(rms_fs - rms_expected) > limit_fs) begin
            failures++;
            $display("FAIL %s: mean %0d fs rms %0d fs, expected %.1f and %.1f", name, mean_fs, rms_fs,
                     mean_expected, rms_expected);
        end else begin
            $display("ok %s: mean %0d fs rms %0d fs, expected %.1f and %.1f", name, mean_fs, rms_fs,
                     mean_expected, rms_expected);
        end
    endtask

    int offset_30ps;
    int pattern[$];
    initial begin
        #(3.3 * REF_PERIOD);
        rst_n = 1'b1;
        repeat (80) @(posedge clk);

        // static 30 ps at FCW 30.75 reads 30 ps
        offset_30ps = $rtoi(30000.0 / period_fs(FCW_30_75) * 4096.0 + 0.5);
        values = '{offset_30ps};
        window("static 30 ps", 0, 4.0);
        if ($abs(real'(mean_fs) - 30000.0) > 1000.0 || $abs(real'(rms_fs) - 30000.0) > 1000.0) begin
            failures++;
            $display("FAIL static 30 ps: more than 1 ps off");
        end

        // an uneven pattern and its negative
        pattern = '{410, -1229, 82, 2048, -2047, 7, -300, 1500};
        values = pattern;
        window("pattern", 0, 4.0);
        foreach (values[k])
            values[k] = -values[k];
        window("negated pattern", 0, 4.0);

        // hold cycles between samples are skipped
        values = pattern;
        window("pattern with gaps", 5, 4.0);

        // the results follow FCW
        fcw = FCW_31_54;
        repeat (80) @(posedge clk);
        values = '{offset_30ps};
        window("static at FCW 31.54", 0, 4.0);

        // the acquisition range ends
        values = '{-65536};
        window("at -16 UI", 0, 8.0);
        values = '{65535, 65535, 65535, -65536};
        window("near +16 UI", 0, 8.0);

        // with samples on every cycle a window ends every 256 cycles
        values = pattern;
        window("spacing", 0, 4.0);
        phi_valid = 1'b1;
        repeat (2) @(posedge update);
        @(posedge clk);
        #1;
        if (spacing != 256) begin
            failures++;
            $display("FAIL update spacing %0d cycles", spacing);
        end else begin
            $display("ok update spacing %0d cycles", spacing);
        end

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "tb_mon failed");
        $finish;
    end

endmodule
