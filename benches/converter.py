"""huscal converter bench"""

import measure
import simulate
from simulate import FIRST_EDGE, PERIOD, bus

FRAME = 16
LEVELS = 8
SOURCE_OHMS = 1e3
INPUT_EDGE = 10e-9
COMMON_MODE = 0.5
CORE = "xdut.xcore"
PLATES = range(11)


def stress_pairs():
    """Gate and terminal of every sampling switch and reset switch, one name a pair."""
    pairs = []
    for side, source in (("p", "inp"), ("n", "inn")):
        gate = f"{CORE}.xboot{side}.g"
        pairs.append((f"sample_{side}_in", gate, source))
        pairs += [(f"sample_{side}_{plate}", gate, f"{CORE}.b{side}{plate}") for plate in PLATES]
        reset = f"{CORE}.xsw{side}.gr"
        pairs += [(f"reset_{side}_{node}", reset, f"{CORE}.{node}{side}") for node in ("x", "k")]
        pairs.append((f"reset_{side}_vcm", reset, f"{CORE}.vcm"))
    return pairs


def edge(index):
    return FIRST_EDGE + index * PERIOD


def input_sources(levels, vref):
    """PWL inputs: a warm-up frame at the first level, then one level a frame, stepping as tracking starts."""
    steps = [levels[0]] + list(levels)
    points = {"p": [(0.0, COMMON_MODE + steps[0] / 2)], "n": [(0.0, COMMON_MODE - steps[0] / 2)]}
    for frame in range(1, len(steps)):
        start = edge(FRAME * frame)
        for side, sign in (("p", 1), ("n", -1)):
            points[side].append((start, COMMON_MODE + sign * steps[frame - 1] / 2))
            points[side].append((start + INPUT_EDGE, COMMON_MODE + sign * steps[frame] / 2))
    return {side: " ".join(f"{time:.6e} {volts:.6f}" for time, volts in pairs) for side, pairs in points.items()}


def deck(where, levels):
    frames = len(levels) + 1
    stop = edge(FRAME * frames - 1) + 40e-9
    sources = input_sources(levels, where["vref"])
    lines = [f"* huscal converter at {where['name']}", *simulate.includes(where), "",
             *simulate.supplies_and_clock(),
             "* Eight-level pattern through 1 kohm a side",
             f"VINPS inps 0 PWL({sources['p']})", f"RINP inps inp {SOURCE_OHMS:g}",
             f"VINNS inns 0 PWL({sources['n']})", f"RINN inns inn {SOURCE_OHMS:g}", "",
             "* Trim pins held low",
             "VTRIM tlow 0 0", "VMODE tmode 0 0", "",
             "XDUT vdd 0 vref inp inn clk rst_n tmode",
             "+ " + " ".join(["tlow"] * 25),
             f"+ {bus('data', 9)} dvalid huscal", "",
             "* Start from the reset state, not from an operating point",
             simulate.initial_conditions(CORE), "",
             ".control",
             f"save {' '.join(f'v(data{bit})' for bit in range(10))} v(dvalid) i(vdds) i(vrefs)",
             "save " + " ".join(sorted({f"v({node})" for _, gate, terminal in stress_pairs() for node in (gate, terminal)})),
             f"tran 0.5n {stop:.6e} uic"]
    for frame in range(1, frames):
        sample = edge(FRAME * frame + 15) + PERIOD / 2
        lines.append(f"meas tran valid_{frame} find v(dvalid) at={sample:.6e}")
        lines += [f"meas tran bit_{frame}_{bit} find v(data{bit}) at={sample:.6e}" for bit in range(10)]
    start, end = edge(FRAME), edge(FRAME * frames)
    lines += [f"meas tran supply_current avg i(vdds) from={start:.6e} to={end:.6e}",
              f"meas tran reference_current avg i(vrefs) from={start:.6e} to={end:.6e}",
              *[f"let stress_{name} = vecmax(abs(v({gate}) - v({terminal})))" for name, gate, terminal in stress_pairs()],
              *[f"print stress_{name}" for name, _, _ in stress_pairs()],
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    where = simulate.corner()
    levels, targets = measure.pattern(LEVELS, where["vref"])
    ideal = [measure.ideal_code(level, where["vref"]) for level in levels]
    output = simulate.run(where, "converter", deck(where, levels), minutes=35)

    names = [f"valid_{frame}" for frame in range(1, LEVELS + 1)]
    names += [f"bit_{frame}_{bit}" for frame in range(1, LEVELS + 1) for bit in range(10)]
    stresses = [f"stress_{name}" for name, _, _ in stress_pairs()]
    found = measure.values(output, names + ["supply_current", "reference_current"] + stresses)
    codes = []
    for frame in range(1, LEVELS + 1):
        if measure.word([found[f"valid_{frame}"]], where["vdd"]) != 1:
            raise measure.MeasureError(f"no DVALID for conversion {frame}")
        codes.append(measure.word([found[f"bit_{frame}_{bit}"] for bit in range(9, -1, -1)], where["vdd"]))
    result = measure.static_errors(codes, ideal)
    power = measure.power_uw([(where["vdd"], -found["supply_current"]), (where["vref"], -found["reference_current"])])

    print("note: trim pins held at zero; the pattern converts untrimmed")
    for level, target, code in zip(levels, targets, codes):
        print(f"note: input {level * 1e3:+.2f} mV ideal {target} code {code}")
    for name in ("code_error_lsb", "offset_lsb", "gain_lsb"):
        print(f"{name} = {result[name]:.4f}")
    print(f"power_uw = {power:.3f}")
    worst = max(stresses, key=lambda name: found[name])
    print(f"note: largest gate-to-terminal voltage on {worst[len('stress_'):]}")
    print(f"gate_stress_v = {found[worst]:.4f}")


if __name__ == "__main__":
    simulate.bench_main("converter", main)
