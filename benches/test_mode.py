#!/usr/bin/env python3
"""Test mode bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import ngspice, rfpath, testmode  # noqa: E402

# Load five codes below the best code
# The three steps end two codes below it. The first run step has no decision
# behind it, and the second climbs onto the best code on the comparator's
# decision. A load that wraps from 31 to 0 would need about ten more run clocks
# to reach the best code; the logic bench checks the wrap instead.
OFFSET = 5
RUN_CLOCKS = 2
PROBE_VOLTS = 0.9


def main():
    setup = rfpath.Setup.from_environment(dbm=-10, load_ohm=100e3)
    rfpath.report(f"test mode bench at lscale {setup.lscale}")

    # Best code
    # The current search alone picks the steady-state search's code at typical
    # (code 8 from both), and saves its three steady states, about 3.5 CPU-minutes.
    best, _ = rfpath.best_code(setup, PROBE_VOLTS, report=rfpath.report)
    rfpath.report(f"best code {best} by the current search at {PROBE_VOLTS} V")
    loaded = best - OFFSET
    reads = testmode.sequence(loaded, RUN_CLOCKS)
    rfpath.report("sequence " + " ".join(read.mode for read in reads))

    # Precharge to the loaded code's own steady state, from the probe level
    level, levels = setup.steady_state(loaded, 0.3, 1.6, start=rfpath.shared_levels(PROBE_VOLTS),
                                       report=rfpath.report)
    rfpath.report(f"whole circuit from code {loaded}, store at {level:.4f} V")
    text = testmode.deck(setup.header, setup.netlist, setup.vdd, setup.lscale, reads, levels)
    figures = ngspice.run(text, setup.folder, f"test_mode_from_{loaded:02d}", testmode.figure_names(reads),
                          timeout=3600)

    # Read-backs
    judged = testmode.judge(figures, reads, setup.vdd)
    for result in judged:
        rfpath.report(testmode.describe(result))
    error = testmode.lock_code_error(judged, best)
    out_delay = testmode.delay_ns(figures, "out")
    bank_delay = testmode.delay_ns(figures, "bank")
    rfpath.report(f"store {figures['final_vout_v']:.4f} V over the last clock")
    print(f"best_code = {best}")
    print(f"loaded_code = {loaded}")
    print(f"final_code = {judged[-1].code_out}")
    print(f"test_reads_wrong = {testmode.reads_wrong(judged)}")
    print(f"lock_code_error = {error}")
    print(f"code_out_delay_ns = {out_delay:.3f}")
    print(f"bank_delay_ns = {bank_delay:.3f}")


if __name__ == "__main__":
    main()
