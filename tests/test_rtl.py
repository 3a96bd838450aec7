"""Self-checking Icarus testbenches of the loop logic, its synthesis and its d_cosim packaging."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
from icarus import run_testbench, synthesise, tool  # noqa: E402
import spice  # noqa: E402

# benches/model.py would shadow the model package
sys.path.insert(0, str(ROOT))
from model import tdc as tdc_model  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
WORK = ROOT / "build" / "runs" / "rtl"

FCW_30_75 = 16121856
FCW_30_00 = 15728640
FCW_30_001 = 15729164


def simulate(case, top, sources, rtl=None, folder=None, check=True, **parameters):
    """Compile and run one testbench; every check in it must pass."""
    return run_testbench(folder or WORK / case, top, (rtl or RTL) + sources, 900, check=check,
                         **parameters)


def test_rtl_present():
    names = {path.stem for path in RTL}
    assert {"adpll_core", "adpll_tdc", "adpll_kres", "adpll_pd", "adpll_lf", "adpll_cosim"} <= names


def test_tdc_decoding():
    simulate("tdc", "tb_tdc", [BENCHES / "tb_tdc.sv"])


def test_tdc_reading_matches_the_model():
    lines = simulate("tdc_reading", "tb_tdc", [BENCHES / "tb_tdc.sv"])
    readings = [[int(word) for word in line.split()[1:]] for line in lines if line.startswith("reading ")]
    assert len(readings) >= 6
    k_res = 940 / 256
    for tap_rise, residue_rise, t_rise, tap_fall, residue_fall, t_fall in readings:
        assert t_rise / 256 == pytest.approx(tdc_model.decode(tap_rise, residue_rise, k_res), abs=1e-9)
        assert t_fall / 256 == pytest.approx(tdc_model.decode(tap_fall, residue_fall, k_res), abs=1e-9)
    assert {tap for reading in readings for tap in (reading[0], reading[3])} >= {1, 2, 12}


def test_reset_leaves_no_unknown_output():
    simulate("reset", "tb_reset", [BENCHES / "adpll_env.sv", BENCHES / "tb_reset.sv"])


LOOP_CASES = {
    # count and fraction on the same edge, K_res from code density, COUNT late after REF, latency,
    # drift and range flags
    "fcw_30p75": dict(FCW=FCW_30_75, COARSE=60, FINE=8 * 4096, CHECK_FLAGS=1),
    # the fine bank cannot reach the target from the preset band, so acquisition steps the band
    "fcw_30p75_band_step": dict(FCW=FCW_30_75, COARSE=58, FINE=8 * 4096, EXPECT_COARSE=60),
    # landings held in one CKV phase at 45% and 55% duty
    "fcw_30p00_duty45": dict(FCW=FCW_30_00, COARSE=40, FINE=12 * 4096, DUTY=0.45, ONE_PHASE=1),
    "fcw_30p00_duty55": dict(FCW=FCW_30_00, COARSE=40, FINE=12 * 4096, DUTY=0.55, ONE_PHASE=1),
    # K_res near 4 with the replica tap's SUD reading one below it: the code density gives the whole
    "kres_above_4_replica_low": dict(FCW=FCW_30_75, COARSE=60, FINE=8 * 4096, K=4.02, REPLICA_K=3.98,
                                     RESIDUE_OFFSET=1.0),
    "kres_below_4": dict(FCW=FCW_30_75, COARSE=60, FINE=8 * 4096, K=3.98),
    # landings sweep through the retiming aperture
    "fcw_30p001_aperture": dict(FCW=FCW_30_001, COARSE=40, FINE=12 * 4096, ACQUIRE_CYCLES=4000,
                                MIN_APERTURE=50),
    # a DCO parked 2 kHz from 31 f_REF sweeps 0.4 of a period during the count: the even-hit check
    # must refuse it and keep K_res, then a count on the codes must pass
    "parked_dco_2khz": dict(FCW=FCW_30_75, COARSE=60, FINE=8 * 4096, COARSE_DELAY=40.3, K=4.65,
                            KRES=round(4.4 * 256), TFINE=round(27.5 * 256), PARKED_HZ=2e3),
}

# Listed misses, each with the failures it shows. The starts without the dither at 55 % duty and on
# 40 ps taps, whose T_fine from the phase bins alone ended 1.3 % off, pass since the count sets T_fine
# from the period in taps and K_res.
LOOP_MISSES = {}
# The parked DCO at 10 kHz was a listed miss until the count window started at tap 1 and was held
# through the even-hit check; the check now refuses it.
LOOP_CASES["parked_dco_10khz"] = dict(FCW=FCW_30_75, COARSE=60, FINE=8 * 4096, COARSE_DELAY=40.3, K=4.65,
                                      KRES=round(4.4 * 256), TFINE=round(27.5 * 256), PARKED_HZ=10e3)

# taps of the plan's ff, tt and ss chains, presets about 5% off, residue codes from 1 and from 0,
# with the aperture and the count window following K_res and T_fine
TAP_CASES = {
    "30ps": dict(COARSE_DELAY=30.0, K=4.92, KRES=round(4.7 * 256), TFINE=round(39 * 256)),
    "40ps": dict(COARSE_DELAY=40.3, K=4.65, KRES=round(4.4 * 256), TFINE=round(27.5 * 256)),
    "56ps": dict(COARSE_DELAY=56.3, K=4.58, RESIDUE_OFFSET=0.4, KRES=round(4.8 * 256), TFINE=round(19.5 * 256)),
}
for taps, chain in TAP_CASES.items():
    LOOP_CASES[f"taps_{taps}_fcw_30p75"] = dict(chain, FCW=FCW_30_75, COARSE=60, FINE=8 * 4096)
    LOOP_CASES[f"taps_{taps}_fcw_30p001"] = dict(chain, FCW=FCW_30_001, COARSE=40, FINE=12 * 4096,
                                                 ACQUIRE_CYCLES=4000, MIN_APERTURE=50)


@pytest.mark.parametrize("case", sorted(LOOP_CASES))
def test_closed_loop(case):
    lines = simulate(case, "tb_loop", [BENCHES / "adpll_env.sv", BENCHES / "tb_loop.sv"],
                     **LOOP_CASES[case])
    assert any(line.startswith("kick 0.30 UI") for line in lines)
    assert any(line.startswith("kick -0.30 UI") for line in lines)
    if case in ("parked_dco_2khz", "parked_dco_10khz"):
        assert [line for line in lines if line.startswith("calibrated K_res")][0].endswith("done 0, uneven 1")


# defined only while a miss is listed, so that an empty list is not reported as a skipped test
if LOOP_MISSES:
    @pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss, see LOOP_MISSES")
    @pytest.mark.parametrize("case", sorted(LOOP_MISSES))
    def test_closed_loop_miss(case):
        parameters, expected = LOOP_MISSES[case]
        lines = simulate(case, "tb_loop", [BENCHES / "adpll_env.sv", BENCHES / "tb_loop.sv"], check=False,
                         **parameters)
        failures = [line for line in lines if line.startswith("FAIL")]
        # anything but the listed miss, or a run that ended early, fails the test outright
        others = [line for line in failures if not any(text in line for text in expected)]
        if others or not any(line.startswith("failures = ") for line in lines):
            raise RuntimeError("\n".join(others or lines[-20:]))
        assert not failures, failures


def test_failed_check_fails_the_test():
    with pytest.raises(AssertionError, match="another band"):
        simulate("expected_miss", "tb_loop", [BENCHES / "adpll_env.sv", BENCHES / "tb_loop.sv"],
                 **dict(LOOP_CASES["fcw_30p75_band_step"], EXPECT_COARSE=59))


def test_misplaced_aperture_slips():
    # REF_LEAD one tap short puts the window beside the retiming flop's own
    case = dict(LOOP_CASES["fcw_30p001_aperture"], REF_LEAD=round(1.8 * 256))
    with pytest.raises(AssertionError, match="slipped"):
        simulate("misplaced_aperture", "tb_loop", [BENCHES / "adpll_env.sv", BENCHES / "tb_loop.sv"], **case)


GAIN_CASES = {
    "nominal": dict(KDCO_NORM=10947, ALPHA_SHIFT=0, RHO_SHIFT=0),
    "alpha_up_rho_down": dict(KDCO_NORM=8320, ALPHA_SHIFT=1, RHO_SHIFT=-2),
    "alpha_down_rho_up": dict(KDCO_NORM=13000, ALPHA_SHIFT=-1, RHO_SHIFT=1),
}


@pytest.mark.parametrize("case", sorted(GAIN_CASES))
def test_filter_gains(case):
    lines = simulate(f"gain_{case}", "tb_gain", [BENCHES / "tb_gain.sv"], **GAIN_CASES[case])
    assert sum(line.startswith("kick ") for line in lines) == 2
    assert sum(": coarse " in line for line in lines) == 3


# each doubles one gain in a copy of the logic; the gain test must refuse every one
DOUBLED = {
    "alpha": ("adpll_lf.sv", "scaled(psi, 4 - alpha_shift) + scaled(psi, 7 - alpha_shift)",
              "scaled(psi, 3 - alpha_shift) + scaled(psi, 6 - alpha_shift)"),
    "rho": ("adpll_lf.sv", "scaled(psi, 11 - rho_shift) + scaled(psi, 13 - rho_shift)",
            "scaled(psi, 10 - rho_shift) + scaled(psi, 12 - rho_shift)"),
    "loop": ("adpll_pd.sv", "assign norm          = kdco_norm;", "assign norm          = kdco_norm << 1;"),
}


@pytest.mark.parametrize("gain", sorted(DOUBLED))
def test_gain_test_refuses_doubled_gain(gain, tmp_path):
    name, original, doubled = DOUBLED[gain]
    rtl = []
    for path in RTL:
        text = path.read_text()
        if path.name == name:
            assert original in text, f"{original} is no longer in {name}"
            text = text.replace(original, doubled)
        (tmp_path / path.name).write_text(text)
        rtl.append(tmp_path / path.name)
    with pytest.raises(AssertionError, match="step not"):
        simulate(f"doubled_{gain}", "tb_gain", [BENCHES / "tb_gain.sv"], rtl=rtl, folder=tmp_path)


def test_synthesis():
    synthesise(WORK / "synthesis", "yosys.log", "adpll_core", RTL)


# cosimulation deck

VDD = 1.2
REF_PERIOD = 1e9 / 130e6
FIRST_EDGE = 1.0
RESET_RELEASE = 10.0
TDC_CODES = dict(tc=(0b1_1100_0000_1100, 13), tr=(0x03, 8), tf=(0x01, 8), tn=(0x1f, 8), q=(0x25, 8))


def cosim_deck(vvp):
    sources = []
    for prefix, (value, width) in TDC_CODES.items():
        sources += [f"v{prefix}{bit} {prefix}{bit} 0 {VDD if value >> bit & 1 else 0}" for bit in range(width)]
    high = REF_PERIOD / 2 - 0.05
    return "\n".join([
        "d_cosim packaging of the loop logic",
        *sources,
        f"vrst rst_n 0 pwl 0 0 {RESET_RELEASE}n 0 {RESET_RELEASE + 0.05}n {VDD}",
        f"vref ref 0 pulse 0 {VDD} {FIRST_EDGE}n 50p 50p {high:.4f}n {REF_PERIOD:.4f}n",
        cosim.netlist(vvp, cosim.din_nodes(), cosim.dout_nodes(), VDD),
        ".options acct",
        ".tran 10p 160n",
        ".end",
        "",
    ])


def word(waves, prefix, width, index, signed=False):
    bits = [waves[f"v({prefix}{bit})"][index] > VDD / 2 for bit in range(width)]
    value = sum(int(bit) << position for position, bit in enumerate(bits))
    if signed and value >= 1 << (width - 1):
        value -= 1 << width
    return value, bits


def test_cosim_deck(monkeypatch):
    tool("ngspice")
    monkeypatch.setenv("SIGNOFF_DIR", str(WORK))
    folder = spice.run_folder("cosim")
    vvp = cosim.compile_rtl(folder, FCW=FCW_30_75, COARSE=60, FINE=75366, START_OFFSET=131072, MODE=1)
    waves, _ = spice.run(folder, "cosim", cosim_deck(vvp))
    time = waves["time"] * 1e9

    def at(t):
        return int(np.searchsorted(time, t))

    # reset codes until the second REF edge after reset, then the start offset
    edge = [FIRST_EDGE + k * REF_PERIOD for k in range(21)]
    assert word(waves, "phi", 16, at(edge[3] - 0.5), signed=True)[0] == 0
    assert word(waves, "f", 64, at(edge[3] - 0.5))[0] == (1 << 18) - 1
    assert word(waves, "phi", 16, at(edge[3] + 1.0), signed=True)[0] == 1024

    # static codes leave theta fixed, so phi steps by FCW's fraction, wrapped to +-0.5 UI
    phases, codes = [], set()
    for k in range(3, 20):
        index = at(edge[k] + 1.0)
        phases.append(word(waves, "phi", 16, index, signed=True)[0] / 4096)
        assert word(waves, "c", 7, index)[0] == 60
        fine, bits = word(waves, "f", 64, index)
        count = sum(bits)
        assert bits == [True] * count + [False] * (64 - count)
        codes.add(count)
        assert word(waves, "dither", 3, index)[0] == 0
    assert phases[:8] == [0.25, 0.0, -0.25, -0.5, 0.25, 0.0, -0.25, -0.5]
    assert len(codes) >= 3


def test_cosim_rejects_bad_input(tmp_path):
    with pytest.raises(spice.SimulationError):
        cosim.compile_rtl(tmp_path, GAIN=3)
    with pytest.raises(spice.SimulationError):
        cosim.netlist(tmp_path / "missing.vvp", cosim.din_nodes(), cosim.dout_nodes(), VDD)
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("")
    with pytest.raises(spice.SimulationError):
        cosim.netlist(vvp, cosim.din_nodes()[1:], cosim.dout_nodes(), VDD)
    with pytest.raises(spice.SimulationError):
        cosim.netlist(vvp, cosim.din_nodes(), cosim.dout_nodes() + ["extra"], VDD)


def test_cosim_node_order():
    din = cosim.din_nodes()
    assert len(din) == 47
    assert din[0] == "rst_n" and din[1] == "ref" and din[2] == "q7" and din[9] == "q0"
    assert din[10] == "tn7" and din[18] == "tf7" and din[26] == "tr7" and din[34] == "tc12" and din[46] == "tc0"
    dout = cosim.dout_nodes()
    assert len(dout) == 90
    assert dout[0] == "phi15" and dout[16] == "c6" and dout[22] == "c0" and dout[23] == "f63" and dout[86] == "f0"
    assert dout[87] == "dither2" and dout[89] == "dither0"
    named = cosim.din_nodes(rst_n="r", ref="k", count="n", tn="a", tf="b", tr="c", tc="d")
    assert named[:3] == ["r", "k", "n7"] and named[-1] == "d0"
    assert cosim.dout_nodes(phi="p", coarse="x", fine="y", dither="z")[-1] == "z0"
