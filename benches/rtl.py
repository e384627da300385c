#!/usr/bin/env python3
"""RTL bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import logic, rfpath  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "rtl"))
    rfpath.report("rtl bench: the tuner's testbench and reset test in Icarus")

    # Both runs are read before either figure is printed, so a failed run prints none
    try:
        failures = logic.parse_bench(logic.simulate(logic.BENCH, folder, "tuner_tb", report=rfpath.report))
        unknowns = logic.parse_reset(logic.simulate(logic.RESET_TEST, folder, "tuner_reset_tb",
                                                    report=rfpath.report))
    except (logic.LogicError, OSError) as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
