"""ngspice runner tests"""
from pathlib import Path

import pytest

from trotank import ngspice

DIVIDER = (Path(__file__).parent / "cases" / "divider.sp").read_text()


def test_reads_known_divider(tmp_path):
    figures = ngspice.run(DIVIDER, tmp_path, "divider", ["middle_v"])
    assert figures["middle_v"] == pytest.approx(0.3, rel=1e-6)


def test_simulator_error_fails(tmp_path):
    broken = DIVIDER.replace("rlower middle 0 1k", "xlower middle 0 nosuchcell")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(broken, tmp_path, "broken", ["middle_v"])


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures("other_v = 1.0\n", ["middle_v"])


def test_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures("middle_v = 1.2.3\n", ["middle_v"])


def test_last_value_wins():
    figures = ngspice.parse_figures("middle_v = 1.0\nmiddle_v = 2.5e-3\n", ["middle_v"])
    assert figures["middle_v"] == 2.5e-3
