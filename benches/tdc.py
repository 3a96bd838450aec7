#!/usr/bin/env python3
"""tdc bench: fine step, reading error over one DCO period and normalisation, at one corner."""

import argparse
import os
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
# a mismatch sample covers the period at half the density
SAMPLE_CONVERSIONS = 16
NORMALISED_EVERY = 8

REF_RISE = 0.5e-9
REF_HIGH = 0.5 / F_REF
REF_EDGE = 40e-12
REF_IMPEDANCE = 100
READ_AFTER_FALL = 0.15e-9
READ_AFTER_RISE = 0.6e-9

# bench-only stand-in for outbuf: a differential sine through its source impedance into cmos drivers,
# present from DCO_LEAD before each REF rising edge for DCO_WINDOW
DCO_AMPLITUDE = 0.6
DCO_IMPEDANCE = 50
DCO_LEAD = 0.45e-9
DCO_WINDOW = 1.6e-9
CKV_WIRE = "20f"

# a kit sg13g2_dfrbp_1 d input (1.55 fF) and a short wire
OUTPUT_LOAD = "2f"

TAPS = 13
FINE = 8
LEVEL_LOW = 0.2
LEVEL_HIGH = 0.8

COARSE = [f"tc{k}" for k in range(TAPS)]
RISE = [f"tr{k}" for k in range(FINE)]
FALL = [f"tf{k}" for k in range(FINE)]
NORM = [f"tn{k}" for k in range(FINE)]
OUTPUTS = COARSE + RISE + FALL + NORM
LINES = ["s1", "f1", "s2", "f2"]

# the Vernier's line nodes at its arbiters, slow and fast, for the fine step
SLOW_TAPS = [f"sa{2 * j + 2}" for j in range(FINE)]
FAST_TAPS = [f"fa{2 * j + 2}" for j in range(FINE)]


class MeasurementError(ValueError):
    pass


