"""huscal MSB trim bench"""

import argparse
import re

import measure
import simulate
from simulate import FIRST_EDGE, PERIOD, bus

CYCLES = 28
ARRAY = "c.xcore.xarray.xside{side}"
MAIN = {10: 512, 9: 256, 8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
CAL = {3: 8, 2: 4, 1: 2, 0: 1}
COUPLING = {64: 64, 8: 8, 4: 4, 2: 2}


def sums():
    """ngspice lines that add up the sample's capacitances: C9, its lower group, its cal array, node K and CA."""
    lines = []
    for side in ("p", "n"):
        array = ARRAY.format(side=side)
        groups = {
            "main": [(f"{array}.xm10", 512)],
            "lower": [(f"{array}.xm{index}", size) for index, size in MAIN.items() if index < 10],
            "cal": [(f"{array}.xk{16 + bit}", size) for bit, size in CAL.items()],
            "knode": [(f"{array}.xk{4 * cap + bit}", size) for cap in range(5) for bit, size in CAL.items()],
            "coupling": [(f"{array}.xa{size}", size) for size in COUPLING],
        }
        for name, members in groups.items():
            total = f"{name}_{side}"
            lines.append(f"let {total} = 0")
            lines += [f"let {total} = {total} + @{unit}[capacitance]" for path, size in members for unit in measure.unit_names(path, size)]
        lines.append(f"let knode_{side} = knode_{side} + @{array}.cwk[capacitance]")
        lines += [f"print {name}_{side}" for name in groups]
    return lines


def core_lines(offset_mv):
    """huscal_core as built, or a copy whose comparator has the threshold of one input device shifted."""
    if not offset_mv:
        return [], "huscal_core"
    comparator = (simulate.ROOT / "cells" / "huscal_comp.spice").read_text()
    core = (simulate.ROOT / "cells" / "huscal.spice").read_text()
    comparator_body = re.search(r"(?ms)^\.subckt huscal_comp\b.*?^\.ends\b[^\n]*", comparator)
    core_body = re.search(r"(?ms)^\.subckt huscal_core\b.*?^\.ends huscal_core\b", core)
    device = re.compile(r"(?m)^XMIP (\S+) INP ")
    if not comparator_body or not device.search(comparator_body[0]) or not core_body or " huscal_comp\n" not in core_body[0]:
        raise simulate.BenchError("the comparator's input device or its instance was not found, so no offset can be forced")

    # Shift the threshold of XMIP by a source in series with its gate
    shifted = device.sub(f"VSHIFT INP INP_SHIFTED {offset_mv}m\nXMIP \\1 INP_SHIFTED ", comparator_body[0])
    shifted = shifted.replace("huscal_comp", "huscal_comp_offset")
    variant = core_body[0].replace(" huscal_comp\n", " huscal_comp_offset\n").replace("huscal_core", "huscal_core_offset")
    return (shifted + "\n" + variant).split("\n"), "huscal_core_offset"


def deck(where, offset_mv):
    stop = FIRST_EDGE + CYCLES * PERIOD
    extra, core = core_lines(offset_mv)
    lines = [f"* huscal C9 trim at {where['name']}", *simulate.includes(where), *extra, "",
             *simulate.supplies_and_clock(),
             "* Measure C9 with no codes on the lower capacitors",
             "VHIGH high 0 {vdd}", "VLOW low 0 0",
             "VINP inp 0 0.5", "VINN inn 0 0.5", "",
             "XCORE vdd 0 vref inp inn smp rst hold pre clkc",
             f"+ {bus('dp', 10)}", f"+ {bus('dn', 10)}", f"+ {bus('calp', 19)}", f"+ {bus('caln', 19)} dout {core}",
             "XLOGIC clk rst_n high high low low dout",
             "+ " + " ".join(["low"] * 25),
             "+ smp rst hold pre clkc",
             f"+ {bus('dp', 10)}", f"+ {bus('dn', 10)}", f"+ {bus('calp', 19)}", f"+ {bus('caln', 19)}",
             f"+ {bus('data', 9)} dvalid",
             f"+ {bus('rawa', 4)} {bus('rawb', 4)} {bus('md', 5)} {bus('mc', 4)} mdone huscal_ctrl", "",
             "* Start from the reset state, not from an operating point",
             simulate.initial_conditions("xcore"), "",
             ".control",
             "save v(mdone) " + " ".join(f"v(mc{bit}) v(rawa{bit}) v(rawb{bit})" for bit in range(5)),
             f"tran 0.5n {stop:.6e} uic"]
    read = stop - PERIOD / 4
    lines.append(f"meas tran done find v(mdone) at={read:.6e}")
    lines += [f"meas tran {name}_{bit} find v({name}{bit}) at={read:.6e}" for name in ("mc", "rawa", "rawb") for bit in range(5)]
    lines += [*sums(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(where, output):
    names = ["done"] + [f"{name}_{bit}" for name in ("mc", "rawa", "rawb") for bit in range(5)]
    found = measure.values(output, names)
    if measure.word([found["done"]], where["vdd"]) != 1:
        raise measure.MeasureError("the measurement engine never finished")
    word = {name: measure.word([found[f"{name}_{bit}"] for bit in range(4, -1, -1)], where["vdd"]) for name in ("mc", "rawa", "rawb")}
    return measure.sign_magnitude(word["mc"]), measure.signed(word["rawa"], 5), measure.signed(word["rawb"], 5)


def expected(output):
    """The C9 code that the sample's capacitances call for, and C9's excess over the lower group in fF."""
    names = [f"{name}_{side}" for side in ("p", "n") for name in ("main", "lower", "cal", "knode", "coupling")]
    found = measure.values(output, names)
    main = [found[f"main_{side}"] for side in ("p", "n")]
    lower = [found[f"lower_{side}"] for side in ("p", "n")]
    weight = [measure.cal_weight(found[f"cal_{side}"] / 15, found[f"coupling_{side}"], found[f"knode_{side}"]) for side in ("p", "n")]
    code = measure.trim_code(main, lower, sum(weight) / 2)
    excess = ((main[0] - lower[0]) + (main[1] - lower[1])) / 2
    return code, excess * 1e15


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", type=float, default=0.0,
                        help="also run with this comparator offset and print how far the code moves")
    arguments = parser.parse_args()
    where = simulate.corner()

    output = simulate.run(where, "msb_trim", deck(where, 0.0), minutes=20)
    code, raw_a, raw_b = measured(where, output)
    target, excess = expected(output)
    print(f"note: raw results A {raw_a} B {raw_b}, code {code}, computed {target:+.2f}")
    print(f"code_gap = {abs(code - target):.3f}")
    print(f"c9_excess_ff = {excess:.4f}")
    print(f"c9_code = {code}")

    if arguments.offset_mv:
        shifted = simulate.run(where, "msb_trim_offset", deck(where, arguments.offset_mv), minutes=20)
        moved, raw_a, raw_b = measured(where, shifted)
        print(f"note: with {arguments.offset_mv} mV offset raw A {raw_a} B {raw_b}, code {moved}")
        print(f"offset_code_move = {abs(moved - code)}")


if __name__ == "__main__":
    simulate.bench_main("msb_trim", main)
