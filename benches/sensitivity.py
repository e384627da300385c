#!/usr/bin/env python3
"""Sensitivity bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import rfpath  # noqa: E402


def main():
    setup = rfpath.Setup.from_environment(dbm=-20, load_ohm=10e6, settle_ns=300, window_ns=60)
    rfpath.report_best(setup, probe_volts=0.3, low=0.02, high=1.5)


if __name__ == "__main__":
    main()
