"""huscal mode entry bench"""

import re

import measure
import simulate
import stress
from simulate import PERIOD, bus

MACRO = "xdut"
CORE = "xdut.xcore"
TRIM_PINS = 25
SOURCE_OHMS = 1e3
CAL_PLATES = range(20)

# Trim word with set plates on both sides
# C5, C7 and C9 are positive, so their P plates sample, and C6 and C8 negative, so their N plates do. C7's P array
# and C8's N array include their 8-unit plates.
CODES = [5, -6, 9, -11, 7]

# Frame phases of the mode changes, in rising edges of CLK from the first frame
# The sequencer measures 160 edges after the power-up reset, so the trim mode comes first. TRIM_MODE passes two
# flops, and each measurement starts with a 32-cycle preset, so the second drop lands in role A's search.
TRIM_RAISE = 150.5
TRIM_DROPS = [(164.5, 172.5), (212.5, None)]
RESET_PHASES = [222.3, 227.3, 242.3, 261.3]
RESET_LOW = 2.5
END_EDGE = 270


def edge(index):
    return simulate.first_edge() + index * PERIOD


def trim_word(codes):
    return sum(measure.trim_bits(code) << (5 * cap) for cap, code in enumerate(codes))


def selected(codes):
    """The cal plates that sample, as (side, bit): each magnitude bit on the side of its code's sign."""
    plates = []
    for cap, code in enumerate(codes):
        side = "p" if code > 0 else "n"
        plates += [(side, measure.CAL_BITS * cap + bit) for bit in range(measure.CAL_BITS) if abs(code) >> bit & 1]
    return plates


def mode_source():
    """TRIM_MODE: raised once, then dropped and raised again at the listed edges."""
    points = [(0.0, "0"), (edge(TRIM_RAISE), "0"), (edge(TRIM_RAISE) + 100e-12, "{vdd}")]
    for drop, rise in TRIM_DROPS:
        points += [(edge(drop), "{vdd}"), (edge(drop) + 100e-12, "0")]
        if rise is not None:
            points += [(edge(rise), "0"), (edge(rise) + 100e-12, "{vdd}")]
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def stress_pairs():
    """Two nets whose voltage is checked, one name a pair: every terminal pair of every device of the bootstrapped
    switches and reset gate generators, and the gate of each device of the cal plates' sampling switches against
    its two ends."""
    pairs = stress.macro_pairs(MACRO)
    for side in ("p", "n"):
        cell = f"{CORE}.xcal.xcal{side}"
        for bit in CAL_PLATES:
            inner = f"{cell}.xb{bit}"
            select, inverse = f"{MACRO}.sel{side}{bit}", f"{inner}.selb"
            plate = f"{CORE}.c{side}{bit}"
            devices = [("sn1", select, "inp", f"{inner}.sa"), ("sn2", f"{cell}.smpr", f"{inner}.sa", f"{inner}.sb"),
                       ("sn3", select, f"{inner}.sb", plate), ("sp1", inverse, "inp", f"{inner}.sa"),
                       ("sp2", f"{cell}.smprb", f"{inner}.sa", f"{inner}.sb"), ("sp3", inverse, f"{inner}.sb", plate)]
            for device, gate, first, second in devices:
                pairs += [(f"cal_{side}{bit}_{device}_{end}", gate, terminal)
                          for end, terminal in (("a", first), ("b", second))]
    return pairs


def moments(output):
    """The time at which each measured maximum was found."""
    return {name.lower(): float(value) for name, value in
            re.findall(r"(?m)^\s*(\w+)\s*=\s*\S+\s+at=\s*(\S+)", output)}


