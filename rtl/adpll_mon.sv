`timescale 1ps/1fs

module adpll_mon (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [16:0] phi,
    input  logic               phi_valid,
    input  logic [23:0]        fcw,
    output logic signed [31:0] mean_fs,
    output logic [31:0]        rms_fs,
    output logic               update
);

    // The DCO period in fs with 8 fractional bits is the reference period in fs times 2^27 over FCW,
    // whose 19 fractional bits leave 8. A bit-serial division runs after every change of FCW,
    // because the quotient is needed only at the end of a window. Periods beyond 32 bits saturate.
    localparam logic [49:0] REF_PERIOD = 50'd1032444061538462;

    logic [23:0] divisor;
    logic [24:0] remainder;
    logic [49:0] quotient;
    logic [5:0]  division_step;
    logic        dividing;
    logic [31:0] period;
    logic [24:0] trial;
    assign trial = {remainder[23:0], REF_PERIOD[6'd49 - division_step]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divisor       <= '0;
            remainder     <= '0;
            quotient      <= '0;
            division_step <= '0;
            dividing      <= 1'b0;
            period        <= '0;
        end else if (dividing) begin
            if (trial >= {1'b0, divisor}) begin
                remainder <= trial - {1'b0, divisor};
                quotient  <= {quotient[48:0], 1'b1};
            end else begin
                remainder <= trial;
                quotient  <= {quotient[48:0], 1'b0};
            end
            division_step <= division_step + 6'd1;
            if (division_step == 6'd49)
                dividing <= 1'b0;
        end else begin
            period <= (quotient[49:32] != '0) ? '1 : quotient[31:0];
            if (fcw != divisor) begin
                divisor       <= fcw;
                remainder     <= '0;
                quotient      <= '0;
                division_step <= '0;
                dividing      <= 1'b1;
            end
        end
    end

    // window sums
    logic signed [16:0] sample;
    logic               sample_valid;
    logic [16:0]        magnitude;
    logic [33:0]        square;
    assign magnitude = sample[16] ? -sample : sample;
    assign square    = magnitude * magnitude;

    logic [7:0]         count;
    logic signed [24:0] sum;
    logic [40:0]        sum_square;
    logic               window_done;
    logic signed [24:0] window_sum;
    logic [40:0]        window_square;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample        <= '0;
            sample_valid  <= 1'b0;
            count         <= '0;
            sum           <= '0;
            sum_square    <= '0;
            window_done   <= 1'b0;
            window_sum    <= '0;
            window_square <= '0;
        end else begin
            sample       <= phi;
            sample_valid <= phi_valid;
            window_done  <= 1'b0;
            if (sample_valid) begin
                count <= count + 8'd1;
                if (count == 8'd255) begin
                    window_sum    <= sum + 25'(sample);
                    window_square <= sum_square + 41'(square);
                    window_done   <= 1'b1;
                    sum           <= '0;
                    sum_square    <= '0;
                end else begin
                    sum        <= sum + 25'(sample);
                    sum_square <= sum_square + 41'(square);
                end
            end
        end
    end

    // Results: the root of the window's sum of squares is the rms in UI with 16 fractional bits and
    // the sum is the mean with 20. Both are scaled by the period in bit-serial multiplies, and
    // neither product can leave 32 bits.
    typedef enum logic [1:0] {IDLE, ROOT, SCALE, DONE} phase_t;
    phase_t      phase;
    logic [5:0]  step;
    logic [41:0] radicand;
    logic [41:0] root_rest;
    logic [20:0] root;
    logic [31:0] multiplier;
    logic signed [63:0] mean_product, mean_addend;
    logic [63:0] rms_product, rms_addend;
    logic [41:0] root_trial;
    assign root_trial = {root_rest[39:0], radicand[41:40]} - {19'd0, root, 2'b01};

    logic signed [63:0] mean_rounded;
    logic [63:0]        rms_rounded;
    assign mean_rounded = (mean_product + 64'sd134217728) >>> 28;
    assign rms_rounded  = (rms_product + 64'd8388608) >> 24;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            step         <= '0;
            radicand     <= '0;
            root_rest    <= '0;
            root         <= '0;
            multiplier   <= '0;
            mean_product <= '0;
            rms_product  <= '0;
            mean_addend  <= '0;
            rms_addend   <= '0;
            mean_fs      <= '0;
            rms_fs       <= '0;
            update       <= 1'b0;
        end else begin
            update <= 1'b0;
            case (phase)
                IDLE:
                    if (window_done) begin
                        phase        <= ROOT;
                        step         <= '0;
                        radicand     <= {1'b0, window_square};
                        root_rest    <= '0;
                        root         <= '0;
                        mean_product <= '0;
                        rms_product  <= '0;
                        multiplier   <= period;
                    end
                ROOT: begin
                    if (!root_trial[41]) begin
                        root_rest <= root_trial;
                        root      <= {root[19:0], 1'b1};
                    end else begin
                        root_rest <= {root_rest[39:0], radicand[41:40]};
                        root      <= {root[19:0], 1'b0};
                    end
                    radicand <= {radicand[39:0], 2'b00};
                    step     <= step + 6'd1;
                    if (step == 6'd20) begin
                        phase       <= SCALE;
                        step        <= '0;
                        mean_addend <= 64'(window_sum);
                        rms_addend  <= 64'({root[19:0], !root_trial[41]});
                    end
                end
                SCALE: begin
                    if (multiplier[0]) begin
                        mean_product <= mean_product + mean_addend;
                        rms_product  <= rms_product + rms_addend;
                    end
                    mean_addend <= mean_addend <<< 1;
                    rms_addend  <= rms_addend << 1;
                    multiplier  <= multiplier >> 1;
                    step       <= step + 6'd1;
                    if (step == 6'd31)
                        phase <= DONE;
                end
                DONE: begin
                    mean_fs <= 32'(mean_rounded);
                    rms_fs  <= 32'(rms_rounded);
                    update  <= 1'b1;
                    phase   <= IDLE;
                end
                default: phase <= IDLE;
            endcase
        end
    end

endmodule
