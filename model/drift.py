import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from .loop import check_stable
from .params import ModelError
from .timedomain import Detector


@dataclass(frozen=True)
class Ladder:
    """DCO frequency at the middle fine code for neighbouring coarse codes, at the bench's own
    temperature, the frequency shift with temperature at fixed codes, and the TDC's delays at
    those temperatures over its delays at the bench's (1 where not measured)."""
    coarse: tuple
    frequency_hz: tuple
    middle: int
    temperature_c: tuple
    shift_hz: tuple
    tdc_scale: tuple = ()

    def __post_init__(self):
        codes = list(self.coarse)
        if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
            raise ModelError("the ladder needs two or more consecutive coarse codes")
        if len(self.frequency_hz) != len(codes) or np.any(np.diff(self.frequency_hz) <= 0):
            raise ModelError("the ladder's frequencies must rise with the coarse code")
        if len(self.temperature_c) != len(self.shift_hz) or len(set(self.temperature_c)) < 2:
            raise ModelError("the temperature shift needs two or more temperatures")
        scale = tuple(self.tdc_scale) or (1.0,) * len(self.temperature_c)
        if len(scale) != len(self.temperature_c) or not all(math.isfinite(x) and x > 0 for x in scale):
            raise ModelError("the TDC's delay scale needs one positive value a temperature")
        order = min(2, len(set(self.temperature_c)) - 1)
        fit = np.polyfit(self.temperature_c, self.shift_hz, order)
        object.__setattr__(self, "_shift_fit", tuple(float(c) for c in fit))
        fit = np.polyfit(self.temperature_c, scale, order)
        object.__setattr__(self, "_scale_fit", tuple(float(c) for c in fit))

    def drift_hz(self, temperature_c):
        """Shift at fixed codes, linear or quadratic through the measured temperatures."""
        return np.polyval(self._shift_fit, temperature_c)

    def scale(self, temperature_c):
        """The TDC's delays over the bench's, through the measured temperatures."""
        return np.polyval(self._scale_fit, temperature_c)

    def at(self, coarse):
        if coarse not in self.coarse:
            raise ModelError(f"coarse code {coarse} lies outside the measured ladder "
                             f"{self.coarse[0]} to {self.coarse[-1]}")
        return self.frequency_hz[self.coarse.index(coarse)]


# adpll_kdco's counts: 2^12 reference cycles a window, the fine span 16 to 48, eight bands either side
WINDOW_CYCLES = 2**12
FINE_LOW = 16
FINE_HIGH = 48
TABLE_BANDS = 8
STEP_RESOLUTION = 1 / 256


def step_table(ladder, band, kdco_hz, shift_hz, f_ref_hz, bands=TABLE_BANDS):
    """The coarse steps as the logic measures them at start-up, in fine codes: DCO cycles counted
    over one window at the middle code of each band beside `band`, over those the fine span adds.
    Entry k is the step from code k to k + 1. Bands outside the ladder or the bank get no entry."""
    def count(coarse, fine):
        frequency = ladder.at(coarse) + kdco_hz * (fine - ladder.middle) + shift_hz
        return math.floor(frequency * WINDOW_CYCLES / f_ref_hz)

    span = count(band, FINE_HIGH) - count(band, FINE_LOW)
    if span <= 0:
        raise ModelError("the fine span adds no DCO cycles to the count")
    table = {}
    for code in range(band - bands, band + bands):
        if code in ladder.coarse and code + 1 in ladder.coarse:
            step = (count(code + 1, ladder.middle) - count(code, ladder.middle)) \
                * (FINE_HIGH - FINE_LOW) / span
            table[code] = round(step / STEP_RESOLUTION) * STEP_RESOLUTION
    return table


def steps(table, coarse):
    """Steps to the codes above and below from the logic's table, 0 where it holds none."""
    return table.get(coarse, 0.0), table.get(coarse - 1, 0.0)


def margin(params, step_up, step_down, codes_per_ui):
    """Integrator's distance from the centre that moves the coarse code: half the larger step and
    the proportional swing at a quarter UI, held inside the fine bank."""
    return min(max(step_up, step_down) / 2 + codes_per_ui * params.alpha / 4,
               params.fine_codes / 2)


