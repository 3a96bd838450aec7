import numpy as np
import pytest

import measure

F_DCO = 4e9
DELAY = 37e-12


def sine(cycles=10, points=200, amplitude=0.5, offset=0.6):
    t = np.arange(cycles * points + 1) / (points * F_DCO)
    return t, offset + amplitude * np.sin(2 * np.pi * F_DCO * (t - DELAY))


def pulses(period, high_from, high_to, edge, cycles, high=1.2):
    """Piecewise-linear pulses whose mid-level crossings fall exactly at high_from and high_to."""
    t, v = [0.0], [0.0]
    for k in range(cycles):
        start = k * period
        for middle, low_to_high in ((high_from, True), (high_to, False)):
            t += [start + middle - edge / 2, start + middle + edge / 2]
            v += [0.0, high] if low_to_high else [high, 0.0]
    t.append(cycles * period)
    v.append(0.0)
    return np.array(t), np.array(v)


# crossings

def test_crossings_of_a_sine():
    t, v = sine()
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    expected = DELAY + np.arange(10) / F_DCO
    assert rise.size == 10 and fall.size == 10
    assert np.allclose(rise, expected, rtol=0, atol=0.05e-12)
    assert np.allclose(fall, expected + 0.5 / F_DCO, rtol=0, atol=0.05e-12)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])
    assert np.allclose(measure.crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25])


def test_crossings_none_when_level_missed():
    t, v = sine()
    assert measure.crossings(t, v, 1.5).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0], "rise"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], "rise"),
])
def test_crossings_garbled_input_fails(t, v, edge):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, v, 0.5, edge)


def test_crossings_nan_level_fails():
    t, v = sine()
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, v, np.nan)


# differential crossings

def test_differential_crossings_sign():
    t, v = sine(amplitude=0.3, offset=0.0)
    p, n = 0.8 + v, 0.8 - v
    expected = DELAY + np.arange(10) / F_DCO
    assert np.allclose(measure.differential_crossings(t, p, n), expected, rtol=0, atol=0.05e-12)
    swapped = measure.differential_crossings(t, n, p)
    assert np.allclose(swapped, expected + 0.5 / F_DCO, rtol=0, atol=0.05e-12)


def test_differential_crossings_ignore_common_mode():
    t, v = sine(amplitude=0.3, offset=0.0)
    drift = 0.2 * t / t[-1]
    plain = measure.differential_crossings(t, 0.8 + v, 0.8 - v, "fall")
    shifted = measure.differential_crossings(t, 0.8 + v + drift, 0.8 - v + drift, "fall")
    assert np.allclose(plain, shifted, rtol=0, atol=1e-18)


def test_differential_crossings_garbled_input_fails():
    t, v = sine()
    with pytest.raises(measure.MeasurementError):
        measure.differential_crossings(t, v, -v, "both ways")
    with pytest.raises(measure.MeasurementError):
        measure.differential_crossings(t[:-1], v, -v)


def test_differential_crossings_short_side_fails():
    t, v = sine()
    with pytest.raises(measure.MeasurementError):
        measure.differential_crossings(t, v, [0.6])


# periods and frequency

def test_periods_known_answer():
    assert np.allclose(measure.periods([1.0, 2.0, 4.0, 7.0]), [1.0, 2.0, 3.0])


def test_frequency_of_a_sine():
    t, v = sine(cycles=40)
    rise = measure.crossings(t, v, 0.6)
    assert measure.frequency(rise) == pytest.approx(F_DCO, rel=1e-6)


def test_frequency_is_first_to_last():
    # the mean of 1/period would give 0.75 here
    assert measure.frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)
    assert measure.frequency([0.0, 2.0, 3.0]) == pytest.approx(2 / 3)


@pytest.mark.parametrize("edges", [[], [1e-9], [[1e-9]]])
def test_periods_too_few_edges_fail(edges):
    with pytest.raises(measure.MeasurementError):
        measure.periods(edges)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(edges)


def test_frequency_nan_edge_fails():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0.0, np.nan, 2e-9])


def test_frequency_unordered_edges_fail():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([2e-9, 1e-9, 0.0])


# duty cycle

def test_duty_cycle_known_answer():
    t, v = pulses(1e-9, 0.1e-9, 0.4e-9, 20e-12, cycles=8)
    assert measure.duty_cycle(t, v, 0.6) == pytest.approx(0.3, abs=1e-9)
    assert measure.duty_cycle(t, 1.2 - v, 0.6) == pytest.approx(0.7, abs=1e-9)


def test_duty_cycle_of_a_sine_is_half():
    t, v = sine(cycles=20)
    assert measure.duty_cycle(t, v, 0.6) == pytest.approx(0.5, abs=1e-4)
    assert measure.duty_cycle(t, v, 0.85) == pytest.approx(1 / 3, abs=1e-4)


