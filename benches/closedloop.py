"""Pieces shared by the settle and loop benches: presets, sources, the logic and the waveform reading."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.params import Params  # noqa: E402
from model.timedomain import simulate as model_simulate  # noqa: E402

F_REF = 130e6
FCW = 30.75
T_REF = 1.0 / F_REF
T_DCO = 1.0 / (FCW * F_REF)

# fixed-point formats of the logic's presets
FCW_FRACTION_BITS = 19
FINE_FRACTION_BITS = 12
KRES_FRACTION_BITS = 8
TFINE_FRACTION_BITS = 8
KDCO_FRACTION_BITS = 4
OFFSET_FRACTION_BITS = 19

# reference and code drivers
REF_EDGE = 40e-12
REF_OHMS = 100.0
CODE_EDGE = 60e-12
CODE_OHMS = 2000.0
LOGIC_DELAY = 150e-12
DATA_LOAD = "2f"

KDCO_AGREEMENT_PCT = 2.0

# DCO start in the closed-loop decks and their presets
KICK_V = 0.05
START_HOLD_S = 3e-9
# At tt the DCO started from its operating point came within 0.2 fine codes of its final frequency
# 8 ns after the start, so a preset is read from there over one reference cycle, where the loop
# deck's last lead-in cycle lies. The coarse search needs only the band, which 2 ns shows.
SETTLED_WINDOW = (8.2e-9, 8.2e-9 + T_REF)
SEARCH_WINDOW = (2e-9, 5e-9)
COARSE_STEP_GUESS = 5e6
COARSE_SEARCH_RUNS = 6

PHI_FRACTION_BITS = 12


# retiming decision search
RETIME_CKV_EDGE = 25e-12
RETIME_CKV_OHMS = 50.0
RETIME_CKV_WIRE = "60f"
RETIME_SEARCH_STEPS = 7
RETIME_STEP = 1e-12


@dataclass
class Presets:
    coarse: int
    fine: float
    f_band: float
    k_fine: float
    k_res: float
    fine_step_ps: float
    t_fine: float
    ref_lead: float = 0.0
    tdc_lead: float = 0.0

    @property
    def f_target(self):
        return FCW * F_REF

    @property
    def t_dco(self):
        return 1.0 / self.f_target


def retime_deck(offset, vdd):
    """The retiming cell alone, a CKV falling edge offset after REF at the pins."""
    ref_start = 0.5e-9
    fall = ref_start + REF_EDGE / 2 + offset - RETIME_CKV_EDGE / 2
    first = fall - T_DCO / 2
    high = T_DCO / 2 - RETIME_CKV_EDGE
    return "\n".join([
        "retiming decision",
        spice.header(),
        spice.cells("retime"),
        f"vsupply vdd 0 {vdd:g}",
        f"vref ref_source 0 pwl(0 0 {ref_start:.6e} 0 {ref_start + REF_EDGE:.6e} {vdd:g})",
        f"rref ref_source ref {REF_OHMS:g}",
        f"vckv ckv_source 0 pulse(0 {vdd:g} {first:.6e} {RETIME_CKV_EDGE:g} {RETIME_CKV_EDGE:g} "
        f"{high:.6e} {T_DCO:.6e})",
        f"rckv ckv_source ckv {RETIME_CKV_OHMS:g}",
        f"cckv ckv 0 {RETIME_CKV_WIRE}",
        "xretime ref ckv ckr vdd 0 retime",
        "cckr ckr 0 15f",
        retime_initial_conditions(vdd).rstrip(),
        ".options method=trap",
        f".tran {RETIME_STEP:g} {fall + 3 * T_DCO:.6e} 0 {RETIME_STEP:g}",
        ".save v(ref) v(ckv) v(ckr)",
        ".end", ""])


def retime_catch(folder, offset, vdd):
    """(measured offset of the CKV falling edge after REF at the pins, True if that edge caught REF)."""
    waves, _ = spice.run(folder, "retime", retime_deck(offset, vdd), timeout=300)
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")
    falls = measure.crossings(t, waves["v(ckv)"], vdd / 2, "fall")
    ckr = measure.crossings(t, waves["v(ckr)"], vdd / 2, "rise")
    if ref.size != 1 or ckr.size == 0:
        raise measure.MeasurementError("no REF edge or no CKR edge in the retiming run")
    nearest = falls[np.argmin(np.abs(falls - ref[0] - offset))]
    return float(nearest - ref[0]), bool(ckr[0] < nearest + 1.5 * T_DCO)


def retime_decision(folder, vdd):
    """The delay from REF to a CKV falling edge, at the pins, at which the retiming flop's first
    stage changes from the next falling edge to this one, by bisection."""
    low, high = -0.3 * T_DCO, 0.3 * T_DCO
    measured_low, caught = retime_catch(folder, low, vdd)
    measured_high, caught_high = retime_catch(folder, high, vdd)
    if caught or not caught_high:
        raise measure.MeasurementError("the retiming flop caught REF at neither or both search ends")
    for _ in range(RETIME_SEARCH_STEPS):
        middle = (low + high) / 2
        measured, caught = retime_catch(folder, middle, vdd)
        if caught:
            high, measured_high = middle, measured
        else:
            low, measured_low = middle, measured
    return (measured_low + measured_high) / 2


def preset_deck(coarse, fine_ones, stop, cells_text=None, step=dco.STEP_S):
    """The DCO at one code as the closed-loop decks start it: from its operating point with a kick
    across the tank, the tail filter's switch closed for the start and then opened."""
    cells_text = cells_text if cells_text is not None else spice.cells("dco", "bias", "outbuf")
    header = spice.header()
    coil = "" if "coil" in header.lower() else (ROOT / "circuits" / "coil.spice").read_text()
    vdd = spice.corner()["vdd"]
    return "\n".join([
        f"dco preset coarse {coarse} fine {fine_ones}",
        header,
        coil,
        cells_text,
        dco.kit_cell("sg13g2_buf_16"),
        "vsupply vdd 0 {vdd}",
        dco.dco_instance(coarse, fine_ones, dcostart="dcostart"),
        dcostart_lines(),
        "xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf",

        # adc clock input and clock loads, as the dco bench has them
        "xadc_p adc_p clkp vdd 0 sg13g2_buf_16",
        "xadc_n adc_n clkn vdd 0 sg13g2_buf_16",
        f"cadc_wire_p clkp 0 {dco.ADC_WIRE_F:g}",
        f"cadc_wire_n clkn 0 {dco.ADC_WIRE_F:g}",
        f"cwire_oscp oscp 0 {dco.TANK_WIRE_F:g}",
        f"cwire_oscn oscn 0 {dco.TANK_WIRE_F:g}",
        dco.CLOCK_STAGES,

        f".ic v(oscp)={vdd / 2 + KICK_V:g} v(oscn)={vdd / 2 - KICK_V:g}",
        ".options method=trap",
        ".save v(oscp) v(oscn)",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".end",
        ""])