@dataclass(frozen=True)
class DriftRun:
    phase_error_ui: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    temperature_c: np.ndarray

    @property
    def max_phase_ui(self):
        return float(np.max(np.abs(self.phase_error_ui)))

    @property
    def coarse_moves(self):
        return int(np.count_nonzero(np.diff(self.coarse)))


def simulate(params, ladder, temperatures_c):
    """Tracking loop whose DCO and TDC drift with temperature, one temperature a reference cycle.

    The loop starts locked at the first temperature on the band nearest the target, with the
    integrator holding the band's offset, and the logic's step table and T_fine as start-up found
    them there. Codes are launched params.latency_cycles after the edge.
    """
    temperatures = np.asarray(temperatures_c, dtype=float)
    if temperatures.ndim != 1 or temperatures.size < 2 or not np.all(np.isfinite(temperatures)):
        raise ModelError("the drift case needs a finite temperature for each cycle")
    if not params.tracking:
        raise ModelError("the drift case runs in tracking")
    check_stable(params)

    middle = ladder.middle
    kdco = params.kdco_hz
    codes_per_ui = params.loop_gain * params.f_ref_hz / kdco

    shifts = ladder.drift_hz(temperatures)

    def frequency(coarse, fine, shift):
        return ladder.at(coarse) + kdco * (fine - middle) + shift

    start = float(shifts[0])
    coarse = min(ladder.coarse, key=lambda c: abs(frequency(c, middle, start) - params.f_dco_hz))
    integral = (params.f_dco_hz - frequency(coarse, middle, start)) / kdco / codes_per_ui
    first = min(max(round(middle + codes_per_ui * integral), 0), params.fine_codes)
    pending = deque([(coarse, first)] * params.latency_cycles)
    table = step_table(ladder, coarse, kdco, start, params.f_ref_hz)
    step_up, step_down = steps(table, coarse)

    scales = ladder.scale(temperatures)
    detect = Detector(params, scale=float(scales[0]))
    reference, theta = 0.0, 0.0
    cycles = temperatures.size
    error = np.empty(cycles)
    coarse_codes = np.empty(cycles, dtype=int)
    fine_codes = np.empty(cycles)
    for k in range(cycles):
        band, fine = pending.popleft()
        f_dco = frequency(band, fine, float(shifts[k]))
        detect.scale = float(scales[k])
        phi = detect(reference, theta, f_dco)

        # pi filter with the coarse step of the tracking rule
        integral += params.rho * phi
        threshold = margin(params, step_up, step_down, codes_per_ui)
        offset = codes_per_ui * integral
        if offset > threshold and coarse + 1 in ladder.coarse and step_up > 0:
            coarse += 1
            integral -= step_up / codes_per_ui
            step_up, step_down = steps(table, coarse)
        elif offset < -threshold and coarse - 1 in ladder.coarse and step_down > 0:
            coarse -= 1
            integral += step_down / codes_per_ui
            step_up, step_down = steps(table, coarse)
        target = middle + codes_per_ui * (params.alpha * phi + integral)
        if params.quantise and params.quantise_code:
            target = round(target)
        pending.append((coarse, min(max(target, 0), params.fine_codes)))

        error[k] = reference - theta
        coarse_codes[k] = band
        fine_codes[k] = fine

        theta += f_dco / params.f_ref_hz
        reference += params.fcw
        shift = math.floor(reference)
        reference -= shift
        theta -= shift
    return DriftRun(phase_error_ui=error, coarse=coarse_codes, fine=fine_codes,
                    temperature_c=temperatures)


def ramp(start_c, stop_c, cycles, hold=2000):
    """Temperatures: held at start_c, then a straight ramp to stop_c."""
    if not isinstance(cycles, int) or cycles < 2 or not isinstance(hold, int) or hold < 0:
        raise ModelError("the ramp needs two or more cycles and a non-negative hold")
    return np.concatenate([np.full(hold, float(start_c)), np.linspace(start_c, stop_c, cycles)])
