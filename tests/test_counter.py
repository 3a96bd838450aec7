import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import counter  # noqa: E402
from measure import MeasurementError  # noqa: E402

VDD = 1.2
PERIOD = 250e-12
EDGE = 20e-12
REF_PERIOD = 2.53e-9
REF_HIGH = 1.5e-9
REF_FIRST = 0.5e-9
T = np.arange(0, 11e-9, 1e-12)


def ramp_steps(times, levels, start):
    """A signal that starts at `start` and moves to each level at each time with a linear edge."""
    points_t, points_v = [0.0], [start]
    level = start
    for when, new in zip(times, levels):
        points_t += [when, when + EDGE]
        points_v += [level, new]
        level = new
    points_t.append(T[-1] + 1e-9)
    points_v.append(level)
    return np.interp(T, points_t, points_v)


def ckv_rises():
    return np.arange(int(T[-1] / PERIOD) + 1) * PERIOD + 100e-12 + EDGE / 2


def ckv_falls():
    return ckv_rises() + PERIOD / 2


def ckv_wave():
    times = np.sort(np.concatenate([ckv_rises(), ckv_falls()])) - EDGE / 2
    levels = [VDD if k % 2 == 0 else 0.0 for k in range(times.size)]
    return ramp_steps(times, levels, 0.0)


def ref_rises():
    return np.arange(REF_FIRST, T[-1] - REF_PERIOD / 2, REF_PERIOD) + EDGE / 2


def ref_wave():
    times, levels = [], []
    for r in ref_rises():
        times += [r - EDGE / 2, r - EDGE / 2 + REF_HIGH]
        levels += [VDD, 0.0]
    return ramp_steps(times, levels, 0.0)


def second_fall_after(when, delay=60e-12):
    return ckv_falls()[ckv_falls() > when][1] + delay


def ckr_rises():
    return np.array([second_fall_after(r) for r in ref_rises()])


def ckr_wave(rises=None, extra=()):
    rises = ckr_rises() if rises is None else rises
    times, levels = [], []
    for r in rises:
        times += [r - EDGE / 2, second_fall_after(r + REF_HIGH - 0.3e-9) - EDGE / 2]
        levels += [VDD, 0.0]
    for start, stop in extra:
        times += [start, stop]
        levels += [VDD, 0.0]
    order = np.argsort(times)
    return ramp_steps(np.array(times)[order], np.array(levels)[order], 0.0)


def edges_before(edges, when):
    return int(np.count_nonzero(edges < when))


def true_counts(start=200, rises=None):
    rises = ckr_rises() if rises is None else rises
    return [(start + edges_before(ckv_rises(), r)) % 256 for r in rises]


def count_bits(values, delay=0.4e-9, order=None, rises=None):
    """COUNT bits (q0 first) that take each value `delay` after each CKR edge."""
    rises = ckr_rises() if rises is None else rises
    order = order or list(range(8))
    bits = []
    for k in order:
        levels = [VDD * ((v >> k) & 1) for v in values]
        bits.append(ramp_steps([r + delay for r in rises], levels, 0.0))
    return bits


def check(bits, ckr=None, ckv=None):
    return counter.cycle_counts(T, ref_wave(), ckv_wave() if ckv is None else ckv,
                                ckr_wave() if ckr is None else ckr, bits, VDD)


def test_known_counts_have_no_errors():
    assert ref_rises().size == 4
    assert check(count_bits(true_counts())) == (0, 2)


def test_counts_wrap_through_255():
    values = true_counts(start=240)
    assert values[-1] < values[0]
    assert check(count_bits(values)) == (0, 2)


