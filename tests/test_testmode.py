"""Test mode sequence and read-backs"""
import pytest

from trotank import testmode, whole

VDD = 1.8


def bits(code, prefix, high=VDD, low=0.0):
    return {f"{prefix}{bit}": high if (code >> bit) & 1 else low for bit in range(testmode.BITS)}


def run_figures(reads, codes, bank=None):
    """Figures of a deck whose code_out reads codes, and whose bank reads bank (codes by default)."""
    bank = codes if bank is None else bank
    figures = {}
    for read, out, held in zip(reads, codes, bank):
        figures.update(bits(out, f"read_{read.name}_out"))
        figures.update(bits(held, f"read_{read.name}_bank"))
    return figures


def test_sequence_from_three():
    reads = testmode.sequence(3, 3)
    assert [read.mode for read in reads] == ["load", "freeze", "step", "step", "step", "run", "run", "run"]
    assert [read.expected for read in reads] == [3, 3, 4, 5, 6, None, None, None]


def test_steps_wrap_from_31_to_0():
    assert [read.expected for read in testmode.sequence(30, 1)][2:5] == [31, 0, 1]


def test_sequence_outside_the_bank_fails():
    with pytest.raises(testmode.TestModeError):
        testmode.sequence(-1, 3)
    with pytest.raises(testmode.TestModeError):
        testmode.sequence(32, 3)


def test_read_code_known_answer():
    # 19 is 10011: bits 0, 1 and 4
    assert testmode.read_code(bits(19, "x"), "x", VDD) == 19
    assert testmode.read_code(bits(19, "x", high=1.7, low=0.1), "x", VDD) == 19


def test_bit_between_the_rails_reads_none():
    figures = bits(19, "x")
    figures["x2"] = 0.9
    assert testmode.read_code(figures, "x", VDD) is None


def test_missing_bit_fails():
    figures = bits(19, "x")
    del figures["x3"]
    with pytest.raises(testmode.TestModeError):
        testmode.read_code(figures, "x", VDD)


def test_right_sequence_counts_none():
    reads = testmode.sequence(3, 3)
    results = testmode.judge(run_figures(reads, [3, 3, 4, 5, 6, 7, 8, 9]), reads, VDD)
    assert all(result.right for result in results)
    assert testmode.reads_wrong(results) == 0
    assert testmode.lock_code_error(results, best=8) == 1


def test_wrong_step_is_counted():
    reads = testmode.sequence(3, 3)
    # The second step did not count: 3 3 4 4 5
    results = testmode.judge(run_figures(reads, [3, 3, 4, 4, 5, 6, 7, 8]), reads, VDD)
    assert testmode.reads_wrong(results) == 2
    assert [result.read.name for result in results if not result.right] == ["step_2", "step_3"]


def test_read_back_that_differs_from_the_bank_is_counted():
    reads = testmode.sequence(3, 3)
    codes = [3, 3, 4, 5, 6, 7, 8, 8]
    bank = [3, 3, 4, 5, 6, 7, 8, 9]
    results = testmode.judge(run_figures(reads, codes, bank), reads, VDD)
    assert testmode.reads_wrong(results) == 1
    assert not results[-1].right


def test_read_off_the_rails_is_counted():
    reads = testmode.sequence(3, 3)
    figures = run_figures(reads, [3, 3, 4, 5, 6, 7, 8, 9])
    figures["read_freeze_out1"] = 1.0
    results = testmode.judge(figures, reads, VDD)
    assert testmode.reads_wrong(results) == 1
    assert "off the rails" in testmode.describe(results[1])


def test_lock_error_both_sides():
    reads = testmode.sequence(3, 1)
    below = testmode.judge(run_figures(reads, [3, 3, 4, 5, 6, 6]), reads, VDD)
    above = testmode.judge(run_figures(reads, [3, 3, 4, 5, 6, 10]), reads, VDD)
    assert testmode.lock_code_error(below, best=8) == 2
    assert testmode.lock_code_error(above, best=8) == 2


def test_lock_error_needs_a_readable_code():
    reads = testmode.sequence(3, 1)
    figures = run_figures(reads, [3, 3, 4, 5, 6, 8])
    figures["read_run_1_out0"] = 0.9
    with pytest.raises(testmode.TestModeError):
        testmode.lock_code_error(testmode.judge(figures, reads, VDD), best=8)


def test_missing_read_fails():
    reads = testmode.sequence(3, 1)
    figures = run_figures(reads[:-1], [3, 3, 4, 5, 6])
    with pytest.raises(testmode.TestModeError):
        testmode.judge(figures, reads, VDD)


def test_delay_takes_the_longest():
    figures = {"out_delay_ns_1": 1.5, "out_delay_ns_2": 2.5, "out_delay_ns_3": 0.5}
    assert testmode.delay_ns(figures, "out") == 2.5


def test_delay_missing_or_negative_fails():
    with pytest.raises(testmode.TestModeError):
        testmode.delay_ns({"out_delay_ns_1": 1.5, "out_delay_ns_2": 1.5}, "out")
    with pytest.raises(testmode.TestModeError):
        testmode.delay_ns({"out_delay_ns_1": 1.5, "out_delay_ns_2": -1.5, "out_delay_ns_3": 1.5}, "out")


def test_mode_changes_on_the_fall_before_its_edge():
    reads = testmode.sequence(3, 1)
    # load freeze step step step run: mode[1] 0 1 1 1 1 0, mode[0] 1 0 1 1 1 0
    assert testmode.mode_source(1, reads, VDD) == "vmode1 mode1 0 pwl(0 0.0 500n 0.0 501n 1.8 2500n 1.8 2501n 0.0)"
    assert testmode.mode_source(0, reads, VDD) == (
        "vmode0 mode0 0 pwl(0 1.8 500n 1.8 501n 0.0 1000n 0.0 1001n 1.8 2500n 1.8 2501n 0.0)")
    # Each change falls on a falling clock edge, half a period before the rise that takes it
    assert testmode.edge_ns(2) - testmode.PERIOD_NS // 2 == 1000
    assert (1000 - whole.FIRST_EDGE_NS) % testmode.PERIOD_NS == testmode.PERIOD_NS // 2


def test_deck_reads_each_edge_and_lists_every_output():
    reads = testmode.sequence(3, 1)
    text = testmode.deck("header.spice", "cells.spice", VDD, 1.0, reads, [0.1] * 8)
    # step_2 is the fourth edge, at 1750 ns
    assert "meas tran read_step_2_out0 find v(code_out0) at=2200n" in text
    assert "code_out4_d code_out3_d code_out2_d code_out1_d code_out0_d latch_d" in text
    for name in testmode.figure_names(reads):
        assert f'echo "{name} = ' in text
