import numpy as np
import pytest

import tdc

PERIOD = 250e-12


def code(text):
    return [int(c) for c in text]


# coarse decoding

def test_coarse_low_at_tap_0():
    assert tdc.decode_coarse(code("0011001100110")) == (2, 4)


def test_coarse_high_at_tap_0():
    assert tdc.decode_coarse(code("1100110011001")) == (4, 2)


def test_coarse_takes_the_first_transition():
    assert tdc.decode_coarse(code("0001110000111")) == (3, 6)


@pytest.mark.parametrize("bad", ["0011", "001100110011a", "0000000000000", "1111111111111",
                                 "00110011001100"])
def test_coarse_garbled_fails(bad):
    with pytest.raises(tdc.MeasurementError):
        tdc.decode_coarse(list(bad))


# fine decoding

def test_fine_counts_ones():
    assert tdc.decode_fine(code("11100000")) == 3
    assert tdc.decode_fine(code("11111110")) == 7


def test_fine_bubble_is_flagged():
    assert tdc.is_thermometer(code("11100000"))
    assert not tdc.is_thermometer(code("10100000"))


@pytest.mark.parametrize("bad", ["1110000", "111000002"])
def test_fine_garbled_fails(bad):
    with pytest.raises(tdc.MeasurementError):
        tdc.decode_fine(list(bad))


# normalisation

def uniform_residues(k, start, count=2000):
    delta = start + k * (np.arange(count) + 0.5) / count
    return list(np.floor(delta).astype(int))


def test_code_density_gives_the_whole_kres():
    assert tdc.code_density_kres(3, uniform_residues(3.5, 0.3)) == pytest.approx(3.5, abs=0.01)
    assert tdc.code_density_kres([4, 3], uniform_residues(3.7, 0.3)) == pytest.approx(3.7, abs=0.02)


def test_code_density_twice_the_step():
    assert tdc.code_density_kres(7, uniform_residues(7.0, 0.5)) == pytest.approx(7.0, abs=0.02)


@pytest.mark.parametrize("sud", [5, 1, [3, 5]])
def test_code_density_rejects_a_wrong_sud(sud):
    with pytest.raises(tdc.MeasurementError):
        tdc.code_density_kres(sud, uniform_residues(3.5, 0.3))


def test_code_density_rejects_a_code_beyond_the_array():
    with pytest.raises(tdc.MeasurementError):
        tdc.code_density_kres(3, uniform_residues(3.5, 0.3) + [9])


def test_code_density_needs_samples():
    with pytest.raises(tdc.MeasurementError):
        tdc.code_density_kres(3, [1, 2, 3])


def test_offsets():
    assert list(tdc.offsets(3.5, [2, 4], [1, 3])) == [6.0, 11.0]


# period in fine steps

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_period_is_exact_at_any_duty(duty):
    steps = 40.0
    rise = (np.arange(64) * steps / 64 + 0.3) % steps
    fall = (rise + duty * steps) % steps
    assert tdc.period_in_steps(rise, fall) == pytest.approx(steps, rel=1e-9)
    assert tdc.period_in_steps(fall, rise) == pytest.approx(steps, rel=1e-9)


def test_period_needs_both_orders():
    with pytest.raises(tdc.MeasurementError):
        tdc.period_in_steps([5.0, 6.0], [1.0, 2.0])


# reading error

def test_reading_error_wraps_and_drops_common_offset():
    true = np.array([10e-12, 100e-12, 249e-12])
    reading = (true + 3e-12 + np.array([0.0, 0.0, 2e-12])) % PERIOD
    error = tdc.reading_errors(reading, true, PERIOD)
    assert error[2] - error[0] == pytest.approx(2e-12, abs=1e-15)
    assert tdc.worst(error) < 1.5e-12


def test_worst_in_both_orders():
    assert tdc.worst([1.0, -3.0, 2.0]) == 3.0
    assert tdc.worst([-3.0, 2.0, 1.0]) == 3.0
    assert tdc.worst([2.0, 1.0, -3.0]) == 3.0


@pytest.mark.parametrize("bad", [[], [1.0, np.nan]])
def test_worst_fails_on_bad_input(bad):
    with pytest.raises(tdc.MeasurementError):
        tdc.worst(bad)


