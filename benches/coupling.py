#!/usr/bin/env python3
"""Coupling into the DCO of everything that switches at the reference rate: the f_REF line of CLKP
with the code drivers, the TDC, the counter's gating and the retiming all beside the DCO."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import closedloop  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

F_REF = 130e6
REF_PERIOD = 1 / F_REF
BLOCKS = ("dco", "tdc", "vernier", "counter", "retime", "bias", "outbuf")

# The core and its bias still pull the frequency up by some 3 MHz until about 13 ns. The deck costs
# about 0.14 s a time point, so the measured cycles start at 10 ns and the fit at 8 ns, and two
# reference cycles are measured, to keep the model bench inside its time.
SETTLE_S = 10e-9
FIT_FROM_S = 8e-9
LEAD_CYCLES = 1
MEASURED_CYCLES = 2
FIRST_REF = SETTLE_S - LEAD_CYCLES * REF_PERIOD
STOP_AFTER_S = 0.3e-9
# 50 points a cycle at the target frequency
STEP_S = 1 / (50 * 30.75 * F_REF)

# the logic's outputs as the loop bench drives them
CODE_OHMS = closedloop.CODE_OHMS
CODE_EDGE = closedloop.CODE_EDGE
LOGIC_DELAY = closedloop.LOGIC_DELAY
SUPPLY_OHMS = 0.05
ADC_WIRE = "150f"
TRIM = (0, 0, 0, 1)
KICK_V = 0.05
TAU_RANGE_S = (0.05e-9, 80e-9)


@dataclass(frozen=True)
class Coupling:
    kdco_hz: float
    tau_s: float
    kick_up_ui: float
    kick_down_ui: float
    displacement_ps: float
    spur_dbc: float
    residual_ps: float
    ckr_edges: int
    points: int = 0
    cpu_s: float = 0.0


def dco_deck(title, coarse, fine, schedule, stop_s, extra=(), step=dco.STEP_S, cells_text=None,
             saves=("v(oscp)", "v(oscn)", "v(clkp)", "v(clkn)")):
    """The dco bench's deck (bias, fine drivers, buffer, adc input, clock loads) with a code
    schedule, extra lines and its own stop time."""
    cells_text = cells_text if cells_text is not None else spice.cells("dco", "bias", "outbuf")
    header = spice.header()
    parts = [title, header]
    if not re.search(r"(?im)^\.subckt\s+coil\b", cells_text) and "coil" not in header.lower():
        parts.append((ROOT / "circuits" / "coil.spice").read_text())
    parts += [cells_text, dco.kit_cell("sg13g2_buf_16"), "vsupply vdd 0 {vdd}",
              dco.dco_instance(coarse, fine, schedule=schedule),
              "xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf",
              "xadc_p adc_p clkp vdd 0 sg13g2_buf_16",
              "xadc_n adc_n clkn vdd 0 sg13g2_buf_16",
              f"cadc_wire_p clkp 0 {dco.ADC_WIRE_F:g}",
              f"cadc_wire_n clkn 0 {dco.ADC_WIRE_F:g}",
              f"cwire_oscp oscp 0 {dco.TANK_WIRE_F:g}",
              f"cwire_oscn oscn 0 {dco.TANK_WIRE_F:g}",
              f"cload_ckv ckv 0 {dco.CLOCK_LOAD_F:g}",
              f"cload_ckvb ckvb 0 {dco.CLOCK_LOAD_F:g}"]
    parts += list(extra)
    parts.append(f".ic v(oscp)={{vdd/2+{dco.KICK_V / 2:g}}} v(oscn)={{vdd/2-{dco.KICK_V / 2:g}}}")
    parts.append(".options method=trap acct")
    parts.append(".save " + " ".join(saves))
    parts.append(f".tran {step:.6g} {stop_s:.6g} 0 {step:.6g}")
    parts.append(".end")
    return "\n".join(parts) + "\n"


def bus(prefix, width):
    return [f"{prefix}{k}" for k in range(width)]


PORTS = (["ref", "clkp", "clkn", "ckr"] + bus("t", 4) + bus("c", 7) + bus("f", 64) + bus("dither", 3)
         + bus("tc", 13) + bus("tr", 8) + bus("tf", 8) + bus("tn", 8) + bus("q", 8) + ["vdd", "vddf", "0"])


def ref_edges(cycles):
    return FIRST_REF + REF_PERIOD * np.arange(cycles)


def cycles_needed():
    return LEAD_CYCLES + MEASURED_CYCLES + 1


def code_drivers(name, levels, times):
    """One source a pin, through the logic's output impedance, changing at times[i] to levels[i]."""
    return (f"v{name}_drive {name}_drive 0 {dco.pwl_levels(levels, times, CODE_EDGE)}\n"
            f"r{name} {name}_drive {name} {CODE_OHMS:g}")


