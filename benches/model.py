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


def parameter_lines(parameters):
    return " ".join(f"{name} {value:.4g}" for name, value in sorted(parameters.items()) if "[" not in name)


def percentile_reached(values, share):
    """The value that share percent of the values reach or beat."""
    ordered = sorted(values)
    return ordered[len(ordered) - (len(ordered) * share + 99) // 100]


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

    # Mismatch seeds
    amplitude, cycles = spectrum.full_scale_sine(where["vref"], POINTS)
    program = model_sim.compile(where["dir"] / "model_build", fast=True)
    trimmed, untrimmed, conversions, cycles_run = [], [], 0, 0
    for seed in range(1, arguments.seeds + 1):
        generator = numpy.random.default_rng(seed)
        die = blocks.array_parameters(blocks.deviate(capacitors, generator))
        offset = corner["comp_offset"] + sigma * generator.standard_normal()
        folder = where["dir"] / f"seed_{seed}"
        folder.mkdir(exist_ok=True)

        found = model_sim.run(program, folder / "trim", {**trim, **die, "comp_offset": offset, "seed": seed},
                              ["trim"])
        word = found["trim_out"]
        result = model_sim.run(program, folder / "sine", {**corner, **die, "comp_offset": offset, "seed": seed},
                               [f"trim_in {word}", f"sine {amplitude:.6f} {cycles} {POINTS}",
                                "trim_in 0", f"sine {amplitude:.6f} {cycles} {POINTS}"])
        codes = [code for code, _ in result["codes"]]
        if len(codes) != 2 * POINTS:
            raise measure.MeasureError(f"seed {seed}: {len(codes)} codes for {2 * POINTS} conversions")
        trimmed.append(spectrum.sndr_db(codes[:POINTS], cycles))
        untrimmed.append(spectrum.sndr_db(codes[POINTS:], cycles))
        conversions += len(codes)
        cycles_run += found["cycles"] + result["cycles"]
        walk = measure.trim_walk(*measure.lsb_weights(blocks.weights_of(die)))
        print(f"note: seed {seed}: trim codes C5 to C9 {measure.word_codes(word)}, computed {walk['codes']}, "
              f"SNDR {trimmed[-1]:.2f} dB trimmed, {untrimmed[-1]:.2f} dB untrimmed")

    # Spread over the seeds
    for name, values in (("sndr", trimmed), ("sndr_untrimmed", untrimmed)):
        ordered = sorted(values)
        print(f"{name}_median_db = {ordered[len(ordered) // 2]:.3f}")
        print(f"{name}_worst_db = {ordered[0]:.3f}")
        print(f"{name}_95_db = {percentile_reached(values, REACHED):.3f}")
    elapsed = time.monotonic() - started
    print(f"note: {len(trimmed)} seeds, {conversions} conversions and {cycles_run} clock cycles of the model")
    print(f"conversions = {conversions}")
    print(f"run_time_s = {elapsed:.1f}")


if __name__ == "__main__":
    simulate.bench_main("model", main)