def test_half_rate_counter_fails_every_cycle():
    values = [edges_before(ckv_rises(), r) // 2 for r in ckr_rises()]
    assert check(count_bits(values)) == (2, 2)


def test_count_off_by_one_in_one_cycle_fails_two_checks():
    values = true_counts()
    values[1] += 1
    assert check(count_bits(values)) == (2, 2)


def test_rising_edges_are_counted_not_falling():
    # the middle ckr edge moves from just after a falling edge to just after the next rising edge,
    # so its window holds one falling edge fewer than rising edges
    rises = ckr_rises()
    rises[1] = ckv_rises()[ckv_rises() > rises[1]][0] + 10e-12
    rising = true_counts(rises=rises)
    falling = [edges_before(ckv_falls(), r) for r in rises]
    assert falling[1] - falling[0] == rising[1] - rising[0] - 1
    assert check(count_bits(rising, rises=rises), ckr=ckr_wave(rises)) == (0, 2)
    assert check(count_bits(falling, rises=rises), ckr=ckr_wave(rises)) == (2, 2)


def test_extra_ckr_edge_fails_its_cycles():
    rises = ckr_rises()
    glitch = (ref_rises()[1] + 2.35e-9, ref_rises()[1] + 2.45e-9)
    assert check(count_bits(true_counts()), ckr=ckr_wave(extra=[glitch])) == (2, 2)


def test_missing_ckr_edge_fails_its_cycles():
    rises = ckr_rises()[[0, 2, 3]]
    values = true_counts(rises=rises)
    values.insert(1, values[0])
    bits = count_bits(values, rises=ckr_rises())
    assert check(bits, ckr=ckr_wave(rises)) == (2, 2)


def test_swapped_bit_order_fails():
    bits = count_bits(true_counts(start=3), order=list(range(7, -1, -1)))
    assert check(bits) == (2, 2)


def test_bit_between_levels_fails():
    bits = count_bits(true_counts())
    bits[2] = np.where(T > 3.5e-9, 0.5 * VDD, bits[2])
    with pytest.raises(MeasurementError):
        check(bits)


def test_missing_or_garbled_input_fails():
    bits = count_bits(true_counts())
    with pytest.raises(MeasurementError):
        check(bits[:7])
    with pytest.raises(MeasurementError):
        check(bits, ckr=ckr_wave()[:-1])
    nan_bits = [b.copy() for b in bits]
    nan_bits[0][5000] = np.nan
    with pytest.raises(MeasurementError):
        check(nan_bits)
    with pytest.raises(MeasurementError):
        counter.cycle_counts(T, np.zeros_like(T), ckv_wave(), ckr_wave(), bits, VDD)
    assert check(bits, ckr=np.zeros_like(T)) == (2, 2)


def test_ref_steps_through_every_phase_of_one_ckv_period():
    f_ckv = 4.36e9
    ref = counter.ref_period(f_ckv)
    assert ref == pytest.approx(1 / counter.F_REF, rel=0.016)
    phases = np.sort((np.arange(counter.PHASES) * ref * f_ckv) % 1.0)
    assert np.allclose(np.diff(phases), 1 / counter.PHASES, atol=1e-9)


def test_every_corner_has_its_highest_dco_frequency():
    assert counter.F_MAX["ss"] < counter.F_MAX["tt"] < counter.F_MAX["ff"]
    assert all(4.1e9 < f < 4.5e9 for f in counter.F_MAX.values())


@pytest.mark.parametrize("delays", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_settle_time_takes_the_worst_window(delays):
    ckr = np.array([1.01e-9, 4.0e-9, 8.0e-9])
    bits = [ramp_steps([ckr[0] + delays[0], ckr[1] + delays[1]], [VDD, 0.0], 0.0)] + [np.zeros_like(T)] * 7
    assert counter.settle_time(T, ckr_wave(ckr), bits, VDD) == pytest.approx(2e-9 + EDGE / 2, abs=2e-12)


@pytest.mark.parametrize("delays", [(90e-12, 140e-12), (140e-12, 90e-12)])
def test_ckr_delay_takes_the_worst_edge(delays):
    rises = np.array([ckv_falls()[5] + delays[0], ckv_falls()[20] + delays[1]])
    assert counter.ckr_delay(T, ckv_wave(), ckr_wave(rises), VDD) == pytest.approx(140e-12, abs=2e-12)


def test_failing_run_prints_its_reason_and_no_figure(monkeypatch, capsys):
    def stuck(*args, **kwargs):
        raise MeasurementError("q3 is at 0.399 V at 3.596e-08 s")

    monkeypatch.setattr(counter, "run", stuck)
    monkeypatch.setenv("KV_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert counter.main([]) == 1
    out, err = capsys.readouterr()
    assert "q3 is at 0.399 V" in err
    assert "count_errors" not in out
