import numpy as np
import pytest

import tdc

PERIOD = 250e-12


def code(text):
    return [int(c) for c in text]


# boundary decode

def test_boundaries_with_ckv_low_at_tap_0():
    assert tdc.decode_coarse(code("001100110")) == (2, 4)


def test_boundaries_with_ckv_high_at_tap_0():
    assert tdc.decode_coarse(code("110011001")) == (4, 2)


def test_first_boundary_of_each_kind_wins():
    assert tdc.decode_coarse(code("000111000")) == (3, 6)
    assert tdc.decode_coarse(code("011011101")) == (1, 3)


def test_one_tap_runs_are_kept():
    # no bubble filter: a CKV phase caught by one sampler is a boundary of each kind
    assert tdc.decode_coarse(code("010000100")) == (1, 2)
    assert tdc.decode_coarse(code("101111111")) == (2, 1)


def test_a_code_with_one_kind_has_no_other():
    assert tdc.boundaries(code("000011111")) == (4, None)
    assert tdc.boundaries(code("111100000")) == (None, 4)


@pytest.mark.parametrize("bad", ["0011", "00110011a", "000000000", "111111111", "0011001100",
                                 "000001111"])
def test_garbled_coarse_code_fails(bad):
    with pytest.raises(tdc.MeasurementError):
        tdc.decode_coarse(list(bad))


# fine decode

def test_fine_counts_ones():
    assert tdc.decode_fine(code("1110000000000000")) == 3
    assert tdc.decode_fine(code("1111111111111110")) == 15


def test_fine_bubble_is_flagged():
    assert tdc.is_thermometer(code("1110000000000000"))
    assert not tdc.is_thermometer(code("1010000000000000"))


@pytest.mark.parametrize("bad", ["11100000", "111000000000000002", "11100000000000000"])
def test_garbled_fine_code_fails(bad):
    with pytest.raises(tdc.MeasurementError):
        tdc.decode_fine(list(bad))


# density K_res

def residues(kres, ends, per_tap=400):
    """Residue codes of evenly spread offsets over several taps, each tap's range starting at its
    own place, so the codes next to the lowest and highest hit are partly filled."""
    out = []
    for start in ends:
        delta = start + kres * (np.arange(per_tap) + 0.5) / per_tap
        out += list(np.floor(delta).astype(int))
    return out


def test_density_gives_the_whole_kres():
    assert tdc.code_density_kres(residues(7.3, [1.2]), 7.3) == pytest.approx(7.3, abs=0.05)


def test_density_with_partly_filled_end_codes():
    hits = residues(6.6, [1.1, 1.5, 1.9, 1.3])
    assert tdc.code_density_kres(hits, 6.6) == pytest.approx(6.6, abs=0.05)


def test_density_without_the_inset_would_read_high():
    # the same counts with the codes next to the ends taken as full read almost a step high
    hits = np.array(residues(6.6, [1.1, 2.5, 1.4, 2.8]))
    counts = np.bincount(hits)
    used = np.nonzero(counts)[0]
    naive = hits.size / counts[used[0] + 1:used[-1]].mean()
    assert naive > 7.4
    assert tdc.code_density_kres(hits, 6.6) == pytest.approx(6.6, abs=0.05)


def test_density_of_a_tap_twice_as_long():
    assert tdc.code_density_kres(residues(12.0, [0.5, 0.7]), 12.0) == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("bad, tap", [([1, 2, 3], 3.0), (residues(3.5, [0.3]) + [17], 3.5),
                                      (residues(3.5, [0.3]) + [-1], 3.5), (residues(7.0, [0.5]), 0.0),
                                      (residues(2.0, [0.5]), 2.0)])
def test_density_garbled_fails(bad, tap):
    with pytest.raises(tdc.MeasurementError):
        tdc.code_density_kres(bad, tap)


@pytest.mark.parametrize("sud", [7, 8, [7, 8]])
def test_sud_within_one_code_passes(sud):
    tdc.check_sud(sud, 7.6)


@pytest.mark.parametrize("sud", [6, 9, [8, 9], [9, 8]])
def test_sud_off_by_more_than_one_fails(sud):
    with pytest.raises(tdc.MeasurementError):
        tdc.check_sud(sud, 7.6 if sud != 6 else 7.2)


def test_whole_taps_drop_the_partly_covered_tap():
    mask = tdc.whole_taps([1, 1, 1, 1, 2, 2, 2, 2, 3, 3, 4, 4, 4, 4])
    assert list(mask) == [True] * 8 + [False] * 2 + [True] * 4
    with pytest.raises(tdc.MeasurementError):
        tdc.whole_taps([])


