`timescale 1ps/1fs

module adpll_tdc #(
    parameter int TAPS = 13,
    parameter int FINE_STAGES = 8,
    parameter int TIME_WIDTH = 17,
    localparam int TAP_WIDTH = $clog2(TAPS),
    localparam int RESIDUE_WIDTH = $clog2(FINE_STAGES + 1)
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          codes_valid,
    input  logic [TAPS-1:0]               tc,
    input  logic [FINE_STAGES-1:0]        tr,
    input  logic [FINE_STAGES-1:0]        tf,
    input  logic [11:0]                   kres,
    // left open they read as no dither
    input  logic [2:0]                    dither_code = '0,
    input  logic [7:0]                    dither_delay0 = '0,
    input  logic [7:0]                    dither_delay1 = '0,
    input  logic [7:0]                    dither_delay2 = '0,
    output logic [TAP_WIDTH-1:0]          tap_rise,
    output logic [TAP_WIDTH-1:0]          tap_fall,
    // CKV edges anywhere in the sampled code, which the K_res count uses to find the period in taps
    output logic [TAP_WIDTH-1:0]          boundaries,
    output logic [RESIDUE_WIDTH-1:0]      residue_rise,
    output logic [RESIDUE_WIDTH-1:0]      residue_fall,
    output logic signed [TIME_WIDTH-1:0]  t_rise,
    output logic signed [TIME_WIDTH-1:0]  t_fall,
    output logic [9:0]                    dither_shift,
    output logic [2:0]                    dither_applied,
    output logic                          valid,
    output logic                          miss
);

    function automatic logic [RESIDUE_WIDTH-1:0] ones(input logic [FINE_STAGES-1:0] code);
        ones = '0;
        for (int i = 0; i < FINE_STAGES; i++)
            ones = ones + RESIDUE_WIDTH'(code[i]);
    endfunction

    // First boundary of each kind in the raw sampler code, the rule that selected the stop. No
    // bubble filter: it erased CKV runs caught by a single tap.
    logic [TAP_WIDTH-1:0] coarse_rise, coarse_fall;
    logic                 found_rise, found_fall;
    always_comb begin
        coarse_rise = '0;
        coarse_fall = '0;
        found_rise  = 1'b0;
        found_fall  = 1'b0;
        for (int k = TAPS - 1; k >= 1; k--) begin
            if (!tc[k-1] && tc[k]) begin
                coarse_rise = TAP_WIDTH'(k);
                found_rise  = 1'b1;
            end
            if (tc[k-1] && !tc[k]) begin
                coarse_fall = TAP_WIDTH'(k);
                found_fall  = 1'b1;
            end
        end
    end

    // every boundary of either kind, bubbles included
    logic [TAP_WIDTH-1:0] boundary_count;
    always_comb begin
        boundary_count = '0;
        for (int k = 1; k < TAPS; k++)
            boundary_count = boundary_count + TAP_WIDTH'(tc[k-1] ^ tc[k]);
    end

    // delay of the applied dither code, fine steps with 6 fractional bits
    logic [9:0] shift;
    assign shift = (dither_code[0] ? 10'(dither_delay0) : 10'd0)
                 + (dither_code[1] ? 10'(dither_delay1) : 10'd0)
                 + (dither_code[2] ? 10'(dither_delay2) : 10'd0);

    // only the decoding fits the half cycle from the falling edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_rise     <= '0;
            tap_fall     <= '0;
            boundaries   <= '0;
            residue_rise <= '0;
            residue_fall <= '0;
            dither_shift <= '0;
            dither_applied <= '0;
            valid        <= 1'b0;
            miss         <= 1'b0;
        end else begin
            tap_rise     <= coarse_rise;
            tap_fall     <= coarse_fall;
            boundaries   <= boundary_count;
            residue_rise <= ones(tr);
            residue_fall <= ones(tf);
            dither_shift <= shift;
            dither_applied <= dither_code;
            valid        <= codes_valid && found_rise && found_fall;
            miss         <= codes_valid && !(found_rise && found_fall);
        end
    end

    // K_res times each tap, registered because K_res moves slowly, so that the decoding in the
    // loop's cycle is a selection and two additions
    logic signed [TIME_WIDTH-1:0] tap_weight [TAPS];
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < TAPS; k++)
                tap_weight[k] <= '0;
        end else begin
            for (int k = 0; k < TAPS; k++)
                tap_weight[k] <= TIME_WIDTH'(kres) * TIME_WIDTH'(k);
        end
    end

    // t = kres * coarse - residue - 1/2 + dither in fine steps with 8 fractional bits. A residue code n
    // stands for n to n + 1 steps and is read at the middle of that step, because read at its start it
    // would put every offset up to a step late. The Vernier's constant offset stays in, since the loop
    // aligns to its first reading. The dither delays REF ahead of the chain, so a reading comes out
    // short by the applied code's delay, which is added back. Every operand is an argument, because
    // Icarus does not wake a continuous assignment on a module variable read inside a function.
    function automatic logic signed [TIME_WIDTH-1:0] offset(input logic signed [TIME_WIDTH-1:0] weight,
                                                            input logic [RESIDUE_WIDTH-1:0] residue,
                                                            input logic [9:0] delay);
        offset = weight - TIME_WIDTH'({residue, 1'b1, 7'h00}) + TIME_WIDTH'({delay, 2'b00});
    endfunction

    assign t_rise = offset(tap_weight[tap_rise], residue_rise, dither_shift);
    assign t_fall = offset(tap_weight[tap_fall], residue_fall, dither_shift);

endmodule
