"""Array weights, trim walk and residue tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import netlist  # noqa: E402

UNITS = [1, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512]
CAL_UNITS = [1, 2, 4, 8]


def ideal_array():
    """Capacitors of an ideal huscal_array in units: CA equals everything else on K, so a cal unit weighs half."""
    capacitors = []
    for side in ("p", "n"):
        capacitors += [(f"x{side}", f"b{side}{index}", float(units)) for index, units in enumerate(UNITS)]
        capacitors += [(f"k{side}", f"c{side}{4 * cap + bit}", float(CAL_UNITS[bit])) for cap in range(5) for bit in range(4)]
        capacitors += [(f"x{side}", f"k{side}", 78.0), (f"k{side}", "vss", 3.0)]
    return capacitors


# Weights

def test_cal_weight_through_the_coupling_capacitor():
    # X: 100 in all with CA = 10; K: CA and one cal capacitor of 10, so K holds 20 in all
    capacitors = []
    for side in "pn":
        capacitors += [(f"x{side}", f"b{side}{i}", 8.0) for i in range(11)] + [(f"x{side}", "vss", 2.0)]
        capacitors += [(f"x{side}", f"k{side}", 10.0), (f"k{side}", f"c{side}0", 10.0)]
        capacitors += [(f"k{side}", f"c{side}{n}", 1e-9) for n in range(1, 20)]
    weights = measure.array_weights(capacitors)
    determinant = 100.0 * (20.0 + 19e-9) - 100.0
    assert weights["n"]["cal"][0][0] == pytest.approx(10.0 * 10.0 / determinant, rel=1e-6)
    assert weights["p"]["main"][3] == pytest.approx(8.0 * (20.0 + 19e-9) / determinant, rel=1e-6)


def test_ideal_array_gives_binary_weights_and_quarter_lsb_cal_step():
    main, cal_p, cal_n = measure.lsb_weights(measure.array_weights(ideal_array()))
    assert main == pytest.approx([float(units) for units in UNITS], rel=1e-9)
    assert cal_p[4] == pytest.approx([0.25, 0.5, 1.0, 2.0], rel=1e-9)
    assert cal_n[0] == pytest.approx([0.25, 0.5, 1.0, 2.0], rel=1e-9)


def test_weights_reject_garbled_capacitors():
    capacitors = ideal_array()
    with pytest.raises(measure.MeasureError):
        measure.array_weights(capacitors[:-40])
    with pytest.raises(measure.MeasureError):
        measure.array_weights(capacitors[:5] + [("xp", "bp3", float("nan"))] + capacitors[5:])
    with pytest.raises(measure.MeasureError):
        measure.array_weights(capacitors + [("xp", "bp3", None)])


# Trim walk

CAL = [[0.25, 0.5, 1.0, 2.0] for _ in range(5)]


def weights_with(changes):
    main = [float(units) for units in UNITS]
    for index, change in changes.items():
        main[index] += change
    return main


def test_ideal_weights_need_no_code():
    walk = measure.trim_walk(weights_with({}), CAL, CAL)
    assert walk["codes"] == [0, 0, 0, 0, 0]
    assert walk["untrimmed"] == pytest.approx([0, 0, 0, 0, 0])


def test_heavy_and_light_msb_in_both_signs():
    heavy = measure.trim_walk(weights_with({10: 1.0}), CAL, CAL)
    light = measure.trim_walk(weights_with({10: -1.1}), CAL, CAL)
    assert heavy["codes"] == [0, 0, 0, 0, -4]
    assert heavy["untrimmed"][4] == pytest.approx(1.0)
    assert light["codes"] == [0, 0, 0, 0, 4]
    assert light["remainders"][4] == pytest.approx(0.1)


def test_code_sign_picks_the_side():
    cal_p = [[0.3, 0.6, 1.2, 2.4] for _ in range(5)]
    cal_n = [[0.2, 0.4, 0.8, 1.6] for _ in range(5)]
    assert measure.trim_walk(weights_with({10: -0.6}), cal_p, cal_n)["codes"][4] == 2
    assert measure.trim_walk(weights_with({10: 0.6}), cal_p, cal_n)["codes"][4] == -3


def test_remainder_is_carried_upward():
    # C5 light by 0.12 keeps code 0 and leaves 0.12; C6 light by 0.14 then needs one step only with the carry
    walk = measure.trim_walk(weights_with({6: -0.12, 7: -0.14}), CAL, CAL)
    assert walk["codes"][:3] == [0, 1, 0]
    assert walk["remainders"][0] == pytest.approx(0.12)
    assert walk["remainders"][1] == pytest.approx(-0.11)
    trimmed = walk["trimmed"]
    bottom = sum(trimmed[:6])
    assert sum(trimmed) - 1024 == pytest.approx(sum(walk["remainders"]) * -1, abs=1e-9)
    assert trimmed[7] == pytest.approx(2 * bottom + 0.11)


def test_code_saturates_at_the_end_of_its_range():
    assert measure.trim_walk(weights_with({10: -5.0}), CAL, CAL)["codes"][4] == 15
    assert measure.trim_walk(weights_with({10: 5.0}), CAL, CAL)["codes"][4] == -15


def test_trim_walk_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.trim_walk(weights_with({})[:10], CAL, CAL)
    with pytest.raises(measure.MeasureError):
        measure.trim_walk(weights_with({3: -5.0}), CAL, CAL)
    with pytest.raises(measure.MeasureError):
        measure.trim_walk(weights_with({}), CAL[:4], CAL)
    with pytest.raises(measure.MeasureError):
        measure.trim_walk(weights_with({}), [[0.25, 0.5, 1.0]] * 5, CAL)


def test_trim_bits_are_sign_magnitude():
    assert measure.trim_bits(-5) == 0b10101
    assert measure.trim_bits(15) == 0b01111
    assert measure.trim_bits(0) == 0
    with pytest.raises(measure.MeasureError):
        measure.trim_bits(16)


# Residue

LSB = 1.0 / 512


def x_values(level, code, attenuation=0.9, dac_error_lsb=0.0):
    dac = (code - 512) * LSB
    return -attenuation * level, attenuation * (dac - level + dac_error_lsb * LSB)


def test_residue_known_answer_and_sign():
    level = 0.3
    code = 665
    msb, end = x_values(level, code)
    errors, attenuations = measure.residue_errors([level], [code], [msb], [end])
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert attenuations[0] == pytest.approx(0.9)
    msb, end = x_values(level, code, dac_error_lsb=0.2)
    assert measure.residue_errors([level], [code], [msb], [end])[0][0] == pytest.approx(-0.2)
    msb, end = x_values(-level, 358, dac_error_lsb=-0.3)
    assert measure.residue_errors([-level], [358], [msb], [end])[0][0] == pytest.approx(0.3)


def test_residue_ignores_a_code_moved_by_comparator_offset():
    level = 0.3
    for code in (664, 665, 666):
        msb, end = x_values(level, code, dac_error_lsb=0.1)
        assert measure.residue_errors([level], [code], [msb], [end])[0][0] == pytest.approx(-0.1)


def test_residue_uses_the_attenuation_of_its_own_msb_trial():
    level, code = 0.3, 665
    msb, end = x_values(level, code)
    scaled = measure.residue_errors([level], [code], [msb * 2 / 3], [end])[0][0]
    assert scaled == pytest.approx(0.5 * (665.6 - 665), rel=1e-3)


def test_residue_rejects_garbled_input():
    msb, end = x_values(0.3, 665)
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([0.3, 0.4], [665], [msb], [end])
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([0.001], [512], [msb], [end])
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([0.3], [665], [-msb], [end])
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([0.3], [1024], [msb], [end])


# Netlist

NESTED = """
* test array
.subckt pair top bottom
XA top bottom cap_cmim w=1.145u l=1.145u
XB top bottom cap_cmim w=1.145u l=1.145u
.ends pair
.subckt huscal_array XP BP VSS
X1 XP BP pair
XC XP inner cap_cmim w=1.145u l=1.145u
CW1 XP VSS 2.5f
CW2 inner
+ VSS c=0.5f
CW3 BP substrate 1f
RTIE substrate 0 1m
.ends huscal_array
"""


def test_netlist_flattens_units_and_wires():
    found = netlist.capacitors(NESTED, "huscal_array", "xdut.xarray")
    assert ("c.xdut.xarray.x1.xa.c1", "xp", "bp", "cap_cmim", None) in found
    assert ("c.xdut.xarray.x1.xb.c1", "xp", "bp", "cap_cmim", None) in found
    assert ("c.xdut.xarray.xc.c1", "xp", "inner", "cap_cmim", None) in found
    assert ("c.xdut.xarray.cw1", "xp", "vss", "c", pytest.approx(2.5e-15)) in found
    assert ("c.xdut.xarray.cw2", "inner", "vss", "c", pytest.approx(0.5e-15)) in found
    assert ("c.xdut.xarray.cw3", "bp", "substrate", "c", pytest.approx(1e-15)) in found
    assert len(found) == 6


def test_netlist_rejects_unknown_parts():
    with pytest.raises(measure.MeasureError):
        netlist.capacitors(NESTED, "huscal_core", "x")
    with pytest.raises(measure.MeasureError):
        netlist.capacitors(NESTED.replace("X1 XP BP pair", "X1 XP BP other"), "huscal_array", "x")
    with pytest.raises(measure.MeasureError):
        netlist.capacitors(NESTED.replace("CW1 XP VSS 2.5f", "RW1 XP VSS 2.5"), "huscal_array", "x")
    with pytest.raises(measure.MeasureError):
        netlist.capacitors(NESTED.replace("RTIE substrate 0", "RTIE substrate XP"), "huscal_array", "x")
    with pytest.raises(measure.MeasureError):
        netlist.capacitors(NESTED.replace("2.5f", "big"), "huscal_array", "x")


def test_residue_summary_known_answer():
    levels = [-0.75, -0.25, 0.25, 0.75]
    # Offset 0.2, a gain of -1 LSB over the span of 2 V, and +-0.05 about the line
    errors = [0.2 - 0.5 * x + bump for x, bump in zip(levels, (0.05, -0.05, -0.05, 0.05))]
    summary = measure.residue_summary(levels, errors, 1.0)
    assert summary["residue_offset_lsb"] == pytest.approx(0.2)
    assert summary["residue_gain_lsb"] == pytest.approx(-1.0)
    assert summary["residue_inl_lsb"] == pytest.approx(0.05)
    assert summary["residue_error_lsb"] == pytest.approx(0.425)


def test_residue_summary_sign_of_gain():
    levels = [-0.5, 0.0, 0.5]
    assert measure.residue_summary(levels, [-0.1, 0.0, 0.1])["residue_gain_lsb"] == pytest.approx(0.4)
    assert measure.residue_summary(levels, [0.1, 0.0, -0.1])["residue_gain_lsb"] == pytest.approx(-0.4)


def test_residue_summary_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.residue_summary([0.1, 0.2], [0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.residue_summary([0.1, 0.2, 0.3], [0.0, float("nan"), 0.0])
    with pytest.raises(measure.MeasureError):
        measure.residue_summary([0.5, 0.5, 0.5], [0.0, 0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.residue_summary([0.1, 0.2, 0.3], [0.0, 0.1])



# Found against computed codes

def test_trim_gaps_are_found_less_computed():
    assert measure.trim_gaps([1, -2, 0, 15, -3], [0, -2, 1, 13, -1]) == [1, 0, -1, 2, -2]


def test_trim_gap_summary_known_answer():
    gaps = [[1, 0, 0, 0, 2], [-1, 0, 0, 1, -1], [0, 0, 3, 0, -2], [0, 0, -1, 0, 0]]
    summary = measure.trim_gap_summary(gaps)
    assert summary["mean"] == pytest.approx([0.0, 0.0, 0.5, 0.25, -0.25])
    assert summary["rms"] == pytest.approx([0.5 ** 0.5, 0.0, 2.5 ** 0.5, 0.5, 2.25 ** 0.5])
    assert summary["c9_misses"] == 2
    assert measure.trim_gap_summary(gaps, allowed=2)["c9_misses"] == 0


def test_trim_gaps_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.trim_gaps([0, 0, 0, 0], [0, 0, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.trim_gaps([0, 0, 0, 0, 16], [0, 0, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.trim_gaps([0, 0, 0, 0, 0.5], [0, 0, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.trim_gap_summary([])
    with pytest.raises(measure.MeasureError):
        measure.trim_gap_summary([[0, 0, 0, 0]])
