"""huscal bench measurements"""

import itertools
import re

BITS = 10
CODES = 1 << BITS


class MeasureError(Exception):
    pass


# Pattern

def pattern(levels=8, vref=1.0):
    """Differential inputs at the centres of evenly spread codes, and those codes."""
    if levels < 2:
        raise MeasureError("a pattern needs at least two levels")
    step = CODES // levels
    codes = [step // 2 + step * k for k in range(levels)]
    return [((code + 0.5) / (CODES / 2) - 1.0) * vref for code in codes], codes


def ideal_code(vdiff, vref=1.0):
    """The code centre that a floor quantizer gives, as a real number."""
    return (vdiff / vref + 1.0) * CODES / 2 - 0.5


# Static errors

def static_errors(codes, ideal):
    """Offset, worst error after offset removal, and gain error over the span, all in LSB."""
    if len(codes) != len(ideal) or len(codes) < 2:
        raise MeasureError(f"need matching codes and ideal values, got {len(codes)} and {len(ideal)}")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"not a {BITS}-bit code: {code!r}")
    errors = [code - target for code, target in zip(codes, ideal)]
    offset = sum(errors) / len(errors)
    worst = max(abs(error - offset) for error in errors)
    mean_x = sum(ideal) / len(ideal)
    mean_y = sum(codes) / len(codes)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(ideal, codes)) / sum((x - mean_x) ** 2 for x in ideal)
    return {"offset_lsb": offset, "code_error_lsb": worst, "gain_lsb": (slope - 1.0) * CODES}


# Digital words from bridged outputs

def word(volts, vdd):
    """Bits given MSB first as voltages; a bit between 20% and 80% of the supply is no logic level."""
    if not volts:
        raise MeasureError("no bits")
    value = 0
    for volt in volts:
        if volt is None or volt != volt:
            raise MeasureError("a bit has no value")
        if volt > 0.8 * vdd:
            value = value * 2 + 1
        elif volt < 0.2 * vdd:
            value = value * 2
        else:
            raise MeasureError(f"{volt:.3f} V is no logic level at {vdd} V")
    return value


def signed(value, width):
    """Two's complement of a width-bit word."""
    if not 0 <= value < (1 << width):
        raise MeasureError(f"{value} does not fit {width} bits")
    return value - (1 << width) if value >> (width - 1) else value


def sign_magnitude(value, width=5):
    """Trim-code format: the top bit is the sign (1 = negative), the rest the magnitude."""
    if not 0 <= value < (1 << width):
        raise MeasureError(f"{value} does not fit {width} bits")
    magnitude = value & ((1 << (width - 1)) - 1)
    return -magnitude if value >> (width - 1) else magnitude


# Power

def power_uw(supplies):
    """Power delivered by (volts, average current drawn) pairs, in uW; a source that absorbs power is an error."""
    if not supplies:
        raise MeasureError("no supplies")
    total = 0.0
    for volts, amps in supplies:
        if volts <= 0:
            raise MeasureError(f"supply of {volts} V")
        if amps < -1e-9:
            raise MeasureError(f"a {volts} V supply absorbs {-amps * 1e6:.2f} uA")
        total += volts * amps
    return total * 1e6


# Trim code from capacitances

def trim_code(main, lower, cal_weight):
    """Expected signed code of a main capacitor against the sum below it, in cal LSB.

    main and lower are the capacitances of the capacitor and of its lower group on the P and N sides;
    cal_weight is what one cal unit weighs on X, in the same unit. The code cancels the sum of both
    sides' excess, so it has the opposite sign."""
    if cal_weight <= 0:
        raise MeasureError("the cal weight must be positive")
    excess = (main[0] - lower[0]) + (main[1] - lower[1])
    return -excess / cal_weight


def cal_weight(unit, coupling, node_total):
    """Weight of a cal capacitor on X through the coupling capacitor, K holding node_total besides it."""
    if min(unit, coupling, node_total) <= 0:
        raise MeasureError("capacitances must be positive")
    return unit * coupling / (coupling + node_total)


# ngspice output

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def values(text, names):
    """The last value printed under each name; a name that is absent or failed is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing[:5])}")
    return {name: found[name.lower()] for name in names}


# Capacitor names

def unit_names(path, size):
    """Names of the unit capacitors in a binary group of huscal_array, as ngspice flattens them."""
    if size < 1 or size & (size - 1):
        raise MeasureError(f"a group of {size} units is no power of two")
    for choice in itertools.product("12", repeat=size.bit_length() - 1):
        yield ".".join([path, *(f"x{branch}" for branch in choice), "xc", "c1"])
