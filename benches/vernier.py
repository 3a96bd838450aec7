#!/usr/bin/env python3
"""vernier bench: fine step, flip offsets and span of both arrays on the block alone, at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasurementError  # noqa: E402


class Undecided(MeasurementError):
    pass


FINE = 16
STEP = 0.2e-12
LEAD = 20e-12
SOURCE_EDGE = 30e-12
LEVEL_LOW = 0.2
LEVEL_HIGH = 0.8
# an arbiter 1 ps past its threshold takes about 250 ps at ss to drive its output; nearer ones take
# longer, but their outputs stay low until they decide
SETTLE = 300e-12
MARGIN = 20e-12
# an arbiter that lands within a fraction of a ps of its tie can take longer (330 ps at tt, 0.1 ps
# from it), so such a run is repeated once with this much more time
LATE_SETTLE = 600e-12

# survey run: array 1 led far past its last flip, array 2 far behind its first
SURVEY_RISE = 240e-12
SURVEY_FALL = -40e-12
# the lines fall again this long after the later edge of each pair, to show that the codes hold
SURVEY_PULSE = 150e-12

# offsets of the sweep, spread from the first estimated flip less MARGIN_STEPS steps to the last
# plus as many
SWEEP_POINTS = 12
MARGIN_STEPS = 0.75

# line delays from source to last tap for the survey's run time, slow and fast, generous at each corner
DELAY_GUESS = {"tt": (0.85e-9, 0.65e-9), "ff": (0.7e-9, 0.55e-9), "ss": (1.2e-9, 0.9e-9)}

# a kit sg13g2_dfrbp_1 d input (1.55 fF) and a short wire
OUTPUT_LOAD = "2f"

PAIRS = {"rise": ("s1", "f1", "tr"), "fall": ("s2", "f2", "tf")}
ARRAY_PREFIX = {"rise": "xa", "fall": "xb"}
OUTPUTS = [f"tr{j}" for j in range(FINE)] + [f"tf{j}" for j in range(FINE)]
DRIVERS = ("sg13g2_inv_1", "sg13g2_inv_2")


def tap_nodes(line):
    """Arbiter input nodes of one line (s1, f1, s2 or f2), one a stage.

    Odd taps carry the line's edge inverted twice, even taps inverted once.
    """
    return [f"{line}_{k + 1}" for k in range(FINE)]


def initial_conditions(prefix="", name="xv", vdd=None, held=(0, 0)):
    """.ic lines that put every arbiter in its rest state with the lines low.

    The hold latches have no state of their own at the operating point, so they start at held
    (array 1, array 2). The mutex nodes are set as well, because without them gmin stepping meets a
    singular matrix at ss.
    """
    high = spice.corner()["vdd"] if vdd is None else vdd
    nodes = []
    for array, start in zip(("xa", "xb"), held):
        for j in range(FINE):
            path = f"{prefix}{name}.{array}{j}"
            # rising taps (even j) rest low, so their nand mutex rests high; falling taps the other way
            rest = high if j % 2 == 0 else 0.0
            nodes += [(f"{path}.ys", rest), (f"{path}.yf", rest),
                      (f"{path}.q", high * start), (f"{path}.qb", high * (1 - start))]
    return [".ic " + " ".join(f"v({node})={level:g}" for node, level in nodes)]


def source(name, rise, vdd, fall=None):
    """An edge at time rise (and back at fall) through two kit inverters onto the line input."""
    points = [0.0, 0.0, rise, 0.0, rise + SOURCE_EDGE, vdd]
    if fall is not None:
        points += [fall, vdd, fall + SOURCE_EDGE, 0.0]
    wave = " ".join(f"{value:.6e}" for value in points)
    return [f"v{name} {name}_src 0 pwl({wave})",
            f"x{name}_drv1 {name}_mid {name}_src vdd 0 {DRIVERS[0]}",
            f"x{name}_drv2 {name} {name}_mid vdd 0 {DRIVERS[1]}"]


def edge_times(offset):
    """Source times of the start and stop edges, the start leading by offset."""
    return (LEAD, LEAD + offset) if offset >= 0 else (LEAD - offset, LEAD)


def deck(offset_rise, offset_fall, run_time, step=STEP, pulse=None, held=(0, 0)):
    """Both pairs from lines low. With pulse, every line falls again pulse after its pair's later edge."""
    vdd = spice.corner()["vdd"]
    sources = []
    for (start, stop, _), offset in zip(PAIRS.values(), (offset_rise, offset_fall)):
        start_at, stop_at = edge_times(offset)
        fall = None if pulse is None else max(start_at, stop_at) + pulse
        sources += source(start, start_at, vdd, fall) + source(stop, stop_at, vdd, fall)
    lines = [line for start, stop, _ in PAIRS.values() for line in (start, stop)]
    taps = [node for line in lines for node in tap_nodes(line)]
    saves = " ".join([f"v({n})" for n in lines + OUTPUTS] + [f"v(xv.{n})" for n in taps])
    return "\n".join(["vernier pair", spice.header(), spice.cells("vernier"),
                      *[dco.kit_cell(name) for name in DRIVERS],
                      "vsup vdd 0 {vdd}",
                      *sources,
                      f"xv {' '.join(lines)} {' '.join(OUTPUTS)} vdd 0 vernier",
                      *[f"cl{n} {n} 0 {OUTPUT_LOAD}" for n in OUTPUTS],
                      f".save time {saves}",
                      *initial_conditions(vdd=vdd, held=held),
                      ".options method=trap acct",
                      f".tran {step:.4e} {run_time:.6e} 0 {step:.4e}",
                      ".end", ""])


