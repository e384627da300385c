"""Harvester model tests"""
import dataclasses
import math
import re

import pytest
from scipy.optimize import brentq
from scipy.special import i0, i1

from trotank import model

FREQUENCY_OMEGA = 2 * math.pi * 900e6


def ideal_diode(temperature_c=27.0):
    # Zero threshold and a knee of about 1 mV stand in for an ideal switch
    return model.Diode(width_um=1.0, length_um=1.0, threshold_v=0.0, slope=0.04, critical_v=1e3,
                       mobility_cox=1e-3, temperature_c=temperature_c)


def weak_diode():
    # A threshold far above the swing keeps the law exponential, I = Is (exp(V/nVT) - 1),
    # and the large scale puts Is near 1 nA
    return model.Diode(width_um=1.0, length_um=1.0, threshold_v=0.8, slope=1.0, critical_v=1.0,
                       mobility_cox=2.0e7, temperature_c=27.0)


def lossless_chain(stages):
    return model.Rectifier(stages=stages, coupling_f=1e-12, pump_f=0.0, well_f=0.0, well_ohm=0.0, rf_wire_f=0.0,
                           stage_store_f=0.0, output_store_f=0.0, vstore_wire_f=0.0)


class Backwards:
    """A diode entered with its anode and cathode swapped."""

    def __init__(self, diode):
        self.diode = diode

    def current(self, volts):
        return -self.diode.current(volts)

    def leakage(self):
        return self.diode.leakage()

    @property
    def slope(self):
        return self.diode.slope

    def thermal_v(self):
        return self.diode.thermal_v()


# Rectifier

@pytest.mark.parametrize("stages", [1, 4])
def test_ideal_doubler_gives_2n_times_amplitude(stages):
    print(f"ideal chain of {stages} stages at 0.5 V")
    point = model.rectify(ideal_diode(), lossless_chain(stages), 0.5, 1e12)
    assert point.output_v == pytest.approx(2 * stages * 0.5, rel=0.02)


def test_coupling_share_scales_the_output():
    print("ideal chain with three times the coupling capacitance on each pump node")
    chain = dataclasses.replace(lossless_chain(4), pump_f=3e-12)
    assert chain.share() == pytest.approx(0.25)
    point = model.rectify(ideal_diode(), chain, 2.0, 1e12)
    assert point.output_v == pytest.approx(2 * 4 * 0.25 * 2.0, rel=0.02)


def test_reversed_diode_fails():
    print("diode with anode and cathode swapped")
    with pytest.raises(model.ModelError, match="wrong way"):
        model.rectify(Backwards(ideal_diode()), lossless_chain(4), 0.5, 1e5)


def bessel_point(diode, stages, amplitude_v, load_ohm):
    """Output and input resistance from Shahshahan (2.22) and (2.28) for an exponential diode."""
    slope_v = diode.slope * diode.thermal_v()
    saturation = diode.leakage()
    drop = brentq(lambda x: saturation * (math.exp(-x / slope_v) * i0(amplitude_v / slope_v) - 1)
                  - 2 * stages * x / load_ohm, 0.0, amplitude_v)
    input_w = 2 * stages * saturation * amplitude_v * i1(amplitude_v / slope_v) * math.exp(-drop / slope_v)
    return 2 * stages * drop, amplitude_v ** 2 / (2 * input_w)


def test_input_resistance_of_a_known_point():
    print("exponential diode against the Bessel solution")
    diode = weak_diode()
    output_v, input_ohm = bessel_point(diode, 4, 0.3, 1e6)
    point = model.rectify(diode, lossless_chain(4), 0.3, 1e6)
    print(f"  {point.output_v:.5f} V and {point.input_ohm:.1f} ohm against {output_v:.5f} V and {input_ohm:.1f} ohm")
    assert output_v > 0.5
    assert point.output_v == pytest.approx(output_v, rel=1e-3)
    assert point.input_ohm == pytest.approx(input_ohm, rel=1e-3)
    assert model.input_resistance(point) == pytest.approx(input_ohm, rel=1e-3)


