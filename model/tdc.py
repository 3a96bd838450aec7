import bisect
import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from .params import ModelError


def ideal_read(offset_s, step_s):
    """A code n stands for n - 1 to n steps and is read at the middle of its step."""
    return step_s * (math.ceil(offset_s / step_s) - 0.5)


@dataclass(frozen=True)
class Transfer:
    """The tdc bench's readings against true offsets at one corner, rising edge first.

    The logic aligns its phase to its first reading, so the rising edge's common error is taken
    out of both edges. Between the bench's offsets the reading is the quantiser of the measured
    step plus the bench's own error beyond that quantiser at its offsets, interpolated. Where a
    bench offset falls inside a step, its quantisation is counted twice, which errs on the high side.
    """
    true_s: tuple
    read_s: tuple
    fine_step_s: float
    dither_step_s: float
    duty: float
    kres: float
    period_s: float

    def __post_init__(self):
        true = np.asarray(self.true_s, dtype=float)
        read = np.asarray(self.read_s, dtype=float)
        if true.ndim != 2 or true.shape[1] != 2 or true.shape != read.shape or true.shape[0] < 4:
            raise ModelError("the transfer table needs four or more rows of rising and falling "
                             "offsets with a reading each")
        if not np.all(np.isfinite(true)) or not np.all(np.isfinite(read)):
            raise ModelError("the transfer table holds a missing or non-finite value")
        for name in ("fine_step_s", "period_s", "kres"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if not 0 <= self.dither_step_s < self.fine_step_s:
            raise ModelError("the dither step must lie in 0 to 1 fine step")
        if not 0 < self.duty < 1:
            raise ModelError(f"duty {self.duty} must lie between 0 and 1")
        if self.fine_step_s * 4 > self.period_s:
            raise ModelError("the fine step must be far shorter than the period")

        period = self.period_s
        true = true % period
        error = (read - true + period / 2) % period - period / 2
        common = np.angle(np.mean(np.exp(2j * np.pi * error[:, 0] / period))) * period / (2 * np.pi)
        error = error - common
        curves = []
        for edge in range(2):
            order = np.argsort(true[:, edge])
            offsets = true[order, edge]
            if np.any(np.diff(offsets) <= 0):
                raise ModelError("the transfer table repeats an offset")
            beyond = [e - (ideal_read(t, self.fine_step_s) - t)
                      for t, e in zip(offsets, error[order, edge])]
            # one period either side, so every offset has a point on both sides
            extended = np.concatenate([offsets - period, offsets, offsets + period])
            curves.append((tuple(extended), tuple(beyond * 3)))
        object.__setattr__(self, "_curves", tuple(curves))
        object.__setattr__(self, "_error_s", error)

    @property
    def error_s(self):
        """Reading less true offset at the bench's offsets, common part removed, rising and falling."""
        return self._error_s

    @property
    def dither_steps(self):
        return self.dither_step_s / self.fine_step_s

    def read_s_at(self, offset_s, edge=0):
        """Reading for one offset in seconds, rising edge 0, falling edge 1."""
        offsets, beyond = self._curves[edge]
        wrapped = offset_s % self.period_s
        right = bisect.bisect_right(offsets, wrapped)
        left = right - 1
        share = (wrapped - offsets[left]) / (offsets[right] - offsets[left])
        systematic = beyond[left] + share * (beyond[right] - beyond[left])
        return ideal_read(offset_s, self.fine_step_s) + systematic

    def ideal(self):
        """The same TDC with no error beyond the quantiser of its step."""
        true = np.asarray(self.true_s, dtype=float) % self.period_s
        read = np.vectorize(lambda t: ideal_read(t, self.fine_step_s))(true)
        return dataclasses.replace(self, read_s=read)

    def as_record(self):
        return dict(true_s=np.asarray(self.true_s, float).tolist(),
                    read_s=np.asarray(self.read_s, float).tolist(), fine_step_s=self.fine_step_s,
                    dither_step_s=self.dither_step_s, duty=self.duty, kres=self.kres,
                    period_s=self.period_s)


def from_table(table, period_s):
    """Transfer from the tdc bench's transfer_table, whose times are in ps."""
    keys = ("true_ps", "read_ps", "fine_step_ps", "kres", "dither_step_ps", "duty")
    if not isinstance(table, dict) or any(key not in table for key in keys):
        raise ModelError(f"the transfer table lacks {[k for k in keys if k not in (table or {})]}")
    try:
        values = {key: np.asarray(table[key], dtype=float) for key in keys}
    except (TypeError, ValueError) as exc:
        raise ModelError(f"the transfer table holds a value that is not a number: {exc}") from exc
    scalars = {key: float(values[key]) for key in keys[2:] if values[key].ndim == 0}
    if len(scalars) != 4:
        raise ModelError("fine step, K_res, dither step and duty must be single numbers")
    return Transfer(true_s=values["true_ps"] * 1e-12, read_s=values["read_ps"] * 1e-12,
                    fine_step_s=scalars["fine_step_ps"] * 1e-12,
                    dither_step_s=scalars["dither_step_ps"] * 1e-12, duty=scalars["duty"],
                    kres=scalars["kres"], period_s=float(period_s))


def convert(offset_s, params):
    """Coarse tap and Vernier code of the ideal two-step TDC for DCO edges offset_s after tap 0,
    which the model puts at REF.

    The coarse code is the index of the first tap after the edge. The Vernier code counts whole
    fine steps from the edge to that tap, plus the array's constant offset.
    """
    offset = np.asarray(offset_s, dtype=float)
    if np.any(~np.isfinite(offset)) or np.any(offset <= 0):
        raise ModelError("edge offsets must be finite and after REF")

    coarse = np.ceil(offset / params.coarse_delay_s)
    if np.any(coarse > params.coarse_taps - 1):
        raise ModelError(f"an edge {offset.max() * 1e12:.1f} ps after REF lies beyond the "
                         "coarse chain")

    residue = coarse * params.coarse_delay_s - offset
    fine = np.floor(residue / params.fine_step_s + params.residue_offset)
    fine = np.clip(fine, 0, params.vernier_stages)
    return coarse.astype(int), fine.astype(int)


def decode(coarse, residue, k_res):
    """t = K_res*Delta - delta - 1/2 in fine steps, as the logic decodes the codes.

    A Vernier code n stands for n to n + 1 steps, so it is read at the middle of that step.
    """
    return k_res * np.asarray(coarse, dtype=float) - np.asarray(residue, dtype=float) - 0.5


def reading(offset_s, params, edge=0, scale=1.0):
    """The logic's t_r (edge 0) or t_f (edge 1) for edges offset_s after REF, in fine steps.

    With a measured transfer the residue's constant offset is already gone. scale stretches
    the TDC's delays, as temperature does.
    """
    if params.transfer is not None:
        transfer = params.transfer
        offsets = np.asarray(offset_s, dtype=float)
        if np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
            raise ModelError("edge offsets must be finite and after REF")
        read = np.vectorize(lambda t: transfer.read_s_at(t / scale, edge))(offsets)
        return read / transfer.fine_step_s
    coarse, fine = convert(np.asarray(offset_s, dtype=float) / scale, params)
    return decode(coarse, fine, params.k_res) + params.residue_offset


def period_steps(params, points=1024, scale=1.0):
    """T_fine as the logic takes it during start-up, from both edge orders over a sweep of offsets.

    Each order reads one phase of CKV (low time when the falling edge comes first), so their sum
    is the period at any duty cycle. The ideal TDC has no duty of its own, and any duty gives
    the same sum, so it takes half.
    """
    duty = params.transfer.duty if params.transfer is not None else 0.5
    phase = (np.arange(points) + 0.5) / points
    rising = reading((1 - phase) * params.period_s, params, 0, scale)
    to_fall = (duty - phase) % 1.0
    falling = reading(np.where(to_fall > 0, to_fall, 1.0) * params.period_s, params, 1, scale)
    high = falling < rising
    if high.all() or not high.any():
        raise ModelError("the sweep saw only one edge order")
    return float(np.mean(rising[high] - falling[high]) + np.mean(falling[~high] - rising[~high]))


def fraction(offset_s, params, t_fine=None):
    """epsilon = t_r/T_fine, with T_fine from the start-up sweep unless given.

    The logic aligns its reference to its first reading, which removes the Vernier's constant offset
    from every later one. The model removes that offset exactly and so takes the first reading's own
    quantisation error at its mean, which is zero.
    """
    return reading(offset_s, params) / (t_fine or period_steps(params))


def gain(params, points=4096):
    """Slope of the fraction read against the true fraction over one DCO period."""
    true = (np.arange(points) + 0.5) / points
    read = fraction(true * params.period_s, params, period_steps(params))
    return float(np.polyfit(true, read, 1)[0])


def params_from_record(values):
    """Params from a model bench record, whose transfer table is stored as plain lists."""
    from .params import Params
    values = dict(values)
    if values.get("transfer") is not None:
        values["transfer"] = Transfer(**values["transfer"])
    return Params(**values)


def record_of(params):
    """A model bench record of params, with the transfer table as plain lists."""
    values = dict(vars(params))
    if params.transfer is not None:
        values["transfer"] = params.transfer.as_record()
    return values