def dcostart_lines():
    """The tail filter's switch held closed from the start for START_HOLD_S, then opened."""
    return (f"vdcostart dcostart_drive 0 pwl(0 {{vdd}} {START_HOLD_S:.6g} {{vdd}} "
            f"{START_HOLD_S + CODE_EDGE:.6g} 0)\n"
            f"rdcostart dcostart_drive dcostart {CODE_OHMS:g}\n"
            f"cload_dcostart dcostart 0 {DATA_LOAD}\n")


def preset_frequency(coarse, fine_ones, folder, window, cells_text=None, step=dco.STEP_S):
    """(DCO frequency at one code over window (start, stop) of its own run, run stats)."""
    start, stop = window
    name = f"preset_c{coarse}_f{fine_ones}_{round(stop * 1e9)}ns"
    waves, stats = spice.run(folder, name, preset_deck(coarse, fine_ones, stop, cells_text, step), timeout=1800)
    frequency = dco.window_frequency(waves["time"], waves["v(oscp)"], waves["v(oscn)"], start, stop)
    return frequency, stats


def settled_band(f_target, folder, cells_text=None, step=dco.STEP_S, search_step=dco.STEP_S):
    """The coarse band whose middle lies nearest f_target, from short runs at search_step and a
    secant on the coarse code, and that band's ends read over SETTLED_WINDOW of runs of their own
    at step."""
    middle = dco.FINE_UNITS // 2
    measured = {}
    coarse, gain = dco.BANDS // 2, COARSE_STEP_GUESS
    for _ in range(COARSE_SEARCH_RUNS):
        if coarse not in measured:
            measured[coarse], _ = preset_frequency(coarse, middle, folder, SEARCH_WINDOW, cells_text,
                                                   search_step)
            print(f"preset search: coarse {coarse} fine {middle} {measured[coarse] / 1e9:.6f} GHz", flush=True)
        codes = sorted(measured, key=lambda code: abs(measured[code] - f_target))
        if len(codes) > 1 and measured[codes[0]] != measured[codes[1]]:
            gain = (measured[codes[0]] - measured[codes[1]]) / (codes[0] - codes[1])
        if gain <= 0:
            raise measure.MeasurementError("the DCO's frequency does not rise with the coarse code")
        nearest = codes[0]
        coarse = int(np.clip(nearest + round((f_target - measured[nearest]) / gain), 0, dco.BANDS - 1))
        if coarse == nearest:
            break
    else:
        raise measure.MeasurementError(f"no coarse band found for {f_target / 1e9:.4f} GHz in "
                                       f"{COARSE_SEARCH_RUNS} runs")

    ends = [preset_frequency(coarse, ones, folder, SETTLED_WINDOW, cells_text, step)[0]
            for ones in (0, dco.FINE_UNITS)]
    print(f"preset band: coarse {coarse} {ends[0] / 1e9:.6f} to {ends[1] / 1e9:.6f} GHz", flush=True)
    if ends[1] <= ends[0]:
        raise measure.MeasurementError(f"coarse band {coarse} does not rise with the fine code")
    return dco.Band(coarse=coarse, fine=int(np.clip(round((f_target - ends[0]) / (ends[1] - ends[0])
                                                          * dco.FINE_UNITS), 0, dco.FINE_UNITS)),
                    f_bottom=ends[0], f_top=ends[1], points=0, cpu_s=0.0)