def test_offsets():
    assert list(tdc.offsets(3.5, [2, 4], [1, 3])) == [6.0, 11.0]


# span margin and spreads

def test_span_margin_from_either_end():
    assert tdc.span_margin([30e-12, 60e-12], 10e-12, 130e-12) == pytest.approx(20e-12)
    assert tdc.span_margin([120e-12, 60e-12], 10e-12, 130e-12) == pytest.approx(10e-12)


def test_span_margin_is_negative_outside_the_span():
    assert tdc.span_margin([5e-12, 60e-12], 10e-12, 130e-12) == pytest.approx(-5e-12)
    assert tdc.span_margin([60e-12, 140e-12], 10e-12, 130e-12) == pytest.approx(-10e-12)


@pytest.mark.parametrize("values, first, last", [([], 0.0, 1.0), ([np.nan], 0.0, 1.0), ([0.5], 1.0, 0.0)])
def test_span_margin_garbled_fails(values, first, last):
    with pytest.raises(tdc.MeasurementError):
        tdc.span_margin(values, first, last)


def test_spread_in_both_orders():
    assert tdc.spread([45.0, 50.0, 55.0]) == pytest.approx(0.1)
    assert tdc.spread([55.0, 45.0, 50.0]) == pytest.approx(0.1)
    with pytest.raises(tdc.MeasurementError):
        tdc.spread([50.0])


def test_pulse_widths():
    t = np.arange(0, 1000e-12, 1e-12)
    v = ((t % 250e-12) < 110e-12).astype(float) * 1.2
    widths = tdc.pulse_widths(t, v, 0.6, 100e-12, 900e-12)
    assert widths == pytest.approx([110e-12, 110e-12, 110e-12], abs=1.5e-12)


# sampler deck

def falling_at(t, when, vdd=1.2):
    return np.where(t < when, vdd, 0.0) if np.isfinite(when) else np.full_like(t, vdd)


@pytest.mark.parametrize("one_at, zero_at, q, settled", [(300e-12, np.inf, 1, 300e-12),
                                                         (np.inf, 420e-12, 0, 420e-12)])
def test_decision_reads_the_gate_that_fell(one_at, zero_at, q, settled):
    t = np.arange(0, 1e-9, 1e-12)
    got = tdc.decision(t, falling_at(t, one_at), falling_at(t, zero_at), 0.6, 100e-12)
    assert got[0] == q
    assert got[1] == pytest.approx(settled, abs=1e-12)


def test_decision_ignores_a_fall_before_the_tap():
    t = np.arange(0, 1e-9, 1e-12)
    one = np.where((t > 50e-12) & (t < 80e-12), 0.0, 1.2)
    assert tdc.decision(t, one, falling_at(t, 500e-12), 0.6, 100e-12)[0] == 0


def test_decision_without_a_fall_is_none():
    t = np.arange(0, 1e-9, 1e-12)
    assert tdc.decision(t, falling_at(t, np.inf), falling_at(t, np.inf), 0.6, 0.0) == (None, np.inf)


def test_decision_with_both_gates_fallen_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(tdc.MeasurementError):
        tdc.decision(t, falling_at(t, 300e-12), falling_at(t, 700e-12), 0.6, 0.0)


def test_decision_of_a_garbled_waveform_fails():
    t = np.arange(0, 1e-9, 1e-12)
    one = falling_at(t, 300e-12)
    one[400] = np.nan
    with pytest.raises(ValueError):
        tdc.decision(t, one, falling_at(t, np.inf), 0.6, 0.0)


