import numpy as np
import pytest

import vernier

PS = 1e-12
STEP = 8.7 * PS
VDD = 1.2


def sweep(step=STEP, first=STEP, arbiters=16, offsets=None):
    """Offsets and arbiter skews of an ideal pair whose arbiter j flips at first + j * step."""
    offsets = np.linspace(-10 * PS, 160 * PS, 13) if offsets is None else np.asarray(offsets)
    flips = first + step * np.arange(arbiters)
    return offsets, offsets[:, None] - flips[None, :]


def codes_of(skews, threshold=0.0):
    return (np.asarray(skews) > threshold).astype(int).tolist()


# flip offsets

def test_flip_offsets_known_answer():
    offsets, skews = sweep()
    flips = vernier.flip_offsets(offsets, skews)
    assert flips == pytest.approx(STEP * np.arange(1, 17), abs=1e-3 * PS)


def test_flip_offsets_any_run_order():
    offsets, skews = sweep()
    order = np.arange(13)[::-1]
    assert vernier.flip_offsets(offsets[order], skews[order]) == pytest.approx(
        vernier.flip_offsets(offsets, skews), abs=1e-3 * PS)


def test_flip_offsets_swapped_sign_fails():
    offsets, skews = sweep()
    with pytest.raises(vernier.MeasurementError):
        vernier.flip_offsets(offsets, -skews)


def test_flip_outside_the_sweep_fails():
    offsets, skews = sweep(first=40 * PS)
    with pytest.raises(vernier.MeasurementError):
        vernier.flip_offsets(offsets, skews)


@pytest.mark.parametrize("bad", ["nan", "short", "flat"])
def test_flip_offsets_garbled_fails(bad):
    offsets, skews = sweep()
    if bad == "nan":
        skews[3, 2] = np.nan
    elif bad == "short":
        skews = skews[:-1]
    else:
        skews[5:7, 0] = skews[5, 0]
    with pytest.raises(vernier.MeasurementError):
        vernier.flip_offsets(offsets, skews)


# step

def test_mean_step_known_answer():
    assert vernier.mean_step(STEP * np.arange(1, 17)) == pytest.approx(STEP)
    assert vernier.mean_step([0.0, 10 * PS, 14 * PS]) == pytest.approx(7 * PS)


def test_mean_step_falling_flips_fail():
    with pytest.raises(vernier.MeasurementError):
        vernier.mean_step(STEP * np.arange(16, 0, -1))
    with pytest.raises(vernier.MeasurementError):
        vernier.mean_step([STEP])


# codes

def test_thermometer():
    assert vernier.is_thermometer([1, 1, 1] + [0] * 13)
    assert vernier.is_thermometer([0] * 8)
    assert not vernier.is_thermometer([1, 0, 1, 0, 0, 0, 0, 0])
    assert not vernier.is_thermometer([0, 0, 0, 0, 0, 1, 1, 1])


def test_thermometer_garbled_fails():
    with pytest.raises(vernier.MeasurementError):
        vernier.is_thermometer([1, 2, 0])
    with pytest.raises(vernier.MeasurementError):
        vernier.is_thermometer([])


def test_threshold_between_the_decisions():
    skews = np.array([[-3, -1, 2, 4], [-2, 1.5, 3, 6]]) * PS
    codes = [[0, 0, 1, 1], [0, 0, 1, 1]]
    threshold, against = vernier.decision_threshold(skews, codes)
    assert threshold == pytest.approx(1.75 * PS)
    assert against == 0


def test_threshold_counts_decisions_against_it():
    skews = np.array([-4, -3, -2, -1, 1, 2, 3, 4]) * PS
    threshold, against = vernier.decision_threshold(skews, [0, 0, 1, 0, 1, 1, 0, 1])
    assert against == 2
    assert -1 * PS < threshold < 1 * PS


def test_threshold_garbled_fails():
    with pytest.raises(vernier.MeasurementError):
        vernier.decision_threshold([1 * PS, 2 * PS], [0])
    with pytest.raises(vernier.MeasurementError):
        vernier.decision_threshold([1 * PS, 2 * PS], [0, 2])
    with pytest.raises(vernier.MeasurementError):
        vernier.decision_threshold([np.nan, 2 * PS], [0, 1])


# figures

def results_for(rise_step, fall_step, threshold=0.0):
    out = {}
    for pair, step in (("rise", rise_step), ("fall", fall_step)):
        offsets, skews = sweep(step=step, first=step)
        out[pair] = (offsets, skews, codes_of(skews, threshold))
    return out