def measure_presets(folder, cells_text=None, step=dco.STEP_S, search_step=dco.STEP_S):
    """Codes, DCO gain, K_res, T_fine and REF's lead over the TDC's zero from this bench's own short
    runs at the corner, with the band's ends at the step the closed-loop deck takes."""
    f_target = FCW * F_REF
    k_res, step_ps, period_steps, lead = tdc.measure_conversion(folder)
    decision = retime_decision(folder, spice.corner()["vdd"])
    band = settled_band(f_target, folder, cells_text=cells_text, step=step, search_step=search_step)
    fine = (f_target - band.f_bottom) / band.step
    if not 0 <= fine <= dco.FINE_UNITS:
        raise measure.MeasurementError(f"fine preset {fine:.2f} lies outside the bank")
    t_fine = period_steps(1.0 / f_target)
    return Presets(coarse=band.coarse, fine=fine, f_band=band.f_bottom, k_fine=band.step, k_res=k_res,
                   fine_step_ps=step_ps, t_fine=t_fine,
                   ref_lead=(lead - decision / (step_ps * 1e-12)) % t_fine, tdc_lead=lead)


def describe(p):
    return (f"presets: coarse {p.coarse} fine {p.fine:.2f} kdco {p.k_fine / 1e3:.1f} kHz "
            f"kres {p.k_res:.3f} fine step {p.fine_step_ps:.2f} ps ref lead {p.ref_lead:.2f} steps "
            f"tdc zero {p.tdc_lead:.2f} steps after REF")


