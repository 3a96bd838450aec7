`timescale 1ps/1fs

module tb_regs #(
    // the FCW reset value the testbench expects, changed to show that a wrong one fails
    parameter logic [23:0] EXPECT_FCW_RESET = 24'd15728640
);

    localparam real REF_PERIOD = 1.0e12 / 130.0e6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;

    logic               enable, restart, dither_enable, fcw_write;
    logic [1:0]         mode;
    logic [23:0]        fcw;
    logic signed [2:0]  alpha_shift, rho_shift;
    logic [3:0]         dco_trim;
    logic [6:0]         manual_coarse, manual_fine;

    logic [6:0]         coarse = 7'd93, fine_code = 7'd17;
    logic               locked = 1'b0, loss_of_lock = 1'b0, cal_done = 1'b0, band_fail = 1'b0, kres_fail = 1'b0;
    logic [3:0]         seq_state = 4'd6;
    logic [11:0]        kres = 12'd1203;
    logic signed [31:0] mon_mean = -32'sd29987;
    logic [31:0]        mon_rms = 32'd41234;

    adpll_regs #(
        .ENABLE_RESET(1'b0), .MODE_RESET(2'd1), .DITHER_RESET(1'b1), .FCW_RESET(24'd15728640),
        .ALPHA_RESET(-3'sd1), .RHO_RESET(3'sd2), .TRIM_RESET(4'd11), .COARSE_RESET(7'd40), .FINE_RESET(7'd12)
    ) dut (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .mode(mode), .restart(restart), .dither_enable(dither_enable),
        .fcw(fcw), .fcw_write(fcw_write), .alpha_shift(alpha_shift), .rho_shift(rho_shift),
        .dco_trim(dco_trim), .manual_coarse(manual_coarse), .manual_fine(manual_fine),
        .coarse(coarse), .fine_code(fine_code), .locked(locked), .loss_of_lock(loss_of_lock),
        .cal_done(cal_done), .band_fail(band_fail), .kres_fail(kres_fail), .seq_state(seq_state),
        .kres(kres), .mon_mean(mon_mean), .mon_rms(mon_rms)
    );

    always #(REF_PERIOD / 2.0) clk = !clk;

    int failures = 0;

    task automatic expect_equal(input string name, input logic [31:0] value, input logic [31:0] expected);
        if (value !== expected) begin
            failures++;
            $display("FAIL %s: %h, expected %h", name, value, expected);
        end else begin
            $display("ok %s: %h", name, value);
        end
    endtask

    // pulses seen on the register outputs
    int restarts = 0, fcw_writes = 0;
    always @(posedge clk) begin
        restarts   += restart;
        fcw_writes += fcw_write;
    end

    // one APB3 transfer, setup then access, sampled on the edge that ends the access phase
    task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] data,
                            output logic [31:0] read_data, output logic error);
        @(negedge clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(negedge clk);
        penable = 1'b1;
        @(posedge clk);
        if (pready !== 1'b1) begin
            failures++;
            $display("FAIL pready %b", pready);
        end
        read_data = prdata;
        error     = pslverr;
        @(negedge clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        pwdata  = 'x;
    endtask

    task automatic write(input string name, input logic [7:0] address, input logic [31:0] data,
                         input logic expect_error);
        logic [31:0] ignored;
        logic        error;
        transfer(1'b1, address, data, ignored, error);
        expect_equal({name, " pslverr"}, 32'(error), 32'(expect_error));
    endtask

    task automatic read(input string name, input logic [7:0] address, input logic [31:0] expected,
                        input logic expect_error);
        logic [31:0] data;
        logic        error;
        transfer(1'b0, address, '0, data, error);
        expect_equal({name, " pslverr"}, 32'(error), 32'(expect_error));
        if (!expect_error)
            expect_equal(name, data, expected);
    endtask

    initial begin
        #(2.3 * REF_PERIOD);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // reset values from the parameters, on the outputs and read back
        expect_equal("reset fcw", 32'(fcw), 32'(EXPECT_FCW_RESET));
        expect_equal("reset outputs", {enable, mode, dither_enable, alpha_shift, rho_shift, dco_trim,
                                       manual_coarse, manual_fine},
                     32'({1'b0, 2'd1, 1'b1, 3'b111, 3'd2, 4'd11, 7'd40, 7'd12}));
        read("reset CTRL", 8'h00, 32'h0000_0012, 1'b0);
        read("reset FCW", 8'h04, 32'(EXPECT_FCW_RESET), 1'b0);
        read("reset LOOP", 8'h08, 32'h0000_0b27, 1'b0);
        read("CODES in use", 8'h0c, 32'h0000_115d, 1'b0);
        read("reset STATUS", 8'h10, 32'h0000_0600, 1'b0);
        read("KRES", 8'h14, 32'd1203, 1'b0);
        read("MON_MEAN", 8'h18, -32'sd29987, 1'b0);
        read("MON_RMS", 8'h1c, 32'd41234, 1'b0);

        // FCW written while disabled changes the word without a restart
        write("FCW while disabled", 8'h04, 32'hff_fb_00_01, 1'b0);
        read("FCW", 8'h04, 32'h00_fb_00_01, 1'b0);
        repeat (3) @(posedge clk);
        expect_equal("fcw_write while disabled", 32'(fcw_writes), 0);

        // CTRL, restart clears itself after one cycle
        write("CTRL", 8'h00, 32'h0000_0019, 1'b0);
        repeat (3) @(posedge clk);
        expect_equal("restart pulses", 32'(restarts), 1);
        expect_equal("CTRL outputs", {enable, mode, dither_enable}, 32'b1_00_1);
        read("CTRL restart reads 0", 8'h00, 32'h0000_0011, 1'b0);
        write("CTRL hold", 8'h00, 32'h0000_0005, 1'b0);
        expect_equal("CTRL hold outputs", {enable, mode, dither_enable}, 32'b1_10_0);
        repeat (3) @(posedge clk);
        expect_equal("no restart without the bit", 32'(restarts), 1);

        // FCW written while enabled restarts the sequencer once
        write("FCW while enabled", 8'h04, 32'd16121856, 1'b0);
        repeat (3) @(posedge clk);
        expect_equal("fcw_write pulses", 32'(fcw_writes), 1);
        expect_equal("fcw", 32'(fcw), 32'd16121856);

        // LOOP fields and their signs
        write("LOOP", 8'h08, 32'h0000_0563, 1'b0);
        expect_equal("LOOP outputs", {alpha_shift, rho_shift, dco_trim}, 32'({3'd3, 3'b110, 4'd5}));
        read("LOOP", 8'h08, 32'h0000_0563, 1'b0);

        // manual codes are written, the codes in use are read
        write("CODES", 8'h0c, 32'h0000_4005, 1'b0);
        expect_equal("manual codes", {manual_coarse, manual_fine}, 32'({7'd5, 7'd64}));
        read("CODES reads the codes in use", 8'h0c, 32'h0000_115d, 1'b0);

        // reserved values are refused and change nothing
        write("fine code 65", 8'h0c, 32'h0000_4106, 1'b1);
        expect_equal("manual codes kept", {manual_coarse, manual_fine}, 32'({7'd5, 7'd64}));
        write("mode 3", 8'h00, 32'h0000_0017, 1'b1);
        expect_equal("CTRL kept", {enable, mode, dither_enable}, 32'b1_10_0);
        repeat (3) @(posedge clk);
        expect_equal("no restart from a refused write", 32'(restarts), 1);

        // read-only and unmapped addresses
        write("KRES is read-only", 8'h14, 32'd1, 1'b1);
        write("MON_MEAN is read-only", 8'h18, 32'd1, 1'b1);
        write("MON_RMS is read-only", 8'h1c, 32'd1, 1'b1);
        read("unmapped read", 8'h20, '0, 1'b1);
        write("unmapped write", 8'h24, 32'hffff_ffff, 1'b1);
        write("misaligned write", 8'h05, 32'd1, 1'b1);
        read("misaligned read", 8'h01, '0, 1'b1);
        read("FCW after refused writes", 8'h04, 32'd16121856, 1'b0);

        // status bits
        locked    = 1'b1;
        cal_done  = 1'b1;
        band_fail = 1'b1;
        kres_fail = 1'b1;
        seq_state = 4'd9;
        read("STATUS", 8'h10, 32'h0000_091d, 1'b0);

        // loss of lock is sticky and cleared by writing 1
        locked = 1'b0;
        @(negedge clk);
        loss_of_lock = 1'b1;
        @(negedge clk);
        loss_of_lock = 1'b0;
        repeat (3) @(negedge clk);
        read("loss of lock held", 8'h10, 32'h0000_091e, 1'b0);
        write("STATUS write 0", 8'h10, 32'h0000_0000, 1'b0);
        read("loss of lock kept by 0", 8'h10, 32'h0000_091e, 1'b0);
        write("STATUS write 1", 8'h10, 32'h0000_0002, 1'b0);
        read("loss of lock cleared", 8'h10, 32'h0000_091c, 1'b0);

        // a new loss in the cycle of the clear wins
        loss_of_lock = 1'b1;
        write("STATUS clear during a loss", 8'h10, 32'h0000_0002, 1'b0);
        loss_of_lock = 1'b0;
        read("loss of lock set wins", 8'h10, 32'h0000_091e, 1'b0);

        // idle bus reads as zero
        @(negedge clk);
        expect_equal("idle prdata", prdata, '0);
        expect_equal("idle pslverr", 32'(pslverr), 0);

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "tb_regs failed");
        $finish;
    end

endmodule
