"""The logic bench's reading of its testbenches, its case list, and a planted bug that it must catch."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PATCHES = ROOT / "tests" / "cases" / "logic"
WORK = ROOT / "build" / "runs" / "logic"


def test_parse_known_answers():
    passed = logic.parse("case lock\nlock: locked 1\nfailures = 0\nPASS\n")
    assert passed.failures == 0 and passed.unknown_outputs == 0
    failed = logic.parse("FAIL no lock at 3.0 us\nFAIL K_res beyond 1/16 at 4.0 us\nfailures = 2\n")
    assert failed.failures == 2
    reset = logic.parse("FAIL unknown output\nunknown_outputs = 1\nfailures = 1\n", reset=True)
    assert reset.failures == 1 and reset.unknown_outputs == 1
    clean = logic.parse("unknown_outputs = 0\nfailures = 0\nPASS\n", reset=True)
    assert clean.unknown_outputs == 0


@pytest.mark.parametrize("text", [
    "",
    "PASS\n",
    "failures = 0\nfailures = 0\nPASS\n",
    "failures = zero\nPASS\n",
    "failures = 1\nPASS\n",
    "failures = 0\n",
    "FAIL lost lock\nfailures = 0\nPASS\n",
    "FAIL lost lock\nFAIL slipped\nfailures = 1\n",
    "failures = -1\n",
])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_parse_reset_needs_its_count():
    with pytest.raises(logic.BenchError):
        logic.parse("failures = 0\nPASS\n", reset=True)
    with pytest.raises(logic.BenchError):
        logic.parse("unknown_outputs = some\nfailures = 0\nPASS\n", reset=True)


def test_case_list():
    names = [case.name for case in logic.CASES]
    assert len(names) == len(set(names))
    kinds = {case.parameters.get("CASE") for case in logic.CASES}
    assert {"lock", "calibrate", "outside", "fcw_write", "monitor", "drift", "dither", "manual"} <= kinds
    targets = {case.parameters.get("FCW_TARGET") for case in logic.CASES if case.parameters.get("CASE") == "lock"}
    assert {30.75, 30.0, 30.0001, 31.0005, 31.54} <= targets
    taps = {case.parameters.get("COARSE_DELAY") for case in logic.CASES}
    assert {30.0, 40.0, 56.0} <= taps
    assert "reset" in names and "band_search_known_answers" in names
    assert {f"power_up_presets_{corner}" for corner in ("tt", "ss", "ff")} | {"power_up_far_presets_ss"} <= set(names)
    assert logic.value("lock") == '"lock"' and logic.value(30.75) == "30.75" and logic.value(3) == "3"


def test_cases_for_both_tdc_widths():
    for taps in (13, 9):
        listed = logic.cases(taps)
        names = [case.name for case in listed]
        assert len(names) == len(set(names)) and len(names) >= 8
        assert {"one_tap_runs_30p75", "kres_window_edge", "kres_partial_end_codes", "drift_ramp_m33p8mhz",
                "tfine_5pct_in_tracking"} <= set(names)
        drift = next(case for case in listed if case.name == "drift_ramp_m33p8mhz")
        assert drift.parameters["DRIFT_HZ"] == -33.8e6
    assert logic.tdc_taps() == 13


def test_window_edge_lies_a_twentieth_below_the_tap():
    for taps, edge in ((13, 11), (9, 3)):
        tap, drift_hz = logic.window_edge(taps)
        # T_fine over K_res, the DCO period over the tap, before and after the drift
        assert logic.COUNT_PERIOD_PS / tap - edge == pytest.approx(-0.05, abs=1e-9)
        period_after = 1e12 / (1e12 / logic.COUNT_PERIOD_PS + drift_hz)
        assert period_after / tap > edge


def test_tdc_taps_needs_the_package(tmp_path):
    (tmp_path / "adpll.sv").write_text("package adpll;\nendpackage\n")
    with pytest.raises(logic.BenchError, match="TDC_TAPS"):
        logic.tdc_taps(tmp_path)


def rebuilt_tdc(folder):
    """A copy of the logic with the rebuilt TDC's widths, 9 sampled taps and 16 arbiters."""
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    package = (rtl / "adpll.sv").read_text()
    assert "TDC_TAPS = 13;" in package and "TDC_ARBITERS = 8;" in package
    (rtl / "adpll.sv").write_text(package.replace("TDC_TAPS = 13;", "TDC_TAPS = 9;")
                                  .replace("TDC_ARBITERS = 8;", "TDC_ARBITERS = 16;"))
    return rtl


