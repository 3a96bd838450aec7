#!/usr/bin/env python3
"""The model bench: the loop's rows from the corner's own block measurements."""

import json
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# put the project root first, because this file would otherwise shadow the model package
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import model  # noqa: E402
from model import drift as drift_model  # noqa: E402
from model import spur as spur_model  # noqa: E402
from model import tdc as tdc_model  # noqa: E402
from model.noise import FCW_CASES, worst_budget  # noqa: E402
import spice  # noqa: E402


def block_benches():
    """The DCO and TDC benches' own measurement functions, or a loud failure."""
    try:
        import dco
        import tdc
    except ImportError as exc:
        raise spice.SimulationError(f"block bench missing: {exc}") from exc
    missing = [f"{module.__name__}.{name}"
               for module, name in ((dco, "find_band"), (dco, "deck"), (dco, "window_frequency"),
                                    (tdc, "measure_kres"), (tdc, "transfer_table"))
               if not callable(getattr(module, name, None))]
    if missing:
        raise spice.SimulationError(f"block bench functions missing: {', '.join(missing)}")
    return dco, tdc


def deck_devices(deck):
    """MOSFETs in one deck, flattened, with its top level taken as a subcircuit."""
    lines = []
    for line in deck.splitlines():
        if line.strip().startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line)

    top, subcircuits, inside = [], [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
        (subcircuits if inside else top).append(line)
        if low.startswith(".ends"):
            inside = False
    body = [line for line in top if line.strip()[:1].lower() in ("x", "m")]
    text = "\n".join(subcircuits + [".subckt model_bench_deck"] + body + [".ends"])
    return spice.count_mosfets(text, "model_bench_deck")


class Tally:
    """Accepted points and the largest deck of every ngspice run the block benches make.

    A deck the bench has already run, word for word, is not run again: the band search and the
    model's own DCO runs share several decks, and the bench's time is tight.
    """

    def __init__(self):
        self.points = 0
        self.runs = 0
        self.reused = 0
        self.devices = 0
        self.cpu_s = 0.0
        self.patched = []
        self.done = {}

    def wrap(self, original):
        def counted(folder, name, deck, *args, **kwargs):
            if deck in self.done and not args and not kwargs:
                self.reused += 1
                return self.done[deck]
            waves, stats = original(folder, name, deck, *args, **kwargs)
            if not stats["points"] > 0:
                raise spice.SimulationError(f"{name}: the log gives no accepted time points")
            self.points += stats["points"]
            self.runs += 1
            self.devices = max(self.devices, deck_devices(deck))
            if not args and not kwargs:
                self.done[deck] = (waves, stats)
            return waves, stats
        return counted

    def __enter__(self):
        # The block benches may import spice as a top-level module or as benches.spice, which are two
        # module objects, so the wrapper goes into every loaded copy of the file.
        source = Path(spice.__file__).resolve()
        for module in list(sys.modules.values()):
            path = getattr(module, "__file__", None)
            if path and Path(path).resolve() == source:
                self.patched.append((module, module.run))
                module.run = self.wrap(module.run)
        self.cpu_before = self.cpu()
        return self

    def __exit__(self, *exc):
        for module, original in self.patched:
            module.run = original
        self.cpu_s = self.cpu() - self.cpu_before
        return False

    @staticmethod
    def cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


# the logic's default fine-gain normaliser, 190 kHz a code as codes per UI with 4 fractional bits
KDCO_NORM_DEFAULT = 10947
TEMPERATURES = (-40.0, 105.0)
CONVERSIONS = 16
SPUR_CYCLES = 8192
DRIFT_CYCLES = 2**18
SETTLE_CYCLES = 3000
FRACTIONAL_FCWS = (30.0001, 30.0005, 31.0005)


@dataclass
class Blocks:
    """Everything the model takes from the corner's transistor runs."""
    transfer: object
    tdc_scale: dict
    coarse: int
    fine: int
    f_bottom: float
    f_top: float
    kdco_loop_hz: float
    ladder_coarse: tuple
    ladder_hz: tuple
    bench_temperature_c: float
    temperature_shift_hz: dict
    coupling: object
    dco_noise: object
    buffer_s: float
    isf: object = None
    devices: int = 0
    points: int = 0
    cpu_s: float = 0.0


def with_temperature(deck, temperature_c):
    """The same deck at another temperature, or a loud failure when it has no single .temp line."""
    text, found = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature_c:g}", deck)
    if found != 1:
        raise spice.SimulationError(f"the deck holds {found} .temp lines, not one")
    return text


