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
F_FLOOR = 3.6e9
STEP_S = 1.0 / (50 * F_CEILING)
KICK_V = 0.02
# From the operating point the core swings fully within 1 ns and then creeps up by about one
# fine code over 20 ns, and a step of the whole fine bank leaves some 0.5 MHz to creep after it
# (tt, coarse 64). The windows start 2.5 ns after either, some 0.2 to 0.3 MHz short of the
# settled value, because a longer wait would put the bench past its time.
START_S = 2.5e-9
SETTLE_S = 2.5e-9
WINDOW_CYCLES = 10
WINDOW_S = WINDOW_CYCLES / F_FLOOR
# a window whose halves differ by more than this has not settled
SETTLED_HZ = 250e3
# CLKP and CLKN duty must agree this closely in a settled circuit
DUTY_MATCH = 0.005

# adc clock input model, per side
ADC_WIRE_F = 150e-15
# estimated counter, tdc and retime inputs on ckv and ckvb, for benches without the stages below
CLOCK_LOAD_F = 50e-15
# Gate loads of the blocks' first stages on ckv and ckvb, each block's clock gates summed into
# one inverter, with the top level's estimated clock wires.
CLOCK_STAGES = """\
xload_counter_p counter_in ckv vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8 as=4.5p ad=4.1p ps=30u pd=27u
xload_counter_n counter_in ckv 0 0 sg13_lv_nmos w=19.1u l=0.13u ng=8 as=4.5p ad=4.1p ps=30u pd=27u
xload_retime_p retime_in ckv vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_retime_n retime_in ckv 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_tdc_p tdc_in ckv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.5p ad=1.2p ps=9.4u pd=6.8u
xload_tdc_n tdc_in ckv 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=1.5p ad=1.2p ps=9.4u pd=6.8u
xload_tdcb_p tdcb_in ckvb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.5p ad=1.2p ps=9.4u pd=6.8u
xload_tdcb_n tdcb_in ckvb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=1.5p ad=1.2p ps=9.4u pd=6.8u
cwire_ckv ckv 0 60f
cwire_ckvb ckvb 0 30f
"""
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
                 ibcml="ibcml", vdd="vdd", vss="0", vddf=None, bias=True, schedule=None,
                 dcostart=None):
    """Text that places the dco, its coil, the bias at nominal trim and the code drivers.

    The caller supplies vdd and loads oscp, oscn (outbuf) and ibcml. Without vddf the fine
    drivers get a supply branch of their own. schedule lists (time, fine_ones) steps. Without
    dcostart the tail filter's switch is held open, as after the sequencer's start wait, and the
    operating point starts the filter settled. The tail's gate leakage drops about 2 mV across
    the filter resistor (tt), so a switch released just before a window leaves the gate that far
    off for some 10 us and reads about one fine code low.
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

    # start switch, open
    if dcostart is None:
        dcostart = f"{prefix}_dcostart"
        lines.append(f"v{prefix}_dcostart {dcostart}_drive {vss} 0")
        lines.append(f"r{prefix}_dcostart {dcostart}_drive {dcostart} {SOURCE_OHMS:g}")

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
    lines.append(f"x{prefix} {oscp} {oscn} {ib} {dcostart} " + " ".join(coarse_pins))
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
    title = f"dco bench coarse {coarse} fine {' '.join(str(s) for s in segments)}"
    return deck_text(title, coarse, segments[0], schedule, windows[-1][1], cells_text, step), windows


def deck_text(title, coarse, fine_ones, schedule, stop, cells_text=None, step=STEP_S):
    header = spice.header()
    cells_text = cells_text if cells_text is not None else spice.cells("dco", "bias", "outbuf")
    parts = [title, header]
    if not re.search(r"(?im)^\.subckt\s+coil\b", cells_text) and "coil" not in header.lower():
        parts.append((ROOT / "circuits" / "coil.spice").read_text())
    parts.append(cells_text)
    parts.append(kit_cell("sg13g2_buf_16"))
    parts.append("vsupply vdd 0 {vdd}")
    parts.append(dco_instance(coarse, fine_ones, schedule=schedule))
    parts.append("xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf")

    # adc clock input and clock loads
    parts.append("xadc_p adc_p clkp vdd 0 sg13g2_buf_16")
    parts.append("xadc_n adc_n clkn vdd 0 sg13g2_buf_16")
    parts.append(f"cadc_wire_p clkp 0 {ADC_WIRE_F:g}")
    parts.append(f"cadc_wire_n clkn 0 {ADC_WIRE_F:g}")
    parts.append(f"cwire_oscp oscp 0 {TANK_WIRE_F:g}")
    parts.append(f"cwire_oscn oscn 0 {TANK_WIRE_F:g}")
    parts.append(CLOCK_STAGES)

    # A noiseless transient would stay at the balanced operating point, so a small .ic
    # offset across the coil starts the oscillator.
    parts.append(f".ic v(oscp)={{vdd/2+{KICK_V / 2:g}}} v(oscn)={{vdd/2-{KICK_V / 2:g}}}")
    parts.append(".options method=trap acct")
    parts.append(".save v(oscp) v(oscn) v(clkp) v(clkn)")
    parts.append(f".tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    parts.append(".end")
    return "\n".join(parts) + "\n"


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


def measure_windows(coarse, segments, folder, name=None, cells_text=None, step=STEP_S):
    """Run one deck. Returns per window (frequency, duty at clkp, duty at clkn, drift) and stats."""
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
        results.append((window_frequency(t, p, n, start, stop),) + duties
                       + (window_drift(t, p, n, start, stop),))
    return results, stats


def simulate(coarse, segments, folder, name=None, cells_text=None, step=STEP_S):
    """Run one deck. Returns per window (frequency, duty at clkp, duty at clkn) and stats."""
    results, stats = measure_windows(coarse, segments, folder, name, cells_text, step)
    return [result[:3] for result in results], stats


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


PAIRS = ("xpair_pp", "xpair_pn", "xpair_np", "xpair_nn")
TANK = ("oscp", "oscn")
STARTUP_COIL_SCALE = 1.3
STARTUP_SWEEP = "lin 1201 2e9 6e9"


def hot_coil(path=ROOT / "circuits" / "coil.spice", scale=STARTUP_COIL_SCALE):
    """The coil as subcircuit coil_hot, its series resistance times scale."""
    text = Path(path).read_text()
    text, renamed = re.subn(r"(?im)^(\.subckt\s+)coil\b", r"\1coil_hot", text)
    text, ended = re.subn(r"(?im)^(\.ends\s+)coil\b", r"\1coil_hot", text)

    def scaled(found):
        return f"{found.group(1)}{float(found.group(2)) * scale:.6g}"

    text, resistors = re.subn(r"(?im)^(rcoil\s+\S+\s+\S+\s+)([0-9.eE+-]+)\s*$", scaled, text)
    if (renamed, ended, resistors) != (1, 1, 1):
        raise BenchError(f"{path} has no coil subcircuit with one plain rcoil line")
    return text


def open_loop_cells(cells_text):
    """The dco subcircuit again as dco_open, with the cross-coupled gates moved off the tank.

    Each pair's gate goes to a node held at the tank's common mode plus half the test voltage
    (drive), so the differential loop is cut and the common-mode bias is the closed circuit's. A
    replica of each pair device keeps its gate on the tank, with the other terminals on copies of
    their bias, so the tank keeps its gate load without a second path of gain.
    """
    found = re.search(r"(?ims)^\.subckt\s+dco\s.*?^\.ends\b[^\n]*", cells_text)
    if not found:
        raise BenchError("no dco subcircuit")
    lines = found.group(0).splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    joined[0] = re.sub(r"(?i)^\.subckt\s+dco\s", ".subckt dco_open ", joined[0]) + " drive"
    body, copies, moved = [], set(), 0
    for line in joined[1:]:
        words = line.split()
        if words and words[0].lower() in PAIRS:
            drain, gate, source, bulk = words[1:5]
            if gate not in TANK:
                raise BenchError(f"{words[0]} has its gate on {gate}, not on the tank")
            rest = " ".join(words[5:])
            body.append(f"{words[0]} {drain} gate_{gate} {source} {bulk} {rest}")
            terminals = []
            for node in (drain, source, bulk):
                if node in ("vdd", "vss"):
                    terminals.append(node)
                else:
                    copies.add(node)
                    terminals.append(f"copy_{node}")
            body.append(f"xreplica_{words[0][1:]} {terminals[0]} {gate} {terminals[1]} "
                        f"{terminals[2]} {rest}")
            moved += 1
        else:
            body.append(line)
    if moved != len(PAIRS):
        raise BenchError(f"found {moved} of the {len(PAIRS)} cross-coupled devices")
    common = "(v(oscp)+v(oscn))/2"
    extra = ["bgate_oscp gate_oscp vss v=" + common + "+0.5*v(drive)",
             "bgate_oscn gate_oscn vss v=" + common + "-0.5*v(drive)"]
    for node in sorted(copies):
        extra.append(f"bcopy_{node} copy_{node} vss v=" + (common if node in TANK else f"v({node})"))
    return "\n".join([joined[0]] + body[:-1] + extra + [body[-1]]) + "\n"


def startup_deck(cells_text=None, coarse=0, fine_ones=0):
    """AC deck of the cut loop at one code, the coil's series resistance scaled up."""
    cells_text = cells_text if cells_text is not None else spice.cells("dco", "bias", "outbuf")
    instance = dco_instance(coarse, fine_ones)
    instance, placed = re.subn(r"(?m)^(\+ .*) dco$", r"\1 drive dco_open", instance)
    instance, coiled = re.subn(r"(?m)^(xdco_coil .*) coil$", r"\1 coil_hot", instance)
    if (placed, coiled) != (1, 1):
        raise BenchError("the dco instance text changed shape")
    parts = [f"dco start-up gain coarse {coarse} fine {fine_ones}", spice.header(), hot_coil(),
             cells_text, open_loop_cells(cells_text), kit_cell("sg13g2_buf_16"),
             "vsupply vdd 0 {vdd}", instance,
             "xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf",
             "xadc_p adc_p clkp vdd 0 sg13g2_buf_16",
             "xadc_n adc_n clkn vdd 0 sg13g2_buf_16",
             f"cwire_oscp oscp 0 {TANK_WIRE_F:g}",
             f"cwire_oscn oscn 0 {TANK_WIRE_F:g}",
             "vdrive drive 0 dc 0 ac 1",
             ".save v(oscp) v(oscn)",
             f".ac {STARTUP_SWEEP}",
             ".end"]
    return "\n".join(parts) + "\n"


