import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

COARSE_BITS = 7
FINE_UNITS = 64
BANDS = 2 ** COARSE_BITS

# logic drive of the code inputs
SOURCE_OHMS = 2000.0
EDGE_S = 50e-12

# run schedule, 50 points a cycle at the fastest band
F_CEILING = 4.4e9
F_FLOOR = 3.5e9
STEP_S = 1.0 / (50 * F_CEILING)
KICK_V = 0.02
START_S = 2e-9
SETTLE_S = 1.5e-9
WINDOW_CYCLES = 16
WINDOW_S = WINDOW_CYCLES / F_FLOOR

# adc clock input model, per side
ADC_WIRE_F = 150e-15
# estimated counter, tdc and retime inputs on ckv and ckvb
CLOCK_LOAD_F = 50e-15
# the top level's estimated route from the tank to outbuf, as adpll_analog has it; without it the
# whole deck ran 37 fine codes below the presets at tt, and 5 fF across 1.3 pF is about 30 of them
TANK_WIRE_F = 10e-15

STDCELLS = spice.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


class BenchError(RuntimeError):
    pass


def kit_cell(name, path=STDCELLS):
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise BenchError(f"no subcircuit {name} in {path}")
    return found.group(0) + "\n"


def fine_bits(fine_ones):
    if not 0 <= fine_ones <= FINE_UNITS:
        raise ValueError(f"fine_ones {fine_ones} outside 0..{FINE_UNITS}")
    return [1 if j < fine_ones else 0 for j in range(FINE_UNITS)]


def coarse_bits(coarse):
    if not 0 <= coarse < BANDS:
        raise ValueError(f"coarse code {coarse} outside 0..{BANDS - 1}")
    return [(coarse >> k) & 1 for k in range(COARSE_BITS)]