def instance(name="xtdc", ref="ref", ckv="ckv", ckvb="ckvb", prefix="", vdd="vdd", vss="0",
             dither=("0", "0", "0")):
    """Instance lines of the tdc and its Vernier, outputs named prefix + tc0 ... tn7."""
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

    prefix is the path of the level that holds the instances (for example "xanalog."). The samplers
    and the Vernier's arbiters settle to defined states with REF and both lines low, and the dynamic
    nodes are precharged while REF is low, so they need none.
    """
    high = spice.corner()["vdd"] if vdd is None else vdd
    return [f".ic v({prefix}{name}.mb{j})={high:g}" for j in range(FINE)]


def window_edges(phase_s, start, stop):
    """First and last minimum of the sine at phase phase_s that enclose start to stop."""
    if stop <= start:
        raise MeasurementError("a window must end after it starts")
    first = phase_s - PERIOD / 4 + np.ceil((start - phase_s + PERIOD / 4) / PERIOD) * PERIOD
    last = first + np.ceil((stop - first) / PERIOD) * PERIOD
    return float(first), float(last)


def dco_driver(phase_s, windows, vdd):
    """Bench-only ckv/ckvb source, a sine of phase phase_s inside each (start, stop) window.

    Each window opens and closes at a minimum of the positive side, so the drive holds ckv low
    between windows without a step.
    """
    terms = []
    for start, stop in windows:
        first, last = window_edges(phase_s, start, stop)
        terms.append(f"u(time-{first:.6e})*u({last:.6e}-time)")
    window = "(" + "+".join(terms) + ")"
    sine = f"sin(2*pi*{1 / PERIOD:.9e}*(time-{phase_s:.6e}))"
    wave = f"{DCO_AMPLITUDE}*({sine}*{window}-(1-{window}))"
    return [f"bdcop dcop 0 v={vdd / 2} + {wave}",
            f"bdcon dcon 0 v={vdd / 2} - {wave}",
            f"rdcop dcop gdp {DCO_IMPEDANCE}",
            f"rdcon dcon gdn {DCO_IMPEDANCE}",
            # tapered by about 2.5 a stage, so the pulses keep their width at 4 GHz at ss
            "xdrv1p gdn hdp vdd 0 tdc_inv wn=2u wp=4u",
            "xdrv2p hdp jdp vdd 0 tdc_inv wn=5u wp=10u",
            "xdrv3p jdp ckv vdd 0 tdc_inv wn=12u wp=24u",
            "xdrv1n gdp hdn vdd 0 tdc_inv wn=2u wp=4u",
            "xdrv2n hdn jdn vdd 0 tdc_inv wn=5u wp=10u",
            "xdrv3n jdn ckvb vdd 0 tdc_inv wn=12u wp=24u",
            f"cckv ckv 0 {CKV_WIRE}",
            f"cckvb ckvb 0 {CKV_WIRE}"]


def probes():
    """Internal nets whose delays give t_inv1 and the fine step."""
    return ([f"xtdc.t{k}" for k in range(TAPS)]
            + [f"xtdc_vernier.{n}" for n in SLOW_TAPS + FAST_TAPS])


def timing(normalise):
    """REF edges of one conversion, the read times and the end of the run."""
    fall = REF_RISE + REF_HIGH
    read = fall + READ_AFTER_FALL * 0.9
    if not normalise:
        return dict(fall=fall, next_rise=None, read=read, stop=fall + READ_AFTER_FALL)
    next_rise = fall + REF_HIGH
    return dict(fall=fall, next_rise=next_rise, read=read, stop=next_rise + READ_AFTER_RISE)


def deck(phase_s, normalise, steps_per_period, cells_text, dither=("0", "0", "0")):
    vdd = spice.corner()["vdd"]
    when = timing(normalise)
    fall = when["fall"]
    ref = f"0 0 {REF_RISE:.6e} 0 {REF_RISE + REF_EDGE:.6e} {vdd} {fall:.6e} {vdd} {fall + REF_EDGE:.6e} 0"
    windows = [(REF_RISE - DCO_LEAD, REF_RISE + DCO_WINDOW)]
    if normalise:
        rise = when["next_rise"]
        ref += f" {rise:.6e} 0 {rise + REF_EDGE:.6e} {vdd}"
        windows.append((rise - DCO_LEAD, rise + DCO_WINDOW))
    step = PERIOD / steps_per_period
    saves = " ".join([f"v({n})" for n in ["ref", "ckv", "ckvb"] + OUTPUTS + [f"xtdc_{x}" for x in LINES]]
                     + [f"v({n})" for n in probes()])
    lines = ["tdc conversion", spice.header(), cells_text,
             "vsup vdd 0 {vdd}",
             f"vref refs 0 pwl({ref})",
             f"rref refs ref {REF_IMPEDANCE}",
             "cref ref 0 10f",
             *dco_driver(phase_s, windows, vdd),
             instance(dither=dither),
             *[f"cl{n} {n} 0 {OUTPUT_LOAD}" for n in OUTPUTS],
             *initial_conditions(vdd=vdd),
             *[f".ic v({n})=0" for n in COARSE],
             f".save time {saves}",
             ".options method=trap acct",
             f".tran {step:.4e} {when['stop']:.6e} 0 {step:.4e}",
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


def decode_coarse(tc):
    """Delta_r and Delta_f: the first tap k >= 1 after a rising and after a falling CKV edge."""
    tc = binary(tc, TAPS)
    rise = next((k for k in range(1, TAPS) if not tc[k - 1] and tc[k]), None)
    fall = next((k for k in range(1, TAPS) if tc[k - 1] and not tc[k]), None)
    if rise is None or fall is None:
        raise MeasurementError(f"no rising or falling edge in {''.join(map(str, tc))}")
    return rise, fall


def decode_fine(code):
    """Residue in fine steps: the number of ones, as the logic counts them."""
    return sum(binary(code, FINE))


def is_thermometer(code):
    code = [int(b) for b in code]
    ones = sum(code)
    return code == [1] * ones + [0] * (len(code) - ones)


def code_density_kres(sud, residues):
    """K_res from the code density of array 1's residue codes, checked against every SUD reading.

    Full codes are those between the lowest and the highest code hit. The SUD reading may sit up to
    half a step above or 1.5 steps below the density, as in the logic.
    """
    residues = np.asarray(residues, int)
    if residues.size < 16:
        raise MeasurementError("too few residues for a code density")
    if np.any(residues < 0) or np.any(residues > FINE):
        raise MeasurementError("residue code out of range")
    hits = np.bincount(residues, minlength=FINE + 1)
    used = np.nonzero(hits)[0]
    full = hits[used[0] + 1:used[-1]]
    if full.size == 0 or np.any(full == 0):
        raise MeasurementError("no full residue code")
    density = residues.size / full.mean()
    for reading in np.atleast_1d(sud):
        if not -0.5 <= density - reading < 1.5:
            raise MeasurementError(f"SUD reading {reading} disagrees with code density {density:.3f}")
    return float(density)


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


def first_crossing(waveforms, name, edge, after, before):
    key = f"v({name})"
    if key not in waveforms:
        raise MeasurementError(f"no waveform for {name}")
    c = measure.crossings(waveforms["time"], waveforms[key], spice.corner()["vdd"] / 2, edge)
    c = c[(c > after) & (c < before)]
    if c.size == 0:
        raise MeasurementError(f"no {edge} edge on {name}")
    return float(c[0])


def delays(waveforms, codes):
    """Tap spacing, fine step, latest sampler clock to q and latest arbiter decision, in seconds.

    The fine step is the slow line's delay between arbiters less the fast line's, over array 1.
    """
    fall = REF_RISE + REF_HIGH
    ref = first_crossing(waveforms, "ref", "rise", 0.0, fall)
    taps = np.array([first_crossing(waveforms, f"xtdc.t{k}", "rise", ref, fall) for k in range(TAPS)])
    t_inv1 = float(np.mean(np.diff(taps)))
    slow = np.array([first_crossing(waveforms, f"xtdc_vernier.{n}", "rise", ref, fall) for n in SLOW_TAPS])
    fast = np.array([first_crossing(waveforms, f"xtdc_vernier.{n}", "rise", ref, fall) for n in FAST_TAPS])
    step = float(np.mean(np.diff(slow) - np.diff(fast)))
    to_q = [first_crossing(waveforms, f"tc{k}", "rise", taps[k], fall) - taps[k]
            for k in range(TAPS) if codes["tc"][k]]
    decided = [first_crossing(waveforms, name, "rise", ref, fall)
               for key, names in (("tr", RISE), ("tf", FALL))
               for name, bit in zip(names, codes[key]) if bit]
    ckv_rise = first_crossing(waveforms, "ckv", "rise", ref, fall) - ref
    ckv_fall = first_crossing(waveforms, "ckv", "fall", ref, fall) - ref
    return dict(t_inv1=t_inv1, step=step, clock_to_q=max(to_q) if to_q else np.nan,
                decision=(max(decided) - ref) if decided else np.nan, ckv_rise=ckv_rise, ckv_fall=ckv_fall)


def true_offsets(phase_s):
    """REF to the next rising and falling zero crossing of the dco sine, modulo one period."""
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
        timing_ = delays(waveforms, codes)
    except (MeasurementError, measure.MeasurementError) as exc:
        return None, str(exc), None, stats
    return codes, "", timing_, stats


def evaluate(conversions, phases, kres=None):
    """Figures from decoded conversions: kres (the code density's unless given), period in steps
    and the worst reading error."""
    coarse_r, coarse_f, res_r, res_f, suds = [], [], [], [], []
    for codes in conversions:
        rise, fall = decode_coarse(codes["tc"])
        coarse_r.append(rise)
        coarse_f.append(fall)
        res_r.append(decode_fine(codes["tr"]))
        res_f.append(decode_fine(codes["tf"]))
        if "tn" in codes:
            suds.append(decode_fine(codes["tn"]))
    if not suds:
        raise MeasurementError("no normalisation reading")
    if kres is None:
        kres = code_density_kres(suds, res_r)
    t_r = offsets(kres, coarse_r, res_r)
    t_f = offsets(kres, coarse_f, res_f)
    t_fine = period_in_steps(t_r, t_f)
    true = np.array([true_offsets(p) for p in phases])
    read_r = (t_r / t_fine % 1.0) * PERIOD
    read_f = (t_f / t_fine % 1.0) * PERIOD
    errors = np.concatenate([reading_errors(read_r, true[:, 0], PERIOD),
                             reading_errors(read_f, true[:, 1], PERIOD)])
    return dict(kres=kres, sud=max(suds), t_fine=t_fine, errors=errors,
                residues=(res_r, res_f))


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


def transfer_table(folder, cells_text, conversions=16):
    """True and read offsets of both edges over one period by the logic's reading, the fine step,
    K_res, the delay of one DITHER LSB and CKV's duty, for the model."""
    phases = [PERIOD * i / conversions for i in range(conversions)]
    runs = [convert(phase, i == 0, 50, spice.run_folder(f"{Path(folder).name}/c{i:02d}"), cells_text)
            for i, phase in enumerate(phases)]
    unreadable = [i for i, run in enumerate(runs) if run[0] is None]
    if unreadable:
        raise MeasurementError(f"conversions {unreadable} could not be read: {runs[unreadable[0]][1]}")
    # sixteen conversions leave residue codes empty, so K_res is the delays' ratio, not the density's
    step = float(np.mean([run[2]["step"] for run in runs]))
    kres = float(np.mean([run[2]["t_inv1"] for run in runs])) / step
    result = evaluate([run[0] for run in runs], phases, kres)
    true = np.array([true_offsets(p) for p in phases])
    read = true + result["errors"].reshape(2, -1).T

    # one DITHER LSB moves REF ahead of the chain, so tap 1 moves by its delay
    folder_dither = spice.run_folder(f"{Path(folder).name}/dither")
    vdd = spice.corner()["vdd"]
    taps, duty = [], None
    for level in ("0", "vdd"):
        waves, _ = spice.run(folder_dither, f"dither_{level}",
                             deck(0.0, False, 50, cells_text, dither=(level, "0", "0")))
        ref = first_crossing(waves, "ref", "rise", 0.0, REF_RISE + REF_HIGH)
        taps.append(first_crossing(waves, "xtdc.t1", "rise", ref, REF_RISE + REF_HIGH))
        t = waves["time"]
        keep = (t > REF_RISE) & (t < REF_RISE + 1.0e-9)
        duty = measure.duty_cycle(t[keep], waves["v(ckv)"][keep].real, vdd / 2)
    return dict(true_ps=true * 1e12, read_ps=read * 1e12, fine_step_ps=step * 1e12,
                kres=result["kres"], dither_step_ps=(taps[1] - taps[0]) * 1e12, duty=float(duty))


def measure_conversion(folder):
    """(k_true, fine step in ps, T -> T in fine steps, REF's lead in fine steps at T) from one
    short conversion at this corner."""
    codes, why, times, _ = convert(0.0, False, 50, Path(folder), spice.cells("tdc", "vernier"))
    if codes is None:
        raise MeasurementError(f"conversion unreadable, {why}")
    if times["step"] <= 0:
        raise MeasurementError("fine step is not positive")
    step = times["step"]
    kres = times["t_inv1"] / step
    lead = ref_lead(kres, step, PERIOD, codes, times["ckv_rise"], times["ckv_fall"])
    return kres, step * 1e12, lambda period: period / step, lead


def measure_kres(folder):
    """(k_true, fine step in ps, T -> T in fine steps) from one short conversion at this corner."""
    return measure_conversion(folder)[:3]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=int, default=50, help="time points per DCO period at most")
    parser.add_argument("--jobs", type=int, default=1, help="conversions run side by side")
    args = parser.parse_args()
    cells_text = spice.cells("tdc", "vernier")
    count = SAMPLE_CONVERSIONS if int(os.environ.get("SIGNOFF_SEED") or 0) else CONVERSIONS
    phases = [PERIOD * i / count for i in range(count)]

    def run(i):
        folder = spice.run_folder(f"tdc/step{args.step}/c{i:02d}")
        return convert(phases[i], i % NORMALISED_EVERY == 0, args.step, folder, cells_text)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run, range(count)))

    conversions, readable, timing_, cpu, points, unreadable = [], [], [], 0.0, 0, 0
    for i, (codes, why, times, stats) in enumerate(results):
        cpu += stats["cpu_s"]
        points += stats["points"]
        if codes is None:
            unreadable += 1
            print(f"conversion {i:2d}: unreadable, {why}".replace("=", ":"), flush=True)
            continue
        conversions.append(codes)
        readable.append(phases[i])
        timing_.append(times)
        text = " ".join("".join(map(str, codes[key])) for key in ("tc", "tr", "tf", "tn") if key in codes)
        print(f"conversion {i:2d}: {text}", flush=True)
    if not timing_:
        raise MeasurementError("no conversion could be read")
    t_inv1 = float(np.mean([x["t_inv1"] for x in timing_]))
    step = float(np.mean([x["step"] for x in timing_]))
    bubbles = sum(not is_thermometer(c[key]) for c in conversions for key in ("tr", "tf", "tn") if key in c)
    spice.report(fine_step_ps=step * 1e12,
                 coarse_step_ps=t_inv1 * 1e12,
                 k_true=t_inv1 / step,
                 clock_to_q_ps=float(np.nanmax([x["clock_to_q"] for x in timing_])) * 1e12,
                 decision_ns=float(np.nanmax([x["decision"] for x in timing_])) * 1e9,
                 residue_bubbles=bubbles,
                 devices=spice.count_mosfets(cells_text, "tdc") + spice.count_mosfets(cells_text, "vernier"),
                 unreadable_conversions=unreadable,
                 points=points,
                 cpu_s=cpu)
    if unreadable:
        raise MeasurementError(f"{unreadable} conversions could not be read")
    result = evaluate(conversions, readable)
    res_r, res_f = result["residues"]
    spice.report(kres=result["kres"],
                 sud_code=result["sud"],
                 residue_min=min(res_r + res_f),
                 residue_max=max(res_r + res_f),
                 period_steps=result["t_fine"],
                 error_steps=worst(result["errors"]) / step)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, measure.MeasurementError, spice.SimulationError) as exc:
        print(f"tdc bench failed: {exc}".replace("=", ":"))
        sys.exit(1)
