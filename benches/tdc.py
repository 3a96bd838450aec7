#!/usr/bin/env python3
"""tdc bench: fine step, reading error over one DCO period and normalisation, at one corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

FCW = 30.75
F_REF = 130e6
PERIOD = 1.0 / (FCW * F_REF)
CONVERSIONS = 32
NORMALISED_EVERY = 8
BLOCKS = ("tdc", "vernier", "outbuf", "bias")

REF_RISE = 0.6e-9
REF_HIGH = 0.5 / F_REF
REF_EDGE = 40e-12
REF_IMPEDANCE = 100
READ_AFTER_FALL = 20e-12
READ_AFTER_RISE = 0.5e-9

# tank stand-in into the transistor outbuf, common mode and swing per side as the dco's at tt,
# present from TANK_LEAD before each REF rising edge for TANK_WINDOW
TANK_CM = 0.5
TANK_AMPLITUDE = 0.46
TANK_IMPEDANCE = 150
TANK_LEAD = 0.55e-9
TANK_WINDOW = 2.6e-9
TRIM = "1000"
STDCELLS = spice.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# a kit sg13g2_dfrbp_1 d input (1.55 fF) and a short wire
OUTPUT_LOAD = "2f"

TAPS = 9
CHAIN = 18
FINE = 16
M = 9
LEVEL_LOW = 0.2
LEVEL_HIGH = 0.8
# the sampler deck's second conversion, after one that held a code
SAMPLER_REPEAT = 2e-9

COARSE = [f"tc{k}" for k in range(TAPS)]
RISE = [f"tr{k}" for k in range(FINE)]
FALL = [f"tf{k}" for k in range(FINE)]
NORM = [f"tn{k}" for k in range(FINE)]
OUTPUTS = COARSE + RISE + FALL + NORM
LINES = ["s1", "f1", "s2", "f2"]
DITHER = ["dither0", "dither1", "dither2"]

# the Vernier's line nodes at its arbiters, slow and fast, array 1; arbiter j sits on tap j + 1,
# which carries the lines' rising edges for even j and their falling edges for odd j
SLOW_TAPS = [f"s1_{j + 1}" for j in range(FINE)]
FAST_TAPS = [f"f1_{j + 1}" for j in range(FINE)]
TAP_EDGES = ["rise" if j % 2 == 0 else "fall" for j in range(FINE)]
TAP_NODES = [f"xtdc.t{k}" for k in range(CHAIN)]
REPLICA_NODES = [f"xtdc.rr{k}" for k in range(M)]


class MeasurementError(ValueError):
    pass


def instance(name="xtdc", ref="ref", ckv="ckv", ckvb="ckvb", prefix="", vdd="vdd", vss="0",
             dither=("0", "0", "0")):
    """Instance lines of the tdc and its Vernier, outputs named prefix + tc0 ... tn15."""
    lines = [f"{name}_{line}" for line in LINES]
    coarse = " ".join(prefix + pin for pin in COARSE)
    rise = " ".join(prefix + pin for pin in RISE)
    fall = " ".join(prefix + pin for pin in FALL)
    norm = " ".join(prefix + pin for pin in NORM)
    return (f"{name} {ref} {ckv} {ckvb} {' '.join(dither)} {coarse} {' '.join(lines)} {rise} {norm} "
            f"{vdd} {vss} tdc\n"
            f"{name}_vernier {' '.join(lines)} {rise} {fall} {vdd} {vss} vernier")


def initial_conditions(prefix="", name="xtdc", vdd=None):
    """.ic lines for the SUD register, whose latches have no state of their own at the operating point.

    prefix is the path of the level that holds the instances (for example "xanalog."). The samplers,
    flip-flops and arbiters are cleared while REF and the lines are low, so they need none.
    """
    high = spice.corner()["vdd"] if vdd is None else vdd
    # the SUD pair is held off at the operating point, which REF low would otherwise launch, leaving
    # every arbiter with both lines high and no state of its own
    return ([f".ic v({prefix}{name}.mb{j})={high:g}" for j in range(FINE)]
            + [f".ic v({prefix}{name}.la)=0"])


def window_edges(phase_s, start, stop):
    """First zero crossing of the tank at phase phase_s at or after start, and the first at or after
    stop. The tank starts at its common mode, because outbuf's input coupling would take an offset
    from a tank that starts anywhere else and hold CKV still for most of a nanosecond."""
    if stop <= start:
        raise MeasurementError("a window must end after it starts")
    half = PERIOD / 2
    first = phase_s + np.ceil((start - phase_s) / half) * half
    last = first + np.ceil((stop - first) / half) * half
    return float(first), float(last)


def tank_lines(phase_s, windows):
    """Bench-only tank stand-in: a differential sine at phase phase_s inside each window, through
    the tank's impedance into outbuf. Each window opens and closes at a zero crossing."""
    terms = []
    for start, stop in windows:
        first, last = window_edges(phase_s, start, stop)
        terms.append(f"u(time-{first:.6e})*u({last:.6e}-time)")
    window = "(" + "+".join(terms) + ")"
    wave = f"{TANK_AMPLITUDE}*sin(2*pi*{1 / PERIOD:.9e}*(time-{phase_s:.6e}))*{window}"
    return [f"btankp sp 0 v={TANK_CM} + {wave}",
            f"btankn sn 0 v={TANK_CM} - {wave}",
            f"rtankp sp oscp {TANK_IMPEDANCE}",
            f"rtankn sn oscn {TANK_IMPEDANCE}"]


