import re

import numpy as np
import pytest
from scipy.integrate import trapezoid

import dco_noise
import measure
import spice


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


# spacing and coverage of the kicks

def test_lead_frequency_from_the_edges_before_the_first_kick():
    edges = 1e-9 + np.arange(60) / 3.99e9
    late = np.concatenate([edges, edges[-1] + np.arange(1, 20) / 4.2e9])
    assert dco_noise.lead_frequency(late, edges[-1] + 1e-12) == pytest.approx(3.99e9, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        dco_noise.lead_frequency(edges, edges[0] + 1e-9)


def test_kicks_spaced_from_the_measured_frequency_cover_the_cycle():
    # spaced from a frequency 0.27 % off, as a given one was, the kicks bunch up
    times = dco_noise.kick_times(3.9997e9)
    phases = 2 * np.pi * ((times * 3.9888e9) % 1.0)
    assert dco_noise.largest_gap(phases) > 2 * (2 * np.pi / dco_noise.KICKS)
    with pytest.raises(measure.MeasurementError):
        dco_noise.check_coverage(phases)
    times = dco_noise.kick_times(3.9888e9)
    phases = 2 * np.pi * ((times * 3.9888e9) % 1.0)
    assert dco_noise.check_coverage(phases) < 2 * (2 * np.pi / dco_noise.KICKS)


def test_largest_gap_known_in_any_order():
    even = np.arange(8) * np.pi / 4
    assert dco_noise.largest_gap(even) == pytest.approx(np.pi / 4)
    assert dco_noise.largest_gap(even[::-1]) == pytest.approx(np.pi / 4)
    # one missing kick doubles its gap, and a gap across zero counts
    assert dco_noise.largest_gap(np.delete(even, 3)) == pytest.approx(np.pi / 2)
    assert dco_noise.largest_gap(np.delete(even, 0)) == pytest.approx(np.pi / 2)
    assert dco_noise.check_coverage(np.delete(even, 3)) == pytest.approx(np.pi / 2)
    with pytest.raises(measure.MeasurementError):
        dco_noise.check_coverage(np.delete(even, [2, 3]))
    with pytest.raises(measure.MeasurementError):
        dco_noise.largest_gap([1.0])
    with pytest.raises(measure.MeasurementError):
        dco_noise.largest_gap([1.0, np.nan])


# device spectra

LISTING = """    onoise_n.xm1.nsg13_lv_nmos: voltage-density, real, 13 long
    onoise_n.xm1.nsg13_lv_nmos_flicker: voltage-density, real, 13 long
    onoise_n.xm1.nsg13_lv_nmos_idid: voltage-density, real, 13 long
    onoise_n.xr.nr1     : voltage-density, real, 13 long
    onoise_n.xr.nr1_body 1/f noise: voltage-density, real, 13 long
    onoise_r2           : voltage-density, real, 13 long
    onoise_r2_thermal   : voltage-density, real, 13 long
    onoise_spectrum     : voltage-density, real, 13 long
"""


def test_device_totals_from_a_listing():
    assert dco_noise.device_totals(LISTING) == ["n.xm1.nsg13_lv_nmos", "n.xr.nr1", "r2"]
    with pytest.raises(spice.SimulationError):
        dco_noise.device_totals("    onoise_spectrum     : voltage-density, real, 13 long\n")


def test_read_spectrum_squares_and_checks(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("1e3 2e-9 1e3 3e-9\n1e4 1e-9 1e4 4e-9\n")
    frequency, density = dco_noise.read_spectrum(path)
    assert list(frequency) == [1e3, 1e4]
    assert density[1, 1] == pytest.approx(16e-18) and density[0, 0] == pytest.approx(4e-18)
    path.write_text("1e3 2e-9 1e3\n1e4 1e-9 1e4\n")
    with pytest.raises(spice.SimulationError):
        dco_noise.read_spectrum(path)
    path.write_text("1e3 nan\n1e4 1e-9\n")
    with pytest.raises(spice.SimulationError):
        dco_noise.read_spectrum(path)
    with pytest.raises(spice.SimulationError):
        dco_noise.read_spectrum(tmp_path / "missing.txt")


def test_flicker_parts_take_off_the_white_floor():
    frequency = np.geomspace(1e3, 1e10, 36)
    density = 1e-22 + 1e-16 / frequency
    parts, white = dco_noise.flicker_parts(frequency, density, 4e9)
    low = frequency[frequency < 100e6]
    assert white[0] == pytest.approx(1e-22 + 1e-16 / 4e9, rel=1e-3)
    assert parts[:, 0] == pytest.approx(1e-16 / low - 1e-16 / 4e9, rel=1e-3, abs=1e-30)


def test_flicker_adds_device_by_device():
    points = dco_noise.BIAS_POINTS
    frequency = np.geomspace(1e3, 1e10, 36)
    h = np.where(np.arange(points) < points // 2, 1.0, -1.0)
    white = np.full(points, 1e-24)
    # device a is noisy only where h is positive, device b only where it is negative
    level = 1e-20
    spectra = {}
    for j in range(points):
        a = (level if h[j] > 0 else 0.0) * 1e6 / frequency
        b = (level if h[j] < 0 else 0.0) * 1e6 / frequency
        stack = np.column_stack([a, b])
        spectra[(j, "pp")] = stack
        spectra[(j, "nn")] = np.zeros_like(stack)
        spectra[(j, "diff")] = stack
    per_device = dict(devices=["a", "b"], spectra=spectra)
    low, summed = dco_noise.device_flicker(h, np.zeros(points), white, white, white * 0,
                                           frequency, 4e9, per_device)
    # joined through one square root the two would cancel; as devices each gives (S/2)^2/S
    expected = 2 * (0.5 * np.sqrt(level * 1e6 / low)) ** 2
    assert summed == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        dco_noise.device_flicker(h, h, white, white, white, frequency, 4e9,
                                 dict(devices=[], spectra={}))


def test_dco_noise_needs_device_spectra():
    with pytest.raises(measure.MeasurementError):
        dco_noise.dco_noise(None, {}, 27.0)


def test_figures_give_the_phase_noise_at_1_mhz():
    from model import isf
    white = 4.0e3
    noise = isf.DcoNoise(white=white, frequency_hz=np.geomspace(1e3, 1e8, 26),
                         flicker=np.zeros(26))
    result = type("Result", (), dict(largest_gap=np.radians(30.0)))()
    figures = dco_noise.figures(result, noise)
    assert figures["dco_phase_noise_dbc"] == pytest.approx(
        10 * np.log10(white / (2 * np.pi * 1e6) ** 2 / 2))
    assert figures["kick_gap_deg"] == pytest.approx(30.0)


def test_noise_deck_writes_each_device_in_chunks():
    bias = np.linspace(0.1, 1.0, dco_noise.BIAS_POINTS)
    devices = [f"n.xm{k}.nsg13_lv_nmos" for k in range(dco_noise.DEVICE_CHUNK + 3)]
    text, runs = dco_noise.noise_deck(67, 22, bias, bias[::-1], devices=devices)
    lines = re.findall(r"(?m)^wrdata noise_03_pp_d(\d+)\.txt (.*)$", text)
    assert [int(k) for k, _ in lines] == [0, 1]
    assert sum(len(names.split()) for _, names in lines) == len(devices)
    assert f"onoise_{devices[-1]}" in lines[1][1]
    # the clock's analyses carry no device files, and every analysis keeps its summary
    assert not re.search(r"(?m)^wrdata noise_\d+_clock_d", text)
    assert len(re.findall(r"(?m)^noise .* 1$", text)) == len(runs)
