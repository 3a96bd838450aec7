from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .params import ModelError

HALF_POWER_DB = -10 * np.log10(2)


@dataclass(frozen=True)
class ClosedLoop:
    bandwidth_hz: float
    peaking_db: float
    peak_hz: float


def polynomials(params):
    """Forward path, error path and characteristic polynomial of the loop, in powers of z^-1.

    The open loop is (alpha + rho/(1 - z^-1)) z^-(d+1)/(1 - z^-1) with d cycles from edge to code.
    A fine bus that settles with time constant tau adds ((1 - b) - (a - b) z^-1)/(1 - a z^-1), with
    a = exp(-T/tau) and b = tau (1 - a)/T, the phase that each cycle loses to the settling.
    """
    if params.rho > 0:
        filter_zeros, filter_poles = [params.alpha + params.rho, -params.alpha], [1.0, -1.0]
    else:
        filter_zeros, filter_poles = [params.alpha], [1.0]
    delay = params.latency_cycles + 1
    forward = np.concatenate([np.zeros(delay), params.loop_gain * np.array(filter_zeros)])
    integrators = np.convolve(filter_poles, [1.0, -1.0])
    if params.bus_tau_s > 0:
        a, b = params.bus_pole, params.bus_lag
        forward = np.convolve(forward, [1 - b, -(a - b)])
        integrators = np.convolve(integrators, [1.0, -a])
    size = max(forward.size, integrators.size)
    characteristic = np.pad(forward, (0, size - forward.size)) \
        + np.pad(integrators, (0, size - integrators.size))
    return forward, integrators, characteristic


def poles(params):
    characteristic = polynomials(params)[2]
    return np.roots(characteristic)


def check_stable(params):
    radius = np.abs(poles(params)).max()
    if radius >= 1:
        raise ModelError(f"the loop is unstable (pole radius {radius:.4f})")


def responses(params, frequency_hz):
    """Reference-to-output H and DCO-to-output E = 1 - H at the given offsets."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / params.f_ref_hz)
    forward, integrators, characteristic = polynomials(params)
    inverse = 1 / z
    denominator = np.polyval(characteristic[::-1], inverse)
    through = np.polyval(forward[::-1], inverse) / denominator
    error = np.polyval(integrators[::-1], inverse) / denominator
    return through, error


def gain_db(params, frequency_hz):
    return 20 * np.log10(np.abs(responses(params, frequency_hz)[0]))


def closed_loop(params, points=4000):
    """Half-power bandwidth and peaking of the phase transfer from the z-domain loop."""
    check_stable(params)
    nyquist = params.f_ref_hz / 2
    grid = np.concatenate([[0.0], np.geomspace(nyquist * 1e-5, nyquist, points)])
    level = gain_db(params, grid)

    inside = np.nonzero(level >= HALF_POWER_DB)[0]
    if inside.size == 0 or inside[-1] == grid.size - 1:
        raise ModelError("the closed loop does not fall to half power below Nyquist")
    last = inside[-1]
    bandwidth = optimize.brentq(lambda f: gain_db(params, f) - HALF_POWER_DB,
                                grid[last], grid[last + 1], xtol=1e-3)

    top = int(np.argmax(level))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    best = optimize.minimize_scalar(lambda f: -gain_db(params, f), bounds=(low, high),
                                    method="bounded", options=dict(xatol=1.0))
    peak_hz, peaking = (best.x, -best.fun) if -best.fun > level[top] else (grid[top], level[top])
    return ClosedLoop(bandwidth_hz=float(bandwidth), peaking_db=float(peaking),
                      peak_hz=float(peak_hz))
