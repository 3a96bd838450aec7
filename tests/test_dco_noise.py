import re

import numpy as np
import pytest
from scipy.integrate import trapezoid

import dco_noise
import measure


def test_noise_deck_holds_both_nodes_without_the_coil():
    bias = np.linspace(0.1, 1.0, dco_noise.BIAS_POINTS)
    text, runs = dco_noise.noise_deck(67, 22, bias, bias[::-1])
    assert not re.search(r"(?im)^xdco_coil\s", text)
    assert not re.search(r"(?im)^\.(tran|ic)\b", text)
    assert len(re.findall(r"(?im)^vhold_[pn]\s", text)) == 2
    assert len(re.findall(r"(?im)^alter vhold_p", text)) == dco_noise.BIAS_POINTS
    assert len(runs) == 3 * dco_noise.BIAS_POINTS + 2
    assert [kind for _, kind in runs].count("clock") == 2
    # each spectrum is written from its own analysis
    plots = [int(x) for x in re.findall(r"setplot noise(\d+)", text)]
    assert plots == list(range(1, 2 * len(runs), 2))


def test_kicks_cover_the_cycle():
    times = dco_noise.kick_times(4e9)
    phases = np.sort((times * 4e9) % 1.0)
    assert times.size == dco_noise.KICKS
    assert np.diff(times).min() > dco_noise.KICK_SETTLE
    assert np.diff(np.concatenate([phases, [phases[0] + 1]])).max() < 2.5 / dco_noise.KICKS


def test_kick_source_carries_its_charge():
    line = dco_noise.kick_source([10e-9])
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert trapezoid(i, t) == pytest.approx(dco_noise.KICK_CHARGE, rel=1e-6)
    assert line.startswith("ikick 0 oscp ")


def test_slew_of_a_known_ramp():
    t = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * t)
    assert dco_noise.slew_at(t, wave, 0.0, 1e-9, 9e-9) == pytest.approx(2 * np.pi * 1e9, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        dco_noise.slew_at(t, wave, 2.0, 1e-9, 9e-9)
