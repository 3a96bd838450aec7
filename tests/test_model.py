import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

# benches/model.py sits earlier on the path and would be imported in place of the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402
from model import tdc  # noqa: E402
from model import drift, isf, monitor, spur  # noqa: E402
from model.loop import polynomials  # noqa: E402
from model.noise import band_rms  # noqa: E402

NOMINAL = model.Params()
LINEAR = NOMINAL.replace(quantise=False)


def table(params, conversions=16, duty=0.5, dither_step=0.125, error=None, phase=0.3):
    """A transfer table as the tdc bench gives it, in ps: an ideal quantiser of the step with an
    optional error (s) against the true offset (s), rising and falling edges."""
    period = params.period_s
    step = params.fine_step_s
    true = np.array([[(k + phase) / conversions * period,
                      ((k + phase) / conversions + duty) % 1.0 * period] for k in range(conversions)])
    read = np.vectorize(lambda t: tdc.ideal_read(t, step))(true)
    if error is not None:
        read = read + np.vectorize(error)(true)
    return dict(true_ps=true * 1e12, read_ps=read * 1e12, fine_step_ps=step * 1e12, kres=3.67,
                dither_step_ps=dither_step * step * 1e12, duty=duty)


def measured(params, **options):
    """params with a synthetic measured TDC."""
    return params.replace(transfer=tdc.from_table(table(params, **options), params.period_s))


def test_model_is_the_package():
    assert hasattr(model, "__path__")


# closed loop

@pytest.mark.parametrize("gain, bandwidth_mhz", [(0.8, 1.58), (1.0, 2.02), (1.2, 2.51)])
def test_bandwidth_against_the_plan(gain, bandwidth_mhz):
    response = model.closed_loop(NOMINAL.replace(loop_gain=gain))
    assert response.bandwidth_hz / 1e6 == pytest.approx(bandwidth_mhz, abs=0.01)


def test_peaking_against_the_plan():
    assert model.closed_loop(NOMINAL).peaking_db == pytest.approx(0.78, abs=0.01)
    low = model.closed_loop(NOMINAL.replace(loop_gain=0.8)).peaking_db
    high = model.closed_loop(NOMINAL.replace(loop_gain=1.2)).peaking_db
    assert low > 0.78 > high


def test_proportional_loop_matches_closed_form():
    # alpha alone and no latency: H = a z^-1 / (1 - (1 - a) z^-1), half power where
    # cos(w) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))
    alpha = 0.1
    params = NOMINAL.replace(alpha=alpha, rho=0.0, latency_cycles=0)
    w = np.arccos((1 + (1 - alpha) ** 2 - 2 * alpha**2) / (2 * (1 - alpha)))
    response = model.closed_loop(params)
    assert response.bandwidth_hz == pytest.approx(w / (2 * np.pi) * params.f_ref_hz, rel=1e-6)
    assert response.peaking_db == pytest.approx(0.0, abs=1e-9)


def test_each_latency_cycle_is_one_pole_more():
    assert model.poles(NOMINAL).size == 4
    assert model.poles(NOMINAL.replace(latency_cycles=3)).size == 5
    wider = model.closed_loop(NOMINAL.replace(latency_cycles=1)).peaking_db
    assert wider < model.closed_loop(NOMINAL).peaking_db


def test_unstable_loop_fails():
    with pytest.raises(model.ModelError):
        model.closed_loop(NOMINAL.replace(loop_gain=20.0))


# time-domain loop

def test_proportional_step_matches_closed_form():
    # alpha alone and one cycle of latency: phi[k+2] = phi[k+1] - a phi[k],
    # whose roots are 0.8 and 0.2 for a = 0.16
    params = LINEAR.replace(alpha=0.16, rho=0.0, latency_cycles=1)
    k = np.arange(30)
    expected = 0.25 * (4 / 3 * 0.8**k - 1 / 3 * 0.2**k)
    run = model.simulate(params, 30, 0.25)
    assert np.allclose(run.phase_error_ui, expected, rtol=0, atol=1e-12)


def test_linear_step_matches_z_domain():
    forward, integrators, characteristic = polynomials(LINEAR)
    expected = lfilter(integrators, characteristic, np.full(300, 0.25))
    run = model.simulate(LINEAR, 300, 0.25)
    assert np.allclose(run.phase_error_ui, expected, rtol=0, atol=1e-12)


def test_step_waits_two_cycles_then_falls():
    step = model.phase_step(NOMINAL, 0.25, 40)
    first = 0.25 * NOMINAL.period_s * 1e12
    assert step.phase_error_ps[:3] == pytest.approx([first] * 3)
    assert step.phase_error_ps[3] < first
    assert np.all(np.diff(step.phase_error_ps[2:20]) < 0)


def test_step_settles_in_forty_cycles():
    settled = model.phase_step(LINEAR, 0.25, 40)
    assert settled.rms_ps == pytest.approx(2.59, abs=0.05)
    assert model.phase_step(NOMINAL, 0.25, 40).rms_ps < 10
    short = model.phase_step(LINEAR, 0.25, 21)
    assert short.rms_ps > 20


# fine step, coarse delay and fine-bank gain: the first plan's values, then tt, ss and ff
CORNERS = [(6e-12, 22e-12, 190e3), (8.66e-12, 40.3e-12, 250e3), (12.3e-12, 56.3e-12, 250e3),
           (6.1e-12, 29.5e-12, 250e3)]


@pytest.mark.parametrize("fine_step, coarse_delay, kdco", CORNERS)
def test_quantised_step_settles_without_static_error(fine_step, coarse_delay, kdco):
    # a residue read at the start of its step puts every reading up to a step late, and the
    # settled loop then sits 0.4 to 0.5 step early
    params = NOMINAL.replace(fine_step_s=fine_step, coarse_delay_s=coarse_delay, kdco_hz=kdco)
    settled = model.phase_step(params, 0.25, 2000).phase_error_ps[-1024:]
    assert abs(settled.mean()) < 0.15 * fine_step * 1e12

    # over the settle bench's 48 cycles the quantised loop follows the linear one
    quantised = model.phase_step(params, 0.25, 48).phase_error_ps[-16:]
    linear = model.phase_step(params.replace(quantise=False), 0.25, 48).phase_error_ps[-16:]
    assert abs(quantised.mean() - linear.mean()) < 0.15 * fine_step * 1e12


