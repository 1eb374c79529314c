"""huscal model bench"""

import argparse
import time

import numpy

import blocks
import measure
import model_sim
import simulate
import spectrum

SEEDS = 100
OFFSET_SAMPLES = 10
POINTS = 1024
REACHED = 95
LEVELS = 8
COMMON_MODE = 0.5


def parameter_lines(parameters):
    return " ".join(f"{name} {value:.4g}" for name, value in sorted(parameters.items()) if "[" not in name)


def percentile_reached(values, share):
    """The value that share percent of the values reach or beat."""
    ordered = sorted(values)
    return ordered[len(ordered) - (len(ordered) * share + 99) // 100]


def rms(values):
    return (sum(value * value for value in values) / len(values)) ** 0.5


def pattern_figures(levels, ideal, results, vref):
    """Worst code of the pattern after offset removal, and the residues' offset and gain over the span."""
    codes = [code for code, _ in results]
    residues = [residue for _, residue in results]
    summary = measure.residue_summary(levels, residues, vref)
    return {"code_error": measure.static_errors(codes, ideal)["code_error_lsb"],
            "gain": summary["residue_gain_lsb"], "offset": summary["residue_offset_lsb"]}


def set_plate_offset(word, weights, vref):
    """Charge that the set cal plates take from the input common mode, as an input in LSB: every code's correction
    times the common mode over VREF."""
    main, cal_p, cal_n = measure.lsb_weights(weights)
    codes = measure.word_codes(word)
    return sum(measure.cal_value(code, cal_p[cap], cal_n[cap]) for cap, code in enumerate(codes)) * COMMON_MODE / vref


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    where = simulate.corner()
    started = time.monotonic()

    # Block runs at the corner and at the trim's conditions
    capacitors = blocks.array(where)
    corner = blocks.circuit(where, offset_samples=OFFSET_SAMPLES)
    sigma = corner.pop("comp_offset_sigma")
    print(f"vcm_tau_us = {corner.pop('vcm_tau') * 1e6:.4f}")
    trim = blocks.trim_circuit(where, corner)
    trim.pop("vcm_tau", None)
    print(f"note: block runs at {where['name']}: {parameter_lines(corner)}")
    print(f"note: block runs at 27 C and 1.2 V: {parameter_lines(trim)}")
    print(f"note: comparator offset sigma {sigma * 1e3:.3f} mV over {OFFSET_SAMPLES} fixed-seed draws")
    nominal = blocks.array_parameters(capacitors)
    print(f"note: attenuation {blocks.attenuation({**corner, **nominal}):.4f}, "
          f"kT/C {blocks.ktc_noise({**corner, **nominal}) * 1e6:.1f} uV rms at the input")

    print("note: set cal plates' sampled weight over driven weight "
          + " ".join(f"{corner[f'cal_sample_{side}[{bit}]']:.4f}" for side in "pn" for bit in range(20)))

    # Mismatch seeds
    amplitude, cycles = spectrum.full_scale_sine(where["vref"], POINTS)
    levels, ideal = measure.pattern(LEVELS, where["vref"])
    converts = [f"convert {level:.6f}" for level in levels]
    program = model_sim.compile(where["dir"] / "model_build", fast=True)
    trimmed, untrimmed, conversions, cycles_run = [], [], 0, 0
    patterns = {"trimmed": [], "untrimmed": []}
    offsets = []
    gaps = {"": [], "_half_noise": []}
    trim_lengths = []
    for seed in range(1, arguments.seeds + 1):
        generator = numpy.random.default_rng(seed)
        die = blocks.array_parameters(blocks.deviate(capacitors, generator))
        offset = corner["comp_offset"] + sigma * generator.standard_normal()
        folder = where["dir"] / f"seed_{seed}"
        folder.mkdir(exist_ok=True)

        found = model_sim.run(program, folder / "trim", {**trim, **die, "comp_offset": offset, "seed": seed},
                              ["trim"])
        word = found["trim_out"]
        quiet = model_sim.run(program, folder / "trim_half_noise",
                              {**trim, **die, "comp_offset": offset, "comp_noise": trim["comp_noise"] / 2,
                               "seed": seed}, ["trim"])
        result = model_sim.run(program, folder / "sine", {**corner, **die, "comp_offset": offset, "seed": seed},
                               [f"trim_in {word}", *converts, f"sine {amplitude:.6f} {cycles} {POINTS}",
                                "trim_in 0", *converts, f"sine {amplitude:.6f} {cycles} {POINTS}"])
        codes = [code for code, _ in result["codes"]]
        length = LEVELS + POINTS
        if len(codes) != 2 * length:
            raise measure.MeasureError(f"seed {seed}: {len(codes)} codes for {2 * length} conversions")
        trimmed.append(spectrum.sndr_db(codes[LEVELS:length], cycles))
        untrimmed.append(spectrum.sndr_db(codes[length + LEVELS:], cycles))
        for name, start in (("trimmed", 0), ("untrimmed", length)):
            patterns[name].append(pattern_figures(levels, ideal, result["codes"][start:start + LEVELS],
                                                  where["vref"]))
        offsets.append(set_plate_offset(word, blocks.weights_of(die), where["vref"]))
        conversions += len(codes)
        cycles_run += found["cycles"] + quiet["cycles"] + result["cycles"]
        trim_lengths.append(found["trim_cycles"][0])
        walk = measure.trim_walk(*measure.lsb_weights(blocks.weights_of(die)))
        gaps[""].append(measure.trim_gaps(measure.word_codes(word), walk["codes"]))
        gaps["_half_noise"].append(measure.trim_gaps(measure.word_codes(quiet["trim_out"]), walk["codes"]))
        print(f"note: seed {seed}: trim codes C5 to C9 {measure.word_codes(word)}, computed {walk['codes']}, "
              f"with half the comparator noise {measure.word_codes(quiet['trim_out'])}; "
              f"SNDR {trimmed[-1]:.2f} dB trimmed, {untrimmed[-1]:.2f} dB untrimmed")
        print(f"note: seed {seed}: pattern worst code {patterns['trimmed'][-1]['code_error']:.3f} LSB trimmed, "
              f"{patterns['untrimmed'][-1]['code_error']:.3f} untrimmed; gain {patterns['trimmed'][-1]['gain']:+.3f} "
              f"LSB of span trimmed, {patterns['untrimmed'][-1]['gain']:+.3f} untrimmed; residue offset moved by "
              f"{patterns['trimmed'][-1]['offset'] - patterns['untrimmed'][-1]['offset']:+.3f} LSB, the set plates' "
              f"share of the common mode {offsets[-1]:+.3f} LSB")

    # Spread over the seeds
    for name, values in (("sndr", trimmed), ("sndr_untrimmed", untrimmed)):
        ordered = sorted(values)
        print(f"{name}_median_db = {ordered[len(ordered) // 2]:.3f}")
        print(f"{name}_worst_db = {ordered[0]:.3f}")
        print(f"{name}_95_db = {percentile_reached(values, REACHED):.3f}")

    # Pattern over the seeds, with and without the trim word
    for name, suffix in (("trimmed", ""), ("untrimmed", "_untrimmed")):
        misses = sum(figures["code_error"] > 1.0 for figures in patterns[name])
        print(f"pattern_miss_share{suffix} = {misses / len(patterns[name]):.4f}")
        print(f"gain_rms{suffix}_lsb = {rms([figures['gain'] for figures in patterns[name]]):.4f}")
        print(f"note: {misses} of {len(patterns[name])} seeds {name} have a code of the pattern beyond 1 LSB after "
              f"offset removal; worst gain {max(abs(figures['gain']) for figures in patterns[name]):.3f} LSB of span")

    # Trim codes against the codes computed from each seed's capacitances
    # Both trims run at the trim's conditions on the same seeds, the second with half the comparator's noise.
    for suffix, label in (("", "the comparator's noise"), ("_half_noise", "half the comparator's noise")):
        summary = measure.trim_gap_summary(gaps[suffix])
        print(f"c9_trim_misses{suffix} = {summary['c9_misses']}")
        for cap, (mean, spread) in enumerate(zip(summary["mean"], summary["rms"])):
            print(f"trim_gap_rms_c{5 + cap}{suffix} = {spread:.4f}")
            print(f"trim_gap_mean_c{5 + cap}{suffix} = {mean:.4f}")
        print(f"note: with {label}, {summary['c9_misses']} of {len(gaps[suffix])} seeds have a C9 code more than "
              f"1 cal LSB from the computed code; largest gap C5 to C9 "
              + " ".join(str(max(abs(row[cap]) for row in gaps[suffix])) for cap in range(5)))
    print(f"trim_cycles = {max(trim_lengths)}")
    print(f"note: the trim takes {min(trim_lengths)} to {max(trim_lengths)} clock cycles from TRIM_MODE rising to "
          f"TRIM_DONE, {max(trim_lengths) * simulate.PERIOD * 1e6:.1f} us at 16 MHz, with the start-up wait after "
          f"reset")

    # Offset that the trim word adds, the set plates' common mode among it
    # The set plates take half the summed correction from the input common mode, and the corrected DAC's
    # mid-scale moves by as much, so what is left is the offset of the residues with and without the word.
    moved = [trim['offset'] - plain['offset'] for trim, plain in zip(patterns["trimmed"], patterns["untrimmed"])]
    print(f"trim_offset_typ_lsb = {sorted(abs(value) for value in moved)[len(moved) // 2]:.4f}")
    print(f"trim_offset_worst_lsb = {max(abs(value) for value in moved):.4f}")
    print(f"note: the set plates' share of the common mode, half the summed correction, {rms(offsets):.3f} LSB rms "
          f"and {max(abs(value) for value in offsets):.3f} LSB worst; the residue offset moved by the trim word "
          f"{rms(moved):.3f} LSB rms")
    elapsed = time.monotonic() - started
    print(f"note: {len(trimmed)} seeds, {conversions} conversions and {cycles_run} clock cycles of the model")
    print(f"conversions = {conversions}")
    print(f"run_time_s = {elapsed:.1f}")


if __name__ == "__main__":
    simulate.bench_main("model", main)
