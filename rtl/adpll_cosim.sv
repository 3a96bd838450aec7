`timescale 1ps/1fs

module adpll_cosim
    import adpll::*;
#(
    parameter logic [23:0]        FCW = FCW_PRESET,
    parameter logic [6:0]         COARSE = COARSE_PRESET,
    parameter logic [18:0]        FINE = FINE_PRESET,
    parameter logic [11:0]        KRES = KRES_PRESET,
    parameter logic [15:0]        TFINE = TFINE_PRESET,
    parameter logic [15:0]        KDCO_NORM = KDCO_NORM_PRESET,
    parameter logic signed [24:0] START_OFFSET = START_OFFSET_PRESET,
    parameter logic [15:0]        REF_LEAD = KRES,
    // acquisition or tracking from the presets, with no APB master
    parameter int                 MODE = START_ACQUIRE,

    // din: rst_n, ref, count, tn, tf, tr, tc; dout: phi, phi_valid, coarse, fine, dither
    localparam int INPUT_BITS = 10 + 3 * TDC_ARBITERS + TDC_TAPS,
    localparam int OUTPUT_BITS = 16 + 1 + 7 + 64 + 3,

    // The Icarus shim of d_cosim holds a port in one 32-bit word, so din and dout leave as
    // three words each, highest first. A word beyond the vector is a one-bit pad.
    localparam int IN2 = INPUT_BITS > 64 ? INPUT_BITS - 64 : 1,
    localparam int IN1 = INPUT_BITS > 64 ? 32 : INPUT_BITS > 32 ? INPUT_BITS - 32 : 1,
    localparam int IN0 = INPUT_BITS > 32 ? 32 : INPUT_BITS,
    localparam int OUT2 = OUTPUT_BITS > 64 ? OUTPUT_BITS - 64 : 1,
    localparam int OUT1 = OUTPUT_BITS > 64 ? 32 : OUTPUT_BITS > 32 ? OUTPUT_BITS - 32 : 1,
    localparam int OUT0 = OUTPUT_BITS > 32 ? 32 : OUTPUT_BITS
) (
    input  logic [IN2-1:0]  din_top,
    input  logic [IN1-1:0]  din_upper,
    input  logic [IN0-1:0]  din_lower,
    output logic [OUT2-1:0] dout_upper,
    output logic [OUT1-1:0] dout_middle,
    output logic [OUT0-1:0] dout_lower
);

    logic [95:0] din_padded, dout_padded;
    logic [INPUT_BITS-1:0]  din;
    logic [OUTPUT_BITS-1:0] dout;

    // words to vectors
    always_comb begin
        din_padded = '0;
        din_padded[IN0-1:0] = din_lower;
        if (INPUT_BITS > 32)
            din_padded[32 +: IN1] = din_upper;
        if (INPUT_BITS > 64)
            din_padded[64 +: IN2] = din_top;
    end
    assign din = din_padded[INPUT_BITS-1:0];

    assign dout_padded = 96'(dout);
    assign dout_lower = dout_padded[OUT0-1:0];
    assign dout_middle = OUTPUT_BITS > 32 ? dout_padded[32 +: OUT1] : '0;
    assign dout_upper = OUTPUT_BITS > 64 ? dout_padded[64 +: OUT2] : '0;

    // din fields, highest first
    localparam int TC = 0;
    localparam int TR = TC + TDC_TAPS;
    localparam int TF = TR + TDC_ARBITERS;
    localparam int TN = TF + TDC_ARBITERS;
    localparam int COUNT = TN + TDC_ARBITERS;

    logic [6:0]         coarse;
    logic [63:0]        fine;
    logic signed [16:0] phi_used;
    logic               phi_valid;
    logic [2:0]         dither;

    adpll_core #(
        .FCW(FCW), .COARSE(COARSE), .FINE(FINE), .KRES(KRES), .TFINE(TFINE),
        .KDCO_NORM(KDCO_NORM), .START_OFFSET(START_OFFSET),
        .REF_LEAD(REF_LEAD), .MODE(MODE)
    ) core (
        .rst_n(din[COUNT + 9]), .ref_clk(din[COUNT + 8]), .count(din[COUNT +: 8]),
        .tn(din[TN +: TDC_ARBITERS]), .tf(din[TF +: TDC_ARBITERS]), .tr(din[TR +: TDC_ARBITERS]),
        .tc(din[TC +: TDC_TAPS]),
        .track(1'b0), .hold(1'b0), .calibrate(1'b0),
        .coarse(coarse), .fine(fine), .fine_code(), .phi(phi_used), .phi_valid(phi_valid),
        .kres(), .tfine(), .kres_busy(), .kres_done(),
        .kres_range(), .kres_drift(), .tdc_miss(), .aperture(), .dither(dither),
        .dco_trim(), .locked(), .prdata(), .pready(), .pslverr()
    );

    // phase error saturated at +-8 UI
    logic signed [15:0] phi_out;
    assign phi_out = (phi_used > 17'sd32767) ? 16'sh7fff : (phi_used < -17'sd32768) ? 16'sh8000 : phi_used[15:0];

    assign dout = {phi_out, phi_valid, coarse, fine, dither};

endmodule
