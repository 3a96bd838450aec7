import numpy as np
import pytest

import measure


def square(t, period, delay=0.0, high=1.2):
    return np.where(((t - delay) % period) < period / 2, high, 0.0)


def test_sample_code_reads_lsb_first():
    t = np.linspace(0, 1e-9, 1001)
    bits = [np.full_like(t, 1.2), np.zeros_like(t), np.full_like(t, 1.2)]
    assert list(measure.sample_code(t, bits, [0.5e-9], 0.6)) == [5]


def test_sample_code_outside_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.sample_code(t, [np.zeros_like(t)], [2e-9], 0.6)


def counting(cycles=12, fcw=30.75, first=5.3):
    """REF edges, CKR edges just after them, DCO edges and the counts a right counter holds."""
    dco = np.arange(2000) + 0.5
    ref = first + fcw * np.arange(cycles + 1)
    ckr = ref[:-1] + 0.7
    counts = np.array([np.count_nonzero(dco <= e) for e in ckr]) % 256
    return ref, ckr, dco, counts


def test_count_errors_known_answer():
    ref, ckr, dco, counts = counting()
    assert measure.count_errors(ref, ckr, dco, counts) == 0


def test_count_errors_count_high_or_low():
    ref, ckr, dco, counts = counting()
    for change in (1, -1):
        wrong = counts.copy()
        wrong[4] = (wrong[4] + change) % 256
        # cycle 4 and cycle 5 both see a wrong increment
        assert measure.count_errors(ref, ckr, dco, wrong) == 2


def test_count_errors_wraps_modulo():
    ref, ckr, dco, counts = counting(cycles=20)
    assert counts.max() - counts.min() > 200
    assert np.any(np.diff(counts) < 0)
    assert measure.count_errors(ref, ckr, dco, counts) == 0


def test_count_errors_dropped_ckr_edge():
    ref, ckr, dco, counts = counting()
    # the counter holds its old value through the missing edge
    dropped = np.delete(ckr, 6)
    held = counts.copy()
    held[6] = held[5]
    assert measure.count_errors(ref, dropped, dco, held) == 2
    # a count that happens to look right still fails without its edge
    assert measure.count_errors(ref, dropped, dco, counts) == 2


def test_count_errors_extra_ckr_edge():
    ref, ckr, dco, counts = counting()
    extra = np.sort(np.append(ckr, ckr[3] + 2.0))
    assert measure.count_errors(ref, extra, dco, counts) == 2


def test_count_errors_ckr_edge_in_the_next_cycle():
    ref, ckr, dco, counts = counting()
    late = ckr.copy()
    late[7] = ref[8] + 0.2
    assert measure.count_errors(ref, np.sort(late), dco, counts) >= 2


@pytest.mark.parametrize("change", ["short_counts", "nan_ckr", "unordered_ref", "float_counts", "few_refs"])
def test_count_errors_garbled_fails(change):
    ref, ckr, dco, counts = counting()
    if change == "short_counts":
        counts = counts[:-1]
    elif change == "nan_ckr":
        ckr = ckr.copy()
        ckr[2] = np.nan
    elif change == "unordered_ref":
        ref = ref[::-1]
    elif change == "float_counts":
        counts = counts + 0.5
    elif change == "few_refs":
        ref, counts = ref[:2], counts[:1]
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(ref, ckr, dco, counts)


def test_phase_error_sign_and_scale():
    period = 250e-12
    fcw = 30.75
    ref = np.arange(12) * fcw * period * 1.001 + 1e-9
    dco = np.arange(0, 12 * 31 + 40) * period
    errors = measure.phase_error(ref, dco, fcw, 0, 0.25)
    assert errors[0] == pytest.approx(0.25)
    # reference slower than fcw periods: the oscillator runs ahead, the error falls by fcw/1000 a cycle
    assert errors[5] - errors[4] == pytest.approx(-fcw * 0.001, rel=1e-6)
    assert errors[-1] == pytest.approx(0.25 - 11 * fcw * 0.001, rel=1e-6)


def test_phase_error_outside_edges_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_error([0.0, 10.0], [1.0, 2.0, 3.0], 1.0, 0, 0.0)


def test_sign_errors_counts_wrong_and_missing():
    errors = np.array([0.3, 0.2, -0.2, 0.01, 0.2])
    corrections = np.array([1.0, -1.0, -2.0, -5.0, 0.0])
    assert measure.sign_errors(errors, corrections, 0.02) == 2
    assert measure.sign_errors(corrections * 0 + 0.3, np.full(5, 1.0), 0.02) == 0


def test_step_error_pct_both_orders():
    a = np.array([0.25, 0.2, 0.15])
    b = np.array([0.25, 0.22, 0.14])
    assert measure.step_error_pct(a, b, 0.25) == pytest.approx(8.0)
    assert measure.step_error_pct(b, a, 0.25) == pytest.approx(8.0)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(a, b[:2], 0.25)


def test_crossings_interpolates_and_orders():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, 1e-9, 0.2e-9)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert np.allclose(np.diff(rise), 1e-9, atol=2e-12)
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, abs=2e-12)


# loop bench analysis on made-up waveforms of a whole run

VDD = 1.2


