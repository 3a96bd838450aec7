import numpy as np
import pytest

import coupling
import measure

F0 = 4e9


def edges_around(steps, kdco=250e3, tau=3e-9, kick_up=2e-4, kick_down=-1e-4, drift=0.0,
                 start=10e-9, stop=60e-9):
    """Edge times of a DCO whose code steps at `steps` [(time, +1 or -1)], solved exactly."""
    def phase(t):
        value = F0 * t + 0.5 * drift * t**2
        for time, direction in steps:
            value = value + direction * kdco * coupling.settling_ramp(t - time, tau) \
                + (kick_up if direction > 0 else kick_down) * (t > time)
        return value

    count = np.arange(np.ceil(start * F0), np.floor(stop * F0))
    t = count / F0
    for _ in range(40):
        t = t - (phase(t) - count) / F0
    assert np.abs(phase(t) - count).max() < 1e-9
    return t


STEPS = [(14e-9, 1), (21.7e-9, -1), (29.4e-9, 1), (37.1e-9, -1), (44.8e-9, 1), (52.5e-9, -1)]


def test_fit_recovers_known_coupling():
    edges = edges_around(STEPS, drift=2e14)
    fitted = coupling.fit(edges, STEPS)
    assert fitted["kdco_hz"] == pytest.approx(250e3, rel=0.01)
    assert fitted["tau_s"] == pytest.approx(3e-9, rel=0.05)
    assert fitted["kick_up_ui"] == pytest.approx(2e-4, abs=5e-6)
    assert fitted["kick_down_ui"] == pytest.approx(-1e-4, abs=5e-6)
    assert fitted["residual_ps"] < 0.01


def test_fit_keeps_kicks_apart_in_both_orders():
    edges = edges_around(STEPS, kick_up=-1e-4, kick_down=2e-4)
    fitted = coupling.fit(edges, STEPS)
    assert fitted["kick_up_ui"] == pytest.approx(-1e-4, abs=5e-6)
    assert fitted["kick_down_ui"] == pytest.approx(2e-4, abs=5e-6)


def test_toggle_schedule():
    schedule, stop = coupling.toggle_schedule(22, held=1, toggled=3, start=14e-9)
    assert [code for _, code in schedule] == [23, 22, 23, 22]
    assert schedule[1][0] - schedule[0][0] == pytest.approx(1 / 130e6)
    assert stop == pytest.approx(14e-9 + 4 / 130e6)


def test_displacement_of_a_known_tone():
    t = np.arange(2000) / F0 + 14e-9
    advance = 0.5e-12 * np.sin(2 * np.pi * 130e6 * t)
    count = np.arange(t.size)
    edges = t - advance
    assert coupling.displacement_at(edges, 130e6, t[0], t[-1]) == pytest.approx(0.5e-12, rel=0.03)
    assert count.size == edges.size


def test_fit_garbled_fails():
    edges = edges_around(STEPS)
    with pytest.raises(measure.MeasurementError):
        coupling.fit(edges[:30], STEPS)
    with pytest.raises(measure.MeasurementError):
        coupling.fit(edges, [(s, 1) for s, _ in STEPS])
    with pytest.raises(measure.MeasurementError):
        coupling.fit(edges[edges > 20e-9], STEPS)
    with pytest.raises(measure.MeasurementError):
        coupling.fit(np.full(100, np.nan), STEPS)
