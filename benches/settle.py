#!/usr/bin/env python3
"""settle bench: digital DCO and counter fitted at the corner, transistor TDC, Vernier and retiming,
the logic in acquisition through d_cosim, from the preset codes after a 0.25 UI phase step."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import closedloop as loop  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

BLOCKS = ("dco", "bias", "outbuf", "tdc", "vernier", "retime")
TRANSISTOR_BLOCKS = ("tdc", "vernier", "retime")

STEP_UI = 0.25
LEAD_CYCLES = 1
CYCLES = 40
LAST = 16
FIRST_REF = 1.0e-9
CKV_EDGE = 25e-12
CKV_OHMS = 50.0
CKV_WIRE = "60f"
COUNT_DELAY_PS = 400.0
TIMEOUT_S = 4200

# the logic answers a REF edge two edges later, and its outputs are read half a cycle after that
LATENCY = 2
READ_AFTER = 0.5

# stand-in CKV reaches the transistor blocks only around the REF edges
OPEN_BEFORE = 0.5e-9
OPEN_AFTER_RISE = 2.5e-9
OPEN_AFTER_FALL = 1.0e-9
WINDOW_EDGE = 10e-12

# One maximum step for the whole run. A step limit inside the windows alone, made from PWL or
# code-model breakpoints, cut the order or the step after every breakpoint and cost more points.
POINTS_PER_CYCLE = 50

STAND_IN_NODES = ("d_ckv", "d_ckr")


def windows(first_ref, cycles, stop):
    """(open, close) times of the CKV windows about every REF edge up to stop."""
    spans = []
    for k in range(cycles + 1):
        rise = first_ref + k * loop.T_REF
        fall = rise + loop.T_REF / 2
        spans += [(rise - OPEN_BEFORE, rise + OPEN_AFTER_RISE), (fall - OPEN_BEFORE, fall + OPEN_AFTER_FALL)]
    spans = [(max(start, 0.0), min(end, stop)) for start, end in spans if start < stop]
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if start <= end + WINDOW_EDGE:
            raise ValueError("CKV windows overlap")
    return spans


def window_source(spans):
    """A 0 to 1 V level that is high inside each window."""
    points = ["0 0"]
    for start, end in spans:
        points.append(f"{start:.6e} 0 {start + WINDOW_EDGE:.6e} 1 {end:.6e} 1 {end + WINDOW_EDGE:.6e} 0")
    rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    return "vwindow window 0 pwl(" + "\n+ ".join(rows) + ")\n"


def stand_in_lines(p, vdd, spans):
    """Digital DCO and counter fitted at the corner: a controlled oscillator steered by the number of
    fine units on, a synchronous toggle-flop counter on its rising edges, and a sampler on CKR. CKV and
    CKVB are gated by a latch that opens and closes only while CKV is low, so whole pulses pass."""
    level = vdd / 2
    fine_sum = " + ".join(f"v(f{k})" for k in range(64))
    lines = [
        f"bfine fine_units 0 v = ({fine_sum}) / {vdd:g}",
        "aosc fine_units d_ckv dco_stand_in",
        f".model dco_stand_in d_osc cntl_array=[0 64] freq_array=[{p.f_band:.9g} "
        f"{p.f_band + 64 * p.k_fine:.9g}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        "ackv_inv d_ckv d_ckv_n inverter",
        ".model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12",
        "ahigh d_high pullup",
        ".model pullup d_pullup",

        # window gate
        window_source(spans),
        "awindow [window] [d_window] window_adc",
        ".model window_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
        "aopen d_window d_ckv_n null null d_open d_open_n open_latch",
        ".model open_latch d_dlatch data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
        "rise_delay=1e-12 fall_delay=1e-12",
        "agate [d_ckv d_open] d_ckv_gated gate",
        ".model gate d_and rise_delay=1e-12 fall_delay=1e-12",
        "agate_n d_ckv_gated d_ckvb_gated inverter",

        # counter and its sampler
        "ackr [ckr] [d_ckr] sampler_adc",
        f".model sampler_adc adc_bridge in_low={level:g} in_high={level:g} rise_delay=1e-12 fall_delay=1e-12",
        ".model toggle d_tff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        ".model carry d_and rise_delay=1e-12 fall_delay=1e-12",
        f".model sample d_dff clk_delay={COUNT_DELAY_PS * 1e-12:g} set_delay=1e-12 reset_delay=1e-12 "
        "rise_delay=1e-12 fall_delay=1e-12",
    ]
    # Every bit toggles on CKV itself, because CKR can land a few ps after a CKV edge and a ripple
    # of eight 2 ps stages would still be running then.
    for k in range(8):
        enable = {0: "d_high", 1: "d_count0"}.get(k, f"d_carry{k}")
        if k > 1:
            lines.append(f"acarry{k} [" + " ".join(f"d_count{j}" for j in range(k)) + f"] d_carry{k} carry")
        lines.append(f"atoggle{k} {enable} d_ckv null null d_count{k} d_count_n{k} toggle")
        lines.append(f"asample{k} d_count{k} d_ckr null null d_q{k} d_q_n{k} sample")
    lines += [
        "aout [d_ckv_gated d_ckvb_gated " + " ".join(f"d_q{k}" for k in range(8)) + "]",
        "+ [ckv_drive ckvb_drive " + " ".join(f"q_drive{k}" for k in range(8)) + "] stand_in_dac",
        f".model stand_in_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={level:g} input_load=1e-15 "
        f"t_rise={CKV_EDGE:g} t_fall={CKV_EDGE:g}",
        f"rckv ckv_drive ckv {CKV_OHMS:g}",
        f"rckvb ckvb_drive ckvb {CKV_OHMS:g}",
        f"cckv ckv 0 {CKV_WIRE}",
        f"cckvb ckvb 0 {CKV_WIRE}",
        "cckr ckr 0 15f",
    ]
    lines += [f"rq{k} q_drive{k} q{k} {loop.CODE_OHMS:g}" for k in range(8)]
    return "\n".join(lines) + "\n"


def stop_time():
    return FIRST_REF + (LEAD_CYCLES + CYCLES + LATENCY - 1 + 0.6) * loop.T_REF


def deck(p, vvp, cells_text):
    vdd = spice.corner()["vdd"]
    stop = stop_time()
    step = p.t_dco / POINTS_PER_CYCLE
    spans = windows(FIRST_REF, LEAD_CYCLES + CYCLES + LATENCY, stop)
    saves = ["ref", "ckv", "ckr", "rst_n", "fine_units", "phi_valid"] + [f"q{k}" for k in range(8)] \
        + [f"phi{k}" for k in range(16)] + [f"dither{k}" for k in range(3)]
    return "\n".join([
        f"settle bench at {spice.corner()['name']}",
        spice.header(),
        cells_text,
        "vsupply vdd 0 {vdd}",
        loop.reference_lines(FIRST_REF),
        loop.reset_lines(FIRST_REF + (LEAD_CYCLES - 0.25) * loop.T_REF),
        stand_in_lines(p, vdd, spans),
        loop.logic_lines(vvp, vdd),
        tdc.instance(name="xtdc", ref="ref", ckv="ckv", ckvb="ckvb", vdd="vdd", vss="0",
                     dither=[f"dither{k}" for k in range(3)]),
        "xretime ref ckv ckr vdd 0 retime",
        loop.data_loads(),

        # latches start in a known state, so the operating point needs no gmin or source stepping
        *tdc.initial_conditions("", "xtdc", vdd),
        loop.retime_initial_conditions(vdd),

        ".options method=trap",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".save " + " ".join(f"v({n})" for n in saves),
        ".end",
    ])


def analyse(waves, events, p):
    vdd = spice.corner()["vdd"]
    level = vdd / 2
    t = waves["time"]
    refs = measure.crossings(t, waves["v(ref)"], level, "rise")
    ref_falls = measure.crossings(t, waves["v(ref)"], level, "fall")
    ckr = measure.crossings(t, waves["v(ckr)"], level, "rise")
    release = measure.crossings(t, waves["v(rst_n)"], level, "rise")[0]
    if "d_ckv" not in events:
        raise measure.MeasurementError("no stand-in DCO edges")
    ckv = loop.rising(events["d_ckv"])
    start = int(np.searchsorted(refs, release))
    last_read = start + CYCLES - 1 + LATENCY
    if refs.size <= last_read or refs[last_read] + READ_AFTER * loop.T_REF > t[-1]:
        raise measure.MeasurementError(f"only {refs.size - start} reference edges after the reset")

    # phase error at each REF edge from the stand-in's own edges
    errors_ui = measure.phase_error(refs, ckv, loop.FCW, start, STEP_UI)[:CYCLES]

    # the logic's phase error against the stand-in's, read at the TDC's zero
    zero = p.tdc_lead * p.fine_step_ps * 1e-12
    at_zero = measure.phase_error(refs[start:start + CYCLES] + zero, ckv, loop.FCW, 0, STEP_UI)
    reads = refs[start + LATENCY:start + LATENCY + CYCLES] + READ_AFTER * loop.T_REF
    phi_ui, valid = loop.logic_phase(t, waves, reads, vdd)
    tolerance = 2 * p.fine_step_ps / (p.t_dco * 1e12)
    detection_errors = measure.detection_errors(phi_ui, valid, at_zero, STEP_UI, tolerance,
                                                before_first=False)

    # count referral over the same cycles, read where the logic reads it
    cycles = refs[start:start + CYCLES + 1]
    count_errors = loop.count_referral_errors(t, waves, cycles, ref_falls, ckr, ckv, level)
    return errors_ui, count_errors, detection_errors, phi_ui, valid


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = spice.run_folder("settle")
    cells_text = spice.cells(*BLOCKS)
    p = loop.measure_presets(folder, cells_text)
    print(loop.describe(p), flush=True)

    vvp = cosim.compile_rtl(folder, **loop.logic_presets(p, STEP_UI, tracking=False))
    waves, events, stats = loop.run_with_events(folder, "settle", deck(p, vvp, cells_text), STAND_IN_NODES,
                                                TIMEOUT_S)
    errors_ui, count_errors, detection_errors, phi_ui, valid = analyse(waves, events, p)
    errors_ps = errors_ui * p.t_dco * 1e12
    predicted_ps = loop.model_response(p, STEP_UI, CYCLES, tracking=False) * p.t_dco * 1e12
    for k, (measured, model) in enumerate(zip(errors_ps, predicted_ps)):
        print(f"cycle {k:2d}: phase error {measured:8.2f} ps, logic {phi_ui[k] * p.t_dco * 1e12:8.2f} ps "
              f"{'valid' if valid[k] else 'held '}, model {model:8.2f} ps")

    spice.report(phase_error_rms_ps=float(np.sqrt(np.mean(errors_ps[-LAST:] ** 2))),
                 model_rms_ps=float(np.sqrt(np.mean(predicted_ps[-LAST:] ** 2))),
                 count_errors=count_errors, detection_errors=detection_errors,
                 devices=sum(spice.count_mosfets(cells_text, block) for block in TRANSISTOR_BLOCKS),
                 points=stats["points"], deck_cpu_s=stats["cpu_s"], cpu_s=cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"settle bench failed: {error}".replace("=", " "))
        sys.exit(1)