def deck(where, word):
    pulses = [(edge(phase), edge(phase + RESET_LOW)) for phase in RESET_PHASES]
    return "\n".join([
        f"* huscal mode entries at {where['name']}", *simulate.includes(where), "",
        *simulate.supplies_and_clock(pulses=pulses),
        "* Full-scale input through 1 kohm a side",
        "VINPS inps 0 1.0", f"RINP inps inp {SOURCE_OHMS:g}",
        "VINNS inns 0 0", f"RINN inns inn {SOURCE_OHMS:g}", "",
        "* Trim word with set plates on both sides",
        *[f"VTRIM{pin} trim{pin} 0 {{vdd}}" if word >> pin & 1 else f"VTRIM{pin} trim{pin} 0 0"
          for pin in range(TRIM_PINS)], "",
        "* Trim mode raised, dropped mid-measurement and raised again",
        f"VMODE tmodes 0 PWL({mode_source()})", "RMODE tmodes tmode 50", "",
        "XDUT vdd 0 vref inp inn clk rst_n tmode",
        f"+ {bus('trim', TRIM_PINS - 1)}",
        f"+ {bus('data', 9)} dvalid",
        f"+ {bus('trim_out', TRIM_PINS - 1)} trim_done huscal", "",
        ".end", ""])


def main():
    where = simulate.corner()
    word = trim_word(CODES)
    plates = selected(CODES)
    pairs = stress_pairs()
    stop = edge(END_EDGE)
    simulate.progress(f"trim word {word:#09x}, codes C5 to C9 {CODES}, {len(plates)} cal plates sampling, "
                      f"{stop * 1e6:.2f} us")

    session = simulate.Session(where, "mode_entry", deck(where, word))
    saved = [f"v({node})" for node in stress.saved(pairs)]
    session.command([f"save v({MACRO}.smp) v({MACRO}.rst) v(tmode) v(rst_n) " + " ".join(saved),
                     f"tran 2n {stop:.6e} uic"])
    lines = [line for name, first, second in pairs
             for line in (f"let across_{name} = abs({stress.across(first, second)})",
                          f"meas tran stress_{name} max across_{name}")]
    lines += [f"let plate_{side}{bit} = vecmax(v({CORE}.c{side}{bit}))" for side, bit in plates]
    lines += [f"print plate_{side}{bit}" for side, bit in plates]
    output = session.command(lines)
    session.close()

    stresses = [f"stress_{name}" for name, _, _ in pairs]
    found = measure.values(output, stresses + [f"plate_{side}{bit}" for side, bit in plates])

    # Check that the set plates sampled the input
    lowest = min(found[f"plate_{side}{bit}"] for side, bit in plates)
    print(f"note: {len(plates)} set cal plates, the lowest of their highest voltages {lowest:.4f} V")
    if lowest < 0.9:
        raise measure.MeasureError(f"a set cal plate never rose above {lowest:.3f} V, so it never sampled the input")

    # Worst device of each group and overall
    for group in ("boot", "reset", "cal"):
        largest = stress.largest(found, [name for name in stresses if name.startswith(f"stress_{group}_")])
        print(f"note: {group} devices: largest terminal-pair voltage {found[largest]:.4f} V on "
              f"{largest[len('stress_'):]}")
    # Bind gate, drain and source; the bulk pairs of the bootstrapped switches stand on the pending list
    bulk = stress.largest(found, stresses)
    print(f"note: largest terminal-pair voltage, bulk included, {found[bulk]:.4f} V on {bulk[len('stress_'):]}")
    largest = stress.largest(found, [name for name in stresses if not name.endswith(stress.BULK)])
    when = moments(output).get(largest)
    if when is None:
        raise measure.MeasureError(f"ngspice gave no time for {largest}")
    cycle = (when - simulate.first_edge()) / PERIOD
    print(f"note: largest without the bulk terminal on {largest[len('stress_'):]}, at {when * 1e6:.4f} us "
          f"({cycle:.2f} clock cycles after edge 0)")
    print(f"gate_stress_v = {found[largest]:.4f}")


if __name__ == "__main__":
    simulate.bench_main("mode_entry", main)
