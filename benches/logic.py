#!/usr/bin/env python3
"""The logic bench: the whole logic in Icarus with the loop closed around a behavioural model of
the analog blocks, one self-checking testbench run for each case, and the reset test."""

import argparse
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "rtl"
WORKERS = 4
F_REF = 130e6

# fine and coarse steps of the model's DCO, and a bank that starts 4.06 GHz up, past the targets
FINE_HZ = 0.19e6
BAND_075_HZ = 0.75 * 64 * FINE_HZ
HIGH_BANK_HZ = 4.06e9
# the DCO's centre at the calibration band (coarse 64, fine 32) 10 kHz above 31 f_REF
PARKED_BASE_HZ = 31 * F_REF + 10e3 - 64 * 4.9e6 - 32 * FINE_HZ
# a K_res count of 4096 landings where the case checks something else, to save CPU time
SHORT = dict(KRES_CAL_LOG2=12, CHECK_KRES=0)
# The TDC and DCO of the design at each corner (schematic): coarse tap and K_res from the tdc and
# vernier benches, the DCO's lowest frequency, coarse and fine steps from the dco bench
TDC_AND_DCO = {
    "tt": dict(COARSE_DELAY=50.75, K=5.73, BASE_HZ=3.688e9, COARSE_HZ=5.10e6, FINE_HZ=0.256e6),
    "ss": dict(COARSE_DELAY=71.38, K=5.36, BASE_HZ=3.560e9, COARSE_HZ=5.41e6, FINE_HZ=0.248e6),
    "ff": dict(COARSE_DELAY=36.39, K=6.07, BASE_HZ=3.811e9, COARSE_HZ=4.79e6, FINE_HZ=0.249e6),
}
# the DCO's period during the K_res count, at coarse 64 and the fine codes' mean of 31.5
COUNT_PERIOD_PS = 1e12 / (3.700e9 + 123.457e3 + 64 * 4.9e6 + 31.5 * FINE_HZ)


def tdc_taps(rtl=ROOT / "rtl"):
    """Sampled taps of the TDC as the package sets them."""
    text = (Path(rtl) / "adpll.sv").read_text()
    match = re.search(r"localparam int TDC_TAPS = (\d+);", text)
    if not match:
        raise BenchError("no TDC_TAPS in the package")
    return int(match.group(1))


def window_edge(taps):
    """A tap for which (tap + 1) K_res lies 0.05 tap above T_fine as the K_res count starts, and a
    drift of the DCO during the count that takes T_fine past it, so that a window recomputed at the
    count's end would take in a tap without landings. T_fine and K_res both come from the taps, so
    their ratio is the DCO period over the tap whatever the presets."""
    edge, drift_hz = (11, -40e6) if taps >= 13 else (3, -100e6)
    return COUNT_PERIOD_PS / (edge - 0.05), drift_hz


def cases(taps):
    """The case list for a TDC of this many sampled taps."""
    long_taps = taps < 13
    window = 20.0 if long_taps else 90.0
    return CASES + [
        Case("one_tap_runs_30p75", "tb_logic",
             dict(CASE="lock", FCW_TARGET=30.75, SAMPLER_WINDOW=window, ONE_TAP=1)),
        Case("one_tap_runs_30p0001", "tb_logic",
             dict(**SHORT, CASE="lock", FCW_TARGET=30.0001, SAMPLER_WINDOW=window, ONE_TAP=1)),
        Case("kres_window_edge", "tb_logic",
             dict(CASE="lock", FCW_TARGET=30.75, COARSE_DELAY=window_edge(taps)[0],
                  COUNT_DRIFT_HZ=window_edge(taps)[1], FIRST_TRY=1)),
        Case("kres_partial_end_codes", "tb_logic", dict(CASE="lock", FCW_TARGET=30.75, RESIDUE_SPREAD=1.0)),
        Case("drift_ramp_m33p8mhz", "tb_logic",
             dict(**SHORT, CASE="drift", FCW_TARGET=30.75, DRIFT_HZ=-33.8e6, DRIFT_CYCLES=40000), 600),
        Case("tfine_5pct_in_tracking", "tb_logic", dict(CASE="tfine", FCW_TARGET=30.75)),
    ]


