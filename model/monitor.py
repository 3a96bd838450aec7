import numpy as np

from .params import ModelError
from .timedomain import Detector

PHI_BITS = 17
PHI_FRACTION = 12
FCW_FRACTION = 19
WINDOW = 256


def held_codes_phi(params, offset_s, before, after, start_ui=0.0):
    """The logic's phi with the codes held and the DCO at exactly FCW*f_REF, the DCO moved
    offset_s later from cycle `before` on, `before + after` cycles in all."""
    if not isinstance(before, int) or not isinstance(after, int) or before < 0 or after < 1:
        raise ModelError("the monitor case needs whole, non-negative cycle counts")
    detect = Detector(params)
    shift_ui = offset_s * params.f_dco_hz
    reference, theta = 0.0, -start_ui
    phi = np.empty(before + after)
    for k in range(before + after):
        lag = shift_ui if k >= before else 0.0
        phi[k] = detect(reference, theta - lag, params.f_dco_hz)
        theta += params.fcw
        reference += params.fcw
        whole = np.floor(reference)
        reference -= whole
        theta -= whole
    return phi


def to_fixed(phi_ui):
    """phi as the logic carries it: signed, 17 bits, 12 of them fractional."""
    phi = np.asarray(phi_ui, dtype=float)
    if not np.all(np.isfinite(phi)):
        raise ModelError("phi holds nan or inf")
    codes = np.round(phi * 2**PHI_FRACTION).astype(np.int64)
    top = 2 ** (PHI_BITS - 1)
    if np.any(codes >= top) or np.any(codes < -top):
        raise ModelError(f"phi leaves the {PHI_BITS}-bit range")
    return codes


def fcw_code(fcw):
    code = round(fcw * 2**FCW_FRACTION)
    if not 0 < code < 2**24:
        raise ModelError(f"FCW {fcw} does not fit 24 bits")
    return code


def first_window_after(updates, step_cycle, latency=4):
    """The first monitor update whose whole window, with `latency` cycles of slack, follows the
    step. updates holds (cycle, mean_fs, rms_fs) in cycles of valid phi."""
    for cycle, mean, rms in updates:
        if cycle - (WINDOW - 1) - latency >= step_cycle:
            return cycle, mean, rms
    raise ModelError(f"no monitor update covers a whole window after cycle {step_cycle}")


def window_mean_fs(phi_codes, fcw, f_ref_hz):
    """The window mean a monitor should report, in fs, for one window of phi codes."""
    period_fs = 1e15 / (fcw * f_ref_hz)
    return float(np.mean(phi_codes) / 2**PHI_FRACTION * period_fs)
