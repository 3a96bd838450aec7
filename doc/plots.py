#!/usr/bin/env python3
"""Writes doc/tuning.png, doc/lock.png and doc/phase_noise.png from a model bench record."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import isf  # noqa: E402
from model.tdc import params_from_record  # noqa: E402
from model.noise import spectra  # noqa: E402

RECORD = ROOT / "build" / "signoff" / "adpll.sim.model" / "spec" / "model" / "{corner}" / "model" \
    / "record.json"
SIZE = (6.0, 3.6)


def load(path):
    record = json.loads(Path(path).read_text())
    params = params_from_record(record["params"])
    noise = isf.DcoNoise(white=record["dco_noise"]["white"],
                         frequency_hz=np.array(record["dco_noise"]["frequency_hz"]),
                         flicker=np.array(record["dco_noise"]["flicker"]))
    return record, params, noise


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35")


def tuning(record, corner, out):
    coarse, f_bottom, f_top = record["band"]
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(record["ladder_coarse"], np.array(record["ladder_hz"]) / 1e9, "o-")
    left.set_xlabel("coarse code (fine 32)")
    left.set_ylabel("frequency (GHz)")
    fine = np.array([0, 64])
    right.plot(fine, np.array([f_bottom, f_top]) / 1e9, "o-", label=f"coarse {coarse}")
    right.set_xlabel("fine code")
    right.legend(fontsize=7)
    shifts = record["temperature_shift_hz"]
    text = ", ".join(f"{float(t):+.0f} degC {s / 1e6:+.2f} MHz" for t, s in sorted(
        shifts.items(), key=lambda item: float(item[0])))
    figure.suptitle(f"DCO tuning at {corner} (schematic, transistor runs of the model bench)",
                    fontsize=9)
    footnote(figure, f"shift at fixed codes: {text}")
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(out, dpi=90)
    plt.close(figure)


def lock(record, params, corner, out):
    step = model.phase_step(params, 0.25, 80)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(step.phase_error_ps, ".-", markersize=3)
    left.set_xlabel("reference cycle")
    left.set_ylabel("phase error (ps)")
    left.set_title("0.25 UI step", fontsize=8)
    right.plot(record["drift_temperature_c"], np.array(record["drift_phase_ui"]), linewidth=0.6)
    right.set_xlabel("temperature (degC)")
    right.set_ylabel("phase error (UI)")
    right.set_title("drift case in lock", fontsize=8)
    figure.suptitle(f"Lock transients at {corner} (model with the corner's block figures)",
                    fontsize=9)
    footnote(figure, f"model bench at {corner}, FCW {params.fcw}, loop gain {params.loop_gain:.3f}")
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(out, dpi=90)
    plt.close(figure)


def phase_noise(record, params, noise, corner, out):
    worst = float(max(record["jitter_ps"], key=lambda key: record["jitter_ps"][key]))
    case = params.replace(fcw=worst)
    run = model.simulate(case, 3000 + 2**16)
    f, density = signal.welch(run.phase_error_ui[3000:] * 2 * np.pi, fs=params.f_ref_hz,
                              nperseg=2**13)
    keep = (f >= 10e3) & (f <= 65e6)
    grid = np.geomspace(10e3, 65e6, 400)
    sources = spectra(case, grid, noise)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(f[keep], 10 * np.log10(density[keep] / 2), label="quantisers (time domain)",
                  linewidth=0.8)
    for name in ("dco", "reference"):
        axes.semilogx(grid, 10 * np.log10(sources[name]), label=name)
    axes.semilogx(grid, noise.dbc(grid), "--", label="free-running DCO", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Phase noise by source at FCW {worst:.4f}, {corner}\n(model estimate from "
                    ".noise and the impulse sensitivity of the schematic DCO)", fontsize=8)
    footnote(figure, f"model bench at {corner}; jitter {record['jitter_ps'][str(worst)]:.3f} ps "
                     "rms 10 kHz to 65 MHz, an estimate")
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", type=Path)
    args = parser.parse_args()
    path = args.record or Path(str(RECORD).format(corner=args.corner))
    record, params, noise = load(path)
    tuning(record, args.corner, ROOT / "doc" / "tuning.png")
    lock(record, params, args.corner, ROOT / "doc" / "lock.png")
    phase_noise(record, params, noise, args.corner, ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