def logic_presets(p, start_offset_ui, tracking=True):
    """The logic's parameters in its fixed-point formats."""
    return dict(
        FCW=round(FCW * 2 ** FCW_FRACTION_BITS),
        COARSE=p.coarse,
        FINE=round(p.fine * 2 ** FINE_FRACTION_BITS),
        KRES=round(p.k_res * 2 ** KRES_FRACTION_BITS),
        TFINE=round(p.t_fine * 2 ** TFINE_FRACTION_BITS),
        KDCO_NORM=round(F_REF / p.k_fine * 2 ** KDCO_FRACTION_BITS),
        START_OFFSET=round(start_offset_ui * 2 ** OFFSET_FRACTION_BITS),
        REF_LEAD=round(p.ref_lead * 2 ** TFINE_FRACTION_BITS),
        MODE=int(tracking),
    )


def model_params(p, f_start=None, tracking=True):
    """The phase-domain model with this corner's measured gains. f_start is the deck's own DCO
    frequency at the preset code, which moves the model's fine-bank centre by the offset."""
    preset = int(round(p.fine))
    centre = p.fine if f_start is None else preset - (f_start - p.f_target) / p.k_fine
    return Params(f_ref_hz=F_REF, fcw=FCW, kdco_hz=p.k_fine, fine_step_s=p.fine_step_ps * 1e-12,
                  coarse_delay_s=p.k_res * p.fine_step_ps * 1e-12, tracking=tracking,
                  fine_center=float(centre), fine_preset=preset)


def reference_lines(start, vdd_expr="{vdd}"):
    """REF through a real source impedance, first rising edge at start."""
    high = T_REF / 2 - REF_EDGE
    return (f"vref ref_source 0 pulse(0 {vdd_expr} {start:.6g} {REF_EDGE:g} {REF_EDGE:g} "
            f"{high:.6g} {T_REF:.9g})\n"
            f"rref ref_source ref {REF_OHMS:g}\n")


def reset_lines(release):
    return (f"vrst rst_source 0 pwl(0 0 {release:.6g} 0 {release + REF_EDGE:.6g} {{vdd}})\n"
            f"rrst rst_source rst_n {REF_OHMS:g}\n")


def logic_lines(vvp, vdd):
    """The logic through d_cosim; its code outputs reach the DCO and TDC pins through a source impedance."""
    outputs = cosim.dout_nodes(phi="phi", phi_valid="phi_valid", coarse="c_drive", fine="f_drive",
                               dither="dither_drive")
    lines = [cosim.netlist(vvp, cosim.din_nodes(rst_n="rst_n", ref="ref", count="q"), outputs, vdd,
                           delay=LOGIC_DELAY, rise=CODE_EDGE, fall=CODE_EDGE)]
    for prefix, width in (("c", 7), ("f", 64), ("dither", 3)):
        lines += [f"r{prefix}{k} {prefix}_drive{k} {prefix}{k} {CODE_OHMS:g}" for k in range(width)]
    return "\n".join(lines) + "\n"


def data_loads():
    """A logic input's capacitance on every TDC and count output."""
    names = list(tdc.OUTPUTS) + [f"q{k}" for k in range(8)]
    return "".join(f"cload_{n} {n} 0 {DATA_LOAD}\n" for n in names)


def retime_initial_conditions(vdd, prefix="", name="xretime"):
    """Both retiming flops holding a low REF, so CKR starts low. prefix is the path of the level
    that holds the instance (for example "xanalog.")."""
    levels = {"xf1.x": 0, "hold": 0, "xf2.x": 1, "late": 1}
    return ".ic " + " ".join(f"v({prefix}{name}.{node})={level * vdd:g}" for node, level in levels.items()) + "\n"