def pwl_levels(levels, times, edge=EDGE_S):
    """PWL text for a logic level that changes to levels[i] at times[i] (times[0] is 0)."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for before, after, t in zip(levels, levels[1:], times[1:]):
        if before != after:
            points.append(f"{t:.6g} {{{before}*vdd}} {t + edge:.6g} {{{after}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def dco_instance(coarse, fine_ones, prefix="dco", oscp="oscp", oscn="oscn", ib="ibdco",
                 ibcml="ibcml", vdd="vdd", vss="0", vddf=None, bias=True, schedule=None):
    """Text that places the dco, its coil, the bias at nominal trim and the code drivers.

    The caller supplies vdd and loads oscp, oscn (outbuf) and ibcml. Without vddf the fine
    drivers get a supply branch of their own. schedule lists (time, fine_ones) steps.
    """
    coarse_levels = coarse_bits(coarse)
    steps = [(0.0, fine_ones)] + list(schedule or [])
    times = [t for t, _ in steps]
    fine_levels = [fine_bits(ones) for _, ones in steps]
    lines = []

    # supply branch of the fine drivers
    if vddf is None:
        vddf = f"{prefix}_vddf"
        lines.append(f"v{prefix}_vddf {vddf} {vss} {{vdd}}")

    # code drivers
    coarse_pins = []
    for k, level in enumerate(coarse_levels):
        pin = f"{prefix}_c{k}"
        coarse_pins.append(pin)
        lines.append(f"v{prefix}_c{k} {pin}_drive {vss} {{{level}*vdd}}")
        lines.append(f"r{prefix}_c{k} {pin}_drive {pin} {SOURCE_OHMS:g}")
    drives = {}
    fine_pins = []
    for j in range(FINE_UNITS):
        pattern = tuple(levels[j] for levels in fine_levels)
        if pattern not in drives:
            node = f"{prefix}_fdrive{len(drives)}"
            drives[pattern] = node
            lines.append(f"v{prefix}_fdrive{len(drives) - 1} {node} {vss} {pwl_levels(pattern, times)}")
        pin = f"{prefix}_f{j}"
        fine_pins.append(pin)
        lines.append(f"r{prefix}_f{j} {drives[pattern]} {pin} {SOURCE_OHMS:g}")

    # oscillator
    lines.append(f"x{prefix} {oscp} {oscn} {ib} " + " ".join(coarse_pins))
    for start in range(0, FINE_UNITS, 16):
        lines.append("+ " + " ".join(fine_pins[start:start + 16]))
    lines.append(f"+ {vdd} {vddf} {vss} dco")
    lines.append(f"x{prefix}_coil {oscp} {oscn} coil")

    # bias at nominal trim 1000
    if bias:
        lines.append(f"x{prefix}_bias {ib} {ibcml} {prefix}_t0 {prefix}_t1 {prefix}_t2 {prefix}_t3 "
                     f"{vdd} {vss} bias")
        for k, level in enumerate((0, 0, 0, 1)):
            lines.append(f"v{prefix}_t{k} {prefix}_t{k}_drive {vss} {{{level}*vdd}}")
            lines.append(f"r{prefix}_t{k} {prefix}_t{k}_drive {prefix}_t{k} {SOURCE_OHMS:g}")
    return "\n".join(lines) + "\n"


def deck(coarse, segments, cells_text=None, step=STEP_S):
    """Deck of one run: fine code segments[i] is measured in window i, at most step apart."""
    schedule, windows = plan(segments)
    header = spice.header()
    cells_text = cells_text if cells_text is not None else spice.cells("dco", "bias", "outbuf")
    parts = [f"dco bench coarse {coarse} fine {' '.join(str(s) for s in segments)}", header]
    if not re.search(r"(?im)^\.subckt\s+coil\b", cells_text) and "coil" not in header.lower():
        parts.append((ROOT / "circuits" / "coil.spice").read_text())
    parts.append(cells_text)
    parts.append(kit_cell("sg13g2_buf_16"))
    parts.append("vsupply vdd 0 {vdd}")
    parts.append(dco_instance(coarse, segments[0], schedule=schedule))
    parts.append("xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf")

    # adc clock input and clock loads
    parts.append("xadc_p adc_p clkp vdd 0 sg13g2_buf_16")
    parts.append("xadc_n adc_n clkn vdd 0 sg13g2_buf_16")
    parts.append(f"cadc_wire_p clkp 0 {ADC_WIRE_F:g}")
    parts.append(f"cadc_wire_n clkn 0 {ADC_WIRE_F:g}")
    parts.append(f"cwire_oscp oscp 0 {TANK_WIRE_F:g}")
    parts.append(f"cwire_oscn oscn 0 {TANK_WIRE_F:g}")
    parts.append(f"cload_ckv ckv 0 {CLOCK_LOAD_F:g}")
    parts.append(f"cload_ckvb ckvb 0 {CLOCK_LOAD_F:g}")

    # A noiseless transient would stay at the balanced operating point, so a small .ic
    # offset across the coil starts the oscillator.
    stop = windows[-1][1]
    parts.append(f".ic v(oscp)={{vdd/2+{KICK_V / 2:g}}} v(oscn)={{vdd/2-{KICK_V / 2:g}}}")
    parts.append(".options method=trap acct")
    parts.append(".save v(oscp) v(oscn) v(clkp) v(clkn)")
    parts.append(f".tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    parts.append(".end")
    return "\n".join(parts) + "\n", windows


def plan(segments):
    """Fine code steps and measurement windows for a list of fine codes."""
    if not segments:
        raise ValueError("no fine codes to measure")
    schedule, windows = [], []
    t = START_S
    for i, ones in enumerate(segments):
        if i:
            schedule.append((t, ones))
            t += EDGE_S + SETTLE_S
        windows.append((t, t + WINDOW_S))
        t += WINDOW_S
    return schedule, windows


def window_frequency(t, p, n, start, stop, least=10):
    """Mean frequency of p - n from its rising zero crossings inside (start, stop)."""
    edges = measure.differential_crossings(t, p, n, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < least:
        raise measure.MeasurementError(
            f"{edges.size} rising crossings in {start * 1e9:.3g} to {stop * 1e9:.3g} ns, "
            f"fewer than {least}")
    return measure.frequency(edges)


def window_duty(t, v, level, start, stop):
    """Duty cycle of v against level, over the whole cycles inside (start, stop)."""
    t = np.asarray(t, float)
    keep = (t >= start) & (t <= stop)
    return measure.duty_cycle(t[keep], np.asarray(v, float)[keep], level)


def worst_duty(duties):
    """The duty cycle furthest from one half."""
    duties = [float(d) for d in duties]
    if not duties:
        raise measure.MeasurementError("no duty cycles")
    if not all(0.0 < d < 1.0 for d in duties):
        raise measure.MeasurementError("duty cycle outside 0 to 1")
    return max(duties, key=lambda d: abs(d - 0.5))


def band_overlap(low, high):
    """Overlap of two adjacent bands as a share of the wider one.

    low and high are (f at fine 0, f at fine all ones) of coarse codes k and k + 1.
    """
    for band in (low, high):
        if not band[1] > band[0] > 0:
            raise measure.MeasurementError(f"band {band} does not rise with the fine code")
    if not high[0] > low[0]:
        raise measure.MeasurementError("the upper coarse band starts below the lower one")
    width = max(low[1] - low[0], high[1] - high[0])
    return (low[1] - high[0]) / width


def carry_codes():
    """Coarse codes on both sides of every binary carry, and the range ends."""
    codes = {0, BANDS - 1}
    for k in range(COARSE_BITS):
        codes.update((2 ** k - 1, 2 ** k))
    return sorted(codes)


def least_overlap(bands):
    """Least overlap over the adjacent pairs present in bands {coarse: (f0, f1)}."""
    pairs = [(k, k + 1) for k in sorted(bands) if k + 1 in bands]
    if not pairs:
        raise measure.MeasurementError("no adjacent coarse bands")
    return min(band_overlap(bands[a], bands[b]) for a, b in pairs)


def simulate(coarse, segments, folder, name=None, cells_text=None, step=STEP_S):
    """Run one deck. Returns per window (frequency, duty at clkp, duty at clkn) and stats."""
    text, windows = deck(coarse, segments, cells_text, step)
    name = name or f"dco_c{coarse}_" + "_".join(str(s) for s in segments)
    waves, stats = spice.run(folder, name, text)
    t = waves["time"].real
    p, n = waves["v(oscp)"].real, waves["v(oscn)"].real
    level = spice.corner()["vdd"] / 2
    results = []
    for start, stop in windows:
        duties = tuple(window_duty(t, waves[side].real, level, start, stop)
                       for side in ("v(clkp)", "v(clkn)"))
        results.append((window_frequency(t, p, n, start, stop),) + duties)
    return results, stats


def measure_frequency(coarse, fine_ones, folder, cells_text=None, step=STEP_S):
    """DCO frequency in Hz at one code, from a short run."""
    results, _ = simulate(coarse, [fine_ones], folder, cells_text=cells_text, step=step)
    return results[0][0]


@dataclass(frozen=True)
class Band:
    coarse: int
    fine: int
    f_bottom: float
    f_top: float
    points: int
    cpu_s: float

    @property
    def step(self):
        return (self.f_top - self.f_bottom) / FINE_UNITS


def find_band(f_target, folder, cells_text=None, step=STEP_S):
    """Coarse code nearest f_target by a binary search on measured frequency, the fine code, and the
    band's ends from their own runs."""
    middle = FINE_UNITS // 2
    measured = {}
    points, cpu = 0, 0.0

    def run(coarse, fine_ones):
        nonlocal points, cpu
        results, stats = simulate(coarse, [fine_ones], folder, cells_text=cells_text, step=step)
        points += stats["points"]
        cpu += stats["cpu_s"]
        return results[0][0]

    def at_middle(coarse):
        if coarse not in measured:
            measured[coarse] = run(coarse, middle)
        return measured[coarse]

    low, high = 0, BANDS - 1
    while low < high:
        mid = (low + high + 1) // 2
        if at_middle(mid) <= f_target:
            low = mid
        else:
            high = mid - 1
    coarse = low
    if coarse + 1 in measured and abs(measured[coarse + 1] - f_target) < abs(at_middle(coarse) - f_target):
        coarse += 1

    # fine code from the band's own ends
    f_bottom = run(coarse, 0)
    f_top = run(coarse, FINE_UNITS)
    gain = (f_top - f_bottom) / FINE_UNITS
    if gain <= 0:
        raise measure.MeasurementError(f"coarse band {coarse} does not rise with the fine code")
    if not f_bottom - gain <= f_target <= f_top + gain:
        raise measure.MeasurementError(
            f"{f_target / 1e9:.4f} GHz lies outside band {coarse} "
            f"({f_bottom / 1e9:.4f} to {f_top / 1e9:.4f} GHz)")
    fine = int(np.clip(round((f_target - f_bottom) / gain), 0, FINE_UNITS))
    return Band(coarse=coarse, fine=fine, f_bottom=f_bottom, f_top=f_top, points=points, cpu_s=cpu)


