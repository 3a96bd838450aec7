`timescale 1ps/1fs

module tb_tdc;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        codes_valid = 1'b1;
    logic [12:0] tc;
    logic [7:0]  tr, tf;
    logic [11:0] kres = 12'd940;
    logic signed [16:0] t_rise, t_fall;
    logic [3:0]  residue_rise, residue_fall;
    logic [3:0]  tap_rise, tap_fall, boundaries;
    logic        valid, miss;
    logic [2:0]  dither_code = '0;
    logic [7:0]  delay0 = 8'd3, delay1 = 8'd5, delay2 = 8'd9;
    logic [9:0]  dither_shift;

    adpll_tdc dut (
        .clk(clk), .rst_n(rst_n), .codes_valid(codes_valid), .tc(tc), .tr(tr), .tf(tf), .kres(kres),
        .dither_code(dither_code), .dither_delay0(delay0), .dither_delay1(delay1), .dither_delay2(delay2),
        .tap_rise(tap_rise), .tap_fall(tap_fall), .boundaries(boundaries), .residue_rise(residue_rise),
        .residue_fall(residue_fall), .t_rise(t_rise), .t_fall(t_fall), .dither_shift(dither_shift), .valid(valid),
        .miss(miss)
    );

    // CKV edges in a sampled code, for the K_res count's period in taps
    function automatic int edges(input logic [12:0] code);
        edges = 0;
        for (int k = 1; k < 13; k++)
            edges += code[k] != code[k-1];
    endfunction

    always #500 clk = !clk;

    int failures = 0;

    // the rebuilt TDC: 9 sampled taps and 16 arbiters an array
    logic [8:0]  tc9;
    logic [15:0] tr16, tf16;
    logic signed [16:0] t_rise9, t_fall9;
    logic [4:0]  residue_rise9, residue_fall9;
    logic [3:0]  tap_rise9, tap_fall9;
    logic        valid9, miss9;
    adpll_tdc #(.TAPS(9), .FINE_STAGES(16)) rebuilt (
        .clk(clk), .rst_n(rst_n), .codes_valid(codes_valid), .tc(tc9), .tr(tr16), .tf(tf16), .kres(12'd2030),
        .tap_rise(tap_rise9), .tap_fall(tap_fall9), .residue_rise(residue_rise9), .residue_fall(residue_fall9),
        .t_rise(t_rise9), .t_fall(t_fall9), .dither_shift(), .valid(valid9), .miss(miss9)
    );

    task automatic check9(input string name, input logic [8:0] coarse, input logic [15:0] rise, input logic [15:0] fall,
                          input bit expect_valid, input int expect_rise, input int expect_fall);
        tc9 = coarse;
        tr16 = rise;
        tf16 = fall;
        @(posedge clk);
        #1;
        if ((^{t_rise9, t_fall9, valid9, miss9}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output", name);
        end else if (valid9 !== expect_valid || miss9 !== (!expect_valid)) begin
            failures++;
            $display("FAIL %s: valid %b miss %b", name, valid9, miss9);
        end else if (expect_valid && (t_rise9 != expect_rise || t_fall9 != expect_fall)) begin
            failures++;
            $display("FAIL %s: t_rise %0d t_fall %0d, expected %0d and %0d", name, t_rise9, t_fall9, expect_rise,
                     expect_fall);
        end else begin
            $display("ok %s", name);
        end
    endtask


    // expected offsets in fine steps with 8 fractional bits
    task automatic check(input string name, input logic [12:0] coarse, input logic [7:0] rise, input logic [7:0] fall,
                         input bit expect_valid, input int expect_rise, input int expect_fall);
        tc = coarse;
        tr = rise;
        tf = fall;
        @(posedge clk);
        #1;
        if ((^{t_rise, t_fall, valid, miss}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output", name);
        end else if (valid !== expect_valid || miss !== (!expect_valid)) begin
            failures++;
            $display("FAIL %s: valid %b miss %b", name, valid, miss);
        end else if (expect_valid && (t_rise != expect_rise || t_fall != expect_fall)) begin
            failures++;
            $display("FAIL %s: t_rise %0d t_fall %0d, expected %0d and %0d", name, t_rise, t_fall, expect_rise, expect_fall);
        end else if (boundaries !== 4'(edges(coarse))) begin
            failures++;
            $display("FAIL %s: %0d boundaries, expected %0d", name, boundaries, edges(coarse));
        end else begin
            $display("ok %s", name);
        end
        // the model's decoding knows neither the dither nor another K_res
        if (expect_valid && dither_shift == 8'd0 && kres == 12'd940)
            $display("reading %0d %0d %0d %0d %0d %0d", tap_rise, residue_rise, t_rise, tap_fall, residue_fall, t_fall);
    endtask

    initial begin
        tc = '0;
        tr = '0;
        tf = '0;
        tc9 = '0;
        tr16 = '0;
        tf16 = '0;
        #1200;
        rst_n = 1'b1;

        // CKV low at tap 0, rise first seen at tap 2 and fall at tap 4; a residue code is read at
        // the middle of its step
        check("low at tap 0", 13'b1_1100_0000_1100, 8'b0000_0011, 8'b0000_0001,
              1'b1, 940 * 2 - 2 * 256 - 128, 940 * 4 - 1 * 256 - 128);

        // CKV high at tap 0, fall first
        check("high at tap 0", 13'b1_1000_0001_1111, 8'b0000_0111, 8'b0000_0000,
              1'b1, 940 * 11 - 3 * 256 - 128, 940 * 5 - 128);

        // no bubble filter: a lone 0 inside a run is read as a one-tap low run
        check("bubble read raw", 13'b1_1000_0001_1011, 8'b0000_0111, 8'b0000_0000,
              1'b1, 940 * 3 - 3 * 256 - 128, 940 * 2 - 128);
        // the bubble's two boundaries count with the two edges
        if (boundaries !== 4'd4) begin
            failures++;
            $display("FAIL bubble read raw: %0d boundaries, expected 4", boundaries);
        end

        // a CKV high phase caught by one tap, rise at tap 6 and fall at tap 7
        check("one-tap high run", 13'b0_0000_0100_0000, 8'b0000_0011, 8'b0000_0001,
              1'b1, 940 * 6 - 2 * 256 - 128, 940 * 7 - 256 - 128);

        // the first boundary of each kind wins over a later one
        check("first boundaries", 13'b0_1100_0100_0000, 8'b0000_0011, 8'b0000_0001,
              1'b1, 940 * 6 - 2 * 256 - 128, 940 * 7 - 256 - 128);

        check("bubble in residue", 13'b1_1000_0001_1111, 8'b0010_0101, 8'b0000_0000,
              1'b1, 940 * 11 - 3 * 256 - 128, 940 * 5 - 128);

        // swapped residues must move the answer
        check("swapped residues", 13'b1_1000_0001_1111, 8'b0000_0000, 8'b0000_0111,
              1'b1, 940 * 11 - 128, 940 * 5 - 3 * 256 - 128);

        // the Vernier's offset takes an edge just before tap 1 below zero, which must not clamp
        check("below zero", 13'b0_0000_0111_1110, 8'b0011_1111, 8'b0000_0001,
              1'b1, 940 - 6 * 256 - 128, 940 * 7 - 256 - 128);

        // edges at the last tap
        check("last tap", 13'b0_1111_1111_1111, 8'b0000_0001, 8'b0000_0011,
              1'b0, 0, 0);
        check("rise at the last tap", 13'b1_0000_0011_1111, 8'b0000_0001, 8'b0000_0011,
              1'b1, 940 * 12 - 256 - 128, 940 * 6 - 2 * 256 - 128);

        // no edge in the window
        check("no edge", 13'h1fff, 8'h00, 8'h00, 1'b0, 0, 0);

        // The dither delays REF, so each code adds its bits' learnt delays (6 fractional bits) back
        // to both readings. The code is taken with the codes of its own conversion.
        for (int code = 0; code < 8; code++) begin
            int delay;
            delay = (code[0] ? 3 : 0) + (code[1] ? 5 : 0) + (code[2] ? 9 : 0);
            dither_code = 3'(code);
            check($sformatf("dither code %0d", code), 13'b1_1100_0000_1100, 8'b0000_0011, 8'b0000_0001,
                  1'b1, 940 * 2 - 2 * 256 - 128 + 4 * delay, 940 * 4 - 1 * 256 - 128 + 4 * delay);
            if (dither_shift !== 10'(delay)) begin
                failures++;
                $display("FAIL dither code %0d: shift %0d, expected %0d", code, dither_shift, delay);
            end
        end

        // a new delay reaches the reading without a new code
        delay2 = 8'd40;
        check("new delay", 13'b1_1100_0000_1100, 8'b0000_0011, 8'b0000_0001,
              1'b1, 940 * 2 - 2 * 256 - 128 + 4 * 48, 940 * 4 - 1 * 256 - 128 + 4 * 48);

        // the largest delays with the edge at the last tap
        delay0 = 8'd255;
        delay1 = 8'd255;
        delay2 = 8'd255;
        check("largest delays", 13'b1_0000_0011_1111, 8'b0000_0001, 8'b0000_0011,
              1'b1, 940 * 12 - 256 - 128 + 4 * 765, 940 * 6 - 2 * 256 - 128 + 4 * 765);

        // K_res moves the reading by itself
        dither_code = '0;
        kres = 12'd1203;
        check("new K_res", 13'b1_1100_0000_1100, 8'b0000_0011, 8'b0000_0001,
              1'b1, 1203 * 2 - 2 * 256 - 128, 1203 * 4 - 1 * 256 - 128);

        // 9 taps of about 70 ps see one-tap runs of either phase, and residues up to 16
        check9("9 taps one-tap high run", 9'b0_0000_1000, 16'h00ff, 16'h0003,
               1'b1, 2030 * 3 - 8 * 256 - 128, 2030 * 4 - 2 * 256 - 128);
        check9("9 taps one-tap low run", 9'b1_1110_1111, 16'hffff, 16'h0000,
               1'b1, 2030 * 5 - 16 * 256 - 128, 2030 * 4 - 128);
        check9("9 taps rise at the last tap", 9'b1_0000_0111, 16'h7fff, 16'h0001,
               1'b1, 2030 * 8 - 15 * 256 - 128, 2030 * 3 - 256 - 128);
        check9("9 taps no rise", 9'b0_0000_0111, 16'h0001, 16'h0001, 1'b0, 0, 0);

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "tb_tdc failed");
        $finish;
    end

endmodule