def counter_initial_conditions(vdd, prefix="", name="xcounter", count="q"):
    """The counter at 252 with CKR low: low pair at count 0 (a b = 1 0), the gating at count 0 with
    no capture due, the ripple counter at 0 and the upper capture holding its complement."""
    levels = {"a": 1, "b": 0, "ab": 0, "bb": 1, "bs": 0, "sa": 1, "hb": 1, "g": 1, "s": 0, "zb": 1,
              "clksb": 1}
    levels.update({f"r{k}": 0 for k in range(6)})
    # the upper capture's first stage floats while clksb is high
    levels.update({f"xc{k}.x": 1 for k in range(6)})
    nodes = [f"v({prefix}{name}.{node})={level * vdd:g}" for node, level in levels.items()]
    nodes += [f"v({count}{k})={(k >= 2) * vdd:g}" for k in range(8)]
    return ".ic " + " ".join(nodes) + "\n"


def code_initial_conditions(p, vdd):
    """The DCO's code pins at the preset codes, as the logic holds them in reset. The coarse MSB's
    switch gates would otherwise charge through the code source for some 20 ns."""
    levels = {f"c{k}": (p.coarse >> k) & 1 for k in range(dco.COARSE_BITS)}
    levels.update({f"f{k}": int(k < round(p.fine)) for k in range(dco.FINE_UNITS)})
    return ".ic " + " ".join(f"v({node})={level * vdd:g}" for node, level in levels.items()) + "\n"


def dco_operating_point(folder, p, cells_text, instance="xdco"):
    """Node levels inside the DCO at the preset codes, from an operating point of the DCO with its
    coil, bias and output buffer, as {node below the instance: volts}."""
    vdd = spice.corner()["vdd"]
    header = spice.header()
    coil = "" if "coil" in header.lower() else (ROOT / "circuits" / "coil.spice").read_text()
    text = "\n".join([
        "dco operating point at the preset codes",
        header,
        coil,
        cells_text,
        f"vsupply vdd 0 {vdd:g}",
        dco.dco_instance(p.coarse, int(round(p.fine)), prefix=instance[1:]),
        "xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf",
        ".op",
        ".end",
        ""])
    waves, _ = spice.run(folder, "dco_op", text, timeout=600)
    inside = f"v({instance}."
    levels = {name[len(inside):-1]: float(value[0]) for name, value in waves.items()
              if name.startswith(inside) and name.endswith(")") and "#" not in name}
    if not levels:
        raise measure.MeasurementError("the DCO's operating point holds no inner node")
    return levels


def dco_initial_conditions(levels, path="xanalog.xdco."):
    """.ic lines that start every inner DCO node (the tail filter and the fine bus among them) at its
    operating point, because the filter's time constant is far longer than the run."""
    words = [f"v({path}{node})={value:.6g}" for node, value in sorted(levels.items())]
    return "".join(".ic " + " ".join(words[k:k + 8]) + "\n" for k in range(0, len(words), 8))


def code_phase_ui(p):
    """Phase error that moves the fine code by one through the logic's proportional and integral
    gains at the nominal shifts."""
    codes_per_ui = (Params.alpha + Params.rho) * F_REF / p.k_fine
    return 1.0 / codes_per_ui


def logic_phase(t, waves, times, vdd):
    """The logic's phase error in UI and its valid flag, read from dout at the given times."""
    code = measure.sample_code(t, [waves[f"v(phi{k})"] for k in range(16)], times, vdd / 2)
    phi = np.where(code >= 1 << 15, code - (1 << 16), code) / 2.0 ** PHI_FRACTION_BITS
    valid = measure.sample_code(t, [waves["v(phi_valid)"]], times, vdd / 2).astype(bool)
    return phi, valid


