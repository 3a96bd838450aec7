#!/usr/bin/env python3
"""Code-update coupling of the DCO: edge displacement at f_REF and the fine bus's settling."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = 130e6
REF_PERIOD = 1 / F_REF

# schedule: settle, one held step up, then a code toggled at every reference edge
# The core and its bias still pull the frequency up by some 3 MHz until about 13 ns, which a cubic
# trend does not follow, so the first step waits until 14 ns and the fit starts at 10 ns.
SETTLE_S = 14e-9
HELD_PERIODS = 1
TOGGLED_PERIODS = 5
FIT_FROM_S = 10e-9
# the logic launches codes through the dco bench's driver, whose edge ends this much later
LAUNCH_S = dco.EDGE_S / 2
TAU_RANGE_S = (0.05e-9, 80e-9)


@dataclass(frozen=True)
class Coupling:
    kdco_hz: float
    tau_s: float
    kick_up_ui: float
    kick_down_ui: float
    displacement_ps: float
    residual_ps: float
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


def toggle_schedule(fine, held=HELD_PERIODS, toggled=TOGGLED_PERIODS, start=SETTLE_S):
    """(time, code) steps: one step up held for `held` periods, then one toggle a period."""
    schedule, code = [], fine
    for k in range(held + toggled):
        if k == 0 or k >= held:
            code = fine + 1 if code == fine else fine
            schedule.append((start + k * REF_PERIOD, code))
    stop = start + (held + toggled) * REF_PERIOD
    return schedule, stop


def settling_ramp(x, tau):
    """Phase in cycles, per Hz of step, after a frequency step through a one-pole bus."""
    x = np.maximum(np.asarray(x, float), 0.0)
    return x - tau * -np.expm1(-x / tau)


def design(edges, steps, tau, center):
    """Columns of the edge-count fit: cubic drift, the settled code response, kicks up and down."""
    t = (edges - center) * 1e9
    columns = [np.ones_like(t), t, t**2, t**3]
    ramp, up, down = np.zeros_like(edges), np.zeros_like(edges), np.zeros_like(edges)
    for time, direction in steps:
        x = edges - time
        ramp += direction * settling_ramp(x, tau)
        (up if direction > 0 else down)[:] += (x > 0)
    return np.column_stack(columns + [ramp, up, down])


def fit(edges, steps):
    """kdco (Hz a code), bus time constant, kicks up and down (UI of phase advance) and the rms
    residue (ps) from DCO edge times around code steps [(time, +1 or -1)]."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 40 or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("the coupling fit needs 40 or more increasing edge times")
    if not steps or not any(d > 0 for _, d in steps) or not any(d < 0 for _, d in steps):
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
    return dict(kdco_hz=float(coefficients[4]), tau_s=tau, kick_up_ui=float(coefficients[5]),
                kick_down_ui=float(coefficients[6]),
                residual_ps=float(np.sqrt(np.mean(residue**2)) * period * 1e12))


def displacement_at(edges, frequency_hz, start, stop):
    """Peak displacement (s) of the edges at frequency_hz over whole periods in (start, stop),
    after a cubic trend."""
    edges = np.asarray(edges, float)
    keep = (edges > start) & (edges < stop)
    if keep.sum() < 40:
        raise measure.MeasurementError("fewer than 40 edges in the toggled stretch")
    times = edges[keep]
    count = np.nonzero(keep)[0].astype(float)
    center = float(times.mean())
    t = (times - center) * 1e9
    trend = np.polynomial.polynomial.polyfit(t, count, 3)
    period = (times[-1] - times[0]) / (times.size - 1)
    advance = (count - np.polynomial.polynomial.polyval(t, trend)) * period
    phase = 2 * np.pi * frequency_hz * (times - start)
    # edges sit at nearly even times, so the sums stand in for the integral
    cosine = 2 * np.mean(advance * np.cos(phase))
    sine = 2 * np.mean(advance * np.sin(phase))
    return float(np.hypot(cosine, sine))


def run(coarse, fine, folder, cells_text=None, step=dco.STEP_S):
    if not 0 <= fine < dco.FINE_UNITS:
        raise measure.MeasurementError(f"fine code {fine} leaves no code above it")
    schedule, stop = toggle_schedule(fine)
    text = dco_deck(f"code-update coupling coarse {coarse} fine {fine}", coarse, fine, schedule,
                    stop, step=step, cells_text=cells_text)
    waves, stats = spice.run(folder, f"coupling_c{coarse}_f{fine}", text)
    t = waves["time"].real
    edges = measure.differential_crossings(t, waves["v(oscp)"].real, waves["v(oscn)"].real)
    edges = edges[edges > FIT_FROM_S]
    steps = [(time + LAUNCH_S, 1 if code > fine else -1) for time, code in schedule]

    fitted = fit(edges, steps)
    toggled_from = SETTLE_S + HELD_PERIODS * REF_PERIOD + LAUNCH_S
    displacement = displacement_at(edges, F_REF, toggled_from, stop)
    return Coupling(displacement_ps=displacement * 1e12, points=stats["points"],
                    cpu_s=stats["cpu_s"], **fitted)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", type=int)
    parser.add_argument("fine", type=int)
    args = parser.parse_args()
    result = run(args.coarse, args.fine, spice.run_folder("coupling"))
    spice.report(coupling_kdco_khz=result.kdco_hz / 1e3, bus_tau_ns=result.tau_s * 1e9,
                 kick_up_ps=result.kick_up_ui * 1e12 / (F_REF * 30.75),
                 kick_down_ps=result.kick_down_ui * 1e12 / (F_REF * 30.75),
                 displacement_ps=result.displacement_ps, residual_ps=result.residual_ps,
                 points=result.points, cpu_s=result.cpu_s)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as exc:
        print("coupling bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
