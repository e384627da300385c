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


def test_loop_deck_loads_on_the_first_edge():
    text = whole.deck("header.spice", "cells.spice", 1.8, 1.0, 9, [0.1] * 8, 2)
    # mode 01 until the first fall, then run; code_in holds 9 (01001)
    assert "vmode1 mode1 0 0" in text
    assert "vmode0 mode0 0 pwl(0 1.8 500n 1.8 501n 0)" in text
    assert "vcode0 code_in0 0 1.8" in text and "vcode1 code_in1 0 0" in text and "vcode3 code_in3 0 1.8" in text


def test_tuner_lists_every_bit_of_the_wrapper():
    # The wrapper has 11 inputs and 13 outputs; a short list would shift every bit
    text = whole.tuner(1.8)
    inputs = text.split("atuner [")[1].split("]")[0].split()
    outputs = text.split("atuner [")[1].split("[")[1].split("]")[0].split()
    assert inputs[5:7] == ["mode1_d", "mode0_d"] and len(inputs) == 11
    assert outputs[:5] == [f"code_out{bit}_d" for bit in range(4, -1, -1)] and len(outputs) == 13
    assert "code_out0 " not in text.split("adrive")[1]
    assert "code_out0]" in whole.tuner(1.8, read_back=True).split("adrive")[1]