@dataclass
class Case:
    name: str
    top: str
    parameters: dict = field(default_factory=dict)
    limit_s: int = 300


CASES = [
    Case("lock_fcw_30p75", "tb_logic", dict(CASE="lock", FCW_TARGET=30.75)),
    Case("lock_fcw_30p0000", "tb_logic", dict(**SHORT, CASE="lock", FCW_TARGET=30.0)),
    Case("lock_fcw_30p0001", "tb_logic", dict(**SHORT, CASE="lock", FCW_TARGET=30.0001)),
    Case("lock_fcw_31p0005", "tb_logic", dict(**SHORT, CASE="lock", FCW_TARGET=31.0005)),
    Case("lock_fcw_31p54", "tb_logic", dict(**SHORT, CASE="lock", FCW_TARGET=31.54)),
    Case("band_target_outside_bank", "tb_logic",
         dict(**SHORT, CASE="outside", FCW_TARGET=30.0, BASE_HZ=HIGH_BANK_HZ)),
    Case("fcw_write_30p25_to_31p25", "tb_logic",
         dict(**SHORT, CASE="fcw_write", FCW_TARGET=30.25, FCW_NEXT=31.25)),
    Case("fcw_write_30p25_to_31p26", "tb_logic",
         dict(**SHORT, CASE="fcw_write", FCW_TARGET=30.25, FCW_NEXT=31.26)),
    Case("monitor_30ps_step", "tb_logic", dict(**SHORT, CASE="monitor", FCW_TARGET=30.75)),
    Case("lock_at_msb_carry_1p25pct", "tb_logic",
         dict(**SHORT, CASE="lock", FCW_TARGET=30.93, MSB_ERROR=0.0125)),
    Case("kres_above_4", "tb_logic",
         dict(CASE="lock", FCW_TARGET=30.75, K=4.02, REPLICA_K=3.98, RESIDUE_OFFSET=1.0)),
    Case("kres_below_4", "tb_logic", dict(CASE="lock", FCW_TARGET=30.75, K=3.98)),
    Case("dco_parked_10khz_from_31_fref", "tb_logic",
         dict(CASE="calibrate", FCW_TARGET=30.75, BASE_HZ=PARKED_BASE_HZ)),
    Case("coarse_step_in_lock", "tb_logic", dict(**SHORT, CASE="drift", FCW_TARGET=30.75, DRIFT_HZ=-12e6)),
    Case("band_075_step_in_lock", "tb_logic",
         dict(**SHORT, CASE="drift", FCW_TARGET=30.75, COARSE_HZ=BAND_075_HZ, DRIFT_HZ=-24e6)),
    Case("array1_overwritten_0p2ns", "tb_logic",
         dict(CASE="lock", FCW_TARGET=30.0, COARSE_DELAY=30.0, K=4.92, ARRAY_CHANGE=200.0)),
    Case("dither_delays_learnt", "tb_logic",
         dict(**SHORT, CASE="dither", FCW_TARGET=30.0001, DITHER_DELAY0=0.14, DITHER_DELAY1=0.24,
              DITHER_DELAY2=0.52)),
    Case("taps_30ps", "tb_logic", dict(CASE="lock", FCW_TARGET=30.001, COARSE_DELAY=30.0, K=4.92)),
    Case("taps_40ps", "tb_logic", dict(CASE="lock", FCW_TARGET=30.75, COARSE_DELAY=40.0, K=4.6)),
    Case("taps_56ps", "tb_logic",
         dict(CASE="lock", FCW_TARGET=30.001, COARSE_DELAY=56.0, K=4.55, RESIDUE_OFFSET=0.4)),
    Case("manual_hold_restart", "tb_logic", dict(CASE="manual")),
    *[Case(f"power_up_presets_{corner}", "tb_logic",
           dict(CASE="lock", FCW_TARGET=30.75, PACKAGE_PRESETS=1, **corner_model))
      for corner, corner_model in TDC_AND_DCO.items()],
    # K_res and T_fine presets of a 22 ps chain, 32 % and 122 % off the slow corner's
    Case("power_up_far_presets_ss", "tb_logic",
         dict(CASE="lock", FCW_TARGET=30.75, PACKAGE_PRESETS=1, START_KRES=3.67, START_TFINE=41.7,
              **TDC_AND_DCO["ss"])),
    Case("band_search_known_answers", "tb_logic_band"),
    Case("reset", "tb_reset"),
]

