`timescale 1ps/1fs

module adpll_regs #(
    parameter logic              ENABLE_RESET = 1'b1,
    parameter logic [1:0]        MODE_RESET = 2'd0,
    parameter logic              DITHER_RESET = 1'b0,
    parameter logic [23:0]       FCW_RESET = 24'd16121856,
    parameter logic signed [2:0] ALPHA_RESET = 3'sd0,
    parameter logic signed [2:0] RHO_RESET = 3'sd0,
    parameter logic [3:0]        TRIM_RESET = 4'd8,
    parameter logic [6:0]        COARSE_RESET = 7'd64,
    parameter logic [6:0]        FINE_RESET = 7'd32
) (
    input  logic               clk,
    input  logic               rst_n,

    // APB3
    input  logic               psel,
    input  logic               penable,
    input  logic               pwrite,
    input  logic [7:0]         paddr,
    input  logic [31:0]        pwdata,
    output logic [31:0]        prdata,
    output logic               pready,
    output logic               pslverr,

    // control
    output logic               enable,
    output logic [1:0]         mode,
    output logic               restart,
    output logic               dither_enable,
    output logic [23:0]        fcw,
    output logic               fcw_write,
    output logic signed [2:0]  alpha_shift,
    output logic signed [2:0]  rho_shift,
    output logic [3:0]         dco_trim,
    output logic [6:0]         manual_coarse,
    output logic [6:0]         manual_fine,

    // status
    input  logic [6:0]         coarse,
    input  logic [6:0]         fine_code,
    input  logic               locked,
    input  logic               loss_of_lock,
    input  logic               cal_done,
    input  logic               band_fail,
    input  logic               kres_fail,
    input  logic [3:0]         seq_state,
    input  logic [11:0]        kres,
    input  logic signed [31:0] mon_mean,
    input  logic [31:0]        mon_rms
);

    localparam logic [7:0] CTRL     = 8'h00;
    localparam logic [7:0] FCW      = 8'h04;
    localparam logic [7:0] LOOP     = 8'h08;
    localparam logic [7:0] CODES    = 8'h0c;
    localparam logic [7:0] STATUS   = 8'h10;
    localparam logic [7:0] KRES     = 8'h14;
    localparam logic [7:0] MON_MEAN = 8'h18;
    localparam logic [7:0] MON_RMS  = 8'h1c;

    logic access;
    assign access = psel && penable;
    assign pready = 1'b1;

    // decode
    logic        mapped, writable, refused;
    logic [31:0] readback;
    logic        loss_sticky;
    always_comb begin
        mapped   = 1'b1;
        writable = 1'b1;
        readback = '0;
        case (paddr)
            CTRL:     readback = {27'd0, dither_enable, 1'b0, mode, enable};
            FCW:      readback = {8'd0, fcw};
            LOOP:     readback = {20'd0, dco_trim, 1'b0, rho_shift, 1'b0, alpha_shift};
            CODES:    readback = {17'd0, fine_code, 1'b0, coarse};
            STATUS:   readback = {20'd0, seq_state, 3'd0, kres_fail, band_fail, cal_done, loss_sticky, locked};
            KRES: begin
                readback = {20'd0, kres};
                writable = 1'b0;
            end
            MON_MEAN: begin
                readback = mon_mean;
                writable = 1'b0;
            end
            MON_RMS: begin
                readback = mon_rms;
                writable = 1'b0;
            end
            default: begin
                mapped   = 1'b0;
                writable = 1'b0;
            end
        endcase
    end

    // mode 3 and fine codes above 64 are refused, and a refused write changes nothing
    assign refused = (paddr == CTRL && pwdata[2:1] == 2'd3) || (paddr == CODES && pwdata[14:8] > 7'd64);
    logic error, write;
    assign error   = !mapped || (pwrite && (!writable || refused));
    assign write   = access && pwrite && !error;
    assign pslverr = access && error;
    assign prdata  = (psel && !pwrite && mapped) ? readback : '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= ENABLE_RESET;
            mode          <= MODE_RESET;
            restart       <= 1'b0;
            dither_enable <= DITHER_RESET;
            fcw           <= FCW_RESET;
            fcw_write     <= 1'b0;
            alpha_shift   <= ALPHA_RESET;
            rho_shift     <= RHO_RESET;
            dco_trim      <= TRIM_RESET;
            manual_coarse <= COARSE_RESET;
            manual_fine   <= FINE_RESET;
            loss_sticky   <= 1'b0;
        end else begin
            restart   <= write && paddr == CTRL && pwdata[3];
            fcw_write <= write && paddr == FCW && enable;
            if (write && paddr == CTRL) begin
                enable        <= pwdata[0];
                mode          <= pwdata[2:1];
                dither_enable <= pwdata[4];
            end
            if (write && paddr == FCW)
                fcw <= pwdata[23:0];
            if (write && paddr == LOOP) begin
                alpha_shift <= pwdata[2:0];
                rho_shift   <= pwdata[6:4];
                dco_trim    <= pwdata[11:8];
            end
            if (write && paddr == CODES) begin
                manual_coarse <= pwdata[6:0];
                manual_fine   <= pwdata[14:8];
            end

            // setting wins over a clear in the same cycle
            if (loss_of_lock)
                loss_sticky <= 1'b1;
            else if (write && paddr == STATUS && pwdata[1])
                loss_sticky <= 1'b0;
        end
    end

endmodule