def test_duty_cycle_one_rising_edge_fails():
    t, v = pulses(1e-9, 0.1e-9, 0.4e-9, 20e-12, cycles=1)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(t, v, 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(t, v, 2.0)


# period deviation

@pytest.mark.parametrize("periods", [[1.0, 1.3, 0.8, 1.1], [1.1, 0.8, 1.3, 1.0],
                                     [1.3, 1.0, 1.1, 0.8], [0.8, 1.1, 1.0, 1.3]])
def test_period_deviation_pp_any_order(periods):
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.period_deviation_pp(edges) == pytest.approx(0.5)


def test_period_deviation_pp_too_few_edges_fails():
    with pytest.raises(measure.MeasurementError):
        measure.period_deviation_pp([1.0])


# edges in a window

def test_edges_between_is_open_below_closed_above():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert measure.edges_between(edges, 1.0, 3.0) == 2
    assert measure.edges_between(edges, 0.5, 4.0) == 4
    assert measure.edges_between(edges, 4.0, 9.0) == 0


def test_edges_between_nan_edge_fails():
    with pytest.raises(measure.MeasurementError):
        measure.edges_between([1.0, np.nan, 3.0], 0.0, 4.0)


# detection errors

def test_detection_errors_known_answer():
    waveform = np.array([0.30, 0.25, 0.18, 0.12])
    valid = np.ones(4, bool)
    # the logic aligns to 0.05 UI wherever the waveform's anchor lies
    phi = waveform - 0.30 + 0.05
    assert measure.detection_errors(phi, valid, waveform, 0.05, 0.01) == 0
    assert measure.detection_errors(phi + np.array([0, 0, 0.02, 0]), valid, waveform, 0.05, 0.01) == 1


def test_detection_errors_swapped_sign_and_double_scale():
    waveform = np.array([0.05, 0.03, 0.0, -0.02])
    valid = np.ones(4, bool)
    assert measure.detection_errors(0.1 - waveform, valid, waveform, 0.05, 0.01) == 3
    assert measure.detection_errors(2 * waveform - 0.05, valid, waveform, 0.05, 0.01) == 3


def test_detection_errors_held_loop_reads_every_cycle():
    waveform = np.array([0.05, 0.05, 0.05])
    assert measure.detection_errors(np.zeros(3), np.zeros(3, bool), waveform, 0.05, 0.01) == 3
    assert measure.detection_errors(np.zeros(3), np.zeros(3, bool), waveform, 0.05, 0.01,
                                    before_first=False) == 3


def test_detection_errors_late_first_sample():
    waveform = np.array([0.25, 0.20, 0.14, 0.09])
    valid = np.array([False, True, False, True])
    phi = waveform - 0.20 + 0.25
    assert measure.detection_errors(phi, valid, waveform, 0.25, 0.01) == 2
    assert measure.detection_errors(phi, valid, waveform, 0.25, 0.01, before_first=False) == 1


@pytest.mark.parametrize("phi, valid, waveform", [
    ([0.0, np.nan], [True, True], [0.0, 0.0]),
    ([0.0, 0.0], [True], [0.0, 0.0]),
    ([0.0, 0.0], [1, 1], [0.0, 0.0]),
    ([], [], []),
])
def test_detection_errors_garbled_fails(phi, valid, waveform):
    with pytest.raises(measure.MeasurementError):
        measure.detection_errors(np.array(phi, float), np.array(valid), np.array(waveform, float), 0.0, 0.01)


# line at the reference frequency

def modulated_edges(amplitude, f_line=130e6, period=250e-12, count=400):
    n = np.arange(count)
    return 1e-9 + n * period + amplitude * np.sin(2 * np.pi * f_line * n * period + 0.3)


def test_line_dbc_known_answer():
    # 1 ps at 4 GHz is 0.02513 rad, lines at beta / 2
    assert measure.line_dbc(modulated_edges(1e-12), 130e6) == pytest.approx(-38.02, abs=0.05)
    assert measure.line_dbc(modulated_edges(2e-12), 130e6) == pytest.approx(-32.00, abs=0.05)


def test_line_dbc_ignores_other_lines():
    edges = modulated_edges(1e-12, f_line=260e6)
    assert measure.line_dbc(edges, 130e6) < -80


@pytest.mark.parametrize("edges, f_line", [
    (modulated_edges(1e-12, count=5), 130e6),
    (modulated_edges(1e-12), 3e9),
    (modulated_edges(1e-12), -130e6),
    (modulated_edges(1e-12)[::-1], 130e6),
])
def test_line_dbc_garbled_fails(edges, f_line):
    with pytest.raises(measure.MeasurementError):
        measure.line_dbc(edges, f_line)


def test_trap_points_uniform_step():
    t = np.arange(0, 2001) * 2.5e-12
    assert measure.trap_points(t, 250e-12, 0, 5e-9) == pytest.approx(100, rel=1e-9)
    assert measure.trap_points(t, 250e-12, 0, 5e-9) != pytest.approx(50, rel=0.1)


def test_trap_points_weights_the_long_steps():
    # half the time at 1 ps, half at 4 ps: the 4 ps steps set trap's error
    t = np.concatenate([np.arange(0, 1000) * 1e-12, 1e-9 + np.arange(0, 251) * 4e-12])
    points = measure.trap_points(t, 200e-12, 0, 2e-9)
    assert points == pytest.approx(200 / np.sqrt((1 + 16) / 2), rel=1e-6)
    assert points < 200e-12 / np.mean(np.diff(t))


def test_trap_points_span_selects_steps():
    t = np.concatenate([np.arange(0, 100) * 1e-12, 100e-12 + np.arange(0, 100) * 5e-12])
    assert measure.trap_points(t, 100e-12, 0, 99e-12) == pytest.approx(100, rel=1e-9)
    assert measure.trap_points(t, 100e-12, 100e-12, 1e-9) == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("t, period, start, stop", [
    (np.array([0.0, 1e-12]), 1e-10, 0, 1e-9),
    (np.array([0.0, 2e-12, 1e-12, 3e-12]), 1e-10, 0, 1e-9),
    (np.arange(10) * 1e-12, 0.0, 0, 1e-9),
    (np.arange(10) * 1e-12, 1e-10, 5e-9, 6e-9),
    (np.arange(10) * 1e-12, float("nan"), 0, 1e-9),
])
def test_trap_points_garbled_fails(t, period, start, stop):
    with pytest.raises(measure.MeasurementError):
        measure.trap_points(t, period, start, stop)
