#!/usr/bin/env python3
"""DCO phase noise and buffer jitter, estimates: impulse sensitivity from charge kicks in one
transient, device noise from .noise at the cycle's bias points."""

import argparse
import re
import resource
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
# the free-running frequency is taken from the edges in this span before the first kick
LEAD_SPAN = 4e-9
# the kicks fail to cover the cycle when their largest phase gap exceeds this many mean gaps
GAP_LIMIT = 2.0

BIAS_POINTS = 16
NOISE_SWEEP = "dec 5 1e3 2e10"
DEVICE_CHUNK = 40

# The buffer's noise is read at its first inverters, which bias themselves at their trip point
# through their feedback resistors. The stages after them sit at a rail when the input is held,
# so their own noise is left out.
BUFFER_P = "xoutbuf.bp"
BUFFER_N = "xoutbuf.bn"

# offset of the phase noise figure
PHASE_NOISE_OFFSET = 1e6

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
    largest_gap: float = float("nan")


def kick_times(f_estimate):
    cycles = round(KICK_SPACING * f_estimate)
    spacing = (cycles + 1 / KICKS + 0.013) / f_estimate
    return FIRST_KICK + spacing * np.arange(KICKS)


def lead_frequency(edges, first_kick, span=LEAD_SPAN, least=8):
    """Frequency from the rising edges in the span before the first kick."""
    edges = np.asarray(edges, float)
    edges = edges[(edges > first_kick - span) & (edges < first_kick)]
    if edges.size < least:
        raise measure.MeasurementError(
            f"{edges.size} edges in the {span * 1e9:.3g} ns before the first kick, fewer than {least}")
    return measure.frequency(edges)


def largest_gap(phases):
    """Largest gap in radians between the kicks' phases around the cycle."""
    phases = np.sort(np.mod(np.asarray(phases, float), 2 * np.pi))
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise measure.MeasurementError("need two or more finite kick phases")
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + 2 * np.pi]]))))


def check_coverage(phases, limit=GAP_LIMIT):
    """The largest gap, once it is within limit mean gaps."""
    gap = largest_gap(phases)
    mean = 2 * np.pi / len(phases)
    if gap > limit * mean:
        raise measure.MeasurementError(
            f"the kicks leave a {np.degrees(gap):.1f} degree gap in the cycle, more than "
            f"{limit:g} times the mean {np.degrees(mean):.1f}")
    return gap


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


def free_running(coarse, fine, folder, cells_text=None, step=dco.STEP_S):
    """Frequency before the first kick, from a run of the kick deck without its kicks."""
    text = coupling.dco_deck(f"dco before the kicks coarse {coarse} fine {fine}", coarse, fine,
                             [], FIRST_KICK, step=step, cells_text=cells_text,
                             saves=("v(oscp)", "v(oscn)"))
    waves, stats = spice.run(folder, f"lead_c{coarse}_f{fine}", text)
    edges = measure.differential_crossings(waves["time"].real, waves["v(oscp)"].real,
                                           waves["v(oscn)"].real)
    return lead_frequency(edges, FIRST_KICK), stats


def sensitivity(coarse, fine, f_estimate, folder, cells_text=None, step=dco.STEP_S):
    """Impulse sensitivity from charge kicks. f_estimate is only checked against the frequency
    measured before the first kick, from which the kicks are spaced."""
    f_lead, lead_stats = free_running(coarse, fine, folder, cells_text, step)
    if not 0.9 < f_lead / f_estimate < 1.1:
        raise measure.MeasurementError(
            f"the dco runs at {f_lead / 1e9:.4f} GHz, far from the {f_estimate / 1e9:.4f} GHz asked for")
    times = kick_times(f_lead)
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
    gap = check_coverage(phases)
    per_coulomb = 2 * np.pi * shifts / KICK_CHARGE
    coefficients = isf.fourier_fit(phases, per_coulomb)
    before = edges[edges < times[0]]
    bias_p, bias_n = bias_points(t, p, n, edges, times[0] - KICK_WIDTH)
    buffer = waves[f"v({BUFFER_P})"].real - waves[f"v({BUFFER_N})"].real
    slew = slew_at(t, buffer, 0.0, FIRST_KICK - KICK_SPACING, times[0])
    return Sensitivity(phases=phases, per_coulomb=per_coulomb, coefficients=coefficients,
                       frequency_hz=measure.frequency(before), bias_p=bias_p, bias_n=bias_n,
                       clock_slew=slew, points=stats["points"] + lead_stats["points"],
                       cpu_s=stats["cpu_s"] + lead_stats["cpu_s"], largest_gap=gap)


