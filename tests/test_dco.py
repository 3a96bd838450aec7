import re
import sys
from pathlib import Path

import numpy as np
import pytest

import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def tone(frequency, cycles=30, points=50, phase=0.3):
    t = np.arange(int(cycles * points)) / (points * frequency)
    p = 0.6 + 0.4 * np.sin(2 * np.pi * frequency * t + phase)
    n = 1.2 - p
    return t, p, n


def square(duty, period=250e-12, cycles=20, points=400):
    t = np.arange(cycles * points) * period / points
    v = np.where((t / period) % 1.0 < duty, 1.2, 0.0)
    return t, v


# frequency in a window

def test_window_frequency_known_tone():
    t, p, n = tone(4.0e9)
    f = dco.window_frequency(t, p, n, 1e-9, t[-1])
    assert f == pytest.approx(4.0e9, rel=1e-4)


def test_window_frequency_ignores_edges_outside_the_window():
    t1, p1, n1 = tone(3.8e9, cycles=20)
    t2, p2, n2 = tone(4.2e9, cycles=20)
    t = np.concatenate([t1, t1[-1] + t1[1] + t2])
    p, n = np.concatenate([p1, p2]), np.concatenate([n1, n2])
    split = t1[-1]
    assert dco.window_frequency(t, p, n, 0.3e-9, split - 0.3e-9) == pytest.approx(3.8e9, rel=1e-3)
    assert dco.window_frequency(t, p, n, split + 0.3e-9, t[-1]) == pytest.approx(4.2e9, rel=1e-3)


def test_window_frequency_needs_enough_edges():
    t, p, n = tone(4.0e9, cycles=5)
    with pytest.raises(measure.MeasurementError):
        dco.window_frequency(t, p, n, 0.0, t[-1])


def test_window_frequency_rejects_a_flat_or_garbled_signal():
    t, p, n = tone(4.0e9)
    with pytest.raises(measure.MeasurementError):
        dco.window_frequency(t, np.full_like(p, 0.6), np.full_like(n, 0.6), 0.0, t[-1])
    p[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        dco.window_frequency(t, p, n, 0.0, t[-1])


# duty cycle

def test_window_duty_known_and_inverted():
    t, v = square(0.42)
    assert dco.window_duty(t, v, 0.6, 0.0, t[-1]) == pytest.approx(0.42, abs=2e-3)
    assert dco.window_duty(t, 1.2 - v, 0.6, 0.0, t[-1]) == pytest.approx(0.58, abs=2e-3)


def test_window_duty_needs_cycles_in_the_window():
    t, v = square(0.5)
    with pytest.raises(measure.MeasurementError):
        dco.window_duty(t, v, 0.6, 0.0, 200e-12)


def test_worst_duty_both_orders():
    assert dco.worst_duty([0.48, 0.53]) == 0.53
    assert dco.worst_duty([0.53, 0.48]) == 0.53
    assert dco.worst_duty([0.46, 0.53]) == 0.46
    assert dco.worst_duty([0.53, 0.46]) == 0.46


def test_worst_duty_rejects_garbled_input():
    for bad in ([], [1.2], [0.5, float("nan")], [0.0]):
        with pytest.raises(measure.MeasurementError):
            dco.worst_duty(bad)


# band overlap

def test_band_overlap_known_answer():
    assert dco.band_overlap((100.0, 112.0), (105.0, 117.0)) == pytest.approx(7 / 12)


def test_band_overlap_uses_the_wider_band():
    assert dco.band_overlap((100.0, 112.0), (105.0, 121.0)) == pytest.approx(7 / 16)
    assert dco.band_overlap((100.0, 116.0), (105.0, 117.0)) == pytest.approx(11 / 16)


def test_band_overlap_gap_is_negative():
    assert dco.band_overlap((100.0, 104.0), (106.0, 110.0)) == pytest.approx(-0.5)


def test_band_overlap_rejects_swapped_or_garbled_bands():
    with pytest.raises(measure.MeasurementError):
        dco.band_overlap((105.0, 117.0), (100.0, 112.0))
    with pytest.raises(measure.MeasurementError):
        dco.band_overlap((112.0, 100.0), (105.0, 117.0))
    with pytest.raises(measure.MeasurementError):
        dco.band_overlap((100.0, float("nan")), (105.0, 117.0))


def test_least_overlap_both_orders():
    bands = {3: (100.0, 112.0), 4: (105.0, 117.0), 7: (120.0, 132.0), 8: (129.0, 141.0)}
    assert dco.least_overlap(bands) == pytest.approx(3 / 12)
    bands = {3: (100.0, 112.0), 4: (109.0, 121.0), 7: (120.0, 132.0), 8: (125.0, 137.0)}
    assert dco.least_overlap(bands) == pytest.approx(3 / 12)
    assert dco.least_overlap(dict(reversed(list(bands.items())))) == pytest.approx(3 / 12)


def test_least_overlap_needs_adjacent_bands():
    with pytest.raises(measure.MeasurementError):
        dco.least_overlap({3: (100.0, 112.0), 5: (105.0, 117.0)})
    with pytest.raises(measure.MeasurementError):
        dco.least_overlap({})


# codes and schedule

def test_carry_codes():
    assert dco.carry_codes() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]


