`timescale 1ps/1fs

module tb_logic_band;

    // bands in FCW units, linear in the code
    real base = 28.0;
    real step = 0.04;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [23:0] fcw = '0;
    logic [7:0]  count = '0;
    logic [6:0]  coarse;
    logic        busy, done, fail;
    real         phase = 0.0;

    adpll_band dut (
        .clk(clk), .rst_n(rst_n), .start(start), .fcw(fcw), .count(count), .count_valid(1'b1),
        .coarse(coarse), .busy(busy), .done(done), .fail(fail)
    );

    always #3846 clk = !clk;

    // counter of a DCO at the code under test
    always @(posedge clk) begin
        phase += base + step * real'(dut.coarse);
        count <= 8'($rtoi($floor(phase)) % 256);
    end

    int failures = 0;

    task automatic search(input real target, input real bank_base, input int expected, input bit expect_fail);
        base = bank_base;
        fcw = 24'($rtoi(target * 524288.0 + 0.5));
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        @(posedge clk);
        wait (done);
        $display("target %0.4f, bank %0.2f to %0.2f: band %0d, fail %0d", target, base, base + 127.0 * step,
                 coarse, fail);
        if (coarse != 7'(expected) || fail != expect_fail) begin
            failures++;
            $display("FAIL expected band %0d and fail %0d", expected, expect_fail);
        end
    endtask

    initial begin
        #20000;
        rst_n = 1'b1;
        // nearest centre on either side of a band edge
        search(30.75, 28.0, 69, 1'b0);
        search(30.738, 28.0, 68, 1'b0);
        search(30.013, 26.0, 100, 1'b0);
        // just inside each end and beyond it
        search(27.97, 28.0, 0, 1'b0);
        search(27.9, 28.0, 0, 1'b1);
        search(31.07, 26.0, 127, 1'b0);
        search(31.15, 26.0, 127, 1'b1);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

endmodule
