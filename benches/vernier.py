#!/usr/bin/env python3
"""vernier bench: fine step, offset and range of both arrays on the block alone, at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from tdc import MeasurementError, bits  # noqa: E402

OFFSETS = np.linspace(-25e-12, 90e-12, 24)
STEP = 0.2e-12
STOP_EDGE = 100e-12
SOURCE_EDGE = 30e-12
# an arbiter 1 ps past its threshold takes about 250 ps at ss to drive its output; nearer ones take
# longer, but their outputs stay low until they decide
SETTLE = 300e-12
FIRST_RUN_TIME = 1.3e-9

# a kit sg13g2_dfrbp_1 d input (1.55 fF) and a short wire
OUTPUT_LOAD = "2f"

FINE = 8

PAIRS = {"rise": ("s1", "f1", "sa", "fa", "tr"), "fall": ("s2", "f2", "sb", "fb", "tf")}
OUTPUTS = [f"tr{j}" for j in range(FINE)] + [f"tf{j}" for j in range(FINE)]
DRIVERS = ("sg13g2_inv_1", "sg13g2_inv_2")


def arbiter_nodes(prefix):
    return [f"{prefix}{2 * j + 2}" for j in range(FINE)]


def source(name, at, vdd):
    """A rising edge at time at, through two kit inverters onto the line input."""
    return [f"v{name} {name}_src 0 pwl(0 0 {at:.6e} 0 {at + SOURCE_EDGE:.6e} {vdd})",
            f"x{name}_drv1 {name}_mid {name}_src vdd 0 {DRIVERS[0]}",
            f"x{name}_drv2 {name} {name}_mid vdd 0 {DRIVERS[1]}"]


def latch_conditions(vdd):
    """Both latch nodes of every arbiter high, as with both lines low.

    Without them gmin stepping meets a singular matrix at ss.
    """
    nodes = [f"v(xv.x{array}{j}.{side})" for array in "ab" for j in range(FINE) for side in ("ys", "yf")]
    return [".ic " + " ".join(f"{node}={vdd}" for node in nodes)]


def deck(offset_rise, offset_fall, run_time, step=STEP):
    """Both pairs from lines low, the start edge leading the stop edge by the given offsets."""
    vdd = spice.corner()["vdd"]
    internal = [n for _, _, slow, fast, _ in PAIRS.values()
                for n in arbiter_nodes(slow) + arbiter_nodes(fast)]
    saves = " ".join([f"v({n})" for n in ["s1", "f1", "s2", "f2"] + OUTPUTS]
                     + [f"v(xv.{n})" for n in internal])
    pins = " ".join(OUTPUTS)
    lines = ["vernier pair", spice.header(), spice.cells("vernier"),
             *[dco.kit_cell(name) for name in DRIVERS],
             "vsup vdd 0 {vdd}",
             *source("s1", STOP_EDGE - offset_rise, vdd),
             *source("f1", STOP_EDGE, vdd),
             *source("s2", STOP_EDGE - offset_fall, vdd),
             *source("f2", STOP_EDGE, vdd),
             f"xv s1 f1 s2 f2 {pins} vdd 0 vernier",
             *[f"cl{n} {n} 0 {OUTPUT_LOAD}" for n in OUTPUTS],
             f".save time {saves}",
             *latch_conditions(vdd),
             ".options method=trap acct",
             f".tran {step:.4e} {run_time:.6e} 0 {step:.4e}",
             ".end", ""]
    return "\n".join(lines)


def first_rise(waveforms, key, level):
    if key not in waveforms:
        raise MeasurementError(f"no waveform for {key}")
    found = measure.crossings(waveforms["time"], waveforms[key], level, "rise")
    if found.size == 0:
        raise MeasurementError(f"no rising edge on {key}")
    return float(found[0])


def read_pair(waveforms, pair, vdd):
    """Input offset, arbiter input skews (stop minus start, seconds), the code of one pair and the
    time of the last arbiter input edge."""
    start, stop, slow, fast, out = PAIRS[pair]
    half = vdd / 2
    offset = first_rise(waveforms, f"v({stop})", half) - first_rise(waveforms, f"v({start})", half)
    slow_times = [first_rise(waveforms, f"v(xv.{n})", half) for n in arbiter_nodes(slow)]
    fast_times = [first_rise(waveforms, f"v(xv.{n})", half) for n in arbiter_nodes(fast)]
    last = max(slow_times[-1], fast_times[-1])
    read = waveforms["time"][-1]
    if read - last < SETTLE:
        raise MeasurementError(f"{pair}: last arbiter input {(read - last) * 1e12:.0f} ps before the read")
    code = bits(waveforms, [f"{out}{j}" for j in range(FINE)], read, vdd)
    return offset, np.subtract(fast_times, slow_times), code, last


def is_thermometer(code):
    code = list(code)
    if not code or any(b not in (0, 1) for b in code):
        raise MeasurementError("a code must be bits of 0 and 1")
    ones = sum(code)
    return code == [1] * ones + [0] * (len(code) - ones)


def flip_offsets(offsets, skews, threshold=0.0):
    """Input offset at which each arbiter's input skew reaches threshold, by linear interpolation.

    offsets holds one input offset a run, skews one row of arbiter skews a run. Each skew must
    rise with the offset and pass the threshold inside the runs.
    """
    offsets = np.asarray(offsets, float)
    skews = np.asarray(skews, float)
    if offsets.ndim != 1 or skews.ndim != 2 or skews.shape[0] != offsets.size or offsets.size < 2:
        raise MeasurementError("one row of skews is needed for every offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(skews)) and np.isfinite(threshold)):
        raise MeasurementError("offsets, skews and threshold must be finite")
    order = np.argsort(offsets)
    offsets, skews = offsets[order], skews[order]
    flips = []
    for j in range(skews.shape[1]):
        column = skews[:, j]
        if np.any(np.diff(column) <= 0):
            raise MeasurementError(f"arbiter {j}: skew does not rise with the offset")
        if not column[0] < threshold < column[-1]:
            raise MeasurementError(f"arbiter {j}: does not flip inside the offsets")
        flips.append(float(np.interp(threshold, column, offsets)))
    return np.asarray(flips)


def decision_threshold(skews, codes):
    """Input skew at which the arbiters decide, shared by all of them, and the decisions against it.

    The threshold is the middle of the widest skew interval with the fewest decisions against it
    (a one below it or a zero above it), the one nearest zero among equals.
    """
    skews = np.asarray(skews, float).ravel()
    codes = np.asarray(codes).ravel()
    if skews.size == 0 or skews.size != codes.size:
        raise MeasurementError("skews and codes differ in size")
    if not np.all(np.isfinite(skews)) or not np.all(np.isin(codes, (0, 1))):
        raise MeasurementError("skews must be finite and codes 0 or 1")
    order = np.argsort(skews)
    skews, codes = skews[order], codes[order].astype(int)
    # a threshold between skews[k - 1] and skews[k] counts the ones below and the zeros above
    ones_below = np.concatenate([[0], np.cumsum(codes)])
    zeros_above = np.concatenate([np.cumsum((1 - codes)[::-1])[::-1], [0]])
    against = ones_below + zeros_above
    edges = np.concatenate([[skews[0] - 1e-12], skews, [skews[-1] + 1e-12]])
    best = np.flatnonzero(against == against.min())
    width = edges[best + 1] - edges[best]
    middle = (edges[best + 1] + edges[best]) / 2
    pick = np.lexsort((np.abs(middle), -width))[0]
    return float(middle[pick]), int(against[best[pick]])


def mean_step(flips):
    """Mean spacing of successive flip offsets; the flips must rise."""
    flips = np.asarray(flips, float)
    if flips.size < 2 or np.any(np.diff(flips) <= 0):
        raise MeasurementError("flip offsets must rise from arbiter to arbiter")
    return float((flips[-1] - flips[0]) / (flips.size - 1))


def evaluate(results):
    """Figures in ps from each pair's (offsets, skews, codes), the fine step the worse of the two."""
    for pair in PAIRS:
        if pair not in results:
            raise MeasurementError(f"no runs for the {pair} pair")
    threshold, wrong = decision_threshold([results[p][1] for p in PAIRS], [results[p][2] for p in PAIRS])
    figures = {}
    for pair in PAIRS:
        offsets, skews, codes = results[pair]
        flips = flip_offsets(offsets, skews, threshold)
        figures[pair] = dict(step=mean_step(flips), offset=flips[0], range=flips[-1],
                             bubbles=sum(not is_thermometer(c) for c in codes))
    rise, fall = figures["rise"], figures["fall"]
    return dict(fine_step_ps=max(rise["step"], fall["step"]) * 1e12,
                fine_step_rise_ps=rise["step"] * 1e12,
                fine_step_fall_ps=fall["step"] * 1e12,
                offset_ps=rise["offset"] * 1e12,
                range_ps=rise["range"] * 1e12,
                offset_fall_ps=fall["offset"] * 1e12,
                range_fall_ps=fall["range"] * 1e12,
                bubbles=rise["bubbles"] + fall["bubbles"],
                threshold_ps=threshold * 1e12,
                wrong_decisions=wrong)


