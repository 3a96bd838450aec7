import numpy as np

from .params import ModelError


def convert(offset_s, params):
    """Coarse tap and Vernier code for DCO edges offset_s after tap 0, which the model puts at REF.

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


def reading(offset_s, params):
    """The logic's t_r for edges offset_s after tap 0, in fine steps."""
    coarse, fine = convert(offset_s, params)
    return decode(coarse, fine, params.k_res)


def period_steps(params, points=1024):
    """T_fine as the logic takes it during start-up, from both edge orders over a sweep of offsets.

    Each order reads one phase of CKV (low time when the falling edge comes first), so their sum
    is the period at any duty cycle. The value is held through lock.
    """
    phase = (np.arange(points) + 0.5) / points
    rising = reading((1 - phase) * params.period_s, params)
    to_fall = (params.duty - phase) % 1.0
    falling = reading(np.where(to_fall > 0, to_fall, 1.0) * params.period_s, params)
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
    return (reading(offset_s, params) + params.residue_offset) / (t_fine or period_steps(params))


def gain(params, points=4096):
    """Slope of the fraction read against the true fraction over one DCO period."""
    true = (np.arange(points) + 0.5) / points
    read = fraction(true * params.period_s, params, period_steps(params))
    return float(np.polyfit(true, read, 1)[0])
