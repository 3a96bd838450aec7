"""The loop's logic in an ngspice deck: Icarus build of the RTL and the XSPICE lines around d_cosim."""

import shutil
import subprocess
from pathlib import Path

import tdc
from spice import ROOT, SimulationError

RTL = ROOT / "rtl"
TOP = "adpll_cosim"
PRESETS = ("FCW", "COARSE", "FINE", "KRES", "TFINE", "KDCO_NORM", "START_OFFSET", "REF_LEAD", "MODE")
OUTPUT_BITS = 16 + 1 + 7 + 64 + 3
WORD_BITS = 32
WORDS = 3


def input_bits():
    return 10 + 3 * tdc.FINE + tdc.TAPS


def word_widths(bits):
    """Widths of the wrapper's words, highest first; a word beyond the vector is a one-bit pad."""
    if not 0 < bits <= WORD_BITS * WORDS:
        raise SimulationError(f"{bits} bits do not fit {WORDS} words")
    return [min(WORD_BITS, bits - WORD_BITS * k) if bits > WORD_BITS * k else 1
            for k in reversed(range(WORDS))]


def pads(bits):
    """One-bit pads ahead of the vector, which the shim sees as its highest words."""
    return sum(1 for k in range(WORDS) if bits <= WORD_BITS * k)


def din_nodes(rst_n="rst_n", ref="ref", count="q", tn="tn", tf="tf", tr="tr", tc="tc"):
    """Analog nodes for din, highest bit first, from the block port names."""
    nodes = [rst_n, ref]
    for prefix, width in ((count, 8), (tn, tdc.FINE), (tf, tdc.FINE), (tr, tdc.FINE), (tc, tdc.TAPS)):
        nodes += [f"{prefix}{bit}" for bit in reversed(range(width))]
    return nodes


def dout_nodes(phi="phi", phi_valid="phi_valid", coarse="c", fine="f", dither="dither"):
    """Analog nodes for dout, highest bit first."""
    nodes = [f"{phi}{bit}" for bit in reversed(range(16))] + [phi_valid]
    for prefix, width in ((coarse, 7), (fine, 64), (dither, 3)):
        nodes += [f"{prefix}{bit}" for bit in reversed(range(width))]
    return nodes


def compile_rtl(folder, name="logic", **presets):
    """Build the cosimulation top with the given presets into FOLDER/NAME.vvp."""
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not installed")
    unknown = set(presets) - set(PRESETS)
    if unknown:
        raise SimulationError(f"unknown preset {sorted(unknown)}")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no RTL in {RTL}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = (folder / f"{name}.vvp").resolve()
    vvp.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp)]
    command += [f"-P{TOP}.{key}={int(value)}" for key, value in presets.items()]
    command += [str(path) for path in sources]
    proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise SimulationError(f"iverilog failed: {proc.stdout.strip()}")
    return vvp


def netlist(vvp, inputs, outputs, vdd, name="logic", delay=100e-12, input_delay=1e-12,
            rise=30e-12, fall=30e-12, queue_size=512):
    """XSPICE lines that connect the compiled logic between analog nodes.

    INPUTS and OUTPUTS are node names for din and dout, highest bit first.
    The outputs are ideal sources, so the caller adds any source resistance.
    """
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != input_bits():
        raise SimulationError(f"{len(inputs)} input nodes given, {input_bits()} needed")
    if len(outputs) != OUTPUT_BITS:
        raise SimulationError(f"{len(outputs)} output nodes given, {OUTPUT_BITS} needed")
    if not Path(vvp).exists():
        raise SimulationError(f"no compiled logic at {vvp}")

    # pads: inputs held low, outputs left on nodes of their own
    inputs = ["0"] * pads(len(inputs)) + inputs
    outputs = [f"{name}_pad{k}" for k in range(pads(len(outputs)))] + outputs
    din = [f"{name}_din{bit}" for bit in reversed(range(len(inputs)))]
    dout = [f"{name}_dout{bit}" for bit in reversed(range(len(outputs)))]

    def nodes(names):
        rows = [" ".join(names[i:i + 12]) for i in range(0, len(names), 12)]
        return "[ " + "\n+ ".join(rows) + " ]"

    # equal thresholds leave no unknown band, so that no X reaches the logic
    threshold = vdd / 2
    return "\n".join([
        f"* logic {name}: {Path(vvp).name} through d_cosim",
        f"a{name}_in {nodes(inputs)}",
        f"+ {nodes(din)} {name}_adc",
        f".model {name}_adc adc_bridge in_low={threshold:g} in_high={threshold:g}"
        f" rise_delay={input_delay:g} fall_delay={input_delay:g}",
        f"a{name} {nodes(din)}",
        f"+ {nodes(dout)} {name}_cosim",
        f".model {name}_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]"
        f" delay={delay:g} queue_size={queue_size}",
        f"a{name}_out {nodes(dout)}",
        f"+ {nodes(outputs)} {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={threshold:g}"
        f" input_load=1e-15 t_rise={rise:g} t_fall={fall:g}",
        "",
    ])
