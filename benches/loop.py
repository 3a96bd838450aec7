#!/usr/bin/env python3
"""loop bench: the whole transistor deck with the logic through d_cosim, started in acquisition at
FCW 30.75 with a phase error of 0.05 UI, a lead-in of two and ten measured reference cycles at 50
points a DCO cycle."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import closedloop as loop  # noqa: E402
import cosim  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("dco", "tdc", "vernier", "counter", "retime", "bias", "outbuf")

START_UI = 0.05
# The DCO starts from its operating point and settles within 0.2 fine codes in 8 ns, so the second
# lead-in cycle is the one checked against the presets, which are read over the same span.
LEAD_CYCLES = 2
CYCLES = 10
FIRST_REF = 0.5e-9
POINTS_PER_CYCLE = 50
# Trap's error control, not the maximum step, sets this deck's step: over its first 8.5 ns at tt it
# took 131 points a DCO cycle at a 50-point maximum, 120 for trap's phase error, which reads the DCO
# 2.4 MHz (9.4 fine codes at code 103/34) faster than a deck held at 50. The band's ends for the
# presets are therefore read at 120 points a cycle. The whole deck still ran 0.8 MHz above the DCO
# alone at that step, so its lead-in check fails at tt.
TRAP_POINTS_PER_CYCLE = 120
ADC_WIRE = "150f"
SUPPLY_OHMS = 0.05
TRIM = (0, 0, 0, 1)

# The logic answers a REF edge two rising edges later, its outputs change only on a rising edge,
# and they are read 0.2 cycles after it.
LATENCY = 2
READ_AFTER = 0.2

# At tt on the filtered-tail DCO the deck took 527 points a ns, about 54,000 for its 102.4 ns, at
# 0.11 s a point on a busy machine, after an operating point of about 740 s that fell back to source
# stepping. That is some 6,700 s, more than the bench's minutes leave once its presets (about 13
# minutes) are run, so the time-out is what those minutes leave and the deck does not fit yet.
# Scaled with the points.
TIMEOUT_S = 6200


def bus(prefix, width):
    return [f"{prefix}{k}" for k in range(width)]


PORTS = (["ref", "clkp", "clkn", "ckr"] + bus("t", 4) + bus("c", 7) + bus("f", 64) + bus("dither", 3)
         + bus("tc", tdc.TAPS) + bus("tr", tdc.FINE) + bus("tf", tdc.FINE) + bus("tn", tdc.FINE) + bus("q", 8)
         + ["dcostart", "vdd", "vddf", "vss"])


def analog_ports(text):
    """Port names of the adpll_analog subcircuit in a netlist text."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?im)^\.subckt\s+adpll_analog\s+(.*)$", joined)
    if not found:
        raise spice.SimulationError("no subcircuit adpll_analog")
    return [word for word in found.group(1).split() if "=" not in word]


def analog_instance(ports):
    """The analog top's instance with each of its ports on the deck node of the same name. A port of
    the deck's list that the cell lacks is reported and left on its own drive."""
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise spice.SimulationError(f"adpll_analog has ports the deck does not drive: {unknown}")
    for port in PORTS:
        if port not in ports:
            print(f"adpll_analog has no port {port}; its drive is left unconnected")
    nodes = ["0" if port == "vss" else port for port in ports]
    lines = ["+ " + " ".join(nodes[i:i + 16]) for i in range(0, len(nodes), 16)]
    return "xanalog\n" + "\n".join(lines) + "\n+ adpll_analog"


def release_time():
    return FIRST_REF + (LEAD_CYCLES - 0.25) * loop.T_REF


def stop_time():
    return FIRST_REF + (LEAD_CYCLES + CYCLES + LATENCY - 1 + READ_AFTER + 0.05) * loop.T_REF