def drive_lines(coarse, fine_codes, dither_codes, vdd):
    """Code pins driven as the logic drives them: fine code k from REF edge k on, dither code k
    ahead of REF edge k, the coarse code held."""
    cycles = len(fine_codes)
    if len(dither_codes) != cycles:
        raise measure.MeasurementError("one dither code a cycle is needed")
    if any(not 0 <= c <= dco.FINE_UNITS for c in fine_codes) or any(not 0 <= d < 8 for d in dither_codes):
        raise measure.MeasurementError("a fine or dither code lies outside its range")
    launches = ref_edges(cycles) + LOGIC_DELAY
    times = [0.0] + list(launches[1:])
    lines = []
    for k, level in enumerate(dco.coarse_bits(coarse)):
        lines.append(f"vc{k}_drive c{k}_drive 0 {{{level}*vdd}}\nrc{k} c{k}_drive c{k} {CODE_OHMS:g}")
    for j in range(dco.FINE_UNITS):
        lines.append(code_drivers(f"f{j}", [int(j < code) for code in fine_codes], times))
    # the code for edge k is launched one cycle ahead of it
    dither_times = [0.0] + list(launches[:-1])
    for bit in range(3):
        lines.append(code_drivers(f"dither{bit}", [(code >> bit) & 1 for code in dither_codes],
                                  dither_times))
    trims = [f"vt{k} t{k}_drive 0 {{{level}*vdd}}\nrt{k} t{k}_drive t{k} {CODE_OHMS:g}"
             for k, level in enumerate(TRIM)]
    initial = [(f"c{k}", level) for k, level in enumerate(dco.coarse_bits(coarse))]
    initial += [(f"f{j}", int(j < fine_codes[0])) for j in range(dco.FINE_UNITS)]
    initial += [(f"dither{bit}", (dither_codes[0] >> bit) & 1) for bit in range(3)]
    return lines + trims + [".ic " + " ".join(f"v({pin})={level * vdd:g}" for pin, level in initial)]


def deck(coarse, fine_codes, dither_codes, cells_text, step=STEP_S):
    vdd = spice.corner()["vdd"]
    cycles = len(fine_codes)
    stop = ref_edges(cycles)[-1] + STOP_AFTER_S
    coil = "" if "coil" in spice.header().lower() else (ROOT / "circuits" / "coil.spice").read_text()
    ports = ["+ " + " ".join(PORTS[i:i + 16]) for i in range(0, len(PORTS), 16)]
    saves = ["ref", "ckr", "clkp", "xanalog.oscp", "xanalog.oscn", "vdd", "vddf"]
    return "\n".join([
        f"code-update coupling coarse {coarse}",
        spice.header(),
        coil,
        cells_text,
        f".include {ROOT / 'circuits' / 'adpll_analog.spice'}",
        dco.kit_cell("sg13g2_buf_16"),

        # supplies as the loop bench has them: the blocks, the fine drivers' own branch, the adc
        f"vsupply vdd_source 0 {{vdd}}\nrsupply vdd_source vdd {SUPPLY_OHMS:g}",
        f"vfine vddf_source 0 {{vdd}}\nrfine vddf_source vddf {SUPPLY_OHMS:g}",
        "vadc vdd_adc 0 {vdd}",
        "xanalog\n" + "\n".join(ports) + "\n+ adpll_analog",

        # adc clock input, per side
        "xadc_p adc_p clkp vdd_adc 0 sg13g2_buf_16",
        "xadc_n adc_n clkn vdd_adc 0 sg13g2_buf_16",
        f"cwire_clkp clkp 0 {ADC_WIRE}",
        f"cwire_clkn clkn 0 {ADC_WIRE}",

        closedloop.reference_lines(FIRST_REF),
        closedloop.data_loads(),
        *drive_lines(coarse, fine_codes, dither_codes, vdd),

        f".ic v(xanalog.oscp)={vdd / 2 + KICK_V:g} v(xanalog.oscn)={vdd / 2 - KICK_V:g}",
        *tdc.initial_conditions("xanalog.", "xtdc", vdd),
        closedloop.retime_initial_conditions(vdd, "xanalog."),
        closedloop.counter_initial_conditions(vdd, "xanalog."),

        # Gmin stepping fails on this deck after some 8 minutes and source stepping then finds
        # the point in about 1.5, so gmin stepping is skipped.
        ".options method=trap acct gminsteps=0",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".save " + " ".join(f"v({n})" for n in saves),
        ".end",
    ]) + "\n"