def test_step_sign_follows_the_step():
    up = model.phase_step(LINEAR, 0.25, 40)
    down = model.phase_step(LINEAR, -0.25, 40)
    assert np.allclose(up.phase_error_ps, -down.phase_error_ps)
    assert up.phase_error_ps[0] > 0


def test_frequency_offset_is_pulled_in():
    params = NOMINAL.replace(fine_center=30.4)
    run = model.simulate(params, 2000)
    mean_code = run.fine_code[-1024:].mean()
    assert mean_code == pytest.approx(30.4, abs=0.05)
    assert np.abs(run.phase_error_ui[-1024:]).max() < 0.05


def test_fine_bank_clamps():
    params = NOMINAL.replace(fine_center=63.8, fine_preset=60)
    run = model.simulate(params, 400, 0.25)
    assert run.fine_code.max() == params.fine_codes
    assert run.fine_code.min() >= 0


# tdc quantiser

def test_tdc_reading_known_answer():
    # 50 ps: first tap after the edge is tap 3 (66 ps), 16 ps to it is 2.67 steps, read as code 2
    # and at the middle of that step; K_res 3.6667 is held as 3.6875
    assert NOMINAL.k_res == pytest.approx(3.6875)
    assert [int(x) for x in tdc.convert(50e-12, NOMINAL)] == [3, 2]
    assert tdc.reading(50e-12, NOMINAL) == pytest.approx(3 * 3.6875 - 2 - 0.5)
    assert tdc.fraction(50e-12, NOMINAL, 40.0) == pytest.approx((3 * 3.6875 - 2 - 0.5) / 40.0)
    shifted = NOMINAL.replace(residue_offset=1.0)
    assert tdc.reading(50e-12, shifted) == pytest.approx(3 * 3.6875 - 3 - 0.5 + 1)


def test_tdc_coarse_code_is_the_tap_after_the_edge():
    params = NOMINAL.replace(residue_offset=0.0)
    offsets = np.array([1e-12, 21e-12, 23e-12, 43e-12, 45e-12, 263e-12])
    coarse, fine = tdc.convert(offsets, params)
    assert list(coarse) == [1, 1, 2, 2, 3, 12]
    assert list(fine) == [3, 0, 3, 0, 3, 0]


def test_tdc_codes_carry_the_residue_offset():
    offsets = (np.arange(400) + 0.5) / 400 * NOMINAL.period_s
    for residue_offset, lowest, highest in ((0.0, 0, 3), (1.0, 1, 4), (1.4, 1, 5)):
        fine = tdc.convert(offsets, NOMINAL.replace(residue_offset=residue_offset))[1]
        assert (fine.min(), fine.max()) == (lowest, highest)

    # the offset moves every reading by the same amount, so the fraction and T_fine do not move
    shifted = NOMINAL.replace(residue_offset=1.4)
    assert tdc.period_steps(shifted) == pytest.approx(tdc.period_steps(NOMINAL), abs=0.05)
    error = tdc.fraction(offsets, shifted) - offsets / NOMINAL.period_s
    assert abs(error.mean()) * NOMINAL.period_s < 0.1 * NOMINAL.fine_step_s


def test_tdc_reading_has_no_bias():
    # each reading lies within half a step of the true offset less the Vernier's offset, on average on it
    params = NOMINAL.replace(kres_error=0.0, coarse_delay_s=24e-12)
    offsets = (np.arange(2000) + 0.5) / 2000 * params.period_s
    error = tdc.reading(offsets, params) - offsets / params.fine_step_s
    assert np.abs(error).max() <= 0.5 + 1e-9
    assert abs(error.mean()) < 0.02

def test_kres_error_multiplies_every_tap():
    exact = NOMINAL.replace(coarse_delay_s=24e-12)
    off = exact.replace(kres_error=0.25)
    offsets = np.array([10e-12, 30e-12, 100e-12, 200e-12])
    taps = np.ceil(offsets / 24e-12)
    assert np.allclose(tdc.reading(offsets, off) - tdc.reading(offsets, exact), 0.25 * taps)


def test_vernier_reads_up_to_one_step_past_its_stages():
    params = NOMINAL.replace(coarse_delay_s=60e-12, fine_step_s=7e-12, residue_offset=0.0)
    assert tdc.convert(60e-12 - 8.5 * 7e-12, params)[1] == 8
    with pytest.raises(model.ModelError):
        params.replace(fine_step_s=6e-12)
    # the offset takes its share of the array
    with pytest.raises(model.ModelError):
        params.replace(residue_offset=1.0)


def test_tdc_gain_is_one_after_normalisation():
    assert tdc.gain(NOMINAL) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_period_steps_hold_at_any_duty(duty):
    expected = NOMINAL.period_s / NOMINAL.fine_step_s
    params = measured(NOMINAL, duty=duty)
    assert params.transfer.duty == duty
    assert tdc.period_steps(params) == pytest.approx(expected, rel=0.01)

    # twice one edge order's distance reads the period 10% off
    landing = 0.25 if duty < 0.5 else 0.75
    rising = tdc.reading((1 - landing) * params.period_s, params)
    falling = tdc.reading(((duty - landing) % 1.0) * params.period_s, params, edge=1)
    assert abs(2 * abs(rising - falling) / expected - 1) > 0.08


# measured transfer curve