@pytest.mark.parametrize("rise, fall", [(8.0, 9.0), (9.0, 8.0)])
def test_evaluate_takes_the_worse_array(rise, fall):
    figures = vernier.evaluate(results_for(rise * PS, fall * PS))
    assert figures["fine_step_ps"] == pytest.approx(9.0, abs=1e-3)
    assert figures["fine_step_rise_ps"] == pytest.approx(rise, abs=1e-3)
    assert figures["fine_step_fall_ps"] == pytest.approx(fall, abs=1e-3)
    assert figures["first_flip_ps"] == pytest.approx(rise + figures["threshold_ps"], abs=1e-3)
    assert figures["last_flip_ps"] == pytest.approx(16 * rise + figures["threshold_ps"], abs=1e-3)
    assert figures["first_flip_fall_ps"] == pytest.approx(fall + figures["threshold_ps"], abs=1e-3)
    assert figures["span_ps"] == pytest.approx(15 * 8.0, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(9.0, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(8.0, abs=1e-3)
    assert abs(figures["threshold_ps"]) < 1.0
    assert figures["bubbles"] == 0
    assert figures["wrong_decisions"] == 0


def uneven_results(wide_pair):
    """Both arrays at a 8 ps step, one with its fifth step 14 ps wide."""
    out = {}
    for pair in ("rise", "fall"):
        steps = np.full(15, 8.0)
        if pair == wide_pair:
            steps[4] = 14.0
        flips = (8.0 + np.concatenate([[0.0], np.cumsum(steps)])) * PS
        offsets = np.linspace(-10 * PS, 170 * PS, 13)
        skews = offsets[:, None] - flips[None, :]
        out[pair] = (offsets, skews, codes_of(skews))
    return out


@pytest.mark.parametrize("wide_pair", ["rise", "fall"])
def test_evaluate_largest_step_from_either_array(wide_pair):
    figures = vernier.evaluate(uneven_results(wide_pair))
    assert figures["step_max_ps"] == pytest.approx(14.0, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(8.0, abs=1e-3)
    assert figures["fine_step_ps"] == pytest.approx(126.0 / 15, abs=1e-3)
    assert figures["span_ps"] == pytest.approx(120.0, abs=1e-3)


def test_evaluate_flips_at_the_decision_threshold():
    results = results_for(STEP, STEP, threshold=1.3 * PS)
    figures = vernier.evaluate(results)
    skews = np.concatenate([results[pair][1].ravel() for pair in results]) / PS
    assert skews[skews < 1.3].max() < figures["threshold_ps"] < skews[skews > 1.3].min()
    assert figures["fine_step_ps"] == pytest.approx(8.7, abs=0.01)
    assert figures["first_flip_ps"] == pytest.approx(8.7 + figures["threshold_ps"], abs=1e-3)
    assert figures["wrong_decisions"] == 0


def test_evaluate_counts_bubbles():
    results = results_for(STEP, STEP)
    offsets, skews, codes = results["fall"]
    codes[6] = [1, 0, 1] + [0] * 13
    figures = vernier.evaluate(results)
    assert figures["bubbles"] == 1


def test_evaluate_missing_pair_fails():
    results = results_for(STEP, STEP)
    del results["fall"]
    with pytest.raises(vernier.MeasurementError):
        vernier.evaluate(results)


# survey and sweep

def test_survey_flips_known_answer():
    skews = (240 - 9.5 * np.arange(1, 17)) * PS
    flips = vernier.survey_flips(240 * PS, skews)
    assert flips == pytest.approx(9.5 * np.arange(1, 17) * PS, abs=1e-3 * PS)


def test_survey_flips_start_not_leading_fails():
    skews = (100 - 9.5 * np.arange(1, 17)) * PS
    with pytest.raises(vernier.MeasurementError):
        vernier.survey_flips(100 * PS, skews)


def test_survey_flips_garbled_fails():
    with pytest.raises(vernier.MeasurementError):
        vernier.survey_flips(240 * PS, (240 - 9.5 * np.arange(16, 0, -1)) * PS)
    with pytest.raises(vernier.MeasurementError):
        vernier.survey_flips(240 * PS, [np.nan] * 16)


def test_sweep_offsets_known_answer():
    flips = 10 * PS * np.arange(16)
    offsets = vernier.sweep_offsets(flips, points=7, margin=0.75)
    assert offsets[0] == pytest.approx(-7.5 * PS)
    assert offsets[-1] == pytest.approx(157.5 * PS)
    assert np.diff(offsets) == pytest.approx(np.full(6, 27.5 * PS))


def test_sweep_offsets_brackets_every_flip():
    flips = 9 * PS * np.arange(16) + 3 * PS
    offsets, skews = sweep(step=9 * PS, first=3 * PS, offsets=vernier.sweep_offsets(flips))
    assert vernier.flip_offsets(offsets, skews) == pytest.approx(flips, abs=1e-3 * PS)


def test_sweep_offsets_falling_flips_fail():
    with pytest.raises(vernier.MeasurementError):
        vernier.sweep_offsets(10 * PS * np.arange(16)[::-1])


@pytest.mark.parametrize("offset, start, stop", [(30, 20, 50), (-30, 50, 20)])
def test_edge_times_start_leads_by_the_offset(offset, start, stop):
    start_at, stop_at = vernier.edge_times(offset * PS)
    assert (start_at, stop_at) == pytest.approx((start * PS, stop * PS))


def test_run_time_known_answer():
    delays = dict(slow=800 * PS, fast=600 * PS)
    tail = (vernier.SOURCE_EDGE + vernier.SETTLE + vernier.MARGIN) / PS
    # start edge at 20 ps reaches the end at 820, stop edge at 250 at 850
    assert vernier.run_time_for(230 * PS, -10 * PS, delays) == pytest.approx((850 + tail) * PS)
    # both lines fall at 250 + 100 ps, so the start line's fall arrives 330 ps after its rise
    assert vernier.run_time_for(230 * PS, -10 * PS, delays, pulse=100 * PS) == pytest.approx(
        (850 + 330 + tail) * PS)


# hold

def test_hold_errors_known_answer():
    assert vernier.hold_errors([[1] * 16, [0] * 16], [[1] * 16, [0] * 16]) == 0
    assert vernier.hold_errors([[1] * 15 + [0], [0] * 16], [[1] * 16, [0] * 16]) == 1


def test_hold_errors_swapped_arrays_count_every_bit():
    assert vernier.hold_errors([[0] * 16, [1] * 16], [[1] * 16, [0] * 16]) == 32


def test_hold_errors_garbled_fails():
    with pytest.raises(vernier.MeasurementError):
        vernier.hold_errors([[1] * 15], [[1] * 16])
    with pytest.raises(vernier.MeasurementError):
        vernier.hold_errors([[1] * 15 + [2]], [[1] * 16])


def test_initial_conditions_rest_states():
    text = " ".join(vernier.initial_conditions(prefix="x.", vdd=1.2, held=(0, 1)))
    assert "v(x.xv.xa0.ys)=1.2" in text and "v(x.xv.xa0.yf)=1.2" in text
    assert "v(x.xv.xa1.ys)=0 " in text and "v(x.xv.xb15.yf)=0" in text
    assert "v(x.xv.xa7.q)=0 " in text and "v(x.xv.xa7.qb)=1.2" in text
    assert "v(x.xv.xb7.q)=1.2" in text and "v(x.xv.xb7.qb)=0" in text
    assert text.count("v(") == 2 * 16 * 4


def test_deck_pulses_only_with_a_pulse(monkeypatch):
    monkeypatch.setattr(vernier.spice, "header", lambda: "* header\n")
    monkeypatch.setattr(vernier.spice, "cells", lambda *names: "* cells\n")
    monkeypatch.setattr(vernier.dco, "kit_cell", lambda name: f"* {name}\n")
    monkeypatch.setattr(vernier.spice, "corner", lambda: dict(name="tt", vdd=1.2))
    plain = vernier.deck(30 * PS, -10 * PS, 1e-9)
    pulsed = vernier.deck(30 * PS, -10 * PS, 1e-9, pulse=100 * PS)
    source = [line for line in plain.splitlines() if line.startswith("vs1 ")][0]
    assert source.count("e") == 6
    source = [line for line in pulsed.splitlines() if line.startswith("vf1 ")][0]
    # stop at 50 ps, back down at 150 ps
    assert "1.500000e-10 1.200000e+00 1.800000e-10 0.000000e+00" in source
    assert ".tran 2.0000e-13 1.000000e-09" in plain


# waveforms

def ramp(t, at, rising=True):
    up = np.clip((t - at) / (20 * PS), 0, 1) * VDD
    return up if rising else VDD - up


def pair_waveforms(start, stop, code, lines=("s1", "f1", "tr"), w=None):
    """One pair: start and stop edges at the inputs, each line adding 30 and 20 ps a stage, odd taps
    rising and even taps falling."""
    slow, fast, out = lines
    t = np.arange(0, 1200 * PS, 0.2 * PS)
    w = {"time": t} if w is None else w
    w[f"v({slow})"] = ramp(t, start)
    w[f"v({fast})"] = ramp(t, stop)
    for j in range(16):
        rising = j % 2 == 0
        w[f"v(xv.{slow}_{j + 1})"] = ramp(t, start + 30 * PS * (j + 2), rising)
        w[f"v(xv.{fast}_{j + 1})"] = ramp(t, stop + 20 * PS * (j + 2), rising)
        w[f"v({out}{j})"] = np.full_like(t, VDD * code[j])
    return w


CODE = [1, 1] + [0] * 14


@pytest.mark.parametrize("lead", [25, -5])
def test_read_pair_both_orders(lead):
    w = pair_waveforms(100 * PS, (100 + lead) * PS, CODE)
    offset, skews, code, ends, last = vernier.read_pair(w, "rise", VDD)
    assert offset == pytest.approx(lead * PS, abs=0.01 * PS)
    assert skews == pytest.approx((lead - 10 * np.arange(2, 18)) * PS, abs=0.01 * PS)
    assert code == CODE
    assert ends == pytest.approx(((100 + 510 + 10) * PS, (100 + lead + 340 + 10) * PS), abs=0.01 * PS)
    assert last == pytest.approx(max(100 + 510, 100 + lead + 340) * PS + 10 * PS, abs=0.01 * PS)


def test_read_pair_tap_swapped_to_the_wrong_line_fails_the_step():
    w = pair_waveforms(100 * PS, 125 * PS, CODE)
    w["v(xv.s1_4)"], w["v(xv.f1_4)"] = w["v(xv.f1_4)"], w["v(xv.s1_4)"]
    _, skews, *_ = vernier.read_pair(w, "rise", VDD)
    assert skews[3] > 0 > skews[2]


def test_read_pair_mid_level_fails():
    w = pair_waveforms(100 * PS, 125 * PS, CODE)
    w["v(tr3)"][-1] = VDD / 2
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)


def test_read_pair_missing_or_lost_edge_fails():
    w = pair_waveforms(100 * PS, 125 * PS, [0] * 16)
    del w["v(xv.f1_8)"]
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)
    w = pair_waveforms(100 * PS, 125 * PS, [0] * 16)
    w["v(xv.s1_16)"] = np.zeros_like(w["time"])
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)