def noise_deck(coarse, fine, bias_p, bias_n, cells_text=None, devices=()):
    """The dco bench's deck with both tank nodes held at each bias point in turn, the coil out,
    and the noise current into each hold read through a unit transresistance. Each device in
    devices gets its own spectrum beside the total, in files of DEVICE_CHUNK."""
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
            control += [f"noise {output} vhold_p {NOISE_SWEEP}{' 1' if devices else ''}",
                        f"setplot noise{2 * len(runs) + 1}",
                        f"wrdata noise_{j:02d}_{name}.txt onoise_spectrum"]
            if name != "clock":
                for chunk in range(0, len(devices), DEVICE_CHUNK):
                    vectors = " ".join(f"onoise_{d}" for d in devices[chunk:chunk + DEVICE_CHUNK])
                    control.append(f"wrdata noise_{j:02d}_{name}_d{chunk // DEVICE_CHUNK:02d}.txt {vectors}")
            runs.append((j, name))
    control += [".endc"]
    holds = ["vhold_p oscp 0 dc 0.6 ac 1", "vhold_n oscn 0 dc 0.6",
             "hsense_p sense_p 0 vhold_p 1", "hsense_n sense_n 0 vhold_n 1"]
    text = re.sub(r"(?im)^\.end\s*$", "\n".join(holds + control + [".end"]), text, count=1)
    return text, runs


def run_deck(folder, name, text, timeout=1800):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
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
    return log


def device_totals(listing):
    """Names of the devices' own noise totals in ngspice's listing of a noise plot: every name
    that other names extend by a source suffix."""
    names = re.findall(r"(?m)^\s*onoise_(\S[^:\n]*?)\s*:\s*voltage-density", listing)
    plain = [n for n in names if " " not in n and n != "spectrum"]
    totals = sorted({n for n in plain if any(m.startswith(n + "_") for m in names)})
    if not totals:
        raise spice.SimulationError("the noise listing names no device")
    return totals


def noise_devices(folder, coarse, fine, bias_p, bias_n, cells_text=None):
    """Noise totals of every device in the noise deck, from one analysis at one frequency."""
    text, _ = noise_deck(coarse, fine, bias_p[:1], bias_n[:1], cells_text)
    control = [".control", f"alter vhold_p dc = {bias_p[0]:.6f}", f"alter vhold_n dc = {bias_n[0]:.6f}",
               "noise v(sense_p) vhold_p dec 1 1e6 1e7 1", "setplot noise1", "display", ".endc"]
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\s*$", "\n".join(control), text, count=1)
    log = run_deck(folder, f"names_c{coarse}_f{fine}", text)
    return device_totals(log)


