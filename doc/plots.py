"""huscal datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PERIOD_NS = 62.5
SEED = re.compile(r"^note: seed (\d+): .*SNDR ([-0-9.]+) dB trimmed, ([-0-9.]+) dB untrimmed", re.M)
SWEEP = re.compile(r"^(input_mv|decide_ns)_(\d+)\s*=\s*([-+0-9.eE]+)", re.M)
LEVEL = re.compile(r"^note: input ([-+0-9.]+) mV ideal (\d+) code (\d+) residue error", re.M)


class PlotError(Exception):
    pass


def figure(width=5.0, height=3.4):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def sndr(runs, out):
    """SNDR of every model seed before and after the trim, sorted, one pair of lines a corner."""
    fig, axes = figure()
    drawn = 0
    for corner in CORNERS:
        log = runs / "model" / corner / "command.log"
        if not log.exists():
            print(f"plots: no model run at {corner} in {runs}")
            continue
        seeds = SEED.findall(log.read_text())
        if not seeds:
            raise PlotError(f"{log} holds no seed lines")
        trimmed = sorted(float(after) for _, after, _ in seeds)
        untrimmed = sorted(float(before) for _, _, before in seeds)
        share = [100 * (index + 1) / len(seeds) for index in range(len(seeds))]
        axes.plot(trimmed, share, color=COLOURS[corner], label=f"{corner}, trimmed")
        axes.plot(untrimmed, share, color=COLOURS[corner], linestyle="--", label=f"{corner}, untrimmed")
        drawn += 1
    if not drawn:
        raise PlotError(f"no model run under {runs}")
    axes.axvline(56, color="black", linewidth=0.8)
    axes.text(56.1, 50, "56 dB", fontsize=8)
    axes.set_xlabel("SNDR (dB)")
    axes.set_ylabel("seeds at or below (%)")
    axes.set_title("Model, 100 mismatch seeds", fontsize=10)
    axes.legend(fontsize=7)
    save(fig, out / "sndr_seeds.png")


def waveform(runs, out, corner="tt", frame=7):
    """X of one conversion of the eight-level pattern, with the trial edges."""
    folder = runs / "converter" / corner
    data = folder / "x_difference.txt"
    if not data.exists():
        raise PlotError(f"{data} is missing: the converter run wrote no X")
    levels = LEVEL.findall((folder / "command.log").read_text())
    if len(levels) <= frame - 3:
        raise PlotError(f"{folder / 'command.log'} holds {len(levels)} levels")
    level, ideal, code = levels[frame - 3]
    times, values = [], []
    for line in data.read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 2:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    if not times:
        raise PlotError(f"{data} holds no samples")

    # Frame edges as the converter bench places them
    first_edge = PERIOD_NS / 2 + 3 * PERIOD_NS
    start = first_edge + 16 * frame * PERIOD_NS
    window = [(t * 1e9 - start, v * 1e3) for t, v in zip(times, values) if start <= t * 1e9 <= start + 16 * PERIOD_NS]
    fig, axes = figure(5.6, 3.2)
    axes.plot([t for t, _ in window], [v for _, v in window], color="tab:blue", linewidth=1)
    for cycle in range(16):
        axes.axvline(cycle * PERIOD_NS, color="grey", linewidth=0.4)
    axes.set_xlabel("time from edge 0 of the frame (ns)")
    axes.set_ylabel("XP - XN (mV)")
    axes.set_title(f"Transistors, {corner}: input {float(level):+.1f} mV, code {code} (ideal {ideal})", fontsize=10)
    save(fig, out / "converter_x.png")


def comparator(runs, out):
    """Decision time against input at each corner."""
    fig, axes = figure()
    drawn = 0
    for corner in CORNERS:
        log = runs / "comp_sweep" / corner / "run.log"
        if not log.exists():
            print(f"plots: no comparator sweep at {corner} in {runs}")
            continue
        found = {}
        for kind, index, value in SWEEP.findall(log.read_text()):
            found.setdefault(int(index), {})[kind] = float(value)
        points = sorted((entry["input_mv"], entry["decide_ns"]) for entry in found.values()
                        if {"input_mv", "decide_ns"} <= entry.keys())
        if len(points) < 3:
            raise PlotError(f"{log} holds {len(points)} decisions")
        axes.semilogx([x for x, _ in points], [y for _, y in points], marker="o", markersize=3,
                      color=COLOURS[corner], label=corner)
        drawn += 1
    if not drawn:
        raise PlotError(f"no comparator sweep under {runs}")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("CLKC to DOUT (ns)")
    axes.set_title("Schematic comparator, after a decision of the opposite sign", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, out / "comparator_decision.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the run folders of a sign-off run")
    parser.add_argument("runs", nargs="?", default="build/signoff/huscal/spec",
                        help="folder with one folder a bench, as signoff run leaves it")
    parser.add_argument("--sweep", default="build/comp-sweep/spec",
                        help="run folders of the comparator sweep, which no row of the sign-off uses (make comp-sweep)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    runs, out = Path(arguments.runs), Path(arguments.out)
    try:
        sndr(runs, out)
        waveform(runs, out)
        comparator(Path(arguments.sweep), out)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
