"""Steady-state solver tests"""
import numpy as np
import pytest

from trotank import steady

# Known levels of an eight-node chain, store last
TARGET = np.array([0.05, 0.08, 0.11, 0.14, 0.17, 0.20, 0.23, 0.28])


def quiet(_line):
    pass


def chain(target, load_ohm=10e6):
    """Net node currents of a diode chain pumped by a fixed bias, zero at target.

    Each element passes more current as its anode rises over its cathode, so
    every node's net current falls with its own level.
    """
    def elements(levels):
        anodes = np.concatenate(([0.0], levels[:-1]))
        return 1e-8 * np.expm1((anodes - levels + 0.05) / 0.04)

    def net(levels):
        flow = elements(levels)
        into = flow - np.concatenate((flow[1:], [levels[-1] / load_ohm]))
        return into

    offset = net(target)
    return lambda levels: net(np.asarray(levels)) - offset


def test_chain_groups_do_not_overlap():
    assert steady.chain_groups(8) == [[0, 3, 6], [1, 4], [2, 5], [7]]
    assert steady.chain_groups(2) == [[0], [1]]


def test_jacobian_of_a_linear_chain():
    conductance = np.array([[-2.0, 1.0, 0.0], [1.0, -2.0, 1.0], [0.0, 1.0, -3.0]])
    start = np.array([0.1, 0.2, 0.3])
    matrix = steady.jacobian(lambda levels: conductance @ levels, start, conductance @ start, 0.01)
    assert np.allclose(matrix, conductance)


def test_finds_known_levels():
    start = TARGET[-1] * np.array([1, 2, 3, 4, 5, 6, 7, 8]) / 8
    levels, last = steady.solve(chain(TARGET), start, report=quiet)
    assert np.max(np.abs(levels - TARGET)) < 1e-3
    assert last < 5e-4


def test_same_levels_from_starts_far_apart():
    low, _ = steady.solve(chain(TARGET), np.full(8, 0.02), report=quiet)
    high, _ = steady.solve(chain(TARGET), TARGET + 0.3, report=quiet)
    assert abs(low[-1] - high[-1]) < 1e-3


def test_swapped_sign_fails():
    currents = chain(TARGET)
    with pytest.raises(steady.SteadyStateError):
        steady.solve(lambda levels: -currents(levels), TARGET + 0.01, report=quiet)


def test_garbled_current_fails():
    currents = chain(TARGET)

    def garbled(levels):
        values = currents(levels)
        values[3] = float("nan")
        return values

    with pytest.raises(steady.SteadyStateError):
        steady.solve(garbled, TARGET + 0.01, report=quiet)


def test_missing_current_fails():
    currents = chain(TARGET)
    with pytest.raises(steady.SteadyStateError):
        steady.solve(lambda levels: currents(levels)[:-1], TARGET + 0.01, report=quiet)


def test_undecided_search_fails():
    with pytest.raises(steady.SteadyStateError):
        steady.solve(chain(TARGET), np.full(8, 0.02), limit=2, report=quiet)


def clamped(target, slope=15e-3, knee=0.005):
    """The open chain with a limiter on the store: no current below its knee, 15 mA/V above, zero at target."""
    currents = chain(target, load_ohm=1e12)

    def shunt(volts):
        return slope * knee * np.logaddexp(0, (volts - target[-1] + 0.005) / knee)

    def net(levels):
        values = currents(levels)
        values[-1] -= shunt(levels[-1]) - shunt(target[-1])
        return values
    return net


def test_sharp_clamp_converges_from_far_below():
    target = 1.65 * np.arange(1, 9) / 8
    levels, _ = steady.solve(clamped(target), 0.5 * np.arange(1, 9) / 8, report=quiet)
    assert abs(levels[-1] - target[-1]) < 1e-3


def store_coupled(target, share=4.0):
    """The chain with every inner node also drawing current in step with the store, zero at target."""
    currents = chain(target)
    slope = 1e-8 / 0.04

    def net(levels):
        values = currents(levels)
        values[:-1] -= share * slope * (levels[-1] - target[-1])
        return values
    return net


def test_store_reaching_every_node_converges():
    levels, _ = steady.solve(store_coupled(TARGET), TARGET + 0.05, report=quiet)
    assert np.max(np.abs(levels - TARGET)) < 1e-3
