"""huscal bench measurements"""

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


# Array weights

MAIN = 11
TRIMMED = range(6, 11)
CAL_BITS = 4
DITHER_BITS = 3
LIMIT = 15


def solve(matrix, vector):
    """x with matrix x = vector, by Gaussian elimination with partial pivoting; a singular matrix is an error."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise MeasureError("the floating nodes of a side have no determined charge")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def array_weights(capacitors):
    """What one volt on each driven net of huscal_array moves its side's top plate by, as a fraction.

    capacitors are (net, net, farads) in the array's own net names. X, K and the dither node D of a side float,
    and every other net is driven, so the floating nodes are solved together. An array without D gives no
    dither weights. Loads outside the array scale a side's weights alike and are left out: on X the comparator
    and the reset switch, on D its reset switch."""
    weights = {}
    for side in ("p", "n"):
        top, node, dither = f"x{side}", f"k{side}", f"d{side}"
        for first, second, farads in capacitors:
            if farads is None or farads != farads or farads < 0:
                raise MeasureError(f"capacitor {first}-{second} has no valid value: {farads!r}")
        floating = [top, node] + ([dither] if any(dither in pair[:2] for pair in capacitors) else [])
        total = {name: 0.0 for name in floating}
        coupling = {name: {} for name in floating}
        for first, second, farads in capacitors:
            for here, there in ((first, second), (second, first)):
                if here in total and there != here:
                    total[here] += farads
                    coupling[here][there] = coupling[here].get(there, 0.0) + farads
        if total[top] <= 0 or total[node] <= 0:
            raise MeasureError(f"side {side} has no array on {top} and {node}")
        matrix = [[total[a] if a == b else -coupling[a].get(b, 0.0) for b in floating] for a in floating]

        def moved(net):
            return solve(matrix, [coupling[name].get(net, 0.0) for name in floating])[0]

        main = [moved(f"b{side}{index}") for index in range(MAIN)]
        cal = [[moved(f"c{side}{CAL_BITS * cap + bit}") for bit in range(CAL_BITS)] for cap in range(len(TRIMMED))]
        if min(main) <= 0 or min(min(bits) for bits in cal) <= 0:
            raise MeasureError(f"side {side}: a main or cal net does not reach {top}")
        weights[side] = {"main": main, "cal": cal}
        if dither in floating:
            weights[side]["dither"] = [moved(f"t{side}{bit}") for bit in range(DITHER_BITS)]
            if min(weights[side]["dither"]) <= 0:
                raise MeasureError(f"side {side}: a dither plate does not reach {top}")
    return weights


def lsb_weights(weights):
    """Differential weights in main LSB: a main capacitor moves both sides, a cal bit one side only."""
    unit = (sum(weights["p"]["main"]) + sum(weights["n"]["main"])) / (2 * 1024)
    main = [(p + n) / (2 * unit) for p, n in zip(weights["p"]["main"], weights["n"]["main"])]
    cal_p = [[bit / (2 * unit) for bit in bits] for bits in weights["p"]["cal"]]
    cal_n = [[bit / (2 * unit) for bit in bits] for bits in weights["n"]["cal"]]
    return main, cal_p, cal_n


# Trim codes from capacitances

def cal_value(code, bits_p, bits_n):
    """Weight that a signed code adds to its capacitor: the P array raises it, the N array lowers it."""
    if not isinstance(code, int) or abs(code) > LIMIT:
        raise MeasureError(f"not a trim code: {code!r}")
    bits = bits_p if code > 0 else bits_n
    value = sum(bits[bit] for bit in range(CAL_BITS) if abs(code) >> bit & 1)
    return value if code > 0 else -value


def trim_walk(main, cal_p, cal_n):
    """Codes of C5 to C9, found from C5 upward with each remainder carried into the next target.

    main holds the eleven differential weights (index 10 is C9, 0 the dummy), cal_p and cal_n the weights of the
    four cal bits of C5 to C9 on each side, all in one unit. Each capacitor is set to the trimmed sum below it plus
    the remainders left below, so the trimmed array is binary in the bottom group and a remainder on C5 stays a
    remainder of C5 instead of doubling on every capacitor above it."""
    if len(main) != MAIN or len(cal_p) != len(TRIMMED) or len(cal_n) != len(TRIMMED):
        raise MeasureError(f"need {MAIN} main weights and {len(TRIMMED)} cal arrays a side")
    for value in [*main, *(bit for bits in (*cal_p, *cal_n) for bit in bits)]:
        if not isinstance(value, (int, float)) or value != value or value <= 0:
            raise MeasureError(f"weights must be positive numbers, got {value!r}")
    if any(len(bits) != CAL_BITS for bits in (*cal_p, *cal_n)):
        raise MeasureError(f"a cal array has {CAL_BITS} bits")

    trimmed = list(main)
    carried = 0.0
    codes, untrimmed, remainders = [], [], []
    for cap, index in enumerate(TRIMMED):
        untrimmed.append(main[index] - sum(main[:index]))
        wanted = sum(trimmed[:index]) + carried - main[index]
        code = min(range(-LIMIT, LIMIT + 1),
                   key=lambda c: (abs(cal_value(c, cal_p[cap], cal_n[cap]) - wanted), abs(c)))
        added = cal_value(code, cal_p[cap], cal_n[cap])
        trimmed[index] = main[index] + added
        carried += wanted - added
        codes.append(code)
        remainders.append(wanted - added)
    return {"codes": codes, "untrimmed": untrimmed, "remainders": remainders, "trimmed": trimmed}


def word_codes(word):
    """Signed codes of C5 to C9 from a 25-bit trim word."""
    if not isinstance(word, int) or not 0 <= word < 1 << (5 * len(TRIMMED)):
        raise MeasureError(f"not a trim word: {word!r}")
    return [sign_magnitude(word >> (5 * cap) & 31) for cap in range(len(TRIMMED))]


def trim_bits(code):
    """Sign-magnitude bits of a code, sign on top, as TRIM_IN carries them."""
    if not isinstance(code, int) or abs(code) > LIMIT:
        raise MeasureError(f"not a trim code: {code!r}")
    return (16 if code < 0 else 0) | abs(code)


def trim_gaps(found, computed):
    """Found less computed code of each trimmed capacitor, C5 first."""
    if len(found) != len(TRIMMED) or len(computed) != len(TRIMMED):
        raise MeasureError(f"need {len(TRIMMED)} found and computed codes, got {len(found)} and {len(computed)}")
    for code in (*found, *computed):
        if not isinstance(code, int) or abs(code) > LIMIT:
            raise MeasureError(f"not a trim code: {code!r}")
    return [a - b for a, b in zip(found, computed)]


def trim_gap_summary(gaps, allowed=1):
    """Mean and rms of each capacitor's gap over the dies, and the dies whose C9 gap exceeds allowed."""
    if not gaps or any(len(row) != len(TRIMMED) for row in gaps):
        raise MeasureError(f"need {len(TRIMMED)} gaps a die, from at least one die")
    columns = list(zip(*gaps))
    return {"mean": [sum(column) / len(column) for column in columns],
            "rms": [(sum(gap * gap for gap in column) / len(column)) ** 0.5 for column in columns],
            "c9_misses": sum(abs(row[-1]) > allowed for row in gaps)}


