"""Tests of the bench plumbing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import simulate  # noqa: E402


def test_simulated_time_of_a_deck_and_of_control_lines():
    assert simulate.simulated("* deck\n.tran 100p 385n\n.end") == ", 0.385 us of transient"
    assert simulate.simulated("save v(x)\ntran 2e-09 1.125875e-05 uic") == ", 11.26 us of transient"


def test_simulated_time_left_out_where_unknown():
    assert simulate.simulated("tran 1n $&stop") == ""
    assert simulate.simulated("meas tran vcm find v(vcm) at=1u") == ""


def test_offset_variant_shifts_the_comparator_input_in_a_copy_of_the_core():
    lines, core, macro = simulate.offset_variant(2)
    assert (core, macro) == ("huscal_core_offset", "huscal_offset")
    assert "VSHIFT XN XN_SHIFTED 2m" in lines
    assert any(line.startswith("XCOMP ") and " XN_SHIFTED " in line for line in lines)
    assert not any(line.startswith(".subckt huscal_comp") for line in lines)
    assert simulate.offset_variant(0) == ([], "huscal_core", "huscal")


def test_session_takes_a_long_block_of_lines(tmp_path):
    # Bound the test, since the fault it guards against is a hang
    import signal

    def stop(signum, frame):
        raise TimeoutError("ngspice pipe hung")

    signal.signal(signal.SIGALRM, stop)
    signal.alarm(120)
    try:
        where = {"dir": tmp_path, "name": "tt"}
        session = simulate.Session(where, "pipe", "* pipe test\nV1 a 0 1\nR1 a 0 1k\n.end\n")
        lines = [f"echo line_{index}_{'x' * 60}" for index in range(3000)]
        text = session.command(lines)
        session.close()
    finally:
        signal.alarm(0)
    assert f"line_2999_{'x' * 60}" in text
