"""Tests of the mode entry bench's helpers"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mode_entry  # noqa: E402


def test_trim_word_places_each_code():
    word = mode_entry.trim_word([3, 0, 0, 0, -5])
    assert word & 31 == 3
    assert word >> 20 & 31 == 16 | 5
    assert word >> 5 & 0x7FFF == 0


def test_selected_plates_follow_the_sign():
    assert mode_entry.selected([5, 0, 0, 0, 0]) == [("p", 0), ("p", 2)]
    assert mode_entry.selected([0, -6, 0, 0, 0]) == [("n", 5), ("n", 6)]
    assert mode_entry.selected([0, 0, 0, 0, -8]) == [("n", 19)]


def test_stress_pairs_cover_every_cal_device():
    names = [name for name, _, _ in mode_entry.stress_pairs()]
    cal = [name for name in names if name.startswith("cal_")]
    assert len(cal) == 2 * 20 * 6 * 2
    assert len(set(names)) == len(names)
    gates = {gate for name, gate, _ in mode_entry.stress_pairs() if name.startswith("cal_n7_sn1")}
    assert gates == {"xdut.seln7"}


def test_moments_read_the_time_of_each_maximum():
    text = "stress_a            =  1.5e+00 at=  3.2e-07\nstress_b = 1.1 at= 2e-09\ngate_stress_v = 1.5\n"
    assert mode_entry.moments(text) == {"stress_a": 3.2e-07, "stress_b": 2e-09}
    assert mode_entry.moments("stress_a = 1.5\n") == {}