def edges_of(waveforms, key, level):
    if key not in waveforms:
        raise MeasurementError(f"no waveform for {key}")
    found = measure.crossings(waveforms["time"], waveforms[key], level, "both")
    if found.size == 0:
        raise MeasurementError(f"no edge on {key}")
    return found


def bits(waveforms, names, at, vdd):
    """Logic levels of the named outputs at time at; a level between the rails fails."""
    t = waveforms["time"]
    if at > t[-1]:
        raise MeasurementError("read time beyond the end of the run")
    out = []
    for name in names:
        key = f"v({name})"
        if key not in waveforms:
            raise MeasurementError(f"no waveform for {name}")
        level = float(np.interp(at, t, waveforms[key])) / vdd
        if not np.isfinite(level):
            raise MeasurementError(f"{name} is not finite")
        if LEVEL_LOW < level < LEVEL_HIGH:
            raise Undecided(f"{name} at {level:.2f} vdd is not a logic level")
        out.append(int(level >= LEVEL_HIGH))
    return out


def read_pair(waveforms, pair, vdd):
    """Input offset, arbiter input skews (stop minus start, seconds), the code read at the end of the
    run, and the times of the first and the last edge at any tap of the pair."""
    start, stop, out = PAIRS[pair]
    half = vdd / 2
    offset = edges_of(waveforms, f"v({stop})", half)[0] - edges_of(waveforms, f"v({start})", half)[0]
    slow = [edges_of(waveforms, f"v(xv.{n})", half) for n in tap_nodes(start)]
    fast = [edges_of(waveforms, f"v(xv.{n})", half) for n in tap_nodes(stop)]
    skews = np.array([f[0] - s[0] for s, f in zip(slow, fast)])
    last = max(float(e[-1]) for e in slow + fast)
    read = waveforms["time"][-1]
    if read - last < SETTLE:
        raise MeasurementError(f"{pair}: last arbiter input {(read - last) * 1e12:.0f} ps before the read")
    code = bits(waveforms, [f"{out}{j}" for j in range(FINE)], read, vdd)
    return offset, skews, code, (float(slow[-1][0]), float(fast[-1][0])), last


def is_thermometer(code):
    code = list(code)
    if not code or any(b not in (0, 1) for b in code):
        raise MeasurementError("a code must be bits of 0 and 1")
    ones = sum(code)
    return code == [1] * ones + [0] * (len(code) - ones)


