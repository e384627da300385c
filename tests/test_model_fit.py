"""Model fits and block-simulation readers"""
import dataclasses
import math

import numpy as np
import pytest

from trotank import blocks, model


def typical():
    return model.load_corner("tt")


# Diode law fit

def test_diode_fit_recovers_a_known_law():
    truth = dataclasses.replace(typical().diode, threshold_v=0.40, slope=1.20, mobility_cox=3e-4)
    volts = np.arange(0.02, 0.605, 0.01)
    start = dataclasses.replace(truth, threshold_v=0.30, slope=1.0, mobility_cox=1e-4)
    print("fitting a law with threshold 0.40 V, slope 1.20, scale 3e-4")
    fitted, worst = model.fit_diode(start, volts, truth.current(volts))
    assert fitted.threshold_v == pytest.approx(0.40, abs=0.005)
    assert fitted.slope == pytest.approx(1.20, rel=0.01)
    assert fitted.mobility_cox == pytest.approx(3e-4, rel=0.05)
    assert worst < 0.01


def test_diode_fit_refuses_a_falling_sweep():
    diode = typical().diode
    volts = np.arange(0.02, 0.605, 0.01)
    with pytest.raises(model.ModelError, match="must rise"):
        model.fit_diode(diode, volts, diode.current(volts)[::-1])


def test_diode_fit_refuses_a_short_sweep():
    diode = typical().diode
    with pytest.raises(model.ModelError, match="voltages"):
        model.fit_diode(diode, [0.1, 0.2], [1e-9, 2e-9])


# Rectifier fits

def test_pump_capacitance_inverts_the_coupling_ratio():
    rectifier = dataclasses.replace(typical().rectifier, pump_f=40e-15, rf_wire_f=0.0)
    measured = rectifier.input_capacitance()
    assert model.pump_capacitance(rectifier, measured) == pytest.approx(40e-15, rel=1e-9)


def test_pump_capacitance_past_the_coupling_capacitors_fails():
    rectifier = typical().rectifier
    with pytest.raises(model.ModelError, match="not below"):
        model.pump_capacitance(rectifier, 2 * rectifier.stages * rectifier.coupling_f)


def test_current_scale_fit_round_trip():
    corner = typical()
    target = model.rectify(corner.diode, corner.rectifier, 0.75, 100e3).output_v
    moved = dataclasses.replace(corner.diode, mobility_cox=corner.diode.mobility_cox * 3)
    fitted = model.fit_current_scale(moved, corner.rectifier, 0.75, 100e3, target)
    assert fitted.mobility_cox == pytest.approx(corner.diode.mobility_cox, rel=1e-4)


def test_current_scale_fit_out_of_reach_fails():
    corner = typical()
    with pytest.raises(model.ModelError, match="no current scale"):
        model.fit_current_scale(corner.diode, corner.rectifier, 0.75, 100e3, 5.0)


# Readers of the block runs

def test_drive_result_from_a_known_admittance():
    # 0.75 V on 4 kohm beside 180 fF: I = V (G sin + omega C cos), so the means are A G / 2 and A omega C / 2
    omega = 2 * math.pi * blocks.FREQUENCY
    figures = {"store_low_v": 1.170, "store_high_v": 1.172, "current_in_phase_a": 0.75 / 4e3 / 2,
               "current_quadrature_a": 0.75 * omega * 180e-15 / 2}
    result = blocks.drive_result(figures, 0.75)
    assert result["input_ohm"] == pytest.approx(4e3)
    assert result["input_f"] == pytest.approx(180e-15)
    assert result["store_v"] == pytest.approx(1.171)


def test_drive_result_with_starts_apart_fails():
    figures = {"store_low_v": 1.10, "store_high_v": 1.15, "current_in_phase_a": 1e-4, "current_quadrature_a": 1e-4}
    with pytest.raises(blocks.BlockError, match="starts 0.3 V apart"):
        blocks.drive_result(figures, 0.75)


def test_drive_result_with_a_swapped_sign_fails():
    figures = {"store_low_v": 1.17, "store_high_v": 1.17, "current_in_phase_a": -1e-4, "current_quadrature_a": 1e-4}
    with pytest.raises(blocks.BlockError, match="must be positive"):
        blocks.drive_result(figures, 0.75)


def test_bank_steps_from_known_codes():
    figures = {"bank_f_0": 80e-15, "bank_s_0": 1e-5}
    for k in range(5):
        figures[f"bank_f_{1 << k}"] = 80e-15 + (1 << k) * 9e-15
        figures[f"bank_s_{1 << k}"] = 1e-5 + k * 1e-6
    steps = blocks.bank_steps(figures)
    assert steps["bit_f"][4] == pytest.approx(144e-15)
    assert steps["bit_f"][0] == pytest.approx(9e-15)
    assert steps["bit_s"][3] == pytest.approx(3e-6)


def test_bank_step_that_lowers_c_fails():
    figures = {"bank_f_0": 80e-15, "bank_s_0": 1e-5}
    for k in range(5):
        figures[f"bank_f_{1 << k}"] = 80e-15 + (1 << k) * 9e-15
        figures[f"bank_s_{1 << k}"] = 1e-5
    figures["bank_f_4"] = 70e-15
    with pytest.raises(blocks.BlockError, match="must be positive"):
        blocks.bank_steps(figures)


def test_columns_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.1 1e-9\n 0.2 2e-9\n 0.3 4e-9\n")
    assert blocks.read_columns(path, 2)[2, 1] == pytest.approx(4e-9)
    path.write_text(" 0.1 1e-9\n 0.2\n 0.3 4e-9\n")
    with pytest.raises(blocks.BlockError, match="columns"):
        blocks.read_columns(path, 2)
    path.write_text(" 0.1 1e-9\n 0.2 nope\n 0.3 4e-9\n")
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks.read_columns(path, 2)
    with pytest.raises(blocks.BlockError, match="not written"):
        blocks.read_columns(tmp_path / "missing.txt", 2)


def test_netlist_parameter():
    text = ".param diode_width=14 diode_length=0.5 diode_fingers=2\n"
    assert blocks.netlist_parameter(text, "diode_length") == 0.5
    with pytest.raises(blocks.BlockError, match="no parameter"):
        blocks.netlist_parameter(text, "coupling_side")


def test_bench_body_swaps_models_cells_and_vdd(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("a bench\n.lib kit.lib tt\n.include ../build/xschem/cell.spice\n.param vdd=1.8\nv1 a 0 {vdd}\n")
    body = blocks.bench_body(deck, "header.spice", "cells.spice")
    assert body.splitlines()[:3] == ["a bench", ".include header.spice", ".include cells.spice"]
    assert "kit.lib" not in body and "param vdd" not in body and "v1 a 0 {vdd}" in body
    deck.write_text("a bench\nv1 a 0 1\n")
    with pytest.raises(blocks.BlockError, match="no model or cell line"):
        blocks.bench_body(deck, "header.spice", "cells.spice")
