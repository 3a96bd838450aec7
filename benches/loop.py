#!/usr/bin/env python3
"""loop bench: the whole transistor deck with the logic through d_cosim, started in lock at FCW 30.75
with a phase error, one lead-in and ten measured reference cycles at 100 points a DCO cycle."""

import argparse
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

STEP_UI = 0.25
LEAD_CYCLES = 1
CYCLES = 10
FIRST_REF = 0.5e-9
POINTS_PER_CYCLE = 100
KICK_V = 0.05
ADC_WIRE = "150f"
SUPPLY_OHMS = 0.05
TRIM = (0, 0, 0, 1)

# deck time-out at 100 points a cycle, about twice the measured run (3,185 s at tt alone, about
# 5,130 s with every core busy in the sign-off), scaled with the points
TIMEOUT_S = 6600


def bus(prefix, width):
    return [f"{prefix}{k}" for k in range(width)]


PORTS = (["ref", "clkp", "clkn", "ckr"] + bus("t", 4) + bus("c", 7) + bus("f", 64) + bus("dither", 3)
         + bus("tc", 13) + bus("tr", 8) + bus("tf", 8) + bus("tn", 8) + bus("q", 8) + ["vdd", "vddf", "0"])


def release_time():
    return FIRST_REF + (LEAD_CYCLES - 0.25) * loop.T_REF


def deck(p, logic_vvp, cells_text, points):
    corner = spice.corner()
    vdd = corner["vdd"]
    stop = FIRST_REF + (LEAD_CYCLES + CYCLES + 0.6) * loop.T_REF
    step = p.t_dco / points
    coil = "" if "coil" in spice.header().lower() else (ROOT / "circuits" / "coil.spice").read_text()
    saves = ["ref", "ckr", "rst_n", "clkp", "clkn", "xanalog.ckv", "xanalog.oscp", "xanalog.oscn",
             "vdd", "vddf"]
    saves += [f"q{k}" for k in range(8)] + [f"f{k}" for k in range(64)] + [f"c{k}" for k in range(7)]
    saves += [f"phi{k}" for k in range(16)]
    lines = ["+ " + " ".join(PORTS[i:i + 16]) for i in range(0, len(PORTS), 16)]
    trims = "".join(f"vt{k} t{k}_drive 0 {{{level}*vdd}}\nrt{k} t{k}_drive t{k} {loop.CODE_OHMS:g}\n"
                    for k, level in enumerate(TRIM))
    return "\n".join([
        f"loop bench at {corner['name']}",
        spice.header(),
        coil,
        cells_text,
        f".include {ROOT / 'circuits' / 'adpll_analog.spice'}",
        dco.kit_cell("sg13g2_buf_16"),

        # supplies: the analog blocks, the fine bank's own branch, the adc's clock input
        f"vsupply vdd_source 0 {{vdd}}\nrsupply vdd_source vdd {SUPPLY_OHMS:g}",
        f"vfine vddf_source 0 {{vdd}}\nrfine vddf_source vddf {SUPPLY_OHMS:g}",
        "vadc vdd_adc 0 {vdd}",
        trims,
        "xanalog\n" + "\n".join(lines) + "\n+ adpll_analog",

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
        f".ic v(xanalog.oscp)={vdd / 2 + KICK_V:g} v(xanalog.oscn)={vdd / 2 - KICK_V:g}",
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
    if refs.size < start + CYCLES + 1 or ckv[-1] < refs[start + CYCLES - 1]:
        raise measure.MeasurementError(f"the run ends before {CYCLES} reference cycles after the reset")

    # the deck's own DCO frequency at the preset code, over the lead-in's second half
    lead_in = ckv[(ckv > release - loop.T_REF / 2) & (ckv < release)]
    f_start = measure.frequency(lead_in)

    # count referral, read where the logic reads it
    cycles = refs[start:start + CYCLES + 1]
    count_errors = loop.count_referral_errors(t, waves, cycles, ref_falls, ckr, ckv, level)

    # phase error from the waveforms, and the fine code answering it two cycles later
    errors_ui = measure.phase_error(cycles[:-1], ckv, loop.FCW, 0, STEP_UI)
    in_force = cycles[:-1] + 0.9 * loop.T_REF
    codes = loop.fine_ones(t, waves, in_force, vdd)
    latency = 2
    corrections = codes[latency:] - p.fine
    answered = errors_ui[:corrections.size]
    threshold = 2 * p.fine_step_ps / (p.t_dco * 1e12)
    sign_errors = measure.sign_errors(answered, corrections, threshold)

    # measured cycles: period at the adc clock input, power
    window = (cycles[0], cycles[-1])
    clk = measure.crossings(t, waves["v(clkp)"], level, "rise")
    clk = clk[(clk >= window[0]) & (clk <= window[1])]
    period_pp_ps = measure.period_deviation_pp(clk) * 1e12
    inside = (t >= window[0]) & (t <= window[1])
    power = -(waves["v(vdd)"] * waves["i(vsupply)"] + waves["v(vddf)"] * waves["i(vfine)"])
    power_mw = float(np.trapezoid(power[inside], t[inside]) / (t[inside][-1] - t[inside][0])) * 1e3

    predicted = loop.model_response(p, STEP_UI, CYCLES, f_start=f_start)
    step_error = measure.step_error_pct(errors_ui, predicted, STEP_UI)
    print(f"deck frequency at the preset code {f_start / 1e9:.6f} GHz, "
          f"{(f_start - p.f_target) / p.k_fine:+.2f} fine codes from the target")
    for k, (m, q) in enumerate(zip(errors_ui, predicted)):
        print(f"cycle {k:2d}: phase error {m * p.t_dco * 1e12:8.2f} ps, model {q * p.t_dco * 1e12:8.2f} ps")
    return dict(count_errors=count_errors, sign_errors=sign_errors, period_pp_ps=period_pp_ps,
                power_mw=power_mw, step_error_pct=step_error)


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
    p = loop.measure_presets(folder, cells_text, step=1.0 / (args.points * loop.FCW * loop.F_REF))
    print(loop.describe(p), flush=True)
    logic_vvp = cosim.compile_rtl(folder, **loop.logic_presets(p, STEP_UI))
    text = deck(p, logic_vvp, cells_text, args.points)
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
