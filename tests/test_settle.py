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


# settle bench analysis on made-up waveforms

VDD = 1.2


def settle_run(valid_from=None, phi_offset_ui=0.0, drop_ckr=None):
    """Waveforms of a settling run with the stand-in at the target frequency, the logic valid from
    the measured cycle valid_from on (never if None) and its phase error offset_ui off."""
    p = closedloop.Presets(coarse=64, fine=32.0, f_band=3.99e9, k_fine=250e3, k_res=5.0, fine_step_ps=8.0,
                           t_fine=31.3, tdc_lead=5.0)
    f_dco = p.f_target
    t_ref = closedloop.T_REF
    stop = settle.stop_time()
    t = np.linspace(0.0, stop, 40001)
    refs = settle.FIRST_REF + t_ref * np.arange(int((stop - settle.FIRST_REF) / t_ref) + 1)

    def level(changes, initial=0.0):
        v = np.full(t.size, initial)
        for time, value in changes:
            v[t >= time] = value
        return v

    # 40 ps ramps, so that the crossings fall exactly on the edges
    corners = [(x, y) for r in refs for x, y in ((r - 20e-12, 0), (r + 20e-12, VDD),
                                                  (r + t_ref / 2 - 20e-12, VDD), (r + t_ref / 2 + 20e-12, 0))]
    ref = np.interp(t, [x for x, _ in corners], [y for _, y in corners])
    release = settle.FIRST_REF + (settle.LEAD_CYCLES - 0.25) * t_ref
    ckv_times = np.arange(1, int(stop * f_dco)) / f_dco
    events = {"d_ckv": (np.repeat(ckv_times, 2) + np.tile([0, 0.5 / f_dco], ckv_times.size),
                        np.tile([1, 0], ckv_times.size))}
    ckr = [r + 0.3e-9 for k, r in enumerate(refs) if k != drop_ckr]
    waves = {"time": t, "v(ref)": ref, "v(rst_n)": level([(release, VDD)]),
             "v(ckr)": level([x for c in ckr for x in ((c, VDD), (c + 1e-9, 0.0))])}
    counts = [int(np.floor(c * f_dco)) % 256 for c in ckr]
    for bit in range(8):
        waves[f"v(q{bit})"] = level([(c, VDD * (n >> bit & 1)) for c, n in zip(ckr, counts)])

    # the stand-in runs at the target, so the phase error stays at the step
    start = int(np.searchsorted(refs, release))
    phi = round((settle.STEP_UI + phi_offset_ui) * 4096) % 65536
    on = [] if valid_from is None else [(refs[start + valid_from + settle.LATENCY] + 0.2e-9, VDD)]
    waves["v(phi_valid)"] = level(on)
    for bit in range(16):
        waves[f"v(phi{bit})"] = level([(time, VDD * (phi >> bit & 1)) for time, _ in on])
    return waves, events, p


def test_settle_live_reading():
    waves, events, p = settle_run(valid_from=0)
    errors_ui, count_errors, detection_errors, phi, valid = settle.analyse(waves, events, p)
    assert errors_ui == pytest.approx(np.full(settle.CYCLES, settle.STEP_UI), abs=1e-6)
    assert count_errors == 0 and detection_errors == 0
    assert phi == pytest.approx(np.full(settle.CYCLES, 0.25), abs=1e-3) and valid.all()


def test_settle_held_loop_reads_detection_errors():
    waves, events, p = settle_run(valid_from=None)
    assert settle.analyse(waves, events, p)[2] == settle.CYCLES


def test_settle_counts_from_the_first_valid_sample():
    waves, events, p = settle_run(valid_from=5)
    assert settle.analyse(waves, events, p)[2] == 0
    waves, events, p = settle_run(valid_from=5, phi_offset_ui=0.1)
    assert settle.analyse(waves, events, p)[2] == settle.CYCLES - 5


def test_settle_dropped_ckr_edge_reads_count_errors():
    waves, events, p = settle_run(valid_from=0, drop_ckr=settle.LEAD_CYCLES + 3)
    assert settle.analyse(waves, events, p)[1] == 2
