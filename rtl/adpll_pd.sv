`timescale 1ps/1fs

module adpll_pd #(
    parameter logic [23:0]        FCW = 24'd16121856,
    parameter logic signed [24:0] START_OFFSET = 25'sd0,
    parameter logic [15:0]        REF_LEAD = 16'd940,
    parameter int TIME_WIDTH = 17,
    parameter int TAP_WIDTH = 4
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          sample_valid,
    input  logic [TAP_WIDTH-1:0]          tap_rise,
    input  logic [3:0]                    residue_rise,
    input  logic [7:0]                    dither_shift,
    input  logic signed [TIME_WIDTH-1:0]  t_rise,
    input  logic signed [TIME_WIDTH-1:0]  t_fall,
    input  logic [7:0]                    count,
    input  logic [23:0]                   fcw = FCW,
    input  logic [23:0]                   coarse_weight,
    input  logic [20:0]                   fine_weight,
    input  logic [15:0]                   tfine,
    input  logic [11:0]                   kres,
    input  logic                          tracking,
    input  logic                          realign,
    output logic signed [16:0]            phi,
    output logic                          phi_valid,
    output logic                          aperture
);

    logic [23:0] accumulator;

    // The retiming flop decides where REF reaches it, REF_LEAD fine steps before the TDC's zero,
    // so an edge between the two is read one period late, above T_fine - REF_LEAD. Taken back by
    // a period, both edges are timed from the flop's decision, and the count is referred to the
    // first rising edge after the TDC's zero:
    //   N + 1 = COUNT - [u_r < u_f] + [t_r read late],  u = t - T_fine * [t read late].
    // The threshold is registered because T_fine moves slowly.
    logic signed [TIME_WIDTH-1:0] late, period;
    logic                         late_rise, late_fall, edge_order;
    logic signed [TIME_WIDTH-1:0] u_rise, u_fall;
    assign late_rise  = t_rise > late;
    assign late_fall  = t_fall > late;
    assign u_rise     = late_rise ? t_rise - period : t_rise;
    assign u_fall     = late_fall ? t_fall - period : t_fall;
    assign edge_order = u_rise < u_fall;

    // Weights of every tap and of a fine step, registered because K_res and T_fine move slowly,
    // so that the cycle holds a table look-up and one multiply ahead of the filter
    localparam int TAPS = 1 << TAP_WIDTH;
    logic [28:0] tap_weight [0:TAPS-1];
    logic [20:0] step_weight;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int tap = 0; tap < TAPS; tap++)
                tap_weight[tap] <= '0;
            step_weight <= '0;
        end else begin
            for (int tap = 0; tap < TAPS; tap++)
                tap_weight[tap] <= 29'(tap) * 29'(coarse_weight);
            step_weight <= fine_weight;
        end
    end

    // phi = R - (N + 1 - epsilon), summed in one pass with epsilon taken from the tap and residue
    // weights, the residue read at the middle of its step and the dither's delay added back
    logic [28:0] sum;
    logic [25:0] residue_product;
    logic [28:0] dither_product;
    logic [16:0] measured;
    assign residue_product = 26'({residue_rise, 1'b1}) * 26'(step_weight);
    assign dither_product  = 29'(dither_shift) * 29'(step_weight);
    assign sum = {accumulator, 5'h00} - {count[4:0], 24'h0} + {4'h0, edge_order, 24'h0}
               - {4'h0, late_rise, 24'h0}
               + tap_weight[tap_rise] - 29'(residue_product[25:1]) + 29'(dither_product[28:4]);
    assign measured = sum[28:12];

    // Aperture: a falling edge within one tap (K_res fine steps) of the flop's decision may have
    // been caught by either falling edge, so the whole part is not read from COUNT there. The
    // window and its images a period either side are registered.
    logic signed [TIME_WIDTH-1:0] decision;
    logic signed [TIME_WIDTH-1:0] low [0:2];
    logic signed [TIME_WIDTH-1:0] high [0:2];
    assign decision = $signed(TIME_WIDTH'(tfine) - TIME_WIDTH'(REF_LEAD));
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period <= '0;
            late   <= '0;
            for (int image = 0; image < 3; image++) begin
                low[image]  <= '0;
                high[image] <= '0;
            end
        end else begin
            period <= $signed(TIME_WIDTH'(tfine));
            late   <= decision;
            for (int image = 0; image < 3; image++) begin
                low[image]  <= decision - $signed(TIME_WIDTH'(kres)) + (image - 1) * $signed(TIME_WIDTH'(tfine));
                high[image] <= decision + $signed(TIME_WIDTH'(kres)) + (image - 1) * $signed(TIME_WIDTH'(tfine));
            end
        end
    end
    assign aperture = (t_fall > low[0] && t_fall < high[0])
                   || (t_fall > low[1] && t_fall < high[1])
                   || (t_fall > low[2] && t_fall < high[2]);

    // inside the aperture the whole part follows the previous cycle plus FCW, which is the
    // whole part that leaves the phase error nearest the previous one
    logic signed [16:0] phi_previous, distance;
    logic [4:0]         whole_step;
    assign distance   = phi_previous - measured;
    assign whole_step = distance[16:12] + 5'(distance[11]);

    // the same whole part from the fractions alone, which keeps the sum's whole bits off the
    // path to the filter
    logic signed [13:0] fraction_step;
    logic [4:0]         whole_followed;
    assign fraction_step  = $signed({2'b00, phi_previous[11:0]}) - $signed({2'b00, measured[11:0]}) + 14'sd2048;
    assign whole_followed = phi_previous[16:12] + 5'(fraction_step >>> 12);

    // The accumulator is aligned once, to the first sample wherever it lands, plus the start
    // offset; waiting for a landing outside the aperture held a loop near lock open for 15
    // cycles. A whole part read at the flop's decision may be one UI off, so after an alignment
    // inside the aperture the first landing outside it keeps the followed whole part and moves
    // the accumulator by the difference instead of slipping.
    localparam logic signed [16:0] OFFSET = START_OFFSET[23:7];
    logic               aligned, align_now, whole_known, first_whole, follow;
    logic signed [16:0] phi_full;
    assign align_now   = sample_valid && !aligned && !realign;
    assign first_whole = sample_valid && aligned && !whole_known && !aperture && !realign;
    assign follow      = aligned && (aperture || first_whole);
    assign phi_full    = align_now ? OFFSET
                       : follow ? {whole_followed, measured[11:0]}
                       : measured;

    assign phi       = tracking ? {{5{phi_full[11]}}, phi_full[11:0]} : phi_full;
    assign phi_valid = sample_valid && (aligned || align_now) && !realign;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator  <= '0;
            phi_previous <= '0;
            whole_known  <= 1'b0;
            aligned      <= 1'b0;
        end else begin
            if (align_now)
                accumulator <= accumulator - {measured, 7'h00} + START_OFFSET[23:0] + fcw;
            else if (first_whole)
                accumulator <= accumulator + {whole_step, 19'h00000} + fcw;
            else
                accumulator <= accumulator + fcw;
            if (sample_valid)
                phi_previous <= phi_full;
            whole_known <= (whole_known || (sample_valid && !aperture && (aligned || align_now))) && !realign;
            aligned     <= (aligned || align_now) && !realign;
        end
    end

endmodule