def settling_ramp(x, tau):
    """Phase in cycles, per Hz of step, after a frequency step through a one-pole bus."""
    x = np.maximum(np.asarray(x, float), 0.0)
    return x - tau * -np.expm1(-x / tau)


def design(edges, steps, tau, center):
    """Columns of the edge-count fit: cubic drift, a line at f_REF, the settled code response,
    kicks up and down. A step of n codes counts n times."""
    t = (edges - center) * 1e9
    line = 2 * np.pi * F_REF * (edges - center)
    columns = [np.ones_like(t), t, t**2, t**3, np.cos(line), np.sin(line)]
    ramp, up, down = np.zeros_like(edges), np.zeros_like(edges), np.zeros_like(edges)
    for time, change in steps:
        x = edges - time
        ramp += change * settling_ramp(x, tau)
        (up if change > 0 else down)[:] += abs(change) * (x > 0)
    return np.column_stack(columns + [ramp, up, down])


def fit(edges, steps):
    """kdco (Hz a code), bus time constant, kicks up and down (UI of phase advance a code) and the
    rms residue (ps) from DCO edge times around code steps [(time, signed change in codes)]."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 40 or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("the coupling fit needs 40 or more increasing edge times")
    steps = [(time, change) for time, change in steps if change != 0]
    if not any(d > 0 for _, d in steps) or not any(d < 0 for _, d in steps):
        raise measure.MeasurementError("the coupling fit needs code steps both up and down")
    if min(t for t, _ in steps) <= edges[0] or max(t for t, _ in steps) >= edges[-1]:
        raise measure.MeasurementError("every code step must lie inside the edges")
    count = np.arange(edges.size, dtype=float)
    center = float(edges.mean())

    def solve(tau):
        columns = design(edges, steps, tau, center)
        scale = np.abs(columns).max(axis=0)
        scale[scale == 0] = 1.0
        coefficients, *_ = np.linalg.lstsq(columns / scale, count, rcond=None)
        coefficients = coefficients / scale
        return coefficients, count - columns @ coefficients

    def cost(log_tau):
        return float(np.sum(solve(np.exp(log_tau))[1] ** 2))

    grid = np.linspace(*np.log(TAU_RANGE_S), 41)
    best = int(np.argmin([cost(x) for x in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    tau = float(np.exp(optimize.minimize_scalar(cost, bounds=(low, high), method="bounded",
                                                options=dict(xatol=1e-3)).x))
    coefficients, residue = solve(tau)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return dict(kdco_hz=float(coefficients[6]), tau_s=tau, kick_up_ui=float(coefficients[7]),
                kick_down_ui=float(coefficients[8]),
                residual_ps=float(np.sqrt(np.mean(residue**2)) * period * 1e12))


def displacement_at(edges, frequency_hz, start, stop):
    """Peak displacement (s) of the edges at frequency_hz over whole periods in (start, stop),
    fitted together with a cubic trend.

    Over two or three periods a cubic fitted first would take up a good part of the line, so the
    line and the trend are fitted as one.
    """
    edges = np.asarray(edges, float)
    keep = (edges > start) & (edges < stop)
    if keep.sum() < 40:
        raise measure.MeasurementError("fewer than 40 edges in the measured stretch")
    times = edges[keep]
    count = np.nonzero(keep)[0].astype(float)
    period = (times[-1] - times[0]) / (times.size - 1)
    t = (times - times.mean()) / (times[-1] - times[0])
    phase = 2 * np.pi * frequency_hz * (times - start)
    columns = np.column_stack([np.ones_like(t), t, t**2, t**3, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(columns, count, rcond=None)
    return float(np.hypot(coefficients[4], coefficients[5]) * period)


def line_dbc(displacement_s, f_carrier_hz):
    """Sideband of a peak edge displacement A: (pi f A)^2 in dBc."""
    if not displacement_s >= 0 or not f_carrier_hz > 0:
        raise measure.MeasurementError("the displacement and the carrier must be positive")
    if displacement_s == 0:
        return -400.0
    return float(20 * np.log10(np.pi * f_carrier_hz * displacement_s))


def analyse(waves, fine_codes, vdd):
    """The f_REF line of CLKP and the code response of the tank from one run's waveforms."""
    t = waves["time"].real
    level = vdd / 2

    # every block acted: REF edges, one CKR edge each, clkp running
    refs = measure.crossings(t, waves["v(ref)"].real, level, "rise")
    ckr = measure.crossings(t, waves["v(ckr)"].real, level, "rise")
    start = ref_edges(cycles_needed())[LEAD_CYCLES]
    stop = start + MEASURED_CYCLES * REF_PERIOD
    inside = refs[(refs > start - 0.5 * REF_PERIOD) & (refs < stop - 0.5 * REF_PERIOD)]
    retimed = ckr[(ckr > start) & (ckr < stop)]
    if inside.size != MEASURED_CYCLES or retimed.size != MEASURED_CYCLES:
        raise measure.MeasurementError(f"{inside.size} REF and {retimed.size} CKR edges in the "
                                       f"measured stretch, not {MEASURED_CYCLES} each")
    clock = measure.crossings(t, waves["v(clkp)"].real, level, "rise")
    displacement = displacement_at(clock, F_REF, start, stop)
    frequency = (clock.size - 1) / (clock[-1] - clock[0])

    # code response from the tank's own edges
    edges = measure.differential_crossings(t, waves["v(xanalog.oscp)"].real,
                                           waves["v(xanalog.oscn)"].real)
    edges = edges[edges > FIT_FROM_S]
    launches = ref_edges(len(fine_codes)) + LOGIC_DELAY + CODE_EDGE / 2
    # The last code is launched shortly before the run ends, so the kick of its direction rests
    # on a few edges.
    steps = [(time, int(now) - int(before))
             for time, before, now in zip(launches[1:], fine_codes, fine_codes[1:])]
    fitted = fit(edges, steps)
    return dict(displacement_ps=displacement * 1e12, spur_dbc=line_dbc(displacement, frequency),
                ckr_edges=int(retimed.size), **fitted)