def buffer_lines(vdd):
    """outbuf with its bias block, the ADC clock input as its load, CKV and CKVB with their wires."""
    lines = []
    for bit, value in zip((3, 2, 1, 0), TRIM):
        lines.append(f"vtrim{bit} trims{bit} 0 {vdd if value == '1' else 0.0}")
        lines.append(f"rtrim{bit} trims{bit} trim{bit} 1k")
    return lines + [
        "xbias ibdco ibcml trim0 trim1 trim2 trim3 vdd 0 bias",
        # the dco's own diode-connected reference
        "xdcoref ibdco ibdco vdd vdd sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "xbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf",
        "xadcp adcp clkp vdd 0 sg13g2_buf_16",
        "xadcn adcn clkn vdd 0 sg13g2_buf_16",
        "cwirep clkp 0 150f",
        "cwiren clkn 0 150f",
        # the counter and retiming on CKV beside the tdc, as in the whole deck
        "cckv ckv 0 60f",
        "cckvb ckvb 0 30f"]


def dither_lines(code, vdd):
    if not 0 <= code <= 7:
        raise MeasurementError("dither code must be 0 to 7")
    lines = []
    for bit in range(3):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"vdith{bit} dithers{bit} 0 {level}", f"rdith{bit} dithers{bit} dither{bit} 1k"]
    return lines


def probes():
    """Internal nets the measurements need."""
    return (TAP_NODES + REPLICA_NODES + ["xtdc.dp", "xtdc.dn", "xtdc.ru0", "xtdc.la"]
            + [f"xtdc_vernier.{n}" for n in SLOW_TAPS + FAST_TAPS])


def timing(normalise):
    """REF edges of one conversion, the read times and the end of the run."""
    fall = REF_RISE + REF_HIGH
    read = fall + READ_AFTER_FALL
    if not normalise:
        return dict(fall=fall, next_rise=None, read=read, stop=read + 10e-12)
    next_rise = fall + REF_HIGH
    return dict(fall=fall, next_rise=next_rise, read=read, stop=next_rise + READ_AFTER_RISE)


def deck(phase_s, normalise, steps_per_period, cells_text, dither=0, stop=None):
    vdd = spice.corner()["vdd"]
    when = timing(normalise)
    fall = when["fall"]
    ref = f"0 0 {REF_RISE:.6e} 0 {REF_RISE + REF_EDGE:.6e} {vdd} {fall:.6e} {vdd} {fall + REF_EDGE:.6e} 0"
    windows = [(REF_RISE - TANK_LEAD, REF_RISE + TANK_WINDOW)]
    if normalise:
        rise = when["next_rise"]
        ref += f" {rise:.6e} 0 {rise + REF_EDGE:.6e} {vdd}"
        windows.append((rise - TANK_LEAD, rise + READ_AFTER_RISE))
    step = PERIOD / steps_per_period
    nodes = ["ref", "ckv", "ckvb"] + OUTPUTS + [f"xtdc_{x}" for x in LINES] + probes()
    saves = " ".join(f"v({n})" for n in nodes)
    lines = ["tdc conversion", spice.header(), f".include {STDCELLS}", cells_text,
             f"vsup vdd 0 {vdd}",
             f"vref refs 0 pwl({ref})",
             f"rref refs ref {REF_IMPEDANCE}",
             "cref ref 0 40f",
             *tank_lines(phase_s, windows),
             *buffer_lines(vdd),
             *dither_lines(dither, vdd),
             instance(dither=DITHER),
             *[f"cl{n} {n} 0 {OUTPUT_LOAD}" for n in OUTPUTS],
             *initial_conditions(vdd=vdd),
             f".save time {saves}",
             ".options method=trap acct",
             f".tran {step:.4e} {stop or when['stop']:.6e} 0 {step:.4e}",
             ".end", ""]
    return "\n".join(lines)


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
        if LEVEL_LOW < level < LEVEL_HIGH:
            raise MeasurementError(f"{name} at {level:.2f} vdd is not a logic level")
        out.append(int(level >= LEVEL_HIGH))
    return out


def binary(code, width):
    bits_ = [{"0": 0, "1": 1, 0: 0, 1: 1}.get(b) for b in code]
    if len(bits_) != width or None in bits_:
        raise MeasurementError(f"code must be {width} bits of 0 and 1")
    return bits_


def boundaries(tc):
    """Raw boundaries of the sampler code, no bubble filter: (rising k, falling k), the first of each
    kind, B^r_k = not Q_k-1 and Q_k, B^f_k = Q_k-1 and not Q_k; None where there is none."""
    tc = binary(tc, TAPS)
    rise = next((k for k in range(1, TAPS) if not tc[k - 1] and tc[k]), None)
    fall = next((k for k in range(1, TAPS) if tc[k - 1] and not tc[k]), None)
    return rise, fall


def decode_coarse(tc):
    """Delta_r and Delta_f by the boundary rule; a code without both kinds fails."""
    rise, fall = boundaries(tc)
    if rise is None or fall is None:
        raise MeasurementError(f"no rising or falling boundary in {''.join(map(str, binary(tc, TAPS)))}")
    return rise, fall


def decode_fine(code):
    """Residue in fine steps: the number of ones, as the logic counts them."""
    return sum(binary(code, FINE))


