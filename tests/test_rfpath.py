"""RF path measurement tests"""
import pytest

from trotank import rfpath


def quiet(_line):
    pass


class Parabola:
    """Stand-in for the RF path: rectifier current peaks at one code."""

    def __init__(self, peak):
        self.peak = peak
        self.runs = 0

    def output_current(self, code, _volts):
        self.runs += 1
        return 1e-5 - 1e-7 * (code - self.peak) ** 2


def test_source_amplitude():
    assert rfpath.source_amplitude(-10) == pytest.approx(0.2, rel=1e-9)
    assert rfpath.source_amplitude(-20) == pytest.approx(0.0632456, rel=1e-5)


def test_efficiency_of_one_volt():
    setup = rfpath.Setup("h", "n", "/tmp", 1.8, -10, 100e3)
    assert setup.efficiency_pct(1.0) == pytest.approx(10.0)
    assert setup.efficiency_pct(0.5) == pytest.approx(2.5)


@pytest.mark.parametrize("peak", [5, 13, 14, 26])
def test_search_finds_peak(peak):
    best, _ = rfpath.best_code(Parabola(peak), 0.9, report=quiet)
    assert best == peak


@pytest.mark.parametrize("peak", [0, 31, 40])
def test_search_never_clamps(peak):
    with pytest.raises(rfpath.SearchError):
        rfpath.best_code(Parabola(peak), 0.9, report=quiet)


def test_pick_best_both_orders():
    assert rfpath.pick_best({3: 1.0, 5: 2.0}) == 5
    assert rfpath.pick_best({3: 2.0, 5: 1.0}) == 3


def test_pick_best_empty_fails():
    with pytest.raises(rfpath.SearchError):
        rfpath.pick_best({})


def test_code_outside_bank_fails(tmp_path):
    setup = rfpath.Setup("h", "n", tmp_path, 1.8, -10, 100e3)
    with pytest.raises(rfpath.SearchError):
        setup.currents(32, rfpath.shared_levels(1.0))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(rfpath.SearchError):
        rfpath.Setup.from_environment(-10, 100e3)


def test_shared_levels():
    levels = rfpath.shared_levels(0.8, error=0.1)
    assert levels[-1] == pytest.approx(0.8)
    assert levels[0] == pytest.approx(0.2)
    assert levels[3] == pytest.approx(0.5)
    assert levels[6] == pytest.approx(0.8)


def test_deck_feeds_every_inner_node():
    setup = rfpath.Setup("h", "n", "/tmp", 1.8, -10, 100e3)
    deck = setup.deck(21, rfpath.shared_levels(0.8))
    assert "vbit0 b0 0 1.8" in deck and "vbit1 b1 0 0" in deck and "vbit4 b4 0 1.8" in deck
    assert "vhold vstore 0 0.800000" in deck
    assert "vfeed_stage2 level_stage2 0 0.400000" in deck
    assert "lfeed_pump4 choke_pump4 xrectifier.pump4" in deck
    assert "v(xrectifier.pump4)=0.700000" in deck
    for node in rfpath.INNER_NODES:
        assert f'echo "net_{node} = $&net_{node}"' in deck


@pytest.mark.parametrize("peak, end", [(-5, 0), (0, 0), (31, 31), (40, 31)])
def test_stress_search_takes_a_bank_end(peak, end):
    best, _ = rfpath.best_code(Parabola(peak), 1.5, report=quiet, ends=True)
    assert best == end


def test_turn_on_deck_edge_and_precharge():
    setup = rfpath.Setup("h", "n", "/tmp", 1.8, 0, 1e12)
    text = setup.turn_on_deck(5, 1.1, 600)
    assert f"min(max((time - {rfpath.TURN_ON_NS}n) / 1n, 0), 1)" in text
    assert "v(vstore)=1.100000" in text
    assert "v(xrectifier.stage2)=0.550000" in text
    assert "vbit0 b0 0 1.8" in text and "vbit1 b1 0 0" in text and "vbit2 b2 0 1.8" in text
    assert "tran 10p 600n" in text
