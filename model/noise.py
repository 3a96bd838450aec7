from dataclasses import dataclass

import numpy as np
from scipy import signal
from scipy.integrate import trapezoid

from . import timedomain
from .loop import check_stable, responses
from .params import ModelError


@dataclass(frozen=True)
class Jitter:
    total_ps: float
    parts_ps: dict
    kind: str = "estimate"


def spectra(params, frequency_hz, dco_noise=None):
    """Single-sideband phase noise (1/Hz, linear) of each source at the DCO output.

    The DCO's own noise is the budget's level unless dco_noise (an isf.DcoNoise) is given.
    """
    f = np.asarray(frequency_hz, dtype=float)
    through, error = responses(params, f)
    low_pass = np.abs(through) ** 2
    high_pass = np.abs(error) ** 2

    step_ui = params.fine_step_s / params.period_s
    tdc = (2 * np.pi * step_ui) ** 2 / 12 / params.f_ref_hz
    if dco_noise is None:
        dco = 10 ** (params.dco_noise_dbc / 10) * (params.dco_noise_offset_hz / f) ** 2
    else:
        dco = dco_noise.phase_psd(f) / 2
    reference = 10 ** (params.reference_floor_dbc / 10) * params.fcw**2
    code = (params.kdco_hz / f) ** 2 / 12 / params.f_ref_hz * np.sinc(f / params.f_ref_hz) ** 2

    return {
        "tdc": tdc * low_pass,
        "dco": dco * high_pass,
        "reference": reference * low_pass,
        "code": code * high_pass,
    }


def jitter(params, f_low=10e3, f_high=65e6, points=20001):
    """Integrated rms jitter of the budget's sources, an estimate from stated noise levels.

    The TDC and code quantisation are taken as white, which near-integer FCW breaks.
    """
    if not 0 < f_low < f_high <= params.f_ref_hz / 2:
        raise ModelError(f"integration band {f_low} to {f_high} Hz must lie below f_REF/2")
    check_stable(params)

    f = np.geomspace(f_low, f_high, points)
    to_ps = 1e12 / (2 * np.pi * params.f_dco_hz)
    parts = {name: float(np.sqrt(2 * trapezoid(density, f)) * to_ps)
             for name, density in spectra(params, f).items()}
    total = float(np.sqrt(sum(value**2 for value in parts.values())))
    return Jitter(total_ps=total, parts_ps=parts)


def jitter_time_domain(params, cycles=2**16, settle=2000, seed=1, f_low=10e3, f_high=65e6):
    """Integrated jitter of the time-domain loop, an estimate.

    The loop runs with its own TDC and code quantisers, so the K_res seam and the limit cycles
    of near-integer FCW are in it. DCO and reference noise are seeded white sources at the
    budget's levels, and the output buffer is not included.
    """
    if not 0 < f_low < f_high <= params.f_ref_hz / 2:
        raise ModelError(f"integration band {f_low} to {f_high} Hz must lie below f_REF/2")
    if not isinstance(cycles, int) or cycles * f_low < 4 * params.f_ref_hz:
        raise ModelError(f"{cycles} cycles resolve no band edge at {f_low} Hz")

    # seeded sources, in DCO periods
    generator = np.random.default_rng(seed)
    total = settle + cycles
    dco_level = 10 ** (params.dco_noise_dbc / 10) * params.dco_noise_offset_hz**2
    dco = generator.normal(0.0, np.sqrt(dco_level / params.f_ref_hz), total)
    reference_level = 10 ** (params.reference_floor_dbc / 10) * params.f_ref_hz
    reference = generator.normal(0.0, params.fcw * np.sqrt(reference_level) / (2 * np.pi), total)

    run = timedomain.simulate(params, total, dco_noise_ui=dco, reference_noise_ui=reference)
    error = run.phase_error_ui[settle:]

    f, density = signal.periodogram(error, fs=params.f_ref_hz, window="hann", detrend="constant")
    band = (f >= f_low) & (f <= f_high)
    rms_ui = np.sqrt(trapezoid(density[band], f[band]))
    return Jitter(total_ps=float(rms_ui * params.period_s * 1e12), parts_ps={})


