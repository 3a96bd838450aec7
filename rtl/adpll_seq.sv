`timescale 1ps/1fs

module adpll_seq
    import adpll::*;
#(
    parameter int         START = START_POWER_UP,
    parameter logic [6:0] COARSE = COARSE_PRESET,
    parameter int         BIAS_CYCLES = 256,
    parameter int         DCO_START_CYCLES = 256,
    parameter int         SWEEP_CYCLES = 4,
    parameter int         KRES_TRIES = 4
) (
    input  logic       clk,
    input  logic       rst_n,

    // registers
    input  logic       enable,
    input  logic [1:0] mode,
    input  logic       restart,
    input  logic       fcw_write,
    input  logic [6:0] manual_coarse,
    input  logic [6:0] manual_fine,

    // calibrations and detectors
    input  logic       kres_busy,
    input  logic       kres_done,
    input  logic       kres_error,
    input  logic       kres_uneven,
    input  logic       band_busy,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic [6:0] band_coarse,
    input  logic       kdco_busy,
    input  logic       kdco_done,
    input  logic       kdco_fail,
    input  logic [6:0] kdco_coarse,
    input  logic [6:0] kdco_fine,
    input  logic       locked,
    input  logic       lost,

    output logic [3:0] state,
    output logic       calibrate,
    output logic       band_start,
    output logic       kdco_start,
    output logic       kdco_cancel,
    output logic       force_codes,
    output logic [6:0] force_coarse,
    output logic [6:0] force_fine,
    output logic       loop_open,
    output logic       tracking,
    output logic       lock_enable,
    output logic       left_tracking,
    output logic       cal_done,
    output logic       band_failed,
    output logic       kres_failed
);

    localparam int WAIT_WIDTH = $clog2(BIAS_CYCLES + DCO_START_CYCLES + 2);
    localparam int SWEEP_WIDTH = $clog2(SWEEP_CYCLES + 1);
    localparam logic [3:0] STATE_START = (START == START_TRACK) ? STATE_TRACK
                                       : (START == START_ACQUIRE) ? STATE_ACQUIRE : STATE_IDLE;

    logic [WAIT_WIDTH-1:0]  wait_cycles;
    logic [2:0]             tries;
    logic [6:0]             kres_coarse;
    logic                   started;
    logic [6:0]             sweep;
    logic [SWEEP_WIDTH-1:0] sweep_cycles;
    logic [6:0]             band_result;
    logic                   kres_ok;
    logic [1:0]             mode_running;

    // a bench started from its presets stays in its state and never hands over
    logic preset;

    logic active;
    assign active = enable && mode == MODE_AUTO;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= STATE_START;
            preset       <= START != START_POWER_UP;
            wait_cycles  <= '0;
            tries        <= '0;
            kres_coarse  <= COARSE;
            started      <= 1'b0;
            band_result  <= COARSE;
            kres_ok      <= 1'b0;
            mode_running <= MODE_AUTO;
            calibrate    <= 1'b0;
            band_start   <= 1'b0;
            kdco_start   <= 1'b0;
            kdco_cancel  <= 1'b0;
            left_tracking <= 1'b0;
            cal_done     <= 1'b0;
            band_failed  <= 1'b0;
            kres_failed  <= 1'b0;
        end else begin
            calibrate   <= 1'b0;
            band_start  <= 1'b0;
            kdco_start  <= 1'b0;
            kdco_cancel <= 1'b0;
            left_tracking <= 1'b0;

            // every way out of tracking but the host's disable counts as a loss of lock
            if (!enable || mode != mode_running) begin
                left_tracking <= enable && state == STATE_TRACK;
                // a disable or a change of mode stops at once and starts afresh from idle
                if (state != STATE_IDLE) begin
                    preset      <= 1'b0;
                    kdco_cancel <= 1'b1;
                end
                mode_running <= mode;
                state        <= STATE_IDLE;
            end else if (restart && active) begin
                left_tracking <= state == STATE_TRACK;
                preset      <= 1'b0;
                kdco_cancel <= 1'b1;
                wait_cycles <= WAIT_WIDTH'(BIAS_CYCLES);
                state       <= STATE_BIAS;
            end else if (fcw_write && active && state != STATE_IDLE && state != STATE_BIAS
                         && state != STATE_DCO_START && state != STATE_KRES) begin
                left_tracking <= state == STATE_TRACK;
                preset      <= 1'b0;
                kdco_cancel <= 1'b1;
                started     <= 1'b0;
                cal_done    <= 1'b0;
                state       <= STATE_BAND;
            end else begin
                case (state)
                    STATE_IDLE: begin
                        if (enable && mode == MODE_MANUAL) begin
                            state <= STATE_MANUAL;
                        end else if (enable && mode == MODE_HOLD) begin
                            state <= STATE_HOLD;
                        end else if (enable && mode == MODE_AUTO) begin
                            wait_cycles <= WAIT_WIDTH'(BIAS_CYCLES);
                            state       <= STATE_BIAS;
                        end
                    end

                    STATE_BIAS: begin
                        cal_done    <= 1'b0;
                        band_failed <= 1'b0;
                        kres_failed <= 1'b0;
                        if (wait_cycles == 0) begin
                            wait_cycles <= WAIT_WIDTH'(DCO_START_CYCLES);
                            state       <= STATE_DCO_START;
                        end else begin
                            wait_cycles <= wait_cycles - 1'b1;
                        end
                    end

                    STATE_DCO_START: begin
                        if (wait_cycles == 0) begin
                            tries       <= '0;
                            kres_coarse <= COARSE;
                            kres_ok     <= 1'b0;
                            started     <= 1'b0;
                            state       <= STATE_KRES;
                        end else begin
                            wait_cycles <= wait_cycles - 1'b1;
                        end
                    end

                    // the count runs while the fine code sweeps, so the offset crosses the period
                    // whatever the free-running frequency is
                    STATE_KRES: begin
                        if (!started) begin
                            calibrate <= !kres_busy && !calibrate;
                            started   <= kres_busy;
                        end else if (!kres_busy) begin
                            started <= 1'b0;
                            if (kres_done && !kres_uneven && !kres_error) begin
                                kres_ok    <= 1'b1;
                                band_start <= 1'b1;
                                state      <= STATE_BAND;
                            end else if (tries == 3'(KRES_TRIES - 1)) begin
                                kres_failed <= 1'b1;
                                band_start  <= 1'b1;
                                state       <= STATE_BAND;
                            end else begin
                                tries       <= tries + 1'b1;
                                kres_coarse <= (kres_coarse == 7'd127) ? 7'd0 : kres_coarse + 1'b1;
                            end
                        end
                    end

                    STATE_BAND: begin
                        if (!started) begin
                            band_start <= !band_busy && !band_start;
                            started    <= band_busy;
                        end else if (band_done && !band_busy) begin
                            started     <= 1'b0;
                            band_result <= band_coarse;
                            if (band_fail) begin
                                band_failed <= 1'b1;
                                state       <= STATE_FAIL;
                            end else begin
                                band_failed <= 1'b0;
                                kdco_start  <= 1'b1;
                                state       <= STATE_KDCO;
                            end
                        end
                    end

                    STATE_KDCO: begin
                        if (!started) begin
                            started <= kdco_busy || kdco_start;
                        end else if (!kdco_busy && !kdco_start) begin
                            started  <= 1'b0;
                            cal_done <= kres_ok && kdco_done && !kdco_fail;
                            state    <= STATE_ACQUIRE;
                        end
                    end

                    STATE_ACQUIRE: begin
                        if (locked && !preset)
                            state <= STATE_TRACK;
                    end

                    STATE_TRACK: begin
                        if (lost && !preset) begin
                            left_tracking <= 1'b1;
                            band_start <= 1'b1;
                            started    <= 1'b0;
                            state      <= STATE_BAND;
                        end
                    end

                    STATE_MANUAL, STATE_HOLD, STATE_FAIL: ;

                    default: state <= STATE_IDLE;
                endcase
            end
        end
    end

    // The fine code jumps through the bank in pseudo-random order during the count. A steady
    // sweep turns round where the DCO crosses a multiple of f_REF, and the offset dwells there, so
    // the taps near the turning phase collect extra landings and the even-hit check fails.
    logic [15:0] shuffle;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shuffle      <= 16'hace1;
            sweep_cycles <= '0;
        end else if (state == STATE_KRES) begin
            sweep_cycles <= (sweep_cycles == SWEEP_WIDTH'(SWEEP_CYCLES - 1)) ? '0 : sweep_cycles + 1'b1;
            if (sweep_cycles == SWEEP_WIDTH'(SWEEP_CYCLES - 1))
                shuffle <= {shuffle[14:0], shuffle[15] ^ shuffle[14] ^ shuffle[12] ^ shuffle[3]};
        end
    end
    assign sweep = {1'b0, shuffle[5:0]};

    // codes in each state
    always_comb begin
        force_codes  = 1'b0;
        force_coarse = band_result;
        force_fine   = FINE_CENTRE;
        case (state)
            STATE_BIAS, STATE_DCO_START: begin
                force_codes  = 1'b1;
                force_coarse = COARSE;
            end
            STATE_KRES: begin
                force_codes  = 1'b1;
                force_coarse = kres_coarse;
                force_fine   = sweep;
            end
            STATE_BAND: begin
                force_codes  = 1'b1;
                force_coarse = band_coarse;
            end
            STATE_KDCO: begin
                force_codes  = 1'b1;
                force_coarse = kdco_busy ? kdco_coarse : band_result;
                force_fine   = kdco_busy ? kdco_fine : FINE_CENTRE;
            end
            STATE_MANUAL: begin
                force_codes  = 1'b1;
                force_coarse = manual_coarse;
                force_fine   = manual_fine;
            end
            STATE_FAIL: force_codes = 1'b1;
            default: ;
        endcase
    end

    assign loop_open   = state != STATE_ACQUIRE && state != STATE_TRACK;
    assign tracking    = state == STATE_TRACK;
    assign lock_enable = !loop_open;

endmodule
