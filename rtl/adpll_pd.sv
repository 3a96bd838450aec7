`timescale 1ps/1fs

module adpll_pd #(
    parameter logic [23:0]        FCW = 24'd16121856,
    parameter logic signed [24:0] START_OFFSET = 25'sd0,
    parameter logic [15:0]        REF_LEAD = 16'(adpll::KRES_PRESET),
    parameter int TIME_WIDTH = 17,
    parameter int TAP_WIDTH = 4,
    parameter int RESIDUE_WIDTH = 4
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          sample_valid,
    input  logic [TAP_WIDTH-1:0]          tap_rise,
    input  logic [RESIDUE_WIDTH-1:0]      residue_rise,
    input  logic [2:0]                    dither_applied = '0,
    input  logic [7:0]                    dither_delay0 = '0,
    input  logic [7:0]                    dither_delay1 = '0,
    input  logic [7:0]                    dither_delay2 = '0,
    input  logic signed [TIME_WIDTH-1:0]  t_rise,
    input  logic signed [TIME_WIDTH-1:0]  t_fall,
    input  logic [7:0]                    count,
    input  logic [23:0]                   fcw = FCW,
    input  logic [23:0]                   coarse_weight,
    input  logic [20:0]                   fine_weight,
    input  logic [15:0]                   tfine,
    input  logic [11:0]                   kres,
    input  logic [15:0]                   kdco_norm,
    input  logic                          tracking,
    input  logic                          realign,
    output logic signed [16:0]            phi,
    output logic                          phi_valid,
    // phi times f_REF over the fine-bank gain, fine codes with 20 fractional bits
    output logic signed [39:0]            psi,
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

    // Weights of the taps, the residue codes and the dither codes, registered because K_res,
    // T_fine and the learnt delays move slowly, so that epsilon is a sum of look-ups. Each has a
    // twin scaled by kdco_norm, so that the filter needs no multiply.
    localparam int TAPS = 1 << TAP_WIDTH;
    localparam int CODES = 1 << RESIDUE_WIDTH;
    localparam int SCALED = 40;
    logic [28:0]              tap_weight [0:TAPS-1];
    logic [28:0]              residue_weight [0:CODES-1];
    logic [28:0]              dither_weight [0:7];
    logic signed [SCALED-1:0] tap_scaled [0:TAPS-1];
    logic signed [SCALED-1:0] residue_scaled [0:CODES-1];
    logic signed [SCALED-1:0] dither_scaled [0:7];
    logic [28:0]              delay_weight [0:2];
    logic [SCALED-1:0]        coarse_scaled, step_scaled;
    logic [SCALED-1:0]        delay_scaled [0:2];
    logic [15:0]              norm;
    assign norm          = kdco_norm;
    assign coarse_scaled = (SCALED'(coarse_weight) * SCALED'(norm)) >> 8;
    assign step_scaled   = (SCALED'(fine_weight) * SCALED'(norm)) >> 8;
    logic [7:0]               delays [0:2];
    assign delays[0] = dither_delay0;
    assign delays[1] = dither_delay1;
    assign delays[2] = dither_delay2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int tap = 0; tap < TAPS; tap++) begin
                tap_weight[tap] <= '0;
                tap_scaled[tap] <= '0;
            end
            for (int code = 0; code < CODES; code++) begin
                residue_weight[code] <= '0;
                residue_scaled[code] <= '0;
            end
            for (int code = 0; code < 8; code++) begin
                dither_weight[code] <= '0;
                dither_scaled[code] <= '0;
            end
            for (int b = 0; b < 3; b++) begin
                delay_weight[b] <= '0;
                delay_scaled[b] <= '0;
            end
        end else begin
            // the tap and residue tables are one cycle behind their inputs, as the first sample needs
            for (int b = 0; b < 3; b++) begin
                delay_weight[b] <= 29'((31'(delays[b]) * 31'(fine_weight)) >> 6);
                delay_scaled[b] <= (SCALED'(delays[b]) * step_scaled) >> 6;
            end
            for (int tap = 0; tap < TAPS; tap++) begin
                tap_weight[tap] <= 29'(tap) * 29'(coarse_weight);
                tap_scaled[tap] <= SCALED'(tap) * coarse_scaled;
            end
            // a residue code is read at the middle of its step
            for (int code = 0; code < CODES; code++) begin
                residue_weight[code] <= 29'(((2 * code + 1) * 30'(fine_weight)) >> 1);
                residue_scaled[code] <= ((2 * code + 1) * step_scaled) >>> 1;
            end
            for (int code = 0; code < 8; code++) begin
                dither_weight[code] <= (code[0] ? delay_weight[0] : '0) + (code[1] ? delay_weight[1] : '0)
                                     + (code[2] ? delay_weight[2] : '0);
                dither_scaled[code] <= (code[0] ? delay_scaled[0] : '0) + (code[1] ? delay_scaled[1] : '0)
                                     + (code[2] ? delay_scaled[2] : '0);
            end
        end
    end

    // phi = R - (N + 1 - epsilon), summed in one pass, with the dither's delay added back
    logic [28:0] fraction_sum, sum;
    logic [16:0] measured;
    assign fraction_sum = {accumulator[18:0], 5'h00} + tap_weight[tap_rise] - residue_weight[residue_rise]
                        + dither_weight[dither_applied];
    assign sum = fraction_sum + {accumulator[23:19], 24'h0} - {count[4:0], 24'h0} + {4'h0, edge_order, 24'h0}
               - {4'h0, late_rise, 24'h0};
    assign measured = sum[28:12];

    // the accumulator's fraction times kdco_norm is registered with the accumulator itself
    logic [SCALED-1:0] accumulator_scaled;
    logic [23:0]       accumulator_next;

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

    // psi is the scaled sum of the same fraction terms less kdco_norm times the whole UIs that
    // separate phi from that sum. The small multiple is written into the same sum, so that the
    // whole expression maps to one carry-save tree and one adder.
    logic signed [SCALED-1:0] offset_scaled, whole_term [0:5];
    logic signed [17:0]       whole_difference;
    logic signed [5:0]        wholes;
    assign whole_difference = $signed({fraction_sum[28], fraction_sum[28:12]}) - $signed({phi[16], phi});
    assign wholes           = whole_difference[17:12];
    always_comb
        for (int b = 0; b < 6; b++)
            whole_term[b] = wholes[b] ? SCALED'(norm) << (16 + b) : '0;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            offset_scaled <= '0;
        else
            offset_scaled <= $signed(SCALED'(OFFSET)) * $signed({1'b0, norm}) <<< 4;
    end
    assign psi = align_now ? offset_scaled
               : $signed(accumulator_scaled) + tap_scaled[tap_rise] - residue_scaled[residue_rise]
                 + dither_scaled[dither_applied] - whole_term[0] - whole_term[1] - whole_term[2]
                 - whole_term[3] - whole_term[4] + whole_term[5];

    assign accumulator_next = align_now ? accumulator - {measured, 7'h00} + START_OFFSET[23:0] + fcw
                            : first_whole ? accumulator + {whole_step, 19'h00000} + fcw
                            : accumulator + fcw;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator  <= '0;
            accumulator_scaled <= '0;
            phi_previous <= '0;
            whole_known  <= 1'b0;
            aligned      <= 1'b0;
        end else begin
            accumulator        <= accumulator_next;
            accumulator_scaled <= (SCALED'({accumulator_next[18:0], 5'h00}) * SCALED'(norm)) >> 8;
            if (sample_valid)
                phi_previous <= phi_full;
            whole_known <= (whole_known || (sample_valid && !aperture && (aligned || align_now))) && !realign;
            aligned     <= (aligned || align_now) && !realign;
        end
    end

endmodule
