#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trotank import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}

# Transistor points from the CI runs at ffcf058 and ac3485d, which agree (schematic rectifier, extracted bank), typed in from
# build/signoff/trotank/spec/values.csv of that run
EFFICIENCY_POINTS = {"tt": 12.32, "ss_cold": 10.62, "ff_hot": 14.07}
SENSITIVITY_POINT = 0.301
OUTPUT_POINT_100K = 1.1100


def report(line):
    print(line, flush=True)


def figure(width=5.0, height=3.4):
    return plt.subplots(figsize=(width, height), dpi=110)


def save(fig, path, note):
    fig.text(0.01, 0.01, note, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    report(f"wrote {path}")


def best_point(corner, dbm, load_ohm, lscale=1.0):
    """Operating point at the code with the highest output, a bank end allowed."""
    points = {code: model.operate(corner, code, lscale, dbm, load_ohm) for code in model.BANK_CODES}
    code = model.pick_best({code: point.rectifier.output_v for code, point in points.items()})
    return points[code]


def efficiency(folder):
    powers = np.arange(-25, 0.5, 1.0)
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110)
    for name in CORNERS:
        corner = model.load_corner(name)
        report(f"efficiency and output against input power at {name}")
        points = [best_point(corner, dbm, 100e3) for dbm in powers]
        efficiency_pct = np.array([point.efficiency_pct() for point in points])
        # Past 1.9 V the limiter, which the model leaves out, holds the store
        clamped = np.array([point.rectifier.output_v > 1.9 for point in points])
        left.plot(powers[~clamped], efficiency_pct[~clamped], color=COLOURS[name], label=f"model {name}")
        left.plot(powers[clamped], efficiency_pct[clamped], color=COLOURS[name], linestyle=":")
        left.plot([-10], [EFFICIENCY_POINTS[name]], "o", color=COLOURS[name], mfc="none")
        weak = [best_point(corner, dbm, 10e6).rectifier.output_v for dbm in powers]
        right.plot(powers, weak, color=COLOURS[name], label=f"model {name}")
    right.plot([-20], [SENSITIVITY_POINT], "o", color=COLOURS["tt"], mfc="none", label="transistors tt")
    right.axhline(1.9, color="0.5", linestyle=":", linewidth=1)
    right.set_ylim(0, 2.5)
    left.set_xlabel("input power (dBm)")
    left.set_ylabel("efficiency into 100 kohm (%)")
    right.set_xlabel("input power (dBm)")
    right.set_ylabel("DC output into 10 Mohm (V)")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.grid(alpha=0.3)
    save(fig, folder / "efficiency.png",
         "Model (trotank/model.py, model/*.toml), best code at each point; dotted past 1.9 V, where the unmodelled "
         "limiter holds the store. Circles: transistors, CI run at ac3485d.")