def fine_ones(t, waves, times, vdd):
    bits = [waves[f"v(f{k})"] for k in range(64)]
    return np.array([sum(int(np.interp(x, t, b) > vdd / 2) for b in bits) for x in times])


def count_referral_errors(t, waves, cycles, ref_falls, ckr, ckv, level):
    """count_errors over the reference cycles that start at cycles[:-1], with COUNT read on the
    falling edge of REF, where the logic reads it."""
    reads = np.array([ref_falls[ref_falls > r][0] for r in cycles[:-1]])
    counts = measure.sample_code(t, [waves[f"v(q{k})"] for k in range(8)], reads, level)
    return measure.count_errors(cycles, ckr, ckv, counts)


def ref_edges(t, waves, vdd):
    return measure.crossings(t, waves["v(ref)"], vdd / 2, "rise")


def run_with_events(folder, name, deck, nodes, timeout):
    """Run one deck and dump the named digital nodes as well. Returns (waveforms,
    {node: (times, levels)}, stats); raises on any failure."""
    waves, stats = spice.run(folder, name, deck, timeout=timeout, events=nodes)
    return waves, read_vcd(stats["vcd"]), stats


def read_vcd(path):
    """Scalar signals of a VCD file as {name: (times in s, levels)}; x and z read as -1."""
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*\$end", text)
    if not scale:
        raise measure.MeasurementError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                  "fs": 1e-15}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names or "$enddefinitions" not in text:
        raise measure.MeasurementError(f"{path}: no signals")
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    for word in text.split("$enddefinitions", 1)[1].split():
        if word.startswith("#") and word[1:].isdigit():
            now = int(word[1:]) * unit
        elif word[0] in "01xXzZ" and word[1:] in names:
            times, levels = changes[names[word[1:]]]
            times.append(now)
            levels.append(int(word[0]) if word[0] in "01" else -1)
        elif word not in ("$end", "$dumpvars"):
            raise measure.MeasurementError(f"{path}: cannot read {word!r}")
    return {name: (np.array(t, float), np.array(v, int)) for name, (t, v) in changes.items()}


def rising(signal):
    """Times at which a digital signal goes from 0 to 1."""
    times, levels = signal
    up = np.nonzero((levels[1:] == 1) & (levels[:-1] == 0))[0] + 1
    return times[up]


def model_response(p, step_ui, cycles, f_start=None, tracking=True):
    """The model's true phase error after the same step, from the same codes."""
    run = model_simulate(model_params(p, f_start, tracking), cycles, step_ui=step_ui)
    return run.phase_error_ui


def main():
    """The presets' fine gain against the dco bench's own, at one step."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--points", type=int, default=0,
                        help="time points per DCO cycle at the target (the dco bench's own step if 0)")
    args = parser.parse_args()
    step = 1.0 / (args.points * FCW * F_REF) if args.points else dco.STEP_S
    cells_text = spice.cells("dco", "bias", "outbuf")
    p = measure_presets(spice.run_folder("loop_presets/presets"), cells_text, step)
    print(describe(p))

    # the dco bench's way: one run for each end of the band
    folder = spice.run_folder("loop_presets/dco")
    ends = [dco.simulate(p.coarse, [ones], folder, cells_text=cells_text, step=step)[0][0][0]
            for ones in (0, dco.FINE_UNITS)]
    k_bench = (ends[1] - ends[0]) / dco.FINE_UNITS
    difference = 100 * (p.k_fine - k_bench) / k_bench
    print(f"both at a maximum step of {step * 1e12:.3f} ps")
    spice.report(kdco_presets_khz=p.k_fine / 1e3, kdco_bench_khz=k_bench / 1e3,
                 kdco_difference_pct=difference)
    if abs(difference) > KDCO_AGREEMENT_PCT:
        raise measure.MeasurementError(f"presets' fine gain is {difference:.2f}% off the dco bench's")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"presets check failed: {error}".replace("=", " "))
        sys.exit(1)