def middle_frequency(dco, coarse, folder, temperature_c=None):
    """DCO frequency at the middle fine code, from the dco bench's own deck and window."""
    middle = dco.FINE_UNITS // 2
    text, windows = dco.deck(coarse, [middle])
    name = f"dco_c{coarse}_{middle}"
    if temperature_c is not None:
        text = with_temperature(text, temperature_c)
        name += f"_t{temperature_c:+.0f}"
    waves, _ = spice.run(folder, name, text)
    t = waves["time"].real
    start, stop = windows[0]
    return float(dco.window_frequency(t, waves["v(oscp)"].real, waves["v(oscn)"].real, start, stop))


def ladder_codes(coarse, f_coarse, lsb_hz, target_hz, drift_hz, bands=drift_model.TABLE_BANDS):
    """Coarse codes that the drift needs, a code of margin each side, inside the logic's step table
    about the band it starts on (eight either side) and inside the bank.

    The drift visits no other code, so the steps of the table's other codes are not run.
    """
    needed = [coarse + round((target_hz - shift - f_coarse) / lsb_hz) for shift in drift_hz]
    start = needed[0]
    low = max(min(needed + [coarse]) - 1, start - bands, 0)
    high = min(max(needed + [coarse]) + 1, start + bands, 127)
    return list(range(low, high + 1))


class AtTemperature:
    """Every deck that the block benches write, at another temperature while inside."""

    def __init__(self, temperature_c):
        self.temperature_c = temperature_c
        self.patched = []

    def __enter__(self):
        source = Path(spice.__file__).resolve()
        for module in list(sys.modules.values()):
            path = getattr(module, "__file__", None)
            if path and Path(path).resolve() == source:
                original = module.header
                self.patched.append((module, original))
                module.header = lambda original=original: with_temperature(original(), self.temperature_c)
        return self

    def __exit__(self, *exc):
        for module, original in self.patched:
            module.header = original
        return False


def fine_step_at(tdc, folder, temperature_c):
    """The TDC's fine step in ps from one short conversion at another temperature."""
    with AtTemperature(temperature_c):
        return float(tdc.measure_kres(folder)[1])


def lock_codes(params, count, settle=SETTLE_CYCLES, search=4096):
    """Fine and dither codes of the model in lock, `count` cycles that hold code steps both up
    and down, for the coupling bench to drive."""
    run = model.simulate(params, settle + search + count)
    codes = run.fine_code.astype(int)
    for start in range(settle, settle + search):
        window = codes[start:start + count]
        change = np.diff(window)
        if (change > 0).any() and (change < 0).any():
            return list(window), list(run.dither_code[start:start + count])
    raise model.ModelError("the model's code in lock never steps both up and down within "
                           f"{count} cycles")


def preliminary_loop(plan, transfer, band):
    """The loop as the logic closes it after its gain calibration, with the bank's mean gain, for
    the code sequence of the coupling bench."""
    kdco = (band.f_top - band.f_bottom) / plan.fine_codes
    center = (plan.f_dco_hz - band.f_bottom) / kdco
    params = plan.replace(fine_step_s=transfer.fine_step_s,
                          coarse_delay_s=transfer.kres * transfer.fine_step_s, transfer=transfer,
                          kdco_hz=kdco, fine_center=center, fine_preset=round(center), dither=True,
                          fcw=30.75)
    gain, _ = calibrated_gain(kdco, kdco, tdc_model.gain(params), plan.f_ref_hz)
    return params.replace(loop_gain=gain)