def survey_flips(offset, skews):
    """Estimated flip offsets from one run in which the start led past every arbiter."""
    skews = np.asarray(skews, float)
    if skews.ndim != 1 or skews.size < 2 or not np.all(np.isfinite(skews)) or not np.isfinite(offset):
        raise MeasurementError("one finite skew an arbiter is needed")
    if np.any(skews <= 0):
        raise MeasurementError("the survey's start does not lead at every arbiter")
    flips = offset - skews
    if np.any(np.diff(flips) <= 0):
        raise MeasurementError("survey flips must rise from arbiter to arbiter")
    return flips


def sweep_offsets(flips, points=SWEEP_POINTS, margin=MARGIN_STEPS):
    """Evenly spread offsets from margin steps before the first estimated flip to as many after the last."""
    flips = np.asarray(flips, float)
    if flips.size < 2 or points < 2 or np.any(np.diff(flips) <= 0):
        raise MeasurementError("estimated flips must rise from arbiter to arbiter")
    step = (flips[-1] - flips[0]) / (flips.size - 1)
    return np.linspace(flips[0] - margin * step, flips[-1] + margin * step, points)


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


def steps_of(flips):
    """Spacings of successive flip offsets; the flips must rise."""
    flips = np.asarray(flips, float)
    if flips.size < 2 or not np.all(np.isfinite(flips)) or np.any(np.diff(flips) <= 0):
        raise MeasurementError("flip offsets must rise from arbiter to arbiter")
    return np.diff(flips)


def mean_step(flips):
    """Mean spacing of successive flip offsets, first to last flip over the steps between."""
    steps = steps_of(flips)
    return float(steps.sum() / steps.size)


def hold_errors(codes, expected):
    """Bits of the codes read after the lines fell that differ from the codes the arbiters decided."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.shape != expected.shape or codes.size == 0:
        raise MeasurementError("held and decided codes differ in size")
    if not (np.all(np.isin(codes, (0, 1))) and np.all(np.isin(expected, (0, 1)))):
        raise MeasurementError("codes must be bits of 0 and 1")
    return int(np.count_nonzero(codes != expected))


def evaluate(results):
    """Figures in ps from each pair's (offsets, skews, codes): the fine step and the largest single step
    the worse of the two arrays, the span the shorter."""
    for pair in PAIRS:
        if pair not in results:
            raise MeasurementError(f"no runs for the {pair} pair")
    threshold, wrong = decision_threshold([np.ravel(results[p][1]) for p in PAIRS],
                                          [np.ravel(results[p][2]) for p in PAIRS])
    figures = {}
    for pair in PAIRS:
        offsets, skews, codes = results[pair]
        flips = flip_offsets(offsets, skews, threshold)
        steps = steps_of(flips)
        figures[pair] = dict(step=mean_step(flips), largest=steps.max(), smallest=steps.min(),
                             first=flips[0], last=flips[-1],
                             bubbles=sum(not is_thermometer(c) for c in codes))
    rise, fall = figures["rise"], figures["fall"]
    return dict(fine_step_ps=max(rise["step"], fall["step"]) * 1e12,
                fine_step_rise_ps=rise["step"] * 1e12,
                fine_step_fall_ps=fall["step"] * 1e12,
                step_max_ps=max(rise["largest"], fall["largest"]) * 1e12,
                step_min_ps=min(rise["smallest"], fall["smallest"]) * 1e12,
                first_flip_ps=rise["first"] * 1e12,
                last_flip_ps=rise["last"] * 1e12,
                first_flip_fall_ps=fall["first"] * 1e12,
                last_flip_fall_ps=fall["last"] * 1e12,
                span_ps=min(rise["last"] - rise["first"], fall["last"] - fall["first"]) * 1e12,
                bubbles=rise["bubbles"] + fall["bubbles"],
                threshold_ps=threshold * 1e12,
                wrong_decisions=wrong)


def run_time_for(offset_rise, offset_fall, line_delay, pulse=None):
    """End of a run: the last tap edge of either pair, from the lines' delays, plus the settling."""
    ends = []
    for offset in (offset_rise, offset_fall):
        start_at, stop_at = edge_times(offset)
        end = max(start_at + line_delay["slow"], stop_at + line_delay["fast"])
        if pulse is not None:
            end += max(start_at, stop_at) + pulse - min(start_at, stop_at)
        ends.append(end)
    return max(ends) + SOURCE_EDGE + SETTLE + MARGIN


