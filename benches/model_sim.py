"""Icarus runs of the real-number model"""

import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import simulate
from simulate import ROOT

# The model comes first, so the logic after it takes its timescale
SOURCES = ("model/huscal_text.sv", "model/huscal_model.sv", "rtl/sar_ctrl.sv", "rtl/trim_seq.sv", "rtl/huscal_logic.sv", "tb/model_run.sv")
NAME = re.compile(r"^[a-z_]+(\[\d+\])?$")
WORD_LIMIT = 1 << 25
CODES = 1024

TRIM_LINE = re.compile(r"^trim_out (\d+)$")
TRIM_CYCLES_LINE = re.compile(r"^trim_cycles (\d+)$")
CODE_LINE = re.compile(r"^code (\d+) ([-+]?\d+\.\d+)$")
CYCLES_LINE = re.compile(r"^cycles (\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
JOB_LINES = (re.compile(r"^trim$"), re.compile(r"^use_trim$"), re.compile(r"^trim_in (\d+)$"),
             re.compile(rf"^convert ({NUMBER})$"), re.compile(rf"^sine ({NUMBER}) (\d+) (\d+)$"))


class ModelError(simulate.BenchError):
    pass


def compile(folder, fast=False):
    """Build the harness, the logic and the model into one program in folder, with Icarus, or with Verilator where
    the job is long.

    Both simulators run the sources to the same codes, with residues within 0.001 LSB (tests/test_model_sim.py). Verilator runs about 50 times faster and takes
    about half a minute to build, so it serves the model bench's 100 seeds, and Icarus the few conversions of the
    converter bench and the model's tests."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [source for source in SOURCES if not (ROOT / source).exists()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    sources = [str(ROOT / source) for source in SOURCES]

    if fast:
        if shutil.which("verilator") is None:
            raise ModelError("verilator is needed for the model bench")
        build = folder / "verilator"
        program = build / "model_run"
        simulate.progress(f"verilator: building the model bench into {program}")
        command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "-Wno-TIMESCALEMOD", "--top-module", "model_run", "--Mdir", str(build), "-o", "model_run", *sources]
    else:
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise ModelError("iverilog and vvp are needed for the model")
        program = folder / "model_run.vvp"
        simulate.progress(f"iverilog: compiling the model bench into {program}")
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "compile.log").write_text(output)

    # Drop the simulators' notes that are no fault of the sources
    # Icarus notes that an always_comb block with a constant part select is sensitive to the whole vector, and
    # Verilator that the model's comparator delay is not a constant.
    quiet = ("sorry: constant selects", "ZERODLY", "INITIALDLY", "- V e r i l a t i o n", "- Verilator:")
    notes = [line for line in output.splitlines()
             if line.strip() and not line.startswith(" ") and not any(mark in line for mark in quiet)]
    if done.returncode != 0 or not program.exists():
        raise ModelError(f"{command[0]} failed on the model bench: " + "; ".join(notes[:5]))
    return program


def write_parameters(path, parameters):
    """One 'name value' line a parameter, in SI units, at full precision."""
    lines = []
    for name in sorted(parameters):
        value = parameters[name]
        if not isinstance(name, str) or not NAME.match(name):
            raise ModelError(f"not a model parameter name: {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} has no finite value: {value!r}")
        lines.append(f"{name} {value!r}" if isinstance(value, float) else f"{name} {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def job_counts(job):
    """The trims and the conversions that a job asks for; a line that the harness would not take is an error."""
    trims, conversions = 0, 0
    for line in job:
        matches = [pattern.match(line) for pattern in JOB_LINES]
        match = next((found for found in matches if found), None)
        if match is None:
            raise ModelError(f"not a job line: {line!r}")
        if line == "trim":
            trims += 1
        elif line.startswith("trim_in") and int(match[1]) >= WORD_LIMIT:
            raise ModelError(f"a trim word has 25 bits: {line!r}")
        elif line.startswith("convert"):
            conversions += 1
        elif line.startswith("sine"):
            if int(match[3]) < 1:
                raise ModelError(f"a sine needs at least one point: {line!r}")
            conversions += int(match[3])
    return trims, conversions


def write_job(path, job):
    job_counts(job)
    Path(path).write_text("\n".join(job) + "\n")


def parse(text, trims, conversions):
    """Trim words with their lengths in clock cycles, codes with their residues and the cycle count of an out file;
    anything else is an error."""
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        raise ModelError("the model run did not finish: no 'done' line at the end")
    words, lengths, codes, cycles = [], [], [], []
    for number, line in enumerate(lines[:-1], 1):
        if found := TRIM_LINE.match(line):
            if int(found[1]) >= WORD_LIMIT:
                raise ModelError(f"line {number}: trim word {found[1]} has more than 25 bits")
            words.append(int(found[1]))
        elif found := TRIM_CYCLES_LINE.match(line):
            if len(lengths) != len(words) - 1:
                raise ModelError(f"line {number}: a trim length that follows no trim word")
            lengths.append(int(found[1]))
        elif found := CODE_LINE.match(line):
            if int(found[1]) >= CODES:
                raise ModelError(f"line {number}: code {found[1]} has more than 10 bits")
            codes.append((int(found[1]), float(found[2])))
        elif found := CYCLES_LINE.match(line):
            cycles.append(int(found[1]))
        else:
            raise ModelError(f"line {number} of the model's output is garbled: {line!r}")
    if len(words) != trims or len(lengths) != trims or len(codes) != conversions or len(cycles) != 1:
        raise ModelError(f"the model gave {len(words)} trim words, {len(lengths)} trim lengths, {len(codes)} codes and "
                         f"{len(cycles)} cycle counts for {trims} trims and {conversions} conversions")
    return {"trim_outs": words, "trim_out": words[-1] if words else None, "trim_cycles": lengths, "codes": codes,
            "cycles": cycles[0]}


def run(program, folder, parameters, job):
    """Run one job on the model with these parameters and return its results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trims, conversions = job_counts(job)
    params_path, job_path, out_path = folder / "model.params", folder / "model.job", folder / "model.out"
    write_parameters(params_path, parameters)
    write_job(job_path, job)
    if out_path.exists():
        out_path.unlink()

    simulate.progress(f"model: {trims} trims and {conversions} conversions in {folder}")
    started = time.monotonic()
    launcher = ["vvp", "-n"] if Path(program).suffix == ".vvp" else []
    done = subprocess.run([*launcher, str(program), f"+params={params_path}", f"+job={job_path}", f"+out={out_path}"],
                          capture_output=True, text=True)
    elapsed = time.monotonic() - started
    output = done.stdout + done.stderr
    (folder / "model.log").write_text(output)
    stops = [line for line in output.splitlines() if re.search(r"\b(FATAL|ERROR|watchdog)\b", line, re.I)]
    if done.returncode != 0 or stops:
        detail = "; ".join(stops[:3]) or f"exit code {done.returncode}"
        raise ModelError(f"the model run failed: {detail}; see {folder / 'model.log'}")
    if not out_path.exists():
        raise ModelError(f"the model run wrote no {out_path.name}")

    results = parse(out_path.read_text(), trims, conversions)
    results["seconds"] = elapsed
    simulate.progress(f"model: {len(results['codes'])} codes and {results['cycles']} clock cycles in {elapsed:.1f} s")
    return results
