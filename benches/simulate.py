"""Command-bench plumbing"""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import measure
import netlist

ROOT = Path(__file__).resolve().parents[1]
COSIM = (ROOT / "build" / "cosim" / "huscal_cosim.so", ROOT / "build" / "cosim" / "sar_ctrl_cosim.so")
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
    """Lines that load the corner's models, the listed cells, and the top-level wiring with its logic: the logic top
    that the macro holds, and sar_ctrl alone, whose engine the MSB trim bench drives."""
    for library in COSIM:
        if not library.exists():
            raise BenchError(f"{library.relative_to(ROOT)} is missing: run make cosim first")
    lines = [f'.include "{where["header"]}"', f'.include "{where["netlist"]}"',
             f'.include "{ROOT / "cells" / "huscal.spice"}"']
    for cell in ("huscal_logic", "huscal_ctrl"):
        local = where["dir"] / f"{cell}.spice"
        local.write_text((ROOT / "cells" / f"{cell}.spice").read_text().replace("$ROOT", str(ROOT)))
        lines.append(f'.include "{local}"')
    return lines


def offset_variant(offset_mv):
    """huscal_core and huscal as built, or copies whose comparator sees its positive input shifted.

    Returns the extra subcircuit lines and the names of the core and of the macro to instantiate."""
    if not offset_mv:
        return [], "huscal_core", "huscal"
    macro = (ROOT / "cells" / "huscal.spice").read_text()
    core_body = re.search(r"(?ms)^\.subckt huscal_core\b.*?^\.ends huscal_core\b", macro)
    top_body = re.search(r"(?ms)^\.subckt huscal\b.*?^\.ends huscal\b", macro)
    instance = re.compile(r"(?m)^(XCOMP \S+ \S+ )(\S+)( .* huscal_comp)$")
    if not core_body or len(instance.findall(core_body[0])) != 1 or not top_body or " huscal_core\n" not in top_body[0]:
        raise BenchError("the comparator's instance in huscal_core was not found, so no offset can be forced")

    # Shift the comparator's positive input by a source in series with it
    # The comparator stays the one in the supplied netlist, drawn or not, and its inputs draw no DC current.
    core = instance.sub(lambda found: f"VSHIFT {found[2]} {found[2]}_SHIFTED {offset_mv}m\n"
                                      f"{found[1]}{found[2]}_SHIFTED{found[3]}", core_body[0])
    core = core.replace("huscal_core", "huscal_core_offset")
    top = re.sub(r"\bhuscal\b", "huscal_offset", top_body[0]).replace(" huscal_core\n", " huscal_core_offset\n")
    return (core + "\n" + top).split("\n"), "huscal_core_offset", "huscal_offset"


PERIOD = 62.5e-9
CLOCK_START = PERIOD / 2
RAMP = 100e-9
RESET_EDGES = 3


def first_edge(reset_edges=RESET_EDGES):
    """First rising edge of CLK after RST_N is released."""
    return CLOCK_START + reset_edges * PERIOD


def first_frame(reset_edges=RESET_EDGES):
    """Rising edge of CLK that starts the first frame: the first edge after release starts a whole cycle 15."""
    return first_edge(reset_edges) + PERIOD


def supplies_and_clock(reset_edges=RESET_EDGES, pulses=()):
    """Power-up: VDD and VREF ramp from 0 V through their source resistance, CLK runs, RST_N rises before edge 0.

    Every bench that runs the whole core starts from zero with uic, so it also shows the start-up of VCM and
    the bootstraps. RST_N stays low over several rising edges, since the cosimulated registers take their reset
    on an edge, not on the level. pulses are later (fall, rise) times of RST_N, in seconds."""
    release = first_edge(reset_edges) - PERIOD / 2
    points = [(0.0, "0"), (release, "0"), (release + 100e-12, "{vdd}")]
    for fall, rise in pulses:
        if not points[-1][0] < fall < rise:
            raise BenchError(f"RST_N pulse from {fall:.4e} s to {rise:.4e} s is out of order")
        points += [(fall, "{vdd}"), (fall + 100e-12, "0"), (rise, "0"), (rise + 100e-12, "{vdd}")]
    reset = " ".join(f"{time:.6e} {level}" for time, level in points)
    return ["* Supplies ramping up through their source resistance",
            f"VDDS vdds 0 PWL(0 0 {RAMP:.6e} {{vdd}})", "RDDS vdds vdd 1", "CDDS vdd 0 1n",
            f"VREFS vrefs 0 PWL(0 0 {RAMP:.6e} {{vref}})", "RREFS vrefs vref 20", "CREFS vref 0 1n", "",
            "* Clock and reset with 100 ps edges",
            f"VCLK clks 0 PULSE(0 {{vdd}} {CLOCK_START - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
            "RCLK clks clk 50",
            f"VRSTN rstns 0 PWL({reset})", "RRSTN rstns rst_n 50", ""]


