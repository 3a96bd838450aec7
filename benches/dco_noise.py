#!/usr/bin/env python3
"""DCO phase noise and buffer jitter, estimates: impulse sensitivity from charge kicks in one
transient, device noise from .noise at the cycle's bias points."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

# the model package first, because benches/model.py would shadow it once benches leads the path
from model import isf  # noqa: E402
import coupling  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# kicks: 20 fC in a 20 ps triangle, some 1 % of the tank's charge swing, every 2.4 ns
KICKS = 20
KICK_CHARGE = 20e-15
KICK_WIDTH = 20e-12
KICK_SPACING = 2.4e-9
FIRST_KICK = 10e-9
# The phase keeps moving while the amplitude recovers (the mean sensitivity read 20 % lower from
# 0.5 ns than from 1.2 ns at tt), so the phase after a kick is read from 1.2 ns on.
KICK_SETTLE = 1.2e-9

BIAS_POINTS = 16
NOISE_SWEEP = "dec 5 1e3 2e10"

# The buffer's noise is read at its first inverters, which bias themselves at their trip point
# through their feedback resistors. The stages after them sit at a rail when the input is held,
# so their own noise is left out.
BUFFER_P = "xoutbuf.bp"
BUFFER_N = "xoutbuf.bn"

# coil of circuits/coil.spice
COIL_H = 1.2e-9
COIL_OHMS = 3.016


@dataclass(frozen=True)
class Sensitivity:
    phases: np.ndarray
    per_coulomb: np.ndarray
    coefficients: np.ndarray
    frequency_hz: float
    bias_p: np.ndarray
    bias_n: np.ndarray
    clock_slew: float
    points: int
    cpu_s: float


def kick_times(f_estimate):
    cycles = round(KICK_SPACING * f_estimate)
    spacing = (cycles + 1 / KICKS + 0.013) / f_estimate
    return FIRST_KICK + spacing * np.arange(KICKS)


def kick_source(times):
    half = KICK_WIDTH / 2
    peak = KICK_CHARGE / half
    points = ["0 0"]
    for t in times:
        points.append(f"{t - half:.6g} 0 {t:.6g} {peak:.6g} {t + half:.6g} 0")
    return "ikick 0 oscp pwl(" + " ".join(points) + ")"


def bias_points(t, p, n, edges, before):
    """Tank voltages at BIAS_POINTS phases of the last whole cycle ending before `before`."""
    last = np.nonzero(edges < before)[0]
    if last.size < 2:
        raise measure.MeasurementError("no whole cycle before the first kick")
    start, stop = edges[last[-2]], edges[last[-1]]
    times = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    return np.interp(times, t, p), np.interp(times, t, n)


def slew_at(t, v, level, start, stop):
    """Mean slope of v at its rising crossings of level inside (start, stop)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    rising = np.nonzero((v[:-1] <= level) & (v[1:] > level) & (t[:-1] > start) & (t[1:] < stop))[0]
    if rising.size < 3:
        raise measure.MeasurementError("fewer than three rising clock edges to take a slew from")
    return float(np.mean((v[rising + 1] - v[rising]) / (t[rising + 1] - t[rising])))


