"""ngspice runs for the benches: deck files, run folders, raw waveforms."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner of this run: signoff's environment, else KV_CORNER (tt by default)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("KV_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        return dict(name=name, vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]),
                    process=os.environ.get("SIGNOFF_PROCESS", name),
                    res=os.environ.get("SIGNOFF_RES") or "typ",
                    cap=os.environ.get("SIGNOFF_CAP") or "typ",
                    hbt=os.environ.get("SIGNOFF_HBT") or "typ")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    return dict(name=name, **CORNERS[name])


def header():
    """Model and corner lines for a deck: signoff's header when it runs us, else our own."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    c = corner()
    mos = f"mos_{c['process']}"
    lines = [f"* {c['name']}",
             f".lib {MODELS}/cornerMOSlv.lib {mos}",
             f".lib {MODELS}/cornerMOShv.lib {mos}",
             f".lib {MODELS}/cornerRES.lib res_{c['res']}",
             f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
             f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def cells(*names):
    """Subcircuit text of the named blocks: signoff's netlist when it runs us, else circuits/NAME.spice."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "circuits" / f"{n}.spice").read_text() for n in names)


def run_folder(name):
    """A folder of our own for one ngspice job: below SIGNOFF_DIR, else build/runs."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / corner()["name"])
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join(f"osdi {OSDI}/{f}.osdi\n"
                  for f in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    return folder


def count_mosfets(netlist_text, top):
    """MOSFET instances in subcircuit `top`, flattened through the text's own subcircuits."""
    joined = []
    for raw in netlist_text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subckts, body = {}, None
    for line in joined:
        low = line.lower()
        if low.startswith(".subckt"):
            body = subckts.setdefault(line.split()[1].lower(), [])
        elif low.startswith(".ends"):
            body = None
        elif body is not None and line and line[0] != "*":
            body.append(line)
    if top.lower() not in subckts:
        raise SimulationError(f"no subcircuit {top}")

    def count(name, depth=0):
        if depth > 20:
            raise SimulationError("subcircuit recursion")
        total = 0
        for line in subckts[name]:
            words = [w for w in line.split() if "=" not in w]
            kind = line[0].lower()
            if kind in "xm":
                model = words[-1].lower()
                if "sg13_lv_" in model or "sg13_hv_" in model:
                    m = re.search(r"\bm\s*=\s*(\d+)", line)
                    total += int(m.group(1)) if m else 1
                elif kind == "x" and model in subckts:
                    total += count(model, depth + 1)
        return total

    return count(top.lower())


def run(folder, name, deck, timeout=3600, events=()):
    """Run one deck in batch mode. Returns (waveforms, stats); raises on any failure.

    With events, the named digital nodes are dumped to NAME.vcd as well (stats["vcd"]). ngspice runs
    a deck twice when it has both a rawfile argument and a control section, so then the control
    section writes the rawfile.
    """
    folder = Path(folder)
    sp, log, raw = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.raw"
    vcd = folder / f"{name}.vcd"
    command = ["ngspice", "-b", "-o", log.name, sp.name]
    if events:
        control = "\n".join([".control", "run", "rusage all", f"write {raw.name}",
                              f"eprvcd {' '.join(events)} > {vcd.name}", ".endc", ".end"])
        deck, found = re.subn(r"(?im)^\.end\s*$", lambda _: control, deck, count=1)
        if not found:
            raise SimulationError(f"{name}: deck has no .end line")
    else:
        command[2:2] = ["-r", raw.name]
        # ngspice prints its accepted time points only with acct
        if not re.search(r"(?im)^\.options?\s.*\bacct\b", deck):
            deck = re.sub(r"(?im)^\.end\s*$", ".options acct\n.end", deck, count=1)
    sp.write_text(deck)
    for path in (raw, vcd):
        path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.run(command, cwd=folder, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") if log.exists() else ""
    stats = dict(cpu_s=(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
    m = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    stats["points"] = int(m.group(1)) if m else 0
    fatal = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix).*$", text)
    missing = not raw.exists() or (events and (not vcd.exists() or not m))
    if proc.returncode != 0 or fatal or missing:
        why = fatal.group(0) if fatal else f"exit {proc.returncode}, or no rawfile, events or statistics"
        raise SimulationError(f"{name}: {why} (see {log})")
    if events:
        stats["vcd"] = vcd
    return read_raw(raw), stats


def read_raw(path):
    """Binary or ascii ngspice raw file, first plot, as {name: array}."""
    data = Path(path).read_bytes()
    names, npoints, nvars, complex_ = [], None, None, False
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            complex_ = "complex" in line.lower()
        elif key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode("latin-1").split()[1].lower())
                pos = end + 1
        elif key == "binary":
            dtype = np.complex128 if complex_ else np.float64
            values = np.frombuffer(data, dtype=dtype, count=npoints * nvars, offset=pos)
            values = values.reshape(npoints, nvars)
            break
        elif key == "values":
            rows = data[pos:].decode("latin-1").split()
            values = np.empty((npoints, nvars), dtype=np.complex128 if complex_ else np.float64)
            i = 0
            for p in range(npoints):
                i += 1
                for v in range(nvars):
                    word = rows[i]
                    i += 1
                    if complex_:
                        re_, im_ = word.split(",")
                        values[p, v] = complex(float(re_), float(im_))
                    else:
                        values[p, v] = float(word)
            break
    if nvars is None or npoints is None or not names:
        raise SimulationError(f"{path}: not a raw file")
    out = {n: values[:, k] for k, n in enumerate(names)}
    if not complex_ or "frequency" not in out:
        return out
    out["frequency"] = out["frequency"].real
    return out


def report(**figures):
    """Print figures the way signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
