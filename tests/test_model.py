import importlib.util
import sys
import types
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

# benches/model.py sits earlier on the path and would be imported in place of the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402
from model import tdc  # noqa: E402
from model.loop import polynomials  # noqa: E402

NOMINAL = model.Params()
LINEAR = NOMINAL.replace(quantise=False)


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
    # 50 ps: first tap after the edge is tap 3 (66 ps), 16 ps to it is 2.67 steps, read as code 3 with
    # the Vernier's offset of one step and at the middle of that step; K_res 3.6667 is held as 3.6875
    assert NOMINAL.k_res == pytest.approx(3.6875)
    assert [int(x) for x in tdc.convert(50e-12, NOMINAL)] == [3, 3]
    assert tdc.reading(50e-12, NOMINAL) == pytest.approx(3 * 3.6875 - 3 - 0.5)
    assert tdc.fraction(50e-12, NOMINAL, 40.0) == pytest.approx((3 * 3.6875 - 3 - 0.5 + 1) / 40.0)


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
    error = tdc.reading(offsets, params) + params.residue_offset - offsets / params.fine_step_s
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
    expected = NOMINAL.period_s / NOMINAL.fine_step_s * NOMINAL.k_res / NOMINAL.k_true
    params = NOMINAL.replace(duty=duty)
    assert tdc.period_steps(params) == pytest.approx(expected, rel=0.01)

    # twice one edge order's distance reads the period 10% off
    landing = 0.25 if duty < 0.5 else 0.75
    rising = tdc.reading((1 - landing) * params.period_s, params)
    falling = tdc.reading(((duty - landing) % 1.0) * params.period_s, params)
    assert abs(2 * abs(rising - falling) / expected - 1) > 0.08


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
    dict(duty=1.0),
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
        bench.spice.run(tmp_path, "top_level", deck)
        package_spice.run(tmp_path, "package", deck)
    assert tally.runs == 2
    assert tally.points > 200
    assert package_spice.run is original


def test_bench_runs_on_the_block_benches_results(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = "kres\nv1 a 0 pulse(0 1 0 1n 1n 5n 12n)\nr1 a 0 1k\n.tran 0.1n 20n\n.end\n"

    def measure_kres(folder):
        bench.spice.run(tmp_path, "kres", deck)
        return 4.65, 8.66, lambda period: period / 8.66e-12

    def measure_frequency(coarse, fine, folder):
        return NOMINAL.f_dco_hz + 250e3 * (fine - 30.4)

    tdc_bench = types.SimpleNamespace(__name__="tdc", measure_kres=measure_kres)
    dco_bench = types.SimpleNamespace(__name__="dco", find_codes=lambda f_hz, folder: (60, None),
                                      measure_frequency=measure_frequency)
    monkeypatch.setattr(bench, "block_benches", lambda: (dco_bench, tdc_bench))
    bench.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["tdc_step_ps"]) == pytest.approx(8.66)
    assert float(figures["kdco_fine_khz"]) == pytest.approx(250.0)
    assert float(figures["loop_gain"]) == pytest.approx(250 / 190, rel=0.02)
    assert 2.0 < float(figures["bandwidth_mhz"]) < 3.5
    assert int(figures["points"]) > 200