def is_thermometer(code):
    code = [int(b) for b in code]
    ones = sum(code)
    return code == [1] * ones + [0] * (len(code) - ones)


def code_density_kres(residues, tap_steps):
    """K_res from the code density: all hits over the mean hits of a full code.

    The mean is taken over codes at least tap_steps/4 plus one code inside both ends of the codes hit,
    because each tap's residue range ends in a slightly different place.
    """
    residues = np.asarray(residues, int)
    if residues.size < 16:
        raise MeasurementError("too few residues for a code density")
    if np.any(residues < 0) or np.any(residues > FINE):
        raise MeasurementError("residue code out of range")
    if not np.isfinite(tap_steps) or tap_steps <= 0:
        raise MeasurementError("the tap in fine steps must be positive")
    hits = np.bincount(residues, minlength=FINE + 1)
    used = np.nonzero(hits)[0]
    inset = int(np.ceil(tap_steps / 4)) + 1
    full = hits[used[0] + inset:used[-1] - inset + 1]
    if full.size == 0 or np.any(full == 0):
        raise MeasurementError("no full residue code")
    return float(residues.size / full.mean())


def whole_taps(coarse):
    """Mask of the conversions whose coarse tap the offsets covered whole. One period is not a whole
    number of taps, so one tap's residues cover only part of its range, and those codes would count
    twice as often as the rest."""
    coarse = np.asarray(coarse, int)
    if coarse.size == 0:
        raise MeasurementError("no coarse taps")
    counts = np.bincount(coarse)
    return counts[coarse] >= 0.75 * counts.max()


def check_sud(sud, kres):
    """The SUD reading must agree with the density K_res within one code."""
    for reading in np.atleast_1d(sud):
        if abs(kres - reading) > 1.0:
            raise MeasurementError(f"SUD reading {reading} disagrees with code density {kres:.3f}")


def offsets(kres, coarse, residue):
    """Offsets t = K_res * Delta - delta in fine steps."""
    return kres * np.asarray(coarse, float) - np.asarray(residue, float)


def period_in_steps(t_rise, t_fall):
    """Mean of t_r - t_f where t_f < t_r plus mean of t_f - t_r elsewhere, exact at any duty."""
    t_rise = np.asarray(t_rise, float)
    t_fall = np.asarray(t_fall, float)
    high = t_fall < t_rise
    if high.sum() == 0 or (~high).sum() == 0:
        raise MeasurementError("both edge orders are needed for the period")
    return float(np.mean(t_rise[high] - t_fall[high]) + np.mean(t_fall[~high] - t_rise[~high]))


def wrap(x, period):
    return (np.asarray(x, float) + period / 2) % period - period / 2


def reading_errors(readings_s, true_s, period):
    """Reading minus true offset, wrapped to one period, less its circular mean."""
    error = wrap(np.asarray(readings_s) - np.asarray(true_s), period)
    phase = np.exp(2j * np.pi * error / period)
    common = np.angle(phase.mean()) * period / (2 * np.pi)
    return wrap(error - common, period)