def test_code_bits_and_bounds():
    assert dco.coarse_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert dco.fine_bits(3)[:4] == [1, 1, 1, 0]
    assert sum(dco.fine_bits(64)) == 64
    for bad in (-1, 128):
        with pytest.raises(ValueError):
            dco.coarse_bits(bad)
    with pytest.raises(ValueError):
        dco.fine_bits(65)


def test_instance_drives_every_code_pin():
    text = dco.dco_instance(5, 3, schedule=[(4e-9, 10)])
    lines = text.splitlines()
    assert sum(line.startswith("rdco_f") for line in lines) == 64
    assert sum(line.startswith("rdco_c") for line in lines) == 7
    assert "vdco_c0 dco_c0_drive 0 {1*vdd}" in lines
    assert "vdco_c1 dco_c1_drive 0 {0*vdd}" in lines
    sources = [line for line in lines if line.startswith("vdco_fdrive")]
    assert len(sources) == 3


def test_pwl_levels_edge_and_order():
    text = dco.pwl_levels((0, 1), (0.0, 4e-9), edge=50e-12)
    assert text == "pwl(0 {0*vdd} 4e-09 {0*vdd} 4.05e-09 {1*vdd})"


def test_plan_windows_follow_the_steps():
    schedule, windows = dco.plan([0, 64])
    assert schedule[0][1] == 64
    assert windows[0][1] <= schedule[0][0] < windows[1][0]
    with pytest.raises(ValueError):
        dco.plan([])


def test_kit_cell_missing():
    assert ".subckt sg13g2_buf_16" in dco.kit_cell("sg13g2_buf_16").lower()
    with pytest.raises(dco.BenchError):
        dco.kit_cell("sg13g2_no_such_cell")


def test_check_monotonic():
    dco.check_monotonic({0: (100.0, 112.0), 1: (105.0, 117.0), 7: (130.0, 142.0)})
    with pytest.raises(measure.MeasurementError):
        dco.check_monotonic({0: (100.0, 112.0), 1: (99.0, 117.0)})
    with pytest.raises(measure.MeasurementError):
        dco.check_monotonic({0: (100.0, 112.0), 1: (117.0, 105.0)})


def test_bench_devices_counts_every_block():
    cells = """.subckt dco oscp oscn ib c0 c1 c2 c3 c4 c5 c6 f0 vdd vddf vss
xa oscp oscn vss vss sg13_lv_nmos w=1u l=0.13u
xb oscn oscp vss vss sg13_lv_nmos w=1u l=0.13u
.ends dco
.subckt bias ibdco ibcml t0 t1 t2 t3 vdd vss
xc ibdco ibdco vss vss sg13_lv_nmos w=1u l=1u
.ends bias
.subckt outbuf oscp oscn ib clkp clkn ckv ckvb vdd vss
xd ib ib vss vss sg13_lv_nmos w=1u l=1u m=3
.ends outbuf
"""
    # two adc inputs of four devices and the eight clock stage devices
    assert dco.bench_devices(cells) == 2 + 1 + 3 + 2 * 4 + 8


def fake_dco(monkeypatch, f0=3.70e9, coarse_step=5e6, fine_step=250e3):
    """A DCO with linear bands, and a log of the runs made."""
    runs = []

    def simulate(coarse, segments, folder, name=None, cells_text=None, step=dco.STEP_S):
        runs.append((coarse, tuple(segments), step))
        f = f0 + coarse * coarse_step + segments[0] * fine_step
        return [(f, 0.5, 0.5)], dict(points=100, cpu_s=1.0)

    monkeypatch.setattr(dco, "simulate", simulate)
    return runs


