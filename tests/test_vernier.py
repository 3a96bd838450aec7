import numpy as np
import pytest

import vernier

PS = 1e-12
STEP = 8.7 * PS
VDD = 1.2


def sweep(step=STEP, first=STEP, arbiters=8, offsets=None):
    """Offsets and arbiter skews of an ideal pair whose arbiter j flips at first + j * step."""
    offsets = np.linspace(-10 * PS, 80 * PS, 24) if offsets is None else np.asarray(offsets)
    flips = first + step * np.arange(arbiters)
    return offsets, offsets[:, None] - flips[None, :]


def codes_of(skews, threshold=0.0):
    return (np.asarray(skews) > threshold).astype(int).tolist()


# flip offsets

def test_flip_offsets_known_answer():
    offsets, skews = sweep()
    flips = vernier.flip_offsets(offsets, skews)
    assert flips == pytest.approx(STEP * np.arange(1, 9), abs=1e-3 * PS)


def test_flip_offsets_any_run_order():
    offsets, skews = sweep()
    order = np.arange(24)[::-1]
    assert vernier.flip_offsets(offsets[order], skews[order]) == pytest.approx(
        vernier.flip_offsets(offsets, skews), abs=1e-3 * PS)


def test_flip_offsets_swapped_sign_fails():
    offsets, skews = sweep()
    with pytest.raises(vernier.MeasurementError):
        vernier.flip_offsets(offsets, -skews)


def test_flip_outside_the_sweep_fails():
    offsets, skews = sweep(first=85 * PS)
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
    assert vernier.mean_step(STEP * np.arange(1, 9)) == pytest.approx(STEP)
    assert vernier.mean_step([0.0, 10 * PS, 14 * PS]) == pytest.approx(7 * PS)


def test_mean_step_falling_flips_fail():
    with pytest.raises(vernier.MeasurementError):
        vernier.mean_step(STEP * np.arange(8, 0, -1))
    with pytest.raises(vernier.MeasurementError):
        vernier.mean_step([STEP])


# codes

def test_thermometer():
    assert vernier.is_thermometer([1, 1, 1, 0, 0, 0, 0, 0])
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
    assert figures["offset_ps"] == pytest.approx(rise + figures["threshold_ps"], abs=1e-3)
    assert figures["range_ps"] == pytest.approx(8 * rise + figures["threshold_ps"], abs=1e-3)
    assert abs(figures["threshold_ps"]) < 1.0
    assert figures["bubbles"] == 0
    assert figures["wrong_decisions"] == 0


def test_evaluate_flips_at_the_decision_threshold():
    results = results_for(STEP, STEP, threshold=1.3 * PS)
    figures = vernier.evaluate(results)
    skews = np.concatenate([results[pair][1].ravel() for pair in results]) / PS
    assert skews[skews < 1.3].max() < figures["threshold_ps"] < skews[skews > 1.3].min()
    assert figures["fine_step_ps"] == pytest.approx(8.7, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(8.7 + figures["threshold_ps"], abs=1e-3)
    assert figures["wrong_decisions"] == 0


def test_evaluate_counts_bubbles():
    results = results_for(STEP, STEP)
    offsets, skews, codes = results["fall"]
    codes[12] = [1, 0, 1, 0, 0, 0, 0, 0]
    figures = vernier.evaluate(results)
    assert figures["bubbles"] == 1


def test_evaluate_missing_pair_fails():
    results = results_for(STEP, STEP)
    del results["fall"]
    with pytest.raises(vernier.MeasurementError):
        vernier.evaluate(results)


# waveforms

def ramp(t, at):
    return np.clip((t - at) / (20 * PS), 0, 1) * VDD


def pair_waveforms(start, stop, code):
    """Rise pair: start and stop edges at the inputs, each line adding 60 and 50 ps a node."""
    t = np.arange(0, 1000 * PS, 0.2 * PS)
    w = {"time": t, "v(s1)": ramp(t, start), "v(f1)": ramp(t, stop)}
    for j in range(8):
        w[f"v(xv.sa{2 * j + 2})"] = ramp(t, start + 60 * PS * (j + 1))
        w[f"v(xv.fa{2 * j + 2})"] = ramp(t, stop + 50 * PS * (j + 1))
        w[f"v(tr{j})"] = np.full_like(t, VDD * code[j])
    return w


@pytest.mark.parametrize("lead", [25, -5])
def test_read_pair_both_orders(lead):
    w = pair_waveforms(100 * PS, (100 + lead) * PS, [1, 1, 0, 0, 0, 0, 0, 0])
    offset, skews, code, last = vernier.read_pair(w, "rise", VDD)
    assert offset == pytest.approx(lead * PS, abs=0.01 * PS)
    assert skews == pytest.approx((lead - 10 * np.arange(1, 9)) * PS, abs=0.01 * PS)
    assert code == [1, 1, 0, 0, 0, 0, 0, 0]
    assert last == pytest.approx(max(100 + 480, 100 + lead + 400) * PS + 10 * PS, abs=0.01 * PS)


def test_read_pair_mid_level_fails():
    w = pair_waveforms(100 * PS, 125 * PS, [1, 1, 0, 0, 0, 0, 0, 0])
    w["v(tr3)"][-1] = VDD / 2
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)


def test_read_pair_missing_or_lost_edge_fails():
    w = pair_waveforms(100 * PS, 125 * PS, [0] * 8)
    del w["v(xv.fa8)"]
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)
    w = pair_waveforms(100 * PS, 125 * PS, [0] * 8)
    w["v(xv.sa16)"] = np.zeros_like(w["time"])
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)


def test_read_pair_read_before_settling_fails():
    w = pair_waveforms(100 * PS, 125 * PS, [0] * 8)
    keep = w["time"] < 620 * PS
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(vernier.MeasurementError):
        vernier.read_pair(w, "rise", VDD)