def worst(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(np.max(np.abs(values)))


def spread(values):
    """Largest deviation from the mean, as a fraction of the mean."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.mean(values) <= 0:
        raise MeasurementError("need two or more positive values")
    return float(np.max(np.abs(values / np.mean(values) - 1)))


def span_margin(residues_ps, first_ps, last_ps):
    """Least distance of any residue from either end of the Vernier's span."""
    residues_ps = np.asarray(residues_ps, float)
    if residues_ps.size == 0 or not np.all(np.isfinite(residues_ps)):
        raise MeasurementError("no residues")
    if not last_ps > first_ps:
        raise MeasurementError("the span must end after it starts")
    return float(min(np.min(residues_ps - first_ps), np.min(last_ps - residues_ps)))


def pulse_widths(t, v, level, after, before):
    """Widths of the whole high pulses of v between after and before."""
    up = measure.crossings(t, v, level, "rise")
    down = measure.crossings(t, v, level, "fall")
    widths = []
    for start in up[(up > after) & (up < before)]:
        end = down[down > start]
        if end.size and end[0] < before:
            widths.append(end[0] - start)
    return np.array(widths)


def crossing(waveforms, name, edge, after, before):
    key = f"v({name})"
    if key not in waveforms:
        raise MeasurementError(f"no waveform for {name}")
    c = measure.crossings(waveforms["time"], waveforms[key], spice.corner()["vdd"] / 2, edge)
    c = c[(c > after) & (c < before)]
    if c.size == 0:
        raise MeasurementError(f"no {edge} edge on {name}")
    return float(c[0])


def delays(waveforms, codes):
    """Taps, fine step, replica delay, residue at the lines, the span's ends and pulse widths."""
    fall = REF_RISE + REF_HIGH
    ref = crossing(waveforms, "ref", "rise", 0.0, fall)
    taps = np.array([crossing(waveforms, node, "rise", ref, fall) for node in TAP_NODES])
    slow_at = crossing(waveforms, "xtdc_s1", "rise", ref, fall)
    fast_at = crossing(waveforms, "xtdc_f1", "rise", ref, fall)
    slow = np.array([crossing(waveforms, f"xtdc_vernier.{n}", edge, slow_at, fall)
                     for n, edge in zip(SLOW_TAPS, TAP_EDGES)])
    fast = np.array([crossing(waveforms, f"xtdc_vernier.{n}", edge, fast_at, fall)
                     for n, edge in zip(FAST_TAPS, TAP_EDGES)])
    ends = (slow - slow_at) - (fast - fast_at)
    step = float(np.mean(np.diff(ends)))

    # the replica's delay for the CKV rising edge that started the stop's residue
    rise_k, fall_k = decode_coarse(codes["tc"])
    t = waveforms["time"]
    vdd = spice.corner()["vdd"]
    dp = measure.crossings(t, waveforms["v(xtdc.dp)"], vdd / 2, "rise")
    dp = dp[(dp > ref) & (dp < taps[rise_k])]
    replica = np.nan
    if dp.size:
        start = float(dp[-1])
        replica = crossing(waveforms, REPLICA_NODES[-1], "rise", start, fall) - start

    ckv_rise = crossing(waveforms, "ckv", "rise", ref, fall) - ref
    ckv_fall = crossing(waveforms, "ckv", "fall", ref, fall) - ref
    # the pulse the window cuts as it opens is not one of CKV's
    window = (ref + 0.2e-9, taps[-1])
    widths = {name: pulse_widths(t, waveforms[f"v({name})"], vdd / 2, *window)
              for name in ("ckv", "ckvb", "xtdc.dp", "xtdc.dn", "xtdc.rr0", "xtdc.ru0")}
    least = {name: float(np.min(w)) if w.size else np.nan for name, w in widths.items()}
    ckv_width = widths["ckv"]
    period = np.diff(measure.crossings(t, waveforms["v(ckv)"], vdd / 2, "rise"))
    period = period[period < 1.5 * PERIOD]
    return dict(taps=taps - ref, step=step, span=(float(ends[0]), float(ends[-1])),
                residue=fast_at - slow_at, replica=replica, ckv_rise=ckv_rise, ckv_fall=ckv_fall,
                ckv_width=min(least["ckv"], least["ckvb"]),
                gated_ratio=min(least["xtdc.dp"] / least["ckv"], least["xtdc.dn"] / least["ckvb"]),
                first_ratio=min(least["xtdc.rr0"] / least["ckv"], least["xtdc.ru0"] / least["ckvb"]),
                duty=float(np.mean(ckv_width) / np.mean(period)) if ckv_width.size and period.size else np.nan)


def sampler_deck(data_delay, rising, cells_text, stop=1.4e-9, sampler="tdc_sampler", held=None):
    """One sampler on tap t of a short chain that starts as the tdc's does, its data pair from the
    samplers' data drivers, its outputs loaded as in the tdc. Taps tb before it and td after it
    carry a copy of the sampler holding 0, and every sampled tap carries the tdc's select inputs,
    so the stages about t are loaded as in the chain. data_delay is the data edge's time after
    REF's rising edge. With held (0 or 1) a first conversion samples that level, REF falls and the
    chain clears the sampler, and the measured conversion starts SAMPLER_REPEAT later."""
    vdd = spice.corner()["vdd"]
    low, high = (0, vdd) if rising else (vdd, 0)
    edge = 30e-12
    ref = [(0, 0), (0.3e-9, 0), (0.3e-9 + REF_EDGE, vdd)]
    data = [(0, low)]
    start = 0.0
    if held is not None:
        if held not in (0, 1):
            raise MeasurementError("held must be 0 or 1")
        start = SAMPLER_REPEAT
        fall = 0.3e-9 + SAMPLER_REPEAT / 2
        ref += [(fall, vdd), (fall + REF_EDGE, 0), (0.3e-9 + start, 0),
                (0.3e-9 + start + REF_EDGE, vdd)]
        # the held level leaves the data pair after REF falls but while the tap is still high, so
        # the sampler must hold its code against it until the chain clears it
        level = high if held == (1 if rising else 0) else low
        data = [(0, level), (fall + 0.1e-9, level), (fall + 0.1e-9 + edge, low)]
    at = 0.3e-9 + start + data_delay
    data += [(at, low), (at + edge, high)]

    def pwl(points, invert=False):
        return "pwl(" + " ".join(f"{t:.6e} {vdd - v if invert else v:g}" for t, v in points) + ")"

    lines = ["sampler tie", spice.header(), cells_text, f"vsup vdd 0 {vdd}",
             f"vref refs 0 {pwl(ref)}",
             f"rref refs ref {REF_IMPEDANCE}",
             "xi1 ref refx vdd 0 tdc_inv wn=2u wp=4u",
             "xi2 refx hr vdd 0 tdc_inv wn=2u wp=4u",
             "xp0 hr refx pr0 pf0 vdd 0 tdc_stage wx=2u",
             "xp1 pr0 pf0 pr1 pf1 vdd 0 tdc_stage wx=2u",
             "xa pr1 pf1 ta ua vdd 0 tdc_stage",
             "xb ta ua tb ub vdd 0 tdc_stage",
             "xc tb ub t u vdd 0 tdc_stage",
             "xd t u td ud vdd 0 tdc_stage",
             "xe td ud te ue vdd 0 tdc_stage"]
    for tap, rail in (("pr0", "pf0"), ("pr1", "pf1"), ("ta", "ua"), ("tb", "ub"), ("t", "u"),
                      ("td", "ud"), ("te", "ue")):
        lines += [f"cw{tap} {tap} 0 6f", f"cw{rail} {rail} 0 4f"]

    # select inputs of every sampled tap
    for tap in ("tb", "t", "td"):
        lines.append(f"xgt{tap} {tap} vdd 0 tdc_gates n=4")
    lines += [f"xsb vss vdd tb ub sbq sbb vdd 0 {sampler}",
              f"xsd vss vdd td ud sdq sdb vdd 0 {sampler}",
              "vss vss 0 0"]
    for copy in ("sbq", "sbb", "sdq", "sdb"):
        lines.append(f"xg{copy} {copy} vdd 0 tdc_gates n=4")

    # data pair through the data drivers
    lines += [f"vd ds 0 {pwl(data)}",
              f"vdb dbs 0 {pwl(data, invert=True)}",
              "xd1 ds dpb vdd 0 tdc_inv wn=1u wp=2u",
              "xd2 dbs dnb vdd 0 tdc_inv wn=1u wp=2u",
              "xd3 dpb dp vdd 0 tdc_inv wn=4u wp=8u",
              "xd4 dnb dn vdd 0 tdc_inv wn=4u wp=8u",
              "cdp dp 0 30f",
              "cdn dn 0 30f",
              f"xs dp dn t u q qb vdd 0 {sampler}",
              "xgq q vdd 0 tdc_gates n=3",
              "xgb qb vdd 0 tdc_gates n=3",
              "xbq vdd q vdd bq vdd 0 tdc_nand3",
              "xbb vdd qb vdd bb vdd 0 tdc_nand3",
              "xoq q oq vdd 0 tdc_inv wn=0.5u wp=1u",
              "xob qb ob vdd 0 tdc_inv wn=0.5u wp=1u",
              ".options method=trap",
              f".tran 0.1p {start + stop:.4e} 0 0.5p",
              ".end", ""]
    return "\n".join(lines)


def decision(t, one, zero, level, after):
    """(q, time) of the first boundary gate to fall after `after`: one falls for q = 1, zero for
    q = 0; q is None if neither falls. Both falling is a sampler that gave both answers."""
    settled = []
    for v in (one, zero):
        falls = measure.crossings(t, v, level, "fall")
        falls = falls[falls > after]
        settled.append(float(falls[0]) if falls.size else np.inf)
    if min(settled) == np.inf:
        return None, np.inf
    if max(settled) < np.inf:
        raise MeasurementError("both outputs of the sampler were asserted")
    return int(settled[0] < settled[1]), min(settled)


def sample(folder, data_delay, rising, cells_text, sampler="tdc_sampler", held=None):
    """One sampler run: q (None if it never settles), the data edge after the tap, the tap to the
    settled boundary gate, the stage delay into the sampler's tap and the mean stage delay over
    the two loaded stages about it."""
    waveforms, stats = spice.run(folder, "sampler", sampler_deck(data_delay, rising, cells_text,
                                                                 sampler=sampler, held=held))
    vdd = spice.corner()["vdd"]
    t = waveforms["time"]
    start = 0.0 if held is None else SAMPLER_REPEAT
    taps = [crossing(waveforms, name, "rise", start, t[-1]) for name in ("tb", "t", "td")]
    q, settled = decision(t, waveforms["v(bq)"], waveforms["v(bb)"], vdd / 2, taps[1])
    data = crossing(waveforms, "dp", "rise" if rising else "fall", start, t[-1])
    return dict(q=q, data=data - taps[1], settle=settled - taps[1], stage=taps[1] - taps[0],
                tau=(taps[2] - taps[0]) / 2, cpu=stats["cpu_s"])


def sampler_tie(folder, cells_text, rising=True, resolution=0.05e-12, sampler="tdc_sampler",
                search=(-0.1e-9, 0.3e-9)):
    """The data edge's time after its tap at which the sampler's decision flips, found by bisection;
    L at 0.1 ps and 1 ps from it (tap to settled boundary gate, the slower side); the loaded stage
    delay tau; and the shift of the stage delay into the tap between the sampler taking 1 and 0."""
    low, high = search
    want = 1 if rising else 0
    runs = [sample(folder, low, rising, cells_text, sampler),
            sample(folder, high, rising, cells_text, sampler)]
    if runs[0]["q"] != want or runs[1]["q"] != 1 - want:
        raise MeasurementError("the sampler does not flip across its search range")
    by_code = {runs[0]["q"]: runs[0]["stage"], runs[1]["q"]: runs[1]["stage"]}
    tau = [runs[0]["tau"], runs[1]["tau"]]
    tie = np.nan
    while high - low > resolution:
        middle = (low + high) / 2
        run = sample(folder, middle, rising, cells_text, sampler)
        runs.append(run)
        if run["q"] is None:
            raise MeasurementError("the sampler did not settle")
        tie = run["data"]
        if run["q"] == want:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    slowest = {}
    for distance in (0.1e-12, 1e-12):
        times = []
        for delay in (middle - distance, middle + distance):
            run = sample(folder, delay, rising, cells_text, sampler)
            runs.append(run)
            if run["q"] is None:
                raise MeasurementError(f"the sampler did not settle {distance * 1e12:g} ps from its tie")
            if run["q"] != (want if delay < middle else 1 - want):
                raise MeasurementError(f"the sampler's decision {distance * 1e12:g} ps from its tie "
                                       "disagrees with the bisection")
            times.append(run["settle"])
            offset = run["data"] - delay
        slowest[distance] = max(times)
    return dict(tie=tie, delay=middle, offset=offset,
                l_near=slowest[0.1e-12], l_far=slowest[1e-12],
                tau=float(np.mean(tau)), load_shift=by_code[1] - by_code[0],
                cpu=sum(r["cpu"] for r in runs))


def held_tie(folder, cells_text, delay, offset, rising=True, sampler="tdc_sampler",
             distance=0.1e-12):
    """Whether the decisions distance either side of the first conversion's tie, taken against the
    tap, stay the same in a second conversion after one that held 0 and after one that held 1. A
    tie that moves with the held code fails it, and so does one that moves with the time since
    the last conversion. delay is the tie's data delay in the first conversion and offset its data
    edge after the tap less that delay; the second conversion's tap comes a little earlier or
    later, so its data delays are set from its own tap."""
    want = 1 if rising else 0
    decisions, cpu = [], 0.0
    for held in (0, 1):
        first = sample(folder, delay, rising, cells_text, sampler, held=held)
        shifted = delay + offset - (first["data"] - delay)
        runs = [sample(folder, shifted + side, rising, cells_text, sampler, held=held)
                for side in (-distance, distance)]
        if any(run["q"] is None for run in runs):
            raise MeasurementError("the sampler did not settle after a held code")
        decisions += [run["q"] for run in runs]
        cpu += first["cpu"] + sum(run["cpu"] for run in runs)
    return dict(kept=decisions == [want, 1 - want] * 2, cpu=cpu)


def stages_needed(settle, tap):
    """The smallest m with settle < (m - 1) * tap."""
    if not (np.isfinite(settle) and np.isfinite(tap)) or tap <= 0 or settle < 0:
        raise MeasurementError("settling and tap must be finite and positive")
    return int(np.floor(settle / tap)) + 2


def sampler_report(cells_text, sampler):
    """The sampler deck's figures for one sampler at this corner, both data edges."""
    results = {}
    for kind in ("rise", "fall"):
        folder = spice.run_folder(f"tdc/{sampler}_{kind}")
        results[kind] = sampler_tie(folder, cells_text, rising=kind == "rise", sampler=sampler)
        results[kind]["held"] = held_tie(folder, cells_text, results[kind]["delay"],
                                         results[kind]["offset"], rising=kind == "rise",
                                         sampler=sampler)
    settle = max(x["l_near"] for x in results.values())
    tau = float(np.mean([x["tau"] for x in results.values()]))
    spice.report(sampler_tie_rise_ps=results["rise"]["tie"] * 1e12,
                 sampler_tie_fall_ps=results["fall"]["tie"] * 1e12,
                 sampler_l_rise_ps=results["rise"]["l_near"] * 1e12,
                 sampler_l_fall_ps=results["fall"]["l_near"] * 1e12,
                 sampler_l_1ps_rise_ps=results["rise"]["l_far"] * 1e12,
                 sampler_l_1ps_fall_ps=results["fall"]["l_far"] * 1e12,
                 sampler_tau_ps=tau * 1e12,
                 sampler_load_shift_ps=max((x["load_shift"] for x in results.values()), key=abs) * 1e12,
                 sampler_held_ties_kept=int(all(x["held"]["kept"] for x in results.values())),
                 stages_needed=stages_needed(settle, tau),
                 devices=spice.count_mosfets(cells_text, sampler),
                 cpu_s=sum(x["cpu"] + x["held"]["cpu"] for x in results.values()))


def true_offsets(phase_s):
    """REF to the next rising and falling zero crossing of the tank, modulo one period."""
    ref = REF_RISE + REF_EDGE / 2
    return (phase_s - ref) % PERIOD, (phase_s + PERIOD / 2 - ref) % PERIOD


def convert(phase_s, normalise, steps_per_period, folder, cells_text):
    """One conversion in its own run folder: codes (None with the reason if a code is unreadable),
    delays and the run statistics."""
    waveforms, stats = spice.run(folder, "conversion", deck(phase_s, normalise, steps_per_period, cells_text))
    vdd = spice.corner()["vdd"]
    when = timing(normalise)
    try:
        codes = dict(tc=bits(waveforms, COARSE, when["read"], vdd),
                     tr=bits(waveforms, RISE, when["read"], vdd),
                     tf=bits(waveforms, FALL, when["read"], vdd))
        if normalise:
            # array 1's SUD reading just before the next conversion, and the register after it began
            sud = bits(waveforms, RISE, when["next_rise"], vdd)
            codes["tn"] = bits(waveforms, NORM, when["stop"], vdd)
            if codes["tn"] != sud:
                raise MeasurementError(f"tn {''.join(map(str, codes['tn']))} does not hold the SUD "
                                       f"reading {''.join(map(str, sud))}")
        times = delays(waveforms, codes)
        if normalise:
            times["sud_after_fall"] = (crossing(waveforms, "xtdc.la", "rise", when["fall"], when["next_rise"])
                                       - when["fall"])
    except (MeasurementError, measure.MeasurementError) as exc:
        return None, str(exc), None, stats
    return codes, "", times, stats


def evaluate(conversions, phases, tap_steps):
    """Figures from decoded conversions: K_res by code density, the period in steps and each reading
    error by the logic's rule, in fine steps."""
    coarse_r, coarse_f, res_r, res_f, suds = [], [], [], [], []
    for codes in conversions:
        rise, fall = decode_coarse(codes["tc"])
        coarse_r.append(rise)
        coarse_f.append(fall)
        res_r.append(decode_fine(codes["tr"]))
        res_f.append(decode_fine(codes["tf"]))
        if "tn" in codes:
            suds.append(decode_fine(codes["tn"]))
    keep = whole_taps(coarse_r + coarse_f)
    kres = code_density_kres(np.array(res_r + res_f)[keep], tap_steps)
    t_r = offsets(kres, coarse_r, res_r)
    t_f = offsets(kres, coarse_f, res_f)
    t_fine = period_in_steps(t_r, t_f)
    true = np.array([true_offsets(p) for p in phases])
    read = np.column_stack([(t_r / t_fine % 1.0) * PERIOD, (t_f / t_fine % 1.0) * PERIOD])
    errors = np.column_stack([reading_errors(read[:, 0], true[:, 0], PERIOD),
                              reading_errors(read[:, 1], true[:, 1], PERIOD)])
    return dict(kres=kres, suds=suds, t_fine=t_fine, errors=errors / PERIOD * t_fine, true=true,
                read=read, residues=(res_r, res_f))


def reading(kres, coarse, residue):
    """The logic's offset in fine steps, its residue read at the middle of its step."""
    return float(offsets(kres, coarse, residue)) - 0.5


def ref_lead(kres, step, period, codes, ckv_rise, ckv_fall):
    """How far REF at its pin lies ahead of the TDC's zero, in fine steps within one period: each
    CKV edge's delay after REF at the pins less the logic's reading of it, as a circular mean."""
    rise, fall = decode_coarse(codes["tc"])
    leads = [ckv_rise / step - reading(kres, rise, decode_fine(codes["tr"])),
             ckv_fall / step - reading(kres, fall, decode_fine(codes["tf"]))]
    periods = period / step
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(leads) / periods)))
    return float(angle / (2 * np.pi) * periods % periods)