def run_point(name, offset_rise, offset_fall, run_time, step, **options):
    """Both pairs at one pair of offsets, once more with LATE_SETTLE added if an arbiter is undecided."""
    vdd = spice.corner()["vdd"]
    cost = dict(cpu_s=0.0, points=0, reruns=0)
    for extra in (0.0, LATE_SETTLE):
        folder = spice.run_folder(f"vernier/step{step * 1e12:g}ps/{name}" + ("_late" if extra else ""))
        waveforms, stats = spice.run(folder, "pair",
                                     deck(offset_rise, offset_fall, run_time + extra, step, **options))
        cost["cpu_s"] += stats["cpu_s"]
        cost["points"] += stats["points"]
        try:
            return {pair: read_pair(waveforms, pair, vdd) for pair in PAIRS}, cost
        except Undecided as exc:
            if extra:
                raise
            print(f"{name}: {exc}, run again {LATE_SETTLE * 1e12:.0f} ps longer", flush=True)
            cost["reruns"] += 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="maximum time step in ps")
    parser.add_argument("--points", type=int, default=SWEEP_POINTS, help="offsets after the survey")
    args = parser.parse_args()
    step = args.step_ps * 1e-12
    results = {pair: ([], [], []) for pair in PAIRS}
    cost = dict(cpu_s=0.0, points=0, reruns=0)

    def keep(read, stats, label):
        for key in cost:
            cost[key] += stats[key]
        for pair, (offset, skews, code, *_) in read.items():
            results[pair][0].append(offset)
            results[pair][1].append(skews)
            results[pair][2].append(code)
        print(f"{label}: " + "  ".join(
            f"{pair} {read[pair][0] * 1e12:7.2f} ps {''.join(map(str, read[pair][2]))}" for pair in PAIRS),
            flush=True)

    # survey, with the lines falling again: array 1 must hold all ones, array 2 all zeros, each
    # starting from the other state
    slow, fast = DELAY_GUESS.get(spice.corner()["name"], DELAY_GUESS["ss"])
    guess = dict(slow=slow, fast=fast)
    survey_time = run_time_for(SURVEY_RISE, SURVEY_FALL, guess, SURVEY_PULSE)
    read, stats = run_point("survey", SURVEY_RISE, SURVEY_FALL, survey_time, step,
                            pulse=SURVEY_PULSE, held=(0, 1))
    keep(read, stats, "survey  ")
    held = hold_errors([read["rise"][2], read["fall"][2]], [[1] * FINE, [0] * FINE])
    starts = {pair: edge_times(offset) for pair, offset in (("rise", SURVEY_RISE), ("fall", SURVEY_FALL))}
    line_delay = dict(slow=max(read[p][3][0] - starts[p][0] for p in PAIRS),
                      fast=max(read[p][3][1] - starts[p][1] for p in PAIRS))
    offsets = sweep_offsets(survey_flips(read["rise"][0], read["rise"][1]), args.points)

    # pair 2 runs the offsets in the opposite order, so the two arrays never decide together
    for i, (rise, fall) in enumerate(zip(offsets, offsets[::-1])):
        read, stats = run_point(f"p{i:02d}", rise, fall, run_time_for(rise, fall, line_delay), step)
        keep(read, stats, f"point {i:2d}")

    spice.report(**evaluate(results),
                 hold_errors=held,
                 devices=spice.count_mosfets(spice.cells("vernier"), "vernier"),
                 reruns=cost["reruns"],
                 points=cost["points"],
                 cpu_s=cost["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (ValueError, spice.SimulationError, dco.BenchError) as exc:
        print(f"vernier bench failed: {exc}".replace("=", ":"))
        sys.exit(1)