@pytest.mark.parametrize("name", ["one_tap_runs_30p75", "kres_partial_end_codes"])
def test_rebuilt_tdc_cases(name, tmp_path):
    rtl = rebuilt_tdc(tmp_path)
    assert logic.tdc_taps(rtl) == 9
    chosen = next(case for case in logic.cases(9) if case.name == name)
    result = logic.run(chosen, rtl, tmp_path / "runs")
    assert result.failures == 0, "\n".join(result.lines)
    assert any(line.startswith("K_res ") for line in result.lines)


def test_parked_dco_sits_10khz_from_31_fref():
    centre = logic.PARKED_BASE_HZ + 64 * 4.9e6 + 32 * logic.FINE_HZ
    assert centre - 31 * logic.F_REF == pytest.approx(10e3, abs=1e-3)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no RTL"):
        logic.run(logic.CASES[0], tmp_path, tmp_path / "runs")


def test_broken_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "adpll_band.sv").write_text("module adpll_band (\n")
    with pytest.raises(logic.BenchError, match="does not compile"):
        logic.run(logic.CASES[0], rtl, tmp_path / "runs")


def case(name):
    return next(case for case in logic.cases(13) if case.name == name)


def test_band_search_known_answers():
    result = logic.run(case("band_search_known_answers"), ROOT / "rtl", WORK / "design")
    assert result.failures == 0, "\n".join(result.lines)
    assert sum(line.startswith("target ") for line in result.lines) == 7


def test_outside_bank_case_passes():
    result = logic.run(case("band_target_outside_bank"), ROOT / "rtl", WORK / "design")
    assert result.failures == 0, "\n".join(result.lines)


def test_planted_band_bug_is_caught(tmp_path):
    patch = PATCHES / "band_never_fails.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert applied.returncode == 0, applied.stdout
    result = logic.run(case("band_search_known_answers"), tmp_path / "rtl", tmp_path / "runs")
    assert result.failures == 2
    assert sum(line.startswith("FAIL expected band") for line in result.lines) == 2


# each a copy of the logic with one finding's fault put back, which its bench case must catch
PUT_BACK = {
    # the window refreshed from T_fine / K_res as the count ends, for the even-hit check
    "kres_window_edge": ("adpll_kres.sv", "                        checking  <= 1'b1;\n",
                         "                        checking  <= 1'b1;\n"
                         "                        for (int tap = 0; tap < WINDOW_TAPS; tap++)\n"
                         "                            in_period[tap] <= (tap >= CAL_TAP_FIRST)\n"
                         "                                && 20'(tap + 1) * 20'(kres) <= 20'(tfine);\n",
                         "FAIL K_res needed more than one count"),
    # the window taken from the K_res and T_fine presets instead of the measured period
    "power_up_far_presets_ss": ("adpll_kres.sv",
                                " " * 39 + "&& WINDOW_WIDTH'(tap + 1) * WINDOW_WIDTH'(edges_total)\n"
                                + " " * 42 + "<= WINDOW_WIDTH'(SPAN_EDGES);\n",
                                " " * 39 + "&& 20'(tap + 1) * 20'(kres) <= 20'(tfine);\n", "FAIL no lock"),
    # T_fine left at its preset after the count
    "power_up_presets_ss": ("adpll_kres.sv", "                    seed_start <= !tracking;",
                            "                    seed_start <= 1'b0;", "FAIL no lock"),
    "kres_partial_end_codes": ("adpll_kres.sv",
                               "    assign margin      = (margin_rule > margin_room) ? margin_room : margin_rule;",
                               "    assign margin      = RESIDUE_WIDTH'(1);", "FAIL K_res beyond 1/16"),
}


@pytest.mark.parametrize("name", sorted(PUT_BACK))
def test_case_catches_its_fault(name, tmp_path):
    source, good, bad, expected = PUT_BACK[name]
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / source).read_text()
    assert text.count(good) == 1, f"{good!r} is not once in {source}"
    (rtl / source).write_text(text.replace(good, bad))
    result = logic.run(case(name), rtl, tmp_path / "runs")
    assert result.failures > 0
    assert any(line.startswith(expected) for line in result.lines), "\n".join(result.lines)