def deck(p, logic_vvp, cells_text, points, dco_levels):
    corner = spice.corner()
    vdd = corner["vdd"]
    stop = stop_time()
    step = p.t_dco / points
    coil = "" if "coil" in spice.header().lower() else (ROOT / "circuits" / "coil.spice").read_text()
    analog = ROOT / "circuits" / "adpll_analog.spice"
    saves = ["ref", "ckr", "rst_n", "clkp", "clkn", "xanalog.ckv", "xanalog.oscp", "xanalog.oscn",
             "vdd", "vddf", "phi_valid"]
    saves += [f"q{k}" for k in range(8)] + [f"f{k}" for k in range(64)] + [f"c{k}" for k in range(7)]
    saves += [f"phi{k}" for k in range(16)]
    trims = "".join(f"vt{k} t{k}_drive 0 {{{level}*vdd}}\nrt{k} t{k}_drive t{k} {loop.CODE_OHMS:g}\n"
                    for k, level in enumerate(TRIM))
    return "\n".join([
        f"loop bench at {corner['name']}",
        spice.header(),
        coil,
        cells_text,
        f".include {analog}",
        dco.kit_cell("sg13g2_buf_16"),

        # supplies: the analog blocks, the fine bank's own branch, the adc's clock input
        f"vsupply vdd_source 0 {{vdd}}\nrsupply vdd_source vdd {SUPPLY_OHMS:g}",
        f"vfine vddf_source 0 {{vdd}}\nrfine vddf_source vddf {SUPPLY_OHMS:g}",
        "vadc vdd_adc 0 {vdd}",
        trims,
        loop.dcostart_lines(),
        analog_instance(analog_ports(analog.read_text())),

        # adc clock input, per side
        "xadc_p adc_p clkp vdd_adc 0 sg13g2_buf_16",
        "xadc_n adc_n clkn vdd_adc 0 sg13g2_buf_16",
        f"cwire_clkp clkp 0 {ADC_WIRE}",
        f"cwire_clkn clkn 0 {ADC_WIRE}",

        loop.reference_lines(FIRST_REF),
        loop.reset_lines(release_time()),
        loop.data_loads(),
        loop.logic_lines(logic_vvp, vdd),

        # tank and latches start in a known state, so the operating point needs no gmin or source stepping
        f".ic v(xanalog.oscp)={vdd / 2 + loop.KICK_V:g} v(xanalog.oscn)={vdd / 2 - loop.KICK_V:g}",
        loop.dco_initial_conditions(dco_levels),
        *tdc.initial_conditions("xanalog.", "xtdc", vdd),
        loop.retime_initial_conditions(vdd, "xanalog."),
        loop.counter_initial_conditions(vdd, "xanalog."),
        loop.code_initial_conditions(p, vdd),

        ".options method=trap",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".save " + " ".join(f"v({n})" for n in saves) + " i(vsupply) i(vfine)",
        ".end",
    ])


