"""Waveform measurements shared by the benches."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("signal holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must increase")
    return t, v


def _edges(edges, least=0):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasurementError(f"need {least} or more edges in a 1-d array")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edges hold nan or inf")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must increase")
    return edges


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} must be finite")
    return value


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated. edge: rise, fall or both."""
    t, v = _check(t, v)
    level = _finite("level", level)
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[k + 1]
    if edge == "rise":
        k = k[rising]
    elif edge == "fall":
        k = k[~rising]
    elif edge != "both":
        raise MeasurementError(f"unknown edge {edge}")
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def differential_crossings(t, p, n, edge="rise"):
    """Zero crossings of p - n."""
    p = np.asarray(p, float)
    n = np.asarray(n, float)
    if p.shape != n.shape:
        raise MeasurementError("the two sides differ in length")
    return crossings(t, p - n, 0.0, edge)


def periods(edges):
    return np.diff(_edges(edges, 2))


def frequency(edges):
    """Mean frequency from the first to the last edge."""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level):
    """High time over period, averaged over whole cycles from the first rising edge."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if rise.size < 2:
        raise MeasurementError("fewer than two rising edges")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasurementError("rising and falling edges do not alternate")
    return float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


def period_deviation_pp(edges):
    """Peak-to-peak deviation of the periods from their mean."""
    p = periods(edges)
    return float(p.max() - p.min())


def edges_between(edges, start, stop):
    """How many of edges lie in (start, stop]."""
    edges = _edges(edges)
    start, stop = _finite("start", start), _finite("stop", stop)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def sample_code(t, bits, times, level):
    """Unsigned integers read from bit waveforms (bits[0] the LSB) at the given times."""
    t = np.asarray(t, float)
    times = np.asarray(times, float)
    if not np.all(np.isfinite(times)):
        raise MeasurementError("sample times hold nan or inf")
    if not bits:
        raise MeasurementError("no bits")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError("sample time outside the waveform")
    code = np.zeros(times.size, dtype=np.int64)
    for k, v in enumerate(bits):
        _check(t, v)
        code |= (np.interp(times, t, np.asarray(v, float)) > level).astype(np.int64) << k
    return code


def count_errors(ref_edges, ckr_edges, dco_edges, counts, modulo=256):
    """Reference cycles whose count is not right. Cycle k runs from ref_edges[k] to ref_edges[k + 1]
    and counts[k] is COUNT as read in it. A cycle is right only when it and the cycle before each
    hold exactly one CKR edge and COUNT has advanced by the DCO rising edges between those two."""
    ref_edges = _edges(ref_edges, 3)
    ckr_edges = _edges(ckr_edges)
    dco_edges = _edges(dco_edges)
    counts = np.asarray(counts)
    if counts.shape != (ref_edges.size - 1,) or not np.issubdtype(counts.dtype, np.integer):
        raise MeasurementError("need one integer count for each reference cycle")

    # the one CKR edge of each cycle, or nan
    single = np.full(counts.size, np.nan)
    for k in range(counts.size):
        inside = ckr_edges[(ckr_edges > ref_edges[k]) & (ckr_edges <= ref_edges[k + 1])]
        if inside.size == 1:
            single[k] = inside[0]

    errors = 0
    for k in range(1, counts.size):
        if np.isnan(single[k - 1]) or np.isnan(single[k]):
            errors += 1
            continue
        seen = edges_between(dco_edges, single[k - 1], single[k])
        if (int(counts[k]) - int(counts[k - 1])) % modulo != seen % modulo:
            errors += 1
    return errors


def phase_at(edges, times):
    """Oscillator phase in cycles at the given times, counted from edges[0] and interpolated."""
    edges = _edges(edges, 2)
    times = np.asarray(times, float)
    if not np.all(np.isfinite(times)):
        raise MeasurementError("times hold nan or inf")
    if times.size and (times.min() < edges[0] or times.max() > edges[-1]):
        raise MeasurementError("time outside the edges")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def phase_error(ref_edges, dco_edges, fcw, start, offset):
    """Phase error in UI at each reference edge from index start on: offset at start, then
    the reference's FCW a cycle less the oscillator's own advance. Positive means the oscillator lags."""
    ref_edges = np.asarray(ref_edges, float)[start:]
    if ref_edges.size < 1:
        raise MeasurementError("no reference edge after the start")
    theta = phase_at(dco_edges, ref_edges)
    steps = np.arange(ref_edges.size)
    return offset + fcw * steps - (theta - theta[0])


def sign_errors(errors, corrections, threshold):
    """Corrections whose sign is not that of the phase error they answer, where that error exceeds
    threshold. A missing correction (zero) counts as wrong."""
    errors = np.asarray(errors, float)
    corrections = np.asarray(corrections, float)
    if errors.shape != corrections.shape or errors.size == 0:
        raise MeasurementError("phase errors and corrections must pair up")
    judged = np.abs(errors) > threshold
    return int(np.count_nonzero(judged & (np.sign(corrections) != np.sign(errors))))


def step_error_pct(measured, predicted, step):
    """Largest difference of two phase-step responses, as a share of the step."""
    measured = np.asarray(measured, float)
    predicted = np.asarray(predicted, float)
    if measured.shape != predicted.shape or measured.size == 0 or not np.isfinite(step) or step == 0:
        raise MeasurementError("responses must pair up and the step must not be zero")
    return float(100.0 * np.max(np.abs(measured - predicted)) / abs(step))


def detection_errors(phi, valid, waveform, start, tolerance, before_first=True):
    """Cycles whose phase error in the logic is missing or wrong. phi and valid are the logic's
    readings a cycle, waveform the phase error measured on the waveform with any anchor. The logic
    aligns to start at its first valid sample, so the waveform is moved to start there as well. A
    cycle is wrong when it has no valid sample or phi differs from the waveform by more than
    tolerance. With before_first false, cycles ahead of the first valid sample are not judged.
    Without any valid sample every cycle is wrong."""
    phi = np.asarray(phi, float)
    valid = np.asarray(valid)
    waveform = np.asarray(waveform, float)
    if phi.ndim != 1 or phi.size == 0 or phi.shape != valid.shape or phi.shape != waveform.shape:
        raise MeasurementError("phase errors, flags and waveform must pair up")
    if valid.dtype != bool:
        raise MeasurementError("valid flags must be booleans")
    if not (np.all(np.isfinite(phi)) and np.all(np.isfinite(waveform))):
        raise MeasurementError("phase errors hold nan or inf")
    start, tolerance = _finite("start", start), _finite("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    if not valid.any():
        return int(phi.size)
    first = int(np.argmax(valid))
    expected = waveform - waveform[first] + start
    wrong = ~valid | (np.abs(phi - expected) > tolerance)
    if not before_first:
        wrong[:first] = False
    return int(np.count_nonzero(wrong))


def trap_points(t, period, start, stop):
    """Time points a period that a uniform step would need for the same trapezoidal phase error,
    over the steps that start inside (start, stop). Trap's phase error a step grows with the cube of
    the step, so the steps are weighted that way."""
    t = _edges(t, 2)
    period, start, stop = _finite("period", period), _finite("start", start), _finite("stop", stop)
    if period <= 0:
        raise MeasurementError("the period must be positive")
    steps = np.diff(t)[(t[:-1] >= start) & (t[:-1] < stop)]
    if steps.size < 2:
        raise MeasurementError("fewer than two time steps in the span")
    return float(period / np.sqrt(np.sum(steps ** 3) / np.sum(steps)))


def line_dbc(edges, f_line):
    """Level of the phase-modulation line at f_line from the carrier, in dBc, from rising edge times.
    The edges' deviation from a straight line is fitted with one sine and cosine at f_line, and a
    phase amplitude beta gives lines of beta / 2 either side."""
    edges = _edges(edges, 8)
    f_line = _finite("f_line", f_line)
    if f_line <= 0:
        raise MeasurementError("the line's frequency must be positive")
    span = edges[-1] - edges[0]
    if span * f_line < 1:
        raise MeasurementError("the edges span less than one period of the line")
    n = np.arange(edges.size, dtype=float)
    period = span / (edges.size - 1)
    if f_line >= 0.5 / period:
        raise MeasurementError("the line lies above half the carrier")
    # ideal edge instants carry the line's phase
    x = edges[0] + n * period
    basis = np.column_stack([np.ones_like(n), n, np.sin(2 * np.pi * f_line * x), np.cos(2 * np.pi * f_line * x)])
    fit, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    amplitude_s = float(np.hypot(fit[2], fit[3]))
    beta = 2 * np.pi * amplitude_s / fit[1]
    if beta == 0:
        return float("-inf")
    return float(20 * np.log10(beta / 2))
