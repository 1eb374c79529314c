"""Coherent sine and SNDR tests"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402

POINTS = 4096


def quantise(levels, vref=1.0):
    return [min(1023, max(0, math.floor((level / vref + 1.0) * 512))) for level in levels]


def noisy_sine(amplitude, cycles, sigma, seed=7):
    noise = numpy.random.default_rng(seed).standard_normal(POINTS) * sigma
    return [level + extra for level, extra in zip(spectrum.sine_levels(amplitude, cycles, POINTS), noise)]


# Stimulus

def test_cycles_are_an_odd_prime_below_the_share():
    for points in (64, 1024, 4096):
        cycles = spectrum.coherent_cycles(points)
        assert cycles % 2 == 1 and spectrum.is_prime(cycles)
        assert cycles <= spectrum.FREQUENCY_SHARE * points
        assert not any(spectrum.is_prime(other) for other in range(cycles + 2, int(0.1 * points) + 1, 2))
    assert spectrum.coherent_cycles(1024) == 101


def test_full_scale_sine_stays_inside_the_codes():
    amplitude, cycles = spectrum.full_scale_sine(1.0, 1024)
    assert 0.98 < amplitude < 1.0 - 2.0 / 1024
    codes = quantise(spectrum.sine_levels(amplitude, cycles, 1024))
    assert 0 < min(codes) and max(codes) < 1023


def test_stimulus_rejects_bad_records():
    for points in (32, 1000, 1024.0, True):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.coherent_cycles(points)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_cycles(1024, share=0.5)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.full_scale_sine(0.0, 1024)


# SNDR

def test_ideal_ten_bit_quantiser_gives_the_textbook_figure():
    amplitude, cycles = spectrum.full_scale_sine(1.0, POINTS)
    sndr = spectrum.sndr_db(quantise(spectrum.sine_levels(amplitude, cycles, POINTS)), cycles)
    print(f"ideal 10-bit quantiser: {sndr:.3f} dB")
    assert sndr == pytest.approx(6.02 * 10 + 1.76 + 20 * math.log10(amplitude), abs=0.4)


def test_known_noise_gives_its_snr():
    amplitude, sigma = 0.5, 1e-3
    cycles = spectrum.coherent_cycles(POINTS)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    sndr = spectrum.sndr_db(noisy_sine(amplitude, cycles, sigma), cycles)
    print(f"known noise: {sndr:.3f} dB against {expected:.3f} dB")
    assert sndr == pytest.approx(expected, abs=0.2)


def test_twice_the_noise_costs_six_db():
    cycles = spectrum.coherent_cycles(POINTS)
    low = spectrum.sndr_db(noisy_sine(0.5, cycles, 1e-3), cycles)
    high = spectrum.sndr_db(noisy_sine(0.5, cycles, 2e-3), cycles)
    print(f"noise doubled: {low:.3f} dB to {high:.3f} dB")
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.01)


def test_harmonic_counts_as_distortion():
    cycles = spectrum.coherent_cycles(POINTS)
    clean = noisy_sine(0.5, cycles, 1e-4)
    third = [level + 0.005 * math.sin(2 * math.pi * 3 * cycles * index / POINTS) for index, level in enumerate(clean)]
    sndr = spectrum.sndr_db(third, cycles)
    assert sndr == pytest.approx(10 * math.log10(0.5 ** 2 / 0.005 ** 2), abs=0.2)


def test_offset_does_not_count():
    cycles = spectrum.coherent_cycles(POINTS)
    levels = noisy_sine(0.5, cycles, 1e-3)
    assert spectrum.sndr_db([level + 0.3 for level in levels], cycles) == pytest.approx(
        spectrum.sndr_db(levels, cycles), abs=1e-6)


def test_wrong_bin_fails():
    cycles = spectrum.coherent_cycles(POINTS)
    codes = quantise(spectrum.sine_levels(0.9, cycles, POINTS))
    for wrong in (cycles - 2, cycles + 2, 1):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr_db(codes, wrong)
    for incoherent in (0, cycles + 1, POINTS // 2, POINTS, -cycles, 101.0):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr_db(codes, incoherent)


def test_too_few_or_uneven_points_fail():
    codes = quantise(spectrum.sine_levels(0.9, 7, 64))
    assert spectrum.sndr_db(codes, 7) > 0
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes[:32], 7)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes[:63], 7)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes + codes[:36], 7)


def test_garbled_codes_fail():
    codes = quantise(spectrum.sine_levels(0.9, 101, 1024))
    for bad in (None, float("nan"), float("inf"), "512", True):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr_db(codes[:500] + [bad] + codes[501:], 101)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db("0123" * 256, 101)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(None, 101)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db([512] * 1024, 101)