def pwl(deck, source):
    line = next(x for x in deck.splitlines() if x.startswith(source + " "))
    values = [float(v) for v in line[line.index("(") + 1:line.index(")")].split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("rising", [True, False])
def test_sampler_deck_data_edge(rising):
    deck = tdc.sampler_deck(25e-12, rising, "", sampler="nokit_sampler")
    data, data_b = pwl(deck, "vd"), pwl(deck, "vdb")
    low, high = (0.0, 1.2) if rising else (1.2, 0.0)
    assert data[-2:] == [pytest.approx((325e-12, low)), pytest.approx((355e-12, high))]
    assert [v for _, v in data_b] == [1.2 - v for _, v in data]
    assert "xs dp dn t u q qb vdd 0 nokit_sampler" in deck


@pytest.mark.parametrize("held, rising, first", [(1, True, 1.2), (0, True, 0.0),
                                                 (1, False, 1.2), (0, False, 0.0)])
def test_sampler_deck_held_code(held, rising, first):
    deck = tdc.sampler_deck(25e-12, rising, "", held=held)
    ref = pwl(deck, "vref")
    rises = [t for (t, v), (_, after) in zip(ref, ref[1:]) if v < 0.6 < after]
    falls = [t for (t, v), (_, after) in zip(ref, ref[1:]) if v > 0.6 > after]
    assert np.diff(rises) == pytest.approx([tdc.SAMPLER_REPEAT])
    assert rises[0] < falls[0] < rises[1]
    data = pwl(deck, "vd")
    assert data[0][1] == first
    assert data[-2][0] == pytest.approx(tdc.SAMPLER_REPEAT + 325e-12)
    with pytest.raises(tdc.MeasurementError):
        tdc.sampler_deck(0.0, rising, "", held=2)


def model_sampler(tie, far=200e-12, tau=30e-12, stage=(40e-12, 41e-12), tap=0.0):
    """A sampler whose tap comes `tap` after the data delay's zero and that takes 1 with data
    before its tie against the tap, settling later by tau for each factor of e closer, with its
    tap delay depending on the code it takes."""
    def run(folder, delay, rising, cells_text, sampler="tdc_sampler", held=None):
        data = delay - tap
        q = int(data < tie) if rising else int(data >= tie)
        distance = abs(data - tie)
        settle = far + tau * np.log(1e-9 / max(distance, 1e-16))
        return dict(q=q, data=data, settle=settle, stage=stage[q], tau=45e-12, cpu=1.0)
    return run


@pytest.mark.parametrize("rising", [True, False])
def test_sampler_tie_known_answer(monkeypatch, rising):
    monkeypatch.setattr(tdc, "sample", model_sampler(37.3e-12, tap=150e-12))
    got = tdc.sampler_tie(None, "", rising=rising)
    assert got["delay"] == pytest.approx(187.3e-12, abs=0.05e-12)
    assert got["tie"] == pytest.approx(37.3e-12, abs=0.05e-12)
    assert got["offset"] == pytest.approx(-150e-12)
    # the bisection leaves the tie within 0.025 ps of its middle, so the nearer side is 0.075 to
    # 0.125 ps from it
    assert 200e-12 + 30e-12 * np.log(1e-9 / 0.125e-12) < got["l_near"]
    assert got["l_near"] < 200e-12 + 30e-12 * np.log(1e-9 / 0.075e-12)
    assert got["l_far"] == pytest.approx(200e-12 + 30e-12 * np.log(1e3), abs=1e-12)
    assert got["tau"] == 45e-12


@pytest.mark.parametrize("stage, shift", [((40e-12, 41e-12), 1e-12), ((41e-12, 40e-12), -1e-12)])
def test_sampler_tie_clock_load_shift_keeps_its_sign(monkeypatch, stage, shift):
    monkeypatch.setattr(tdc, "sample", model_sampler(0.0, stage=stage))
    assert tdc.sampler_tie(None, "")["load_shift"] == pytest.approx(shift)


def test_sampler_that_never_flips_fails(monkeypatch):
    monkeypatch.setattr(tdc, "sample", model_sampler(1e-9))
    with pytest.raises(tdc.MeasurementError):
        tdc.sampler_tie(None, "")


def test_sampler_that_never_settles_fails(monkeypatch):
    model = model_sampler(10e-12)

    def run(*args, **kwargs):
        got = model(*args, **kwargs)
        if abs(args[1] - 10e-12) < 2e-12:
            got["q"] = None
        return got

    monkeypatch.setattr(tdc, "sample", run)
    with pytest.raises(tdc.MeasurementError):
        tdc.sampler_tie(None, "")


# the second conversion's tap comes 0.29 ps early, as in the deck at tt
@pytest.mark.parametrize("moved, kept", [(0.0, True), (0.05e-12, True), (0.3e-12, False),
                                         (-0.3e-12, False)])
def test_held_tie(monkeypatch, moved, kept):
    plain = model_sampler(20e-12, tap=-0.29e-12)
    shifted = model_sampler(20e-12 + moved, tap=-0.29e-12)

    def run(folder, delay, rising, cells_text, sampler="tdc_sampler", held=None):
        return (shifted if held == 1 else plain)(folder, delay, rising, cells_text, sampler, held)

    monkeypatch.setattr(tdc, "sample", run)
    assert tdc.held_tie(None, "", 20e-12, 0.0)["kept"] is kept


def test_held_tie_against_the_first_conversion_tap(monkeypatch):
    # a tie found 12 ps after a tap that comes 150 ps after the data delay's zero
    monkeypatch.setattr(tdc, "sample", model_sampler(12e-12, tap=150e-12))
    assert tdc.held_tie(None, "", 162e-12, -150e-12)["kept"] is True
    assert tdc.held_tie(None, "", 162.5e-12, -150e-12)["kept"] is False


@pytest.mark.parametrize("settle, tap, stages", [(371e-12, 45e-12, 10), (360e-12, 45e-12, 10),
                                                 (320e-12, 70.6e-12, 6), (454e-12, 98.3e-12, 6)])
def test_stages_needed(settle, tap, stages):
    assert tdc.stages_needed(settle, tap) == stages
    assert settle < (stages - 1) * tap and not settle < (stages - 2) * tap


@pytest.mark.parametrize("settle, tap", [(np.nan, 45e-12), (300e-12, 0.0), (-1e-12, 45e-12)])
def test_stages_needed_garbled_fails(settle, tap):
    with pytest.raises(tdc.MeasurementError):
        tdc.stages_needed(settle, tap)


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


def ideal_codes(phase, tap, step, zero_steps, kind_swap=False):
    """Codes an ideal tdc gives for the tank at phase: samplers at taps k * tap after REF, the
    residue from the boundary's tap plus zero_steps."""
    ref = tdc.REF_RISE + tdc.REF_EDGE / 2
    taps = np.arange(tdc.TAPS) * tap
    ckv = np.sin(2 * np.pi * (ref + taps - phase) / tdc.PERIOD) > 0
    tc = ckv.astype(int)
    rise, fall = tdc.decode_coarse(tc)
    true_rise, true_fall = tdc.true_offsets(phase)
    true_rise += tdc.PERIOD * np.floor((taps[rise] - true_rise) / tdc.PERIOD)
    true_fall += tdc.PERIOD * np.floor((taps[fall] - true_fall) / tdc.PERIOD)
    res_r = int(np.floor((taps[rise] - true_rise) / step + zero_steps))
    res_f = int(np.floor((taps[fall] - true_fall) / step + zero_steps))
    if kind_swap:
        res_r, res_f = res_f, res_r
    return dict(tc=list(tc), tr=[1] * res_r + [0] * (tdc.FINE - res_r),
                tf=[1] * res_f + [0] * (tdc.FINE - res_f))


def test_evaluate_reads_an_ideal_tdc_within_one_step():
    tap, step = 56e-12, 8e-12
    # enough offsets for the density to be known to a few hundredths
    phases = [tdc.PERIOD * i / 1024 for i in range(1024)]
    conversions = [ideal_codes(p, tap, step, 5.0) for p in phases]
    result = tdc.evaluate(conversions, phases, tap / step)
    assert result["kres"] == pytest.approx(7.0, abs=0.05)
    assert tdc.worst(result["errors"]) < 1.0


def test_evaluate_catches_residues_of_the_wrong_edge():
    tap, step = 56e-12, 8e-12
    phases = [tdc.PERIOD * i / 64 for i in range(64)]
    conversions = [ideal_codes(p, tap, step, 5.0, kind_swap=True) for p in phases]
    result = tdc.evaluate(conversions, phases, tap / step)
    assert tdc.worst(result["errors"]) > 2.0


# stimulus

@pytest.mark.parametrize("phase", [0.0, 0.3 * tdc.PERIOD, 0.9 * tdc.PERIOD])
def test_tank_window_opens_and_closes_at_a_zero_crossing(phase):
    first, last = tdc.window_edges(phase, 0.05e-9, 1.0e-9)
    assert 0.05e-9 <= first < 0.05e-9 + tdc.PERIOD / 2
    assert 1.0e-9 <= last < 1.0e-9 + tdc.PERIOD / 2
    for edge in (first, last):
        assert np.sin(2 * np.pi * (edge - phase) / tdc.PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_window_must_end_after_it_starts():
    with pytest.raises(tdc.MeasurementError):
        tdc.window_edges(0.0, 1e-9, 0.5e-9)


def test_normalised_run_reaches_past_the_next_rising_edge():
    plain, normalised = tdc.timing(False), tdc.timing(True)
    assert plain["next_rise"] is None and plain["stop"] > plain["read"] > plain["fall"]
    assert normalised["next_rise"] == pytest.approx(normalised["fall"] + tdc.REF_HIGH)
    assert normalised["stop"] > normalised["next_rise"]


@pytest.mark.parametrize("bad", [-1, 8])
def test_dither_code_out_of_range_fails(bad):
    with pytest.raises(tdc.MeasurementError):
        tdc.dither_lines(bad, 1.2)


def test_dither_bits_in_order():
    lines = tdc.dither_lines(5, 1.2)
    assert lines[0].endswith(" 1.2") and lines[2].endswith(" 0.0") and lines[4].endswith(" 1.2")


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
    assert len(words) == 1 + 3 + 3 + 9 + 4 + 16 + 16 + 2 + 1
    assert words[4:7] == ["d0", "d1", "d2"] and words[7] == "a_tc0" and words[15] == "a_tc8"
    assert words[16:20] == ["xtdc_s1", "xtdc_f1", "xtdc_s2", "xtdc_f2"]
    words = vernier_line.split()
    assert words[0] == "xtdc_vernier" and words[-1] == "vernier"
    assert len(words) == 1 + 4 + 16 + 16 + 2 + 1
    assert words[1:5] == ["xtdc_s1", "xtdc_f1", "xtdc_s2", "xtdc_f2"]


def test_instance_matches_the_subcircuit():
    text = (tdc.spice.ROOT / "circuits" / "tdc.spice").read_text()
    header = text[text.index(".subckt tdc ref"):].split("\n\n")[0].replace("\n+", " ").split()
    assert len(header) - 2 == len(tdc.instance().splitlines()[0].split()) - 2


def test_initial_conditions_name_the_register_under_the_prefix():
    lines = tdc.initial_conditions("xanalog.", "xtdc", 1.2)
    assert len(lines) == tdc.FINE + 1
    assert lines[0] == ".ic v(xanalog.xtdc.mb0)=1.2"
    assert lines[-1] == ".ic v(xanalog.xtdc.la)=0"


def conversion_codes():
    # first falling boundary at tap 1, first rising boundary at tap 4
    return dict(tc="100011100", tr="1100000000000000", tf="1110000000000000")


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
    codes = dict(conversion_codes(), tc="000000000")
    with pytest.raises(tdc.MeasurementError):
        tdc.ref_lead(6.0, 8e-12, 250e-12, codes, 100e-12, 50e-12)


def test_written_codes_say_they_are_generated(tmp_path):
    path = tmp_path / "codes.csv"
    codes = dict(tc=code("001100110"), tr=code("1" * 5 + "0" * 11), tf=code("1" * 9 + "0" * 7))
    tdc.write_codes(path, [codes], [10e-12], "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/tdc.py")
    assert lines[2].split(",")[3:6] == ["001100110", "1111100000000000", "1111111110000000"]


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_sampler_report_takes_the_slower_edge(monkeypatch, slower):
    ties = {"rise": dict(tie=10e-12, delay=180e-12, offset=-170e-12, l_near=250e-12, l_far=200e-12, tau=50e-12,
                         load_shift=0.002e-12, cpu=1.0),
            "fall": dict(tie=-5e-12, delay=170e-12, offset=-175e-12, l_near=250e-12, l_far=190e-12, tau=52e-12,
                         load_shift=-0.004e-12, cpu=1.0)}
    ties[slower]["l_near"] = 320e-12
    printed = {}
    monkeypatch.setattr(tdc.spice, "run_folder", lambda name: name)
    monkeypatch.setattr(tdc.spice, "report", lambda **figures: printed.update(figures))
    monkeypatch.setattr(tdc, "sampler_tie", lambda folder, cells, rising, sampler:
                        dict(ties["rise" if rising else "fall"]))
    monkeypatch.setattr(tdc, "held_tie", lambda folder, cells, delay, offset, rising, sampler:
                        dict(kept=rising, cpu=1.0))
    cells = ".subckt nokit_sampler a b\nxn a b a a sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    tdc.sampler_report(cells, "nokit_sampler")
    assert printed[f"sampler_l_{slower}_ps"] == pytest.approx(320)
    assert printed["sampler_tau_ps"] == pytest.approx(51)
    # 320 ps against 51 ps taps: 6.27 taps, so m = 8
    assert printed["stages_needed"] == 8
    assert printed["sampler_load_shift_ps"] == pytest.approx(-0.004)
    assert printed["sampler_held_ties_kept"] == 0
    assert printed["devices"] == 1