def test_output_resistance_of_an_exponential_chain():
    print("output resistance 2N nVT / (I_load + Is)")
    diode = weak_diode()
    point = model.rectify(diode, lossless_chain(4), 0.3, 1e6)
    expected = 2 * 4 * diode.slope * diode.thermal_v() / (point.load_a + diode.leakage())
    assert point.output_ohm == pytest.approx(expected, rel=1e-3)


def test_input_capacitance_from_coupling_ratio():
    chain = dataclasses.replace(lossless_chain(4), pump_f=0.25e-12, rf_wire_f=30e-15)
    assert chain.input_capacitance() == pytest.approx(4 * 0.2e-12 + 30e-15)


def test_store_settling():
    print("store time constant and step")
    chain = dataclasses.replace(lossless_chain(1), output_store_f=0.5e-12)
    # One stage: its pump node carries half the store, so the coupling capacitor counts a quarter
    assert chain.store_capacitance(2e-12) == pytest.approx(2.75e-12)
    point = model.RectifierPoint(0.5, 1.0, 1e-5, 1e-4, 1250.0, 300e3)
    tau = model.settling(point, chain, 100e3, 2e-12)
    assert tau == pytest.approx(2.75e-12 * 75e3)
    assert model.settle(0.0, 1.0, tau, tau * math.log(2)) == pytest.approx(0.5)
    assert model.settle(0.0, 1.0, tau, tau) == pytest.approx(1 - math.exp(-1))
    assert model.settle(1.0, 0.0, tau, tau) == pytest.approx(math.exp(-1))


# Parameter files

def write_corner(folder, text, name="tt"):
    (folder / f"{name}.toml").write_text(text)
    return folder


def typical_with(key, value):
    """The typical parameter file with one key's line replaced, or dropped when value is None."""
    text = (model.PARAMETERS / "tt.toml").read_text()
    line = re.compile(rf"^{key} = .*\n", re.MULTILINE)
    assert line.search(text), f"no {key} in tt.toml"
    return line.sub("" if value is None else f"{key} = {value}\n", text, count=1)


def test_parameter_files_load():
    for corner in ("tt", "ss_cold", "ff_hot"):
        print(f"reading {corner}")
        assert model.load_corner(corner).name == corner


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load_corner("tt", tmp_path)


def test_garbled_parameter_file_fails(tmp_path):
    write_corner(tmp_path, 'corner = "tt"\n[diode\nwidth_um = \n')
    with pytest.raises(model.ModelError, match="not a valid TOML"):
        model.load_corner("tt", tmp_path)


def test_missing_value_fails(tmp_path):
    write_corner(tmp_path, typical_with("threshold_v", None))
    with pytest.raises(model.ModelError, match=r"\[diode\] has no threshold_v"):
        model.load_corner("tt", tmp_path)


def test_text_value_fails(tmp_path):
    write_corner(tmp_path, typical_with("threshold_v", '"low"'))
    with pytest.raises(model.ModelError, match="is not a number"):
        model.load_corner("tt", tmp_path)


def test_negative_current_scale_fails(tmp_path):
    write_corner(tmp_path, typical_with("mobility_cox", "-7.78e-5"))
    with pytest.raises(model.ModelError, match="must be positive"):
        model.load_corner("tt", tmp_path)


def test_unknown_key_fails(tmp_path):
    write_corner(tmp_path, typical_with("slope", "1.1\nslop = 1.1"))
    with pytest.raises(model.ModelError, match="unknown keys slop"):
        model.load_corner("tt", tmp_path)


def test_wrong_corner_name_fails(tmp_path):
    write_corner(tmp_path, (model.PARAMETERS / "tt.toml").read_text(), name="ss_cold")
    with pytest.raises(model.ModelError, match="expected 'ss_cold'"):
        model.load_corner("ss_cold", tmp_path)


# Match and code search

def test_bank_capacitance():
    bank = model.Bank(bits=5, base_f=50e-15, bit_f=(1e-15, 2e-15, 4e-15, 8e-15, 16e-15), base_s=1e-5,
                      bit_s=(1e-6, 2e-6, -1e-6, 0.0, 4e-6))
    assert bank.capacitance(0) == pytest.approx(50e-15)
    assert bank.capacitance(31) == pytest.approx(81e-15)
    assert bank.capacitance(8) - bank.capacitance(7) == pytest.approx(1e-15)
    assert bank.conductance(5) == pytest.approx(1e-5)
    with pytest.raises(model.ModelError, match="outside the bank"):
        bank.capacitance(32)


