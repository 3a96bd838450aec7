"""Icarus testbenches of the DCO gain calibration and the lock detector, and their synthesis."""

from pathlib import Path

import pytest

from icarus import run_testbench, synthesise

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
WORK = ROOT / "build" / "runs" / "logic_cal"

REF_HZ = 130e6
WINDOW = 4096
SPAN = 32


def simulate(case, top, sources, **parameters):
    """Compile and run one testbench; every check in it must pass."""
    return run_testbench(WORK / case, top, sources, 300, **parameters)


def mutated(case, name, old, new):
    """A copy of one module with a deliberate error, for a testbench that must catch it."""
    text = (RTL / name).read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}"
    folder = WORK / case
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


def kdco(case, source=RTL / "adpll_kdco.sv", **parameters):
    sources = [source, BENCHES / "tb_kdco.sv"]
    if parameters.get("ENV"):
        # the model takes the TDC's widths from the package
        sources = [RTL / "adpll.sv"] + sources + [BENCHES / "adpll_env.sv"]
    return simulate(case, "tb_kdco", sources, **parameters)


def lock(case, source=RTL / "adpll_lock.sv", **parameters):
    sources = [source, BENCHES / "tb_lock.sv"]
    if parameters.get("ENV"):
        sources = [RTL / "adpll.sv"] + sources + [BENCHES / "adpll_env.sv"]
    return simulate(case, "tb_lock", sources, **parameters)


def test_kdco_known_gain_and_steps():
    lines = kdco("kdco")
    norms = {line.split()[1]: [float(word) for word in line.split()[2:]]
             for line in lines if line.startswith("kdco_norm ")}
    assert set(norms) == {"carry_250k", "nominal_190k", "fast_266k", "bottom_230k", "away_230k"}
    for name, (measured, expected, bound) in norms.items():
        hertz = float(name.split("_")[1].rstrip("k")) * 1e3
        assert expected == pytest.approx(REF_HZ / hertz * 16, abs=0.01)
        assert abs(measured - expected) <= bound
        # two DCO cycles in the span's count, which is 1.1% at the plan's 190 kHz a code
        assert bound <= expected * 2 / (SPAN * hertz * WINDOW / REF_HZ - 2) + 0.51
        assert bound / expected < 0.012

    steps = [line.split() for line in lines if line.startswith("step ")]
    assert len(steps) == 13
    for _, name, coarse, up, up_expected, up_bound, down, down_expected, down_bound in steps:
        assert abs(int(up) - float(up_expected)) <= float(up_bound)
        assert abs(int(down) - float(down_expected)) <= float(down_bound)
        # under 0.75 fine codes for steps up to the 37-code MSB carry
        assert float(up_bound) < 0.75 * 256 and float(down_bound) < 0.75 * 256
    carry = [step for step in steps if step[1] == "carry_250k" and step[2] == "64"]
    assert carry and float(carry[0][7]) == pytest.approx(37 * 256)

    cycles = [int(line.split()[1]) for line in lines if line.startswith("cycles ")]
    assert cycles and cycles[0] < 9 * (WINDOW + 16) + 9 * 40


def test_kdco_with_the_logic_bench_dco():
    lines = kdco("kdco_env", ENV=1)
    norm = [line.split() for line in lines if line.startswith("kdco_norm env_190k ")]
    assert norm and abs(int(norm[0][2]) - REF_HZ / 190e3 * 16) <= float(norm[0][4])
    steps = [line.split() for line in lines if line.startswith("step env_190k ")]
    assert len(steps) == 5
    assert all(float(step[4]) == pytest.approx(4.9 / 0.19 * 256, abs=0.01) for step in steps)


def test_kdco_short_window_one_band():
    kdco("kdco_short", WINDOW_LOG2=10, BANDS=1)


def test_kdco_eight_bands_either_side():
    # the product's count, as the drift from -40 to 105 degC needs
    lines = kdco("kdco_eight", WINDOW_LOG2=10, BANDS=8)
    steps = [line.split() for line in lines if line.startswith("step ")]
    assert steps