def bench_main(name, main):
    """Run a bench's main and turn a failed simulation or measurement into a message and exit code 1."""
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def bus(prefix, high, low=0):
    return " ".join(f"{prefix}{index}" for index in range(high, low - 1, -1))


def check(output, log, deck):
    """Fail on any ngspice error in the output."""
    found = ERROR.search(output)
    if found:
        raise BenchError(f"ngspice failed on {deck}: {found[0].strip()}; see {log}")


TRANSIENT = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.I | re.M)


def simulated(text):
    """The stop time of the transient in a deck or in control lines, or an empty string where it is a variable."""
    found = TRANSIENT.search(text)
    try:
        stop = netlist.number(found[1]) if found else None
    except measure.MeasureError:
        stop = None
    return f", {stop * 1e6:.4g} us of transient" if stop else ""


def run(where, name, text):
    """Run one deck in the bench's folder and return its output; any ngspice error is fatal."""
    deck = where["dir"] / f"{name}.sp"
    deck.write_text(text)
    log = where["dir"] / f"{name}.log"
    progress(f"ngspice {deck.name} at {where['name']}{simulated(text)}")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=where["dir"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}: exit code {done.returncode}; see {log}")
    check(output, log, deck.name)
    progress(f"ngspice {deck.name} done in {time.monotonic() - started:.0f} s")
    return output


class Session:
    """One ngspice process in pipe mode, so that one circuit, and with it one mismatch sample, serves every step.

    A bench reads the sample's capacitances, works out what to apply, alters its sources and then simulates, all
    on the die that ngspice drew when it read the deck."""

    def __init__(self, where, name, text):
        self.deck = where["dir"] / f"{name}.sp"
        self.deck.write_text(text)
        self.log_path = where["dir"] / f"{name}.log"
        self.log = self.log_path.open("w")
        self.count = 0
        progress(f"ngspice {self.deck.name} at {where['name']}, in pipe mode")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=where["dir"], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command([])

    def command(self, lines):
        """Send control lines and return what ngspice printed for them; any error is fatal."""
        self.count += 1
        marker = f"huscal_step_{self.count}_done"
        transient = simulated("\n".join(lines))
        if transient:
            progress(f"ngspice {self.deck.name} step {self.count}{transient}")
        started = time.monotonic()

        # Write the lines from a thread of their own
        # A long block of measures fills the output pipe before ngspice has read all of its input, and a writer
        # that waits for the input to drain would then wait on ngspice, which waits on the reader.
        failed = []
        writer = threading.Thread(target=self.send, args=("\n".join([*lines, f"echo {marker}"]) + "\n", failed))
        writer.start()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                writer.join()
                self.log.write("".join(output))
                self.log.close()
                raise BenchError(f"ngspice stopped during step {self.count} of {self.deck.name}; see {self.log_path}")
            if line.strip() == marker:
                break
            output.append(line)
        writer.join()
        if failed:
            raise BenchError(f"sending step {self.count} to ngspice failed: {failed[0]}")
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check(text, self.log_path, self.deck.name)
        if transient:
            progress(f"ngspice {self.deck.name} step {self.count} done in {time.monotonic() - started:.0f} s")
        return text

    def send(self, text, failed):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError as error:
            failed.append(error)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise BenchError(f"ngspice exited with {code} on {self.deck.name}; see {self.log_path}")
        check(rest, self.log_path, self.deck.name)
        progress(f"ngspice {self.deck.name} done")


CAPACITANCE = re.compile(r"^@(\S+)\[capacitance\]\s*=\s*([-+]?\d\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.M)


def array_capacitors(where, session, path, kinds=False):
    """huscal_array's capacitors as this sample drew them, as (net, net, farads) in the array's own net names, with
    a fourth entry that is true for a kit capacitor when kinds is set.

    The units' values come from the running circuit, with their mismatch; the wiring capacitors of an
    extracted array keep the values of the netlist."""
    capacitors = netlist.capacitors(where["netlist"].read_text(), "huscal_array", path)
    units = [name for name, _, _, kind, _ in capacitors if kind == netlist.KIT_CAPACITOR]

    # Set the circuit up with a transient too short for any clock edge, since a model capacitor has no value before
    session.command(["tran 1p 2p uic"])
    found = {}
    for start in range(0, len(units), 200):
        output = session.command([f"print @{name}[capacitance]" for name in units[start:start + 200]])
        found.update((name.lower(), float(value)) for name, value in CAPACITANCE.findall(output))
    missing = [name for name in units if name.lower() not in found]
    if missing:
        raise BenchError(f"ngspice gave no capacitance for {len(missing)} units, the first {missing[0]}")
    progress(f"read {len(units)} unit capacitances and {len(capacitors) - len(units)} wiring capacitors")
    if kinds:
        return [(first, second, found[name.lower()] if kind == netlist.KIT_CAPACITOR else farads,
                 kind == netlist.KIT_CAPACITOR) for name, first, second, kind, farads in capacitors]
    return [(first, second, found[name.lower()] if kind == netlist.KIT_CAPACITOR else farads)
            for name, first, second, kind, farads in capacitors]
