import numpy as np
import pytest

import measure


def square(t, period, delay=0.0, high=1.2):
    return np.where(((t - delay) % period) < period / 2, high, 0.0)


def test_sample_code_reads_lsb_first():
    t = np.linspace(0, 1e-9, 1001)
    bits = [np.full_like(t, 1.2), np.zeros_like(t), np.full_like(t, 1.2)]
    assert list(measure.sample_code(t, bits, [0.5e-9], 0.6)) == [5]


def test_sample_code_outside_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.sample_code(t, [np.zeros_like(t)], [2e-9], 0.6)


def counting(cycles=12, fcw=30.75, first=5.3):
    """REF edges, CKR edges just after them, DCO edges and the counts a right counter holds."""
    dco = np.arange(2000) + 0.5
    ref = first + fcw * np.arange(cycles + 1)
    ckr = ref[:-1] + 0.7
    counts = np.array([np.count_nonzero(dco <= e) for e in ckr]) % 256
    return ref, ckr, dco, counts


def test_count_errors_known_answer():
    ref, ckr, dco, counts = counting()
    assert measure.count_errors(ref, ckr, dco, counts) == 0


def test_count_errors_count_high_or_low():
    ref, ckr, dco, counts = counting()
    for change in (1, -1):
        wrong = counts.copy()
        wrong[4] = (wrong[4] + change) % 256
        # cycle 4 and cycle 5 both see a wrong increment
        assert measure.count_errors(ref, ckr, dco, wrong) == 2


def test_count_errors_wraps_modulo():
    ref, ckr, dco, counts = counting(cycles=20)
    assert counts.max() - counts.min() > 200
    assert np.any(np.diff(counts) < 0)
    assert measure.count_errors(ref, ckr, dco, counts) == 0


def test_count_errors_dropped_ckr_edge():
    ref, ckr, dco, counts = counting()
    # the counter holds its old value through the missing edge
    dropped = np.delete(ckr, 6)
    held = counts.copy()
    held[6] = held[5]
    assert measure.count_errors(ref, dropped, dco, held) == 2
    # a count that happens to look right still fails without its edge
    assert measure.count_errors(ref, dropped, dco, counts) == 2


def test_count_errors_extra_ckr_edge():
    ref, ckr, dco, counts = counting()
    extra = np.sort(np.append(ckr, ckr[3] + 2.0))
    assert measure.count_errors(ref, extra, dco, counts) == 2


def test_count_errors_ckr_edge_in_the_next_cycle():
    ref, ckr, dco, counts = counting()
    late = ckr.copy()
    late[7] = ref[8] + 0.2
    assert measure.count_errors(ref, np.sort(late), dco, counts) >= 2


@pytest.mark.parametrize("change", ["short_counts", "nan_ckr", "unordered_ref", "float_counts", "few_refs"])
def test_count_errors_garbled_fails(change):
    ref, ckr, dco, counts = counting()
    if change == "short_counts":
        counts = counts[:-1]
    elif change == "nan_ckr":
        ckr = ckr.copy()
        ckr[2] = np.nan
    elif change == "unordered_ref":
        ref = ref[::-1]
    elif change == "float_counts":
        counts = counts + 0.5
    elif change == "few_refs":
        ref, counts = ref[:2], counts[:1]
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(ref, ckr, dco, counts)


def test_phase_error_sign_and_scale():
    period = 250e-12
    fcw = 30.75
    ref = np.arange(12) * fcw * period * 1.001 + 1e-9
    dco = np.arange(0, 12 * 31 + 40) * period
    errors = measure.phase_error(ref, dco, fcw, 0, 0.25)
    assert errors[0] == pytest.approx(0.25)
    # reference slower than fcw periods: the oscillator runs ahead, the error falls by fcw/1000 a cycle
    assert errors[5] - errors[4] == pytest.approx(-fcw * 0.001, rel=1e-6)
    assert errors[-1] == pytest.approx(0.25 - 11 * fcw * 0.001, rel=1e-6)


def test_phase_error_outside_edges_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_error([0.0, 10.0], [1.0, 2.0, 3.0], 1.0, 0, 0.0)


def test_sign_errors_counts_wrong_and_missing():
    errors = np.array([0.3, 0.2, -0.2, 0.01, 0.2])
    corrections = np.array([1.0, -1.0, -2.0, -5.0, 0.0])
    assert measure.sign_errors(errors, corrections, 0.02) == 2
    assert measure.sign_errors(corrections * 0 + 0.3, np.full(5, 1.0), 0.02) == 0


def test_step_error_pct_both_orders():
    a = np.array([0.25, 0.2, 0.15])
    b = np.array([0.25, 0.22, 0.14])
    assert measure.step_error_pct(a, b, 0.25) == pytest.approx(8.0)
    assert measure.step_error_pct(b, a, 0.25) == pytest.approx(8.0)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(a, b[:2], 0.25)


def test_crossings_interpolates_and_orders():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, 1e-9, 0.2e-9)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert np.allclose(np.diff(rise), 1e-9, atol=2e-12)
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, abs=2e-12)
