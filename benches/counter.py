"""counter bench: the retiming flop and the counter at the corner's highest DCO frequency, with REF
stepped across one DCO period."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import MeasurementError, count_errors, crossings  # noqa: E402

F_REF = 130e6
BITS = 8
PHASES = 8
POINTS = 200
STDCELLS = spice.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# the dco bench's highest frequency at each corner, rounded up
F_MAX = {"tt": 4.36e9, "ss": 4.27e9, "ff": 4.44e9}

# the upper count the ripple starts from, so that the first cycles carry through 63 to 0
# its complement 010101 never sets a ripple bit whose clock, the bit below, is also set,
# which a toggle flip-flop with its clock high cannot hold at the operating point
UPPER_START = 42

REF_START = 1e-9
REF_EDGE = 100e-12
REF_OHMS = 200
CKV_EDGE = 40e-12
CKV_OHMS = 100


def ref_period(f_ckv, phases=PHASES):
    """The REF period nearest 1/F_REF that moves each REF edge on by 1/phases of a CKV period."""
    return (round(f_ckv / F_REF - 1 / phases) + 1 / phases) / f_ckv


def retime_levels():
    """Every retiming stage holding a low REF, so CKR starts low."""
    return {"xf1.x": 0, "hold": 0, "xf2.x": 1, "late": 1}


def counter_levels():
    """Low pair at count 0 with no capture due, the ripple at UPPER_START's complement and the upper
    capture's first stages holding its complement."""
    levels = {"a": 1, "b": 0, "ab": 0, "bb": 1, "bs": 0, "sa": 1, "hb": 1, "g": 1, "s": 0, "zb": 1,
              "clksb": 1}
    upper = (~UPPER_START) & 0x3F
    levels.update({f"r{k}": upper >> k & 1 for k in range(6)})
    levels.update({f"xc{k}.x": 1 - (upper >> k & 1) for k in range(6)})
    return levels


def deck(cells, vdd, f_ckv, cycles, points=POINTS):
    period = 1 / f_ckv
    step = period / points
    ref = ref_period(f_ckv)
    stop = REF_START + cycles * ref + 0.5e-9
    levels = {f"xret.{n}": v for n, v in retime_levels().items()}
    levels.update({f"xcnt.{n}": v for n, v in counter_levels().items()})
    initial = " ".join(f"v({node})={level * vdd:g}" for node, level in levels.items())
    loads = "\n".join(f"xl{k} l{k} q{k} vdd 0 sg13g2_buf_1\ncq{k} q{k} 0 5f" for k in range(BITS))
    saves = " ".join(f"v(q{k})" for k in range(BITS))
    return f"""* counter and retiming at {f_ckv / 1e9:.3f} ghz
{spice.header()}
.include {STDCELLS}
{cells}


vdd vdd 0 {vdd:g}

* ckv through the last two stages of the output buffer's ckv driver
* the tdc's clock inputs and the wire load ckv beside the two cells
vckv ckvs 0 pulse(0 {vdd:g} 0.1n {CKV_EDGE:g} {CKV_EDGE:g} {period / 2 - CKV_EDGE:.6g} {period:.6g})
rckv ckvs ckvd {CKV_OHMS}
xdn1 ckve ckvd 0 0 sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
xdp1 ckve ckvd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xdn2 ckv ckve 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xdp2 ckv ckve vdd vdd sg13_lv_pmos w=26u l=0.13u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
cckv ckv 0 50f

* ref from the reference buffer, loaded by the tdc
vref refs 0 pulse(0 {vdd:g} {REF_START:g} {REF_EDGE:g} {REF_EDGE:g} {ref / 2 - REF_EDGE:.6g} {ref:.6g})
rref refs ref {REF_OHMS}
cref ref 0 20f

xret ref ckv ckr vdd 0 retime
xcnt ckv ckr q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 counter

* ckr's wire to the logic
cckr ckr 0 15f

* each count bit drives one logic input and its wire
{loads}

.ic {initial}
.options method=trap
.save v(ckv) v(ckr) v(ref) {saves}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.end
"""


def read_count(t, bits, when, vdd):
    """COUNT at time `when`, q0 first in `bits`. A bit between the logic levels fails."""
    if len(bits) != BITS:
        raise MeasurementError(f"expected {BITS} bits, got {len(bits)}")
    value = 0
    for k, v in enumerate(bits):
        level = float(np.interp(when, t, v))
        if not np.isfinite(level):
            raise MeasurementError(f"q{k} is not a number at {when:.4g} s")
        if 0.25 * vdd < level < 0.75 * vdd:
            raise MeasurementError(f"q{k} is at {level:.3f} V at {when:.4g} s")
        value |= int(level > vdd / 2) << k
    return value


