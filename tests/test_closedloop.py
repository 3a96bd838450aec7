import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import closedloop
import cosim
import spice
import tdc

ROOT = Path(__file__).resolve().parent.parent


def presets(**changes):
    values = dict(coarse=64, fine=32.0, f_band=3.99e9, k_fine=190e3, k_res=3.67, fine_step_ps=6.0,
                  t_fine=41.7, ref_lead=5.5)
    values.update(changes)
    return closedloop.Presets(**values)


def test_logic_presets_fixed_point():
    codes = closedloop.logic_presets(presets(), 0.25)
    assert codes["FCW"] == 16121856
    assert codes["FINE"] == 32 * 4096
    assert codes["KRES"] == 940
    assert codes["TFINE"] == round(41.7 * 256)
    assert codes["KDCO_NORM"] == round(130e6 / 190e3 * 16)
    assert codes["START_OFFSET"] == 2 ** 17
    assert codes["REF_LEAD"] == round(5.5 * 256)
    assert codes["MODE"] == 1


def test_logic_presets_negative_offset_and_acquisition():
    codes = closedloop.logic_presets(presets(), -0.5, tracking=False)
    assert codes["START_OFFSET"] == -(2 ** 18)
    assert codes["MODE"] == 0


def test_fine_ones_counts_high_bits():
    t = np.array([0.0, 1e-9, 2e-9])
    waves = {f"v(f{k})": np.full(3, 1.2 if k < 20 else 0.0) for k in range(64)}
    waves["v(f63)"] = np.array([0.0, 0.0, 1.2])
    assert list(closedloop.fine_ones(t, waves, [0.5e-9, 2e-9], 1.2)) == [20, 21]


def test_fine_ones_missing_bit_fails():
    t = np.array([0.0, 1e-9])
    waves = {f"v(f{k})": np.zeros(2) for k in range(63)}
    with pytest.raises(KeyError):
        closedloop.fine_ones(t, waves, [0.5e-9], 1.2)


def test_model_starts_from_the_deck_frequency():
    p = presets(fine=31.6)
    # a deck 1 MHz fast at the preset code puts the bank's centre about 5 codes lower
    params = closedloop.model_params(p, f_start=p.f_target + 1e6)
    assert params.fine_preset == 32
    assert params.fine_center == pytest.approx(32 - 1e6 / 190e3)
    slow = closedloop.model_params(p, f_start=p.f_target - 1e6)
    assert slow.fine_center == pytest.approx(32 + 1e6 / 190e3)
    assert closedloop.model_params(p).fine_center == pytest.approx(31.6)


def test_model_acquisition_flag():
    assert closedloop.model_params(presets(), tracking=False).tracking is False
    assert closedloop.model_params(presets()).tracking is True


def test_retime_initial_conditions_hold_a_low_ref():
    line = closedloop.retime_initial_conditions(1.2, "xanalog.")
    assert line.startswith(".ic ")
    assert "v(xanalog.xretime.hold)=0" in line
    assert "v(xanalog.xretime.late)=1.2" in line


def test_counter_initial_conditions_agree_with_the_count():
    line = closedloop.counter_initial_conditions(1.2, "xanalog.")
    levels = dict(word[2:].split(")=") for word in line.split()[1:])
    count = sum(int(float(levels[f"q{k}"]) > 0.6) << k for k in range(8))
    assert count == 252
    # q0 = xnor(sa, bs) and q1 = not sa
    sa = float(levels["xanalog.xcounter.sa"]) > 0.6
    bs = float(levels["xanalog.xcounter.bs"]) > 0.6
    assert (count & 1) == int(sa == bs) and ((count >> 1) & 1) == int(not sa)


def test_logic_lines_tie_every_output_through_the_source(tmp_path):
    vvp = tmp_path / "nokit.vvp"
    vvp.write_text("")
    text = closedloop.logic_lines(vvp, 1.2)
    for k in range(3):
        assert f"rdither{k} dither_drive{k} dither{k} 2000" in text
    assert "rf63 f_drive63 f63 2000" in text and "rc6 c_drive6 c6 2000" in text


VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! d_ckv $end
$var wire 1 " d_ckr $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#250000
1!
0"
#375000
0!
#500000
1!
1"
"""


def test_read_vcd_times_and_levels(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    events = closedloop.read_vcd(path)
    times, levels = events["d_ckv"]
    assert list(times) == pytest.approx([0.0, 250e-12, 375e-12, 500e-12])
    assert list(levels) == [0, 1, 0, 1]
    assert list(events["d_ckr"][1]) == [-1, 0, 1]
    assert list(closedloop.rising(events["d_ckv"])) == pytest.approx([250e-12, 500e-12])
    # an unknown level is not a rising edge
    assert list(closedloop.rising(events["d_ckr"])) == pytest.approx([500e-12])


def test_read_vcd_timescale_in_picoseconds(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD.replace("1 fs", "10 ps"))
    assert closedloop.read_vcd(path)["d_ckv"][0][1] == pytest.approx(2.5e-6)


@pytest.mark.parametrize("garble", ["no_timescale", "no_signals", "unknown_word", "missing"])
def test_read_vcd_garbled_fails(tmp_path, garble):
    path = tmp_path / "events.vcd"
    text = {"no_timescale": VCD.replace("$timescale 1 fs $end\n", ""),
            "no_signals": VCD.split("$var")[0] + "$enddefinitions $end\n",
            "unknown_word": VCD + "1?\n"}.get(garble)
    if text is not None:
        path.write_text(text)
    with pytest.raises((closedloop.measure.MeasurementError, OSError)):
        closedloop.read_vcd(path)


def test_run_with_events_needs_an_end_line(tmp_path):
    with pytest.raises(closedloop.spice.SimulationError):
        closedloop.run_with_events(tmp_path, "nokit", "title\nr1 a 0 1\n", ["d_a"], 10)


def test_code_initial_conditions_follow_the_presets():
    line = closedloop.code_initial_conditions(presets(coarse=65, fine=20.6), 1.2)
    levels = {word[2:].split(")=")[0]: float(word.split("=")[1]) for word in line.split()[1:]}
    assert sum(int(levels[f"c{k}"] > 0.6) << k for k in range(7)) == 65
    assert sum(levels[f"f{k}"] > 0.6 for k in range(64)) == 21
    assert levels["f20"] == 1.2 and levels["f21"] == 0.0


def flop(decision):
    """A retiming flop that catches REF at a falling edge at least decision after it."""
    def catch(folder, offset, vdd):
        return offset + 0.3e-12, offset + 0.3e-12 >= decision
    return catch


def test_retime_decision_by_bisection(monkeypatch):
    monkeypatch.setattr(closedloop, "retime_catch", flop(47e-12))
    assert closedloop.retime_decision(None, 1.2) == pytest.approx(47e-12, abs=1.5e-12)
    monkeypatch.setattr(closedloop, "retime_catch", flop(-20e-12))
    assert closedloop.retime_decision(None, 1.2) == pytest.approx(-20e-12, abs=1.5e-12)


@pytest.mark.parametrize("decision", [-1e-9, 1e-9])
def test_retime_decision_outside_the_search_fails(monkeypatch, decision):
    monkeypatch.setattr(closedloop, "retime_catch", flop(decision))
    with pytest.raises(closedloop.measure.MeasurementError):
        closedloop.retime_decision(None, 1.2)


# the cosimulation wrapper follows the TDC's code widths

def copy_rtl(folder, taps, arbiters):
    """The RTL with other TDC code widths in its package, as a copy."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "rtl").glob("*.sv"):
        text = path.read_text()
        if path.name == "adpll.sv":
            text = re.sub(r"TDC_TAPS = \d+", f"TDC_TAPS = {taps}", text)
            text = re.sub(r"TDC_ARBITERS = \d+", f"TDC_ARBITERS = {arbiters}", text)
            assert f"TDC_TAPS = {taps};" in text and f"TDC_ARBITERS = {arbiters};" in text
        (folder / path.name).write_text(text)
    return folder


CODES = dict(tc=0x3C, tr=0x03, tf=0x01, tn=0x1F, q=0x25)


