`timescale 1ps/1fs

module adpll_pd #(
    parameter logic [23:0]        FCW = 24'd16121856,
    parameter logic signed [24:0] START_OFFSET = 25'sd0,
    parameter logic [15:0]        APERTURE = 16'd1880,
    parameter logic [15:0]        REF_LEAD = 16'd940,
    parameter int TIME_WIDTH = 17,
    parameter int TAP_WIDTH = 4
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          sample_valid,
    input  logic [TAP_WIDTH-1:0]          tap_rise,
    input  logic [3:0]                    residue_rise,
    input  logic signed [TIME_WIDTH-1:0]  t_rise,
    input  logic signed [TIME_WIDTH-1:0]  t_fall,
    input  logic [7:0]                    count,
    input  logic [23:0]                   coarse_weight,
    input  logic [20:0]                   fine_weight,
    input  logic [15:0]                   tfine,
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

    // phi = R - (N + 1 - epsilon), summed in one pass with epsilon taken from the tap and residue
    // weights, the residue read at the middle of its step
    logic [28:0] sum;
    logic [29:0] residue_weight;
    logic [16:0] measured;
    assign residue_weight = 30'({residue_rise, 1'b1}) * 30'(fine_weight);
    assign sum = {accumulator, 5'h00} - {count[4:0], 24'h0} + {4'h0, edge_order, 24'h0}
               - {4'h0, late_rise, 24'h0}
               + 29'(tap_rise) * 29'(coarse_weight) - residue_weight[29:1];
    assign measured = sum[28:12];

    // Aperture: a falling edge within APERTURE fine steps (8 fractional bits, a preset of the
    // benches) of the flop's decision may have been caught by either falling edge, so the whole
    // part is not read from COUNT there. The bounds are registered because T_fine moves slowly.
    logic signed [TIME_WIDTH-1:0] low, high, decision;
    assign decision = $signed(TIME_WIDTH'(tfine) - TIME_WIDTH'(REF_LEAD));
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period <= '0;
            late   <= '0;
            low    <= '0;
            high   <= '0;
        end else begin
            period <= $signed(TIME_WIDTH'(tfine));
            late   <= decision;
            low    <= decision - $signed(TIME_WIDTH'(APERTURE));
            high   <= decision + $signed(TIME_WIDTH'(APERTURE));
        end
    end
    // the window about the decision, and its images a period either side
    assign aperture = (t_fall > low && t_fall < high)
                   || (t_fall > low - period && t_fall < high - period)
                   || (t_fall > low + period && t_fall < high + period);

    // inside the aperture the whole part follows the previous cycle plus FCW, which is the
    // whole part that leaves the phase error nearest the previous one
    logic signed [16:0] phi_previous, distance;
    logic [4:0]         whole_step;
    assign distance   = phi_previous - measured;
    assign whole_step = distance[16:12] + 5'(distance[11]);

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
                       : follow ? {measured[16:12] + whole_step, measured[11:0]}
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
                accumulator <= accumulator - {measured, 7'h00} + START_OFFSET[23:0] + FCW;
            else if (first_whole)
                accumulator <= accumulator + {whole_step, 19'h00000} + FCW;
            else
                accumulator <= accumulator + FCW;
            if (sample_valid)
                phi_previous <= phi_full;
            whole_known <= (whole_known || (sample_valid && !aperture && (aligned || align_now))) && !realign;
            aligned     <= (aligned || align_now) && !realign;
        end
    end

endmodule
