#!/usr/bin/env python3
"""Stress bench"""
import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import ngspice, rfpath, stress  # noqa: E402

OPEN_OHM = 1e12


def main():
    # Best code at 0 dBm with the load open
    setup = rfpath.Setup.from_environment(dbm=0, load_ohm=OPEN_OHM)
    rfpath.report(f"stress at 0 dBm, load open, supply {setup.vdd} V")
    best, _ = rfpath.best_code(setup, probe_volts=1.5, report=rfpath.report)
    level, levels = setup.steady_state(best, 1.5, 3.0, report=rfpath.report)
    rfpath.report(f"store settles at {level:.4f} V at code {best}")
    print(f"store_v = {level:.4f}")

    # Device voltages with the loop supply up and off
    netlist = Path(setup.netlist).read_text()
    rectifier_ports = {"rf": "rfrec", "vstore": "vstore", "vss": "0"}
    bank_ports = {"rfin": "rfin", "rfrec": "rfrec", "vdd": "vdd", "vss": "0", **{f"b{k}": f"b{k}" for k in range(5)}}
    devices = (stress.transistors(netlist, "rectifier", "xrectifier", rectifier_ports)
               + stress.transistors(netlist, "tuning_bank", "xbank", bank_ports))
    probes, labels = stress.probe_lines(devices, setup.settle_ns, setup.settle_ns + setup.window_ns)
    worst_volts = 0.0
    for supply in (setup.vdd, 0.0):
        case = copy.copy(setup)
        case.vdd = supply
        text = case.deck(best, levels, probes)
        figures = ngspice.run(text, setup.folder, f"stress_supply_{round(supply * 100):03d}",
                              [f"stress_{index}" for index in range(len(labels))])
        label, volts = stress.worst(figures, labels)
        rfpath.report(f"  supply {supply} V: largest {volts:.3f} V, {label}")
        worst_volts = max(worst_volts, volts)
    print(f"device_v = {worst_volts:.4f}")


if __name__ == "__main__":
    main()
