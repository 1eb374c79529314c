"""huscal switch stress bench"""

import re

import measure
import simulate
import stress

FRAME = 1e-6
PERIOD = 62.5e-9
EDGE_15 = 10e-9
EDGE_0 = 72.5e-9
RISE = 100e-12
SOURCE_OHMS = 1e3
UNIT = 2.15e-15
PLATES = range(10, -1, -1)
LIMIT = 1.65

# Input at the two ends of full scale, one level a frame
# A high input lifts the boosted gate furthest, and a low one dips below VSS.
LEVELS = [1.05, -0.05, 1.05]

# Code of each frame, C9 first
CODES = [0b10110100101, 0b01001011010, 0b11111111111]


def edge(frame, index):
    """Rising edge of CLK in a frame: edge 15 of the frame before, then edges 0 to 14."""
    if index == 15:
        return frame * FRAME + EDGE_15
    return frame * FRAME + EDGE_0 + index * PERIOD


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def line_source(name, changes, start):
    """A logic line through 200 ohm, starting at start and taking each (time, level) with a 100 ps edge."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        points += [(time, level), (time + RISE, new)]
        level = new
    return [f"V{name} {name}s 0 {pwl(points)}", f"R{name} {name}s {name} 200"]


def deck(where, pairs):
    frames = range(len(LEVELS))
    high, low = "{vdd}", "0"
    sources = []

    # Frame timing of the logic
    # RST and PRE rise at edge 15, SMP at edge 0 as PRE falls, RST falls at edge 3 and SMP at edge 4, where
    # HOLD rises and the plates take the frame's code.
    sources += line_source("rst", [(t, v) for f in frames for t, v in ((edge(f, 15), high), (edge(f, 3), low))], low)
    sources += line_source("pre", [(t, v) for f in frames for t, v in ((edge(f, 15), high), (edge(f, 0), low))], low)
    sources += line_source("smp", [(t, v) for f in frames for t, v in ((edge(f, 0), high), (edge(f, 4), low))], low)
    sources += line_source("hold", [(t, v) for f in frames for t, v in ((edge(f, 15), low), (edge(f, 4), high))],
                           high)
    for bit in PLATES:
        changes = [(edge(f, 4), high if CODES[f] >> bit & 1 else low) for f in frames]
        sources += line_source(f"d{bit}", changes, low)

    # Input through the source resistance, each level arriving as tracking starts
    points = [(0.0, LEVELS[0])]
    for frame in frames[1:]:
        points += [(edge(frame, 0), LEVELS[frame - 1]), (edge(frame, 0) + RISE, LEVELS[frame])]
    sources += [f"VINS vins 0 {pwl(points)}", f"RIN vins vin {SOURCE_OHMS:g}"]

    # Array as ideal capacitors
    # Each plate couples to X with its weight in units, the dummy with one. K hangs on X through CA with the
    # cal array and its bottom plates below it.
    array = [f"CB{bit} b{bit} x {UNIT * (1 << max(bit - 1, 0)):.4e}" for bit in PLATES]
    array += [f"CA x k {78 * UNIT:.4e}", f"CK k 0 {78 * UNIT:.4e}", "CX x 0 100f"]

    plates = " ".join(f"b{bit}" for bit in PLATES)
    codes = " ".join(f"d{bit}" for bit in PLATES)
    stop = len(LEVELS) * FRAME
    measures = [line for name, first, second in pairs
                for line in (f"let across_{name} = abs({stress.across(first, second)})",
                             f"meas tran stress_{name} max across_{name}")]
    return "\n".join([
        f"* huscal switch stress at {where['name']}",
        f'.include "{where["header"]}"', f'.include "{where["netlist"]}"', "",
        "* Supplies", "VDD vdd 0 {vdd}", "VREFS vrefs 0 {vref}", "RREF vrefs vref 20", "CREF vref 0 200p", "",
        "* Logic lines and input", *sources, "",
        "* One side of the front end",
        f"XBOOT vdd 0 smp vin {plates} huscal_boot",
        f"XSW vdd 0 vref vcm smp rst hold pre {codes} {plates} x k huscal_cdac_sw",
        "XVCM vdd 0 vcm huscal_vcm", *array, "",
        ".control", "save " + " ".join(f"v({net})" for net in stress.saved(pairs)),
        f"tran 20p {stop:.6e}", *measures, ".endc", "", ".end", ""])


def pairs_of_deck():
    boot_nets = ["vdd", "0", "smp", "vin", *(f"b{bit}" for bit in PLATES)]
    switch_nets = ["vdd", "0", "vref", "vcm", "smp", "rst", "hold", "pre", *(f"d{bit}" for bit in PLATES),
                   *(f"b{bit}" for bit in PLATES), "x", "k"]
    pairs = stress.cell_pairs("boot", "huscal_boot", "xboot", stress.instance_ports("huscal_boot", boot_nets))
    pairs += stress.cell_pairs("reset", "huscal_cdac_sw", "xsw", stress.instance_ports("huscal_cdac_sw", switch_nets),
                               prefix="xmr")
    return pairs


def main():
    where = simulate.corner()
    pairs = pairs_of_deck()
    simulate.progress(f"{len(pairs)} terminal pairs over {len(LEVELS)} frames")
    output = simulate.run(where, "switch_stress", deck(where, pairs))
    names = [f"stress_{name}" for name, _, _ in pairs]
    found = measure.values(output, names)
    moments = {name.lower(): float(time) for name, time in
               re.findall(r"(?m)^\s*(stress_\w+)\s*=\s*\S+\s+at=\s*(\S+)", output)}

    # Worst pair of each device
    devices = {}
    for name in names:
        devices.setdefault(name[len("stress_"):].rsplit("_", 1)[0], []).append(name)
    for device, group in devices.items():
        name = stress.largest(found, group)
        when = moments.get(name.lower())
        if when is None:
            raise measure.MeasureError(f"ngspice gave no time for {name}")
        frame = int(when // FRAME)
        phase = (when - frame * FRAME - EDGE_0) / PERIOD
        print(f"note: {device} {name.rsplit('_', 1)[1]} {found[name]:.4f} V in frame {frame}, "
              f"{phase:.2f} cycles after edge 0")

    # Pairs over the kit's limit
    over = sorted((name for name in names if found[name] > LIMIT), key=found.get, reverse=True)
    print(f"note: {len(over)} of {len(names)} pairs above {LIMIT} V" + (":" if over else ""))
    for name in over:
        print(f"note:   {name[len('stress_'):]} {found[name]:.4f} V")

    # Largest of each group, without the bulk terminal, and overall
    for group in ("boot", "reset"):
        largest = stress.largest(found, [name for name in names if name.startswith(f"stress_{group}_")])
        print(f"{group}_stress_v = {found[largest]:.4f}")
    channel = stress.largest(found, [name for name in names if not name.endswith(stress.BULK)])
    print(f"note: largest without the bulk terminal on {channel[len('stress_'):]}")
    print(f"channel_stress_v = {found[channel]:.4f}")
    largest = stress.largest(found, names)
    print(f"note: largest terminal-pair voltage on {largest[len('stress_'):]}")
    print(f"stress_v = {found[largest]:.4f}")


if __name__ == "__main__":
    simulate.bench_main("switch_stress", main)
