from pathlib import Path

import numpy as np
import pytest

import monitor as bench
from model import monitor, tdc
from model.params import Params

REFERENCE = Path(__file__).resolve().parent / "cases" / "monitor_reference.sv"
PERIOD_PS = 1e12 / (30.75 * 130e6)


def test_icarus_run_reads_a_known_mean(tmp_path):
    codes = np.concatenate([np.zeros(512, int), np.full(768, 491)])
    updates = bench.run_icarus(codes, 30.75, tmp_path, REFERENCE)
    cycle, mean_fs, _ = monitor.first_window_after(updates, 512)
    assert mean_fs / 1e3 == pytest.approx(491 / 4096 * PERIOD_PS, abs=0.01)
    # windows before the step read zero
    assert all(mean == 0 for at, mean, _ in updates if at < 512)


def test_icarus_negative_phi(tmp_path):
    codes = np.full(512, -491)
    updates = bench.run_icarus(codes, 30.75, tmp_path, REFERENCE)
    assert updates[-1][1] / 1e3 == pytest.approx(-491 / 4096 * PERIOD_PS, abs=0.01)


def test_monitor_bench_with_the_model(tmp_path):
    # a measured TDC of the ideal quantiser, 16 conversions, with its dither
    plain = Params(fcw=30.75, fine_step_s=8.7e-12, coarse_delay_s=40.4e-12)
    true = np.array([[(k + 0.3) / 16, ((k + 0.3) / 16 + 0.5) % 1.0] for k in range(16)]) * plain.period_s
    read = np.vectorize(lambda t: tdc.ideal_read(t, 8.7e-12))(true)
    transfer = tdc.Transfer(true_s=true, read_s=read, fine_step_s=8.7e-12, dither_step_s=1.1e-12,
                            duty=0.5, kres=4.64, period_s=plain.period_s)
    params = plain.replace(transfer=transfer, dither=True)
    mean, expected = bench.monitor_mean_ps(params, tmp_path, rtl=REFERENCE)
    assert mean == pytest.approx(expected, abs=0.01)
    assert mean == pytest.approx(30.0, abs=1.5)


def test_missing_monitor_fails(tmp_path):
    with pytest.raises(bench.MonitorError):
        bench.run_icarus(np.zeros(300, int), 30.75, tmp_path, tmp_path / "nokit_mon.sv")


def test_monitor_without_updates_fails(tmp_path):
    silent = tmp_path / "silent.sv"
    silent.write_text(REFERENCE.read_text().replace("update  <= 1'b1;", "update  <= 1'b0;"))
    with pytest.raises(bench.MonitorError):
        bench.run_icarus(np.zeros(600, int), 30.75, tmp_path, silent)
