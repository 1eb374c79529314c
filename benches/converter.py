"""huscal converter bench"""

import argparse
import concurrent.futures
import re

import blocks
import measure
import model_sim
import simulate
import stress
from simulate import PERIOD, bus

FRAME = 16
LEVELS = 8
WARMUP = 3
SOURCE_OHMS = 1e3
INPUT_EDGE = 10e-9
COMMON_MODE = 0.5
MACRO = "xdut"
CORE = f"{MACRO}.xcore"
CAL_PLATES = range(20)
BEFORE_DECISION = 1e-9
STEP = 2e-9
TRIM_PINS = 25


def stress_pairs():
    """Two nets whose voltage is checked, one name a pair: every terminal pair of every device of the bootstrapped
    switches and reset gate generators, and the gate of each cal sampling switch against the input and its plate."""
    pairs = stress.macro_pairs(MACRO)
    for side in ("p", "n"):

        # Cal sampling switches, both of whose instances take VINP
        # Every gate of a switch stack swings between the rails, so each is checked against the input and the plate.
        # SEL is a port of the core and takes the macro's net name.
        cell = f"{CORE}.xcal.xcal{side}"
        for bit in CAL_PLATES:
            plate = f"{CORE}.c{side}{bit}"
            gates = {"sel": f"{MACRO}.sel{side}{bit}", "selb": f"{cell}.xb{bit}.selb",
                     "smpr": f"{cell}.smpr", "smprb": f"{cell}.smprb"}
            for name, gate in gates.items():
                if name.startswith("smpr") and bit:
                    pairs.append((f"cal_{side}{bit}_{name}_plate", gate, plate))
                    continue
                pairs.append((f"cal_{side}{bit}_{name}_in", gate, "inp"))
                pairs.append((f"cal_{side}{bit}_{name}_plate", gate, plate))
    return pairs


def edge(index):
    return simulate.first_frame() + index * PERIOD


def frame_levels(levels, repeats=1):
    """The input of every frame: the first level while VCM settles, then the pattern once or more."""
    return [levels[0]] * WARMUP + list(levels) * repeats


def is_sample(where):
    """Whether the corner's header draws device mismatch, as the runs of a row with samples do."""
    return re.search(r"(?m)^\.lib\s+\S+\s+\w+_mismatch\s*$", where["header"].read_text()) is not None


def input_sources(steps):
    """PWL inputs, one level a frame, stepping as tracking starts."""
    points = {"p": [(0.0, COMMON_MODE + steps[0] / 2)], "n": [(0.0, COMMON_MODE - steps[0] / 2)]}
    for frame in range(1, len(steps)):
        start = edge(FRAME * frame)
        for side, sign in (("p", 1), ("n", -1)):
            points[side].append((start, COMMON_MODE + sign * steps[frame - 1] / 2))
            points[side].append((start + INPUT_EDGE, COMMON_MODE + sign * steps[frame] / 2))
    return {side: " ".join(f"{time:.6e} {volts:.6f}" for time, volts in pairs) for side, pairs in points.items()}


def deck(where, steps, offset_mv):
    sources = input_sources(steps)
    extra, _, macro = simulate.offset_variant(offset_mv)
    return "\n".join([
        f"* huscal converter at {where['name']}", *simulate.includes(where), *extra, "",
        *simulate.supplies_and_clock(),
        "* Input pattern through 1 kohm a side",
        f"VINPS inps 0 PWL({sources['p']})", f"RINP inps inp {SOURCE_OHMS:g}",
        f"VINNS inns 0 PWL({sources['n']})", f"RINN inns inn {SOURCE_OHMS:g}", "",
        "* Trim pins, set once the sample's capacitances are read",
        *[f"VTRIM{pin} trim{pin} 0 PWL(0 0 1 0)" for pin in range(TRIM_PINS)],
        "VMODE tmode 0 0", "",
        "XDUT vdd 0 vref inp inn clk rst_n tmode",
        f"+ {bus('trim', TRIM_PINS - 1)}",
        f"+ {bus('data', 9)} dvalid",
        f"+ {bus('trim_out', TRIM_PINS - 1)} trim_done {macro}", "",
        ".end", ""])


