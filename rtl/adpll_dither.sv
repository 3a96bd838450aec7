`timescale 1ps/1fs

module adpll_dither #(
    // cycles from dither_code to the phi of the same conversion (2 for adpll_lf's phi_used)
    parameter int          LATENCY = 2,
    // learning time constant of about T_fine * 2^LEARN_SHIFT / 32 tracking cycles
    parameter int          LEARN_SHIFT = 12,
    // design values of the bit delays, fine steps with 6 fractional bits
    parameter logic [7:0]  DELAY0_RESET = 8'd8,
    parameter logic [7:0]  DELAY1_RESET = 8'd16,
    parameter logic [7:0]  DELAY2_RESET = 8'd32,
    parameter logic [30:0] SEED = 31'h2545_f491
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               tracking,
    input  logic signed [16:0] phi,
    input  logic               phi_valid,
    output logic [2:0]         dither,
    output logic [2:0]         dither_code,
    output logic [7:0]         delay0,
    output logic [7:0]         delay1,
    output logic [7:0]         delay2
);

    // x^31 + x^28 + 1. Taps of one register are the same sequence a few cycles apart, so bits 1
    // and 2 are sums of taps, which are phases of the sequence far beyond any lag the loop sees.
    logic [30:0] lfsr;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= SEED;
        else
            lfsr <= {lfsr[29:0], lfsr[30] ^ lfsr[27]};
    end

    // The pins change on the falling edge, because a code switched on the rising edge would move
    // the load on REF's input node during the conversion that edge starts.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            dither <= '0;
        else
            dither <= enable ? {lfsr[9] ^ lfsr[14] ^ lfsr[23], lfsr[4] ^ lfsr[17], lfsr[0]} : 3'b000;
    end

    // code of the conversion that each rising edge starts, then its age at the registered phi
    logic [2:0] history [LATENCY+1];
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dither_code <= '0;
            for (int k = 0; k <= LATENCY; k++)
                history[k] <= '0;
        end else begin
            dither_code <= dither;
            history[0]  <= dither_code;
            for (int k = 1; k <= LATENCY; k++)
                history[k] <= history[k-1];
        end
    end

    // A delay learnt short leaves phi higher whenever its bit is set, so each accumulator moves
    // against phi times the bit taken as +-1. Samples beyond a quarter UI are skipped, because
    // there the dither's own step could have wrapped phi. phi is registered first to keep the
    // learning out of the loop's cycle.
    localparam int WIDTH = LEARN_SHIFT + 10;
    localparam logic signed [WIDTH-1:0] TOP = (WIDTH'(256) <<< LEARN_SHIFT) - (WIDTH'(1) <<< (LEARN_SHIFT - 1)) - 1;
    localparam logic signed [WIDTH-1:0] HALF = WIDTH'(1) <<< (LEARN_SHIFT - 1);

    logic signed [16:0] sample;
    logic               learn;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= '0;
            learn  <= 1'b0;
        end else begin
            sample <= phi;
            learn  <= enable && tracking && phi_valid && phi > -17'sd1024 && phi < 17'sd1024;
        end
    end

    logic signed [WIDTH-1:0] sample_wide;
    assign sample_wide = WIDTH'(sample);

    logic [2:0]              code;
    logic signed [WIDTH-1:0] accumulator [3];
    logic signed [WIDTH-1:0] moved [3];
    assign code = history[LATENCY];
    for (genvar b = 0; b < 3; b++) begin : bits
        assign moved[b] = code[b] ? accumulator[b] - sample_wide : accumulator[b] + sample_wide;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator[0] <= WIDTH'(DELAY0_RESET) <<< LEARN_SHIFT;
            accumulator[1] <= WIDTH'(DELAY1_RESET) <<< LEARN_SHIFT;
            accumulator[2] <= WIDTH'(DELAY2_RESET) <<< LEARN_SHIFT;
        end else if (learn) begin
            for (int b = 0; b < 3; b++)
                accumulator[b] <= moved[b] < 0 ? '0 : moved[b] > TOP ? TOP : moved[b];
        end
    end

    logic signed [WIDTH-1:0] rounded [3];
    for (genvar b = 0; b < 3; b++) begin : outputs
        assign rounded[b] = (accumulator[b] + HALF) >>> LEARN_SHIFT;
    end
    assign delay0 = rounded[0][7:0];
    assign delay1 = rounded[1][7:0];
    assign delay2 = rounded[2][7:0];

endmodule