def test_short_bit_list_fails(tmp_path):
    write_corner(tmp_path, typical_with("bit_f", "[1e-15, 2e-15]"))
    with pytest.raises(model.ModelError, match="list of five"):
        model.load_corner("tt", tmp_path)


def test_written_file_reads_back(tmp_path):
    corner = model.load_corner("tt")
    (tmp_path / "tt.toml").write_text(model.corner_text(corner, "round trip", {("diode", "slope"): "a note"}))
    again = model.load_corner("tt", tmp_path)
    assert again == corner
    assert "# a note\nslope = " in (tmp_path / "tt.toml").read_text()


def test_power_budget_balances():
    print("power budget at tt, code 8")
    corner = model.load_corner("tt")
    point = model.operate(corner, 8, 1.0, -10, 100e3)
    spent = point.coil_loss_w + point.bank_loss_w + point.rectifier.input_w + point.reflected_w
    assert spent == pytest.approx(point.available_w, rel=1e-6)


def test_rfrec_bounded_by_coil_loss():
    print("RFREC at -20 dBm against V_s omega L / (50 + omega L / Q)")
    corner = model.load_corner("tt")
    reactance = corner.match.omega() * corner.match.coil_h
    bound = model.source_amplitude(-20, 50.0) * reactance / (50 + reactance / corner.match.coil_q)
    best, points = model.search(corner, 1.0, -20, 10e6)
    assert points[best].rfrec_v <= bound
    assert points[best].rfrec_v > 0.5 * bound


@pytest.mark.parametrize("values, best", [({3: 1.0, 7: 2.0}, 7), ({3: 2.0, 7: 1.0}, 3), ({9: 1.0, 4: 1.0}, 4)])
def test_pick_best_in_both_orders(values, best):
    assert model.pick_best(values) == best


def test_pick_best_of_nothing_fails():
    with pytest.raises(model.ModelError, match="no codes"):
        model.pick_best({})


@pytest.mark.parametrize("units, shift", [(4, -4), (-4, 4)])
def test_fixed_capacitance_moves_best_code(units, shift):
    print(f"best code with {units} units more fixed capacitance")
    corner = model.load_corner("tt")
    nominal, _ = model.search(corner, 1.0, -10, 100e3)
    bank = dataclasses.replace(corner.bank, base_f=corner.bank.base_f + units * corner.bank.bit_f[0])
    moved, _ = model.search(dataclasses.replace(corner, bank=bank), 1.0, -10, 100e3)
    assert abs(moved - (nominal + shift)) <= 1


def test_best_code_on_bank_end_fails():
    corner = model.load_corner("tt")
    bank = dataclasses.replace(corner.bank, base_f=corner.bank.base_f + 400e-15)
    with pytest.raises(model.ModelError, match="bank end"):
        model.search(dataclasses.replace(corner, bank=bank), 1.0, -10, 100e3)


# Command line

def test_command_line_prints_figures(capsys):
    assert model.main(["--corner", "tt", "--dbm", "-10", "--load", "100e3", "--lscale", "1.0", "--code", "8",
                       "--search"]) == 0
    out = capsys.readouterr().out
    for name in ("vout_v", "eff_pct", "rin_ohm", "rfrec_v", "tau_ns", "best_code"):
        assert f"\n{name} = " in out


def test_command_line_reports_missing_corner(capsys, tmp_path):
    assert model.main(["--corner", "tt", "--parameters", str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_command_line_runs_the_loop(capsys):
    assert model.main(["--corner", "tt", "--lscale", "0.8", "--code", "18", "--loop", "14", "--clocks", "12"]) == 0
    out = capsys.readouterr().out
    assert "clock   12:" in out
    assert "\nloop_final_code = " in out


def test_command_line_refuses_a_start_outside_the_bank(capsys):
    assert model.main(["--corner", "tt", "--loop", "40"]) == 1
    assert "outside the bank" in capsys.readouterr().err