def test_transfer_passes_through_the_bench_readings():
    # a seam of 0.4 step past 100 ps, in both directions
    for seam in (0.4, -0.4):
        params = measured(NOMINAL, error=lambda t: seam * NOMINAL.fine_step_s * (t > 100e-12))
        transfer = params.transfer
        true = np.asarray(transfer.true_s)[:, 0]
        read = np.asarray(transfer.read_s)[:, 0]
        common = transfer.error_s[0, 0] - (read[0] - true[0])
        for t, r in zip(true, read):
            assert transfer.read_s_at(t) == pytest.approx(r + common, abs=1e-16)
        # between the bench's offsets it is the quantiser of the step with the seam
        early, late = tdc.reading(60e-12, params), tdc.reading(180e-12, params)
        assert late - early - (np.ceil(180 / 6) - np.ceil(60 / 6)) == pytest.approx(seam, abs=1e-9)


def test_transfer_from_the_bench_table_in_ps():
    params = measured(NOMINAL, duty=0.47, dither_step=0.14)
    transfer = params.transfer
    assert transfer.fine_step_s == pytest.approx(6e-12)
    assert transfer.dither_steps == pytest.approx(0.14)
    assert transfer.duty == 0.47
    assert params.dither_delays == pytest.approx((0.14, 0.28, 0.56))
    # an ideal quantiser reads within half a step, less the common part taken out
    assert np.abs(transfer.error_s).max() <= 0.55 * 6e-12
    assert tdc.gain(params) == pytest.approx(1.0, abs=0.01)


def test_transfer_offset_is_removed_like_the_first_reading():
    # a common 25 ps offset of both arrays leaves the fraction as it was
    plain = measured(NOMINAL)
    offset = measured(NOMINAL, error=lambda t: 25e-12)
    offsets = np.linspace(10e-12, 230e-12, 7)
    assert tdc.fraction(offsets, offset) == pytest.approx(tdc.fraction(offsets, plain), abs=1e-9)


def test_transfer_ideal_drops_the_error_beyond_the_quantiser():
    seamed = measured(NOMINAL, error=lambda t: 2 * NOMINAL.fine_step_s * (t > 100e-12))
    ideal = seamed.replace(transfer=seamed.transfer.ideal())
    plain = measured(NOMINAL)
    offsets = np.linspace(5e-12, 240e-12, 50)
    assert tdc.reading(offsets, ideal) == pytest.approx(tdc.reading(offsets, plain), abs=0.02)
    difference = tdc.reading(offsets, seamed) - tdc.reading(offsets, plain)
    seam = difference[offsets > 110e-12].mean() - difference[offsets < 90e-12].mean()
    assert seam == pytest.approx(2.0, abs=0.05)


def test_transfer_scale_stretches_the_delays():
    params = measured(NOMINAL)
    assert tdc.reading(120e-12, params, scale=1.2) == pytest.approx(tdc.reading(100e-12, params))
    assert tdc.period_steps(params, scale=1.1) == pytest.approx(tdc.period_steps(params) / 1.1,
                                                                rel=0.01)


@pytest.mark.parametrize("garble", [
    lambda t: t.pop("duty"),
    lambda t: t.update(duty=1.2),
    lambda t: t.update(fine_step_ps=-6.0),
    lambda t: t.update(dither_step_ps=7.0),
    lambda t: t.update(read_ps=t["read_ps"][:, :1]),
    lambda t: t.update(true_ps=np.where(np.eye(16, 2) > 0, np.nan, t["true_ps"])),
    lambda t: t.update(kres="nine"),
    lambda t: t.update(true_ps=np.zeros((16, 2))),
])
def test_transfer_garbled_fails(garble):
    values = table(NOMINAL)
    garble(values)
    with pytest.raises(model.ModelError):
        tdc.from_table(values, NOMINAL.period_s)


def test_transfer_must_carry_the_model_step():
    with pytest.raises(model.ModelError):
        measured(NOMINAL).replace(fine_step_s=7e-12)
    with pytest.raises(model.ModelError):
        NOMINAL.replace(transfer=table(NOMINAL))
    with pytest.raises(model.ModelError):
        NOMINAL.replace(dither=True)


def test_record_round_trip():
    params = measured(NOMINAL, duty=0.46).replace(dither=True)
    back = tdc.params_from_record(tdc.record_of(params))
    assert back.transfer.duty == 0.46
    offsets = np.linspace(5e-12, 240e-12, 9)
    assert tdc.reading(offsets, back) == pytest.approx(tdc.reading(offsets, params))


@pytest.mark.parametrize("offset", [0.0, -1e-12, np.nan, 12.5 * 22e-12, 21 * 22e-12])
def test_tdc_offset_outside_the_chain_fails(offset):
    with pytest.raises(model.ModelError):
        tdc.reading(offset, NOMINAL)


# jitter estimate

def test_tdc_noise_level_in_band():
    in_band = model.noise.spectra(NOMINAL, [10e3])["tdc"][0]
    assert 10 * np.log10(in_band) == pytest.approx(-108.37, abs=0.05)


def test_jitter_parts_and_total():
    estimate = model.jitter(NOMINAL)
    parts = estimate.parts_ps
    assert estimate.kind == "estimate"
    assert estimate.total_ps == pytest.approx(np.sqrt(sum(v**2 for v in parts.values())))
    doubled = model.jitter(NOMINAL.replace(fine_step_s=12e-12)).parts_ps["tdc"]
    assert doubled == pytest.approx(2 * parts["tdc"], rel=1e-9)
    assert 0.3 < estimate.total_ps < 0.7


def test_jitter_band_above_nyquist_fails():
    with pytest.raises(model.ModelError):
        model.jitter(NOMINAL, f_high=70e6)
    with pytest.raises(model.ModelError):
        model.jitter_time_domain(NOMINAL, f_high=70e6)


def test_time_domain_noise_matches_the_spectra():
    # without quantisers only the seeded dco and reference sources are left
    plain = model.jitter_time_domain(LINEAR, cycles=2**15, f_low=20e3)
    parts = model.jitter(NOMINAL, f_low=20e3).parts_ps
    expected = np.hypot(parts["dco"], parts["reference"])
    assert plain.total_ps == pytest.approx(expected, rel=0.1)