FCW_CASES = (30.0000, 30.0001, 30.0005, 30.75, 31.0005, 31.54)


def band_rms(sequence, f_ref_hz, f_low=10e3, f_high=65e6):
    """rms of a reference-rate sequence inside (f_low, f_high), from its periodogram."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size * f_low < 4 * f_ref_hz \
            or not np.all(np.isfinite(sequence)):
        raise ModelError("the sequence is too short for the band's lower edge, or not finite")
    if not 0 < f_low < f_high <= f_ref_hz / 2:
        raise ModelError(f"integration band {f_low} to {f_high} Hz must lie below f_REF/2")
    f, density = signal.periodogram(sequence, fs=f_ref_hz, window="hann", detrend="linear")
    band = (f >= f_low) & (f <= f_high)
    return float(np.sqrt(trapezoid(density[band], f[band])))


def quantisation_jitter_ps(params, cycles=2**16, settle=3000):
    """Jitter of the noiseless time-domain loop with its quantisers, in the band, in ps."""
    run = timedomain.simulate(params, settle + cycles)
    return band_rms(run.phase_error_ui[settle:], params.f_ref_hz) * params.period_s * 1e12


def analytic_ps(params, name, dco_noise=None, f_low=10e3, f_high=65e6, points=4001):
    f = np.geomspace(f_low, f_high, points)
    density = spectra(params, f, dco_noise)[name]
    return float(np.sqrt(2 * trapezoid(density, f)) / (2 * np.pi * params.f_dco_hz) * 1e12)


def jitter_budget(params, dco_noise, buffer_ps, fcw, cycles=2**16):
    """Each source's share at one FCW, in ps, an estimate.

    The loop with every quantiser, the TDC's measured curve with its seam and the learnt dither
    gives the whole quantisation part. Runs with the TDC alone (an ideal quantiser of the measured
    step, the dither delays exact) and the code alone give their shares, and the seam is what the
    whole has beyond them. DCO, reference and
    buffer noise are added as uncorrelated spectra.
    """
    case = params.replace(fcw=fcw)
    ideal = case.transfer.ideal() if case.transfer is not None else None
    exact = case.replace(kres_error=0.0, kres_resolution=1e-9, dither_resolution=1e-9,
                         transfer=ideal)
    whole = quantisation_jitter_ps(case, cycles)
    tdc_alone = quantisation_jitter_ps(exact.replace(quantise_code=False), cycles)
    code_alone = quantisation_jitter_ps(case.replace(quantise_tdc=False), cycles)
    parts = {
        "tdc": tdc_alone,
        "seam": float(np.sqrt(max(whole**2 - tdc_alone**2 - code_alone**2, 0.0))),
        "code": code_alone,
        "dco": analytic_ps(case, "dco", dco_noise),
        "reference": analytic_ps(case, "reference"),
        "buffer": float(buffer_ps),
    }
    total = np.sqrt(whole**2 + parts["dco"] ** 2 + parts["reference"] ** 2 + parts["buffer"] ** 2)
    return Jitter(total_ps=float(total), parts_ps=parts)


def worst_budget(params, dco_noise, buffer_ps, fcws=FCW_CASES, cycles=2**16):
    """The FCW with the largest jitter estimate, and every case's budget."""
    if len(fcws) == 0:
        raise ModelError("no FCW to estimate jitter at")
    cases = {fcw: jitter_budget(params, dco_noise, buffer_ps, fcw, cycles) for fcw in fcws}
    worst = max(cases, key=lambda fcw: cases[fcw].total_ps)
    return worst, cases


def worst_jitter(params, fcws=FCW_CASES, **options):
    """The FCW whose time-domain jitter estimate is largest, with every case's figure."""
    if len(fcws) == 0:
        raise ModelError("no FCW to estimate jitter at")
    cases = {fcw: jitter_time_domain(params.replace(fcw=fcw), **options).total_ps for fcw in fcws}
    worst = max(cases, key=cases.get)
    return worst, cases