# Residue after a conversion

def residue_errors(levels, codes, x_msb, x_end, vref=1.0):
    """Residue error of each conversion in LSB, with the attenuation found at its MSB trial.

    x_msb is the top-plate difference (P less N) at the MSB trial and x_end after the last bit, both in volts.
    The residue that the produced code calls for is the input less that code's DAC level, so a comparator offset
    that moves a code moves the call with it and does not show here."""
    if not (len(levels) == len(codes) == len(x_msb) == len(x_end)) or not levels:
        raise MeasureError("need one level, code, MSB and end value a conversion")
    lsb = vref / (CODES / 2)
    errors, attenuations = [], []
    for level, code, msb, end in zip(levels, codes, x_msb, x_end):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"not a {BITS}-bit code: {code!r}")
        if abs(level) < 0.05 * vref:
            raise MeasureError(f"an input of {level * 1e3:.1f} mV is too near mid-scale to give the attenuation")
        attenuation = -msb / level
        if not 0.3 < attenuation < 1.2:
            raise MeasureError(f"attenuation {attenuation:.3f} at {level * 1e3:.1f} mV: the MSB trial did not act")
        measured = -end / attenuation
        called = level - (code - CODES / 2) * lsb
        errors.append((measured - called) / lsb)
        attenuations.append(attenuation)
    return errors, attenuations