def tap_spacing(times):
    return float(np.mean(np.diff(times["taps"])))


def measure_conversion(folder):
    """(k_true, fine step in ps, T -> T in fine steps, REF's lead in fine steps at T) from one
    short conversion at this corner."""
    codes, why, times, _ = convert(0.0, False, 50, Path(folder), spice.cells(*BLOCKS))
    if codes is None:
        raise MeasurementError(f"conversion unreadable, {why}")
    if times["step"] <= 0:
        raise MeasurementError("fine step is not positive")
    step = times["step"]
    kres = tap_spacing(times) / step
    lead = ref_lead(kres, step, PERIOD, codes, times["ckv_rise"], times["ckv_fall"])
    return kres, step * 1e12, lambda period: period / step, lead


def measure_kres(folder):
    """(k_true, fine step in ps, T -> T in fine steps) from one short conversion at this corner."""
    return measure_conversion(folder)[:3]


def dither_step(folder, cells_text):
    """Delay of one DITHER LSB at tap 0, from two short runs at codes 0 and 7."""
    at = []
    cpu = 0.0
    for code in (0, 7):
        text = deck(0.0, False, 200, cells_text, dither=code, stop=REF_RISE + 1e-9)
        waveforms, stats = spice.run(Path(folder) / f"d{code}", "dither", text)
        cpu += stats["cpu_s"]
        ref = crossing(waveforms, "ref", "rise", 0.0, 1.0)
        at.append(crossing(waveforms, "xtdc.t0", "rise", ref, 1.0) - ref)
    return (at[1] - at[0]) / 7, cpu