def analyse(waves, p):
    vdd = spice.corner()["vdd"]
    t = waves["time"]
    level = vdd / 2
    refs = measure.crossings(t, waves["v(ref)"], level, "rise")
    ref_falls = measure.crossings(t, waves["v(ref)"], level, "fall")
    ckv = measure.crossings(t, waves["v(xanalog.ckv)"], level, "rise")
    ckr = measure.crossings(t, waves["v(ckr)"], level, "rise")
    release = measure.crossings(t, waves["v(rst_n)"], level, "rise")[0]
    start = int(np.searchsorted(refs, release))
    last_read = start + CYCLES - 1 + LATENCY
    if start < 1 or refs.size <= last_read or refs[last_read] + READ_AFTER * loop.T_REF > t[-1]:
        raise measure.MeasurementError(f"the run ends before {CYCLES} reference cycles after the reset")

    # The DCO must sit within one fine code of its presets after the lead-in, or the measured
    # cycles would show its start-up drift.
    held = int(loop.fine_ones(t, waves, [release], vdd)[0])
    f_held = p.f_band + held * p.k_fine
    for k in range(start):
        f_start = measure.frequency(ckv[(ckv >= refs[k]) & (ckv <= refs[k + 1])])
        off_codes = (f_start - f_held) / p.k_fine
        print(f"lead-in cycle {k}: {f_start / 1e9:.6f} GHz, {off_codes:+.2f} fine codes from the presets at "
              f"code {held}")

    # count referral, read where the logic reads it
    cycles = refs[start:start + CYCLES + 1]
    count_errors = loop.count_referral_errors(t, waves, cycles, ref_falls, ckr, ckv, level)

    # phase error on the waveform, read at the TDC's zero, and the logic's answer two edges later
    zero = p.tdc_lead * p.fine_step_ps * 1e-12
    errors_ui = measure.phase_error(cycles[:-1] + zero, ckv, loop.FCW, 0, START_UI)
    reads = refs[start + LATENCY:start + LATENCY + CYCLES] + READ_AFTER * loop.T_REF
    phi_ui, valid = loop.logic_phase(t, waves, reads, vdd)
    tolerance = 2 * p.fine_step_ps / (p.t_dco * 1e12)
    detection_errors = measure.detection_errors(phi_ui, valid, errors_ui, START_UI, tolerance)

    # corrections against the code the logic held before
    codes = loop.fine_ones(t, waves, reads, vdd)
    sign_errors = measure.sign_errors(errors_ui, codes - held, loop.code_phase_ui(p))

    # measured cycles: periods at the adc clock input and at CKV, the reference line, power
    window = (cycles[0], cycles[-1])
    clk = measure.crossings(t, waves["v(clkp)"], level, "rise")
    clk = clk[(clk >= window[0]) & (clk <= window[1])]
    period_pp_ps = measure.period_deviation_pp(clk) * 1e12
    ckv_pp_ps = measure.period_deviation_pp(ckv[(ckv >= window[0]) & (ckv <= window[1])]) * 1e12
    line = measure.line_dbc(clk, loop.F_REF)
    inside = (t >= window[0]) & (t <= window[1])
    power = -(waves["v(vdd)"] * waves["i(vsupply)"] + waves["v(vddf)"] * waves["i(vfine)"])
    power_mw = float(np.trapezoid(power[inside], t[inside]) / (t[inside][-1] - t[inside][0])) * 1e3

    predicted = loop.model_response(p, START_UI, CYCLES, f_start=f_start, tracking=False)
    step_error = measure.step_error_pct(errors_ui, predicted, START_UI)
    print(f"period deviation over the measured cycles: CLKP {period_pp_ps:.3f} ps, CKV {ckv_pp_ps:.3f} ps")
    print(f"trap's points a DCO cycle: {measure.trap_points(t, p.t_dco, refs[start - 1], refs[start]):.0f} "
          f"in the last lead-in cycle, {measure.trap_points(t, p.t_dco, *window):.0f} in the measured cycles")
    print(f"CLKP line at f_REF {line:.1f} dBc")
    print(f"held code {held}, sign judged beyond {loop.code_phase_ui(p):.4f} UI, "
          f"detection tolerance {tolerance:.4f} UI")
    for k in range(CYCLES):
        print(f"cycle {k:2d}: phase error {errors_ui[k] * p.t_dco * 1e12:8.2f} ps, "
              f"logic {phi_ui[k] * p.t_dco * 1e12:8.2f} ps {'valid' if valid[k] else 'held '}, "
              f"code {codes[k]:2d}, model {predicted[k] * p.t_dco * 1e12:8.2f} ps")

    # The cycles are printed whatever the lead-in gave, so that a failed run still shows them.
    if abs(off_codes) > 1:
        print(f"figures of the run: count_errors {count_errors}, sign_errors {sign_errors}, "
              f"detection_errors {detection_errors}, period_pp_ps {period_pp_ps:.4g}, power_mw {power_mw:.4g}, "
              f"step_error_pct {step_error:.4g}")
        raise measure.MeasurementError(f"the DCO is {off_codes:+.2f} fine codes off its presets after "
                                       f"the lead-in")
    return dict(count_errors=count_errors, sign_errors=sign_errors, detection_errors=detection_errors,
                period_pp_ps=period_pp_ps, power_mw=power_mw, step_error_pct=step_error)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE,
                        help="maximum time step as points a DCO cycle, for the deck and its presets")
    args = parser.parse_args()
    if args.points < POINTS_PER_CYCLE:
        raise ValueError(f"--points must be {POINTS_PER_CYCLE} or more")
    name = "loop" if args.points == POINTS_PER_CYCLE else f"loop_t{args.points}"
    folder = spice.run_folder(name)
    cells_text = spice.cells(*BLOCKS)
    points = max(args.points, TRAP_POINTS_PER_CYCLE)
    p = loop.measure_presets(folder, cells_text, step=1.0 / (points * loop.FCW * loop.F_REF),
                             search_step=1.0 / (args.points * loop.FCW * loop.F_REF))
    print(loop.describe(p), flush=True)
    levels = loop.dco_operating_point(folder, p, cells_text)
    logic_vvp = cosim.compile_rtl(folder, **loop.logic_presets(p, START_UI, tracking=False))
    text = deck(p, logic_vvp, cells_text, args.points, levels)
    waves, stats = spice.run(folder, "loop", text, timeout=TIMEOUT_S * args.points // POINTS_PER_CYCLE)
    figures = analyse(waves, p)
    devices = sum(spice.count_mosfets(cells_text, block) for block in BLOCKS)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.report(**figures, devices=devices, points=stats["points"], deck_cpu_s=stats["cpu_s"],
                 cpu_s=usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}".replace("=", " "))
        sys.exit(1)