def test_find_band_returns_the_band_ends_it_ran(monkeypatch, tmp_path):
    runs = fake_dco(monkeypatch)
    target = 3.70e9 + 65 * 5e6 + 31.4 * 250e3
    band = dco.find_band(target, tmp_path, step=2.5e-12)
    assert band.coarse == 65 and band.fine == 31
    assert band.f_bottom == pytest.approx(3.70e9 + 65 * 5e6)
    assert band.step == pytest.approx(250e3)
    # each code once, every run at the asked step
    assert len(runs) == len(set(runs))
    assert {step for _, _, step in runs} == {2.5e-12}
    assert (65, (0,)) in [(c, s) for c, s, _ in runs] and (65, (64,)) in [(c, s) for c, s, _ in runs]
    assert band.points == 100 * len(runs)


def test_find_band_prefers_the_nearer_centre(monkeypatch, tmp_path):
    fake_dco(monkeypatch)
    # just above the centre of band 70 and far below that of band 71
    target = 3.70e9 + 70 * 5e6 + 33 * 250e3
    assert dco.find_codes(target, tmp_path) == (70, 33)


def test_find_band_outside_the_bank_fails(monkeypatch, tmp_path):
    fake_dco(monkeypatch)
    with pytest.raises(measure.MeasurementError):
        dco.find_band(5.0e9, tmp_path)


def test_bench_loads_the_tank_as_the_top_level_does():
    import re
    top = (dco.ROOT / "circuits" / "adpll_analog.spice").read_text()
    for side in ("oscp", "oscn"):
        value = re.search(rf"(?m)^cwire_{side}\s+{side}\s+vss\s+(\S+)f$", top)
        assert value is not None
        assert float(value.group(1)) * 1e-15 == pytest.approx(dco.TANK_WIRE_F)
        text, _ = dco.deck(64, [32], cells_text="")
        assert re.search(rf"(?m)^cwire_{side}\s+{side}\s+0\s+{dco.TANK_WIRE_F:g}$", text)


# start-up case

def test_hot_coil_scales_the_series_resistance(tmp_path):
    text = dco.hot_coil()
    assert re.search(r"(?m)^\.subckt coil_hot p n$", text)
    assert re.search(r"(?m)^\.ends coil_hot$", text)
    value = float(re.search(r"(?m)^rcoil\s+\S+\s+\S+\s+(\S+)$", text).group(1))
    assert value == pytest.approx(3.016 * 1.3)
    garbled = tmp_path / "coil.spice"
    garbled.write_text(".subckt coil p n\nlcoil p n 1.2n\n.ends coil\n")
    with pytest.raises(dco.BenchError):
        dco.hot_coil(garbled)


PAIR_CELL = """.subckt dco oscp oscn ib dcostart vdd vddf vss
xtail tail ib vdd vdd sg13_lv_pmos w=9u l=0.3u
xpair_pp oscp oscn tail tail sg13_lv_pmos w=4u l=0.13u
xpair_pn oscn oscp tail tail sg13_lv_pmos w=4u l=0.13u
xpair_np oscp oscn vss vss sg13_lv_nmos w=2u l=0.13u
+ ng=2
xpair_nn oscn oscp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends dco
"""


def test_open_loop_moves_every_gate_and_keeps_a_replica():
    text = dco.open_loop_cells(PAIR_CELL)
    assert text.splitlines()[0] == ".subckt dco_open oscp oscn ib dcostart vdd vddf vss drive"
    assert "xpair_pp oscp gate_oscn tail tail sg13_lv_pmos w=4u l=0.13u" in text
    assert "xpair_np oscp gate_oscn vss vss sg13_lv_nmos w=2u l=0.13u ng=2" in text
    assert "xreplica_pair_pn copy_oscn oscp copy_tail copy_tail sg13_lv_pmos w=4u l=0.13u" in text
    assert "xreplica_pair_nn copy_oscn oscp vss vss sg13_lv_nmos w=2u l=0.13u ng=2" in text
    # the drive splits evenly and in opposite sense
    assert "bgate_oscp gate_oscp vss v=(v(oscp)+v(oscn))/2+0.5*v(drive)" in text
    assert "bgate_oscn gate_oscn vss v=(v(oscp)+v(oscn))/2-0.5*v(drive)" in text
    assert "bcopy_tail copy_tail vss v=v(tail)" in text
    assert text.rstrip().endswith(".ends dco")
    assert spice.count_mosfets(text, "dco_open") == 9


def test_open_loop_fails_on_a_changed_core():
    with pytest.raises(dco.BenchError):
        dco.open_loop_cells(PAIR_CELL.replace("xpair_nn", "xother_nn"))
    with pytest.raises(dco.BenchError):
        dco.open_loop_cells(PAIR_CELL.replace("xpair_pp oscp oscn", "xpair_pp oscp ib"))
    with pytest.raises(dco.BenchError):
        dco.open_loop_cells(PAIR_CELL.replace(".subckt dco ", ".subckt tank "))


