"""Device voltage measurement tests"""
from pathlib import Path

import pytest

from trotank import ngspice, stress

NETLIST = (Path(__file__).parent / "cases" / "two_cells.spice").read_text()


def test_maps_ports_and_inner_nodes():
    devices = stress.transistors(NETLIST, "pair", "xpair", {"rf": "rfrec", "out": "vstore", "vss": "0"})
    assert devices == [
        ("xpair.XM1", {"d": "rfrec", "g": "rfrec", "s": "xpair.inner", "b": "0"}),
        ("xpair.XM2", {"d": "xpair.inner", "g": "xpair.inner", "s": "vstore", "b": "xpair.inner"}),
    ]


def test_probe_lines_name_every_pair():
    devices = stress.transistors(NETLIST, "pair", "xpair", {"rf": "rfrec", "out": "vstore", "vss": "0"})
    lines, labels = stress.probe_lines(devices, 90, 120)
    assert len(labels) == 8
    assert labels[0] == "xpair.XM1 VGS"
    assert "let across3 = abs(0 - v(xpair.inner))" in lines


def test_worst_both_orders():
    labels = ["first", "second"]
    assert stress.worst({"stress_0": 1.2, "stress_1": 2.1}, labels) == ("second", 2.1)
    assert stress.worst({"stress_0": 2.1, "stress_1": 1.2}, labels) == ("first", 2.1)


def test_missing_peak_fails():
    with pytest.raises(ngspice.SimulationError):
        stress.worst({"stress_0": 1.2}, ["first", "second"])


def test_missing_cell_fails():
    with pytest.raises(stress.NetlistError):
        stress.transistors(NETLIST, "rectifier", "xrectifier", {"rf": "rfrec"})


def test_unmapped_port_fails():
    with pytest.raises(stress.NetlistError):
        stress.transistors(NETLIST, "pair", "xpair", {"rf": "rfrec", "out": "vstore"})


def test_cell_without_transistors_fails():
    with pytest.raises(stress.NetlistError):
        stress.transistors(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty", "xempty", {"a": "a"})


def test_turn_on_peak_known():
    assert stress.turn_on_peak({"peak_v": 2.05, "late_v": 1.03, "last_v": 1.031}) == 2.05


def test_turn_on_still_rising_fails():
    with pytest.raises(ngspice.SimulationError):
        stress.turn_on_peak({"peak_v": 1.80, "late_v": 1.70, "last_v": 1.80})


def test_turn_on_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        stress.turn_on_peak({"peak_v": 1.80, "late_v": 1.70})
