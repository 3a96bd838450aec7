import numpy as np
from scipy.signal import lfilter

from .params import ModelError
from .timedomain import simulate


def displacement(params, codes, samples=16):
    """Phase advance of the DCO over an ideal FCW*f_REF clock, in UI, `samples` times a reference
    cycle, from the fine code applied in each cycle, the bus's settling and each unit's kick."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)):
        raise ModelError("the spur needs a finite code for each of two or more cycles")
    if not isinstance(samples, int) or samples < 4:
        raise ModelError("the spur needs four or more samples a reference cycle")
    period = 1 / params.f_ref_hz
    tau = params.bus_tau_s
    pole = params.bus_pole

    change = np.diff(codes, prepend=codes[0])
    offset = params.kdco_hz * (codes - params.fine_center)
    lag = lfilter([params.kdco_hz], [1.0, -pole], change)
    kick = np.where(change > 0, params.kick_up_ui * change, -params.kick_down_ui * change)

    if tau > 0:
        lost = lag * tau * (1 - pole)
    else:
        lost = np.zeros_like(lag)
    start = np.concatenate([[0.0], np.cumsum(offset * period - lost + kick)[:-1]])

    u = (np.arange(samples) + 0.5) / samples * period
    within = offset[:, None] * u[None, :] + kick[:, None]
    if tau > 0:
        within -= lag[:, None] * tau * -np.expm1(-u[None, :] / tau)
    return (start[:, None] + within).ravel()


def line_amplitude(values, samples):
    """Peak amplitude of the component at one cycle every `samples` values, after a linear trend,
    through a Hann window over whole cycles."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 * samples or values.size % samples \
            or not np.all(np.isfinite(values)):
        raise ModelError("the spur needs four or more whole reference cycles of finite values")
    n = np.arange(values.size)
    values = values - np.polyval(np.polyfit(n, values, 1), n)
    window = np.hanning(values.size + 1)[:-1]
    line = np.sum(window * values * np.exp(-2j * np.pi * n / samples))
    return float(2 * np.abs(line) / window.sum())


def spur_dbc(advance_ui, samples):
    """Sideband at f_REF in dBc from the DCO's phase advance in UI: (pi * A)^2 for a peak
    amplitude A."""
    amplitude = line_amplitude(advance_ui, samples)
    if amplitude <= 0:
        return -400.0
    return float(20 * np.log10(np.pi * amplitude))


def reference_spur(params, codes, samples=16):
    return spur_dbc(displacement(params, codes, samples), samples)


def line_dbc(sequence_ui, line_hz, f_ref_hz):
    """Sideband in dBc of one line of a reference-rate phase sequence in UI, through a Hann window,
    after a linear trend: (pi * A)^2 for a peak amplitude A."""
    values = np.asarray(sequence_ui, dtype=float)
    if values.ndim != 1 or values.size < 64 or not np.all(np.isfinite(values)):
        raise ModelError("the line needs 64 or more finite phase values")
    if not 0 < line_hz < f_ref_hz / 2:
        raise ModelError(f"a line at {line_hz} Hz lies outside 0 to f_REF/2")
    n = np.arange(values.size)
    values = values - np.polyval(np.polyfit(n, values, 1), n)
    window = np.hanning(values.size + 1)[:-1]
    line = np.sum(window * values * np.exp(-2j * np.pi * line_hz / f_ref_hz * n))
    amplitude = 2 * np.abs(line) / window.sum()
    return float(20 * np.log10(np.pi * amplitude)) if amplitude > 0 else -400.0


def fractional_lines(sequence_ui, fcw, f_ref_hz, band_hz=2e6):
    """Lines at the harmonics of FCW's fraction off its nearest integer that lie below band_hz,
    where the loop passes the TDC's pattern: [(frequency, dBc)]."""
    offset = abs(fcw - round(fcw)) * f_ref_hz
    if offset == 0:
        raise ModelError(f"FCW {fcw} is an integer and has no fractional line")
    resolution = f_ref_hz / np.asarray(sequence_ui).size
    if offset < 4 * resolution:
        raise ModelError(f"{np.asarray(sequence_ui).size} cycles do not resolve a line at {offset:.4g} Hz")
    return [(m * offset, line_dbc(sequence_ui, m * offset, f_ref_hz))
            for m in range(1, int(band_hz // offset) + 1) if m * offset < f_ref_hz / 2]


def fractional_spur(params, fcws, cycles=2**16, settle=3000):
    """The largest fractional line of the loop with its quantisers near FCW integers:
    (dBc, FCW, frequency)."""
    if len(fcws) == 0:
        raise ModelError("no FCW to look for fractional lines at")
    worst = None
    for fcw in fcws:
        run = simulate(params.replace(fcw=fcw), settle + cycles)
        for frequency, level in fractional_lines(run.phase_error_ui[settle:], fcw, params.f_ref_hz):
            if worst is None or level > worst[0]:
                worst = (level, fcw, frequency)
    return worst