def loop_gain(frequency, gain):
    """Magnitude of the cut loop's gain where its phase falls through zero, and that frequency."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("the loop gain needs a sweep of rising frequencies")
    phase = np.angle(gain)
    falls = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0) & (np.abs(np.diff(phase)) < np.pi))[0]
    if falls.size != 1:
        raise measure.MeasurementError(f"the loop's phase falls through zero {falls.size} times "
                                       "in the sweep, not once")
    k = falls[0]
    share = phase[k] / (phase[k] - phase[k + 1])
    f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
    magnitude = abs(gain[k]) + share * (abs(gain[k + 1]) - abs(gain[k]))
    return float(magnitude), float(f0)


def startup_gain(folder, cells_text=None):
    """Small-signal loop gain at code 0 with the hot coil, its frequency, and the run's stats."""
    waves, stats = spice.run(folder, "startup", startup_deck(cells_text))
    gain = waves["v(oscp)"] - waves["v(oscn)"]
    magnitude, f0 = loop_gain(waves["frequency"], gain)
    return magnitude, f0, stats


def window_drift(t, p, n, start, stop):
    """Frequency of the window's second half less its first half's."""
    middle = (start + stop) / 2
    return (window_frequency(t, p, n, middle, stop, least=4)
            - window_frequency(t, p, n, start, middle, least=4))