def find_codes(f_target, folder, cells_text=None, step=STEP_S):
    """Coarse and fine codes nearest f_target."""
    band = find_band(f_target, folder, cells_text, step)
    return band.coarse, band.fine


def check_monotonic(bands):
    """Every band must rise with the fine code, and band starts with the coarse code."""
    codes = sorted(bands)
    for code in codes:
        if not bands[code][1] > bands[code][0]:
            raise measure.MeasurementError(f"coarse band {code} does not rise with the fine code")
    for lower, upper in zip(codes, codes[1:]):
        if not bands[upper][0] > bands[lower][0]:
            raise measure.MeasurementError(f"coarse code {upper} runs below code {lower}")


def bench_devices(cells_text):
    """MOSFETs in one run: dco, bias, outbuf and the two adc clock inputs."""
    top = (".subckt dco_bench\n"
           "xdco oscp oscn ib c0 c1 c2 c3 c4 c5 c6 " + " ".join(f"f{j}" for j in range(FINE_UNITS))
           + " vdd vddf 0 dco\n"
           "xbias ib ibcml t0 t1 t2 t3 vdd 0 bias\n"
           "xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf\n"
           "xadc_p adc_p clkp vdd 0 sg13g2_buf_16\n"
           "xadc_n adc_n clkn vdd 0 sg13g2_buf_16\n"
           ".ends dco_bench\n")
    return spice.count_mosfets(cells_text + kit_cell("sg13g2_buf_16") + top, "dco_bench")


