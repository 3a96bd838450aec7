import numpy as np
import pytest

import closedloop
import settle


def test_windows_sit_about_every_ref_edge():
    spans = settle.windows(1e-9, 2, 30e-9)
    assert len(spans) == 6
    rise, fall = spans[0], spans[1]
    assert rise == pytest.approx((0.5e-9, 3.5e-9))
    assert fall[0] == pytest.approx(1e-9 + closedloop.T_REF / 2 - 0.5e-9)
    assert fall[1] - fall[0] == pytest.approx(1.5e-9)
    assert spans[2][0] - spans[0][0] == pytest.approx(closedloop.T_REF)
    assert all(b[0] > a[1] for a, b in zip(spans, spans[1:]))


def test_windows_stop_at_the_end_of_the_run():
    spans = settle.windows(1e-9, 3, 9e-9)
    assert spans[-1][1] == pytest.approx(9e-9)
    assert all(start < 9e-9 for start, _ in spans)


def test_windows_that_overlap_fail(monkeypatch):
    monkeypatch.setattr(settle, "OPEN_AFTER_RISE", 4.0e-9)
    with pytest.raises(ValueError):
        settle.windows(1e-9, 2, 30e-9)


def test_window_source_levels():
    text = settle.window_source([(0.5e-9, 3.5e-9)])
    values = [float(v) for v in text.split("pwl(")[1].rstrip(")\n").replace("+", " ").split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert np.interp(2e-9, times, levels) == 1.0
    assert np.interp(0.2e-9, times, levels) == 0.0
    assert np.interp(4e-9, times, levels) == 0.0


def test_stand_in_counter_is_synchronous():
    p = closedloop.Presets(coarse=65, fine=31.5, f_band=3.99e9, k_fine=250e3, k_res=4.7, fine_step_ps=9.0,
                           t_fine=27.8)
    text = settle.stand_in_lines(p, 1.2, [(0.5e-9, 3.5e-9)])
    toggles = [line.split() for line in text.splitlines() if line.startswith("atoggle")]
    assert len(toggles) == 8
    assert all(words[2] == "d_ckv" for words in toggles)
    # bit k toggles when every lower bit is one
    carry = [line for line in text.splitlines() if line.startswith("acarry7")][0]
    assert carry.split("]")[0].split("[")[1].split() == [f"d_count{j}" for j in range(7)]
    # the transistor blocks see the gated clock only
    assert "aout [d_ckv_gated d_ckvb_gated" in text
