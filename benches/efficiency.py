#!/usr/bin/env python3
"""Efficiency bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import rfpath  # noqa: E402


def main():
    setup = rfpath.Setup.from_environment(dbm=-10, load_ohm=100e3)
    level = rfpath.report_best(setup, probe_volts=0.9, low=0.3, high=1.6)
    print(f"eff_pct = {setup.efficiency_pct(level):.4f}")


if __name__ == "__main__":
    main()