def widths_deck(vvp, din, dout):
    """Static TDC codes with one rising and one falling boundary inside nine taps."""
    sources = []
    for node in din:
        prefix, bit = re.fullmatch(r"([a-z_]+?)(\d*)", node).groups()
        if prefix in CODES:
            sources.append(f"v{node} {node} 0 {1.2 * (CODES[prefix] >> int(bit) & 1):g}")
    return "\n".join([
        "cosim widths",
        *sources,
        "vrst rst_n 0 pwl 0 0 5n 0 5.05n 1.2",
        "vref ref 0 pulse 0 1.2 1n 50p 50p 3.8n 7.7n",
        cosim.netlist(vvp, din, dout, 1.2),
        ".tran 20p 40n",
        ".end", ""])


@pytest.mark.parametrize("taps, arbiters, words", [(13, 8, [1, 15, 32]), (9, 16, [3, 32, 32])])
def test_cosim_words_follow_the_tdc_widths(tmp_path, monkeypatch, taps, arbiters, words):
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
        pytest.fail("ngspice and iverilog are needed")
    monkeypatch.setattr(tdc, "TAPS", taps)
    monkeypatch.setattr(tdc, "FINE", arbiters)
    monkeypatch.setattr(cosim, "RTL", copy_rtl(tmp_path / "rtl", taps, arbiters))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    din, dout = cosim.din_nodes(), cosim.dout_nodes()
    assert len(din) == 10 + 3 * arbiters + taps and din[-1] == "tc0" and din[-taps - 1] == "tr0"
    assert cosim.word_widths(len(din)) == words
    assert cosim.word_widths(len(dout)) == [27, 32, 32]
    folder = spice.run_folder("widths")
    vvp = cosim.compile_rtl(folder)
    waves, _ = spice.run(folder, "widths", widths_deck(vvp, din, dout))
    # no valid sample in reset, one within three REF edges after it, with the preset coarse code
    time = waves["time"]
    assert waves["v(phi_valid)"][np.searchsorted(time, 5e-9)] < 0.6
    assert waves["v(phi_valid)"][-1] > 0.6
    coarse = sum(int(waves[f"v(c{k})"][-1] > 0.6) << k for k in range(7))
    assert coarse == 64


def test_code_phase_is_one_code_through_the_loop_gain():
    # (576 + 5) / 8192 of f_REF / K_DCO fine codes a UI
    assert closedloop.code_phase_ui(presets(k_fine=250e3)) == pytest.approx(8192 / 581 / 520, rel=1e-9)
    assert closedloop.code_phase_ui(presets(k_fine=125e3)) == pytest.approx(8192 / 581 / 1040, rel=1e-9)


def test_logic_phase_reads_signed_twelve_fraction_bits():
    t = np.array([0.0, 1e-9])
    code = (-1024) % 65536
    waves = {f"v(phi{k})": np.full(2, 1.2 * (code >> k & 1)) for k in range(16)}
    waves["v(phi_valid)"] = np.array([0.0, 1.2])
    phi, valid = closedloop.logic_phase(t, waves, [0.0, 1e-9], 1.2)
    assert list(phi) == [-0.25, -0.25] and list(valid) == [False, True]
    del waves["v(phi_valid)"]
    with pytest.raises(KeyError):
        closedloop.logic_phase(t, waves, [0.0], 1.2)


def test_dco_initial_conditions_below_the_instance():
    text = closedloop.dco_initial_conditions({f"n{k}": 0.1 * k for k in range(10)})
    lines = text.splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    assert "v(xanalog.xdco.n3)=0.3" in text and text.count("v(") == 10


ANALOG = ".subckt adpll_analog ref clkp clkn ckr t0 t1\n+ t2 t3 {extra}vdd vddf vss\nxbias a b bias\n.ends\n"


def test_analog_instance_follows_the_cell_ports(capsys):
    import loop
    ports = loop.analog_ports(ANALOG.format(extra="dcostart "))
    assert ports[-4:] == ["dcostart", "vdd", "vddf", "vss"]
    text = loop.analog_instance(ports)
    assert "dcostart vdd vddf 0" in text and text.endswith("+ adpll_analog")
    loop.analog_instance(loop.analog_ports(ANALOG.format(extra="")))
    assert "no port dcostart" in capsys.readouterr().out


def test_analog_instance_unknown_port_fails():
    import loop
    with pytest.raises(spice.SimulationError):
        loop.analog_instance(loop.analog_ports(ANALOG.format(extra="spare ")))
    with pytest.raises(spice.SimulationError):
        loop.analog_ports(".subckt other a b\n.ends\n")
