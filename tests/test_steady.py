"""Steady-state solver tests"""
import math

import pytest

from trotank import steady


def quiet(_line):
    pass


def diode_store(level):
    """Net store current that falls through zero at `level`, steeply above it."""
    def current(volts):
        return 1e-5 * (1 - math.exp((volts - level) / 0.05))
    return current


def test_finds_known_level():
    lower, upper = steady.solve(diode_store(0.73), 0.3, 1.6, report=quiet)
    assert lower <= 0.73 <= upper
    assert upper - lower <= 0.002


def test_same_level_from_both_precharges():
    from_below = steady.solve(diode_store(0.47), 0.3, 1.5, report=quiet)
    from_above = steady.solve(diode_store(0.47), 0.05, 1.2, report=quiet)
    assert abs(from_below[0] - from_above[0]) < 0.010


def test_swapped_sign_fails():
    def rising(volts):
        return -diode_store(0.73)(volts)
    with pytest.raises(steady.SteadyStateError):
        steady.solve(rising, 0.3, 1.6, report=quiet)


def test_no_crossing_fails():
    with pytest.raises(steady.SteadyStateError):
        steady.solve(diode_store(2.5), 0.3, 1.6, report=quiet)


def test_garbled_current_fails():
    def garbled(volts):
        return float("nan") if volts > 0.5 and volts < 1.5 else diode_store(0.73)(volts)
    with pytest.raises(steady.SteadyStateError):
        steady.solve(garbled, 0.3, 1.6, report=quiet)


def test_undecided_search_fails():
    with pytest.raises(steady.SteadyStateError):
        steady.solve(diode_store(0.73), 0.3, 1.6, limit=2, report=quiet)