def sensitivity(coarse, fine, f_estimate, folder, cells_text=None, step=dco.STEP_S):
    times = kick_times(f_estimate)
    stop = times[-1] + KICK_SPACING
    text = coupling.dco_deck(f"dco impulse sensitivity coarse {coarse} fine {fine}", coarse, fine,
                             [], stop, extra=[kick_source(times)], step=step,
                             cells_text=cells_text,
                             saves=("v(oscp)", "v(oscn)", f"v({BUFFER_P})", f"v({BUFFER_N})"))
    waves, stats = spice.run(folder, f"isf_c{coarse}_f{fine}", text)
    t = waves["time"].real
    p, n = waves["v(oscp)"].real, waves["v(oscn)"].real
    edges = measure.differential_crossings(t, p, n)
    edges = edges[edges > FIRST_KICK - KICK_SPACING]

    phases, shifts = isf.kick_shifts(edges, times, KICK_SETTLE)
    per_coulomb = 2 * np.pi * shifts / KICK_CHARGE
    coefficients = isf.fourier_fit(phases, per_coulomb)
    before = edges[edges < times[0]]
    bias_p, bias_n = bias_points(t, p, n, edges, times[0] - KICK_WIDTH)
    buffer = waves[f"v({BUFFER_P})"].real - waves[f"v({BUFFER_N})"].real
    slew = slew_at(t, buffer, 0.0, FIRST_KICK - KICK_SPACING, times[0])
    return Sensitivity(phases=phases, per_coulomb=per_coulomb, coefficients=coefficients,
                       frequency_hz=measure.frequency(before), bias_p=bias_p, bias_n=bias_n,
                       clock_slew=slew, points=stats["points"], cpu_s=stats["cpu_s"])


def noise_deck(coarse, fine, bias_p, bias_n, cells_text=None):
    """The dco bench's deck with both tank nodes held at each bias point in turn, the coil out,
    and the noise current into each hold read through a unit transresistance."""
    text = coupling.dco_deck(f"dco noise at bias points coarse {coarse} fine {fine}", coarse, fine,
                             [], 1e-9, cells_text=cells_text)
    text, coils = re.subn(r"(?im)^xdco_coil\s.*\n", "", text)
    if coils != 1:
        raise spice.SimulationError("the noise deck found no coil line to take out")
    text = re.sub(r"(?im)^\.(ic|tran|save)\b.*\n", "", text)
    text = re.sub(r"(?im)^\.options method=trap acct\n", "", text)

    runs, control = [], [".control"]
    for j, (vp, vn) in enumerate(zip(bias_p, bias_n)):
        control += [f"alter vhold_p dc = {vp:.6f}", f"alter vhold_n dc = {vn:.6f}"]
        outputs = [("pp", "v(sense_p)"), ("nn", "v(sense_n)"), ("diff", "v(sense_p,sense_n)")]
        if j in (0, BIAS_POINTS // 2):
            control += ["op", f"print v({BUFFER_P}) v({BUFFER_N})"]
            outputs.append(("clock", f"v({BUFFER_P},{BUFFER_N})"))
        for name, output in outputs:
            control += [f"noise {output} vhold_p {NOISE_SWEEP}",
                        f"setplot noise{2 * len(runs) + 1}",
                        f"wrdata noise_{j:02d}_{name}.txt onoise_spectrum"]
            runs.append((j, name))
    control += [".endc"]
    holds = ["vhold_p oscp 0 dc 0.6 ac 1", "vhold_n oscn 0 dc 0.6",
             "hsense_p sense_p 0 vhold_p 1", "hsense_n sense_n 0 vhold_n 1"]
    text = re.sub(r"(?im)^\.end\s*$", "\n".join(holds + control + [".end"]), text, count=1)
    return text, runs


def run_noise(folder, coarse, fine, bias_p, bias_n, cells_text=None, timeout=1800):
    folder = Path(folder)
    text, runs = noise_deck(coarse, fine, bias_p, bias_n, cells_text)
    name = f"noise_c{coarse}_f{fine}"
    (folder / f"{name}.sp").write_text(text)
    for old in folder.glob("noise_*_*.txt"):
        old.unlink()
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                              timeout=timeout, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except subprocess.TimeoutExpired as exc:
        raise spice.SimulationError(f"{name}: ngspice timed out") from exc
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    fatal = re.search(r"(?im)^.*(error|fatal|aborted|singular matrix).*$", log)
    if proc.returncode != 0 or fatal:
        raise spice.SimulationError(f"{name}: {fatal.group(0) if fatal else 'exit ' + str(proc.returncode)}"
                                    f" (see {folder / (name + '.log')})")

    spectra = {}
    for j, kind in runs:
        path = folder / f"noise_{j:02d}_{kind}.txt"
        if not path.exists():
            raise spice.SimulationError(f"{name}: no noise spectrum {path.name}")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, 1])):
            raise spice.SimulationError(f"{name}: garbled noise spectrum {path.name}")
        spectra[(j, kind)] = (data[:, 0], data[:, 1] ** 2)
    clock = [float(x) for x in re.findall(rf"(?im)^v\({re.escape(BUFFER_P)}\)\s*=\s*(\S+)", log)]
    if len(clock) != 2:
        raise spice.SimulationError(f"{name}: the buffer's operating points are missing from the log")
    return spectra, clock


