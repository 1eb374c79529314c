"""Tests of the terminal-pair list"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import netlist  # noqa: E402
import stress  # noqa: E402
import switch_stress  # noqa: E402

BOOT_NETS = ["vdd", "0", "smp", "vin", *(f"b{bit}" for bit in range(10, -1, -1))]


def boot_pairs():
    return stress.cell_pairs("boot", "huscal_boot", "xboot", stress.instance_ports("huscal_boot", BOOT_NETS))


def test_every_pair_of_a_device_with_distinct_nets():
    pairs = {name: (first, second) for name, first, second in boot_pairs()}
    assert pairs["boot_xmoc_ds"] == ("xboot.g", "xboot.off")
    assert pairs["boot_xmoc_gd"] == ("vdd", "xboot.g")
    assert pairs["boot_xs10_gb"] == ("xboot.g", "0")
    assert pairs["boot_xs10_gs"] == ("xboot.g", "vin")
    assert "boot_xmcn_sb" not in pairs


def test_wells_on_ct_are_the_bulk():
    pairs = {name: (first, second) for name, first, second in boot_pairs()}
    assert pairs["boot_xmon_gb"] == ("xboot.p", "xboot.ct")
    assert pairs["boot_xmon_db"] == ("xboot.g", "xboot.ct")
    assert "boot_xmon_sb" not in pairs


def test_reset_generator_only():
    nets = ["vdd", "0", "vref", "vcm", "smp", "rst", "hold", "pre", *(f"d{bit}" for bit in range(10, -1, -1)),
            *(f"b{bit}" for bit in range(10, -1, -1)), "x", "k"]
    pairs = stress.cell_pairs("reset", "huscal_cdac_sw", "xsw", stress.instance_ports("huscal_cdac_sw", nets),
                              prefix="xmr")
    devices = {name.split("_")[1] for name, _, _ in pairs}
    assert "xmrx" in devices and "xmroc" in devices
    assert not any(device.startswith(("xdr", "xme", "xmh")) for device in devices)
    assert ("reset_xmrx_ds", "x", "vcm") in pairs


def test_macro_pairs_take_the_bench_nets():
    pairs = stress.macro_pairs("xdut")
    names = [name for name, _, _ in pairs]
    assert len(names) == len(set(names))
    found = {name: (first, second) for name, first, second in pairs}
    assert found["boot_n_xs10_gs"] == ("xdut.xcore.xbootn.g", "inn")
    assert found["boot_p_xs3_gd"] == ("xdut.xcore.xbootp.g", "xdut.xcore.bp3")
    assert found["boot_p_xmpu_gs"] == ("xdut.smp", "vdd")
    assert found["reset_p_xmrx_gd"] == ("xdut.xcore.xswp.gr", "xdut.xcore.xp")
    assert found["reset_n_xmrin_ds"] == ("xdut.xcore.xswn.rcb", "xdut.xcore.vcm")
    assert "0" not in stress.saved(pairs)
    assert "xdut.xcore.xbootp.ct" in stress.saved(pairs)


def test_unmapped_pin_fails():
    with pytest.raises(netlist.MeasureError):
        stress.macro_pairs("xdut", nets={"vdd": "vdd", "vss": "0"})
    with pytest.raises(netlist.MeasureError):
        stress.instance_ports("huscal_boot", BOOT_NETS[:-1])


def test_voltage_across_either_order():
    assert stress.across("a", "b") == "v(a) - v(b)"
    assert stress.across("b", "a") == "v(b) - v(a)"
    assert stress.across("a", "0") == "v(a)"
    assert stress.across("0", "a") == "-v(a)"


def test_largest_in_both_orders_and_refuses_gaps():
    assert stress.largest({"a": 1.2, "b": 1.7}, ["a", "b"]) == "b"
    assert stress.largest({"a": 1.7, "b": 1.2}, ["a", "b"]) == "a"
    with pytest.raises(netlist.MeasureError):
        stress.largest({"a": 1.2}, ["a", "b"])
    with pytest.raises(netlist.MeasureError):
        stress.largest({"a": float("nan")}, ["a"])
    with pytest.raises(netlist.MeasureError):
        stress.largest({}, [])


def test_bench_deck_measures_every_pair():
    where = {"name": "tt", "header": Path("header.spice"), "netlist": Path("cells.spice")}
    pairs = switch_stress.pairs_of_deck()
    text = switch_stress.deck(where, pairs)
    assert text.count("meas tran stress_") == len(pairs)
    assert "let across_boot_xmoc_ds = abs(v(xboot.g) - v(xboot.off))" in text
    assert "v(0)" not in text
