#!/usr/bin/env python3
"""Sensitivity bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import rfpath  # noqa: E402


def main():
    setup = rfpath.Setup.from_environment(dbm=-20, load_ohm=10e6, settle_ns=300, window_ns=60)
    print(f"sensitivity search at -20 dBm into 10 Mohm, lscale {setup.lscale}", flush=True)
    best, results = rfpath.steady_best(setup, probe_volts=0.3, low=0.02, high=1.5,
                                       report=lambda line: print(line, flush=True))
    lower, upper, amplitude = results[best]
    print(f"{setup.runs} runs")
    print(f"best_code = {best}")
    print(f"rfrec_v = {amplitude:.4f}")
    print(f"drift_mv = {1e3 * (upper - lower):.3f}")
    print(f"vout_v = {lower:.5f}")


if __name__ == "__main__":
    main()
