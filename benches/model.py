#!/usr/bin/env python3
"""The model bench: loop bandwidth and peaking from the corner's own DCO and TDC measurements."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# put the project root first, because this file would otherwise shadow the model package
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import model  # noqa: E402
import spice  # noqa: E402
from model import tdc as tdc_model  # noqa: E402


def block_benches():
    """The DCO and TDC benches' own measurement functions, or a loud failure."""
    try:
        import dco
        import tdc
    except ImportError as exc:
        raise spice.SimulationError(f"block bench missing: {exc}") from exc
    missing = [f"{module.__name__}.{name}"
               for module, name in ((dco, "find_codes"), (dco, "measure_frequency"),
                                    (tdc, "measure_kres"))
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
    """Accepted points and the largest deck of every ngspice run the block benches make."""

    def __init__(self):
        self.points = 0
        self.runs = 0
        self.devices = 0
        self.cpu_s = 0.0
        self.patched = []

    def wrap(self, original):
        def counted(folder, name, deck, *args, **kwargs):
            waves, stats = original(folder, name, deck, *args, **kwargs)
            if not stats["points"] > 0:
                raise spice.SimulationError(f"{name}: the log gives no accepted time points")
            self.points += stats["points"]
            self.runs += 1
            self.devices = max(self.devices, deck_devices(deck))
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


def main():
    plan = model.Params()
    dco, tdc = block_benches()

    # block measurements at this corner, the tdc first because its figures are checked at once
    with Tally() as tally:
        k_res, fine_step_ps, _ = tdc.measure_kres(spice.run_folder("model/tdc"))
        fine_step_s = float(fine_step_ps) * 1e-12
        timed = plan.replace(fine_step_s=fine_step_s, coarse_delay_s=float(k_res) * fine_step_s)
        coarse, _ = dco.find_codes(plan.f_dco_hz, spice.run_folder("model/codes"))
        f_empty = dco.measure_frequency(coarse, 0, spice.run_folder("model/fine_empty"))
        f_full = dco.measure_frequency(coarse, plan.fine_codes, spice.run_folder("model/fine_full"))
    if tally.runs == 0:
        raise spice.SimulationError("the block benches ran no ngspice job through benches/spice.py")

    kdco = (float(f_full) - float(f_empty)) / plan.fine_codes
    if not kdco > 0:
        raise spice.SimulationError(f"fine bank gain {kdco:.4g} Hz a code is not positive")
    center = (plan.f_dco_hz - float(f_empty)) / kdco
    print(f"coarse code {coarse}, fine bank {f_empty / 1e9:.5f} to {f_full / 1e9:.5f} GHz, "
          f"target at fine code {center:.2f}")

    # loop with the normaliser left at the plan's fine gain
    measured = timed.replace(kdco_hz=kdco, fine_center=center, fine_preset=round(center))
    detector_gain = tdc_model.gain(measured)
    loop_gain = kdco / plan.kdco_hz * detector_gain
    response = model.closed_loop(measured.replace(loop_gain=loop_gain))

    spice.report(bandwidth_mhz=response.bandwidth_hz / 1e6, peaking_db=response.peaking_db,
                 loop_gain=loop_gain, kdco_fine_khz=kdco / 1e3, tdc_step_ps=fine_step_s * 1e12,
                 devices=tally.devices, points=tally.points, cpu_s=tally.cpu_s)


if __name__ == "__main__":
    try:
        main()
    # the block benches raise their own errors, and their spice module's SimulationError is
    # another class than ours
    except (RuntimeError, ValueError, OSError) as exc:
        print("model bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