def dco_noise(result, spectra, temperature_c):
    """DcoNoise from the kicks and the held-node spectra."""
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    h_p = isf.fourier_eval(result.coefficients, phases)
    # the tank is symmetric, so the other node sees the same sensitivity half a cycle on
    h_n = isf.fourier_eval(result.coefficients, phases + np.pi)
    frequency = spectra[(0, "pp")][0]
    f0 = result.frequency_hz

    def at(kind, j, f):
        return float(np.exp(np.interp(np.log(f), np.log(frequency),
                                      np.log(np.maximum(spectra[(j, kind)][1], 1e-300)))))

    white = {kind: np.array([at(kind, j, f0) for j in range(BIAS_POINTS)])
             for kind in ("pp", "nn", "diff")}
    white_pn = (white["pp"] + white["nn"] - white["diff"]) / 2
    low = frequency < 100e6
    flicker = {kind: np.array([spectra[(j, kind)][1][low] - white[kind][j]
                               for j in range(BIAS_POINTS)]) for kind in ("pp", "nn", "diff")}
    flicker_pn = (flicker["pp"] + flicker["nn"] - flicker["diff"]) / 2
    coil = isf.coil_current_psd(COIL_H, COIL_OHMS, f0, temperature_c)
    noise = isf.cyclo_noise(h_p, h_n, white["pp"], white["nn"], white_pn, frequency[low],
                            flicker["pp"], flicker["nn"], flicker_pn, coil_psd=coil)
    return noise, dict(white_pp=white["pp"], coil=coil)


def buffer_jitter_s(result, spectra):
    """Jitter of the clock edges from the buffer's own noise at the two crossings."""
    worst = 0.0
    for j in (0, BIAS_POINTS // 2):
        frequency, density = spectra[(j, "clock")]
        worst = max(worst, isf.sampled_jitter_s(frequency, density, result.clock_slew,
                                                result.frequency_hz))
    return worst


def measure_noise(coarse, fine, f_estimate, folder, cells_text=None):
    result = sensitivity(coarse, fine, f_estimate, folder, cells_text)
    spectra, clock = run_noise(folder, coarse, fine, result.bias_p, result.bias_n, cells_text)
    noise, parts = dco_noise(result, spectra, spice.corner()["temp"])
    return result, noise, buffer_jitter_s(result, spectra), clock


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", type=int)
    parser.add_argument("fine", type=int)
    parser.add_argument("--frequency", type=float, default=130e6 * 30.75)
    args = parser.parse_args()
    folder = spice.run_folder("dco_noise")
    result, noise, buffer, clock = measure_noise(args.coarse, args.fine, args.frequency, folder)
    for phase, value in sorted(zip(result.phases, result.per_coulomb)):
        print(f"kick at {np.degrees(phase):6.1f} deg: {value:.4g} rad/C")
    spice.report(dco_pn_1mhz_dbc=float(noise.dbc(1e6)), dco_pn_100khz_dbc=float(noise.dbc(1e5)),
                 isf_rms=float(np.sqrt(np.mean(result.per_coulomb**2))),
                 buffer_jitter_fs=buffer * 1e15, buffer_op_v=max(clock),
                 points=result.points, cpu_s=result.cpu_s)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as exc:
        print("dco noise bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