def test_worst_jitter_in_both_orders():
    params = NOMINAL.replace(fine_center=32.37)
    options = dict(cycles=2**13, settle=1000, f_low=80e3)
    for order in ((30.75, 30.0005), (30.0005, 30.75)):
        worst, cases = model.worst_jitter(params, order, **options)
        assert worst == 30.0005
        assert cases[30.0005] > 1.5 * cases[30.75]
    with pytest.raises(model.ModelError):
        model.worst_jitter(params, ())


def test_time_domain_noise_garbled_fails():
    with pytest.raises(model.ModelError):
        model.simulate(NOMINAL, 10, dco_noise_ui=np.zeros(9))
    with pytest.raises(model.ModelError):
        model.simulate(NOMINAL, 3, reference_noise_ui=[0.0, np.nan, 0.0])
    with pytest.raises(model.ModelError):
        model.jitter_time_domain(NOMINAL, cycles=1024)


# garbled parameters

@pytest.mark.parametrize("changes", [
    dict(loop_gain=float("nan")),
    dict(loop_gain=0.0),
    dict(fine_step_s=-6e-12),
    dict(fine_step_s=30e-12),
    dict(fine_step_s=0.115e-12),
    dict(fcw="30.75"),
    dict(fcw=33.0),
    dict(latency_cycles=2.0),
    dict(fine_center=65.0),
    dict(transfer="a table"),
    dict(quantise="yes"),
    dict(residue_offset=-0.5),
    dict(residue_offset=float("nan")),
    dict(coarse_taps=13.0),
    dict(loop_gian=1.0),
])
def test_garbled_parameter_fails(changes):
    with pytest.raises(model.ModelError):
        NOMINAL.replace(**changes)


def test_garbled_run_length_fails():
    with pytest.raises(model.ModelError):
        model.simulate(NOMINAL, 0)
    with pytest.raises(model.ModelError):
        model.phase_step(NOMINAL, 0.25, 10, window=16)
    with pytest.raises(model.ModelError):
        model.phase_step(NOMINAL, float("nan"), 40)


# model bench helpers

def bench_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


DECK = """devices
.subckt inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt chain a y vdd vss
x1 a b vdd vss inv
x2 b c vdd vss inv
x3 c y vdd vss
+ inv
.ends
xchain in out
+ vdd 0 chain
xm1 out in 0 0 sg13_lv_nmos w=1u l=0.13u m=2
r1 in 0 1k
.end
"""


def test_bench_counts_deck_devices_through_continuations():
    assert bench_module().deck_devices(DECK) == 3 * 2 + 2


def test_bench_tally_counts_both_spice_imports(tmp_path):
    bench = bench_module()
    from benches import spice as package_spice
    deck = "tally\nv1 a 0 pulse(0 1 0 1n 1n 5n 12n)\nr1 a 0 1k\n.tran 0.1n 20n\n.end\n"
    original = package_spice.run
    with bench.Tally() as tally:
        first, _ = bench.spice.run(tmp_path, "top_level", deck)
        package_spice.run(tmp_path, "package", deck.replace("tally", "other title"))
        again, _ = package_spice.run(tmp_path, "again", deck)
    assert tally.runs == 2
    assert tally.reused == 1
    assert again is first
    assert not (tmp_path / "again.sp").exists()
    assert tally.points > 200
    assert package_spice.run is original


def fake_blocks(bench):
    import coupling

    coupled = coupling.Coupling(kdco_hz=220e3, tau_s=0.8e-9, kick_up_ui=1e-4, kick_down_ui=0.8e-4,
                                displacement_ps=0.02, spur_dbc=-73.9, residual_ps=0.03,
                                ckr_edges=4)
    frequency = np.geomspace(1e3, 1e8, 30)
    noise = isf.DcoNoise(white=40.0, frequency_hz=frequency, flicker=40.0 * 1e7 / frequency)
    ladder = tuple(range(59, 76))
    step = NOMINAL.replace(fine_step_s=8.08e-12, coarse_delay_s=40.4e-12)
    transfer = tdc.from_table(table(step, duty=0.48, dither_step=0.13), 1 / (30.75 * 130e6))
    return bench.Blocks(transfer=transfer, tdc_scale={27.0: 1.0, -40.0: 0.9, 105.0: 1.12},
                        coarse=67, fine=22, f_bottom=3.99192e9, kdco_loop_hz=220e3,
                        f_top=4.00844e9, ladder_coarse=ladder,
                        ladder_hz=tuple(3.9998e9 + 5e6 * (k - 67) for k in ladder),
                        bench_temperature_c=27.0,
                        temperature_shift_hz={27.0: 0.0, -40.0: 8e6, 105.0: -9e6},
                        coupling=coupled, dco_noise=noise, buffer_s=0.05e-12)


def short_bench(monkeypatch):
    bench = bench_module()
    monkeypatch.setattr(bench, "FCW_CASES", (30.75,))
    monkeypatch.setattr(bench, "DRIFT_CYCLES", 20000)
    monkeypatch.setattr(bench, "SPUR_CYCLES", 1024)
    monkeypatch.setattr(bench, "FRACTIONAL_FCWS", (30.0005,))
    return bench


