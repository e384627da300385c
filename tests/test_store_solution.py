"""Steady state of the real rectifier from different precharges"""
import os
from pathlib import Path

import pytest

from trotank import rfpath

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
CODE = 13

TYPICAL = """* typical models
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.temp 27
"""


def quiet(_line):
    pass


@pytest.fixture(scope="module")
def circuit(tmp_path_factory):
    """Header and netlist of the typical corner, as the benches receive them."""
    folder = tmp_path_factory.mktemp("store")
    if not KIT.is_dir():
        pytest.fail(f"kit models not found under {KIT}")
    cells = []
    for cell in ("rectifier", "tuning_bank"):
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        # The rectifier's netlist includes the well junction model by a path from the project's root
        cells.append(text.replace(".include spice/", f".include {ROOT / 'spice'}/"))
    header = folder / "header.spice"
    header.write_text(TYPICAL.format(kit=KIT))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells))
    return header, netlist, folder


# Highest level a solve may reach
HIGH_VOLTS = 1.6

# Levels already solved, by start and precharge error: the two tests share the plain start
SOLVED = {}


def solve(circuit, low, error=0.0):
    if (low, error) in SOLVED:
        print(f"code {CODE} from {low} V, precharge error {error} V: solved above", flush=True)
        return SOLVED[low, error]
    header, netlist, folder = circuit
    print(f"solving code {CODE} at -20 dBm from {low} V, precharge error {error} V", flush=True)
    setup = rfpath.Setup(header, netlist, folder, 1.8, -20, 10e6, settle_ns=300, window_ns=60,
                         precharge_error=error)
    level, _ = setup.steady_state(CODE, low, HIGH_VOLTS, report=quiet)
    print(f"  {level:.4f} V", flush=True)
    SOLVED[low, error] = level
    return level


def test_same_level_from_both_precharges(circuit):
    from_low = solve(circuit, 0.3)
    from_high = solve(circuit, 0.02)
    assert abs(from_low - from_high) < 0.010


def test_precharge_error_moves_little(circuit):
    plain = solve(circuit, 0.02)
    disturbed = solve(circuit, 0.02, error=0.3)
    assert abs(plain - disturbed) < 0.010