def run_conversions(folder_name, phases, normalised, steps, cells_text, jobs):
    def one(i):
        folder = spice.run_folder(f"{folder_name}/c{i:02d}")
        folder.mkdir(parents=True, exist_ok=True)
        return convert(phases[i], normalised(i), steps, folder, cells_text)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, range(len(phases))))


def collect(results, phases, echo=True):
    conversions, readable, times, cpu, points, unreadable = [], [], [], 0.0, 0, 0
    for i, (codes, why, timing_, stats) in enumerate(results):
        cpu += stats["cpu_s"]
        points += stats["points"]
        if codes is None:
            unreadable += 1
            if echo:
                print(f"conversion {i:2d}: unreadable, {why}".replace("=", ":"), flush=True)
            continue
        conversions.append(codes)
        readable.append(phases[i])
        times.append(timing_)
        if echo:
            text = " ".join("".join(map(str, codes[key])) for key in ("tc", "tr", "tf", "tn") if key in codes)
            print(f"conversion {i:2d}: {text}  residue {timing_['residue'] * 1e12:.1f} ps", flush=True)
    return dict(conversions=conversions, phases=readable, times=times, cpu=cpu, points=points,
                unreadable=unreadable)


def transfer_table(folder, cells_text, conversions=16, jobs=1):
    """True and read offsets of both edges over one period, with the fine step, K_res, the dither
    step and CKV's duty, for the model."""
    phases = [PERIOD * i / conversions for i in range(conversions)]
    results = run_conversions(Path(folder).name, phases, lambda i: i == 0, 50, cells_text, jobs)
    got = collect(results, phases, echo=False)
    if got["unreadable"]:
        raise MeasurementError(f"{got['unreadable']} conversions could not be read")
    step = float(np.mean([x["step"] for x in got["times"]]))
    tap = float(np.mean([tap_spacing(x) for x in got["times"]]))
    result = evaluate(got["conversions"], got["phases"], tap / step)
    dither, _ = dither_step(spice.run_folder(f"{Path(folder).name}/dither"), cells_text)
    read = result["true"] + result["errors"] / result["t_fine"] * PERIOD
    return dict(true_ps=result["true"] * 1e12, read_ps=read * 1e12, fine_step_ps=step * 1e12,
                kres=result["kres"], dither_step_ps=dither * 1e12,
                duty=float(np.nanmean([x["duty"] for x in got["times"]])))