def measure_blocks(plan, dco, tdc):
    import coupling
    import dco_noise

    corner = spice.corner()
    bench_temperature = float(corner["temp"])
    with Tally() as tally:
        folder = spice.run_folder("model/tdc")
        cells = spice.cells(*getattr(tdc, "BLOCKS", ("tdc", "vernier")))
        table = tdc.transfer_table(folder, cells, conversions=CONVERSIONS)
        transfer = tdc_model.from_table(table, tdc.PERIOD)

        # the TDC's delays with temperature, each from one short conversion, against the table's
        steps = {bench_temperature: transfer.fine_step_s * 1e12}
        for temperature in TEMPERATURES:
            if temperature != bench_temperature:
                steps[temperature] = fine_step_at(
                    tdc, spice.run_folder(f"model/tdc_t{temperature:+.0f}"), temperature)
        scale = {temperature: step / steps[bench_temperature] for temperature, step in steps.items()}

        band = dco.find_band(plan.f_dco_hz, spice.run_folder("model/codes"))
        if not 0 <= band.fine < dco.FINE_UNITS:
            raise spice.SimulationError(f"fine code {band.fine} leaves no room to move")

        # The units about the target code were read from two windows of one run, but the DCO's
        # start-up drift between the windows doubled their step, so the loop takes the bank's
        # mean gain from the band's own runs, each read at the same time after its start.
        local = band.step

        # temperature at fixed codes
        folder = spice.run_folder("model/temperature")
        at_bench = middle_frequency(dco, band.coarse, folder)
        shifts = {bench_temperature: 0.0}
        for temperature in TEMPERATURES:
            if temperature != bench_temperature:
                shifts[temperature] = middle_frequency(dco, band.coarse, folder, temperature) - at_bench

        # coarse codes of the logic's step table that the drift visits
        folder = spice.run_folder("model/ladder")
        frequencies = {band.coarse: at_bench,
                       band.coarse + 1: middle_frequency(dco, band.coarse + 1, folder)}
        lsb = frequencies[band.coarse + 1] - at_bench
        if not lsb > 0:
            raise spice.SimulationError(f"coarse code {band.coarse + 1} runs below {band.coarse}")
        fit = np.polyfit(list(shifts), list(shifts.values()), min(2, len(shifts) - 1))
        ends = [float(np.polyval(fit, temperature)) for temperature in TEMPERATURES]
        codes = ladder_codes(band.coarse, at_bench, lsb, plan.f_dco_hz, ends)
        for code in codes:
            if code not in frequencies:
                frequencies[code] = middle_frequency(dco, code, folder)

        # coupling with the codes the model's loop drives in lock at FCW 30.75
        fine, dither = lock_codes(preliminary_loop(plan, transfer, band), coupling.cycles_needed())
        coupled = coupling.run(band.coarse, fine, dither, spice.run_folder("model/coupling"))
        sensitivity, noise, buffer_s, _ = dco_noise.measure_noise(
            band.coarse, band.fine, plan.f_dco_hz, spice.run_folder("model/dco_noise"))
    if tally.runs == 0:
        raise spice.SimulationError("the block benches ran no ngspice job through benches/spice.py")

    return Blocks(transfer=transfer, tdc_scale=scale,
                  coarse=band.coarse, fine=band.fine, f_bottom=band.f_bottom, f_top=band.f_top,
                  kdco_loop_hz=local,
                  ladder_coarse=tuple(codes), ladder_hz=tuple(frequencies[c] for c in codes),
                  bench_temperature_c=bench_temperature, temperature_shift_hz=shifts,
                  coupling=coupled, dco_noise=noise, buffer_s=buffer_s, isf=sensitivity,
                  devices=tally.devices, points=tally.points, cpu_s=tally.cpu_s)


def calibrated_gain(kdco_hz, kdco_measured_hz, detector_gain, f_ref_hz):
    """Loop gain once the logic has scaled its filter by the measured fine gain, and the
    normaliser it holds (codes per UI with 4 fractional bits)."""
    norm = round(16 * f_ref_hz / kdco_measured_hz)
    if not 0 < norm < 2**16:
        raise model.ModelError(f"a fine gain of {kdco_measured_hz:.4g} Hz leaves the normaliser's range")
    return norm / 16 * kdco_hz / f_ref_hz * detector_gain, norm


