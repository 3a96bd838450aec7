import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from . import tdc
from .loop import check_stable
from .params import ModelError


@dataclass(frozen=True)
class Run:
    phase_error_ui: np.ndarray
    detected_ui: np.ndarray
    fine_code: np.ndarray
    frequency_hz: np.ndarray
    dither_code: np.ndarray


@dataclass(frozen=True)
class StepResponse:
    phase_error_ui: np.ndarray
    phase_error_ps: np.ndarray
    detected_ps: np.ndarray
    rms_ps: float
    detected_rms_ps: float


def wrap(phase_ui):
    return phase_ui - math.floor(phase_ui + 0.5)


def noise_sequence(values, cycles, name):
    if values is None:
        return np.zeros(cycles)
    values = np.asarray(values, dtype=float)
    if values.shape != (cycles,) or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} must hold one finite value for each of the {cycles} cycles")
    return values


class Detector:
    """The logic's phi from the DCO phase at a REF edge: TDC with its dither, or exact.

    scale stretches the TDC's delays, as temperature does. T_fine stays as the start-up sweep
    found it, at the scale of that moment.
    """

    def __init__(self, params, scale=1.0):
        if params.dither and not params.tracking:
            raise ModelError("the dither acts in tracking only")
        self.params = params
        self.scale = scale
        self.quantised = params.quantise and params.quantise_tdc
        self.t_fine = tdc.period_steps(params, scale=scale) if self.quantised else None
        self.generator = np.random.default_rng(params.seed)
        self.learnt = params.dither_learnt if params.dither else (0.0, 0.0, 0.0)
        self.delays_s = tuple(delay * params.fine_step_s for delay in params.dither_delays) \
            if params.dither else (0.0, 0.0, 0.0)
        self.k_res = params.k_res
        self.code = 0

    def reading(self, offset):
        """tdc.reading for one offset, in plain floats for speed."""
        params = self.params
        if not 0 < offset < math.inf:
            raise ModelError("edge offsets must be finite and after REF")
        offset /= self.scale
        if params.transfer is not None:
            return params.transfer.read_s_at(offset) / params.fine_step_s
        coarse = math.ceil(offset / params.coarse_delay_s)
        if coarse > params.coarse_taps - 1:
            raise ModelError(f"an edge {offset * 1e12:.1f} ps after REF lies beyond the coarse chain")
        residue = coarse * params.coarse_delay_s - offset
        fine = math.floor(residue / params.fine_step_s + params.residue_offset)
        fine = min(max(fine, 0), params.vernier_stages)
        return self.k_res * coarse - fine - 0.5 + params.residue_offset

    def __call__(self, reference, at_edge, f_dco):
        params = self.params
        if self.quantised:
            whole = math.floor(at_edge)
            offset = (whole + 1 - at_edge) / f_dco
            learnt = 0.0
            if params.dither:
                self.code = int(self.generator.integers(8))
                for bit in range(3):
                    if self.code >> bit & 1:
                        offset -= self.delays_s[bit] * self.scale
                        learnt += self.learnt[bit]
                if offset <= 0:
                    offset += 1 / f_dco
            read = self.reading(offset) + learnt
            measured = whole + 1 - read / self.t_fine
        else:
            measured = at_edge
        phi = reference - measured
        return wrap(phi) if params.tracking else phi


def simulate(params, cycles, step_ui=0.0, dco_noise_ui=None, reference_noise_ui=None):
    """Reference-rate loop from the preset code, with the DCO step_ui behind REF at edge 0.

    phase_error_ui is the true R - theta at each ideal REF edge, detected_ui the logic's phi.
    dco_noise_ui is added to the DCO phase over each cycle, and reference_noise_ui moves each
    REF edge later by that many DCO periods. A code launched at an edge acts over the cycle that
    follows it, through the fine bus's settling, and each unit switched adds its phase kick.
    """
    if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, not {cycles!r}")
    if not math.isfinite(step_ui):
        raise ModelError(f"step_ui must be finite, not {step_ui!r}")
    dco_noise = noise_sequence(dco_noise_ui, cycles, "dco_noise_ui")
    reference_noise = noise_sequence(reference_noise_ui, cycles, "reference_noise_ui")
    if params.latency_cycles < 1:
        raise ModelError("the time-domain loop needs at least one cycle from edge to code")
    check_stable(params)

    detect = Detector(params)
    codes_per_ui = params.loop_gain * params.f_ref_hz / params.kdco_hz
    pending = deque([float(params.fine_preset)] * params.latency_cycles)
    reference, theta, integral = 0.0, -step_ui, 0.0
    previous, lag = float(params.fine_preset), 0.0
    settle = params.bus_tau_s * (1 - params.bus_pole)

    true_error = np.empty(cycles)
    detected = np.empty(cycles)
    applied = np.empty(cycles)
    frequency = np.empty(cycles)
    dither = np.zeros(cycles, dtype=int)

    for k in range(cycles):
        code = pending.popleft()
        f_dco = params.f_dco_hz + params.kdco_hz * (code - params.fine_center)

        phi = detect(reference, theta + reference_noise[k], f_dco)
        dither[k] = detect.code

        # pi filter and code
        integral += params.rho * phi
        target = params.fine_preset + codes_per_ui * (params.alpha * phi + integral)
        if params.quantise and params.quantise_code:
            target = round(target)
        pending.append(min(max(target, 0), params.fine_codes))

        true_error[k] = reference - theta
        detected[k] = phi
        applied[k] = code
        frequency[k] = f_dco

        # code update, then the next reference edge, rebased to keep the phases small
        change = code - previous
        previous = code
        lag += params.kdco_hz * change
        kick = params.kick_up_ui * change if change > 0 else -params.kick_down_ui * change
        theta += f_dco / params.f_ref_hz - lag * settle + kick + dco_noise[k]
        lag *= params.bus_pole
        reference += params.fcw
        shift = math.floor(reference)
        reference -= shift
        theta -= shift

    return Run(phase_error_ui=true_error, detected_ui=detected, fine_code=applied,
               frequency_hz=frequency, dither_code=dither)


def phase_step(params, step_ui, cycles, window=16):
    """Phase error after a step of step_ui, and its rms over the last `window` cycles."""
    if not isinstance(window, int) or not 0 < window <= cycles:
        raise ModelError(f"window must be between 1 and {cycles} cycles, not {window!r}")
    run = simulate(params, cycles, step_ui)
    to_ps = params.period_s * 1e12
    error_ps = run.phase_error_ui * to_ps
    detected_ps = run.detected_ui * to_ps
    rms = float(np.sqrt(np.mean(error_ps[-window:] ** 2)))
    detected_rms = float(np.sqrt(np.mean(detected_ps[-window:] ** 2)))
    return StepResponse(phase_error_ui=run.phase_error_ui, phase_error_ps=error_ps,
                        detected_ps=detected_ps, rms_ps=rms, detected_rms_ps=detected_rms)