def write_codes(path, conversions, phases, corner):
    lines = ["# generated by benches/tdc.py (the tdc bench) from its transistor conversions at "
             f"{corner}; do not edit",
             "phase_ps,true_rise_ps,true_fall_ps,tc,tr,tf,tn"]
    for codes, phase in zip(conversions, phases):
        rise, fall = true_offsets(phase)
        row = [f"{phase * 1e12:.3f}", f"{rise * 1e12:.3f}", f"{fall * 1e12:.3f}"]
        row += ["".join(map(str, codes[key])) if key in codes else "" for key in ("tc", "tr", "tf", "tn")]
        lines.append(",".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=int, default=50, help="time points per DCO period at most")
    parser.add_argument("--jobs", type=int, default=1, help="conversions run side by side")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--write-codes", action="store_true",
                        help="write the raw codes to tests/cases/tdc_conversions_CORNER.csv")
    parser.add_argument("--sampler", help="run only the sampler deck, on this sampler subcircuit")
    args = parser.parse_args()
    cells_text = spice.cells(*BLOCKS)
    if args.sampler:
        sampler_report(cells_text, args.sampler)
        return
    phases = [PERIOD * i / args.conversions for i in range(args.conversions)]
    results = run_conversions(f"tdc/step{args.step}", phases, lambda i: i % NORMALISED_EVERY == 0,
                              args.step, cells_text, args.jobs)
    got = collect(results, phases)
    times = got["times"]
    if not times:
        raise MeasurementError("no conversion could be read")

    step = float(np.mean([x["step"] for x in times]))
    tap = float(np.mean([tap_spacing(x) for x in times]))
    spacings = np.mean([np.diff(x["taps"]) for x in times], axis=0)
    taps = np.mean([x["taps"] for x in times], axis=0)
    sums = taps[M:] - taps[:-M]
    replica = float(np.nanmean([x["replica"] for x in times]))
    first, last = np.mean([x["span"] for x in times], axis=0)
    residues = [x["residue"] for x in times]
    devices = spice.count_mosfets(cells_text, "tdc") + spice.count_mosfets(cells_text, "vernier")
    print("tap spacings, ps: " + " ".join(f"{s * 1e12:.1f}" for s in spacings))
    print(f"{M}-tap sums of the chain, ps: " + " ".join(f"{s * 1e12:.1f}" for s in sums))
    print(f"span of array 1, ps: {first * 1e12:.1f} to {last * 1e12:.1f}")
    spice.report(fine_step_ps=step * 1e12,
                 coarse_step_ps=tap * 1e12,
                 k_true=tap / step,
                 tap_spread_pct=100 * spread(spacings),
                 replica_ps=replica * 1e12,
                 sum_mismatch_pct=100 * float(np.max(np.abs(sums / replica - 1))),
                 span_margin_ps=span_margin(residues, first, last) * 1e12,
                 ckv_duty_pct=100 * float(np.nanmean([x["duty"] for x in times])),
                 ckv_width_ps=float(np.nanmin([x["ckv_width"] for x in times])) * 1e12,
                 gated_width_pct=100 * float(np.nanmin([x["gated_ratio"] for x in times])),
                 replica_width_pct=100 * float(np.nanmin([x["first_ratio"] for x in times])),
                 devices=devices,
                 unreadable_conversions=got["unreadable"])
    samplers = [sampler_tie(spice.run_folder(f"tdc/sampler_{kind}"), cells_text, rising=kind == "rise")
                for kind in ("rise", "fall")]
    settle = max(x["l_near"] for x in samplers)
    spice.report(sampler_tie_rise_ps=samplers[0]["tie"] * 1e12,
                 sampler_tie_fall_ps=samplers[1]["tie"] * 1e12,
                 sampler_l_ps=settle * 1e12,
                 sampler_l_1ps_ps=max(x["l_far"] for x in samplers) * 1e12,
                 stages_needed=stages_needed(settle, tap),
                 stages=M,
                 points=got["points"],
                 cpu_s=got["cpu"] + sum(x["cpu"] for x in samplers))
    name = spice.corner()["name"]
    if args.write_codes:
        write_codes(spice.ROOT / "tests" / "cases" / f"tdc_conversions_{name}.csv",
                    got["conversions"], got["phases"], name)
    if got["unreadable"]:
        raise MeasurementError(f"{got['unreadable']} conversions could not be read")
    result = evaluate(got["conversions"], got["phases"], tap / step)
    check = []
    try:
        check_sud(result["suds"], result["kres"])
    except MeasurementError as exc:
        check.append(str(exc))
    launches = [x["sud_after_fall"] for x in times if "sud_after_fall" in x]
    if launches:
        spice.report(sud_launch_ns=min(launches) * 1e9)
    spice.report(kres=result["kres"],
                 sud_code=max(result["suds"]) if result["suds"] else -1,
                 period_steps=result["t_fine"],
                 error_steps=worst(result["errors"]))
    if not result["suds"]:
        raise MeasurementError("no normalisation reading")
    if check:
        raise MeasurementError(check[0])


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, measure.MeasurementError, spice.SimulationError) as exc:
        print(f"tdc bench failed: {exc}".replace("=", ":"))
        sys.exit(1)