def test_startup_deck_places_the_cut_core_and_the_hot_coil():
    text = dco.startup_deck(cells_text=PAIR_CELL)
    assert re.search(r"(?m)^\+ vdd dco_vddf 0 drive dco_open$", text)
    assert re.search(r"(?m)^xdco_coil oscp oscn coil_hot$", text)
    assert re.search(r"(?m)^vdrive drive 0 dc 0 ac 1$", text)
    assert re.search(r"(?m)^\.ac ", text) and not re.search(r"(?m)^\.(tran|ic)\b", text)


def resonance(gain, f0, q=8.0, sign=1.0):
    f = np.linspace(2e9, 6e9, 801)
    return f, gain / (1 + 1j * sign * q * (f / f0 - f0 / f))


def test_loop_gain_known_resonance():
    f, h = resonance(2.5, 3.71e9)
    magnitude, f0 = dco.loop_gain(f, h)
    assert magnitude == pytest.approx(2.5, rel=2e-3)
    assert f0 == pytest.approx(3.71e9, rel=1e-4)
    f, h = resonance(0.9, 4.2e9)
    assert dco.loop_gain(f, h)[0] == pytest.approx(0.9, rel=2e-3)


def test_loop_gain_rejects_a_rising_phase_or_garbled_sweep():
    # a phase that rises through zero is no oscillation
    f, h = resonance(2.5, 3.71e9, sign=-1.0)
    with pytest.raises(measure.MeasurementError):
        dco.loop_gain(f, h)
    # an inverted loop never reaches zero phase
    f, h = resonance(2.5, 3.71e9)
    with pytest.raises(measure.MeasurementError):
        dco.loop_gain(f, -h)
    with pytest.raises(measure.MeasurementError):
        dco.loop_gain(f[:-1], h)
    with pytest.raises(measure.MeasurementError):
        dco.loop_gain(f[::-1], h[::-1])


# windows

def test_instance_places_dcostart_open():
    text = dco.dco_instance(1, 0)
    assert re.search(r"(?m)^xdco oscp oscn ibdco dco_dcostart dco_c0 ", text)
    assert "vdco_dcostart dco_dcostart_drive 0 0" in text
    text = dco.dco_instance(1, 0, dcostart="start")
    assert re.search(r"(?m)^xdco oscp oscn ibdco start dco_c0 ", text)
    assert "vdco_dcostart" not in text


def chirp(f1, f2, split, stop, points=100):
    step = 1 / (points * max(f1, f2))
    t = np.arange(0, stop, step)
    phase = np.where(t < split, f1 * t, f1 * split + f2 * (t - split))
    p = 0.6 + 0.4 * np.sin(2 * np.pi * phase + 0.3)
    return t, p, 1.2 - p


def test_window_drift_known_and_both_signs():
    t, p, n = chirp(4.0e9, 4.002e9, 5e-9, 10e-9)
    assert dco.window_drift(t, p, n, 0.2e-9, 9.8e-9) == pytest.approx(2e6, rel=0.05)
    t, p, n = chirp(4.002e9, 4.0e9, 5e-9, 10e-9)
    assert dco.window_drift(t, p, n, 0.2e-9, 9.8e-9) == pytest.approx(-2e6, rel=0.05)
    t, p, n = tone(4e9, cycles=40)
    assert abs(dco.window_drift(t, p, n, 0.2e-9, 9.8e-9)) < 1e3


def test_duty_pair_needs_agreement_and_picks_the_worse():
    assert dco.duty_pair(0.503, 0.499) == pytest.approx(0.503)
    assert dco.duty_pair(0.499, 0.503) == pytest.approx(0.503)
    with pytest.raises(measure.MeasurementError):
        dco.duty_pair(0.495, 0.501)
    with pytest.raises(measure.MeasurementError):
        dco.duty_pair(0.501, 0.495)
    with pytest.raises(measure.MeasurementError):
        dco.duty_pair(1.2, 1.2)


def test_run_duty_reads_the_last_window():
    unsettled = (4.0e9, 0.5051, 0.4993, 0.0)
    assert dco.run_duty([unsettled, (4.0e9, 0.503, 0.502, 0.0)]) == pytest.approx(0.503)
    assert dco.run_duty([unsettled, (4.0e9, 0.502, 0.503, 0.0)]) == pytest.approx(0.503)
    with pytest.raises(measure.MeasurementError):
        dco.run_duty([(4.0e9, 0.503, 0.502, 0.0), unsettled])
    with pytest.raises(measure.MeasurementError):
        dco.run_duty([])