def cycle_counts(t, ref, ckv, ckr, bits, vdd):
    """(count errors, reference cycles checked). COUNT is read at each REF falling edge, as the logic
    reads it, and a cycle is checked against the one before."""
    for name, v in [("ref", ref), ("ckv", ckv), ("ckr", ckr)] + [(f"q{k}", b) for k, b in enumerate(bits)]:
        if np.shape(v) != np.shape(t):
            raise MeasurementError(f"{name} and time differ in length")
        if not np.all(np.isfinite(v)):
            raise MeasurementError(f"{name} holds nan or inf")
    rises = crossings(t, ref, vdd / 2, "rise")
    falls = crossings(t, ref, vdd / 2, "fall")
    if rises.size < 3:
        raise MeasurementError("fewer than three REF rising edges")
    counts = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"no single REF falling edge between {start:.4g} s and {stop:.4g} s")
        counts.append(read_count(t, bits, inside[0], vdd))
    errors = count_errors(rises, crossings(t, ckr, vdd / 2, "rise"), crossings(t, ckv, vdd / 2, "rise"),
                          np.array(counts, dtype=np.int64), modulo=1 << BITS)
    return errors, len(counts) - 1


def settle_time(t, ckr, bits, vdd):
    """Worst time from a CKR rising edge to the last crossing of any COUNT bit before the next."""
    edges = crossings(t, ckr, vdd / 2, "rise")
    if edges.size < 2:
        raise MeasurementError("fewer than two ckr edges")
    moves = np.sort(np.concatenate([crossings(t, b, vdd / 2, "both") for b in bits]))
    worst = 0.0
    for k in range(edges.size - 1):
        inside = moves[(moves > edges[k]) & (moves < edges[k + 1])]
        if inside.size:
            worst = max(worst, float(inside[-1] - edges[k]))
    return worst


def ckr_delay(t, ckv, ckr, vdd):
    """Worst time from the CKV falling edge that launches CKR to the CKR rising edge. CKR may start
    before the launching edge has crossed mid-rail, so that edge is the last one before a quarter period
    after CKR."""
    launches = crossings(t, ckv, vdd / 2, "fall")
    rises = crossings(t, ckr, vdd / 2, "rise")
    if launches.size < 2:
        raise MeasurementError("fewer than two ckv falling edges")
    quarter = float(np.median(np.diff(launches))) / 4
    delays = []
    for edge in rises:
        before = launches[launches < edge + quarter]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError("no ckr edge after a ckv falling edge")
    return max(delays)


def run(cells, f_ckv, cycles, points=POINTS):
    vdd = spice.corner()["vdd"]
    name = "counter"
    folder = spice.run_folder(name)
    wave, stats = spice.run(folder, name, deck(cells, vdd, f_ckv, cycles, points))
    if stats["points"] <= 0:
        raise spice.SimulationError(f"{name}: no accepted time points in the log")
    t = wave["time"]
    bits = [wave[f"v(q{k})"] for k in range(BITS)]
    ckv, ckr, ref = wave["v(ckv)"], wave["v(ckr)"], wave["v(ref)"]
    errors, checks = cycle_counts(t, ref, ckv, ckr, bits, vdd)
    return dict(errors=errors, checks=checks, points=stats["points"], cpu_s=stats["cpu_s"],
                valid=settle_time(t, ckr, bits, vdd), ckr=ckr_delay(t, ckv, ckr, vdd))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=PHASES + 1, help="reference cycles to run")
    parser.add_argument("--ghz", type=float, help="ckv frequency instead of the corner's highest")
    parser.add_argument("--points", type=int, default=POINTS, help="time points a ckv cycle")
    args = parser.parse_args(argv)

    corner = spice.corner()
    if args.ghz:
        f_ckv = args.ghz * 1e9
    elif corner["name"] in F_MAX:
        f_ckv = F_MAX[corner["name"]]
    else:
        raise SystemExit(f"no highest DCO frequency for corner {corner['name']}")
    cells = spice.cells("counter", "retime")
    devices = spice.count_mosfets(cells, "counter") + spice.count_mosfets(cells, "retime")

    try:
        result = run(cells, f_ckv, args.cycles, args.points)
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as exc:
        # no figure is printed, so signoff reads the row as failed
        print("counter bench failed: " + str(exc).replace("=", " "), file=sys.stderr)
        return 1
    print(f"{corner['name']} at {f_ckv / 1e9:.3f} GHz: {result['errors']} of {result['checks']} cycles "
          f"wrong, COUNT valid {result['valid'] * 1e9:.3f} ns after CKR, CKR {result['ckr'] * 1e12:.1f} ps "
          f"after the CKV falling edge")
    spice.report(count_errors=result["errors"],
                 checks=result["checks"],
                 devices=devices,
                 points=result["points"],
                 cpu_s=float(result["cpu_s"]),
                 count_valid_ns=result["valid"] * 1e9,
                 ckr_delay_ps=result["ckr"] * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
