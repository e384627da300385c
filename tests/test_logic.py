"""Tuner bench results"""
import pytest

from trotank import logic

BENCH_OUTPUT = """climb from 16 to best 22
FAIL at 87505.0 ns: step: code 29, expected 28
FAIL at 88005.0 ns: step: code 30, expected 29
tuner bench: 3 failures in 809540 checks
/work/benches/tuner_tb.sv:452: $finish called at 134800000 (1ps)
"""

# Unknown outputs of the reset test when reset leaves the reversal count alone
UNRESET_COUNT_UNKNOWNS = 6

RESET_OUTPUT = """UNKNOWN at 100.5 ns, clock low at release: latch is x
UNKNOWN at 100.5 ns, clock low at release: track_a is x
first clock edge at 250 ns, 720 samples
reset test: 2 unknown outputs in 970 samples
"""


def test_reads_known_bench():
    assert logic.parse_bench(BENCH_OUTPUT) == 3


def test_reads_clean_bench():
    assert logic.parse_bench("tuner bench: 0 failures in 12 checks\n") == 0


def test_garbled_bench_line_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(BENCH_OUTPUT.replace("3 failures in", "3 failures, in"))


def test_missing_bench_line_fails():
    cut = BENCH_OUTPUT.replace("tuner bench: 3 failures in 809540 checks\n", "")
    with pytest.raises(logic.LogicError):
        logic.parse_bench(cut)


def test_bench_stopped_by_watchdog_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("climb from 16 to best 22\ntuner bench: stopped at 400000 ns before the end\n")


def test_bench_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("tuner bench: 0 failures in 0 checks\n")


def test_printed_failures_above_count_fail():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(BENCH_OUTPUT.replace("3 failures", "0 failures"))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("")


def test_reads_known_reset():
    assert logic.parse_reset(RESET_OUTPUT) == 2


def test_garbled_reset_line_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_reset(RESET_OUTPUT.replace("2 unknown", "two unknown"))


def test_missing_reset_line_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_reset(RESET_OUTPUT.replace("reset test: 2 unknown outputs in 970 samples\n", ""))


def test_bench_line_is_no_reset_line():
    with pytest.raises(logic.LogicError):
        logic.parse_reset("tuner bench: 0 failures in 12 checks\n")


def flag_without_reset(folder):
    """A copy of the tuner whose done-clocked flag is cleared by the clock and the slow window alone."""
    return tuner_with(folder, "assign clear = clk || holding || !rst_n;", "assign clear = clk || holding;")


def tuner_with(folder, old, new):
    """A copy of the tuner with one passage changed."""
    text = logic.RTL[0].read_text()
    assert text.count(old) == 1
    copy = folder / "tuner.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_test_passes_the_tuner(tmp_path):
    text = logic.simulate(logic.RESET_TEST, tmp_path, "reset", report=lambda line: None)
    assert logic.parse_reset(text) == 0


def test_reset_test_finds_the_unreset_flag(tmp_path):
    # latch and track_a stay unknown from release to the first edge
    text = logic.simulate(logic.RESET_TEST, tmp_path, "reset", sources=[flag_without_reset(tmp_path)],
                          report=lambda line: None)
    assert logic.parse_reset(text) == 2


def test_reset_test_finds_the_unreset_reversal_count(tmp_path):
    # The count sets the slow window, so track_b and latch stay unknown from release to the first edge
    copy = tuner_with(tmp_path, "            reversals <= 3'd0;\n            elapsed   <= '0;\n        end else if (mode",
                      "            elapsed   <= '0;\n        end else if (mode")
    text = logic.simulate(logic.RESET_TEST, tmp_path, "reset", sources=[copy], report=lambda line: None)
    assert logic.parse_reset(text) == UNRESET_COUNT_UNKNOWNS


def test_bench_passes_the_tuner(tmp_path):
    text = logic.simulate(logic.BENCH, tmp_path, "bench", report=lambda line: None)
    assert logic.parse_bench(text) == 0


def test_bench_finds_a_tuner_without_the_slow_step(tmp_path):
    # One clock a slow step is the plain search, which the slow store leaves at 16 and 17
    copy = tuner_with(tmp_path, "parameter int SLOW_STEP_CLOCKS = 8", "parameter int SLOW_STEP_CLOCKS = 1")
    text = logic.simulate(logic.BENCH, tmp_path, "bench", sources=[copy], report=lambda line: None)
    assert logic.parse_bench(text) > 0
    assert "slow store: best reached after 0 clocks with the slow step, 0 without" in text


def test_bench_finds_slow_step_after_three_falls(tmp_path):
    copy = tuner_with(tmp_path, "localparam int REVERSALS = 4;", "localparam int REVERSALS = 3;")
    text = logic.simulate(logic.BENCH, tmp_path, "bench", sources=[copy], report=lambda line: None)
    assert logic.parse_bench(text) > 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "tuner.sv"
    broken.write_text(logic.RTL[0].read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError):
        logic.simulate(logic.RESET_TEST, tmp_path, "broken", sources=[broken], report=lambda line: None)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.simulate(logic.RESET_TEST, tmp_path, "reset", report=lambda line: None)
