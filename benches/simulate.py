"""Command-bench plumbing"""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "huscal_cosim.so"
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|undefined parameter|could not find|no such", re.I | re.M)


class BenchError(Exception):
    pass


def progress(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", file=sys.stderr, flush=True)


def setting(name):
    """A SIGNOFF_ variable; a bench run outside signoff has no corner and stops here."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff sim or signoff run")
    return value


def corner():
    return {
        "name": setting("CORNER"),
        "vdd": float(setting("VDD")),
        "vref": float(setting("VREF")),
        "temp": float(setting("TEMP")),
        "dir": Path(setting("DIR")),
        "header": Path(setting("HEADER")),
        "netlist": Path(setting("NETLIST")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def includes(where):
    """Lines that load the corner's models, the listed cells, and the top-level wiring with its logic."""
    if not COSIM.exists():
        raise BenchError(f"{COSIM.relative_to(ROOT)} is missing: run make cosim first")
    control = (ROOT / "cells" / "huscal_ctrl.spice").read_text().replace("$ROOT", str(ROOT))
    local = where["dir"] / "huscal_ctrl.spice"
    local.write_text(control)
    return [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"',
            f'.include "{ROOT / "cells" / "huscal.spice"}"', f'.include "{local}"']


PERIOD = 62.5e-9
CLOCK_START = PERIOD / 2
RESET_EDGES = 2
FIRST_EDGE = CLOCK_START + RESET_EDGES * PERIOD


def supplies_and_clock():
    """VDD and VREF through their source resistance, CLK, and RST_N released before edge 0 of the first frame."""
    release = FIRST_EDGE - PERIOD / 2
    return ["* Supplies through their source resistance",
            "VDDS vdds 0 {vdd}", "RDDS vdds vdd 1", "CDDS vdd 0 1n",
            "VREFS vrefs 0 {vref}", "RREFS vrefs vref 20", "CREFS vref 0 1n", "",
            "* Clock and reset with 100 ps edges",
            f"VCLK clks 0 PULSE(0 {{vdd}} {CLOCK_START - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
            "RCLK clks clk 50",
            "* RST_N stays low over two rising edges, since the cosimulated registers reset only on an event",
            f"VRSTN rstns 0 PWL(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})", "RRSTN rstns rst_n 50", ""]


def bench_main(name, main):
    """Run a bench's main and turn a failed simulation or measurement into a message and exit code 1."""
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def initial_conditions(core):
    """Start-up state for a transient with uic, given the instance path of huscal_core.

    The operating point of the whole converter with its cosimulated logic can fail to settle, since each
    analog solve that moves a bridged input starts another, so the benches start from these values instead.
    VCM is the divider's 0.6 VDD, the floating top plates sit at VCM, and the SR latch holds DOUT low.
    Every other node settles during the two reset cycles.
    """
    nodes = {"vdd": "{vdd}", "vref": "{vref}", f"{core}.vcm": "{0.6*vdd}",
             **{f"{core}.{node}": "{0.6*vdd}" for node in ("xp", "xn", "kp", "kn")},
             f"{core}.xcomp.q": "0", f"{core}.xcomp.q_n": "{vdd}"}
    return ".ic " + " ".join(f"v({node})={value}" for node, value in nodes.items())


def bus(prefix, high, low=0):
    return " ".join(f"{prefix}{index}" for index in range(high, low - 1, -1))


def run(where, name, text, minutes):
    """Run one deck in the bench's folder and return its output; any ngspice error is fatal."""
    deck = where["dir"] / f"{name}.sp"
    deck.write_text(text)
    log = where["dir"] / f"{name}.log"
    progress(f"ngspice {deck.name} at {where['name']}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where["dir"], capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {minutes} minutes on {deck.name}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    progress(f"ngspice {deck.name} done")
    return output
