"""Icarus testbenches of the register block, the monitor, the dither and the TDC decoder."""

from pathlib import Path

import pytest

from icarus import run_testbench, synthesise

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
WORK = ROOT / "build" / "runs" / "units"


def simulate(case, top, modules, **parameters):
    """Compile one testbench with the modules it needs and run it; every check in it must pass."""
    sources = [RTL / f"{module}.sv" for module in modules] + [BENCHES / f"{top}.sv"]
    return run_testbench(WORK / case, top, sources, 600, **parameters)


def checked(lines, *names):
    """Each named check must have run and passed."""
    for name in names:
        assert any(line.startswith(f"ok {name}") for line in lines), f"no passing check '{name}'"


# registers

def test_registers():
    lines = simulate("regs", "tb_regs", ["adpll_regs"])
    checked(lines, "reset CTRL", "reset FCW", "reset LOOP", "reset STATUS", "restart pulses",
            "fcw_write pulses", "fine code 65 pslverr", "mode 3 pslverr", "unmapped read pslverr",
            "loss of lock held", "loss of lock kept by 0", "loss of lock cleared", "loss of lock set wins")


def test_registers_wrong_reset_fails():
    with pytest.raises(AssertionError, match="reset fcw"):
        simulate("regs_wrong_reset", "tb_regs", ["adpll_regs"], EXPECT_FCW_RESET=16121856)


# monitor

def test_monitor():
    lines = simulate("mon", "tb_mon", ["adpll_mon"])
    checked(lines, "static 30 ps", "pattern", "negated pattern", "pattern with gaps",
            "static at FCW 31.54", "at -16 UI", "near +16 UI", "update spacing 256 cycles")
    static = next(line for line in lines if line.startswith("ok static 30 ps"))
    mean = int(static.split("mean ")[1].split()[0])
    assert abs(mean - 30000) <= 1000


def test_monitor_wrong_period_fails():
    # expectations at FCW 30.00 against a monitor at 30.75 are 2.5 % off
    with pytest.raises(AssertionError, match="FAIL static 30 ps"):
        simulate("mon_wrong_period", "tb_mon", ["adpll_mon"], WRONG_PERIOD=1)


def test_monitor_unknown_sample_fails():
    with pytest.raises(AssertionError, match="FAIL static 30 ps: unknown result"):
        simulate("mon_unknown_sample", "tb_mon", ["adpll_mon"], UNKNOWN_SAMPLE=1)


# dither

DITHER = ["adpll_dither", "adpll_tdc"]

DITHER_CASES = {
    # the offset drifts 0.37 ps a cycle through the fine steps
    "drift": dict(),
    # FCW 30.0001, 0.026 ps a cycle
    "fcw_30p0001": dict(DRIFT_PS=0.026),
    # FCW 30.75 with a slow drift on top of its four landings
    "fcw_30p75_drift": dict(DRIFT_PS=0.05, STEP_UI=0.75),
    # other delays, learnt from zero
    "from_zero": dict(START0=0, START1=0, START2=0, TRUE0=0.31, TRUE1=0.06, TRUE2=0.77),
}

# With the offset held in lock the readings cover only part of a fine step, and the quantisation
# error correlates with the bits, so the learnt delays are off by more than 1/16 step.
DITHER_MISSES = {
    "fcw_30p75_locked": dict(DRIFT_PS=0.0, STEP_UI=0.75, JITTER_PS=1.0),
    "fcw_integer_locked": dict(DRIFT_PS=0.0, JITTER_PS=1.0),
    "fcw_integer_static": dict(DRIFT_PS=0.0, JITTER_PS=0.0),
}


@pytest.mark.parametrize("case", sorted(DITHER_CASES))
def test_dither_learns_bit_delays(case):
    lines = simulate(f"dither_{case}", "tb_dither", DITHER, **DITHER_CASES[case])
    checked(lines, "bit 0", "bit 1", "bit 2")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the offset must sweep the fine step while the delays are learnt")
@pytest.mark.parametrize("case", sorted(DITHER_MISSES))
def test_dither_learns_in_lock(case):
    simulate(f"dither_{case}", "tb_dither", DITHER, **DITHER_MISSES[case])


def test_dither_bits_free_of_short_lags():
    # too short a run to learn the delays, so only the lag check is read
    sources = [RTL / f"{module}.sv" for module in DITHER] + [BENCHES / "tb_dither.sv"]
    lines = run_testbench(WORK / "dither_lags", "tb_dither", sources, 600, check=False, CYCLES=8192)
    checked(lines, "short lags")


def test_dither_repeated_tap_fails(tmp_path):
    # bit 1 taken eleven cycles after bit 0, as the taps of one register would give it
    source = (RTL / "adpll_dither.sv").read_text()
    old = "lfsr[4] ^ lfsr[17]"
    assert old in source
    (tmp_path / "adpll_dither.sv").write_text(source.replace(old, "lfsr[11]"))
    lines = run_testbench(tmp_path / "run", "tb_dither", [tmp_path / "adpll_dither.sv", RTL / "adpll_tdc.sv",
                                                          BENCHES / "tb_dither.sv"], 600, check=False, CYCLES=8192)
    assert "FAIL bits correlated at a short lag" in lines


def test_dither_misaligned_fails():
    with pytest.raises(AssertionError, match="FAIL bit"):
        simulate("dither_misaligned", "tb_dither", DITHER, MISALIGNED=1, **DITHER_CASES["from_zero"])


# TDC decoding

def test_tdc_decoding_with_dither():
    lines = simulate("tdc", "tb_tdc", ["adpll_tdc"])
    checked(lines, *[f"dither code {code}" for code in range(8)], "new delay", "largest delays", "new K_res")


def test_tdc_decodes_raw_boundaries_and_one_tap_runs():
    lines = simulate("tdc_raw", "tb_tdc", ["adpll_tdc"])
    checked(lines, "bubble read raw", "one-tap high run", "first boundaries", "9 taps one-tap high run",
            "9 taps one-tap low run", "9 taps rise at the last tap", "9 taps no rise")


def test_tdc_bench_catches_a_bubble_filter(tmp_path):
    # a majority vote over three taps erases the one-tap runs
    source = (RTL / "adpll_tdc.sv").read_text()
    raw = "if (!tc[k-1] && tc[k]) begin"
    assert raw in source
    voted = source.replace(raw, "if (!(tc[k-1] & (k > 1 ? tc[k-2] : tc[k-1])) && tc[k] && (k + 1 < TAPS ? tc[k+1] : 1'b1)) begin")
    (tmp_path / "adpll_tdc.sv").write_text(voted)
    with pytest.raises(AssertionError, match="FAIL"):
        run_testbench(tmp_path / "run", "tb_tdc", [tmp_path / "adpll_tdc.sv", BENCHES / "tb_tdc.sv"], 600)


# synthesis, each module alone

@pytest.mark.parametrize("module", ["adpll_regs", "adpll_mon", "adpll_dither", "adpll_tdc"])
def test_synthesis(module):
    synthesise(WORK / "synthesis", f"{module}.log", module, [RTL / f"{module}.sv"], extra="check; ")