def load(folder):
    loads = np.logspace(4, 7, 31)
    fig, axis = figure()
    for name in CORNERS:
        corner = model.load_corner(name)
        report(f"output against load at {name}")
        volts = np.array([best_point(corner, -10, load_ohm).rectifier.output_v for load_ohm in loads])
        clamped = volts > 1.9
        axis.plot(loads[~clamped], volts[~clamped], color=COLOURS[name], label=f"model {name}")
        axis.plot(loads[clamped], volts[clamped], color=COLOURS[name], linestyle=":")
    axis.plot([100e3], [OUTPUT_POINT_100K], "o", color=COLOURS["tt"], mfc="none", label="transistors tt")
    axis.set_xscale("log")
    axis.set_xlabel("load (ohm)")
    axis.set_ylabel("DC output at -10 dBm (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.axhline(1.9, color="0.5", linestyle=":", linewidth=1)
    save(fig, folder / "load.png", "Model, best code at each load; dotted past 1.9 V, where the unmodelled limiter "
                                   "holds the store. Circle: transistors, CI run at ac3485d.")


def lock_clocks(corner, answer, start, best, clocks=40):
    """Clocks until the code comes within 1 of best and stays there."""
    codes = []
    model.run_loop(corner, answer, start, answer.levels[start], clocks, 8,
                   trace=lambda clock, code, store, held, rose, slow: codes.append((clock, code)))
    last_out = 0
    for clock, code in codes:
        if abs(code - best) > 1:
            last_out = clock
    return last_out if last_out < codes[-1][0] else None


NO_LOCK_US = 20.0


def lock(folder):
    fig, axis = figure()
    corner = model.load_corner("tt")
    for lscale, marker in ((0.8, "o"), (1.0, "s")):
        report(f"lock time against start code at lscale {lscale}")
        answer = model.plant(corner, lscale, -10, 100e3, 2e-12)
        best = answer.best()
        starts, times, stuck = [], [], []
        for start in model.BANK_CODES:
            clocks = lock_clocks(corner, answer, start, best)
            if clocks is None:
                stuck.append(start)
            else:
                starts.append(start)
                times.append(0.5 * clocks)
        line, = axis.plot(starts, times, marker, markersize=3, label=f"coil x{lscale}, best code {best}")
        if stuck:
            axis.plot(stuck, [NO_LOCK_US] * len(stuck), "x", color=line.get_color(),
                      label=f"coil x{lscale}: no lock in {NO_LOCK_US:.0f} us")
    axis.set_xlabel("start code")
    axis.set_ylabel("lock time (us)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, folder / "lock.png", "Model at tt, -10 dBm into 100 kohm, 2 pF: time until the code stays within 1 "
                                   "of the best code.")


LOOP_LINE = re.compile(r"\[from (\d+)\] codes ([0-9 ]+)$")


def trace(folder, log, run):
    """Codes a cycle from the loop bench's log of a whole-circuit run."""
    text = Path(log).read_text()
    runs = {int(match.group(1)): [int(word) for word in match.group(2).split()]
            for match in map(LOOP_LINE.search, text.splitlines()) if match}
    best = re.search(r"best_code = (\d+)", text)
    if not runs or not best:
        raise SystemExit(f"{log}: no loop runs or best code in it")
    fig, axis = figure()
    for start, codes in sorted(runs.items()):
        axis.step(range(0, len(codes) + 1), [start] + codes, where="post", label=f"from code {start}")
    axis.axhline(int(best.group(1)), color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("clock cycle (2 MHz)")
    axis.set_ylabel("bank code")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, folder / "lock_trace.png", f"Whole circuit on transistors (schematic leaves, extracted bank), loop bench at tt, coil x0.8: {run}")


MONITOR_DECK = """* Monitor hysteresis
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {cell}
vdd vdd 0 1.8
vref reference 0 0.8
rref reference vref 10k
vin vin 0 pwl(0 0.6 1m 0.6 41m 1.0 81m 0.6)
xdut vin vref ready vdd 0 monitor
.control
set num_threads=1
tran 20u 81m
wrdata {out} v(vin) v(ready)
.endc
.end
"""


def monitor(folder, kit):
    deck_folder = Path(tempfile.mkdtemp(prefix="monitor_"))
    out = deck_folder / "monitor.txt"
    deck = deck_folder / "monitor.sp"
    # The xschem netlist keeps its subcircuit lines commented for the benches, which add them back
    netlist = ROOT / "build" / "xschem" / "monitor.spice"
    if not netlist.is_file():
        raise SystemExit(f"{netlist} is missing: run make first")
    cell = deck_folder / "monitor_cell.spice"
    cell.write_text(netlist.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends"))
    deck.write_text(MONITOR_DECK.format(kit=kit, cell=cell, out=out))
    report("monitor: 0.6 to 1.0 V and back over 80 ms, schematic at tt")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck_folder)
    if result.returncode != 0 or not out.is_file():
        raise SystemExit(f"monitor run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    table = np.loadtxt(out)
    time, vin, ready = table[:, 0], table[:, 1], table[:, 3]
    rising = time < 41e-3
    fig, axis = figure()
    axis.plot(vin[rising], ready[rising], color="tab:blue", label="store rising")
    axis.plot(vin[~rising], ready[~rising], color="tab:red", linestyle="--", label="store falling")
    axis.set_xlabel("VSTORE (V)")
    axis.set_ylabel("READY (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, folder / "monitor.png", "Monitor schematic at tt, VDD 1.8 V, VREF 0.8 V through 10 kohm, 10 mV/ms ramps.")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("plot", choices=["efficiency", "load", "lock", "trace", "monitor"])
    parser.add_argument("--log", help="loop bench log, for trace")
    parser.add_argument("--run", default="", help="the run that wrote the log, for trace's note")
    parser.add_argument("--kit", default=None, help="kit folder (PDK_ROOT/sky130A), for monitor")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    folder = Path(options.out)
    if options.plot == "trace":
        if not options.log:
            raise SystemExit("trace needs --log")
        trace(folder, options.log, options.run or options.log)
    elif options.plot == "monitor":
        import os
        kit = options.kit or str(Path(os.environ["PDK_ROOT"]) / "sky130A")
        monitor(folder, kit)
    else:
        {"efficiency": efficiency, "load": load, "lock": lock}[options.plot](folder)


if __name__ == "__main__":
    main()