def test_bench_evaluates_the_block_results(monkeypatch, capsys):
    bench = short_bench(monkeypatch)
    figures, failures, _ = bench.evaluate(NOMINAL, fake_blocks(bench),
                                          lambda params: (29.9, 30.1))
    assert failures == []
    assert figures["kdco_fine_khz"] == pytest.approx(258.125)
    assert figures["kdco_unit_khz"] == pytest.approx(220.0)
    # the logic scales to the bank's mean gain, and the unit at the target code is 15 % smaller
    assert figures["loop_gain_uncalibrated"] == pytest.approx(10947 / 16 * 220e3 / 130e6, rel=0.01)
    assert figures["loop_gain"] == pytest.approx(220 / 258.125, rel=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(1.7, abs=0.1)
    assert figures["bandwidth_uncalibrated_mhz"] > 2.3
    assert figures["monitor_mean_ps"] == 29.9
    assert figures["jitter_fcw"] == 30.75
    assert figures["ref_spur_dbc"] == -73.9
    assert figures["ref_spur_code_model_dbc"] < -42
    assert figures["frac_spur_dbc"] < 0
    assert figures["dither_step"] == pytest.approx(0.13)
    assert figures["ckv_duty"] == 0.48
    assert figures["tdc_step_ps"] == pytest.approx(8.08)
    assert figures["dco_phase_noise_dbc"] == pytest.approx(fake_blocks(bench).dco_noise.dbc(1e6))
    assert 0 < figures["drift_phase_ui"] < 0.25
    assert figures["dco_drift_mhz"] == pytest.approx(-17.0)
    assert "jitter estimate at FCW 30.7500" in capsys.readouterr().out


def test_bench_monitor_failure_is_loud(monkeypatch):
    bench = short_bench(monkeypatch)

    def missing(params):
        raise RuntimeError("no monitor RTL")
    figures, failures, _ = bench.evaluate(NOMINAL, fake_blocks(bench), missing)
    assert "monitor_mean_ps" not in figures
    assert failures and "no monitor RTL" in failures[0]


def test_calibration_scales_the_filter_to_the_measured_gain():
    bench = bench_module()
    for kdco in (180e3, 258e3, 330e3):
        gain, norm = bench.calibrated_gain(kdco, kdco, 1.0, 130e6)
        assert norm == round(16 * 130e6 / kdco)
        assert gain == pytest.approx(1.0, abs=1 / norm)
    # a measurement 10 % high leaves the loop 10 % low
    assert bench.calibrated_gain(250e3, 275e3, 1.0, 130e6)[0] == pytest.approx(1 / 1.1, rel=1e-3)
    with pytest.raises(model.ModelError):
        bench.calibrated_gain(250e3, 10.0, 1.0, 130e6)


def test_bench_deck_temperature():
    bench = bench_module()
    deck = "title\n.lib x\n.temp 27\n.param vdd=1.2\n.end\n"
    assert ".temp -40\n" in bench.with_temperature(deck, -40.0)
    for garbled in ("title\n.end\n", "title\n.temp 27\n.temp 27\n.end\n"):
        with pytest.raises(RuntimeError):
            bench.with_temperature(garbled, 105.0)


def test_bench_decks_at_another_temperature(monkeypatch):
    bench = bench_module()
    from benches import spice as package_spice
    for module in (bench.spice, package_spice):
        monkeypatch.setattr(module, "header", lambda: "* tt\n.temp 27\n.param vdd=1.2\n")
    with bench.AtTemperature(-40.0):
        assert ".temp -40\n" in bench.spice.header()
        assert ".temp -40\n" in package_spice.header()
    assert ".temp 27\n" in bench.spice.header()
    monkeypatch.setattr(bench.spice, "header", lambda: "* no temperature\n")
    with bench.AtTemperature(105.0), pytest.raises(RuntimeError):
        bench.spice.header()


def test_bench_ladder_covers_the_drift_both_ways():
    bench = bench_module()
    # 17 MHz of drift over 5 MHz steps: the band at -40 degC lies two codes down, at 105 two up
    codes = bench.ladder_codes(67, 4.0e9, 5e6, 4.0e9, [8e6, -9e6])
    assert codes == list(range(64, 71))
    assert bench.ladder_codes(67, 4.0e9, 5e6, 4.0e9, [-9e6, 8e6]) == codes
    # the logic's table holds eight codes either side of the band at -40 degC, and the bank ends
    assert bench.ladder_codes(67, 4.0e9, 1e6, 4.0e9, [20e6, -20e6]) == list(range(46, 56))
    assert bench.ladder_codes(2, 4.0e9, 5e6, 4.0e9, [8e6, -9e6]) == list(range(0, 6))


def test_bench_lock_codes_step_both_ways():
    bench = bench_module()
    params = measured(NOMINAL.replace(kdco_hz=250e3, fine_center=32.4)).replace(dither=True)
    fine, dither = bench.lock_codes(params, 6)
    assert len(fine) == len(dither) == 6
    change = np.diff(fine)
    assert (change > 0).any() and (change < 0).any()
    assert all(0 <= code < 8 for code in dither)
    # a loop held still never steps
    with pytest.raises(model.ModelError):
        bench.lock_codes(LINEAR.replace(quantise=True, quantise_tdc=False, quantise_code=True,
                                        fine_center=32.0), 6, settle=100, search=200)


# fine bus and code kicks

def test_bus_pole_matches_the_time_domain_loop():
    params = LINEAR.replace(bus_tau_s=3e-9)
    forward, integrators, characteristic = polynomials(params)
    expected = lfilter(integrators, characteristic, np.full(300, 0.25))
    run = model.simulate(params, 300, 0.25)
    assert np.allclose(run.phase_error_ui, expected, rtol=0, atol=1e-12)


def test_bus_pole_lags_the_loop():
    # the 31 ns bus of the first fine bank acts like a part of a cycle more latency
    plain = model.closed_loop(NOMINAL)
    slow = model.closed_loop(NOMINAL.replace(bus_tau_s=31e-9))
    assert slow.peaking_db > plain.peaking_db + 0.2
    assert slow.bandwidth_hz / 1e6 == pytest.approx(2.62, abs=0.02)
    assert NOMINAL.replace(bus_tau_s=3e-9).bus_pole == pytest.approx(np.exp(-1 / 0.39), rel=1e-9)


def test_kick_moves_the_phase_by_its_size():
    # a 0.1 UI step asks for one unit more at the first update, and its kick advances the DCO
    params = NOMINAL.replace(quantise_tdc=False, rho=0.0, alpha=0.01, latency_cycles=1,
                             kick_up_ui=0.01, kick_down_ui=-0.5)
    kicked = model.simulate(params, 4, 0.1)
    unkicked = model.simulate(params.replace(kick_up_ui=0.0, kick_down_ui=0.0), 4, 0.1)
    assert list(kicked.fine_code[:2]) == [32, 33]
    assert kicked.phase_error_ui[:2] == pytest.approx(unkicked.phase_error_ui[:2])
    assert kicked.phase_error_ui[2] - unkicked.phase_error_ui[2] == pytest.approx(-0.01, abs=1e-9)


# reference spur

def test_spur_of_a_known_displacement():
    samples, cycles = 16, 512
    t = np.arange(samples * cycles) / samples
    ui = NOMINAL.f_dco_hz * 0.63e-12
    assert spur.spur_dbc(ui * np.sin(2 * np.pi * t + 0.3), samples) == pytest.approx(-42.0, abs=0.1)
    assert spur.spur_dbc(2 * ui * np.sin(2 * np.pi * t), samples) == pytest.approx(-36.0, abs=0.1)
    # a tone at twice f_REF and a ramp leave no line
    assert spur.spur_dbc(ui * np.sin(4 * np.pi * t) + 0.01 * t, samples) < -100


def test_spur_from_kicks_of_one_sign():
    # every update advances by d, so the phase is a staircase whose sawtooth has d/pi at f_REF
    params = NOMINAL.replace(kdco_hz=1e-6, kick_up_ui=1e-3, kick_down_ui=1e-3)
    codes = 32 + np.arange(4096) % 2
    assert spur.reference_spur(params, codes) == pytest.approx(-60.0, abs=0.1)
    opposite = params.replace(kick_down_ui=-1e-3)
    assert spur.reference_spur(opposite, codes) < -100


def test_spur_of_code_toggling_is_at_half_the_reference():
    params = NOMINAL.replace(kdco_hz=250e3, bus_tau_s=3e-9)
    codes = 32 + np.arange(4096) % 2
    assert spur.reference_spur(params, codes) < -100


def test_line_of_a_known_tone():
    k = np.arange(2**15)
    f_ref = 130e6
    # 1e-3 UI peak is 20 log10(pi 1e-3) = -50.06 dBc; twice that 6 dB more
    tone = 1e-3 * np.sin(2 * np.pi * 65e3 / f_ref * k + 0.4)
    assert spur.line_dbc(tone, 65e3, f_ref) == pytest.approx(-50.06, abs=0.1)
    assert spur.line_dbc(2 * tone, 65e3, f_ref) == pytest.approx(-44.04, abs=0.1)
    # the harmonics of 30.0005's fraction, and the one that holds the tone
    lines = spur.fractional_lines(tone + 0.5e-3 * np.sin(2 * np.pi * 130e3 / f_ref * k), 30.0005,
                                  f_ref)
    assert lines[0][0] == pytest.approx(65e3) and len(lines) == 30
    assert max(lines, key=lambda line: line[1])[0] == pytest.approx(65e3)
    assert lines[1][1] == pytest.approx(-56.08, abs=0.1)
    with pytest.raises(model.ModelError):
        spur.fractional_lines(tone, 30.0, f_ref)
    with pytest.raises(model.ModelError):
        spur.fractional_lines(tone[:1000], 30.0005, f_ref)
    with pytest.raises(model.ModelError):
        spur.line_dbc(np.full(100, np.nan), 65e3, f_ref)


def test_fractional_spur_grows_with_the_seam():
    # a seam of one step past 120 ps repeats at the fraction's rate and raises its lines, in both
    # FCW orders
    base = NOMINAL.replace(kdco_hz=250e3, fine_center=32.3)
    plain = measured(base)
    seamed = measured(base, error=lambda t: NOMINAL.fine_step_s * (t > 120e-12))
    for order in ((30.0005, 31.0005), (31.0005, 30.0005)):
        level, fcw, frequency = spur.fractional_spur(seamed, order, cycles=2**14, settle=1000)
        assert fcw in order
        assert frequency / 65e3 == pytest.approx(round(frequency / 65e3), abs=1e-6)
        assert level > spur.fractional_spur(plain, order, cycles=2**14, settle=1000)[0] + 3
    with pytest.raises(model.ModelError):
        spur.fractional_spur(plain, ())


def test_spur_garbled_fails():
    with pytest.raises(model.ModelError):
        spur.spur_dbc(np.zeros(100), 16)
    with pytest.raises(model.ModelError):
        spur.spur_dbc(np.full(160, np.nan), 16)
    with pytest.raises(model.ModelError):
        spur.displacement(NOMINAL, [32.0])


# jitter

def test_band_rms_of_known_tones():
    f_ref = 130e6
    k = np.arange(2**16)
    inside = 1e-3 * np.sin(2 * np.pi * 1.3e6 / f_ref * k)
    below = 1e-3 * np.sin(2 * np.pi * 2e3 / f_ref * k)
    assert band_rms(inside, f_ref) == pytest.approx(1e-3 / np.sqrt(2), rel=0.02)
    assert band_rms(below, f_ref) < 1e-5
    with pytest.raises(model.ModelError):
        band_rms(inside[:1000], f_ref)
    with pytest.raises(model.ModelError):
        band_rms(np.full(2**16, np.nan), f_ref)


def test_dco_noise_known_spectrum():
    frequency = np.geomspace(1e3, 1e8, 11)
    noise = isf.DcoNoise(white=4e2, frequency_hz=frequency, flicker=4e2 * 1e6 / frequency)
    # white alone at 10 MHz: 400 / (2 pi 1e7)^2 / 2
    assert noise.dbc(1e7) == pytest.approx(10 * np.log10(1.1 * 400 / (2 * np.pi * 1e7) ** 2 / 2),
                                           abs=0.01)
    # flicker equal to white at 1 MHz
    assert noise.dbc(1e6) == pytest.approx(10 * np.log10(800 / (2 * np.pi * 1e6) ** 2 / 2), abs=0.01)


def test_cyclostationary_noise_known_answer():
    h = np.full(8, 2e11)
    white = np.full(8, 1e-22)
    flicker = np.full((8, 3), 1e-20)
    noise = isf.cyclo_noise(h, -h, white, white, np.zeros(8), [1e3, 1e4, 1e5],
                            flicker, flicker, np.zeros((8, 3)))
    assert noise.white == pytest.approx(2 * 4e22 * 1e-22)
    assert noise.flicker == pytest.approx(np.full(3, 2 * 4e22 * 1e-20))
    # fully correlated and opposite sensitivities cancel in flicker
    correlated = isf.cyclo_noise(h, -h, white, white, np.zeros(8), [1e3, 1e4, 1e5],
                                 flicker, flicker, flicker)
    assert correlated.flicker == pytest.approx(np.zeros(3), abs=1e-9)
    with pytest.raises(model.ModelError):
        isf.cyclo_noise(h, -h, -white, white, np.zeros(8), [1e3], flicker[:, :1], flicker[:, :1],
                        np.zeros((8, 1)))


def test_coil_noise_known_answer():
    # 1.2 nH and 3.016 ohm at 4 GHz: Q = 10, R_p = 304.6 ohm
    assert isf.coil_current_psd(1.2e-9, 3.016, 4e9, 27) == pytest.approx(
        4 * 1.380649e-23 * 300.15 / 304.6, rel=0.01)


def test_buffer_jitter_of_a_flat_density():
    f = np.geomspace(1e3, 1e10, 200)
    density = np.full(f.size, 1e-18)
    band = 1e-18 * (65e6 - 10e3)
    folded = 1e-18 * (1e10 - 65e6) * (65e6 - 10e3) / 2e9
    expected = np.sqrt(band + folded) / 1e10
    assert isf.sampled_jitter_s(f, density, 1e10, 4e9) == pytest.approx(expected, rel=0.01)
    with pytest.raises(model.ModelError):
        isf.sampled_jitter_s(f, -density, 1e10, 4e9)


def test_dither_spreads_the_near_integer_sawtooth():
    params = measured(NOMINAL.replace(fine_step_s=8.7e-12, coarse_delay_s=40.4e-12, kdco_hz=250e3,
                                      fcw=30.0001, fine_center=32.3))
    plain = model.noise.quantisation_jitter_ps(params)
    dithered = model.noise.quantisation_jitter_ps(params.replace(dither=True))
    assert dithered < 0.7 * plain


def test_dither_learnt_to_its_resolution():
    params = measured(NOMINAL, dither_step=0.1375)
    assert params.dither_delays == pytest.approx((0.1375, 0.275, 0.55))
    assert params.dither_learnt == pytest.approx((0.125, 0.25, 0.5625))
    with pytest.raises(model.ModelError):
        model.simulate(params.replace(dither=True, tracking=False), 10)


# impulse sensitivity

def kicked_wave(phases, shift, frequency=4e9, points=50, spacing=2e-9, first=3e-9):
    """Differential sine whose phase jumps by shift(phase) cycles at each kick."""
    kicks = first + spacing * np.arange(len(phases)) + np.asarray(phases) / (2 * np.pi * frequency)
    kicks = np.round(kicks * frequency - np.asarray(phases) / (2 * np.pi)) / frequency \
        + np.asarray(phases) / (2 * np.pi * frequency)
    t = np.arange(0, first + spacing * (len(phases) + 1), 1 / (points * frequency))
    jumps = np.zeros_like(t)
    for kick, phase in zip(kicks, phases):
        jumps += shift(phase) * (t > kick)
    wave = np.sin(2 * np.pi * (frequency * t + jumps))
    return t, wave, kicks


def test_isf_from_a_known_waveform():
    import measure

    phases = 2 * np.pi * (np.arange(20) + 0.5) / 20

    def shift(phase):
        return 1e-3 * np.cos(phase) + 2e-4
    t, wave, kicks = kicked_wave(phases, shift)
    edges = measure.differential_crossings(t, wave / 2, -wave / 2)
    found, shifts = isf.kick_shifts(edges, kicks, settle_s=0.5e-9)
    # each kick lands later in a waveform that the earlier kicks have advanced
    advanced = np.concatenate([[0.0], np.cumsum(shift(phases))[:-1]])
    assert found == pytest.approx(phases + 2 * np.pi * advanced, abs=0.01)
    assert shifts == pytest.approx(shift(phases), abs=2e-5)
    coefficients = isf.fourier_fit(phases, shifts)
    assert coefficients[:3] == pytest.approx([2e-4, 1e-3, 0.0], abs=2e-5)

    # a kick that delays the waveform reads negative
    t, wave, kicks = kicked_wave(phases[:4], lambda phase: -1e-3)
    edges = measure.differential_crossings(t, wave / 2, -wave / 2)
    assert isf.kick_shifts(edges, kicks, settle_s=0.5e-9)[1] == pytest.approx(np.full(4, -1e-3),
                                                                              abs=2e-5)


def test_isf_garbled_fails():
    with pytest.raises(model.ModelError):
        isf.kick_shifts(np.arange(100) * 0.25e-9, [5e-9, 5.2e-9], settle_s=0.5e-9)
    with pytest.raises(model.ModelError):
        isf.kick_shifts(np.full(100, np.nan), [5e-9, 10e-9], settle_s=0.5e-9)
    with pytest.raises(model.ModelError):
        isf.fourier_fit([0.1, 0.2], [1.0, 2.0])


# drift

def ladder(step_hz=5e6, shifts=(8e6, 0.0, -9e6), codes=range(59, 76), scale=()):
    return drift.Ladder(coarse=tuple(codes),
                        frequency_hz=tuple(3.998e9 + step_hz * (k - 67) for k in codes),
                        middle=32, temperature_c=(-40.0, 27.0, 105.0), shift_hz=shifts,
                        tdc_scale=scale)


DRIFTING = measured(NOMINAL.replace(kdco_hz=250e3, fine_step_s=8.7e-12, coarse_delay_s=40.4e-12,
                                    fcw=30.75)).replace(dither=True)


def test_drift_margin_rule():
    # half the larger step and the proportional swing at a quarter UI, held to half the bank
    assert drift.margin(NOMINAL, 40.0, 20.0, 520.0) == pytest.approx(20 + 520 * NOMINAL.alpha / 4)
    assert drift.margin(NOMINAL, 20.0, 40.0, 520.0) == pytest.approx(20 + 520 * NOMINAL.alpha / 4)
    assert drift.margin(NOMINAL, 70.0, 20.0, 520.0) == 32


def test_drift_step_table_as_the_logic_counts():
    # 5 MHz over 250 kHz a code is 20 codes; the counts over 2^12 cycles hold it to about a code
    table = drift.step_table(ladder(), 67, 250e3, 0.0, 130e6)
    assert sorted(table) == list(range(59, 75))
    assert all(abs(step - 20.0) <= 1.0 for step in table.values())
    assert drift.steps(table, 67) == (table[67], table[66])
    assert drift.steps(table, 75) == (0.0, table[74])
    assert drift.steps(table, 58) == (table[58] if 58 in table else 0.0, 0.0)
    # a larger step reads larger, a band one side only where the ladder ends
    wide = drift.step_table(ladder(step_hz=7e6), 67, 250e3, 0.0, 130e6)
    assert all(step > 26.0 for step in wide.values())
    edge = drift.step_table(ladder(codes=range(64, 76)), 64, 250e3, 0.0, 130e6)
    assert min(edge) == 64 and max(edge) == 71
    with pytest.raises(model.ModelError):
        drift.step_table(ladder(), 67, 0.0, 0.0, 130e6)


def test_drift_tdc_scale_through_the_temperatures():
    stretched = ladder(scale=(0.9, 1.0, 1.12))
    assert stretched.scale(-40.0) == pytest.approx(0.9)
    assert stretched.scale(105.0) == pytest.approx(1.12)
    assert ladder().scale(60.0) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        ladder(scale=(1.0, 1.0))
    with pytest.raises(model.ModelError):
        ladder(scale=(1.0, 0.0, 1.0))


def test_drift_moves_the_coarse_code_against_the_drift():
    temperatures = drift.ramp(-40, 105, 40000, hold=2000)
    down = drift.simulate(DRIFTING, ladder(), temperatures)
    assert down.coarse[-1] > down.coarse[0]
    assert 3 <= down.coarse_moves <= 4
    assert down.max_phase_ui < 0.1
    up = drift.simulate(DRIFTING, ladder(shifts=(-8e6, 0.0, 9e6)), temperatures)
    assert up.coarse[-1] < up.coarse[0]


def test_drift_beyond_the_ladder_loses_lock():
    # a listed case: with two codes the fine bank rails, so the phase error must grow past 0.25 UI
    temperatures = drift.ramp(-40, 105, 20000, hold=1000)
    short = drift.simulate(DRIFTING, ladder(codes=range(66, 68)), temperatures)
    assert short.max_phase_ui > 0.25


def test_drift_with_moving_tdc_delays():
    # T_fine is held from -40 degC, so delays 25 % longer at 105 degC read every phase short, but
    # the loop still holds lock
    temperatures = drift.ramp(-40, 105, 40000, hold=2000)
    moving = drift.simulate(DRIFTING, ladder(scale=(0.9, 1.0, 1.125)), temperatures)
    still = drift.simulate(DRIFTING, ladder(), temperatures)
    assert moving.max_phase_ui < 0.25
    assert moving.coarse_moves == still.coarse_moves


def test_drift_garbled_fails():
    with pytest.raises(model.ModelError):
        ladder(codes=(60, 62, 63))
    with pytest.raises(model.ModelError):
        drift.Ladder(coarse=(1, 2), frequency_hz=(2.0, 1.0), middle=32, temperature_c=(0, 1),
                     shift_hz=(0, 0))
    with pytest.raises(model.ModelError):
        drift.simulate(DRIFTING, ladder(), [27.0, np.nan])


# monitor

def test_monitor_phi_of_a_static_offset():
    params = measured(NOMINAL.replace(fine_step_s=8.7e-12, coarse_delay_s=40.4e-12,
                                      fcw=30.75)).replace(dither=True)
    phi = monitor.held_codes_phi(params, 30e-12, 512, 512)
    to_ps = params.period_s * 1e12
    assert abs(phi[:512].mean()) * to_ps < 1.0
    assert phi[512:].mean() * to_ps == pytest.approx(30.0, abs=1.0)
    early = monitor.held_codes_phi(params, -30e-12, 512, 512)
    assert early[512:].mean() * to_ps == pytest.approx(-30.0, abs=1.0)


def test_monitor_fixed_point():
    assert list(monitor.to_fixed([0.5, -0.25, 1 / 4096])) == [2048, -1024, 1]
    assert monitor.fcw_code(30.75) == 30.75 * 2**19
    with pytest.raises(model.ModelError):
        monitor.to_fixed([16.0])
    with pytest.raises(model.ModelError):
        monitor.to_fixed([np.nan])


def test_monitor_window_after_the_step():
    updates = [(255, 0, 0), (511, 10, 0), (767, 30000, 0), (1023, 30001, 0)]
    assert monitor.first_window_after(updates, 512)[1] == 30001
    assert monitor.first_window_after(updates, 508)[1] == 30000
    with pytest.raises(model.ModelError):
        monitor.first_window_after(updates[:2], 512)


def test_worst_budget_in_both_orders():
    params = NOMINAL.replace(fine_step_s=8.7e-12, coarse_delay_s=40.4e-12, kdco_hz=250e3,
                             fine_center=32.3)
    frequency = np.geomspace(1e3, 1e8, 11)
    noise = isf.DcoNoise(white=40.0, frequency_hz=frequency, flicker=np.zeros(11))
    for order in ((30.75, 30.0001), (30.0001, 30.75)):
        worst, cases = model.noise.worst_budget(params, noise, 0.1, order)
        assert worst == 30.0001
        assert cases[30.0001].total_ps > 1.3 * cases[30.75].total_ps
        assert cases[30.75].parts_ps["buffer"] == 0.1
    with pytest.raises(model.ModelError):
        model.noise.worst_budget(params, noise, 0.1, ())
