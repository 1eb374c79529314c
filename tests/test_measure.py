"""Bench measurement tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402


# Pattern

def test_pattern_centres_and_span():
    volts, codes = measure.pattern(8)
    assert codes == [64, 192, 320, 448, 576, 704, 832, 960]
    for volt, code in zip(volts, codes):
        assert measure.ideal_code(volt) == pytest.approx(code)
    assert volts[0] == pytest.approx(-0.8740234375)
    assert volts[-1] == pytest.approx(0.8759765625)


def test_pattern_follows_vref():
    half, _ = measure.pattern(8, vref=0.5)
    full, _ = measure.pattern(8, vref=1.0)
    assert half[0] * 2 == pytest.approx(full[0])


# Static errors

def test_offset_and_error_known_answer():
    ideal = [64.0, 192.0, 320.0, 448.0]
    codes = [66, 194, 323, 450]
    result = measure.static_errors(codes, ideal)
    assert result["offset_lsb"] == pytest.approx(2.25)
    assert result["code_error_lsb"] == pytest.approx(0.75)


def test_offset_sign():
    ideal = [100.0, 300.0]
    low = measure.static_errors([97, 297], ideal)
    high = measure.static_errors([103, 303], ideal)
    assert low["offset_lsb"] == pytest.approx(-3)
    assert high["offset_lsb"] == pytest.approx(3)
    assert low["code_error_lsb"] == pytest.approx(0)


def test_worst_error_in_both_orders():
    ideal = [64.0, 192.0, 320.0, 448.0]
    first = measure.static_errors([64, 194, 320, 447], ideal)
    second = measure.static_errors([67, 192, 320, 448], ideal)
    assert first["code_error_lsb"] == pytest.approx(1.75)
    assert second["code_error_lsb"] == pytest.approx(2.25)


def test_gain_of_a_stretched_transfer():
    ideal = [0.0, 512.0, 1000.0]
    codes = [0, 517, 1010]
    assert measure.static_errors(codes, ideal)["gain_lsb"] == pytest.approx(10.24, rel=1e-3)
    assert measure.static_errors([0, 507, 990], ideal)["gain_lsb"] == pytest.approx(-10.24, rel=1e-3)


def test_static_errors_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.static_errors([1, 2], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.static_errors([1024, 2], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.static_errors([1.5, 2], [1.0, 2.0])


# Words

def test_word_msb_first():
    assert measure.word([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0.01], 1.2) == 512
    assert measure.word([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.19], 1.2) == 1


def test_word_rejects_mid_rail_and_missing():
    with pytest.raises(measure.MeasureError):
        measure.word([1.2, 0.6], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.word([], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.word([1.2, math.nan], 1.2)


def test_signed_formats():
    assert measure.signed(0b11111, 5) == -1
    assert measure.signed(0b01111, 5) == 15
    assert measure.sign_magnitude(0b10011) == -3
    assert measure.sign_magnitude(0b00011) == 3
    with pytest.raises(measure.MeasureError):
        measure.signed(32, 5)


# Power

def test_power_known_answer():
    assert measure.power_uw([(1.2, 50e-6), (1.0, 10e-6)]) == pytest.approx(70.0)


def test_power_rejects_absorbing_source():
    with pytest.raises(measure.MeasureError):
        measure.power_uw([(1.2, -5e-6)])
    with pytest.raises(measure.MeasureError):
        measure.power_uw([])


# ngspice output

def test_values_reads_last_and_rejects_missing():
    text = "code = 3\nnoise\ncode = 5.5e-1\ngap = -2\n"
    assert measure.values(text, ["code", "gap"]) == {"code": 0.55, "gap": -2.0}
    with pytest.raises(measure.MeasureError):
        measure.values(text, ["power"])
    with pytest.raises(measure.MeasureError):
        measure.values("code = failed\n", ["code"])


def test_residue_gaps_known_answer():
    # Equal shapes on different offsets give no gap; a tilt shows at the ends
    assert measure.residue_gaps([0.1, 0.3, 0.2], [1.1, 1.3, 1.2]) == pytest.approx([0.0, 0.0, 0.0])
    assert measure.residue_gaps([-0.2, 0.0, 0.2], [0.0, 0.0, 0.0]) == pytest.approx([-0.2, 0.0, 0.2])


def test_residue_gaps_sign_in_both_orders():
    assert measure.residue_gaps([0.0, 0.4], [0.0, 0.0]) == pytest.approx([-0.2, 0.2])
    assert measure.residue_gaps([0.0, 0.0], [0.0, 0.4]) == pytest.approx([0.2, -0.2])


def test_residue_gaps_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.residue_gaps([0.1, 0.2], [0.1])
    with pytest.raises(measure.MeasureError):
        measure.residue_gaps([0.1, float("nan")], [0.1, 0.2])


def test_word_codes_sign_magnitude():
    word = measure.trim_bits(3) | measure.trim_bits(-5) << 5 | measure.trim_bits(-15) << 20
    assert measure.word_codes(word) == [3, -5, 0, 0, -15]
    with pytest.raises(measure.MeasureError):
        measure.word_codes(1 << 25)


CAL_BITS_LSB = [[0.25, 0.5, 1.0, 2.0]] * 5


def test_trim_staircase_known_answer():
    # C9 one LSB heavier is a step at mid-scale less its share of the ramp
    word = measure.trim_bits(4) << 20
    steps = measure.trim_staircase(word, [64, 960], [-0.875, 0.875], CAL_BITS_LSB, CAL_BITS_LSB)
    assert steps == pytest.approx([-0.0625, 0.0625])

    # C5 is code bit 5, and a negative code takes the N array's weights
    heavier = [[0.5, 1.0, 2.0, 4.0]] * 5
    word = measure.trim_bits(-2)
    steps = measure.trim_staircase(word, [32, 0], [-0.9375, -1.0], CAL_BITS_LSB, heavier)
    assert steps == pytest.approx([-1.0 + 32 / 1024, 0.0])


def test_trim_staircase_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.trim_staircase(0, [64, 960], [0.1], CAL_BITS_LSB, CAL_BITS_LSB)
    with pytest.raises(measure.MeasureError):
        measure.trim_staircase(0, [1024], [0.99], CAL_BITS_LSB, CAL_BITS_LSB)
    with pytest.raises(measure.MeasureError):
        measure.trim_staircase(1 << 25, [64], [0.1], CAL_BITS_LSB, CAL_BITS_LSB)


# Dither weights

UNITS = [1, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512]


def dithered_array():
    """An ideal array whose D holds 8 units, one of them to K; K's fixed part is cut by the 7/8 unit that D
    puts in series, so everything besides CA on K still weighs 78 units."""
    capacitors = []
    for side in "pn":
        capacitors += [(f"x{side}", f"b{side}{index}", float(units)) for index, units in enumerate(UNITS)]
        capacitors += [(f"k{side}", f"c{side}{4 * cap + bit}", float(2 ** bit)) for cap in range(5) for bit in range(4)]
        capacitors += [(f"x{side}", f"k{side}", 78.0), (f"k{side}", "vss", 3.0 - 7 / 8), (f"k{side}", f"d{side}", 1.0)]
        capacitors += [(f"d{side}", f"t{side}{bit}", float(2 ** bit)) for bit in range(3)]
    return capacitors


def test_dither_plates_weigh_eighths_of_a_cal_unit():
    weights = measure.array_weights(dithered_array())
    unit = weights["p"]["cal"][0][0]
    assert [value / unit for value in weights["p"]["dither"]] == pytest.approx([0.125, 0.25, 0.5], rel=1e-9)
    main, cal_p, _ = measure.lsb_weights(weights)
    assert main == pytest.approx([float(units) for units in UNITS], rel=1e-9)
    assert cal_p[0] == pytest.approx([0.25, 0.5, 1.0, 2.0], rel=1e-9)


def test_dither_parameters_share_the_cal_units():
    parameters = blocks.array_parameters(dithered_array())
    assert [parameters[f"array_dith[{bit}]"] / parameters["array_cal_p[0]"] for bit in range(3)] == \
        pytest.approx([0.125, 0.25, 0.5], rel=1e-9)
    assert blocks.weights_of(parameters)["p"]["dither"] == [parameters[f"array_dith[{bit}]"] for bit in range(3)]


def test_dither_parameters_need_the_plates():
    plain = [capacitor for capacitor in dithered_array() if "dp" not in capacitor[:2]]
    assert "dither" not in measure.array_weights(plain)["p"]
    with pytest.raises(measure.MeasureError):
        blocks.array_parameters(plain)