@pytest.mark.parametrize("case, old, new", [
    ("kdco_gain_doubled", "<< (WINDOW_LOG2 + 4)", "<< (WINDOW_LOG2 + 5)"),
    ("kdco_fine_sign", "$signed({1'b0, counts[1]}) - $signed({1'b0, counts[0]})",
     "$signed({1'b0, counts[0]}) - $signed({1'b0, counts[1]})"),
    ("kdco_step_doubled", "DIVIDEND_WIDTH'(SPAN)) << 8", "DIVIDEND_WIDTH'(SPAN)) << 9"),
    ("kdco_steps_swapped", "up_index - 9'sd1", "up_index + 9'sd1"),
    ("kdco_step_sign", "$signed({1'b0, step_upper}) - $signed({1'b0, step_lower})",
     "$signed({1'b0, step_lower}) - $signed({1'b0, step_upper})"),
])
def test_kdco_bench_catches(case, old, new):
    with pytest.raises(AssertionError, match="FAIL"):
        kdco(case, mutated(case, "adpll_kdco.sv", old, new))


def test_lock_detector():
    lines = lock("lock")
    for name in ("63 good", "64th good", "three of eight", "fourth bad of eight", "count +2", "count -2",
                 "count +3", "count -3", "slip every 80 cycles", "FCW 31.75 with the DCO at 30.75"):
        assert f"ok {name}" in lines


@pytest.mark.parametrize("case, coarse, fine, cycles", [
    # FCW 30.7503 and 30.0009: the second sweeps the landings through the retiming aperture slowly
    ("lock_env_30p75", 60, 18, 4096),
    ("lock_env_30p00", 40, 21, 8192),
])
def test_lock_count_check_holds_on_the_logic_bench_dco(case, coarse, fine, cycles):
    lines = lock(case, ENV=1, COARSE=coarse, FINE=fine, CYCLES=cycles)
    assert "ok fixed codes" in lines
    differences = [int(line.split()[1]) for line in lines if line.startswith("window ")]
    assert len(differences) >= cycles // 256 - 1
    assert all(abs(difference) <= 1 for difference in differences)


@pytest.mark.parametrize("case, old, new", [
    ("lock_after_63", "GOOD_CYCLES = 64", "GOOD_CYCLES = 63"),
    ("lock_after_65", "GOOD_CYCLES = 64", "GOOD_CYCLES = 65"),
    ("lock_loss_3_of_8", "$countones(history_next) >= 4", "$countones(history_next) >= 3"),
    ("lock_loss_5_of_8", "$countones(history_next) >= 4", "$countones(history_next) >= 5"),
    ("lock_bad_one_sign", "phi > BAD_LIMIT || phi < -BAD_LIMIT", "phi > BAD_LIMIT"),
    ("lock_count_tolerance_3", "COUNT_TOLERANCE = 16'sd2", "COUNT_TOLERANCE = 16'sd3"),
    ("lock_count_tolerance_1", "COUNT_TOLERANCE = 16'sd2", "COUNT_TOLERANCE = 16'sd1"),
    ("lock_count_one_sign", "difference > COUNT_TOLERANCE || difference < -COUNT_TOLERANCE",
     "difference > COUNT_TOLERANCE"),
    ("lock_window_128", "WINDOW = 256", "WINDOW = 128"),
    ("lock_window_512", "WINDOW = 256", "WINDOW = 512"),
])
def test_lock_bench_catches(case, old, new):
    with pytest.raises(AssertionError, match="FAIL"):
        lock(case, mutated(case, "adpll_lock.sv", old, new))


def test_missing_source_fails():
    with pytest.raises(AssertionError):
        lock("lock_missing", RTL / "adpll_lock_missing.sv")


@pytest.mark.parametrize("top", ["adpll_kdco", "adpll_lock"])
def test_synthesis_alone(top):
    synthesise(WORK / f"synthesis_{top}", "yosys.log", top, [RTL / f"{top}.sv"])