def main(cells_text=None):
    cells_text = cells_text or spice.cells("dco", "bias", "outbuf")
    folder = spice.run_folder("dco")
    bands, duties, points, cpu = {}, [], 0, 0.0

    # The bias, the bank plates and outbuf's coupling settle over some 10 ns after start-up,
    # and the frequency creeps up by about 2 MHz meanwhile. Every code therefore gets its own
    # run with the window at the same time, so band widths and steps are free of that drift.
    for coarse in carry_codes():
        ends = []
        for fine_ones in (0, FINE_UNITS):
            results, stats = simulate(coarse, [fine_ones], folder, cells_text=cells_text)
            ends.append(results[0][0])
            duties += results[0][1:]
            points += stats["points"]
            cpu += stats["cpu_s"]
        bands[coarse] = tuple(ends)
        print(f"coarse {coarse:3d}  fine 0 {bands[coarse][0] / 1e9:.5f} GHz  "
              f"fine {FINE_UNITS} {bands[coarse][1] / 1e9:.5f} GHz", flush=True)

    check_monotonic(bands)
    middle = BANDS // 2
    frequencies = [f for band in bands.values() for f in band]
    spice.report(
        fmin_ghz=min(frequencies) / 1e9,
        fmax_ghz=max(frequencies) / 1e9,
        overlap_min=least_overlap(bands),
        clk_duty_pct=100 * worst_duty(duties),
        kdco_fine_khz=(bands[middle][1] - bands[middle][0]) / FINE_UNITS / 1e3,
        kdco_coarse_mhz=(bands[BANDS - 1][0] - bands[0][0]) / (BANDS - 1) / 1e6,
        devices=bench_devices(cells_text),
        dco_devices=spice.count_mosfets(cells_text, "dco"),
        points=points,
        cpu_s=cpu,
    )


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, BenchError, OSError, ValueError) as exc:
        print("dco bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
