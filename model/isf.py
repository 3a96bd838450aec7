from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from .params import ModelError

BOLTZMANN = 1.380649e-23


def _edges(edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise ModelError(f"need {least} or more increasing, finite edge times")
    return edges


def kick_shifts(edges, kick_times, settle_s, guard_s=50e-12, least=3):
    """Phase of each kick in the cycle (radians after a rising edge) and the phase advance that it
    leaves, in cycles, from one quadratic through the edges before the kick and those after
    settle_s, up to the next kick. The quadratic takes up the frequency's slow settling."""
    edges = _edges(edges, 8)
    kicks = np.asarray(kick_times, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or np.any(np.diff(kicks) <= settle_s + guard_s):
        raise ModelError("kicks must increase, each settling before the next")
    count = np.arange(edges.size, dtype=float)
    bounds = np.concatenate([[edges[0] - 1.0], kicks, [edges[-1] + 1.0]])
    phases, shifts = [], []
    for k, kick in enumerate(kicks):
        before = (edges > max(bounds[k] + settle_s, kick - (bounds[k + 2] - kick))) \
            & (edges < kick - guard_s)
        after = (edges > kick + settle_s) & (edges < bounds[k + 2] - guard_s)
        if before.sum() < least or after.sum() < least:
            raise ModelError(f"kick {k} at {kick * 1e9:.3f} ns has too few edges around it")
        keep = before | after
        time = (edges[keep] - kick) * 1e9
        columns = np.column_stack([np.ones(keep.sum()), time, time**2, after[keep].astype(float)])
        coefficients, *_ = np.linalg.lstsq(columns, count[keep], rcond=None)
        last = np.nonzero(edges < kick)[0][-1]
        period = edges[last + 1] - edges[last]
        phases.append(2 * np.pi * ((kick - edges[last]) / period % 1.0))
        shifts.append(coefficients[3])
    return np.array(phases), np.array(shifts)


def fourier_fit(phases, values, harmonics=3):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a Fourier series through scattered samples."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2 \
            or not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise ModelError(f"a Fourier fit of {harmonics} harmonics needs {2 * harmonics + 2} or "
                         "more finite samples")
    coefficients, *_ = np.linalg.lstsq(fourier_columns(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_columns(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(m * phases), np.sin(m * phases)]
    return np.column_stack(columns)


def fourier_eval(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_columns(phases, harmonics) @ np.asarray(coefficients)


@dataclass(frozen=True)
class DcoNoise:
    """DCO phase noise from the impulse sensitivity and the device noise at the cycle's bias
    points, an estimate. white is the low-frequency density of d(phase)/dt in rad^2/s^2/Hz, and
    flicker the same for the flicker part at each of frequency_hz."""
    white: float
    frequency_hz: np.ndarray
    flicker: np.ndarray
    kind: str = "estimate"

    def phase_psd(self, offset_hz):
        """Single-sided phase noise density in rad^2/Hz."""
        f = np.asarray(offset_hz, dtype=float)
        flicker = np.exp(np.interp(np.log(f), np.log(self.frequency_hz),
                                   np.log(np.maximum(self.flicker, 1e-300))))
        return (self.white + flicker) / (2 * np.pi * f) ** 2

    def dbc(self, offset_hz):
        return 10 * np.log10(self.phase_psd(offset_hz) / 2)


def cyclo_noise(sensitivity_p, sensitivity_n, white_pp, white_nn, white_pn, frequency_hz,
                flicker_pp, flicker_nn, flicker_pn, coil_psd=0.0):
    """DcoNoise from the sensitivities (rad/C) of charge into each tank node at N bias points
    across the cycle and the noise current densities (A^2/Hz) into each node there.

    White parts are taken at the oscillation frequency and add as mean(h' S h) over the cycle.
    Flicker parts move slowly and are taken as fully correlated over the cycle, so each node's
    term is (mean h sqrt(S))^2, with the two nodes joined by their mean correlation. coil_psd is
    the coil's loss as a differential current density, white and stationary.
    """
    h_p = np.asarray(sensitivity_p, dtype=float)
    h_n = np.asarray(sensitivity_n, dtype=float)
    arrays = [np.asarray(x, dtype=float) for x in (white_pp, white_nn, white_pn)]
    if not all(a.shape == h_p.shape == h_n.shape for a in arrays) or h_p.ndim != 1:
        raise ModelError("sensitivities and white densities must be given at the same bias points")
    white_pp, white_nn, white_pn = arrays
    if np.any(white_pp < 0) or np.any(white_nn < 0):
        raise ModelError("a noise density is negative")
    white = np.mean(h_p**2 * white_pp + h_n**2 * white_nn + 2 * h_p * h_n * white_pn) \
        + np.mean((h_p - h_n) ** 2) * coil_psd

    f = np.asarray(frequency_hz, dtype=float)
    flicker_pp, flicker_nn, flicker_pn = (np.asarray(x, dtype=float)
                                          for x in (flicker_pp, flicker_nn, flicker_pn))
    if flicker_pp.shape != (h_p.size, f.size) or flicker_nn.shape != flicker_pp.shape \
            or flicker_pn.shape != flicker_pp.shape:
        raise ModelError("flicker densities must be bias points by frequencies")
    pp = np.maximum(flicker_pp, 0.0)
    nn = np.maximum(flicker_nn, 0.0)
    node_p = np.mean(h_p[:, None] * np.sqrt(pp), axis=0)
    node_n = np.mean(h_n[:, None] * np.sqrt(nn), axis=0)
    scale = np.sqrt(pp * nn)
    correlation = np.divide(flicker_pn, scale, out=np.zeros_like(scale), where=scale > 0)
    correlation = np.clip(correlation.mean(axis=0), -1.0, 1.0)
    flicker = node_p**2 + node_n**2 + 2 * correlation * node_p * node_n
    if not np.isfinite(white) or white <= 0:
        raise ModelError("the DCO's white phase noise came out non-positive")
    return DcoNoise(white=float(white), frequency_hz=f, flicker=np.maximum(flicker, 0.0))


def coil_current_psd(inductance_h, series_ohm, frequency_hz, temperature_c):
    """The coil's loss as a differential current density 4kT/R_p, with R_p its parallel
    equivalent at the oscillation frequency."""
    reactance = 2 * np.pi * frequency_hz * inductance_h
    parallel = (reactance**2 + series_ohm**2) / series_ohm
    return 4 * BOLTZMANN * (temperature_c + 273.15) / parallel


def sampled_jitter_s(frequency_hz, density_v2, slew_v_per_s, edge_rate_hz, f_low=10e3,
                     f_high=65e6):
    """Jitter in (f_low, f_high) of edges through a buffer whose output noise density is
    density_v2 (V^2/Hz). Noise above f_high folds into the band at the edge rate's sampling."""
    f = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_v2, dtype=float)
    if f.shape != density.shape or f.size < 4 or np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise ModelError("buffer noise must be a non-negative density on increasing frequencies")
    if not slew_v_per_s > 0 or not f[0] <= f_low < f_high < f[-1]:
        raise ModelError("the buffer's slew must be positive and its sweep must span the band")
    grid = np.geomspace(f_low, f_high, 400)
    inside = np.interp(grid, f, density)
    in_band = trapezoid(inside, grid)
    above = f > f_high
    folded = trapezoid(density[above], f[above]) * (f_high - f_low) / (edge_rate_hz / 2)
    return float(np.sqrt(in_band + folded) / slew_v_per_s)
