"""Icarus testbenches and Yosys synthesis of the logic, shared by its tests."""

import shutil
import subprocess


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not installed"
    return path


def run_testbench(folder, top, sources, hang_guard_s, check=True, **parameters):
    """Compile and run one testbench in its own folder; with check, every check in it must pass.

    The time-out is a hang guard only, because every testbench ends after a fixed number of cycles.
    """
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{top}.vvp"
    vvp.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(vvp)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sources]
    build = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert build.returncode == 0, build.stdout
    run = subprocess.run([tool("vvp"), "-n", str(vvp)], cwd=folder, timeout=hang_guard_s,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "output.txt").write_text(run.stdout)
    lines = run.stdout.splitlines()
    if not check:
        return lines
    assert run.returncode == 0, run.stdout
    assert not [line for line in lines if line.startswith("FAIL")], run.stdout
    assert "failures = 0" in lines and "PASS" in lines, run.stdout
    return lines


def synthesise(folder, log_name, top, sources, extra=""):
    """Yosys synthesis of `top`, which must end with flip-flops, no latch and no reported problem."""
    folder.mkdir(parents=True, exist_ok=True)
    listed = " ".join(str(path) for path in sources)
    script = f"read_slang --top {top} {listed}; synth -top {top}; {extra}stat"
    run = subprocess.run([tool("yosys"), "-p", script], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log_name).write_text(run.stdout)
    assert run.returncode == 0, run.stdout[-3000:]
    assert "Found and reported 0 problems." in run.stdout
    assert "Latch inferred" not in run.stdout
    cells = run.stdout.rsplit("Printing statistics", 1)[-1]
    assert "$_DFF" in cells and "LATCH" not in cells
