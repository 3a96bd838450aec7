import numpy as np
import pytest

import coupling
import measure

F0 = 4e9


def edges_around(steps, kdco=250e3, tau=3e-9, kick_up=2e-4, kick_down=-1e-4, drift=0.0,
                 start=10e-9, stop=60e-9):
    """Edge times of a DCO whose code steps at `steps` [(time, change in codes)], solved exactly."""
    def phase(t):
        value = F0 * t + 0.5 * drift * t**2
        for time, change in steps:
            value = value + change * kdco * coupling.settling_ramp(t - time, tau) \
                + abs(change) * (kick_up if change > 0 else kick_down) * (t > time)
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


def test_fit_counts_steps_of_several_codes():
    steps = [(14e-9, 2), (21.7e-9, -1), (29.4e-9, -3), (37.1e-9, 1), (44.8e-9, 2), (52.5e-9, 0)]
    fitted = coupling.fit(edges_around(steps, drift=1e14), steps)
    assert fitted["kdco_hz"] == pytest.approx(250e3, rel=0.01)
    assert fitted["kick_up_ui"] == pytest.approx(2e-4, abs=5e-6)
    assert fitted["kick_down_ui"] == pytest.approx(-1e-4, abs=5e-6)


def test_drive_lines_launch_the_codes_as_the_logic_does():
    fine = [30, 31, 29, 30, 32, 30]
    dither = [1, 6, 3, 0, 7, 2]
    lines = coupling.drive_lines(67, fine, dither, 1.2)
    text = "\n".join(lines)
    # unit 30 is set in cycles 1 and 4 only, switching a logic delay after those REF edges
    unit = next(line for line in lines if line.startswith("vf30_drive"))
    edges = coupling.ref_edges(6) + coupling.LOGIC_DELAY
    assert f"{edges[1]:.6g} {{0*vdd}}" in unit and f"{edges[2]:.6g} {{1*vdd}}" in unit
    assert f"{edges[4]:.6g} {{0*vdd}}" in unit
    assert "vf0_drive f0_drive 0 pwl(0 {1*vdd})" in text
    assert "vf40_drive f40_drive 0 pwl(0 {0*vdd})" in text
    # dither bit 1 of the second code is set one cycle ahead of its edge
    bit = next(line for line in lines if line.startswith("vdither1_drive"))
    assert f"{edges[0]:.6g} {{0*vdd}}" in bit
    # coarse 67 is 1000011, held, and every code pin sees the logic's output impedance
    assert "vc0_drive c0_drive 0 {1*vdd}" in text and "vc2_drive c2_drive 0 {0*vdd}" in text
    assert "vc6_drive c6_drive 0 {1*vdd}" in text
    assert f"rf63 f63_drive f63 {coupling.CODE_OHMS:g}" in text
    assert lines[-1].startswith(".ic v(c0)=1.2 v(c1)=1.2 v(c2)=0")
    with pytest.raises(measure.MeasurementError):
        coupling.drive_lines(67, fine, dither[:5], 1.2)
    with pytest.raises(measure.MeasurementError):
        coupling.drive_lines(67, [65] + fine[1:], dither, 1.2)
    with pytest.raises(measure.MeasurementError):
        coupling.drive_lines(67, fine, [8] + dither[1:], 1.2)


def test_line_of_a_known_displacement():
    # 0.63 ps peak at 4 GHz is -42 dBc, twice that 6 dB more
    assert coupling.line_dbc(0.63e-12, 4e9) == pytest.approx(-42.0, abs=0.05)
    assert coupling.line_dbc(1.26e-12, 4e9) == pytest.approx(-36.0, abs=0.05)
    assert coupling.line_dbc(0.0, 4e9) == -400.0
    with pytest.raises(measure.MeasurementError):
        coupling.line_dbc(float("nan"), 4e9)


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
        coupling.fit(edges, [(s, 0) for s, _ in STEPS])
    with pytest.raises(measure.MeasurementError):
        coupling.fit(edges[edges > 20e-9], STEPS)
    with pytest.raises(measure.MeasurementError):
        coupling.fit(np.full(100, np.nan), STEPS)


def synthetic_run(displacement_s, kick=0.0):
    """Waveforms of a run whose tank edges carry a line of displacement_s at f_REF from the first
    measured REF edge on, with its code steps and REF, CKR and CLKP as the deck saves them."""
    fine = [30, 32, 31, 33]
    launches = coupling.ref_edges(len(fine)) + coupling.LOGIC_DELAY + coupling.CODE_EDGE / 2
    steps = [(time, b - a) for time, a, b in zip(launches[1:], fine, fine[1:])]
    stop = coupling.ref_edges(len(fine))[-1] + coupling.STOP_AFTER_S
    edges = edges_around(steps, kick_up=kick, kick_down=kick, start=2e-9, stop=stop + 0.6e-9)
    start = coupling.ref_edges(len(fine))[coupling.LEAD_CYCLES]
    edges = edges - displacement_s * np.sin(2 * np.pi * 130e6 * (edges - start))
    t = np.arange(2e-9, stop + 0.4e-9, 2e-12)
    phase = np.interp(t, edges, np.arange(edges.size))
    ref = np.zeros_like(t)
    ckr = np.zeros_like(t)
    for edge in coupling.ref_edges(len(fine)):
        ref += 1.2 * ((t > edge) & (t < edge + 3.8e-9))
        ckr += 1.2 * ((t > edge + 0.5e-9) & (t < edge + 4.3e-9))
    waves = {"time": t, "v(ref)": ref, "v(ckr)": ckr,
             "v(clkp)": 0.6 - 0.6 * np.cos(2 * np.pi * (phase + 0.25)),
             "v(xanalog.oscp)": 0.6 + 0.3 * np.sin(2 * np.pi * phase),
             "v(xanalog.oscn)": 0.6 - 0.3 * np.sin(2 * np.pi * phase)}
    return waves, fine


def test_analyse_reads_a_known_line():
    # the code steps' own settling leaves a line of about 0.012 ps; 0.63 ps at f_REF is -42 dBc at
    # 4 GHz, and a tenth of it 20 dB less
    quiet = coupling.analyse(*synthetic_run(0.0), 1.2)["displacement_ps"]
    assert 0.005 < quiet < 0.02
    for displacement, level in ((0.63e-12, -42.0), (0.063e-12, -62.0)):
        waves, fine = synthetic_run(displacement)
        result = coupling.analyse(waves, fine, 1.2)
        assert abs(result["displacement_ps"] - displacement * 1e12) < quiet
        assert result["spur_dbc"] == pytest.approx(level, abs=1.5)
        assert result["ckr_edges"] == coupling.MEASURED_CYCLES
        assert result["kdco_hz"] == pytest.approx(250e3, rel=0.05)


def test_analyse_missing_retiming_fails():
    waves, fine = synthetic_run(0.1e-12)
    waves["v(ckr)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        coupling.analyse(waves, fine, 1.2)
    waves, fine = synthetic_run(0.1e-12)
    del waves["v(clkp)"]
    with pytest.raises(KeyError):
        coupling.analyse(waves, fine, 1.2)