def test_true_offsets():
    ref = tdc.REF_RISE + tdc.REF_EDGE / 2
    rise, fall = tdc.true_offsets(ref + 10e-12)
    assert rise == pytest.approx(10e-12, abs=1e-16)
    assert fall == pytest.approx(10e-12 + tdc.PERIOD / 2, abs=1e-16)


# stimulus

@pytest.mark.parametrize("phase", [0.0, 0.3 * tdc.PERIOD, 0.9 * tdc.PERIOD])
def test_window_opens_and_closes_at_a_minimum(phase):
    first, last = tdc.window_edges(phase, 0.05e-9, 1.0e-9)
    assert first >= 0.05e-9 and first < 0.05e-9 + tdc.PERIOD
    assert last >= 1.0e-9 and last < 1.0e-9 + tdc.PERIOD
    for edge in (first, last):
        assert np.sin(2 * np.pi * (edge - phase) / tdc.PERIOD) == pytest.approx(-1.0, abs=1e-9)


def test_window_must_end_after_it_starts():
    with pytest.raises(tdc.MeasurementError):
        tdc.window_edges(0.0, 1e-9, 0.5e-9)


def test_normalised_run_reaches_past_the_next_rising_edge():
    plain, normalised = tdc.timing(False), tdc.timing(True)
    assert plain["next_rise"] is None and plain["stop"] > plain["read"] > plain["fall"]
    assert normalised["next_rise"] == pytest.approx(normalised["fall"] + tdc.REF_HIGH)
    assert normalised["stop"] > normalised["next_rise"]


# logic levels

def waves(level):
    t = np.linspace(0, 1e-9, 11)
    return {"time": t, "v(tc0)": np.full_like(t, level * 1.2)}


def test_levels_read():
    assert tdc.bits(waves(0.95), ["tc0"], 0.5e-9, 1.2) == [1]
    assert tdc.bits(waves(0.05), ["tc0"], 0.5e-9, 1.2) == [0]


@pytest.mark.parametrize("level, name, at", [(0.5, "tc0", 0.5e-9), (1.0, "tc1", 0.5e-9),
                                             (1.0, "tc0", 2e-9)])
def test_levels_garbled_fail(level, name, at):
    with pytest.raises(tdc.MeasurementError):
        tdc.bits(waves(level), [name], at, 1.2)


# netlist lines

def test_instance_has_every_port():
    tdc_line, vernier_line = tdc.instance(prefix="a_", dither=("d0", "d1", "d2")).splitlines()
    words = tdc_line.split()
    assert words[0] == "xtdc" and words[-1] == "tdc"
    assert len(words) == 1 + 3 + 3 + 13 + 4 + 8 + 8 + 2 + 1
    assert words[4:7] == ["d0", "d1", "d2"] and words[7] == "a_tc0"
    words = vernier_line.split()
    assert words[0] == "xtdc_vernier" and words[-1] == "vernier"
    assert len(words) == 1 + 4 + 8 + 8 + 2 + 1
    assert words[1:5] == ["xtdc_s1", "xtdc_f1", "xtdc_s2", "xtdc_f2"]


def test_initial_conditions_name_the_register_under_the_prefix():
    lines = tdc.initial_conditions("xanalog.", "xtdc", 1.2)
    assert len(lines) == tdc.FINE
    assert lines[0] == ".ic v(xanalog.xtdc.mb0)=1.2"


def conversion_codes():
    # first falling edge before tap 1, first rising edge before tap 4
    return dict(tc="1000111000111", tr="11000000", tf="11100000")


def test_ref_lead_from_both_edges():
    step = 8e-12
    # readings 2.5 and 21.5 fine steps, both edges 4 steps later at the pins
    lead = tdc.ref_lead(6.0, step, 250e-12, conversion_codes(), (21.5 + 4) * step, (2.5 + 4) * step)
    assert lead == pytest.approx(4.0)


def test_ref_lead_wraps_about_the_period():
    step = 8e-12
    # leads of 31.0 and 0.5 steps in a 31.25-step period meet at 0.125
    lead = tdc.ref_lead(6.0, step, 250e-12, conversion_codes(), (21.5 + 0.5) * step, (2.5 + 31.0) * step)
    assert lead == pytest.approx(0.125)


def test_ref_lead_garbled_code_fails():
    codes = dict(conversion_codes(), tc="0000000000000")
    with pytest.raises(tdc.MeasurementError):
        tdc.ref_lead(6.0, 8e-12, 250e-12, codes, 100e-12, 50e-12)