SOURCES = {"tb_logic": ["adpll_env.sv", "tb_logic.sv"], "tb_logic_band": ["tb_logic_band.sv"],
           "tb_reset": ["adpll_env.sv", "tb_reset.sv"]}


class BenchError(RuntimeError):
    pass


@dataclass
class Result:
    failures: int
    unknown_outputs: int
    lines: list


def parse(text, reset=False):
    """Failures (and unknown outputs of the reset test) from a testbench's output."""
    lines = text.splitlines()
    totals = [line for line in lines if line.startswith("failures = ")]
    if len(totals) != 1:
        raise BenchError(f"{len(totals)} failure totals in the output")
    match = re.fullmatch(r"failures = (\d+)", totals[0].strip())
    if not match:
        raise BenchError(f"unreadable total: {totals[0]!r}")
    failures = int(match.group(1))
    listed = sum(line.startswith("FAIL") for line in lines)
    if listed != failures:
        raise BenchError(f"{listed} failed checks listed against a total of {failures}")
    if ("PASS" in lines) != (failures == 0):
        raise BenchError("PASS does not agree with the total")
    unknown = 0
    if reset:
        counts = [line for line in lines if line.startswith("unknown_outputs = ")]
        match = re.fullmatch(r"unknown_outputs = (\d+)", counts[0].strip()) if len(counts) == 1 else None
        if not match:
            raise BenchError("no readable count of unknown outputs")
        unknown = int(match.group(1))
    return Result(failures, unknown, lines)


def value(parameter):
    if isinstance(parameter, str):
        return f'"{parameter}"'
    return repr(parameter) if isinstance(parameter, float) else str(parameter)


def run(case, rtl, folder):
    """Compile and simulate one case; a build or simulator failure raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {rtl}")
    folder = Path(folder).resolve() / case.name
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{case.top}.vvp"
    vvp.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", case.top, "-o", str(vvp)]
    command += [f"-P{case.top}.{key}={value(item)}" for key, item in case.parameters.items()]
    command += [str(path) for path in sources] + [str(TESTS / name) for name in SOURCES[case.top]]
    build = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0 or not vvp.exists():
        raise BenchError(f"{case.name} does not compile:\n{build.stdout}")
    try:
        sim = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=case.limit_s)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{case.name} ran past {case.limit_s} s") from error
    (folder / "output.txt").write_text(sim.stdout)
    if sim.returncode != 0:
        raise BenchError(f"{case.name} stopped with status {sim.returncode}:\n{sim.stdout[-2000:]}")
    return parse(sim.stdout, reset=case.top == "tb_reset")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    parser.add_argument("--only", nargs="*", help="names of the cases to run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)

    listed = cases(tdc_taps(args.rtl))
    chosen = listed
    if args.only:
        unknown = set(args.only) - {case.name for case in listed}
        if unknown:
            raise BenchError(f"no case named {sorted(unknown)}")
        chosen = [case for case in listed if case.name in args.only]

    # cases are independent Icarus runs in folders of their own, so a few run side by side to keep
    # the bench and its fault reruns short at the end of the sign-off
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run(case, args.rtl, args.folder), chosen))

    failed, unknown_outputs = 0, 0
    for case, result in zip(chosen, results):
        failed += result.failures > 0
        unknown_outputs += result.unknown_outputs
        print(f"case {case.name}: {'pass' if result.failures == 0 else 'FAIL'} "
              f"({result.failures} failed checks)", flush=True)
        for line in result.lines:
            if line.startswith("FAIL"):
                print(f"    {line}")
    print(f"CPU time {cpu_seconds():.1f} s")
    print(f"cases = {len(chosen)}")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
