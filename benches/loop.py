#!/usr/bin/env python3
"""Loop bench"""
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import ngspice, rfpath, whole  # noqa: E402

CYCLES = 12
OFFSET = 4


def run_from(setup, best, start):
    """Whole circuit from start; returns its figures' lines."""
    def report(line):
        rfpath.report(f"[from {start}] {line.strip()}")

    # Precharge to the start code's own steady state
    level, levels = setup.steady_state(start, 0.3, 1.6, report=report)
    report(f"whole circuit from code {start}, store at {level:.4f} V")
    text = whole.deck(setup.header, setup.netlist, setup.vdd, setup.lscale, start, levels, CYCLES)
    figures = ngspice.run(text, setup.folder, f"loop_from_{start:02d}",
                          ["loaded_code", "final_code", "final_vout_v"] + whole.cycle_names(CYCLES),
                          timeout=3600)
    loaded = round(figures["loaded_code"])
    final = round(figures["final_code"])
    if loaded != start:
        raise rfpath.SearchError(f"the logic loaded code {loaded}, not {start}")
    report(f"code {final} after {CYCLES} cycles, store {figures['final_vout_v']:.4f} V")
    codes = " ".join(str(round(figures[f"cycle_code_{k}"])) for k in range(1, CYCLES + 1))
    report(f"codes {codes}")
    return [f"code_error = {abs(final - best)}",
            f"held_step_mv = {whole.held_step(figures, CYCLES, best, start):.3f}"]


def main():
    setup = rfpath.Setup.from_environment(dbm=-10, load_ohm=100e3)
    rfpath.report(f"loop bench at lscale {setup.lscale}")
    best, _ = rfpath.steady_best(setup, probe_volts=0.9, low=0.3, high=1.6, report=rfpath.report)
    rfpath.report(f"best code {best}")
    print(f"best_code = {best}")

    starts = (best - OFFSET, best + OFFSET)
    for start in starts:
        if not 0 <= start <= 31:
            raise rfpath.SearchError(f"start code {start} is outside the bank")

    # Both starts side by side, one ngspice run each; their decks carry the start code in their names
    with ThreadPoolExecutor(max_workers=len(starts)) as pool:
        results = list(pool.map(lambda start: run_from(copy.copy(setup), best, start), starts))
    for lines in results:
        for line in lines:
            print(line)


if __name__ == "__main__":
    main()
