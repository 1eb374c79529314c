"""Coherent sine and SNDR"""

import math
import numbers

import numpy

import measure

MIN_POINTS = 64

# Input near a tenth of the sample rate, 0.09 dB below full scale
# The amplitude leaves 5 LSB to the ends of the code range, so a few mV of offset do not clip the sine.
FREQUENCY_SHARE = 0.1
FULL_SCALE_SHARE = 0.99


class SpectrumError(measure.MeasureError):
    pass


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def check_points(points):
    if isinstance(points, bool) or not isinstance(points, numbers.Integral):
        raise SpectrumError(f"not a number of points: {points!r}")
    if points < MIN_POINTS or points & (points - 1):
        raise SpectrumError(f"{points} points: a record needs a power of two of at least {MIN_POINTS}")


def coherent_cycles(points, share=FREQUENCY_SHARE):
    """The largest odd prime number of cycles at or below share of the points."""
    check_points(points)
    if not 0 < share < 0.5:
        raise SpectrumError(f"a sine at {share} of the sample rate is not below Nyquist")
    for cycles in range(int(share * points), 2, -1):
        if cycles % 2 and is_prime(cycles):
            return cycles
    raise SpectrumError(f"no odd prime number of cycles below {share * points:.1f}")


def full_scale_sine(vref, points, share=FREQUENCY_SHARE):
    """Amplitude (V, differential peak) and cycles of the test sine."""
    if not vref > 0:
        raise SpectrumError(f"no full scale for a reference of {vref!r} V")
    return FULL_SCALE_SHARE * vref, coherent_cycles(points, share)


def sine_levels(amplitude, cycles, points):
    """The sine's value at each sampling instant, starting at its zero."""
    return [amplitude * math.sin(2 * math.pi * cycles * index / points) for index in range(points)]


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC, with no window."""
    if isinstance(codes, (str, bytes)) or not hasattr(codes, "__len__"):
        raise SpectrumError("codes must be a sequence of numbers")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Real) or not math.isfinite(code):
            raise SpectrumError(f"not a code: {code!r}")
    points = len(codes)
    check_points(points)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise SpectrumError(f"not a number of cycles: {cycles!r}")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles in {points} points is no coherent record below Nyquist")

    # Fold the spectrum onto the bins up to Nyquist, which has no mirror of its own
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float))) ** 2
    power[1:points // 2] *= 2
    signal = power[cycles]
    rest = numpy.delete(power[1:], cycles - 1)
    if signal <= 0 or signal < rest.max():
        raise SpectrumError(f"bin {cycles} does not hold the largest tone, so the record is not the stated sine")
    noise = rest.sum()
    if noise <= 0:
        raise SpectrumError("the record has no noise at all, so its SNDR is unbounded")
    return 10 * math.log10(signal / noise)
