`timescale 1ps/1fs

module adpll_env #(
    parameter int  TAPS = adpll::TDC_TAPS,
    parameter int  ARBITERS = adpll::TDC_ARBITERS,
    parameter real DUTY = 0.5,
    parameter real COARSE_DELAY = 22.0,
    parameter real K = 3.67,
    parameter real REPLICA_K = K,
    parameter real RESIDUE_OFFSET = 1.3,
    parameter real COUNT_DELAY = 350.0,
    parameter real APERTURE = 3.0,
    parameter real BUBBLE_RATE = 0.0,
    parameter real DCO_START = 17.0,
    parameter int  SEED = 1,
    // DCO tuning law, with an odd offset so that a free-running DCO is no simple multiple of
    // f_REF, whose few landing phases would bias the code density
    parameter real BASE_HZ = 3.700e9 + 123.457e3,
    parameter real COARSE_HZ = 4.9e6,
    parameter real FINE_HZ = 0.19e6,
    // relative error of the coarse bank's MSB against the other six bits
    parameter real MSB_ERROR = 0.0,
    // dither delay of each DITHER bit, in fine steps
    parameter real DITHER_DELAY0 = 0.125,
    parameter real DITHER_DELAY1 = 0.25,
    parameter real DITHER_DELAY2 = 0.5,
    // array #1 is overwritten this long after each REF edge, 0 for never
    parameter real ARRAY_CHANGE = 0.0,
    // a sampler reads 1 only where CKV has been high this long before its tap, so short high
    // phases are caught by one tap; the stop path's fixed delay takes the same time off the residue
    parameter real SAMPLER_WINDOW = 0.0,
    // each tap's rising residue range shifted within this many fine steps, so that the codes
    // next to the lowest and highest code hit are partly filled
    parameter real RESIDUE_SPREAD = 0.0
) (
    input  logic [6:0]  coarse,
    input  logic [63:0] fine,
    input  logic [2:0]  dither = 3'b000,
    output logic        ref_clk,
    output logic        ckv,
    output logic [TAPS-1:0]     tc,
    output logic [ARBITERS-1:0] tr,
    output logic [ARBITERS-1:0] tf,
    output logic [ARBITERS-1:0] tn,
    output logic [7:0]  count
);

    localparam real REF_PERIOD = 1.0e12 / 130.0e6;
    localparam real FINE_STEP = COARSE_DELAY / K;

    real    kick = 0.0;
    // scale of every TDC delay, as temperature moves the chain and the Vernier together
    real    tdc_scale = 1.0;
    // drift or a step of the DCO, and a frequency that overrides the codes when above zero
    real    offset_hz = 0.0;
    real    exact_hz = 0.0;
    int     sud_reading = int'($floor(REPLICA_K + RESIDUE_OFFSET));
    int     seed = SEED;

    // reference
    longint ref_edges = 0;
    realtime ref_time = 0.0;
    initial begin
        ref_clk = 1'b0;
        forever begin
            #(REF_PERIOD * (ref_edges + 1) - $realtime);
            ref_clk = 1'b1;
            ref_time = $realtime;
            ref_edges++;
            #(REF_PERIOD / 2.0);
            ref_clk = 1'b0;
        end
    end

    // DCO
    real     period = 250.0;
    realtime next_edge;
    realtime last_rise = 0.0, last_fall = 0.0;
    longint  rises = 0;

    function automatic real frequency();
        if (exact_hz > 0.0)
            return exact_hz;
        if ($isunknown(coarse) || $isunknown(fine))
            return BASE_HZ + offset_hz;
        return BASE_HZ + offset_hz + COARSE_HZ * (real'(coarse) + 64.0 * MSB_ERROR * real'(coarse[6]))
             + FINE_HZ * $countones(fine);
    endfunction

    // the tuning law is evaluated when the codes change, not on every edge
    real frequency_now = BASE_HZ;
    always @(coarse, fine, offset_hz, exact_hz)
        frequency_now = frequency();

    initial begin
        ckv = 1'b0;
        next_edge = DCO_START;
        forever begin
            #(next_edge - $realtime);
            ckv = !ckv;
            if (ckv) begin
                rises++;
                last_rise = $realtime;
            end else begin
                last_fall = $realtime;
            end
            period = 1.0e12 / frequency_now;
            next_edge = next_edge + (ckv ? DUTY : 1.0 - DUTY) * period + kick;
            kick = 0.0;
        end
    end

    function automatic real dco_phase();
        return real'(rises) + ($realtime - last_rise) / period;
    endfunction

    // TDC: coarse taps, two residue arrays with the Vernier's constant offset, and the normalisation
    // reading through the same array
    function automatic real tap_offset(input int tap);
        return RESIDUE_SPREAD * (real'((tap * 5) % 7) / 6.0 - 0.5);
    endfunction

    function automatic logic [ARBITERS-1:0] thermometer(input real steps);
        int n;
        n = int'($floor(steps + RESIDUE_OFFSET));
        if (n < 0) n = 0;
        if (n > ARBITERS) n = ARBITERS;
        return ARBITERS'((33'd1 << n) - 1);
    endfunction

    function automatic real dither_delay(input logic [2:0] code);
        if ($isunknown(code))
            return 0.0;
        return FINE_STEP * tdc_scale * (DITHER_DELAY0 * code[0] + DITHER_DELAY1 * code[1] + DITHER_DELAY2 * code[2]);
    endfunction

    // conversions whose rising boundary starts a run of one tap
    int one_tap_runs = 0;
    int conversions = 0;

    logic [TAPS-1:0]     samples;
    logic [ARBITERS-1:0] residue_rise, residue_fall;
    logic                found_rise, found_fall;
    int                  rise_tap;
    initial begin
        tc = '0;
        tr = '0;
        tf = '0;
        forever begin
            @(posedge ref_clk);
            if (dither_delay(dither) > 0.0)
                #(dither_delay(dither));
            found_rise = 1'b0;
            found_fall = 1'b0;
            residue_rise = '0;
            residue_fall = '0;
            rise_tap = -1;
            for (int k = 0; k < TAPS; k++) begin
                #(COARSE_DELAY * tdc_scale);
                samples[k] = ckv && ($realtime - last_rise >= SAMPLER_WINDOW);
                if (k > 0 && !found_rise && !samples[k-1] && samples[k]) begin
                    found_rise = 1'b1;
                    rise_tap = k;
                    residue_rise = thermometer(($realtime - last_rise - SAMPLER_WINDOW) / (FINE_STEP * tdc_scale)
                                               + tap_offset(k));
                end
                if (k > 0 && !found_fall && samples[k-1] && !samples[k]) begin
                    found_fall = 1'b1;
                    residue_fall = thermometer(($realtime - last_fall) / (FINE_STEP * tdc_scale));
                end
                tc[k] = samples[k];
            end
            conversions++;
            if (rise_tap > 0 && rise_tap < TAPS - 1 && !samples[rise_tap + 1])
                one_tap_runs++;
            // isolated bubble, at least two taps from any edge
            if (BUBBLE_RATE > 0.0 && $urandom(seed) % 1000 < int'(BUBBLE_RATE * 1000.0)) begin
                int k;
                k = 2 + $urandom(seed) % (TAPS - 4);
                seed = seed + 1;
                if (tc[k-2] == tc[k] && tc[k-1] == tc[k] && tc[k+1] == tc[k] && tc[k+2] == tc[k])
                    tc[k] = !tc[k];
            end
            seed = seed + 1;
            tr = residue_rise;
            tf = residue_fall;
        end
    end

    // array #1 overwritten after each REF edge, by a partial conversion and by the SUD pair
    if (ARRAY_CHANGE > 0.0) begin : overwrite
        always @(posedge ref_clk) begin
            #(ARRAY_CHANGE);
            tr = ARBITERS'(1);
        end
        always @(negedge ref_clk) begin
            #(ARRAY_CHANGE);
            tr = ~tr;
        end
    end

    initial begin
        tn = '0;
        forever begin
            @(negedge ref_clk);
            #1000.0;
            tn = ARBITERS'((33'd1 << sud_reading) - 1);
        end
    end

    // retiming on CKV falling edges, with a random outcome inside the first flop's aperture
    logic first_stage, ckr;
    initial begin
        first_stage = 1'b0;
        ckr = 1'b0;
        forever begin
            @(negedge ckv);
            ckr = first_stage;
            if ($realtime - ref_time < APERTURE && ref_clk)
                first_stage = $urandom(seed) % 2;
            else if (ref_time + REF_PERIOD - $realtime < APERTURE)
                first_stage = $urandom(seed) % 2;
            else
                first_stage = ref_clk;
        end
    end

    // COUNT sampler, the counter being the DCO's rising edges so far

    initial begin
        count = '0;
        forever begin
            logic [7:0] caught;
            realtime    settle;
            @(posedge ckr);
            caught = 8'(rises);
            settle = ref_time + COUNT_DELAY;
            if (settle > $realtime)
                #(settle - $realtime);
            count = caught;
        end
    end

endmodule
