`timescale 1ps/1fs

module adpll_core #(
    parameter logic [23:0]        FCW = 24'd16121856,
    parameter logic [6:0]         COARSE = 7'd64,
    parameter logic [18:0]        FINE = 19'd131072,
    parameter logic [11:0]        KRES = 12'd940,
    parameter logic [15:0]        TFINE = 16'd10675,
    parameter logic [15:0]        KDCO_NORM = 16'd10947,
    parameter logic signed [24:0] START_OFFSET = 25'sd0,
    parameter logic [15:0]        APERTURE = 16'd1880,
    // how far REF lies before tap 0 on the TDC's scale, in fine steps, by default one tap
    parameter logic [15:0]        REF_LEAD = KRES,
    parameter bit                 MODE = 1'b0
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic [12:0]        tc,
    input  logic [7:0]         tr,
    input  logic [7:0]         tf,
    input  logic [7:0]         tn,
    input  logic [7:0]         count,
    input  logic               track,
    input  logic               hold,
    input  logic               calibrate,
    output logic [6:0]         coarse,
    output logic [63:0]        fine,
    output logic [6:0]         fine_code,
    output logic signed [16:0] phi,
    output logic               phi_valid,
    output logic [11:0]        kres,
    output logic [15:0]        tfine,
    output logic               kres_busy,
    output logic               kres_done,
    output logic               kres_range,
    output logic               kres_drift,
    output logic               tdc_miss,
    output logic               aperture,
    output logic [2:0]         dither
);

    localparam int TIME_WIDTH = 17;
    localparam int TAPS = 13;
    localparam int TAP_WIDTH = $clog2(TAPS);

    logic tracking, open_loop;
    assign tracking  = MODE || track;
    assign open_loop = hold || kres_busy;

    // TDC codes and COUNT have settled by the falling edge of REF
    logic [TAPS-1:0] tc_held;
    logic [7:0]  tr_held, tf_held, count_held;
    logic        codes_valid;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            tc_held     <= '0;
            tr_held     <= '0;
            tf_held     <= '0;
            count_held  <= '0;
            codes_valid <= 1'b0;
        end else begin
            tc_held     <= tc;
            tr_held     <= tr;
            tf_held     <= tf;
            count_held  <= count;
            codes_valid <= 1'b1;
        end
    end

    // normalisation reading ends before the rising edge
    logic [3:0] sud;
    logic [7:0] count_aligned;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sud           <= '0;
            count_aligned <= '0;
        end else begin
            sud           <= 4'($countones(tn));
            count_aligned <= count_held;
        end
    end

    logic signed [TIME_WIDTH-1:0] t_rise, t_fall;
    logic [TAP_WIDTH-1:0]         tap_rise, tap_fall;
    logic [3:0]                   residue_rise, residue_fall;
    logic                         sample_valid;
    logic [20:0]                  fine_weight;
    logic [23:0]                  coarse_weight;
    logic signed [16:0]           phi_detected;
    logic                         phi_detected_valid;

    // no dither until its delays are learnt
    assign dither = 3'b000;

    adpll_tdc #(.TAPS(TAPS), .TIME_WIDTH(TIME_WIDTH)) tdc (
        .clk(ref_clk), .rst_n(rst_n), .codes_valid(codes_valid),
        .tc(tc_held), .tr(tr_held), .tf(tf_held), .kres(kres),
        .tap_rise(tap_rise), .tap_fall(tap_fall), .residue_rise(residue_rise), .residue_fall(residue_fall),
        .t_rise(t_rise), .t_fall(t_fall), .valid(sample_valid), .miss(tdc_miss)
    );

    adpll_kres #(.KRES(KRES), .TFINE(TFINE), .TIME_WIDTH(TIME_WIDTH), .TAP_WIDTH(TAP_WIDTH)) normaliser (
        .clk(ref_clk), .rst_n(rst_n), .sample_valid_in(sample_valid),
        .t_rise_in(t_rise), .t_fall_in(t_fall), .residue_rise_in(residue_rise),
        .tap_rise_in(tap_rise), .sud(sud), .calibrate(calibrate), .tracking(tracking),
        .kres(kres), .tfine(tfine), .fine_weight(fine_weight), .coarse_weight(coarse_weight),
        .busy(kres_busy), .done(kres_done), .range_error(kres_range), .drift(kres_drift)
    );

    // phase detection and filtering share the cycle that ends with the code update
    adpll_pd #(.FCW(FCW), .START_OFFSET(START_OFFSET), .APERTURE(APERTURE), .REF_LEAD(REF_LEAD),
               .TIME_WIDTH(TIME_WIDTH), .TAP_WIDTH(TAP_WIDTH)) detector (
        .clk(ref_clk), .rst_n(rst_n), .sample_valid(sample_valid),
        .tap_rise(tap_rise), .residue_rise(residue_rise), .t_rise(t_rise), .t_fall(t_fall),
        .count(count_aligned), .coarse_weight(coarse_weight), .fine_weight(fine_weight),
        .tfine(tfine), .tracking(tracking), .realign(open_loop),
        .phi(phi_detected), .phi_valid(phi_detected_valid), .aperture(aperture)
    );

    adpll_lf #(.COARSE(COARSE), .FINE(FINE), .KDCO_NORM(KDCO_NORM)) filter (
        .clk(ref_clk), .rst_n(rst_n), .phi(phi_detected), .phi_valid(phi_detected_valid),
        .hold(open_loop), .tracking(tracking),
        .coarse(coarse), .fine_code(fine_code), .fine(fine),
        .phi_used(phi), .phi_used_valid(phi_valid)
    );

endmodule
