#!/usr/bin/env python3
"""Efficiency bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import rfpath  # noqa: E402


def main():
    setup = rfpath.Setup.from_environment(dbm=-10, load_ohm=100e3)
    print(f"efficiency search at -10 dBm into 100 kohm, lscale {setup.lscale}", flush=True)
    best, results = rfpath.steady_best(setup, probe_volts=0.9, low=0.3, high=1.6,
                                       report=lambda line: print(line, flush=True))
    lower, upper, amplitude = results[best]
    print(f"{setup.runs} runs")
    print(f"best_code = {best}")
    print(f"rfrec_v = {amplitude:.4f}")
    print(f"vout_v = {lower:.5f}")
    print(f"drift_mv = {1e3 * (upper - lower):.3f}")
    print(f"eff_pct = {setup.efficiency_pct(lower):.4f}")


if __name__ == "__main__":
    main()