def loop_presets(**changes):
    import closedloop
    f_target = closedloop.FCW * closedloop.F_REF
    values = dict(coarse=64, fine=32.0, f_band=f_target - 32 * 250e3, k_fine=250e3, k_res=5.0,
                  fine_step_ps=8.0, t_fine=31.3, ref_lead=3.0, tdc_lead=5.0)
    values.update(changes)
    return closedloop.Presets(**values)


def digital(t, changes, initial=0):
    """A level that takes changes[i][1] at time changes[i][0]."""
    level = np.full(t.size, float(initial))
    for time, value in changes:
        level[t >= time] = value
    return level


def loop_run(p, offset_codes=0.0, valid=False, phi_offset_ui=0.0, code_step=0, drop_ckr=None):
    """Waveforms of a loop run with the DCO at a fixed frequency offset_codes fine codes above the
    held code's, the logic reading valid or not and moving its code by code_step from the held
    code after the reset."""
    import closedloop
    import loop
    f_dco = p.f_band + round(p.fine) * p.k_fine + offset_codes * p.k_fine
    t_ref = closedloop.T_REF
    stop = loop.stop_time()
    t = np.arange(0.0, stop, 1.0 / (f_dco * 24))
    ckv = 0.5 + 0.5 * np.sin(2 * np.pi * f_dco * t)
    ref_rises = loop.FIRST_REF + t_ref * np.arange(40)
    ref_rises = ref_rises[ref_rises < stop]
    ref = np.zeros(t.size)
    for r in ref_rises:
        ref[(t >= r) & (t < r + t_ref / 2)] = VDD
    waves = {"time": t, "v(ref)": ref, "v(xanalog.ckv)": ckv * VDD, "v(clkp)": ckv * VDD}
    release = loop.release_time()
    waves["v(rst_n)"] = digital(t, [(release, VDD)])

    # ckr just after every REF edge, count sampled there
    ckr_times = [r + 0.3e-9 for k, r in enumerate(ref_rises) if k != drop_ckr]
    waves["v(ckr)"] = digital(t, [x for c in ckr_times for x in ((c, VDD), (c + 1e-9, 0))])
    counts = [int(np.floor(c * f_dco)) % 256 for c in ckr_times]
    for bit in range(8):
        waves[f"v(q{bit})"] = digital(t, [(c, VDD * (n >> bit & 1)) for c, n in zip(ckr_times, counts)])

    # logic outputs after the first REF edge after the reset
    first = ref_rises[np.searchsorted(ref_rises, release)]
    held = round(p.fine)
    code = held + code_step
    waves["v(phi_valid)"] = digital(t, [(first + 2 * t_ref + 0.2e-9, VDD * valid)])
    phase = round((loop.START_UI + phi_offset_ui) * 4096) % 65536 if valid else 0
    for bit in range(16):
        waves[f"v(phi{bit})"] = digital(t, [(first + 2 * t_ref + 0.2e-9, VDD * (phase >> bit & 1))])
    for bit in range(64):
        waves[f"v(f{bit})"] = digital(t, [(first + 2 * t_ref + 0.2e-9, VDD * (bit < code))],
                                      initial=VDD * (bit < held))
    waves["v(vdd)"] = np.full(t.size, VDD)
    waves["v(vddf)"] = np.full(t.size, VDD)
    waves["i(vsupply)"] = np.full(t.size, -10e-3)
    waves["i(vfine)"] = np.full(t.size, -1e-3)
    return waves


def test_loop_live_reading():
    import loop
    p = loop_presets()
    figures = loop.analyse(loop_run(p, valid=True, code_step=2), p)
    assert figures["count_errors"] == 0
    assert figures["detection_errors"] == 0
    assert figures["sign_errors"] == 0
    assert figures["power_mw"] == pytest.approx(13.2, rel=1e-3)
    assert figures["period_pp_ps"] < 1.0


def test_loop_held_loop_reads_detection_and_sign_errors():
    import loop
    p = loop_presets()
    figures = loop.analyse(loop_run(p, valid=False, code_step=0), p)
    assert figures["detection_errors"] == loop.CYCLES
    # 0.05 UI lies above one fine code's phase, so every held cycle is wrong
    assert figures["sign_errors"] == loop.CYCLES
    assert figures["count_errors"] == 0


def test_loop_wrong_sign_and_phase():
    import loop
    p = loop_presets()
    figures = loop.analyse(loop_run(p, valid=True, code_step=-1), p)
    assert figures["sign_errors"] == loop.CYCLES
    assert figures["detection_errors"] == 0
    # the logic aligns to the start offset, so a reading 0.1 UI off it is wrong in every cycle
    waves = loop_run(p, valid=True, code_step=1, phi_offset_ui=0.1)
    assert loop.analyse(waves, p)["detection_errors"] == loop.CYCLES


def test_loop_dropped_ckr_edge_reads_a_count_error():
    import loop
    p = loop_presets()
    first = int(np.searchsorted(loop.FIRST_REF + np.arange(40) * 1 / 130e6, loop.release_time()))
    figures = loop.analyse(loop_run(p, valid=True, code_step=2, drop_ckr=first + 4), p)
    assert figures["count_errors"] == 2


@pytest.mark.parametrize("offset", [1.5, -1.5])
def test_loop_lead_in_off_the_presets_fails(offset):
    import loop
    p = loop_presets()
    with pytest.raises(measure.MeasurementError):
        loop.analyse(loop_run(p, offset_codes=offset, valid=True, code_step=2), p)
