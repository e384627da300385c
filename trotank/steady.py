"""Steady state of the rectifier's DC nodes from their net currents."""
import numpy as np


# Largest number of halvings of one Newton step
HALVINGS = 6
# Smallest step that is halved; shorter steps near the solution are taken whole
HALVING_VOLTS = 0.02


class SteadyStateError(RuntimeError):
    pass


def chain_groups(size):
    """Columns that can be moved in one evaluation.

    Each inner node of the rectifier's chain touches only its two neighbours,
    so inner nodes three places apart change disjoint rows of the Jacobian.
    The store, last, moves alone: every well junction ends on it, so it
    reaches every node.
    """
    if size < 2:
        return [list(range(size))]
    inner = size - 1
    return [list(range(first, inner, 3)) for first in range(min(3, inner))] + [[inner]]


def jacobian(currents, levels, base, step):
    """Chain Jacobian of currents at levels by grouped forward differences."""
    size = len(levels)
    matrix = np.zeros((size, size))
    for group in chain_groups(size):
        moved = levels.copy()
        moved[group] += step
        change = (checked(currents, moved) - base) / step
        for column in group:
            rows = range(size) if column == size - 1 else (column - 1, column, column + 1)
            for row in rows:
                if 0 <= row < size:
                    matrix[row, column] = change[row]
    return matrix


def checked(currents, levels):
    values = np.asarray(currents(levels), dtype=float)
    if values.shape != levels.shape or not np.all(np.isfinite(values)):
        raise SteadyStateError(f"unreadable net currents {values} at {np.round(levels, 4)}")
    return values


def solve(currents, start, tolerance=5e-4, largest_step=0.15, difference=4e-3, limit=16, report=print):
    """Levels at which every node's net DC current is zero.

    currents(levels) returns each node's net current, positive where the node
    would charge up; the nodes follow the rectifier's chain. Newton's method
    starts from `start` with a Jacobian of grouped differences, updates it by
    Broyden's rule after each step and takes a new one when a step fails to
    halve the currents. A step of more than HALVING_VOLTS that raises the
    currents is halved until they fall, and a new Jacobian follows it. Every
    node's current must fall as its own level rises. Returns the levels and
    the size of the last step.
    """
    levels = np.array(start, dtype=float)
    base = checked(currents, levels)
    matrix = None
    for iteration in range(limit):
        if matrix is None:
            matrix = jacobian(currents, levels, base, difference)
            rising = [index for index in range(len(levels)) if not matrix[index, index] < 0]
            if rising:
                raise SteadyStateError(f"net current does not fall with level at node {rising[0]}")
        step = -np.linalg.solve(matrix, base)
        largest = float(np.max(np.abs(step)))
        damped = largest > largest_step
        if damped:
            step *= largest_step / largest
        moved = min(largest, largest_step)
        # Halve a step that raises the currents, since a steep clamp makes Newton overshoot
        trial = checked(currents, levels + step)
        halvings = 0
        while np.linalg.norm(trial) > np.linalg.norm(base) and moved > HALVING_VOLTS and halvings < HALVINGS:
            step *= 0.5
            moved *= 0.5
            halvings += 1
            trial = checked(currents, levels + step)
        if halvings:
            report(f"  step {iteration + 1} halved {halvings} times")
        levels = levels + step
        current = trial
        report(f"  step {iteration + 1}: store {levels[-1]:.4f} V, largest move {1e3 * moved:.2f} mV, "
               f"largest net current {1e9 * float(np.max(np.abs(current))):.3f} nA")
        if moved < tolerance and not halvings:
            return levels, moved
        if halvings or (np.linalg.norm(current) > 0.5 * np.linalg.norm(base) and not damped):
            matrix = None
        else:
            matrix = matrix + np.outer(current - base - matrix @ step, step) / float(step @ step)
        base = current
    raise SteadyStateError(f"no steady state after {limit} steps from {np.round(start, 4)}")