def duty_pair(duty_p, duty_n, limit=DUTY_MATCH):
    """The worse of CLKP's and CLKN's duty, once they agree within limit."""
    if abs(duty_p - duty_n) > limit:
        raise measure.MeasurementError(
            f"clkp duty {100 * duty_p:.2f} % and clkn {100 * duty_n:.2f} % differ by more than "
            f"{100 * limit:.2g} %, so the buffer has not settled")
    return worst_duty([duty_p, duty_n])


def run_duty(results):
    """Duty of one run from its last window. CLKN's duty settles for about 5 ns after the start
    (ss), so the first window is not read."""
    if not results:
        raise measure.MeasurementError("no windows in the run")
    return duty_pair(*results[-1][1:3])


def bench_devices(cells_text):
    """MOSFETs in one run: dco, bias, outbuf, the two adc clock inputs and the clock stages."""
    top = (".subckt dco_bench\n"
           "xdco oscp oscn ib dcostart c0 c1 c2 c3 c4 c5 c6 " + " ".join(f"f{j}" for j in range(FINE_UNITS))
           + " vdd vddf 0 dco\n"
           "xbias ib ibcml t0 t1 t2 t3 vdd 0 bias\n"
           "xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd 0 outbuf\n"
           "xadc_p adc_p clkp vdd 0 sg13g2_buf_16\n"
           "xadc_n adc_n clkn vdd 0 sg13g2_buf_16\n"
           + CLOCK_STAGES +
           ".ends dco_bench\n")
    return spice.count_mosfets(cells_text + kit_cell("sg13g2_buf_16") + top, "dco_bench")


