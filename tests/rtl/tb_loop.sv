`timescale 1ps/1fs

module tb_loop;

    parameter logic [23:0]        FCW = 24'd16121856;
    parameter logic [6:0]         COARSE = 7'd60;
    parameter logic [18:0]        FINE = 19'd32768;
    // the first cut's 22 ps chain for 13 taps, the rebuilt 70 ps chain for 9
    localparam bit                LONG_TAPS = adpll::TDC_TAPS < 13;
    // K_res and T_fine presets are wrong on purpose, so that calibration must set them
    parameter logic [11:0]        KRES = LONG_TAPS ? 12'd1792 : 12'd768;
    parameter logic [15:0]        TFINE = LONG_TAPS ? 16'd6400 : 16'd9216;
    parameter logic [15:0]        KDCO_NORM = 16'd10947;
    parameter logic signed [24:0] START_OFFSET = 25'sd1730150;  // 3.3 UI
    parameter real                DUTY = 0.5;
    parameter real                BUBBLE_RATE = 0.0;
    parameter real                COUNT_DELAY = 350.0;
    parameter int                 ACQUIRE_CYCLES = 2500;
    parameter int                 TRACK_CYCLES = 1500;
    parameter int                 SEED = 7;
    parameter bit                 ONE_PHASE = 1'b0;
    parameter int                 MIN_APERTURE = 0;
    parameter int                 EXPECT_COARSE = -1;
    parameter bit                 CHECK_FLAGS = 1'b0;
    // DCO parked this far from 31 f_REF during the count, 0 for free running on its codes
    parameter real                PARKED_HZ = 0.0;

    parameter real                K = LONG_TAPS ? 7.93 : 3.67;
    parameter real                REPLICA_K = K;
    parameter real                RESIDUE_OFFSET = LONG_TAPS ? 2.3 : 1.3;
    // tap 0 fires one coarse delay after REF
    parameter logic [15:0]        REF_LEAD = 16'($rtoi((K + RESIDUE_OFFSET) * 256.0 + 0.5));
    parameter real                COARSE_DELAY = LONG_TAPS ? 70.6 : 22.0;
    localparam real FCW_UI = real'(FCW) / 524288.0;
    localparam real UI_LSB = 1.0 / 4096.0;

    logic        rst_n = 1'b0;
    logic        track = 1'b0;
    logic        hold = 1'b1;
    logic        calibrate = 1'b0;
    logic        ref_clk, ckv;
    logic [adpll::TDC_TAPS-1:0]     tc;
    logic [adpll::TDC_ARBITERS-1:0] tr, tf, tn;
    logic [7:0]                     count;
    logic                           dco_start;

    logic [6:0]         coarse, fine_code;
    logic [63:0]        fine;
    logic signed [16:0] phi;
    logic               phi_valid;
    logic [11:0]        kres;
    logic [15:0]        tfine;
    logic               kres_busy, kres_done, kres_range, kres_drift, tdc_miss, aperture;
    logic [2:0]         dither;

    adpll_env #(.DUTY(DUTY), .K(K), .REPLICA_K(REPLICA_K), .RESIDUE_OFFSET(RESIDUE_OFFSET),
                .COARSE_DELAY(COARSE_DELAY), .BUBBLE_RATE(BUBBLE_RATE),
                .COUNT_DELAY(COUNT_DELAY), .SEED(SEED)) env (
        .coarse(coarse), .fine(fine), .ref_clk(ref_clk), .ckv(ckv),
        .tc(tc), .tr(tr), .tf(tf), .tn(tn), .count(count)
    );

    adpll_core #(
        .FCW(FCW), .COARSE(COARSE), .FINE(FINE), .KRES(KRES), .TFINE(TFINE),
        .KDCO_NORM(KDCO_NORM), .START_OFFSET(START_OFFSET), .REF_LEAD(REF_LEAD),
        .MODE(1'b0)
    ) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .tc(tc), .tr(tr), .tf(tf), .tn(tn), .count(count),
        .track(track), .hold(hold), .calibrate(calibrate),
        .coarse(coarse), .fine(fine), .fine_code(fine_code), .phi(phi), .phi_valid(phi_valid),
        .kres(kres), .tfine(tfine), .kres_busy(kres_busy), .kres_done(kres_done),
        .kres_range(kres_range), .kres_drift(kres_drift), .tdc_miss(tdc_miss), .aperture(aperture),
        .dither(dither), .dco_start(dco_start)
    );

    // a start from presets has no bias or DCO start wait
    bit dco_start_seen = 1'b0;
    always @(posedge ref_clk)
        if (rst_n && dco_start !== 1'b0)
            dco_start_seen = 1'b1;

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f ns", what, $realtime / 1000.0);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real wrap(input real value, input real span);
        return value - span * $floor(value / span + 0.5);
    endfunction

    // true DCO phase at every REF edge
    real truth [0:15];
    always @(posedge ref_clk)
        truth[env.ref_edges % 16] = env.dco_phase();

    // the logic's phase error must follow the true phase, with no slip of a whole UI
    real    anchor;
    bit     anchored = 1'b0;
    real    worst_slip = 0.0;
    real    phi_ui;
    real    largest_phi_window = 0.0;
    int     valid_cycles = 0;
    longint ref_index;
    real    q;
    always @(negedge ref_clk) begin
        #1000.0;
        if (!rst_n) begin
            anchored = 1'b0;
        end else begin
            if ((^{coarse, fine, phi, phi_valid, kres, tfine}) === 1'bx)
                fail($sformatf("unknown output %b %b %b %b %h %h", coarse, fine, phi, phi_valid, kres, tfine));
            if (dither !== 3'b000)
                fail($sformatf("dither %b is not held at zero", dither));
            if (phi_valid) begin
                ref_index = env.ref_edges - 2;
                phi_ui = real'(phi) * UI_LSB;
                q = phi_ui + truth[ref_index % 16] - real'(ref_index) * FCW_UI;
                if (!anchored) begin
                    anchor = q;
                    anchored = 1'b1;
                end
                q = track ? wrap(q - anchor, 1.0) : wrap(q - anchor, 32.0);
                if (magnitude(q) > magnitude(worst_slip))
                    worst_slip = q;
                if (magnitude(phi_ui) > largest_phi_window)
                    largest_phi_window = magnitude(phi_ui);
                valid_cycles++;
            end else if (anchored && !hold) begin
                fail("phase error not valid in closed loop");
            end
        end
    end

    // CKV phase at each landing and T_fine changes while tracking
    int landings_high = 0, landings_low = 0, tfine_changes = 0, aperture_cycles = 0;
    logic [15:0] tfine_seen;
    real one_phase_period;
    always @(posedge ref_clk) begin
        if (track && dut.sample_valid) begin
            if (dut.t_fall < dut.t_rise) begin
                landings_high++;
                one_phase_period = 2.0 * real'(dut.t_rise - dut.t_fall) / 256.0;
            end else begin
                landings_low++;
                one_phase_period = 2.0 * real'(dut.t_fall - dut.t_rise) / 256.0;
            end
        end
        if (!hold && dut.sample_valid && dut.aperture)
            aperture_cycles++;
        if (track && tfine != tfine_seen)
            tfine_changes++;
        tfine_seen = tfine;
    end

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    // code change after a phase kick, read just after each rising edge
    task automatic kick_and_time(input real ui, input int direction);
        logic [6:0] code_at_edge, code_one_later, code_two_later;
        int         room;
        real        noise;
        cycles(1);
        #2000.0;
        env.kick = ui * env.period;
        @(posedge ref_clk);
        #1.0;
        code_at_edge = fine_code;
        @(posedge ref_clk);
        #1.0;
        code_one_later = fine_code;
        @(posedge ref_clk);
        #1.0;
        code_two_later = fine_code;
        $display("kick %0.2f UI: fine code %0d, %0d, %0d on the edges after", ui, code_at_edge, code_one_later, code_two_later);
        // one cycle after the edge the code may move only as the loop moves it anyway, by the
        // proportional step of one fine step of phase error and one more code of the integral
        noise = $ceil((1.0 / 16.0 + 1.0 / 128.0) * real'(KDCO_NORM) / 16.0 / (real'(tfine) / 256.0)) + 1.0;
        if (magnitude(real'(int'(code_one_later) - int'(code_at_edge))) > noise)
            fail("code moved one cycle after the edge");
        room = direction > 0 ? 64 - int'(code_one_later) : int'(code_one_later);
        if (direction * (int'(code_two_later) - int'(code_one_later)) < (room < 8 ? room : 8) || room == 0)
            fail("code did not move two cycles after the edge, or moved the wrong way");
        cycles(400);
    endtask

    real t_true, t_lock;
    logic [11:0] kres_before;
    real frequency_error;
    longint rises_before;

    initial begin
        $display("case FCW %0.6f duty %0.2f, COUNT settles %0.0f ps after REF", FCW_UI, DUTY, COUNT_DELAY);
        cycles(4);
        if ((^{coarse, fine, phi, kres, tfine, kres_busy, kres_done, kres_range, kres_drift}) === 1'bx)
            fail("unknown output during reset");
        rst_n = 1'b1;

        // K_res and T_fine while the DCO runs free
        cycles(3);
        if (PARKED_HZ != 0.0)
            env.exact_hz = 31.0 * 130.0e6 + PARKED_HZ;
        calibrate = 1'b1;
        cycles(2);
        calibrate = 1'b0;
        fork
            begin
                wait (!kres_busy);
            end
            begin
                cycles(8 << dut.normaliser.CAL_LOG2);
                fail("K_res calibration did not finish");
            end
        join_any
        disable fork;
        cycles(800);
        t_true = env.period / (COARSE_DELAY / K);
        $display("calibrated K_res %0.4f against %0.4f, T_fine %0.3f against %0.3f, done %b, uneven %b",
                 real'(kres) / 256.0, K, real'(tfine) / 256.0, t_true, kres_done, dut.normaliser.uneven);
        if (PARKED_HZ != 0.0) begin
            // a parked DCO leaves the count uneven, which must be refused, or it is within 1/16
            if (kres_done && magnitude(real'(kres) / 256.0 - K) > 1.0 / 16.0)
                fail("K_res from a parked DCO accepted beyond 1/16 of the model");
            if (!kres_done && (!dut.normaliser.uneven || kres != KRES))
                fail("count refused without the even-hit flag, or K_res changed");
            env.exact_hz = 0.0;
            calibrate = 1'b1;
            cycles(2);
            calibrate = 1'b0;
            wait (!kres_busy);
            cycles(800);
            t_true = env.period / (COARSE_DELAY / K);
            $display("calibrated again on the codes: K_res %0.4f, T_fine %0.3f against %0.3f",
                     real'(kres) / 256.0, real'(tfine) / 256.0, t_true);
        end
        if (!kres_done || kres_range || dut.normaliser.uneven)
            fail("K_res calibration flagged");
        if (magnitude(real'(kres) / 256.0 - K) > 1.0 / 16.0)
            fail("K_res beyond 1/16 of the model");
        if (magnitude(real'(tfine) / 256.0 / t_true - 1.0) > 0.01)
            fail("T_fine beyond 1% of the model");

        // acquisition from the start offset
        hold = 1'b0;
        cycles(ACQUIRE_CYCLES - 64);
        largest_phi_window = 0.0;
        cycles(64);
        $display("acquisition: largest |phi| over 64 cycles %0.4f UI, worst slip %0.4f UI, coarse %0d fine %0d",
                 largest_phi_window, worst_slip, coarse, fine_code);
        if (largest_phi_window > 0.05)
            fail("no lock in acquisition");
        if (EXPECT_COARSE >= 0 && coarse != EXPECT_COARSE)
            fail("acquisition ended in another band");

        // hand-over to the fraction-only phase error
        track = 1'b1;
        largest_phi_window = 0.0;
        rises_before = env.rises;
        cycles(256);
        frequency_error = real'(env.rises - rises_before) - 256.0 * FCW_UI;
        cycles(TRACK_CYCLES - 256);
        $display("tracking: largest |phi| %0.4f UI, DCO edges over 256 cycles off by %0.3f",
                 largest_phi_window, frequency_error);
        if (largest_phi_window > 0.05)
            fail("lock lost after hand-over");
        if (magnitude(frequency_error) > 1.0)
            fail("DCO frequency is not FCW times f_REF");

        $display("tracking landings: %0d in the high phase, %0d in the low phase, %0d T_fine changes, period from one phase alone %0.3f",
                 landings_high, landings_low, tfine_changes, one_phase_period);
        if (ONE_PHASE && landings_high > 0 && landings_low > 0)
            fail("landings were not confined to one CKV phase");

        // latency of exactly two cycles, both signs
        kick_and_time(0.3, 1);
        kick_and_time(-0.3, -1);

        if (magnitude(worst_slip) > 0.06)
            fail("phase error slipped against the true DCO phase");
        $display("%0d closed-loop cycles inside the retiming aperture", aperture_cycles);
        if (aperture_cycles < MIN_APERTURE)
            fail("too few cycles inside the retiming aperture");
        if (kres_drift)
            fail("drift flagged at a steady SUD reading");
        t_lock = 1.0e12 / (FCW_UI * 130.0e6) / (COARSE_DELAY / K);
        if (magnitude(real'(tfine) / 256.0 / t_lock - 1.0) > 0.01)
            fail("T_fine moved beyond 1% in lock");

        // SUD reading away from K_res, then out of range, with the loop open
        if (CHECK_FLAGS) begin
            hold = 1'b1;
            kres_before = kres;
            env.sud_reading = int'($floor(REPLICA_K + RESIDUE_OFFSET)) + 1;
            cycles(600);
            if (!kres_drift)
                fail("drift not flagged with the SUD reading one step off");
            env.sud_reading = 1;
            calibrate = 1'b1;
            cycles(2);
            calibrate = 1'b0;
            fork
                wait (!kres_busy);
                cycles(8 << dut.normaliser.CAL_LOG2);
            join_any
            disable fork;
            cycles(2);
            if (!kres_range || kres_busy || kres != kres_before)
                fail("an SUD reading of 1 was not refused");
            $display("drift and range flags raised, K_res kept at %0.4f", real'(kres) / 256.0);
        end

        if (dco_start_seen)
            fail("dco_start rose in a start from presets");

        $display("worst slip %0.4f UI over %0d valid cycles, T_fine %0.3f against %0.3f in lock",
                 worst_slip, valid_cycles, real'(tfine) / 256.0, t_lock);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "tb_loop failed");
        $finish;
    end

endmodule
