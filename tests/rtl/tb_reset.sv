`timescale 1ps/1fs

module tb_reset;

    localparam logic [6:0]  COARSE = 7'd60;
    localparam logic [18:0] FINE = 19'd75366;

    logic        rst_n;
    logic        ref_clk, ckv;
    logic [adpll::TDC_TAPS-1:0]     tc_model, tc;
    logic [adpll::TDC_ARBITERS-1:0] tr_model, tf_model, tn_model, tr, tf, tn;
    logic [7:0]                     count_model, count;
    logic                           dco_start, product_dco_start;

    logic [6:0]         coarse, fine_code;
    logic [63:0]        fine;
    logic signed [16:0] phi;
    logic               phi_valid;
    logic [11:0]        kres;
    logic [15:0]        tfine;
    logic               kres_busy, kres_done, kres_range, kres_drift, tdc_miss, aperture;
    logic [2:0]         dither;
    logic [3:0]         dco_trim;
    logic               locked;
    logic [31:0]        prdata;
    logic               pready, pslverr;
    logic [89:0]        dout;

    adpll_env #(.SEED(3)) env (
        .coarse(coarse), .fine(fine), .ref_clk(ref_clk), .ckv(ckv),
        .tc(tc_model), .tr(tr_model), .tf(tf_model), .tn(tn_model), .count(count_model)
    );

    // every input is unknown while reset is asserted
    assign tc    = rst_n ? tc_model : 'x;
    assign tr    = rst_n ? tr_model : 'x;
    assign tf    = rst_n ? tf_model : 'x;
    assign tn    = rst_n ? tn_model : 'x;
    assign count = rst_n ? count_model : 'x;

    adpll_core #(.COARSE(COARSE), .FINE(FINE), .START_OFFSET(25'sd131072), .MODE(adpll::START_ACQUIRE)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .tc(tc), .tr(tr), .tf(tf), .tn(tn), .count(count),
        .track(1'b0), .hold(1'b0), .calibrate(1'b0),
        .coarse(coarse), .fine(fine), .fine_code(fine_code), .phi(phi), .phi_valid(phi_valid),
        .kres(kres), .tfine(tfine), .kres_busy(kres_busy), .kres_done(kres_done),
        .kres_range(kres_range), .kres_drift(kres_drift), .tdc_miss(tdc_miss), .aperture(aperture),
        .dither(dither), .dco_trim(), .locked(), .prdata(), .pready(), .pslverr(), .dco_start(dco_start)
    );

    // the product's start-up sequence with its registers, APB idle
    logic [6:0]  product_coarse;
    logic [63:0] product_fine;
    logic [2:0]  product_dither;
    logic [6:0]  product_fine_code;
    logic signed [16:0] product_phi;
    logic        product_phi_valid;
    logic [11:0] product_kres;
    logic [15:0] product_tfine;
    logic [5:0]  product_flags;
    adpll_core product (
        .ref_clk(ref_clk), .rst_n(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h00),
        .pwdata(32'h0), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .tc(tc), .tr(tr), .tf(tf), .tn(tn), .count(count),
        .coarse(product_coarse), .fine(product_fine), .dither(product_dither), .dco_trim(dco_trim),
        .fine_code(product_fine_code), .phi(product_phi), .phi_valid(product_phi_valid),
        .kres(product_kres), .tfine(product_tfine), .kres_busy(product_flags[0]),
        .kres_done(product_flags[1]), .kres_range(product_flags[2]), .kres_drift(product_flags[3]),
        .tdc_miss(product_flags[4]), .aperture(product_flags[5]), .locked(locked),
        .dco_start(product_dco_start)
    );

    // din and dout split into words in bit order, as d_cosim sees them
    adpll_cosim #(.COARSE(COARSE), .FINE(FINE), .START_OFFSET(25'sd131072)) wrapper (
        .din_upper({rst_n, ref_clk, count, tn[7:3]}),
        .din_lower({tn[2:0], tf, tr, tc}),
        .dout_upper(dout[89:64]),
        .dout_middle(dout[63:32]),
        .dout_lower(dout[31:0])
    );

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit moved = 1'b0;

    function automatic bit unknown_output();
        return (^{coarse, fine, fine_code, phi, phi_valid, kres, tfine,
                  kres_busy, kres_done, kres_range, kres_drift, tdc_miss, aperture, dither, dout,
                  product_coarse, product_fine, product_dither, product_fine_code, product_phi,
                  product_phi_valid, product_kres, product_tfine, product_flags, dco_trim, locked,
                  prdata, pready, pslverr, dco_start, product_dco_start}) === 1'bx;
    endfunction

    // outputs are checked on both clock edges
    task automatic watch(input int half_cycles, input string phase);
        repeat (half_cycles) begin
            @(ref_clk);
            #100;
            checks++;
            if (rst_n && fine_code != 7'd18)
                moved = 1'b1;
            if (unknown_output()) begin
                failures++;
                unknown_outputs++;
                $display("FAIL unknown output %s at %0.3f ns", phase, $realtime / 1000.0);
            end
        end
    endtask

    task automatic expect_presets(input string phase);
        if (coarse !== COARSE || fine_code !== 7'd18 || fine !== 64'h3ffff || dout[73:67] !== COARSE
            || dout[66:3] !== 64'h3ffff || dout[89:74] !== 16'h0000 || dout[2:0] !== 3'b000
            || dither !== 3'b000 || dco_start !== 1'b0) begin
            failures++;
            $display("FAIL codes are not the presets %s: coarse %0d fine %0d", phase, coarse, fine_code);
        end
    endtask

    // reset is asserted by an event at time zero, as at power-up
    initial begin
        rst_n = 1'b0;
        #1.0;
        if (unknown_output()) begin
            failures++;
            unknown_outputs++;
            $display("FAIL unknown output at time zero in reset");
        end
        watch(20, "in reset");
        expect_presets("in reset");

        rst_n = 1'b1;
        watch(600, "after reset");
        if (!phi_valid) begin
            failures++;
            $display("FAIL the loop did not run after reset");
        end
        if (!moved) begin
            failures++;
            $display("FAIL codes never left the presets after the start offset");
        end

        // reset again in the middle of a cycle
        @(posedge ref_clk);
        #2500;
        rst_n = 1'b0;
        #1.0;
        expect_presets("right after a second reset");
        watch(10, "in the second reset");
        rst_n = 1'b1;
        watch(200, "after the second reset");

        if (product.seq_state == adpll::STATE_IDLE) begin
            failures++;
            $display("FAIL the start-up sequence did not leave idle");
        end
        $display("%0d output checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

endmodule
