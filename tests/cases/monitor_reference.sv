`timescale 1ps/1fs

// Reference monitor for the model bench's Icarus run: the window mean of phi in fs at 130 MHz,
// computed in reals, with rms left at zero.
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

    integer count;
    real sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 0;
            sum     = 0.0;
            mean_fs <= '0;
            rms_fs  <= '0;
            update  <= 1'b0;
        end else begin
            update <= 1'b0;
            if (phi_valid) begin
                sum = sum + $itor(phi) / 4096.0;
                if (count == 255) begin
                    mean_fs <= $rtoi(sum / 256.0 * 1.0e15 * 524288.0 / ($itor(fcw) * 130.0e6));
                    update  <= 1'b1;
                    count   <= 0;
                    sum     = 0.0;
                end else begin
                    count <= count + 1;
                end
            end
        end
    end

endmodule