def evaluate(plan, blocks, monitor_run):
    """Figures of the model at this corner, and what it could not give."""
    transfer = blocks.transfer
    fine_step = transfer.fine_step_s
    timed = plan.replace(fine_step_s=fine_step, coarse_delay_s=transfer.kres * fine_step,
                         transfer=transfer)
    kdco = (blocks.f_top - blocks.f_bottom) / plan.fine_codes
    if not kdco > 0:
        raise model.ModelError(f"fine bank gain {kdco:.4g} Hz a code is not positive")
    center = (plan.f_dco_hz - blocks.f_bottom) / kdco
    print(f"coarse code {blocks.coarse}, fine bank {blocks.f_bottom / 1e9:.5f} to "
          f"{blocks.f_top / 1e9:.5f} GHz, target at fine code {center:.2f}")
    errors = transfer.error_s / fine_step
    print(f"tdc transfer: K_res {transfer.kres:.3f}, step {fine_step * 1e12:.3f} ps, dither step "
          f"{transfer.dither_steps:.4f} step, duty {transfer.duty:.3f}, reading error "
          f"{np.abs(errors[:, 0]).max():.2f} (rising) and {np.abs(errors[:, 1]).max():.2f} "
          "(falling) steps")

    # Loop gain before and after the fine-gain calibration. The loop's gain a code is the bank's
    # mean, as the calibration sees it, so only the calibration's resolution is left.
    coupled = blocks.coupling
    local = blocks.kdco_loop_hz
    if not local > 0:
        raise model.ModelError(f"the units about the target code step {local:.4g} Hz, not up")
    measured = timed.replace(kdco_hz=local, fine_center=center, fine_preset=round(center))
    detector_gain = tdc_model.gain(measured)
    raw_gain = KDCO_NORM_DEFAULT / 16 * local / plan.f_ref_hz * detector_gain
    gain, norm = calibrated_gain(local, kdco, detector_gain, plan.f_ref_hz)
    loop = measured.replace(loop_gain=gain, bus_tau_s=coupled.tau_s,
                            kick_up_ui=coupled.kick_up_ui, kick_down_ui=coupled.kick_down_ui,
                            dither=True)
    raw = model.closed_loop(loop.replace(loop_gain=raw_gain))
    response = model.closed_loop(loop)

    # the model's own line at f_REF from its code updates, beside the coupling bench's
    run = model.simulate(loop.replace(fcw=30.75), SETTLE_CYCLES + SPUR_CYCLES)
    code_spur = spur_model.reference_spur(loop.replace(fcw=30.75), run.fine_code[SETTLE_CYCLES:])
    fractional, fractional_fcw, fractional_hz = spur_model.fractional_spur(loop, FRACTIONAL_FCWS)
    print(f"largest fractional line {fractional:.1f} dBc at FCW {fractional_fcw:.4f}, "
          f"{fractional_hz / 1e3:.1f} kHz")

    # jitter, an estimate
    worst, budgets = worst_budget(loop, blocks.dco_noise, blocks.buffer_s * 1e12, FCW_CASES)
    for fcw, budget in budgets.items():
        parts = ", ".join(f"{name} {value:.3f}" for name, value in budget.parts_ps.items())
        print(f"jitter estimate at FCW {fcw:.4f}: {budget.total_ps:.3f} ps rms ({parts} ps)")

    # drift from -40 to 105 degC in lock
    temperatures = tuple(blocks.temperature_shift_hz)
    ladder = drift_model.Ladder(coarse=blocks.ladder_coarse, frequency_hz=blocks.ladder_hz,
                                middle=plan.fine_codes // 2, temperature_c=temperatures,
                                shift_hz=tuple(blocks.temperature_shift_hz.values()),
                                tdc_scale=tuple(blocks.tdc_scale[t] for t in temperatures))
    drifted = drift_model.simulate(loop, ladder, drift_model.ramp(*TEMPERATURES, DRIFT_CYCLES))
    span = ladder.drift_hz(TEMPERATURES[1]) - ladder.drift_hz(TEMPERATURES[0])
    print("tdc delays over the corner's: " + ", ".join(
        f"{blocks.tdc_scale[t]:.3f} at {t:g} degC" for t in sorted(blocks.tdc_scale)))

    figures = dict(
        bandwidth_mhz=response.bandwidth_hz / 1e6, peaking_db=response.peaking_db,
        loop_gain=gain, kdco_norm=norm, calibration_lsb_pct=100 / norm,
        bandwidth_uncalibrated_mhz=raw.bandwidth_hz / 1e6,
        peaking_uncalibrated_db=raw.peaking_db, loop_gain_uncalibrated=raw_gain,
        kdco_fine_khz=kdco / 1e3, tdc_step_ps=fine_step * 1e12, kres=transfer.kres,
        tdc_error_steps=float(np.abs(errors).max()), dither_step=transfer.dither_steps,
        ckv_duty=transfer.duty,
        bus_tau_ns=coupled.tau_s * 1e9, kick_up_ps=coupled.kick_up_ui * plan.period_s * 1e12,
        kick_down_ps=coupled.kick_down_ui * plan.period_s * 1e12,
        kdco_unit_khz=local / 1e3, kdco_coupling_khz=coupled.kdco_hz / 1e3,
        coupling_displacement_ps=coupled.displacement_ps,
        coupling_residual_ps=coupled.residual_ps, ref_spur_dbc=coupled.spur_dbc,
        ref_spur_code_model_dbc=code_spur, frac_spur_dbc=fractional,
        frac_spur_fcw=fractional_fcw,
        dco_phase_noise_dbc=float(blocks.dco_noise.dbc(1e6)),
        dco_pn_10mhz_dbc=float(blocks.dco_noise.dbc(10e6)),
        jitter_ps=budgets[worst].total_ps, jitter_fcw=worst,
        **{f"jitter_{name}_ps": value for name, value in budgets[worst].parts_ps.items()},
        dco_drift_mhz=span / 1e6, drift_phase_ui=drifted.max_phase_ui,
        drift_coarse_moves=drifted.coarse_moves,
    )

    failures = []
    try:
        mean, expected = monitor_run(loop.replace(fcw=30.75))
        figures.update(monitor_mean_ps=mean, monitor_phi_mean_ps=expected)
    except Exception as exc:  # noqa: BLE001 - any monitor failure must fail the bench
        failures.append(f"monitor: {exc}")
    record = dict(fcw_cases=list(budgets), jitter_ps={str(k): v.total_ps for k, v in budgets.items()},
                  parts_ps={str(k): v.parts_ps for k, v in budgets.items()},
                  ladder_coarse=list(blocks.ladder_coarse), ladder_hz=list(blocks.ladder_hz),
                  band=[blocks.coarse, blocks.f_bottom, blocks.f_top],
                  temperature_shift_hz={str(k): v for k, v in blocks.temperature_shift_hz.items()},
                  tdc_scale={str(k): v for k, v in blocks.tdc_scale.items()},
                  drift_phase_ui=drifted.phase_error_ui[::64].tolist(),
                  drift_temperature_c=drifted.temperature_c[::64].tolist(),
                  drift_coarse=drifted.coarse[::64].tolist(),
                  params=tdc_model.record_of(loop),
                  dco_noise=dict(white=blocks.dco_noise.white,
                                 frequency_hz=list(blocks.dco_noise.frequency_hz),
                                 flicker=list(blocks.dco_noise.flicker)),
                  buffer_s=blocks.buffer_s)
    return figures, failures, record


def monitor_runner(folder):
    import monitor

    def run(params):
        return monitor.monitor_mean_ps(params, folder)
    return run


def self_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    plan = model.Params()
    dco, tdc = block_benches()
    blocks = measure_blocks(plan, dco, tdc)
    figures, failures, record = evaluate(plan, blocks, monitor_runner(spice.run_folder("model/monitor")))
    print("jitter, DCO phase noise and buffer jitter are estimates from .noise at the cycle's bias "
          "points and the impulse sensitivity from charge kicks; dco_phase_noise_dbc is the phase "
          "noise at 1 MHz of dco_noise.measure_noise's DcoNoise, which the dco noise bench prints "
          "as dco_pn_1mhz_dbc")
    spice.report(**figures, devices=blocks.devices, points=blocks.points,
                 cpu_s=blocks.cpu_s + self_cpu())
    (spice.run_folder("model") / "record.json").write_text(json.dumps(record, default=float))
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    # the block benches raise their own errors, and their spice module's SimulationError is
    # another class than ours
    except (RuntimeError, ValueError, OSError) as exc:
        print("model bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
