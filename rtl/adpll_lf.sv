`timescale 1ps/1fs

module adpll_lf #(
    parameter logic [6:0]  COARSE = 7'd64,
    parameter logic [18:0] FINE = 19'd131072
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic signed [16:0]       phi,
    input  logic                     phi_valid,
    // phi scaled by kdco_norm, fine codes with 20 fractional bits
    input  logic signed [39:0]       psi,
    input  logic                     hold,
    input  logic                     tracking,
    input  logic [15:0]              kdco_norm,
    input  logic [15:0]              step_up,
    input  logic [15:0]              step_down,
    input  logic                     steps_valid,
    input  logic                     force_codes,
    input  logic [6:0]               force_coarse,
    input  logic [6:0]               force_fine,
    input  logic signed [2:0]        alpha_shift,
    input  logic signed [2:0]        rho_shift,
    output logic [6:0]               coarse,
    output logic [6:0]               fine_code,
    output logic [63:0]              fine,
    output logic signed [16:0]       phi_used,
    output logic                     phi_used_valid
);

    // fine codes with 20 fractional bits
    localparam int WIDTH = 34;
    localparam logic signed [WIDTH-1:0] TOP    = WIDTH'(64) <<< 20;
    localparam logic signed [WIDTH-1:0] MIDDLE = WIDTH'(32) <<< 20;
    localparam logic signed [WIDTH-1:0] HALF   = WIDTH'(1) <<< 19;
    localparam logic signed [WIDTH-1:0] FINE_START = WIDTH'(FINE) <<< 8;
    localparam logic [6:0] FINE_CODE_START = (FINE_START + HALF) >>> 20 > 64 ? 7'd64 : 7'((FINE_START + HALF) >>> 20);

    function automatic logic [63:0] thermometer(input logic [6:0] code);
        for (int i = 0; i < 64; i++)
            thermometer[i] = (7'(i) < code);
    endfunction

    // alpha = 2^-4 + 2^-7 and rho = 2^-11 + 2^-13, each scaled by 2^shift, act on psi, which
    // carries kdco_norm, so the filter is shift-and-add
    function automatic logic signed [WIDTH-1:0] scaled(input logic signed [39:0] value, input int shift);
        return WIDTH'(value >>> shift);
    endfunction

    logic signed [WIDTH-1:0] integral;
    assign integral     = scaled(psi, 11 - rho_shift) + scaled(psi, 13 - rho_shift);

    // the proportional gain in fine codes per UI with 8 fractional bits, for the coarse thresholds
    logic [20:0] alpha_weight;
    logic [39:0] alpha_product;
    logic [19:0] gain_proportional;
    assign alpha_weight  = 21'd576 << (alpha_shift + 3'sd4);
    assign alpha_product = 40'(kdco_norm) * 40'(alpha_weight);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain_proportional <= '0;
        else
            gain_proportional <= 20'((alpha_product + 40'd4096) >> 13);
    end

    // Coarse thresholds in tracking: half the larger measured step plus the proportional swing at
    // a quarter UI, the loss-of-lock bound, so that a step lands inside the opposite threshold.
    // Held to the ends of the fine bank, where a step larger than the bank would otherwise never
    // be taken.
    logic [15:0] step_largest;
    logic [20:0] margin_sum;
    logic [15:0] margin;
    assign step_largest = (step_up > step_down) ? step_up : step_down;
    assign margin_sum   = 21'(step_largest >> 1) + 21'(gain_proportional >> 2);
    assign margin       = (margin_sum > 21'(32 << 8)) ? 16'(32 << 8) : margin_sum[15:0];

    // the flag is registered with the steps, so that a step never moves with a stale size
    logic signed [WIDTH-1:0] threshold_up, threshold_down, correction_up, correction_down;
    logic                    steps_ready;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            threshold_up    <= TOP;
            threshold_down  <= '0;
            correction_up   <= '0;
            correction_down <= '0;
            steps_ready     <= 1'b0;
        end else begin
            steps_ready     <= steps_valid;
            threshold_up    <= MIDDLE + (WIDTH'(margin) <<< 12);
            threshold_down  <= MIDDLE - (WIDTH'(margin) <<< 12);
            correction_up   <= WIDTH'(step_up) <<< 12;
            correction_down <= WIDTH'(step_down) <<< 12;
        end
    end

    logic signed [WIDTH-1:0] integrator;

    // A coarse step in tracking moves the code and the integrator by the step's measured size at
    // once. It is decided on the integrator as registered, so that the correction is known before
    // the phase error arrives.
    logic                    step_up_now, step_down_now;
    logic signed [WIDTH-1:0] base;
    assign step_up_now   = tracking && steps_ready && integrator >= threshold_up && coarse != 7'd127;
    assign step_down_now = tracking && steps_ready && integrator <= threshold_down && coarse != 7'd0;
    assign base = step_up_now ? integrator - correction_up
                : step_down_now ? integrator + correction_down
                : integrator;

    // The code takes the proportional and integral parts of this cycle in one sum, written out
    // so that it maps to one carry-save tree and one adder.
    logic signed [WIDTH-1:0] total, integrator_sum, integrator_stepped;
    assign total              = base + HALF + scaled(psi, 4 - alpha_shift) + scaled(psi, 7 - alpha_shift)
                              + scaled(psi, 11 - rho_shift) + scaled(psi, 13 - rho_shift);
    assign integrator_sum     = integrator + integral;
    assign integrator_stepped = base + integral;

    // clamp at the ends of the fine bank
    logic [6:0] code_next;
    assign code_next = (total < 0) ? 7'd0 : (total >= (WIDTH'(65) <<< 20)) ? 7'd64 : 7'(total >>> 20);

    // in acquisition the coarse code steps when the integrator leaves the bank, and the
    // integrator is held to the bank
    logic signed [WIDTH-1:0] integrator_next;
    logic [6:0]              coarse_next;
    always_comb begin
        coarse_next = coarse;
        if (step_up_now)
            coarse_next = coarse + 1'b1;
        else if (step_down_now)
            coarse_next = coarse - 1'b1;

        integrator_next = integrator_stepped;
        if (!tracking && integrator_sum > TOP && coarse != 7'd127) begin
            coarse_next     = coarse + 1'b1;
            integrator_next = MIDDLE;
        end else if (!tracking && integrator_sum < 0 && coarse != 7'd0) begin
            coarse_next     = coarse - 1'b1;
            integrator_next = MIDDLE;
        end else if (integrator_stepped > TOP) begin
            integrator_next = TOP;
        end else if (integrator_stepped < 0) begin
            integrator_next = '0;
        end
    end

    logic [6:0] force_fine_held;
    assign force_fine_held = (force_fine > 7'd64) ? 7'd64 : force_fine;

    // Code flops, placed beside the banks. The coarse code leaves a flop with no logic after it,
    // so that its bits switch together and a carry never passes through another band.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator     <= FINE_START;
            coarse         <= COARSE;
            fine_code      <= FINE_CODE_START;
            fine           <= thermometer(FINE_CODE_START);
            phi_used       <= '0;
            phi_used_valid <= 1'b0;
        end else if (force_codes) begin
            integrator     <= WIDTH'(force_fine_held) <<< 20;
            coarse         <= force_coarse;
            fine_code      <= force_fine_held;
            fine           <= thermometer(force_fine_held);
            phi_used_valid <= 1'b0;
        end else begin
            phi_used_valid <= phi_valid && !hold;
            if (phi_valid && !hold) begin
                integrator <= integrator_next;
                coarse     <= coarse_next;
                fine_code  <= code_next;
                fine       <= thermometer(code_next);
                phi_used   <= phi;
            end
        end
    end

endmodule
