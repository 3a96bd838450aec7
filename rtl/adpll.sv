`timescale 1ps/1fs

package adpll;

    // Presets: FCW 30.75, the bank's centre codes, and the TDC at tt (50.75 ps taps over an
    // 8.86 ps Vernier step from the tdc and vernier benches, schematic), K_res 5.73 and T_fine
    // 28.24 at FCW 30.75. The power-up sequence measures K_res and T_fine from the DCO's own
    // landings whatever these presets are; they serve a bench started in acquisition or tracking.
    // KDCO_NORM is f_REF over the plan's fine-bank gain of 190 kHz until the gain calibration.
    localparam logic [23:0]        FCW_PRESET = 24'd16121856;
    localparam logic [6:0]         COARSE_PRESET = 7'd64;
    localparam logic [18:0]        FINE_PRESET = 19'd131072;
    localparam logic [11:0]        KRES_PRESET = 12'd1467;
    localparam logic [15:0]        TFINE_PRESET = 16'd7231;
    localparam logic [15:0]        KDCO_NORM_PRESET = 16'd10947;
    localparam logic signed [24:0] START_OFFSET_PRESET = 25'sd0;

    // tdc code widths: sampled taps, and arbiters in each Vernier array
    localparam int TDC_TAPS = 13;
    localparam int TDC_ARBITERS = 8;
    localparam int TDC_TAP_WIDTH = $clog2(TDC_TAPS);
    localparam int TDC_RESIDUE_WIDTH = $clog2(TDC_ARBITERS + 1);

    // calibration lengths, as powers of two: K_res landings and the DCO gain windows
    localparam int KRES_CAL_LOG2 = 14;
    localparam int KDCO_WINDOW_LOG2 = 12;

    // where the core starts after reset
    localparam int START_ACQUIRE = 0;
    localparam int START_TRACK = 1;
    localparam int START_POWER_UP = 2;

    // CTRL mode field
    localparam logic [1:0] MODE_AUTO = 2'd0;
    localparam logic [1:0] MODE_MANUAL = 2'd1;
    localparam logic [1:0] MODE_HOLD = 2'd2;

    // sequencer states as read in STATUS
    localparam logic [3:0] STATE_IDLE = 4'd0;
    localparam logic [3:0] STATE_BIAS = 4'd1;
    localparam logic [3:0] STATE_DCO_START = 4'd2;
    localparam logic [3:0] STATE_KRES = 4'd3;
    localparam logic [3:0] STATE_BAND = 4'd4;
    localparam logic [3:0] STATE_KDCO = 4'd5;
    localparam logic [3:0] STATE_ACQUIRE = 4'd6;
    localparam logic [3:0] STATE_TRACK = 4'd7;
    localparam logic [3:0] STATE_MANUAL = 4'd8;
    localparam logic [3:0] STATE_HOLD = 4'd9;
    localparam logic [3:0] STATE_FAIL = 4'd10;

    // fine code at the centre of the bank
    localparam logic [6:0] FINE_CENTRE = 7'd32;

endpackage
