#!/usr/bin/env python3
"""The phase-error monitor in Icarus, fed with the model's phi for a static offset."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import monitor  # noqa: E402
from model.params import ModelError, Params  # noqa: E402
from model.tdc import params_from_record  # noqa: E402

RTL = ROOT / "rtl" / "adpll_mon.sv"
REF_HALF_PS = 3846
RESET_CYCLES = 4

TESTBENCH = """`timescale 1ps/1fs
module tb_monitor;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic signed [16:0] phi = '0;
    logic phi_valid = 1'b0;
    logic signed [31:0] mean_fs;
    logic [31:0] rms_fs;
    logic update;
    logic [16:0] samples [0:{last}];
    integer cycle = 0;

    adpll_mon dut (.clk(clk), .rst_n(rst_n), .phi(phi), .phi_valid(phi_valid),
                   .fcw(24'd{fcw}), .mean_fs(mean_fs), .rms_fs(rms_fs), .update(update));

    always #{half} clk = ~clk;

    initial begin
        $readmemh("phi.hex", samples);
        repeat ({reset}) @(posedge clk);
        #1 rst_n = 1'b1;
        for (int k = 0; k <= {last}; k++) begin
            @(negedge clk);
            phi = samples[k];
            phi_valid = 1'b1;
            cycle = k;
        end
        @(negedge clk) phi_valid = 1'b0;
        repeat (8) @(posedge clk);
        $display("done");
        $finish;
    end

    always @(posedge clk)
        if (rst_n && update)
            $display("update %0d %0d %0d", cycle, mean_fs, rms_fs);
endmodule
"""


class MonitorError(RuntimeError):
    pass


def run_icarus(phi_codes, fcw, folder, rtl=RTL, timeout=600):
    """(cycle, mean_fs, rms_fs) of every update of the monitor fed with phi_codes."""
    rtl = Path(rtl)
    if not rtl.is_file():
        raise MonitorError(f"no monitor RTL at {rtl}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    last = len(phi_codes) - 1
    (folder / "phi.hex").write_text("".join(f"{int(c) & 0x1ffff:05x}\n" for c in phi_codes))
    (folder / "tb_monitor.sv").write_text(TESTBENCH.format(
        last=last, fcw=monitor.fcw_code(fcw), half=REF_HALF_PS, reset=RESET_CYCLES))
    for command in (["iverilog", "-g2012", "-o", "monitor.vvp", "tb_monitor.sv", str(rtl)],
                    ["vvp", "-n", "monitor.vvp"]):
        try:
            proc = subprocess.run(command, cwd=folder, timeout=timeout, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise MonitorError(f"{command[0]} failed: {exc}") from exc
        (folder / f"{command[0]}.log").write_text(proc.stdout)
        if proc.returncode != 0:
            raise MonitorError(f"{command[0]} exited {proc.returncode}: {proc.stdout.strip()[-400:]}")
    if not re.search(r"(?m)^done$", proc.stdout):
        raise MonitorError("the monitor run did not reach its end")
    updates = [(int(c), int(m), int(r))
               for c, m, r in re.findall(r"(?m)^update (-?\d+) (-?\d+) (-?\d+)$", proc.stdout)]
    if not updates:
        raise MonitorError("the monitor gave no update")
    return updates


def monitor_mean_ps(params, folder, offset_s=30e-12, windows_before=2, windows_after=3, rtl=RTL):
    """The monitor's mean over the first whole window after a static offset, in ps."""
    step = windows_before * monitor.WINDOW
    phi = monitor.held_codes_phi(params, offset_s, step, windows_after * monitor.WINDOW)
    codes = monitor.to_fixed(phi)
    updates = run_icarus(codes, params.fcw, folder, rtl)
    cycle, mean_fs, _ = monitor.first_window_after(updates, step)
    expected = monitor.window_mean_fs(codes[cycle - monitor.WINDOW + 1:cycle + 1], params.fcw,
                                      params.f_ref_hz)
    return mean_fs / 1e3, expected / 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--record", type=Path, help="a model bench record, for its corner's loop "
                        "and measured TDC; without it the TDC is ideal and the dither off")
    args = parser.parse_args()
    if args.record:
        params = params_from_record(json.loads(args.record.read_text())["params"]).replace(fcw=30.75)
    else:
        params = Params(fcw=30.75, fine_step_s=8.7e-12, coarse_delay_s=40e-12)
    mean, expected = monitor_mean_ps(params, ROOT / "build" / "monitor", rtl=args.rtl)
    print(f"monitor_mean_ps = {mean:.6g}")
    print(f"phi_window_mean_ps = {expected:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MonitorError, ModelError, OSError) as exc:
        print("monitor run failed: " + str(exc).replace("=", " "), file=sys.stderr)
        sys.exit(1)
