"""Loop model tests"""
import dataclasses
import math

import pytest

from trotank import model


def loop(**changes):
    values = dict(period_s=500e-9, hold_gain=1.0, hold_offset_v=0.0, differentiator_tau_s=1.0,
                  comparator_offset_v=3e-3, noise_v=0.0)
    values.update(changes)
    return model.Loop(**values)


def corner_with(loop_part):
    return dataclasses.replace(model.load_corner("tt"), loop=loop_part)


def peak_plant(best, height=1.0, slope=0.02, tau_s=100e-9):
    """Levels that fall by `slope` a code on each side of best."""
    levels = tuple(height - slope * abs(code - best) for code in model.BANK_CODES)
    return model.Plant(levels, (tau_s,) * 32)


# Tuner

def test_tuner_climbs_while_it_rises_and_reverses_on_a_fall():
    tuner = model.Tuner(8, code=10)
    assert tuner.step(False) == (11, 1)          # first step keeps its direction
    assert tuner.step(True) == (12, 1)
    assert tuner.step(False) == (11, 1)          # a fall reverses
    assert tuner.step(True) == (10, 1)


def test_tuner_turns_at_both_ends():
    top = model.Tuner(8, code=31)
    assert top.step(True)[0] == 30
    bottom = model.Tuner(8, code=1)
    bottom.up = False
    assert bottom.step(False)[0] == 0
    assert bottom.step(True)[0] == 1


def test_tuner_counts_no_bank_end_turn_after_a_rise():
    # Rises at the top: 31 turns to 30 with no fall, so the count stays clear
    tuner = model.Tuner(8, code=30)
    assert tuner.step(False) == (31, 1)
    assert tuner.step(True) == (30, 1)
    assert tuner.reversals == 0


def test_tuner_slows_after_four_reversals_not_three():
    tuner = model.Tuner(8, code=16)
    tuner.step(False)
    spans = [tuner.step(False)[1] for _ in range(4)]
    assert spans == [1, 1, 1, 8]
    assert tuner.step(True)[1] == 1               # a rise returns to one step a clock


# Held difference

def test_held_difference_of_a_fast_step():
    # A store that settles at once moves D by the whole step; with no decay it holds it
    _, held = model.held_difference(loop(), 1.0, 1.01, 1e-12, 250e-9, 25)
    assert held == pytest.approx(0.01, rel=1e-6)


def test_held_difference_first_order():
    # D follows 1 - exp(-t/tau) of the step when tau_d is long
    _, held = model.held_difference(loop(), 1.0, 1.01, 250e-9, 250e-9, 50)
    assert held == pytest.approx(0.01 * (1 - math.exp(-1)), rel=1e-6)


def test_held_difference_decays_with_the_differentiator():
    _, fast = model.held_difference(loop(differentiator_tau_s=1.0), 1.0, 1.01, 1e-12, 5e-6, 100)
    _, slow = model.held_difference(loop(differentiator_tau_s=5e-6), 1.0, 1.01, 1e-12, 5e-6, 100)
    assert slow == pytest.approx(fast * math.exp(-1), rel=0.03)


def test_held_difference_sign_follows_the_store():
    _, down = model.held_difference(loop(), 1.0, 0.99, 1e-12, 250e-9, 25)
    assert down == pytest.approx(-0.01, rel=1e-6)


# Loop runs

@pytest.mark.parametrize("start", [4, 20])
def test_loop_finds_a_clear_peak_from_both_sides(start):
    corner = corner_with(loop())
    plant = peak_plant(12)
    end = model.run_loop(corner, plant, start, plant.levels[start], 40, 8)
    assert abs(end - 12) <= 1


def test_loop_with_the_offset_above_every_step_stays_put():
    # Every held step reads as a fall, so the loop dithers where it starts
    corner = corner_with(loop(comparator_offset_v=0.05))
    plant = peak_plant(12)
    end = model.run_loop(corner, plant, 4, plant.levels[4], 40, 8)
    assert abs(end - 4) <= 1


def test_settle_errors_from_every_start():
    corner = corner_with(loop())
    best, errors = model.settle_errors(corner, peak_plant(20), 40, 8)
    assert best == 20
    assert set(errors) == set(model.BANK_CODES)
    assert max(errors.values()) <= 1


@pytest.mark.parametrize("best", [3, 28])
def test_plant_best_in_both_orders(best):
    assert peak_plant(best).best() == best
