`timescale 1ps/1fs

module tb_logic;

    parameter string CASE = "lock";
    parameter real   FCW_TARGET = 30.75;
    parameter real   FCW_NEXT = 31.25;

    // model: the first cut's 22 ps chain for 13 taps, the rebuilt 70 ps chain for 9
    localparam bit LONG_TAPS = adpll::TDC_TAPS < 13;
    parameter real COARSE_DELAY = LONG_TAPS ? 70.6 : 22.0;
    parameter real K = LONG_TAPS ? 7.93 : 3.67;
    parameter real REPLICA_K = K;
    parameter real RESIDUE_OFFSET = LONG_TAPS ? 2.3 : 1.3;
    parameter real SAMPLER_WINDOW = 0.0;
    parameter real RESIDUE_SPREAD = 0.0;
    // conversions with one-tap CKV runs must occur
    parameter bit  ONE_TAP = 1'b0;
    parameter real BASE_HZ = 3.700e9 + 123.457e3;
    parameter real COARSE_HZ = 4.9e6;
    parameter real FINE_HZ = 0.19e6;
    parameter real MSB_ERROR = 0.0;
    parameter real ARRAY_CHANGE = 0.0;
    parameter real DITHER_DELAY0 = 0.125;
    parameter real DITHER_DELAY1 = 0.25;
    parameter real DITHER_DELAY2 = 0.5;
    parameter int  SEED = 5;

    // presets 5% off the model, as a corner away from the nominal one leaves them, or the package's
    // own presets, which are all that a chip starts from after reset
    parameter real PRESET_ERROR = 1.05;
    parameter bit  PACKAGE_PRESETS = 1'b0;
    // K_res and T_fine presets in fine steps in place of those, where above zero
    parameter real START_KRES = 0.0;
    parameter real START_TFINE = 0.0;
    // the product's K_res count, or a shorter one where K_res is not what the case checks
    parameter int  KRES_CAL_LOG2 = adpll::KRES_CAL_LOG2;
    parameter bit  CHECK_KRES = 1'b1;
    parameter int  KDCO_WINDOW_LOG2 = 9;
    parameter int  LOCK_CYCLES = 80000;
    parameter real DRIFT_HZ = -12.0e6;
    parameter int  DRIFT_CYCLES = 12000;
    parameter int  DITHER_CYCLES = 30000;
    // the K_res count must succeed on its first try, with the DCO drifting this far during it
    parameter bit  FIRST_TRY = 1'b0;
    parameter real COUNT_DRIFT_HZ = 0.0;
    // scale of the TDC's delays after lock, and the cycles given to 1/T_fine to follow it
    parameter real TDC_SCALE = 1.0 / 1.05;
    parameter int  ADAPT_CYCLES = 24000;

    localparam real F_REF = 130.0e6;
    localparam real FINE_STEP = COARSE_DELAY / K;
    localparam real UI_LSB = 1.0 / 4096.0;
    localparam logic [11:0] KRES_START = START_KRES > 0.0 ? 12'($rtoi(START_KRES * 256.0 + 0.5))
        : PACKAGE_PRESETS ? adpll::KRES_PRESET : 12'($rtoi(K * PRESET_ERROR * 256.0 + 0.5));
    localparam logic [15:0] TFINE_START = START_TFINE > 0.0 ? 16'($rtoi(START_TFINE * 256.0 + 0.5))
        : PACKAGE_PRESETS ? adpll::TFINE_PRESET
        : 16'($rtoi(1.0e12 / (FCW_TARGET * F_REF) / FINE_STEP * PRESET_ERROR * 256.0 + 0.5));
    localparam logic [15:0] KDCO_START = PACKAGE_PRESETS ? adpll::KDCO_NORM_PRESET
                                       : 16'($rtoi(F_REF / FINE_HZ * 16.0 * PRESET_ERROR + 0.5));
    // tap 0 fires one coarse delay after REF; the package's default is one tap at its K_res preset
    localparam logic [15:0] REF_LEAD = PACKAGE_PRESETS ? 16'(adpll::KRES_PRESET)
                                     : 16'($rtoi((K + RESIDUE_OFFSET) * 256.0 + 0.5));

    // STATUS fields
    localparam int LOCKED = 0;
    localparam int LOSS = 1;
    localparam int CAL_DONE = 2;
    localparam int BAND_FAIL = 3;
    localparam int KRES_FAIL = 4;

    logic        rst_n = 1'b0;
    logic        ref_clk, ckv;
    logic [adpll::TDC_TAPS-1:0]     tc;
    logic [adpll::TDC_ARBITERS-1:0] tr, tf, tn;
    logic [7:0]                     count;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;

    logic [6:0]         coarse, fine_code;
    logic [63:0]        fine;
    logic [2:0]         dither;
    logic [3:0]         dco_trim;
    logic signed [16:0] phi;
    logic               phi_valid, locked;
    logic [11:0]        kres;
    logic [15:0]        tfine;
    logic               dco_start;

    adpll_env #(
        .COARSE_DELAY(COARSE_DELAY), .K(K), .REPLICA_K(REPLICA_K), .RESIDUE_OFFSET(RESIDUE_OFFSET),
        .BASE_HZ(BASE_HZ), .COARSE_HZ(COARSE_HZ), .FINE_HZ(FINE_HZ), .MSB_ERROR(MSB_ERROR),
        .ARRAY_CHANGE(ARRAY_CHANGE), .DITHER_DELAY0(DITHER_DELAY0), .DITHER_DELAY1(DITHER_DELAY1),
        .DITHER_DELAY2(DITHER_DELAY2), .SAMPLER_WINDOW(SAMPLER_WINDOW),
        .RESIDUE_SPREAD(RESIDUE_SPREAD), .SEED(SEED)
    ) env (
        .coarse(coarse), .fine(fine), .dither(dither), .ref_clk(ref_clk), .ckv(ckv),
        .tc(tc), .tr(tr), .tf(tf), .tn(tn), .count(count)
    );

    adpll_core #(
        .FCW(24'($rtoi(FCW_TARGET * 524288.0 + 0.5))), .KRES(KRES_START), .TFINE(TFINE_START),
        .KDCO_NORM(KDCO_START), .REF_LEAD(REF_LEAD), .MODE(adpll::START_POWER_UP),
        .KRES_CAL_LOG2(KRES_CAL_LOG2), .KDCO_WINDOW_LOG2(KDCO_WINDOW_LOG2)
    ) dut (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .tc(tc), .tr(tr), .tf(tf), .tn(tn), .count(count),
        .coarse(coarse), .fine(fine), .dither(dither), .dco_trim(dco_trim),
        .fine_code(fine_code), .phi(phi), .phi_valid(phi_valid), .kres(kres), .tfine(tfine),
        .kres_busy(), .kres_done(), .kres_range(), .kres_drift(), .tdc_miss(), .aperture(),
        .locked(locked), .dco_start(dco_start)
    );

    // sequencer trace
    logic [3:0] state_seen = '0;
    always @(posedge ref_clk)
        if (dut.seq_state != state_seen) begin
            $display("state %0d at %0.2f us, coarse %0d fine %0d", dut.seq_state, $realtime / 1.0e6, coarse, fine_code);
            state_seen = dut.seq_state;
        end

    // the tail-filter switch follows the bias and DCO start waits, a cycle behind the state
    int         dco_start_errors = 0;
    int         dco_start_cycles = 0;
    logic [3:0] state_before = '0;
    always @(posedge ref_clk) begin
        #1;
        if (rst_n && dco_start !== (state_before == adpll::STATE_BIAS || state_before == adpll::STATE_DCO_START))
            dco_start_errors++;
        dco_start_cycles += dco_start === 1'b1;
        state_before = dut.seq_state;
    end

    // K_res tries, counted as the sequencer starts each count
    int kres_tries = 0;
    bit waits_run = 1'b1;
    always @(posedge ref_clk)
        if (dut.seq_calibrate)
            kres_tries++;

    // a DCO that drifts through the first K_res count, at the rate of 2^14 landings in 20,000 cycles
    int counting_cycles = 0;
    always @(posedge ref_clk)
        if (COUNT_DRIFT_HZ != 0.0 && kres_tries == 1 && dut.seq_state == adpll::STATE_KRES) begin
            counting_cycles++;
            env.offset_hz = COUNT_DRIFT_HZ * real'(counting_cycles) / 20000.0;
            if (counting_cycles > 20000)
                env.offset_hz = COUNT_DRIFT_HZ;
        end else if (COUNT_DRIFT_HZ != 0.0 && counting_cycles > 0 && dut.seq_state != adpll::STATE_KRES) begin
            env.offset_hz = 0.0;
        end

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f us", what, $realtime / 1.0e6);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic logic [23:0] fcw_code(input real value);
        return 24'($rtoi(value * 524288.0 + 0.5));
    endfunction

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    // APB3 master on REF, no wait states expected
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        #100;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge ref_clk);
        #100;
        penable = 1'b1;
        @(posedge ref_clk);
        if (!pready || pslverr)
            fail($sformatf("APB write to %h refused", address));
        #100;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge ref_clk);
        #100;
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(posedge ref_clk);
        #100;
        penable = 1'b1;
        @(posedge ref_clk);
        data = prdata;
        if (!pready || pslverr)
            fail($sformatf("APB read of %h refused", address));
        #100;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    logic [31:0] status;
    task automatic read_status();
        apb_read(8'h10, status);
    endtask

    // lock within the limit, polled through STATUS
    task automatic wait_lock(input string what, output bit ok);
        int waited;
        waited = 0;
        ok = 1'b0;
        while (waited < LOCK_CYCLES) begin
            read_status();
            if (status[LOCKED]) begin
                ok = 1'b1;
                break;
            end
            if (status[BAND_FAIL])
                break;
            cycles(61);
            waited += 64;
        end
        read_status();
        $display("%s: locked %0d after %0.1f us, state %0d, coarse %0d fine %0d, status %b",
                 what, ok, $realtime / 1.0e6, status[11:8], coarse, fine_code, status[4:0]);
        if (!ok)
            fail($sformatf("no lock %s", what));
    endtask

    // DCO phase advance against FCW over a window, and the largest phase error the loop read
    real largest_phi;
    bit  watching = 1'b0;
    always @(posedge ref_clk)
        if (watching && phi_valid && magnitude(real'(phi) * UI_LSB) > largest_phi)
            largest_phi = magnitude(real'(phi) * UI_LSB);

    task automatic check_frequency(input real fcw, input int n, input string what);
        real start, error;
        @(posedge ref_clk);
        start = env.dco_phase();
        largest_phi = 0.0;
        watching = 1'b1;
        cycles(n);
        error = env.dco_phase() - start - fcw * real'(n);
        watching = 1'b0;
        $display("%s: DCO phase %0.4f UI off FCW %0.6f over %0d cycles, largest |phi| %0.4f UI",
                 what, error, fcw, n, largest_phi);
        if (magnitude(error) > 0.1)
            fail($sformatf("DCO frequency is not FCW times f_REF %s", what));
        if (largest_phi > 0.05)
            fail($sformatf("phase error beyond 0.05 UI %s", what));
    endtask

    task automatic check_calibration(input bit flag_allowed);
        logic [31:0] word;
        real kres_read;
        apb_read(8'h14, word);
        kres_read = real'(word[11:0]) / 256.0;
        read_status();
        $display("K_res %0.4f against %0.4f, T_fine %0.3f, cal_done %0d kres_fail %0d",
                 kres_read, K, real'(tfine) / 256.0, status[CAL_DONE], status[KRES_FAIL]);
        if (flag_allowed && status[KRES_FAIL])
            $display("K_res calibration flagged failure");
        else if (!CHECK_KRES)
            $display("K_res from a count of %0d landings, not checked", 1 << KRES_CAL_LOG2);
        else if (magnitude(kres_read - K) > 1.0 / 16.0 || status[KRES_FAIL])
            fail("K_res beyond 1/16 of the model");
        if (!status[CAL_DONE] && !(flag_allowed && status[KRES_FAIL]))
            fail("calibration not done");
    endtask

    // lock, calibration and frequency
    task automatic lock_case(input bit flag_allowed);
        bit ok;
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        wait_lock("lock", ok);
        if (!ok)
            return;
        if (status[11:8] != adpll::STATE_TRACK)
            fail("locked outside tracking");
        if (status[LOSS])
            fail("loss of lock flagged on the way to lock");
        check_calibration(flag_allowed);
        check_frequency(FCW_TARGET, 1024, "in lock");
    endtask

    // band search ends in failure with the loop open
    task automatic outside_case();
        int waited;
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        waited = 0;
        status = '0;
        while (waited < LOCK_CYCLES && !status[BAND_FAIL] && !status[LOCKED]) begin
            cycles(61);
            waited += 64;
            read_status();
        end
        $display("outside the bank: status %b, state %0d, coarse %0d after %0.1f us",
                 status[4:0], status[11:8], coarse, $realtime / 1.0e6);
        if (!status[BAND_FAIL])
            fail("band search did not flag the target outside the bank");
        if (status[LOCKED] || status[11:8] != adpll::STATE_FAIL)
            fail("locked or left the failed state");
        cycles(2000);
        read_status();
        if (status[LOCKED] || status[11:8] != adpll::STATE_FAIL)
            fail("left the failed state");
    endtask

    // a write of FCW while locked drops lock within a window and relocks at the new frequency
    task automatic fcw_write_case();
        bit ok;
        int waited;
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        wait_lock("first lock", ok);
        if (!ok)
            return;
        check_frequency(FCW_TARGET, 256, "at the first FCW");
        apb_write(8'h04, {8'd0, fcw_code(FCW_NEXT)});
        waited = 0;
        while (locked && waited < 256) begin
            cycles(1);
            waited++;
        end
        read_status();
        $display("lock dropped %0d cycles after the FCW write, STATUS loss of lock %0d", waited, status[LOSS]);
        if (locked)
            fail("lock held after the FCW write");
        if (!status[LOSS])
            fail("STATUS does not flag the loss of lock after the FCW write");
        wait_lock("relock", ok);
        if (!ok)
            return;
        check_frequency(FCW_NEXT, 1024, "at the new FCW");
    endtask

    // monitor: near zero with the loop closed, then 30 ps with the codes held and the DCO exact
    task automatic read_window(output real mean_ps);
        logic [31:0] word;
        @(posedge dut.monitor.update);
        cycles(2);
        apb_read(8'h18, word);
        mean_ps = real'($signed(word)) / 1000.0;
    endtask

    task automatic monitor_case();
        bit  ok;
        real mean_ps, held_ps;
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        wait_lock("lock", ok);
        if (!ok)
            return;
        cycles(200);
        env.kick = 30.0;
        cycles(3000);
        read_window(mean_ps);
        read_window(mean_ps);
        $display("closed loop: MON_MEAN %0.2f ps 3000 cycles after a 30 ps step", mean_ps);
        if (magnitude(mean_ps) > 5.0)
            fail("closed-loop monitor mean not near zero");

        env.exact_hz = FCW_TARGET * F_REF;
        cycles(50);
        apb_write(8'h00, {27'd0, 1'b0, 1'b0, adpll::MODE_HOLD, 1'b1});
        cycles(600);
        read_window(held_ps);
        env.kick = 30.0;
        read_window(mean_ps);
        read_window(mean_ps);
        $display("codes held: MON_MEAN %0.2f ps before and %0.2f ps in the first full window after a 30 ps step",
                 held_ps, mean_ps);
        if (magnitude(mean_ps - 30.0) > 5.0)
            fail("held-code monitor mean beyond 30 +- 5 ps");
    endtask

    // drift in lock, crossing coarse steps without toggling
    task automatic drift_case();
        bit   ok;
        int   moves, reversals, last_direction;
        logic [6:0] coarse_start, coarse_last;
        real  largest;
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        wait_lock("lock", ok);
        if (!ok)
            return;
        check_frequency(FCW_TARGET, 256, "before the drift");
        coarse_start = coarse;
        coarse_last = coarse;
        moves = 0;
        reversals = 0;
        last_direction = 0;
        largest = 0.0;
        for (int n = 0; n < DRIFT_CYCLES + 2000; n++) begin
            @(posedge ref_clk);
            env.offset_hz = DRIFT_HZ * real'(n < DRIFT_CYCLES ? n : DRIFT_CYCLES) / real'(DRIFT_CYCLES);
            if (coarse != coarse_last) begin
                int direction;
                direction = coarse > coarse_last ? 1 : -1;
                if (last_direction != 0 && direction != last_direction)
                    reversals++;
                last_direction = direction;
                moves++;
                coarse_last = coarse;
            end
            if (phi_valid && magnitude(real'(phi) * UI_LSB) > largest)
                largest = magnitude(real'(phi) * UI_LSB);
        end
        read_status();
        $display("drift %0.1f MHz: coarse %0d to %0d in %0d moves, %0d reversals, largest |phi| %0.4f UI, status %b",
                 DRIFT_HZ / 1.0e6, coarse_start, coarse, moves, reversals, largest, status[4:0]);
        if (moves == 0)
            fail("the coarse code never moved in lock");
        if (reversals > 0)
            fail("the coarse code toggled");
        if (largest > 0.25)
            fail("phase error beyond 0.25 UI during the drift");
        if (!status[LOCKED] || status[LOSS])
            fail("lock lost during the drift");
        check_frequency(FCW_TARGET, 1024, "after the drift");
    endtask

    // the TDC's delays move in lock, so 1/T_fine must follow them without the phase bins
    task automatic tfine_case();
        bit  ok;
        real truth, start, reached;
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        wait_lock("lock", ok);
        if (!ok)
            return;
        cycles(2000);
        start = real'(tfine) / 256.0;
        env.tdc_scale = TDC_SCALE;
        truth = 1.0e12 / (FCW_TARGET * F_REF) / (FINE_STEP * TDC_SCALE);
        cycles(ADAPT_CYCLES);
        reached = real'(tfine) / 256.0;
        read_status();
        $display("T_fine %0.3f before, %0.3f %0d cycles after the TDC's delays scaled by %0.4f, against %0.3f, status %b",
                 start, reached, ADAPT_CYCLES, TDC_SCALE, truth, status[4:0]);
        if (magnitude(reached / truth - 1.0) > 0.005)
            fail("T_fine beyond 0.5 % in tracking");
        if (!status[LOCKED] || status[LOSS])
            fail("lock lost while T_fine adapted");
        check_frequency(FCW_TARGET, 1024, "after the adaptation");
    endtask

    // manual codes, hold, disable and restart, with the DCO following the codes written
    task automatic manual_case();
        logic [31:0] word;
        real expected_hz, measured_hz;
        realtime start;
        longint  rises;
        cycles(100);
        apb_write(8'h0c, {17'd0, 7'd20, 1'b0, 7'd70});
        apb_write(8'h00, {27'd0, 1'b0, 1'b0, adpll::MODE_MANUAL, 1'b1});
        cycles(20);
        read_status();
        apb_read(8'h0c, word);
        $display("manual: state %0d, coarse %0d fine %0d, CODES reads coarse %0d fine %0d",
                 status[11:8], coarse, fine_code, word[6:0], word[14:8]);
        if (status[11:8] != adpll::STATE_MANUAL || coarse != 7'd70 || fine_code != 7'd20
            || word[6:0] != 7'd70 || word[14:8] != 7'd20)
            fail("manual codes not in use");
        expected_hz = BASE_HZ + COARSE_HZ * 70.0 + FINE_HZ * 20.0;
        @(posedge ref_clk);
        start = $realtime;
        rises = env.rises;
        cycles(1024);
        measured_hz = real'(env.rises - rises) / ($realtime - start) * 1.0e12;
        $display("manual: DCO %0.4f GHz against %0.4f GHz", measured_hz / 1.0e9, expected_hz / 1.0e9);
        if (magnitude(measured_hz / expected_hz - 1.0) > 1.0e-4)
            fail("DCO not at the manual codes");

        apb_write(8'h00, {27'd0, 1'b0, 1'b0, adpll::MODE_HOLD, 1'b1});
        cycles(300);
        read_status();
        $display("hold: state %0d, coarse %0d fine %0d", status[11:8], coarse, fine_code);
        if (status[11:8] != adpll::STATE_HOLD || coarse != 7'd70 || fine_code != 7'd20)
            fail("codes moved in hold");

        apb_write(8'h00, {27'd0, 1'b0, 1'b0, adpll::MODE_AUTO, 1'b0});
        cycles(20);
        read_status();
        if (status[11:8] != adpll::STATE_IDLE || coarse != 7'd70 || fine_code != 7'd20)
            fail("disable did not stop in idle with the codes kept");

        apb_write(8'h00, {27'd0, 1'b0, 1'b1, adpll::MODE_AUTO, 1'b1});
        cycles(5);
        read_status();
        $display("enabled in auto: state %0d", status[11:8]);
        if (status[11:8] != adpll::STATE_BIAS)
            fail("enable in auto did not start the sequence");
        cycles(1000);
        apb_write(8'h00, {27'd0, 1'b0, 1'b1, adpll::MODE_AUTO, 1'b1});
        cycles(5);
        read_status();
        $display("restart: state %0d", status[11:8]);
        if (status[11:8] != adpll::STATE_BIAS)
            fail("restart did not return to the start of the sequence");
    endtask

    // dither bit delays learnt in lock
    task automatic dither_case();
        bit  ok;
        real learnt [0:2];
        real average [0:2];
        real truth [0:2];
        apb_write(8'h04, {8'd0, fcw_code(FCW_TARGET)});
        wait_lock("lock", ok);
        if (!ok)
            return;
        apb_write(8'h00, {27'd0, 1'b1, 1'b0, adpll::MODE_AUTO, 1'b1});
        cycles(DITHER_CYCLES - 4096);
        for (int b = 0; b < 3; b++)
            average[b] = 0.0;
        repeat (4096) begin
            @(posedge ref_clk);
            average[0] += real'(dut.dither_delay0) / 64.0 / 4096.0;
            average[1] += real'(dut.dither_delay1) / 64.0 / 4096.0;
            average[2] += real'(dut.dither_delay2) / 64.0 / 4096.0;
        end
        learnt[0] = real'(dut.dither_delay0) / 64.0;
        learnt[1] = real'(dut.dither_delay1) / 64.0;
        learnt[2] = real'(dut.dither_delay2) / 64.0;
        truth[0] = DITHER_DELAY0;
        truth[1] = DITHER_DELAY1;
        truth[2] = DITHER_DELAY2;
        for (int b = 0; b < 3; b++) begin
            $display("dither bit %0d: learnt %0.4f (%0.4f on average over the last 4096 cycles) against %0.4f fine steps",
                     b, learnt[b], average[b], truth[b]);
            if (magnitude(learnt[b] - truth[b]) > 1.0 / 16.0)
                fail($sformatf("dither bit %0d delay beyond 1/16 step", b));
        end
        check_frequency(FCW_TARGET, 1024, "with the dither");
    endtask

    initial begin
        $display("case %s: FCW %0.6f, taps %0.1f ps, K_res %0.3f, presets K_res %0.3f T_fine %0.2f",
                 CASE, FCW_TARGET, COARSE_DELAY, K, real'(KRES_START) / 256.0, real'(TFINE_START) / 256.0);
        cycles(4);
        rst_n = 1'b1;
        case (CASE)
            "lock":      lock_case(1'b0);
            "calibrate": lock_case(1'b1);
            "outside":   outside_case();
            "fcw_write": fcw_write_case();
            "monitor":   monitor_case();
            "drift":     drift_case();
            "dither":    dither_case();
            "tfine":     tfine_case();
            "manual": begin
                waits_run = 1'b0;
                manual_case();
            end
            default:     fail($sformatf("unknown case %s", CASE));
        endcase
        $display("dco_start high for %0d cycles, %0d cycles against the sequencer's waits", dco_start_cycles,
                 dco_start_errors);
        if (dco_start_errors != 0)
            fail("dco_start does not follow the bias and DCO start waits");
        if (waits_run && dco_start_cycles < 512)
            fail("dco_start never covered both waits");
        $display("K_res counts started %0d, conversions %0d, one-tap runs %0d", kres_tries, env.conversions,
                 env.one_tap_runs);
        if (FIRST_TRY && kres_tries != 1)
            fail("K_res needed more than one count");
        if (ONE_TAP && env.one_tap_runs < env.conversions / 100)
            fail("fewer than 1 % of conversions held a one-tap run");
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        $finish;
    end

endmodule