def run(coarse, fine_codes, dither_codes, folder, cells_text=None, step=STEP_S):
    """Fine and dither codes one a reference cycle, from the first REF edge on."""
    if len(fine_codes) != cycles_needed():
        raise measure.MeasurementError(f"the coupling run takes {cycles_needed()} codes, "
                                       f"not {len(fine_codes)}")
    cells_text = cells_text if cells_text is not None else spice.cells(*BLOCKS)
    vdd = spice.corner()["vdd"]
    text = deck(coarse, list(fine_codes), list(dither_codes), cells_text, step)
    waves, stats = spice.run(folder, f"coupling_c{coarse}", text)
    return Coupling(points=stats["points"], cpu_s=stats["cpu_s"],
                    **analyse(waves, list(fine_codes), vdd))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", type=int)
    parser.add_argument("codes", help="fine codes, one a reference cycle, comma separated")
    parser.add_argument("--dither", default="", help="dither codes, comma separated (0 if not given)")
    args = parser.parse_args()
    fine = [int(x) for x in args.codes.split(",")]
    dither = [int(x) for x in args.dither.split(",")] if args.dither else [0] * len(fine)
    result = run(args.coarse, fine, dither, spice.run_folder("coupling"))
    spice.report(ref_spur_dbc=result.spur_dbc, displacement_ps=result.displacement_ps,
                 coupling_kdco_khz=result.kdco_hz / 1e3, bus_tau_ns=result.tau_s * 1e9,
                 kick_up_ps=result.kick_up_ui * 1e12 / (F_REF * 30.75),
                 kick_down_ps=result.kick_down_ui * 1e12 / (F_REF * 30.75),
                 residual_ps=result.residual_ps, points=result.points, cpu_s=result.cpu_s)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as exc:
        print("coupling bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