def main(cells_text=None):
    cells_text = cells_text or spice.cells("dco", "bias", "outbuf")
    folder = spice.run_folder("dco")

    # start-up margin, the cut loop at code 0 with the hot coil
    gain, f_start, stats = startup_gain(folder, cells_text)
    points, cpu = stats["points"], stats["cpu_s"]
    print(f"start-up loop gain {gain:.3f} at {f_start / 1e9:.4f} GHz", flush=True)

    # A coarse carry settles for some 15 ns at ss, as long as a fresh start, so every code gets
    # its own run. Both fine ends share that run, the full fine step taken once.
    bands, duties, drifts = {}, [], []
    for coarse in carry_codes():
        results, stats = measure_windows(coarse, [0, FINE_UNITS], folder, cells_text=cells_text)
        points += stats["points"]
        cpu += stats["cpu_s"]
        for fine, (frequency, duty_p, duty_n, drift) in zip((0, FINE_UNITS), results):
            bands.setdefault(coarse, {})[fine] = frequency
            drifts.append(drift)
            print(f"coarse {coarse:3d}  fine {fine:2d}  {frequency / 1e9:.6f} GHz  duty "
                  f"{100 * duty_p:.2f} / {100 * duty_n:.2f} %  drift {drift / 1e3:+.1f} kHz",
                  flush=True)
            if abs(drift) > SETTLED_HZ:
                raise measure.MeasurementError(
                    f"coarse {coarse} fine {fine} drifts {drift / 1e3:.0f} kHz within its window")

        duties.append(run_duty(results))
    bands = {coarse: (ends[0], ends[FINE_UNITS]) for coarse, ends in bands.items()}

    check_monotonic(bands)
    middle = BANDS // 2
    frequencies = [f for band in bands.values() for f in band]
    spice.report(
        fmin_ghz=min(frequencies) / 1e9,
        fmax_ghz=max(frequencies) / 1e9,
        overlap_min=least_overlap(bands),
        clk_duty_pct=100 * worst_duty(duties),
        startup_gain=gain,
        kdco_fine_khz=(bands[middle][1] - bands[middle][0]) / FINE_UNITS / 1e3,
        kdco_coarse_mhz=(bands[BANDS - 1][0] - bands[0][0]) / (BANDS - 1) / 1e6,
        drift_max_khz=max(abs(d) for d in drifts) / 1e3,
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
