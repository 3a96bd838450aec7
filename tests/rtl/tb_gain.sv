`timescale 1ps/1fs

module tb_gain;

    parameter logic [15:0]        KDCO_NORM = 16'd10947;
    parameter logic signed [2:0]  ALPHA_SHIFT = 3'sd0;
    parameter logic signed [2:0]  RHO_SHIFT = 3'sd0;
    parameter int                 INTEGRAL_CYCLES = 100;

    localparam real REF_PERIOD = 1.0e12 / 130.0e6;
    localparam logic [11:0] KRES = 12'd940;
    localparam logic [15:0] TFINE = 16'd10675;
    localparam logic [23:0] FCW = 24'd15728640;
    localparam int FCW_WHOLE = 30;
    localparam real K_RES = real'(KRES) / 256.0;
    localparam real T_FINE = real'(TFINE) / 256.0;

    // the filter's gains as the loop was designed, apart from the register's shifts
    localparam real ALPHA = (1.0 / 16.0 + 1.0 / 128.0) * 2.0 ** ALPHA_SHIFT;
    localparam real RHO = (1.0 / 2048.0 + 1.0 / 8192.0) * 2.0 ** RHO_SHIFT;
    localparam real CODES_PER_UI = real'(KDCO_NORM) / 16.0;

    logic clk = 1'b0, rst_n = 1'b0;
    always #(REF_PERIOD / 2.0) clk = !clk;

    // readings, held in the decoder's register format
    logic                sample_valid = 1'b0;
    logic [3:0]          tap_rise = 4'd1, tap_fall = 4'd7;
    logic [3:0]          residue_rise = 4'd2, residue_fall = 4'd3;
    logic signed [16:0]  t_rise, t_fall;
    logic [7:0]          count = 8'd0;
    logic                tracking = 1'b0, realign = 1'b1, hold = 1'b1;
    assign t_rise = 17'(KRES) * 17'(tap_rise) - 17'({residue_rise, 8'h80});
    assign t_fall = 17'(KRES) * 17'(tap_fall) - 17'({residue_fall, 8'h80});

    logic [15:0] step_up = 16'd0, step_down = 16'd0;
    logic        steps_valid = 1'b0;
    logic        force_codes = 1'b0;
    logic [6:0]  force_coarse = 7'd60, force_fine = 7'd0;

    logic [11:0]        kres;
    logic [15:0]        tfine;
    logic [20:0]        fine_weight;
    logic [23:0]        coarse_weight;
    logic signed [16:0] phi, phi_used;
    logic signed [39:0] psi;
    logic               phi_valid, phi_used_valid, aperture;
    logic [6:0]         coarse, fine_code;
    logic [63:0]        fine;

    adpll_kres #(.KRES(KRES), .TFINE(TFINE)) normaliser (
        .clk(clk), .rst_n(rst_n), .sample_valid_in(sample_valid), .t_rise_in(t_rise), .t_fall_in(t_fall),
        .residue_rise_in(residue_rise), .tap_rise_in(tap_rise), .sud(4'd5), .calibrate(1'b0),
        .tracking(tracking), .kres(kres), .tfine(tfine), .fine_weight(fine_weight),
        .coarse_weight(coarse_weight), .busy(), .done(), .range_error(), .uneven(), .drift()
    );

    adpll_pd #(.FCW(FCW), .REF_LEAD(16'(KRES))) detector (
        .clk(clk), .rst_n(rst_n), .sample_valid(sample_valid), .tap_rise(tap_rise),
        .residue_rise(residue_rise), .t_rise(t_rise), .t_fall(t_fall),
        .count(count), .fcw(FCW), .kdco_norm(KDCO_NORM),
        .coarse_weight(coarse_weight), .fine_weight(fine_weight), .tfine(tfine), .kres(kres),
        .tracking(tracking), .realign(realign), .phi(phi), .phi_valid(phi_valid), .psi(psi), .aperture(aperture)
    );

    adpll_lf #(.COARSE(7'd60), .FINE(19'd81920)) filter (
        .clk(clk), .rst_n(rst_n), .phi(phi), .phi_valid(phi_valid), .psi(psi), .hold(hold), .tracking(tracking),
        .kdco_norm(KDCO_NORM), .step_up(step_up), .step_down(step_down), .steps_valid(steps_valid),
        .force_codes(force_codes), .force_coarse(force_coarse), .force_fine(force_fine),
        .alpha_shift(ALPHA_SHIFT), .rho_shift(RHO_SHIFT),
        .coarse(coarse), .fine_code(fine_code), .fine(fine), .phi_used(phi_used),
        .phi_used_valid(phi_used_valid)
    );

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f ns", what, $realtime / 1000.0);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real offset(input int tap, input int residue);
        return K_RES * real'(tap) - real'(residue) - 0.5;
    endfunction

    // the COUNT of a DCO at exactly FCW times f_REF advances by FCW every cycle
    always @(posedge clk)
        if (sample_valid)
            count <= count + 8'(FCW_WHOLE);

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #1.0;
    endtask

    // move the rising edge by whole taps, the falling edge with it, and time the code's answer
    task automatic kick(input int tap, input string name);
        int  code_before, code_after;
        real phase_step, expected;
        phase_step = (offset(tap, 2) - offset(tap_rise, 2)) / T_FINE;
        code_before = fine_code;
        tap_rise = 4'(tap);
        tap_fall = 4'(tap + 6);
        #(REF_PERIOD / 2.0);
        if (fine_code != code_before)
            fail({name, ": code moved before the edge that ends the reading's cycle"});
        cycles(1);
        code_after = fine_code;
        expected = (ALPHA + RHO) * phase_step * CODES_PER_UI;
        $display("%s: phase step %0.4f UI, code %0d to %0d, expected step %0.2f", name, phase_step,
                 code_before, code_after, expected);
        if (magnitude(real'(code_after - code_before) - expected) > 1.0)
            fail({name, ": proportional step not (alpha + rho) phi KDCO_NORM within one code"});
    endtask

    int aligned_tap = 1;

    task automatic integrate(input int tap, input string name);
        int  code_start;
        real phase, expected;
        phase = (offset(tap, 2) - offset(aligned_tap, 2)) / T_FINE;
        code_start = fine_code;
        cycles(INTEGRAL_CYCLES);
        expected = real'(INTEGRAL_CYCLES) * RHO * phase * CODES_PER_UI;
        $display("%s: %0d cycles at %0.4f UI, code %0d to %0d, expected %0.2f", name, INTEGRAL_CYCLES,
                 phase, code_start, fine_code, expected);
        if (magnitude(real'(int'(fine_code) - code_start) - expected) > 1.0)
            fail({name, ": integral step not rho phi KDCO_NORM within one code"});
    endtask

    task automatic align(input int tap);
        aligned_tap = tap;
        hold = 1'b1;
        realign = 1'b1;
        tap_rise = 4'(tap);
        tap_fall = 4'(tap + 6);
        cycles(2);
        realign = 1'b0;
        hold = 1'b0;
        cycles(3);
        if (phi !== 17'sd0 || !phi_valid)
            fail($sformatf("phase error %0d after alignment", phi));
    endtask

    // Tracking with measured steps: the integrator is ramped by a held phase error until it crosses
    // a threshold; the coarse code must move once, the code fall by the step in the same cycle, and
    // the landing lie inside the opposite threshold.
    task automatic coarse_step(input int up_codes, input int down_codes, input int direction, input string name);
        int  coarse_start, code_last, moves, landing;
        real margin, swing, limit, phase, proportional, expected;
        step_up = 16'(up_codes * 256);
        step_down = 16'(down_codes * 256);
        steps_valid = 1'b1;
        tracking = 1'b1;
        align(direction > 0 ? 1 : 3);
        swing = ALPHA * CODES_PER_UI / 4.0;
        margin = real'(up_codes > down_codes ? up_codes : down_codes) / 2.0 + swing;
        if (margin > 32.0)
            margin = 32.0;
        phase = real'(direction) * 2.0 * K_RES / T_FINE;
        proportional = ALPHA * phase * CODES_PER_UI;
        kick(direction > 0 ? 3 : 1, {name, " ramp"});
        coarse_start = coarse;
        code_last = fine_code;
        moves = 0;
        limit = 2.0 * (32.0 + margin) / (RHO * magnitude(phase) * CODES_PER_UI);
        for (int n = 0; n < int'(limit) && moves == 0; n++) begin
            cycles(1);
            if (coarse != coarse_start) begin
                moves++;
                landing = fine_code;
                if (int'(coarse) != coarse_start + direction)
                    fail({name, ": coarse code moved by more than one or the wrong way"});
                expected = 32.0 + real'(direction) * margin - real'(direction > 0 ? up_codes : -down_codes)
                         + proportional;
                $display("%s: coarse %0d to %0d, code %0d to %0d, expected %0.2f, margin %0.2f", name,
                         coarse_start, coarse, code_last, landing, expected, margin);
                if (magnitude(real'(landing) - expected) > 1.5)
                    fail({name, ": code did not move by the measured step in the coarse code's cycle"});
                if (real'(direction) * (real'(landing) - proportional - (32.0 - real'(direction) * margin)) <= 0.0)
                    fail({name, ": step landed beyond the opposite threshold"});
            end
            code_last = fine_code;
        end
        if (moves == 0)
            fail({name, ": coarse code never moved"});

        // phase error back to zero: the codes must stay where they landed
        kick(direction > 0 ? 1 : 3, {name, " settle"});
        coarse_start = coarse;
        cycles(200);
        if (coarse != coarse_start)
            fail({name, ": coarse code moved back"});
        steps_valid = 1'b0;
        tracking = 1'b0;
    endtask

    initial begin
        $display("case KDCO_NORM %0d, alpha shift %0d, rho shift %0d", KDCO_NORM, ALPHA_SHIFT, RHO_SHIFT);
        cycles(3);
        rst_n = 1'b1;
        cycles(2);
        sample_valid = 1'b1;

        // proportional and integral answers to a phase step of three taps, both signs
        align(1);
        kick(4, "kick up");
        integrate(4, "integral up");
        force_codes = 1'b1;
        force_fine = 7'd44;
        cycles(1);
        force_codes = 1'b0;
        align(4);
        kick(1, "kick down");
        integrate(1, "integral down");

        // no move of the coarse code in acquisition with measured steps
        force_codes = 1'b1;
        force_fine = 7'd20;
        cycles(1);
        force_codes = 1'b0;
        align(1);
        step_up = 16'(10 * 256);
        step_down = 16'(10 * 256);
        steps_valid = 1'b1;
        kick(4, "acquisition");
        cycles(INTEGRAL_CYCLES);
        if (coarse != 7'd60)
            fail("coarse code moved in acquisition inside the fine bank");
        steps_valid = 1'b0;

        // codes held by the sequencer, then the loop closed from them
        force_codes = 1'b1;
        force_coarse = 7'd61;
        force_fine = 7'd20;
        cycles(1);
        if (coarse != 7'd61 || fine_code != 7'd20 || fine != 64'hf_ffff || phi_used_valid)
            fail("forced codes not applied on the next edge");
        force_codes = 1'b0;
        align(1);
        cycles(20);
        if (coarse != 7'd61 || fine_code != 7'd20)
            fail("codes moved after forcing with a zero phase error");

        // measured steps of 20 and 16 codes, then the 0.75-band step of 48 codes
        coarse_step(20, 16, 1, "step 20 up");
        coarse_step(20, 16, -1, "step 16 down");
        force_codes = 1'b1;
        force_fine = 7'd32;
        cycles(1);
        force_codes = 1'b0;
        coarse_step(48, 40, 1, "step 48 up");

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "tb_gain failed");
        $finish;
    end

endmodule
