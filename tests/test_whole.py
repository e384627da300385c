"""Held step of the loop bench"""
import pytest

from trotank import whole


def figures(codes, helds):
    values = {}
    for k, (code, held) in enumerate(zip(codes, helds), start=1):
        values[f"cycle_code_{k}"] = float(code)
        values[f"cycle_held_mv_{k}"] = held
    return values


def test_names_follow_the_cycles():
    assert whole.cycle_names(2) == ["cycle_code_1", "cycle_held_mv_1", "cycle_code_2", "cycle_held_mv_2"]


def test_step_from_below():
    # From 9 toward best 13: the step 11 to 12 is cycle 3
    run = figures([10, 11, 12, 13, 12, 13], [20.0, 15.0, 9.5, 4.0, -3.0, 4.0])
    assert whole.held_step(run, 6, best=13, start=9) == 9.5


def test_step_from_above():
    # From 17 toward best 13: the step 15 to 14 is cycle 3, not the later 14 to 15 back up
    run = figures([16, 15, 14, 13, 14, 15, 14], [18.0, 12.0, 7.25, 3.0, -2.0, -6.0, 1.0])
    assert whole.held_step(run, 7, best=13, start=17) == 7.25


def test_codes_read_near_an_integer():
    run = figures([9.98, 11.02, 11.97], [1.0, 2.0, 3.5])
    assert whole.held_step(run, 3, best=13, start=9) == 3.5


def test_run_without_the_step_fails():
    run = figures([10, 11, 10, 11], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(whole.LoopError):
        whole.held_step(run, 4, best=13, start=9)


def test_start_on_best_fails():
    with pytest.raises(whole.LoopError):
        whole.held_step(figures([13], [1.0]), 1, best=13, start=13)


def test_missing_cycle_fails():
    run = figures([10, 11], [1.0, 2.0])
    with pytest.raises(KeyError):
        whole.held_step(run, 3, best=13, start=9)
