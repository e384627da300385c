"""Harvester model tests"""
import dataclasses
import math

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
    text = (model.PARAMETERS / "tt.toml").read_text().replace("threshold_v = 0.31\n", "")
    write_corner(tmp_path, text)
    with pytest.raises(model.ModelError, match=r"\[diode\] has no threshold_v"):
        model.load_corner("tt", tmp_path)


def test_text_value_fails(tmp_path):
    text = (model.PARAMETERS / "tt.toml").read_text().replace("threshold_v = 0.31", 'threshold_v = "low"')
    write_corner(tmp_path, text)
    with pytest.raises(model.ModelError, match="is not a number"):
        model.load_corner("tt", tmp_path)


def test_negative_current_scale_fails(tmp_path):
    text = (model.PARAMETERS / "tt.toml").read_text().replace("mobility_cox = 7.78e-5", "mobility_cox = -7.78e-5")
    write_corner(tmp_path, text)
    with pytest.raises(model.ModelError, match="must be positive"):
        model.load_corner("tt", tmp_path)


def test_unknown_key_fails(tmp_path):
    text = (model.PARAMETERS / "tt.toml").read_text().replace("slope = 1.1", "slope = 1.1\nslop = 1.1")
    write_corner(tmp_path, text)
    with pytest.raises(model.ModelError, match="unknown keys slop"):
        model.load_corner("tt", tmp_path)


def test_wrong_corner_name_fails(tmp_path):
    write_corner(tmp_path, (model.PARAMETERS / "tt.toml").read_text(), name="ss_cold")
    with pytest.raises(model.ModelError, match="expected 'ss_cold'"):
        model.load_corner("ss_cold", tmp_path)


# Match and code search

def test_bank_capacitance():
    bank = model.Bank(bits=5, unit_f=10e-15, on_off_ratio=5.0, on_q=50.0, off_q=100.0, fixed_f=20e-15)
    assert bank.capacitance(0) == pytest.approx(20e-15 + 31 * 2e-15)
    assert bank.capacitance(31) == pytest.approx(20e-15 + 310e-15)
    assert bank.capacitance(8) - bank.capacitance(7) == pytest.approx(8e-15)
    with pytest.raises(model.ModelError, match="outside the bank"):
        bank.capacitance(32)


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
    bank = dataclasses.replace(corner.bank, fixed_f=corner.bank.fixed_f + units * corner.bank.unit_f)
    moved, _ = model.search(dataclasses.replace(corner, bank=bank), 1.0, -10, 100e3)
    assert abs(moved - (nominal + shift)) <= 1


def test_best_code_on_bank_end_fails():
    corner = model.load_corner("tt")
    bank = dataclasses.replace(corner.bank, fixed_f=400e-15)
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