def read_spectrum(path):
    """Frequencies and densities (V^2/Hz) of every vector in a wrdata file."""
    if not path.exists():
        raise spice.SimulationError(f"no noise spectrum {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2 or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"garbled noise spectrum {path.name}")
    return data[:, 0], data[:, 1::2] ** 2


def run_noise(folder, coarse, fine, bias_p, bias_n, cells_text=None, timeout=1800, devices=None):
    folder = Path(folder)
    if devices is None:
        devices = noise_devices(folder, coarse, fine, bias_p, bias_n, cells_text)
    text, runs = noise_deck(coarse, fine, bias_p, bias_n, cells_text, devices)
    name = f"noise_c{coarse}_f{fine}"
    for old in folder.glob("noise_*_*.txt"):
        old.unlink()
    log = run_deck(folder, name, text, timeout)

    spectra, per_device = {}, {}
    for j, kind in runs:
        frequency, density = read_spectrum(folder / f"noise_{j:02d}_{kind}.txt")
        spectra[(j, kind)] = (frequency, density[:, 0])
        if kind == "clock":
            continue
        columns = []
        for chunk in range(0, len(devices), DEVICE_CHUNK):
            found, part = read_spectrum(folder / f"noise_{j:02d}_{kind}_d{chunk // DEVICE_CHUNK:02d}.txt")
            if found.shape != frequency.shape or part.shape[1] != len(devices[chunk:chunk + DEVICE_CHUNK]):
                raise spice.SimulationError(f"{name}: device spectra of point {j} do not match")
            columns.append(part)
        per_device[(j, kind)] = np.hstack(columns) if columns else np.zeros((frequency.size, 0))
    clock = [float(x) for x in re.findall(rf"(?im)^v\({re.escape(BUFFER_P)}\)\s*=\s*(\S+)", log)]
    if len(clock) != 2:
        raise spice.SimulationError(f"{name}: the buffer's operating points are missing from the log")
    return spectra, clock, dict(devices=list(devices), spectra=per_device)


def flicker_parts(frequency, density, f0, low=100e6):
    """Densities below low less each one's value at f0, the white part under them."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float).reshape(frequency.size, -1)
    white = np.exp(np.array([np.interp(np.log(f0), np.log(frequency),
                                       np.log(np.maximum(column, 1e-300)))
                             for column in density.T]))
    keep = frequency < low
    return density[keep] - white, white


def device_flicker(h_p, h_n, white_pp, white_nn, white_pn, frequency, f0, per_device):
    """Flicker of d(phase)/dt summed device by device: each device's noise is taken as fully
    correlated over the cycle, and different devices as independent."""
    count = len(per_device["devices"])
    if count == 0:
        raise measure.MeasurementError("no device noise spectra")
    parts = {}
    for kind in ("pp", "nn", "diff"):
        stack = []
        for j in range(BIAS_POINTS):
            density = per_device["spectra"][(j, kind)]
            if density.shape != (frequency.size, count):
                raise measure.MeasurementError(f"device spectra of point {j} have the wrong shape")
            stack.append(flicker_parts(frequency, density, f0)[0])
        parts[kind] = np.array(stack)
    low = frequency[frequency < 100e6]
    total = np.zeros(low.size)
    for d in range(count):
        pp, nn, diff = (parts[kind][:, :, d] for kind in ("pp", "nn", "diff"))
        device = isf.cyclo_noise(h_p, h_n, white_pp, white_nn, white_pn, low,
                                 pp, nn, (pp + nn - diff) / 2)
        total += device.flicker
    return low, total


def dco_noise(result, spectra, temperature_c, per_device=None):
    """DcoNoise from the kicks, the held-node spectra and each device's own spectra."""
    if per_device is None:
        raise measure.MeasurementError("the flicker sum needs each device's spectra")
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    h_p = isf.fourier_eval(result.coefficients, phases)
    # the tank is symmetric, so the other node sees the same sensitivity half a cycle on
    h_n = isf.fourier_eval(result.coefficients, phases + np.pi)
    frequency = spectra[(0, "pp")][0]
    f0 = result.frequency_hz

    white, flicker = {}, {}
    for kind in ("pp", "nn", "diff"):
        rows = [flicker_parts(frequency, spectra[(j, kind)][1], f0) for j in range(BIAS_POINTS)]
        flicker[kind] = np.array([row[0][:, 0] for row in rows])
        white[kind] = np.array([row[1][0] for row in rows])
    white_pn = (white["pp"] + white["nn"] - white["diff"]) / 2
    flicker_pn = (flicker["pp"] + flicker["nn"] - flicker["diff"]) / 2
    low = frequency[frequency < 100e6]
    coil = isf.coil_current_psd(COIL_H, COIL_OHMS, f0, temperature_c)

    # white from the node totals, flicker device by device
    joined = isf.cyclo_noise(h_p, h_n, white["pp"], white["nn"], white_pn, low,
                             flicker["pp"], flicker["nn"], flicker_pn, coil_psd=coil)
    _, summed = device_flicker(h_p, h_n, white["pp"], white["nn"], white_pn, frequency, f0,
                               per_device)
    noise = isf.DcoNoise(white=joined.white, frequency_hz=low, flicker=summed)
    return noise, dict(white_pp=white["pp"], coil=coil, joined=joined)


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
    spectra, clock, per_device = run_noise(folder, coarse, fine, result.bias_p, result.bias_n,
                                           cells_text)
    noise, _ = dco_noise(result, spectra, spice.corner()["temp"], per_device)
    return result, noise, buffer_jitter_s(result, spectra), clock


def figures(result, noise):
    """The DCO's figures for a report: phase noise at 1 MHz (an estimate) and the kicks' largest
    phase gap."""
    return dict(dco_phase_noise_dbc=float(noise.dbc(PHASE_NOISE_OFFSET)),
                kick_gap_deg=float(np.degrees(result.largest_gap)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", type=int)
    parser.add_argument("fine", type=int)
    parser.add_argument("--frequency", type=float, default=130e6 * 30.75)
    args = parser.parse_args()
    folder = spice.run_folder("dco_noise")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = sensitivity(args.coarse, args.fine, args.frequency, folder)
    spectra, clock, per_device = run_noise(folder, args.coarse, args.fine, result.bias_p,
                                           result.bias_n)
    noise, parts = dco_noise(result, spectra, spice.corner()["temp"], per_device)
    buffer = buffer_jitter_s(result, spectra)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for phase, value in sorted(zip(result.phases, result.per_coulomb)):
        print(f"kick at {np.degrees(phase):6.1f} deg: {value:.4g} rad/C")

    # the flicker joined through one square root, for comparison only
    spice.report(**figures(result, noise), dco_pn_100khz_dbc=float(noise.dbc(1e5)),
                 joined_pn_1mhz_dbc=float(parts["joined"].dbc(PHASE_NOISE_OFFSET)),
                 frequency_ghz=result.frequency_hz / 1e9,
                 isf_rms=float(np.sqrt(np.mean(result.per_coulomb**2))),
                 buffer_jitter_fs=buffer * 1e15, buffer_op_v=max(clock),
                 devices=len(per_device["devices"]), points=result.points,
                 cpu_s=(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as exc:
        print("dco noise bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
