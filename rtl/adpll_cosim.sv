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
    parameter int                 MODE = START_ACQUIRE
) (
    input  logic [14:0] din_upper,
    input  logic [31:0] din_lower,
    output logic [25:0] dout_upper,
    output logic [31:0] dout_middle,
    output logic [31:0] dout_lower
);

    // the Icarus shim of d_cosim holds a port in one 32-bit word, so din and dout are
    // split into words in bit order, which leaves the XSPICE node lists unchanged
    logic [46:0] din;
    logic [89:0] dout;
    assign din = {din_upper, din_lower};
    assign {dout_upper, dout_middle, dout_lower} = dout;

    logic [6:0]         coarse;
    logic [63:0]        fine;
    logic signed [16:0] phi_used;
    logic [2:0]         dither;

    adpll_core #(
        .FCW(FCW), .COARSE(COARSE), .FINE(FINE), .KRES(KRES), .TFINE(TFINE),
        .KDCO_NORM(KDCO_NORM), .START_OFFSET(START_OFFSET),
        .REF_LEAD(REF_LEAD), .MODE(MODE)
    ) core (
        .rst_n(din[46]), .ref_clk(din[45]), .count(din[44:37]), .tn(din[36:29]),
        .tf(din[28:21]), .tr(din[20:13]), .tc(din[12:0]),
        .track(1'b0), .hold(1'b0), .calibrate(1'b0),
        .coarse(coarse), .fine(fine), .fine_code(), .phi(phi_used), .phi_valid(),
        .kres(), .tfine(), .kres_busy(), .kres_done(),
        .kres_range(), .kres_drift(), .tdc_miss(), .aperture(), .dither(dither),
        .dco_trim(), .locked(), .prdata(), .pready(), .pslverr()
    );

    // phase error saturated at +-8 UI
    logic signed [15:0] phi_out;
    assign phi_out = (phi_used > 17'sd32767) ? 16'sh7fff : (phi_used < -17'sd32768) ? 16'sh8000 : phi_used[15:0];

    assign dout = {phi_out, coarse, fine, dither};

endmodule