def run_point(index, offset_rise, offset_fall, run_time, step):
    folder = spice.run_folder(f"vernier/step{step * 1e12:g}ps/p{index:02d}")
    waveforms, stats = spice.run(folder, "pair", deck(offset_rise, offset_fall, run_time, step))
    vdd = spice.corner()["vdd"]
    return {pair: read_pair(waveforms, pair, vdd) for pair in PAIRS}, stats


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="maximum time step in ps")
    args = parser.parse_args()
    step = args.step_ps * 1e-12
    results = {pair: ([], [], []) for pair in PAIRS}
    cpu, points = 0.0, 0
    run_time = FIRST_RUN_TIME
    # pair 2 runs the offsets in the opposite order, so the two arrays never decide together
    for i, (rise, fall) in enumerate(zip(OFFSETS, OFFSETS[::-1])):
        read, stats = run_point(i, rise, fall, run_time, step)
        cpu += stats["cpu_s"]
        points += stats["points"]
        # the first point starts the slow line latest, so its last edge bounds every later run
        if i == 0:
            run_time = max(last for *_, last in read.values()) + SETTLE + 20e-12
        for pair, (offset, skew, code, _) in read.items():
            results[pair][0].append(offset)
            results[pair][1].append(skew)
            results[pair][2].append(code)
        print(f"point {i:2d}: " + "  ".join(
            f"{pair} {read[pair][0] * 1e12:7.2f} ps {''.join(map(str, read[pair][2]))}" for pair in PAIRS),
            flush=True)

    spice.report(**evaluate(results),
                 devices=spice.count_mosfets(spice.cells("vernier"), "vernier"),
                 points=points,
                 cpu_s=cpu)

if __name__ == "__main__":
    try:
        main()
    except (ValueError, spice.SimulationError, dco.BenchError) as exc:
        print(f"vernier bench failed: {exc}".replace("=", ":"))
        sys.exit(1)
