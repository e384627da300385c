#!/usr/bin/env python3
"""Stress bench"""
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import ngspice, rfpath, stress  # noqa: E402

OPEN_OHM = 1e12

# Turn-on case: store starts, and the run's length
TURN_ON_STARTS = (0.0, 1.1)
TURN_ON_NS = 600


def main():
    # Code that charges the store most at 0 dBm with the load open; a bank end counts
    setup = rfpath.Setup.from_environment(dbm=0, load_ohm=OPEN_OHM)
    rfpath.report(f"stress at 0 dBm, load open, supply {setup.vdd} V")
    best, _ = rfpath.best_code(setup, probe_volts=1.5, report=rfpath.report, ends=True)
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

    # Turn-on: 0 dBm switched on with a 1 ns edge, each start and supply side by side
    probes, labels = stress.probe_lines(devices, 0, TURN_ON_NS)

    def turn_on(case):
        start, supply = case
        run = copy.copy(setup)
        run.vdd = supply
        name = f"turn_on_{round(start * 10):02d}_supply_{round(supply * 100):03d}"
        figures = ngspice.run(run.turn_on_deck(best, start, TURN_ON_NS, probes), setup.folder, name,
                              ["peak_v", "peak_ns", "late_v", "last_v"]
                              + [f"stress_{index}" for index in range(len(labels))])
        return case, figures

    cases = [(start, supply) for start in TURN_ON_STARTS for supply in (setup.vdd, 0.0)]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        results = list(pool.map(turn_on, cases))
    peak_volts = 0.0
    device_volts = 0.0
    for (start, supply), figures in results:
        peak = stress.turn_on_peak(figures)
        label, volts = stress.worst(figures, labels)
        rfpath.report(f"  turn-on from {start} V, supply {supply} V: store peak {peak:.3f} V at "
                      f"{figures['peak_ns']:.0f} ns, {figures['last_v']:.3f} V at the end; largest {volts:.3f} V, {label}")
        peak_volts = max(peak_volts, peak)
        device_volts = max(device_volts, volts)
    print(f"turn_on_v = {peak_volts:.4f}")
    print(f"turn_on_device_v = {device_volts:.4f}")


if __name__ == "__main__":
    main()
