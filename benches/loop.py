#!/usr/bin/env python3
"""Loop bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import ngspice, rfpath, whole  # noqa: E402

CYCLES = 12
OFFSET = 4


def main():
    setup = rfpath.Setup.from_environment(dbm=-10, load_ohm=100e3)
    rfpath.report(f"loop bench at lscale {setup.lscale}")
    best, _ = rfpath.steady_best(setup, probe_volts=0.9, low=0.3, high=1.6, report=rfpath.report)
    rfpath.report(f"best code {best}")
    print(f"best_code = {best}")

    for start in (best - OFFSET, best + OFFSET):
        if not 0 <= start <= 31:
            raise rfpath.SearchError(f"start code {start} is outside the bank")

        # Precharge to the start code's own steady state
        level, levels = setup.steady_state(start, 0.3, 1.6, report=rfpath.report)
        rfpath.report(f"whole circuit from code {start}, store at {level:.4f} V")
        text = whole.deck(setup.header, setup.netlist, setup.vdd, setup.lscale, start, levels, CYCLES)
        figures = ngspice.run(text, setup.folder, f"loop_from_{start:02d}",
                              ["loaded_code", "final_code", "final_vout_v"] + whole.cycle_names(CYCLES),
                              timeout=3600)
        loaded = round(figures["loaded_code"])
        final = round(figures["final_code"])
        if loaded != start:
            raise rfpath.SearchError(f"the logic loaded code {loaded}, not {start}")
        rfpath.report(f"  from {start}: code {final} after {CYCLES} cycles, store {figures['final_vout_v']:.4f} V")
        print(f"code_error = {abs(final - best)}")
        codes = " ".join(str(round(figures[f"cycle_code_{k}"])) for k in range(1, CYCLES + 1))
        rfpath.report(f"  codes {codes}")
        print(f"held_step_mv = {whole.held_step(figures, CYCLES, best, start):.3f}")


if __name__ == "__main__":
    main()
