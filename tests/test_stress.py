"""Device voltage measurement tests"""
import pytest

from trotank import ngspice, stress

NETLIST = """* two cells
.subckt pair rf out vss
XM1 rf rf inner vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
XC1 rf inner sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XM2 inner
+ inner out inner sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends pair
.subckt other a b
XM9 a a b b sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends other
"""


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
