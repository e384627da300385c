#!/usr/bin/env python3
"""Model bench"""
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trotank import blocks, model, rfpath, steady  # noqa: E402

LOOP_CYCLES = 40
LOW_DRIVE_CYCLES = 600
STORE_F = 2e-12
LSCALES = (0.8, 1.2)
ROOT = Path(__file__).resolve().parent.parent


def slow_step_clocks():
    """The tuner's SLOW_STEP_CLOCKS, read from rtl/tuner.sv, so the model's tuner is the built one."""
    match = re.search(r"parameter\s+int\s+SLOW_STEP_CLOCKS\s*=\s*(\d+)", (ROOT / "rtl" / "tuner.sv").read_text())
    if not match:
        raise model.ModelError("rtl/tuner.sv has no SLOW_STEP_CLOCKS parameter")
    return int(match.group(1))


def report(line):
    print(line, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise model.ModelError(f"{', '.join(missing)} not set")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def fitted_corner(setting, report):
    """The corner's hand values with every block-simulated one replaced, and the notes for its file."""
    header, netlist, folder = setting["header"], setting["netlist"], Path(setting["dir"])
    vdd = float(setting["vdd"])
    base = model.load_corner(setting["corner"])
    notes = {}

    report("diode sweep")
    volts, amps, width, length = blocks.diode_sweep(header, netlist, folder)
    start = replace(base.diode, width_um=width, length_um=length, temperature_c=float(setting["temp"]))
    diode, worst = model.fit_diode(start, volts, amps)
    report(f"  threshold {diode.threshold_v:.4f} V, slope {diode.slope:.3f}, scale {diode.mobility_cox:.4g} A/V2, "
           f"worst log error {worst:.3f}")
    notes[("diode", "threshold_v")] = f"Fitted with slope to the DC sweep of one diode, worst log error {worst:.3f}"

    report("rectifier alone at 0.75 V into 100 kohm, two starts")
    drive = blocks.rectifier_drive(header, netlist, folder)
    report(f"  store {drive['store_v']:.4f} V, R_in {drive['input_ohm']:.0f} ohm, "
           f"C_in {1e15 * drive['input_f']:.1f} fF")
    pump_f = model.pump_capacitance(base.rectifier, drive["input_f"])
    rectifier = replace(base.rectifier, pump_f=pump_f)
    diode = model.fit_current_scale(diode, rectifier, blocks.DRIVE_VOLTS, blocks.DRIVE_LOAD_OHM, drive["store_v"])
    point = model.rectify(diode, rectifier, blocks.DRIVE_VOLTS, blocks.DRIVE_LOAD_OHM)
    report(f"  pump node {1e15 * pump_f:.1f} fF, current scale {diode.mobility_cox:.4g} A/V2, "
           f"model R_in {point.input_ohm:.0f} ohm")
    notes[("diode", "mobility_cox")] = (f"Fitted to the rectifier alone at 0.75 V into 100 kohm, "
                                        f"{drive['store_v']:.4f} V")
    notes[("rectifier", "pump_f")] = f"From C_in = {1e15 * drive['input_f']:.1f} fF of the same run"

    report("bank admittance at code 0 and each bit")
    steps = blocks.bank_admittance(header, netlist, vdd, folder)
    bank = model.Bank(bits=5, base_f=steps["base_f"], bit_f=tuple(steps["bit_f"]), base_s=steps["base_s"],
                      bit_s=tuple(steps["bit_s"]))
    report(f"  C_0 {1e15 * bank.base_f:.1f} fF, bit 4 {1e15 * bank.bit_f[4]:.1f} fF, "
           f"C at 31 {1e15 * bank.capacitance(31):.1f} fF")
    notes[("bank", "base_f")] = "AC admittance of the bank at rfrec, code 0 and each bit alone"

    report("differentiator")
    held = blocks.differentiator_figures(header, netlist, folder)
    report("StrongARM")
    comparator = blocks.strongarm_figures(header, netlist, folder)
    report("held-pair and comparator noise")
    hold_noise_v = blocks.held_noise(header, netlist, vdd, folder)
    # The pair integrates for about the comparator's delay, so its noise band is 1 / (4 delay)
    pair_density = blocks.pair_noise(header, netlist, vdd, folder)
    pair_noise_v = pair_density * math.sqrt(1 / (4e-9 * comparator["delay_ns"]))
    noise_v = math.hypot(hold_noise_v, pair_noise_v)
    loop = model.Loop(period_s=base.loop.period_s, hold_gain=held["step_up_mv"] / 10.0,
                      hold_offset_v=held["step_flat_mv"] * 1e-3, differentiator_tau_s=held["tau_us"] * 1e-6,
                      comparator_offset_v=comparator["offset_mv"] * 1e-3, noise_v=noise_v)
    report(f"  held gain {loop.hold_gain:.3f}, flat {1e3 * loop.hold_offset_v:.3f} mV, "
           f"tau {1e6 * loop.differentiator_tau_s:.2f} us, offset {1e3 * loop.comparator_offset_v:.2f} mV, "
           f"noise {1e3 * noise_v:.3f} mV rms ({1e3 * hold_noise_v:.3f} hold pair, {1e3 * pair_noise_v:.3f} comparator)")
    notes[("loop", "hold_gain")] = "Held B - A over a 10 mV store step, the differentiator's bench"
    notes[("loop", "comparator_offset_v")] = "Designed offset toward fell, the StrongARM's bench"
    notes[("loop", "noise_v")] = ("Estimate from .noise, not a clocked noise analysis: the hold pair tracking over "
                                  "1 MHz to 10 GHz, and the StrongARM's pair at 10 MHz over 1 / (4 delay)")

    corner = replace(base, diode=diode, rectifier=rectifier, bank=bank, loop=loop)
    return corner, notes


def main():
    setting = environment()
    slow_clocks = slow_step_clocks()
    name = setting["corner"]
    report(f"model bench at {name}, slow step of {slow_clocks} clocks")
    corner, notes = fitted_corner(setting, report)
    path = Path(setting["dir"]) / f"{name}.toml"
    path.write_text(model.corner_text(
        corner, f"Model parameters at {name}, written by benches/model.py (signoff sim signoff/trotank.toml model)", notes))
    report(f"parameters written to {path}")

    # Agreement at -10 dBm into 100 kohm
    best, points = model.search(corner, 1.0, -10, 100e3)
    modelled = points[best].rectifier.output_v
    report(f"model: best code {best}, {modelled:.4f} V, {points[best].efficiency_pct():.2f}%")
    setup = rfpath.Setup(setting["header"], setting["netlist"], setting["dir"], float(setting["vdd"]), -10, 100e3)
    level, _ = setup.steady_state(best, 0.3, 1.6, report=report)
    gap = rfpath.agreement(setup, best, level, 1.6, report=report)
    if gap > rfpath.AGREEMENT_VOLTS:
        raise steady.SteadyStateError(f"starts 0.3 V apart disagree by {1e3 * gap:.1f} mV at code {best}")
    error = 100 * abs(modelled - level) / level
    report(f"transistors at code {best}: {level:.4f} V")
    print(f"model_best_code = {best}")
    print(f"model_vout_v = {modelled:.5f}")
    print(f"transistor_vout_v = {level:.5f}")
    print(f"error_pct = {error:.3f}")

    # Loop from every start at both coil limits
    worst = 0
    for lscale in LSCALES:
        answer = model.plant(corner, lscale, -10, 100e3, STORE_F)
        loop_best, errors = model.settle_errors(corner, answer, LOOP_CYCLES, slow_clocks)
        far = max(errors, key=lambda start: (errors[start], abs(start - loop_best)))
        report(f"loop at lscale {lscale}: best code {loop_best}, worst start {far} ends {errors[far]} off; "
               f"errors {' '.join(str(errors[start]) for start in model.BANK_CODES)}")
        worst = max(worst, errors[far])
    print(f"settle_error = {worst}")

    # From reset at low drive
    answer = model.plant(corner, 1.0, -20, 10e6, STORE_F)
    low_best = answer.best()
    end = model.run_loop(corner, answer, model.RESET_CODE, 0.0, LOW_DRIVE_CYCLES, slow_clocks)
    report(f"from reset at -20 dBm into 10 Mohm: best code {low_best}, code {end} after {LOW_DRIVE_CYCLES} clocks")
    print(f"low_drive_error = {abs(end - low_best)}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, blocks.BlockError, rfpath.SearchError, steady.SteadyStateError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