def residue_summary(levels, errors, vref=1.0):
    """Offset, worst error after offset removal, gain over the span and worst error after both, all in LSB.

    The gain is the slope of the least-squares line through the residue errors against the input, over the span from
    -VREF to +VREF. The upward trim makes the DAC a multiple of the bottom group while the input is sampled on the
    whole array, so a mismatch sample carries a gain of its own; what is left about the line is the linearity."""
    if len(levels) != len(errors) or len(levels) < 3:
        raise MeasureError(f"need at least three levels with an error each, got {len(levels)} and {len(errors)}")
    for value in (*levels, *errors):
        if not isinstance(value, (int, float)) or value != value:
            raise MeasureError(f"not a number: {value!r}")
    mean_x = sum(levels) / len(levels)
    spread = sum((x - mean_x) ** 2 for x in levels)
    if spread < (0.1 * vref) ** 2:
        raise MeasureError("the levels are too close together to give a gain")
    offset = sum(errors) / len(errors)
    slope = sum((x - mean_x) * (y - offset) for x, y in zip(levels, errors)) / spread
    line = [offset + slope * (x - mean_x) for x in levels]
    return {"residue_offset_lsb": offset,
            "residue_error_lsb": max(abs(error - offset) for error in errors),
            "residue_gain_lsb": slope * 2 * vref,
            "residue_inl_lsb": max(abs(error - fit) for error, fit in zip(errors, line))}


def residue_gaps(first, second):
    """Level by level difference of two sets of residue errors, each taken about its own mean.

    The means are offsets, which each converter reports on its own; what is left compares the shape."""
    if len(first) != len(second) or len(first) < 2:
        raise MeasureError(f"need two matching sets of residues, got {len(first)} and {len(second)}")
    for value in (*first, *second):
        if not isinstance(value, (int, float)) or value != value:
            raise MeasureError(f"not a number: {value!r}")
    first_mean = sum(first) / len(first)
    second_mean = sum(second) / len(second)
    return [(a - first_mean) - (b - second_mean) for a, b in zip(first, second)]


def trim_staircase(word, codes, levels, cal_p, cal_n, vref=1.0):
    """What a trim word adds to the DAC level of each code beyond its share of the corrected full scale, in LSB.

    Each capacitor's code adds its cal weight where the capacitor's bit is set. The set cal plates sample the
    input, so the input's weight grows by the whole correction in proportion to the level, and only the difference
    between the two moves a residue."""
    if len(codes) != len(levels) or not codes:
        raise MeasureError(f"need one code a level, got {len(codes)} and {len(levels)}")
    corrections = [cal_value(code, cal_p[cap], cal_n[cap]) for cap, code in enumerate(word_codes(word))]
    lsb = vref / (CODES / 2)
    steps = []
    for code, level in zip(codes, levels):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"not a {BITS}-bit code: {code!r}")
        added = sum(value for cap, value in enumerate(corrections) if code >> (BITS - len(TRIMMED) + cap) & 1)
        steps.append(added - sum(corrections) * (level / lsb + CODES / 2) / CODES)
    return steps
