`timescale 1ps/1fs

module adpll_core
    import adpll::*;
#(
    parameter logic [23:0]        FCW = FCW_PRESET,
    parameter logic [6:0]         COARSE = COARSE_PRESET,
    parameter logic [18:0]        FINE = FINE_PRESET,
    parameter logic [11:0]        KRES = KRES_PRESET,
    parameter logic [15:0]        TFINE = TFINE_PRESET,
    parameter logic [15:0]        KDCO_NORM = KDCO_NORM_PRESET,
    parameter logic signed [24:0] START_OFFSET = START_OFFSET_PRESET,
    // how far REF lies before tap 0 on the TDC's scale, in fine steps, by default one tap
    parameter logic [15:0]        REF_LEAD = KRES,
    parameter int                 MODE = START_POWER_UP,
    // the benches that start from presets have no measured dither step
    parameter bit                 DITHER_RESET = MODE == START_POWER_UP,
    parameter int                 BIAS_CYCLES = 256,
    parameter int                 DCO_START_CYCLES = 256,
    parameter int                 BAND_WINDOW_LOG2 = 8,
    parameter int                 KRES_CAL_LOG2 = adpll::KRES_CAL_LOG2,
    parameter int                 KDCO_WINDOW_LOG2 = adpll::KDCO_WINDOW_LOG2
) (
    input  logic               ref_clk,
    input  logic               rst_n,

    // APB3
    input  logic               psel = 1'b0,
    input  logic               penable = 1'b0,
    input  logic               pwrite = 1'b0,
    input  logic [7:0]         paddr = 8'h00,
    input  logic [31:0]        pwdata = 32'h0,
    output logic [31:0]        prdata,
    output logic               pready,
    output logic               pslverr,

    // tdc and counter
    input  logic [TDC_TAPS-1:0]     tc,
    input  logic [TDC_ARBITERS-1:0] tr,
    input  logic [TDC_ARBITERS-1:0] tf,
    input  logic [TDC_ARBITERS-1:0] tn,
    input  logic [7:0]         count,

    // test controls, tied low in use
    input  logic               track = 1'b0,
    input  logic               hold = 1'b0,
    input  logic               calibrate = 1'b0,

    output logic [6:0]         coarse,
    output logic [63:0]        fine,
    output logic [2:0]         dither,
    output logic [3:0]         dco_trim,

    // observation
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
    output logic               locked,

    // tail filter switch of the DCO, closed during the bias and start waits
    output logic               dco_start
);

    localparam int TIME_WIDTH = 17;
    localparam int TAPS = TDC_TAPS;
    localparam int TAP_WIDTH = TDC_TAP_WIDTH;
    localparam int RESIDUE_WIDTH = TDC_RESIDUE_WIDTH;

    // TDC codes and COUNT have settled by the falling edge of REF
    logic [TAPS-1:0] tc_held;
    logic [TDC_ARBITERS-1:0] tr_held, tf_held;
    logic [7:0]  count_held;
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
    logic [RESIDUE_WIDTH-1:0] sud;
    logic [7:0]               count_aligned;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sud           <= '0;
            count_aligned <= '0;
        end else begin
            sud           <= RESIDUE_WIDTH'($countones(tn));
            count_aligned <= count_held;
        end
    end

    // registers
    logic               enable, restart, dither_enable, fcw_write;
    logic [1:0]         mode;
    logic [23:0]        fcw;
    logic signed [2:0]  alpha_shift, rho_shift;
    logic [6:0]         manual_coarse, manual_fine;
    logic signed [31:0] mon_mean;
    logic [31:0]        mon_rms;
    logic [3:0]         seq_state;
    logic               cal_done, band_failed, kres_failed, lost, loss_of_lock, left_tracking;

    adpll_regs #(
        .ENABLE_RESET(1'b1), .MODE_RESET(MODE_AUTO), .DITHER_RESET(DITHER_RESET), .FCW_RESET(FCW),
        .COARSE_RESET(COARSE), .FINE_RESET(7'((FINE + 19'd2048) >> 12))
    ) registers (
        .clk(ref_clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .mode(mode), .restart(restart), .dither_enable(dither_enable),
        .fcw(fcw), .fcw_write(fcw_write), .alpha_shift(alpha_shift), .rho_shift(rho_shift),
        .dco_trim(dco_trim), .manual_coarse(manual_coarse), .manual_fine(manual_fine),
        .coarse(coarse), .fine_code(fine_code), .locked(locked), .loss_of_lock(lost || left_tracking),
        .cal_done(cal_done), .band_fail(band_failed), .kres_fail(kres_failed), .seq_state(seq_state),
        .kres(kres), .mon_mean(mon_mean), .mon_rms(mon_rms)
    );

    // sequencer and calibrations
    logic       seq_calibrate, band_start, kdco_start, kdco_cancel;
    logic       force_codes, loop_open, seq_tracking, lock_enable;
    logic [6:0] force_coarse, force_fine;
    logic       band_busy, band_done, band_fail;
    logic [6:0] band_coarse;
    logic       kdco_busy, kdco_done, kdco_fail, steps_valid;
    logic [6:0] kdco_coarse, kdco_fine;
    logic [15:0] kdco_norm, step_up, step_down;
    logic       kres_uneven;

    adpll_seq #(
        .START(MODE), .COARSE(COARSE), .BIAS_CYCLES(BIAS_CYCLES), .DCO_START_CYCLES(DCO_START_CYCLES)
    ) sequencer (
        .clk(ref_clk), .rst_n(rst_n),
        .enable(enable), .mode(mode), .restart(restart), .fcw_write(fcw_write),
        .manual_coarse(manual_coarse), .manual_fine(manual_fine),
        .kres_busy(kres_busy), .kres_done(kres_done), .kres_error(kres_range), .kres_uneven(kres_uneven),
        .band_busy(band_busy), .band_done(band_done), .band_fail(band_fail), .band_coarse(band_coarse),
        .kdco_busy(kdco_busy), .kdco_done(kdco_done), .kdco_fail(kdco_fail),
        .kdco_coarse(kdco_coarse), .kdco_fine(kdco_fine),
        .locked(locked), .lost(lost),
        .state(seq_state), .calibrate(seq_calibrate), .band_start(band_start),
        .kdco_start(kdco_start), .kdco_cancel(kdco_cancel),
        .force_codes(force_codes), .force_coarse(force_coarse), .force_fine(force_fine),
        .loop_open(loop_open), .tracking(seq_tracking), .lock_enable(lock_enable),
        .left_tracking(left_tracking),
        .cal_done(cal_done), .band_failed(band_failed), .kres_failed(kres_failed)
    );

    adpll_band #(.WINDOW_LOG2(BAND_WINDOW_LOG2)) band (
        .clk(ref_clk), .rst_n(rst_n), .start(band_start), .fcw(fcw),
        .count(count_aligned), .count_valid(codes_valid),
        .coarse(band_coarse), .busy(band_busy), .done(band_done), .fail(band_fail)
    );

    adpll_kdco #(.KDCO_NORM(KDCO_NORM), .WINDOW_LOG2(KDCO_WINDOW_LOG2), .BANDS(8)) gain (
        .clk(ref_clk), .rst_n(rst_n), .start(kdco_start), .cancel(kdco_cancel), .band(band_coarse),
        .count(count_aligned), .coarse(coarse),
        .busy(kdco_busy), .coarse_request(kdco_coarse), .fine_request(kdco_fine),
        .done(kdco_done), .fail(kdco_fail), .kdco_norm(kdco_norm),
        .step_up(step_up), .step_down(step_down), .steps_valid(steps_valid), .step_largest()
    );

    // registered, so that the switch never glitches as the state changes
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            dco_start <= 1'b0;
        else
            dco_start <= seq_state == STATE_BIAS || seq_state == STATE_DCO_START;
    end

    // The hold mode keeps the phase detector aligned, so the monitor reads the phase error of
    // held codes. The test inputs act as they did before the sequencer.
    logic tracking, open_loop, realign;
    assign tracking  = track || seq_tracking;
    assign open_loop = hold || kres_busy || loop_open;
    assign realign   = hold || kres_busy || (loop_open && seq_state != STATE_HOLD);

    logic signed [TIME_WIDTH-1:0] t_rise, t_fall;
    logic [TAP_WIDTH-1:0]         tap_rise, tap_fall, boundaries;
    logic [RESIDUE_WIDTH-1:0]     residue_rise, residue_fall;
    logic                         sample_valid;
    logic [20:0]                  fine_weight;
    logic [23:0]                  coarse_weight;
    logic signed [16:0]           phi_detected;
    logic                         phi_detected_valid;
    logic [2:0]                   dither_code;
    logic [7:0]                   dither_delay0, dither_delay1, dither_delay2;
    logic [9:0]                   dither_shift;
    logic [2:0]                   dither_applied;
    logic signed [39:0]           psi;

    adpll_dither #(.LATENCY(1)) dithering (
        .clk(ref_clk), .rst_n(rst_n), .enable(dither_enable), .tracking(tracking),
        .phi(phi_detected), .phi_valid(phi_detected_valid),
        .dither(dither), .dither_code(dither_code),
        .delay0(dither_delay0), .delay1(dither_delay1), .delay2(dither_delay2)
    );

    adpll_tdc #(.TAPS(TAPS), .FINE_STAGES(TDC_ARBITERS), .TIME_WIDTH(TIME_WIDTH)) tdc (
        .clk(ref_clk), .rst_n(rst_n), .codes_valid(codes_valid),
        .tc(tc_held), .tr(tr_held), .tf(tf_held), .kres(kres),
        .dither_code(dither_code), .dither_delay0(dither_delay0), .dither_delay1(dither_delay1),
        .dither_delay2(dither_delay2),
        .tap_rise(tap_rise), .tap_fall(tap_fall), .boundaries(boundaries),
        .residue_rise(residue_rise), .residue_fall(residue_fall), .t_rise(t_rise), .t_fall(t_fall),
        .dither_shift(dither_shift), .dither_applied(dither_applied),
        .valid(sample_valid), .miss(tdc_miss)
    );

    adpll_kres #(.KRES(KRES), .TFINE(TFINE), .CAL_LOG2(KRES_CAL_LOG2), .TIME_WIDTH(TIME_WIDTH),
                 .TAPS(TAPS), .TAP_WIDTH(TAP_WIDTH), .ARBITERS(TDC_ARBITERS)) normaliser (
        .clk(ref_clk), .rst_n(rst_n), .sample_valid_in(sample_valid),
        .t_rise_in(t_rise), .t_fall_in(t_fall), .residue_rise_in(residue_rise),
        .tap_rise_in(tap_rise), .boundaries_in(boundaries), .sud(sud),
        .calibrate(calibrate || seq_calibrate), .tracking(tracking),
        .phi_in(phi_detected), .phi_valid_in(phi_detected_valid), .dither_on(dither_enable),
        .kres(kres), .tfine(tfine), .fine_weight(fine_weight), .coarse_weight(coarse_weight),
        .busy(kres_busy), .done(kres_done), .range_error(kres_range), .uneven(kres_uneven),
        .drift(kres_drift)
    );

    // phase detection and filtering share the cycle that ends with the code update
    adpll_pd #(.FCW(FCW), .START_OFFSET(START_OFFSET), .REF_LEAD(REF_LEAD),
               .TIME_WIDTH(TIME_WIDTH), .TAP_WIDTH(TAP_WIDTH), .RESIDUE_WIDTH(RESIDUE_WIDTH)) detector (
        .clk(ref_clk), .rst_n(rst_n), .sample_valid(sample_valid),
        .tap_rise(tap_rise), .residue_rise(residue_rise), .dither_applied(dither_applied),
        .dither_delay0(dither_delay0), .dither_delay1(dither_delay1), .dither_delay2(dither_delay2),
        .t_rise(t_rise), .t_fall(t_fall), .count(count_aligned), .fcw(fcw),
        .coarse_weight(coarse_weight), .fine_weight(fine_weight), .tfine(tfine), .kres(kres), .kdco_norm(kdco_norm),
        .tracking(tracking), .realign(realign),
        .phi(phi_detected), .phi_valid(phi_detected_valid), .psi(psi),
        .aperture(aperture)
    );

    adpll_lf #(.COARSE(COARSE), .FINE(FINE)) filter (
        .clk(ref_clk), .rst_n(rst_n), .phi(phi_detected), .phi_valid(phi_detected_valid),
        .psi(psi), .hold(open_loop), .tracking(tracking),
        .kdco_norm(kdco_norm), .step_up(step_up), .step_down(step_down), .steps_valid(steps_valid),
        .force_codes(force_codes), .force_coarse(force_coarse), .force_fine(force_fine),
        .alpha_shift(alpha_shift), .rho_shift(rho_shift),
        .coarse(coarse), .fine_code(fine_code), .fine(fine),
        .phi_used(phi), .phi_used_valid(phi_valid)
    );

    // lock and monitor
    adpll_lock lock (
        .clk(ref_clk), .rst_n(rst_n), .enable(lock_enable),
        .phi(phi_detected), .phi_valid(phi_detected_valid),
        .count(count_aligned), .count_valid(codes_valid), .fcw(fcw), .clear(1'b0),
        .locked(locked), .loss_of_lock(loss_of_lock), .lost(lost), .count_ok()
    );

    adpll_mon monitor (
        .clk(ref_clk), .rst_n(rst_n), .phi(phi_detected), .phi_valid(phi_detected_valid), .fcw(fcw),
        .mean_fs(mon_mean), .rms_fs(mon_rms), .update()
    );

endmodule