def test_read_pair_read_before_settling_fails():
    w = pair_waveforms(100 * PS, 125 * PS, [0] * 16)
    keep = w["time"] < 850 * PS
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)


def fake_runs(monkeypatch, tmp_path, undecided):
    """spice.run stand-in: both pairs, tf3 halfway on the first `undecided` runs."""
    calls = []

    def run(folder, name, deck):
        calls.append(deck)
        w = pair_waveforms(100 * PS, 125 * PS, CODE)
        w = pair_waveforms(100 * PS, 90 * PS, [0] * 16, ("s2", "f2", "tf"), w)
        if len(calls) <= undecided:
            w["v(tf3)"][-1] = VDD / 2
        return w, dict(cpu_s=10.0, points=100)

    monkeypatch.setattr(vernier.spice, "run", run)
    monkeypatch.setattr(vernier.spice, "run_folder", lambda name: tmp_path)
    monkeypatch.setattr(vernier.spice, "corner", lambda: dict(name="tt", vdd=VDD))
    monkeypatch.setattr(vernier, "deck", lambda *args, **kwargs: args[2])
    return calls


def test_undecided_arbiter_runs_once_more_and_longer(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, undecided=1)
    read, cost = vernier.run_point("p00", 25 * PS, -10 * PS, 1e-9, 0.2 * PS)
    assert calls == pytest.approx([1e-9, 1e-9 + vernier.LATE_SETTLE])
    assert cost == dict(cpu_s=20.0, points=200, reruns=1)
    assert read["rise"][2] == CODE and read["fall"][2] == [0] * 16
    assert read["fall"][0] == pytest.approx(-10 * PS, abs=0.01 * PS)


def test_undecided_twice_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, undecided=2)
    with pytest.raises(vernier.MeasurementError):
        vernier.run_point("p00", 25 * PS, -10 * PS, 1e-9, 0.2 * PS)


def test_decided_runs_once(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, undecided=0)
    _, cost = vernier.run_point("p00", 25 * PS, -10 * PS, 1e-9, 0.2 * PS)
    assert len(calls) == 1 and cost["reruns"] == 0
