"""huscal MSB trim bench"""

import argparse

import measure
import simulate
from simulate import PERIOD, bus

WAIT_EDGES = 96
PRESET_HOLD = 31
CYCLES = 28 + PRESET_HOLD
CORE = "xcore"


def edge(index):
    return simulate.first_edge(WAIT_EDGES) + index * PERIOD


def deck(where, offset_mv):
    extra, core, _ = simulate.offset_variant(offset_mv)
    return "\n".join([
        f"* huscal C9 trim at {where['name']}", *simulate.includes(where), *extra, "",
        *simulate.supplies_and_clock(WAIT_EDGES),
        "* Measure C9 with no codes on the lower capacitors, no cal plate sampling and no dither, as in trim mode",
        "VHIGH high 0 {vdd}", "VLOW low 0 0",
        "VINP inp 0 0.5", "VINN inn 0 0.5", "",
        f"XCORE vdd 0 vref inp inn smp rst hold pre clkc",
        f"+ {bus('dp', 10)}", f"+ {bus('dn', 10)}", f"+ {bus('calp', 19)}", f"+ {bus('caln', 19)}",
        "+ " + " ".join(["low"] * 40) + " dout",
        f"+ low low low {core}",
        "XLOGIC clk rst_n high high low low dout",
        "+ " + " ".join(["low"] * 25),
        "+ smp rst hold pre clkc",
        f"+ {bus('dp', 10)}", f"+ {bus('dn', 10)}", f"+ {bus('calp', 19)}", f"+ {bus('caln', 19)}",
        f"+ {bus('data', 9)} dvalid",
        f"+ {bus('rawa', 4)} {bus('rawb', 4)} {bus('md', 5)} {bus('mc', 4)} mdone huscal_ctrl", "",
        ".end", ""])


def measurements():
    """Control lines that read the engine's results, and VCM where each role releases its reset."""
    read = edge(CYCLES) - PERIOD / 4
    lines = [f"meas tran done find v(mdone) at={read:.6e}"]
    lines += [f"meas tran {name}_{bit} find v({name}{bit}) at={read:.6e}" for name in ("mc", "rawa", "rawb") for bit in range(5)]
    releases = (("a", PRESET_HOLD + 2), ("b", PRESET_HOLD + 10))
    lines += [f"meas tran vcm_{role} find v({CORE}.vcm) at={edge(index):.6e}" for role, index in releases]
    return lines


def simulate_trim(where, offset_mv, name):
    """One trim of C9 from power-up, and the code that this die's capacitances call for."""
    session = simulate.Session(where, name, deck(where, offset_mv))
    capacitors = simulate.array_capacitors(where, session, f"{CORE}.xarray")
    session.command(["save v(mdone) v(xcore.vcm) " + " ".join(f"v(mc{bit}) v(rawa{bit}) v(rawb{bit})" for bit in range(5)),
                     f"tran 0.5n {edge(CYCLES):.6e} uic"])
    output = session.command(measurements())
    session.close()
    return output, capacitors


def measured(where, output):
    names = ["done"] + [f"{name}_{bit}" for name in ("mc", "rawa", "rawb") for bit in range(5)]
    found = measure.values(output, names)
    if measure.word([found["done"]], where["vdd"]) != 1:
        raise measure.MeasureError("the measurement engine never finished")
    word = {name: measure.word([found[f"{name}_{bit}"] for bit in range(4, -1, -1)], where["vdd"]) for name in ("mc", "rawa", "rawb")}
    return measure.sign_magnitude(word["mc"]), measure.signed(word["rawa"], 5), measure.signed(word["rawb"], 5)


def expected(capacitors):
    """C9's code in cal LSB that the sample's capacitances call for, with the lower codes at zero, and C9's
    excess over its lower group in LSB."""
    main, cal_p, cal_n = measure.lsb_weights(measure.array_weights(capacitors))
    wanted = sum(main[:10]) - main[10]
    bits = cal_p[4] if wanted >= 0 else cal_n[4]
    step = sum(bits) / 15
    return wanted / step, main[10] - sum(main[:10])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", type=float, default=0.0,
                        help="also run with this comparator offset and print how far the code moves")
    arguments = parser.parse_args()
    where = simulate.corner()

    output, capacitors = simulate_trim(where, 0.0, "msb_trim")
    code, raw_a, raw_b = measured(where, output)
    target, excess = expected(capacitors)
    vcm = measure.values(output, ["vcm_a", "vcm_b"])
    print(f"note: VCM {vcm['vcm_a']:.4f} V at the reset release of role A, {vcm['vcm_b']:.4f} V at role B")
    print(f"note: raw results A {raw_a} B {raw_b}, code {code}, computed {target:+.2f}")
    print(f"code_gap = {abs(code - target):.3f}")
    print(f"c9_excess_lsb = {excess:.4f}")
    print(f"c9_code = {code}")

    if arguments.offset_mv:
        shifted, _ = simulate_trim(where, arguments.offset_mv, "msb_trim_offset")
        moved, raw_a, raw_b = measured(where, shifted)
        print(f"note: with {arguments.offset_mv} mV offset raw A {raw_a} B {raw_b}, code {moved}")
        print(f"offset_code_move = {abs(moved - code)}")


if __name__ == "__main__":
    simulate.bench_main("msb_trim", main)
