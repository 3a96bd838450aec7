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
    input  logic                          rise_first,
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

    // phi = R - (N + 1 - epsilon) with N + 1 = COUNT - [t_rise < t_fall], summed in one pass
    // with epsilon taken from the tap and residue weights, the residue read at the middle of its step
    logic [28:0] sum;
    logic [29:0] residue_weight;
    logic [16:0] measured;
    assign residue_weight = 30'({residue_rise, 1'b1}) * 30'(fine_weight);
    assign sum = {accumulator, 5'h00} - {count[4:0], 24'h0} + {4'h0, rise_first, 24'h0}
               + 29'(tap_rise) * 29'(coarse_weight) - residue_weight[29:1];
    assign measured = sum[28:12];

    // aperture of the first retiming flop in fine steps (8 fractional bits), a preset of the
    // benches. A falling edge between REF and tap 0 is read one period late, up to REF_LEAD
    // below T_fine, and its CKV phase at REF is then misread as well, so the window runs from there.
    // The bounds are registered because T_fine moves slowly.
    logic signed [TIME_WIDTH-1:0] guard, period_low, period_high;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            guard       <= '0;
            period_low  <= '0;
            period_high <= '0;
        end else begin
            guard       <= $signed(TIME_WIDTH'(APERTURE));
            period_low  <= $signed(TIME_WIDTH'(tfine) - TIME_WIDTH'(REF_LEAD) - TIME_WIDTH'(APERTURE));
            period_high <= $signed(TIME_WIDTH'(tfine) + TIME_WIDTH'(APERTURE));
        end
    end
    assign aperture = (t_fall < guard) || (t_fall > period_low && t_fall < period_high);

    // inside the aperture the whole part follows the previous cycle plus FCW, which is the
    // whole part that leaves the phase error nearest the previous one
    logic signed [16:0] phi_previous, distance;
    logic [4:0]         whole_step;
    logic               have_previous;
    assign distance   = phi_previous - measured;
    assign whole_step = distance[16:12] + 5'(distance[11]);

    // accumulator, aligned once to the measured phase plus the start offset
    localparam logic signed [16:0] OFFSET = START_OFFSET[23:7];
    logic               aligned, align_now;
    logic signed [16:0] phi_full;
    assign align_now = sample_valid && !aligned && !aperture && !realign;
    assign phi_full  = align_now ? OFFSET
                     : (aperture && have_previous) ? {measured[16:12] + whole_step, measured[11:0]}
                     : measured;

    assign phi       = tracking ? {{5{phi_full[11]}}, phi_full[11:0]} : phi_full;
    assign phi_valid = sample_valid && (aligned || align_now) && !realign;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator   <= '0;
            phi_previous  <= '0;
            have_previous <= 1'b0;
            aligned       <= 1'b0;
        end else begin
            if (align_now)
                accumulator <= accumulator - {measured, 7'h00} + START_OFFSET[23:0] + FCW;
            else
                accumulator <= accumulator + FCW;
            if (sample_valid)
                phi_previous <= phi_full;
            have_previous <= have_previous || (sample_valid && !aperture);
            aligned       <= (aligned || align_now) && !realign;
        end
    end

endmodule