def trim(where, session, release=None, codes=None):
    """Codes of C5 to C9 that trim_seq finds on the model of this sample's array at 27 C and 1.2 V, applied to the
    trim pins, up to release if it is given and zero after it; or the given codes in place of the sequencer's.

    The array's capacitances are read from the running circuit, so the model holds this sample's mismatch; its
    other parameters come from block runs at this corner's process, moved to 27 C and 1.2 V."""
    capacitors = simulate.array_capacitors(where, session, f"{CORE}.xarray", kinds=True)
    array = blocks.array_parameters(capacitors)
    corner = blocks.circuit(where, sampling=False)
    corner.pop("vcm_tau")
    trim_parameters = blocks.trim_circuit(where, corner)
    trim_parameters.pop("vcm_tau", None)

    # Give the trim run sampled weights equal to the driven ones
    # SEL is held at 0 in trim mode, so no cal plate samples and these never act; the conversions take the block
    # run's own, which runs meanwhile.
    trim_parameters.update({f"cal_sample_{side}[{bit}]": 1.0 for side in "pn" for bit in range(blocks.CAL_PLATES)})
    program = model_sim.compile(where["dir"] / "model_build")
    if codes is None:
        found = model_sim.run(program, where["dir"] / "model_trim", {**trim_parameters, **array, "seed": 1}, ["trim"])
        word = found["trim_out"]
        simulate.progress(f"trim codes C5 to C9 {measure.word_codes(word)} from trim_seq on the model")
    else:
        word = sum(measure.trim_bits(code) << (5 * cap) for cap, code in enumerate(codes))
        print(f"note: trim codes C5 to C9 {codes} given to the bench, not found by the sequencer")
    lines = []
    for pin in range(TRIM_PINS):
        level = where["vdd"] if word >> pin & 1 else 0
        after = f"{release:.6e} {level} {release + 1e-10:.6e} 0" if release is not None else f"1 {level}"
        lines.append(f"alter @vtrim{pin}[pwl] = [ 0 {level} {after} ]")
    session.command(lines)
    return word, {**corner, **array}, program


def measurements(frames):
    """Control lines that read every frame: code, VCM at sampling, X at the MSB trial, after the last bit and at
    each decision."""
    top = f"{CORE}.x"
    lines = [f"let xdiff = v({top}p) - v({top}n)", f"let xcm = (v({top}p) + v({top}n)) / 2"]
    for frame in range(frames):
        base = FRAME * frame
        data = edge(base + 15) + PERIOD / 2
        lines.append(f"meas tran valid_{frame} find v(dvalid) at={data:.6e}")
        lines += [f"meas tran bit_{frame}_{bit} find v(data{bit}) at={data:.6e}" for bit in range(10)]
        lines.append(f"meas tran vcm_{frame} find v({CORE}.vcm) at={edge(base + 3):.6e}")
        lines.append(f"meas tran xmsb_{frame} find xdiff at={edge(base + 4) + PERIOD / 2 - BEFORE_DECISION:.6e}")
        lines.append(f"meas tran xend_{frame} find xdiff at={edge(base + 15) - BEFORE_DECISION:.6e}")
        lines += [f"meas tran xcm_{frame}_{cycle} find xcm at={edge(base + cycle) + PERIOD / 2 - BEFORE_DECISION:.6e}"
                  for cycle in range(4, 14)]
    start, end = edge(FRAME * WARMUP), edge(FRAME * frames)
    # Read power, write X for the datasheet's waveform plot, and find the stress on every switch
    lines += [f"meas tran supply_current avg i(vdds) from={start:.6e} to={end:.6e}",
              f"meas tran reference_current avg i(vrefs) from={start:.6e} to={end:.6e}",
              "wrdata x_difference.txt xdiff",
              *[f"let stress_{name} = vecmax(abs({stress.across(first, second)}))"
                for name, first, second in stress_pairs()],
              *[f"print stress_{name}" for name, _, _ in stress_pairs()]]
    return lines


def codes_of(where, found, frames):
    codes = []
    for frame in range(frames):
        if measure.word([found[f"valid_{frame}"]], where["vdd"]) != 1:
            raise measure.MeasureError(f"no DVALID for frame {frame}")
        codes.append(measure.word([found[f"bit_{frame}_{bit}"] for bit in range(9, -1, -1)], where["vdd"]))
    return codes


def start_up(codes):
    """Frame from which every warm-up code stays within 1 LSB of the settled one, the last of the warm-up."""
    settled = codes[WARMUP - 1]
    first = WARMUP - 1
    while first > 0 and abs(codes[first - 1] - settled) <= 1:
        first -= 1
    return first


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=int, nargs=5, metavar="CODE",
                        help="apply these codes of C5 to C9 and convert the pattern with and without them")
    parser.add_argument("--offset-mv", type=float, default=0.0,
                        help="shift the threshold of one comparator input device by this much")
    arguments = parser.parse_args()
    where = simulate.corner()
    levels, targets = measure.pattern(LEVELS, where["vref"])

    # Convert the pattern again with the trim pins at zero on a mismatch sample
    # TRIM_IN is taken as each frame starts, so the pins fall halfway through the last trimmed frame.
    untrimmed = is_sample(where) or arguments.codes is not None
    steps = frame_levels(levels, 2 if untrimmed else 1)
    frames = len(steps)
    release = edge(FRAME * (WARMUP + LEVELS) - FRAME // 2) if untrimmed else None
    ideal = [measure.ideal_code(level, where["vref"]) for level in levels]
    stop = edge(FRAME * frames - 1) + 40e-9

    # Start the cal_sample block run beside the converter, one ngspice thread each
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    sampled = pool.submit(blocks.cal_sample, blocks.conditions(where, tag="sampling"), "")

    session = simulate.Session(where, "converter", deck(where, steps, arguments.offset_mv))
    if arguments.offset_mv:
        print(f"note: comparator's positive input shifted by {arguments.offset_mv:g} mV")
    word, parameters, program = trim(where, session, release, arguments.codes)
    saved = [f"v({node})" for node in stress.saved(stress_pairs())]
    session.command([f"save {' '.join(f'v(data{bit})' for bit in range(10))} v(dvalid) i(vdds) i(vrefs)",
                     f"save v({CORE}.xp) v({CORE}.xn) " + " ".join(saved),
                     f"tran {STEP:g} {stop:.6e} uic"])
    output = session.command(measurements(frames))
    session.close()

    names = [f"{kind}_{frame}" for frame in range(frames) for kind in ("valid", "vcm", "xmsb", "xend")]
    names += [f"bit_{frame}_{bit}" for frame in range(frames) for bit in range(10)]
    names += [f"xcm_{frame}_{cycle}" for frame in range(WARMUP, frames) for cycle in range(4, 14)]
    stresses = [f"stress_{name}" for name, _, _ in stress_pairs()]
    found = measure.values(output, names + ["supply_current", "reference_current"] + stresses)
    codes = codes_of(where, found, frames)
    pattern = range(WARMUP, WARMUP + LEVELS)

    # Trim
    main_lsb, cal_p, cal_n = measure.lsb_weights(blocks.weights_of(parameters))
    walk = measure.trim_walk(main_lsb, cal_p, cal_n)
    codes_found = measure.word_codes(word)
    source = ("given to the bench" if arguments.codes is not None
              else "found by trim_seq on the model of this run's array at 27 C and 1.2 V")
    print(f"note: trim codes C5 to C9 {codes_found}, {source}; computed from its capacitances {walk['codes']}")
    print("note: untrimmed errors C5 to C9 against their lower sums "
          + " ".join(f"{error:+.3f}" for error in walk["untrimmed"]) + " LSB")
    print(f"note: cal step of C9's P array {cal_p[4][0]:.4f} LSB, bottom group {sum(main_lsb[:6]):.4f} LSB")
    print(f"msb_untrimmed_lsb = {walk['untrimmed'][-1]:.4f}")
    print(f"trim_code_gap = {max(abs(a - b) for a, b in zip(codes_found, walk['codes']))}")

    # Start-up
    first = start_up(codes)
    for frame in range(WARMUP):
        print(f"note: warm-up frame {frame}: VCM {found[f'vcm_{frame}']:.4f} V at sampling, code {codes[frame]}")
    print(f"note: RST_N released at {(simulate.first_edge() - PERIOD / 2) * 1e6:.3f} us, VDD ramped from 0 V at 0 us")
    print(f"startup_us = {(edge(FRAME * first + 15) + 1e-9) * 1e6:.3f}")

    # VCM over the pattern
    settled = found[f"vcm_{frames - 1}"]
    drift = max(abs(found[f"vcm_{frame}"] - settled) for frame in pattern)
    print(f"vcm_drift_mv = {drift * 1e3:.3f}")
    print(f"x_cm_min_v = {min(found[f'xcm_{frame}_{cycle}'] for frame in pattern for cycle in range(4, 14)):.4f}")

    # Codes and residues
    result = measure.static_errors([codes[frame] for frame in pattern], ideal)
    errors, attenuations = measure.residue_errors(levels, [codes[frame] for frame in pattern],
                                                  [found[f"xmsb_{frame}"] for frame in pattern],
                                                  [found[f"xend_{frame}"] for frame in pattern], where["vref"])
    for frame, level, target, error, attenuation in zip(pattern, levels, targets, errors, attenuations):
        print(f"note: input {level * 1e3:+.2f} mV ideal {target} code {codes[frame]} residue error {error:+.3f} LSB "
              f"attenuation {attenuation:.4f} VCM {found[f'vcm_{frame}']:.4f} V")
    for name in ("code_error_lsb", "offset_lsb", "gain_lsb"):
        print(f"{name} = {result[name]:.4f}")
    # Residues without their offset, as the codes, then without their gain too
    summary = measure.residue_summary(levels, errors, where["vref"])
    for name in ("residue_offset_lsb", "residue_error_lsb", "residue_gain_lsb", "residue_inl_lsb"):
        print(f"{name} = {summary[name]:.4f}")

    # The same sample without its trim word
    # The set cal plates sample the input as the DAC weighs them, so the trim must leave the gain where it was.
    if untrimmed:
        plain = range(WARMUP + LEVELS, frames)
        plain_errors, _ = measure.residue_errors(levels, [codes[frame] for frame in plain],
                                                 [found[f"xmsb_{frame}"] for frame in plain],
                                                 [found[f"xend_{frame}"] for frame in plain], where["vref"])
        plain_summary = measure.residue_summary(levels, plain_errors, where["vref"])
        plain_result = measure.static_errors([codes[frame] for frame in plain], ideal)
        for frame, level, error in zip(plain, levels, plain_errors):
            print(f"note: untrimmed input {level * 1e3:+.2f} mV code {codes[frame]} residue error {error:+.3f} LSB")
        print(f"note: untrimmed worst code {plain_result['code_error_lsb']:.3f} LSB, residue error "
              f"{plain_summary['residue_error_lsb']:.3f} LSB, linearity {plain_summary['residue_inl_lsb']:.3f} LSB, "
              f"offset {plain_summary['residue_offset_lsb']:+.3f} LSB")
        print(f"residue_gain_untrimmed_lsb = {plain_summary['residue_gain_lsb']:.4f}")
        change = summary["residue_gain_lsb"] - plain_summary["residue_gain_lsb"]
        print(f"note: the trim word moved the fitted residue gain by {change:+.4f} LSB of span and the residue offset "
              f"by {summary['residue_offset_lsb'] - plain_summary['residue_offset_lsb']:+.4f} LSB")

        # Take the trim's own DAC staircase off the change
        # The cal corrections that a code's bits add are a staircase, not a line, so a line fitted through eight
        # levels reads part of a corrected MSB step as gain. The staircase comes from this run's cal weights.
        staircase = measure.trim_staircase(word, [codes[frame] for frame in pattern], levels,
                                           *measure.lsb_weights(blocks.weights_of(parameters))[1:], where["vref"])
        shifts = [trimmed - plain + step for trimmed, plain, step in zip(errors, plain_errors, staircase)]
        true_change = measure.residue_summary(levels, shifts, where["vref"])["residue_gain_lsb"]
        print(f"note: the trim's DAC staircase at the levels " + " ".join(f"{step:+.3f}" for step in staircase)
              + f" LSB; gain change without it {true_change:+.4f} LSB of span")
        print(f"trim_gain_change_lsb = {abs(true_change):.4f}")

    # Model on the same pattern
    parameters.update(sampled.result())
    pool.shutdown()

    # Both offsets are taken off the residues, since the model's comparator holds the corner's nominal offset and the
    # residue error compares each conversion with what its own code calls for.
    model = model_sim.run(program, where["dir"] / "model_pattern", {**parameters, "seed": 1},
                          [f"trim_in {word}", *[f"convert {level:.6f}" for level in levels]])
    model_codes = [code for code, _ in model["codes"]]
    model_residues = [residue for _, residue in model["codes"]]
    transistor_codes = [codes[frame] for frame in pattern]
    model_summary = measure.residue_summary(levels, model_residues, where["vref"])
    for level, code, residue in zip(levels, model_codes, model_residues):
        print(f"note: model at {level * 1e3:+.2f} mV: code {code}, residue error {residue:+.3f} LSB")
    print(f"note: model residue offset {model_summary['residue_offset_lsb']:+.3f} LSB, gain "
          f"{model_summary['residue_gain_lsb']:+.3f} LSB over the span")
    print(f"model_gap_lsb = {max(abs(a - b) for a, b in zip(transistor_codes, model_codes))}")
    gaps = measure.residue_gaps(errors, model_residues)
    print(f"model_residue_gap_lsb = {max(abs(gap) for gap in gaps):.4f}")

    # Power and stress
    power = measure.power_uw([(where["vdd"], -found["supply_current"]), (where["vref"], -found["reference_current"])])
    print(f"power_uw = {power:.3f}")
    # The row binds gate, drain and source; the bulk pairs of the bootstrapped switches stand on the pending list
    worst = max(stresses, key=lambda name: found[name])
    print(f"note: largest terminal-pair voltage, bulk included, {found[worst]:.4f} V on {worst[len('stress_'):]}")
    channel = max((name for name in stresses if not name.endswith(stress.BULK)), key=lambda name: found[name])
    print(f"note: largest without the bulk terminal on {channel[len('stress_'):]}")
    print(f"gate_stress_v = {found[channel]:.4f}")


if __name__ == "__main__":
    simulate.bench_main("converter", main)
