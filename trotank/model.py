"""Harvester model"""
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, least_squares

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Points of the pump cycle in every average; the periodic trapezoid rule
# converges fast enough that 1024 resolves even a 1 mV diode knee
CYCLE_POINTS = 1024
PHASE = np.linspace(0.0, 2.0 * math.pi, CYCLE_POINTS, endpoint=False)

# RFREC amplitudes that the match solve brackets
AMPLITUDE_FLOOR = 1e-3
AMPLITUDE_CEILING = 10.0

BANK_CODES = range(32)

# Largest log residual of a solved charge balance
BALANCE_TOLERANCE = 1e-8


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Diode:
    width_um: float
    length_um: float
    threshold_v: float
    slope: float
    critical_v: float
    mobility_cox: float
    temperature_c: float

    def thermal_v(self):
        """Thermal voltage kT/q at the corner's temperature."""
        return BOLTZMANN * (self.temperature_c + 273.15) / CHARGE

    def channel_current(self, volts):
        """Channel current J(V): short-channel law (2.59) of Shahshahan 2.4 on a smooth overdrive."""
        slope_v = self.slope * self.thermal_v()
        overdrive = 2 * slope_v * np.logaddexp(0.0, (np.asarray(volts) - self.threshold_v) / (2 * slope_v))
        # Written as a quotient, since sqrt(x^2 + c^2) - c loses every digit in weak inversion
        scale = self.mobility_cox * self.width_um / self.length_um * self.critical_v
        return scale * overdrive ** 2 / (np.sqrt(overdrive ** 2 + self.critical_v ** 2) + self.critical_v)

    def leakage(self):
        """Reverse current J(0) of a diode whose body sits on its anode."""
        return float(self.channel_current(0.0))

    def current(self, volts):
        """Diode current I(V) = J(V) - J(0), I0 (W/L) exp((V - Vt)/(n VT)) (1 - exp(-V/(n VT))) in weak inversion."""
        return self.channel_current(volts) - self.leakage()


@dataclass(frozen=True)
class Rectifier:
    stages: int
    coupling_f: float
    pump_f: float
    well_f: float
    well_ohm: float
    rf_wire_f: float
    stage_store_f: float
    output_store_f: float
    vstore_wire_f: float

    def share(self):
        """Coupling share k = Cc / (Cc + C_pump) of the RF amplitude on each pump node."""
        return self.coupling_f / (self.coupling_f + self.pump_f)

    def input_capacitance(self):
        """C_in = N Cc C_pump / (Cc + C_pump) + C_wire, the coupling ratios of Shahshahan 3.2."""
        return self.stages * self.coupling_f * self.pump_f / (self.coupling_f + self.pump_f) + self.rf_wire_f

    def store_capacitance(self, store_f):
        """Capacitance seen at VSTORE: every node's capacitor weighted by the square of its share."""
        stages = self.stages
        stage_shares = [k / stages for k in range(1, stages)]
        pump_shares = [(2 * k - 1) / (2 * stages) for k in range(1, stages + 1)]
        inner = self.stage_store_f * sum(s * s for s in stage_shares) + self.coupling_f * sum(s * s for s in pump_shares)
        return store_f + self.output_store_f + self.vstore_wire_f + inner


@dataclass(frozen=True)
class Match:
    frequency_hz: float
    source_ohm: float
    coil_h: float
    coil_q: float
    c1_f: float

    def omega(self):
        return 2 * math.pi * self.frequency_hz


@dataclass(frozen=True)
class Bank:
    bits: int
    base_f: float
    bit_f: tuple
    base_s: float
    bit_s: tuple

    def capacitance(self, code):
        """Bank capacitance C(code) = C_0 + sum of b_k dC_k over the bits that are on."""
        check_code(code, self.bits)
        return self.base_f + sum(step for k, step in enumerate(self.bit_f) if (code >> k) & 1)

    def conductance(self, code):
        """Bank loss at the match frequency, G(code) = G_0 + sum of b_k dG_k, a shunt conductance."""
        check_code(code, self.bits)
        return self.base_s + sum(step for k, step in enumerate(self.bit_s) if (code >> k) & 1)


@dataclass(frozen=True)
class Loop:
    period_s: float
    hold_gain: float
    hold_offset_v: float
    differentiator_tau_s: float
    comparator_offset_v: float
    noise_v: float


@dataclass(frozen=True)
class Corner:
    name: str
    diode: Diode
    rectifier: Rectifier
    match: Match
    bank: Bank
    loop: Loop


@dataclass(frozen=True)
class RectifierPoint:
    amplitude_v: float
    output_v: float
    load_a: float
    input_w: float
    input_ohm: float
    output_ohm: float


@dataclass(frozen=True)
class MatchPoint:
    code: int
    lscale: float
    available_w: float
    rfrec_v: float
    rectifier: RectifierPoint
    coil_loss_w: float
    bank_loss_w: float
    reflected_w: float
    node_f: float

    def efficiency_pct(self):
        """Efficiency: DC load power over the power available from the source (specification)."""
        return 100 * self.rectifier.output_v * self.rectifier.load_a / self.available_w


def check_code(code, bits=5):
    if not 0 <= code < (1 << bits):
        raise ModelError(f"code {code} is outside the bank (0 to {(1 << bits) - 1})")


# Parameter files

SECTIONS = {"diode": Diode, "rectifier": Rectifier, "match": Match, "bank": Bank, "loop": Loop}
# Values that may be zero; every other one must be positive
MAY_BE_ZERO = {("rectifier", "pump_f"), ("rectifier", "well_f"), ("rectifier", "well_ohm"),
               ("rectifier", "rf_wire_f"), ("rectifier", "stage_store_f"), ("rectifier", "output_store_f"),
               ("rectifier", "vstore_wire_f"), ("match", "c1_f"), ("loop", "noise_v"),
               ("loop", "comparator_offset_v")}
# Values of either sign: a temperature, a flat hold's offset, and a bit's change of loss
SIGNED = {("diode", "temperature_c"), ("loop", "hold_offset_v"), ("bank", "bit_s")}
INTEGERS = {("rectifier", "stages"), ("bank", "bits")}
# Values that are one number a bank bit
PER_BIT = {("bank", "bit_f"), ("bank", "bit_s")}


def check_number(path, name, key, value):
    """One numeric value against its section's rules."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path}: [{name}] {key} = {value!r} is not a number")
    if (name, key) in INTEGERS and not isinstance(value, int):
        raise ModelError(f"{path}: [{name}] {key} = {value!r} is not a whole number")
    if (name, key) in SIGNED:
        return value
    if (name, key) in MAY_BE_ZERO:
        if value < 0:
            raise ModelError(f"{path}: [{name}] {key} = {value!r} is negative")
    elif value <= 0:
        raise ModelError(f"{path}: [{name}] {key} = {value!r} must be positive")
    return value


def read_section(path, table, name, cls):
    """One section of a parameter file, every field present, known and numeric."""
    if not isinstance(table.get(name), dict):
        raise ModelError(f"{path}: no [{name}] section")
    section = table[name]
    wanted = [field.name for field in fields(cls)]
    unknown = sorted(set(section) - set(wanted))
    if unknown:
        raise ModelError(f"{path}: [{name}] has unknown keys {', '.join(unknown)}")
    values = {}
    for key in wanted:
        if key not in section:
            raise ModelError(f"{path}: [{name}] has no {key}")
        value = section[key]
        if (name, key) in PER_BIT:
            if not isinstance(value, list) or len(value) != 5:
                raise ModelError(f"{path}: [{name}] {key} = {value!r} is not a list of five numbers")
            values[key] = tuple(check_number(path, name, key, item) for item in value)
        else:
            values[key] = check_number(path, name, key, value)
    return cls(**values)


def load_corner(corner, folder=PARAMETERS):
    """Corner parameters from folder/CORNER.toml, read with tomllib."""
    path = Path(folder) / f"{corner}.toml"
    if not path.is_file():
        raise ModelError(f"no parameter file {path} for corner {corner}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not a valid TOML file ({error})") from error
    if table.get("corner") != corner:
        raise ModelError(f"{path}: corner = {table.get('corner')!r}, expected {corner!r}")
    parts = {name: read_section(path, table, name, cls) for name, cls in SECTIONS.items()}
    if parts["bank"].bits != 5:
        raise ModelError(f"{path}: [bank] bits = {parts['bank'].bits}, the bank has 5")
    return Corner(corner, **parts)


def corner_text(corner, title, notes):
    """A parameter file for corner: the title line, then each section with a note above each value that has one."""
    lines = [f"# {title}", "", f'corner = "{corner.name}"']
    for name, cls in SECTIONS.items():
        lines += ["", f"[{name}]"]
        part = getattr(corner, name)
        for field in fields(cls):
            note = notes.get((name, field.name))
            if note:
                lines.append(f"# {note}")
            value = getattr(part, field.name)
            if isinstance(value, tuple):
                text = "[" + ", ".join(f"{item:.6g}" for item in value) + "]"
            elif isinstance(value, int):
                text = str(value)
            else:
                text = f"{value:.6g}"
                if "." not in text and "e" not in text:
                    text += ".0"
            lines.append(f"{field.name} = {text}")
    return "\n".join(lines) + "\n"


# Rectifier

def check_orientation(diode, probe_v=0.1):
    """Forward current from anode to cathode, the sign that every balance below assumes."""
    forward = float(diode.current(probe_v))
    reverse = float(diode.current(-probe_v))
    if not forward > 0 >= reverse:
        raise ModelError(f"diode conducts the wrong way: {forward:.3g} A at +{probe_v} V and {reverse:.3g} A at "
                         f"-{probe_v} V; the anode must be on the pump node's low side")


def mean_current(diode, pump_v, drop_v):
    """Mean diode current over a pump cycle at v(t) = k Vin cos(wt) - Vout/2N, Shahshahan (2.13) and (2.62)."""
    return float(np.mean(diode.current(pump_v * np.cos(PHASE) - drop_v)))


def diode_power(diode, pump_v, drop_v):
    """Mean power P_D of one diode, (1/T) integral of I_D V_D dt, Shahshahan (2.43) and (2.63)."""
    volts = pump_v * np.cos(PHASE) - drop_v
    return float(np.mean(diode.current(volts) * volts))


def balance(diode, rectifier, amplitude_v, load_ohm):
    """Charge balance of one stage, dQ_sat = dQ_load + dQ_leak of Shahshahan (2.61), as a log residual in Vout/2N."""
    pump_v = rectifier.share() * amplitude_v
    leakage = diode.leakage()
    stages = rectifier.stages

    def residual(drop):
        drop_v = float(np.atleast_1d(drop)[0])
        # Log of both sides keeps the residual in scale from picoamperes to milliamperes
        supplied = mean_current(diode, pump_v, drop_v) + leakage
        drawn = max(2 * stages * drop_v, 0.0) / load_ohm + leakage
        return [math.log(max(supplied, 1e-300)) - math.log(drawn)]

    return residual


def start_drop(residual, ceiling_v, steps=50):
    """Start for fsolve by bisection of the monotonic balance between no drop and the pump amplitude."""
    # fsolve alone stalls at tiny amplitudes, where the residual is flat
    # over most of the range, so it starts from a bracketed guess
    low, high = 0.0, ceiling_v
    if residual(high)[0] > 0:
        raise ModelError(f"charge balance has no root below {ceiling_v:.4f} V a diode")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if residual(middle)[0] > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def rectify(diode, rectifier, amplitude_v, load_ohm, omega=2 * math.pi * 900e6):
    """DC output of N stages into a load from the charge balance, solved with fsolve (Shahshahan 2.4)."""
    check_orientation(diode)
    if amplitude_v <= 0:
        raise ModelError(f"RF amplitude {amplitude_v} V must be positive")
    if load_ohm <= 0:
        raise ModelError(f"load {load_ohm} ohm must be positive")

    residual = balance(diode, rectifier, amplitude_v, load_ohm)
    pump_v = rectifier.share() * amplitude_v
    guess = start_drop(residual, pump_v + 40 * diode.slope * diode.thermal_v())
    solution, info, status, message = fsolve(residual, [guess], full_output=True, xtol=1e-12)
    drop_v = float(solution[0])
    # fsolve reports poor progress once the residual reaches rounding, so the
    # residual itself decides
    if abs(residual(drop_v)[0]) > BALANCE_TOLERANCE or drop_v < 0:
        raise ModelError(f"charge balance did not converge at {amplitude_v:.4f} V into {load_ohm:.4g} ohm: {message}")

    stages = rectifier.stages
    output_v = 2 * stages * drop_v
    load_a = output_v / load_ohm
    input_w = input_power(diode, rectifier, amplitude_v, drop_v, load_a, omega)
    return RectifierPoint(amplitude_v, output_v, load_a, input_w, amplitude_v ** 2 / (2 * input_w),
                          output_resistance(diode, rectifier, pump_v, drop_v))


def well_loss(rectifier, amplitude_v, omega):
    """Loss of the pump-node wells, N (1/2) (omega C_well k Vin)^2 R_well (review case P6)."""
    current = omega * rectifier.well_f * rectifier.share() * amplitude_v
    return rectifier.stages * 0.5 * current ** 2 * rectifier.well_ohm


def input_power(diode, rectifier, amplitude_v, drop_v, load_a, omega):
    """Input power P_in = 2N P_D + P_L of Shahshahan (2.64), plus the wells' loss."""
    pump_v = rectifier.share() * amplitude_v
    load_w = 2 * rectifier.stages * drop_v * load_a
    return 2 * rectifier.stages * diode_power(diode, pump_v, drop_v) + load_w + well_loss(rectifier, amplitude_v, omega)


def input_resistance(point):
    """Input resistance R_in = Vin^2 / (2 P_in), Shahshahan (2.29) and (2.65)."""
    return point.amplitude_v ** 2 / (2 * point.input_w)


def output_resistance(diode, rectifier, pump_v, drop_v, step_v=1e-4):
    """Output resistance 2N / (d<I>/d(Vout/2N)) of the chain at a fixed pump amplitude."""
    slope = (mean_current(diode, pump_v, drop_v - step_v) - mean_current(diode, pump_v, drop_v + step_v)) / (2 * step_v)
    if slope <= 0:
        raise ModelError(f"rectifier output does not fall with load at {drop_v:.4f} V a diode")
    return 2 * rectifier.stages / slope


def settling(point, rectifier, load_ohm, store_f):
    """Store time constant tau = C_store (R_out || R_load), first order."""
    parallel = point.output_ohm * load_ohm / (point.output_ohm + load_ohm)
    return rectifier.store_capacitance(store_f) * parallel


def settle(start_v, final_v, tau_s, time_s):
    """First-order step of the store, V(t) = V_final + (V_start - V_final) exp(-t / tau)."""
    return final_v + (start_v - final_v) * math.exp(-time_s / tau_s)


# Match

def available_power(dbm):
    """Available power of the source, 1 mW times 10^(dBm/10)."""
    return 1e-3 * 10 ** (dbm / 10)


def source_amplitude(dbm, source_ohm):
    """Open-circuit amplitude sqrt(8 R_s P_av) of a source that makes dbm available."""
    return math.sqrt(8 * source_ohm * available_power(dbm))


def coil_impedance(match, lscale):
    """Coil j omega L lscale + omega L lscale / Q, as spice/coil.spice draws it."""
    reactance = match.omega() * match.coil_h * lscale
    return complex(reactance / match.coil_q, reactance)


def thevenin(match, lscale, dbm):
    """Source, C1 and coil seen from RFREC: open-circuit voltage and impedance of the pi network's input half."""
    omega = match.omega()
    if match.c1_f > 0:
        shunt = 1 / complex(0, omega * match.c1_f)
        source = match.source_ohm * shunt / (match.source_ohm + shunt)
        open_v = source_amplitude(dbm, match.source_ohm) * shunt / (match.source_ohm + shunt)
    else:
        source = complex(match.source_ohm)
        open_v = complex(source_amplitude(dbm, match.source_ohm))
    return open_v, source + coil_impedance(match, lscale)


def node_admittance(corner, code, input_ohm):
    """Admittance at RFREC: bank, fixed part and C_in of the rectifier beside 1/R_in."""
    omega = corner.match.omega()
    capacitance = corner.bank.capacitance(code) + corner.rectifier.input_capacitance()
    conductance = corner.bank.conductance(code) + (1 / input_ohm if input_ohm else 0.0)
    return complex(conductance, omega * capacitance)


def network_input(corner, code, lscale, input_ohm):
    """Input impedance of the pi network at RFIN: C1 beside the coil in series with the RFREC node."""
    omega = corner.match.omega()
    branch = coil_impedance(corner.match, lscale) + 1 / node_admittance(corner, code, input_ohm)
    if corner.match.c1_f == 0:
        return branch
    shunt = 1 / complex(0, omega * corner.match.c1_f)
    return branch * shunt / (branch + shunt)


def rfrec_amplitude(corner, code, lscale, dbm, input_ohm):
    """RFREC amplitude |V_th / (1 + Z_th Y_node)| for a given rectifier input resistance."""
    open_v, source = thevenin(corner.match, lscale, dbm)
    return abs(open_v / (1 + source * node_admittance(corner, code, input_ohm)))


def operate(corner, code, lscale, dbm, load_ohm, report=None):
    """Operating point: the RFREC amplitude at which the match and the rectifier's R_in agree."""
    check_code(code, corner.bank.bits)
    solves = {"count": 0}

    def mismatch(amplitude_v):
        solves["count"] += 1
        point = rectify(corner.diode, corner.rectifier, amplitude_v, load_ohm, corner.match.omega())
        return amplitude_v - rfrec_amplitude(corner, code, lscale, dbm, point.input_ohm)

    low, high = AMPLITUDE_FLOOR, AMPLITUDE_CEILING
    if not mismatch(low) < 0 < mismatch(high):
        raise ModelError(f"no RFREC amplitude between {low} and {high} V balances the match at code {code}")
    amplitude_v = brentq(mismatch, low, high, xtol=1e-7)
    point = rectify(corner.diode, corner.rectifier, amplitude_v, load_ohm, corner.match.omega())
    if report:
        report(f"  code {code:2d}: RFREC {amplitude_v:.4f} V after {solves['count']} rectifier solves")
    return match_point(corner, code, lscale, dbm, point)


def match_point(corner, code, lscale, dbm, point):
    """Power budget of one operating point: coil, bank and rectifier, and the reflection |Gamma|^2 at RFIN."""
    omega = corner.match.omega()
    amplitude = point.amplitude_v
    open_v, source = thevenin(corner.match, lscale, dbm)
    node_v = open_v / (1 + source * node_admittance(corner, code, point.input_ohm))
    coil_a = (open_v - node_v) / source
    coil_loss = 0.5 * abs(coil_a) ** 2 * coil_impedance(corner.match, lscale).real
    bank_loss = 0.5 * amplitude ** 2 * corner.bank.conductance(code)
    available = available_power(dbm)
    source_ohm = corner.match.source_ohm
    impedance = network_input(corner, code, lscale, point.input_ohm)
    reflected = available * abs((impedance - source_ohm) / (impedance + source_ohm)) ** 2
    node_f = corner.bank.capacitance(code) + corner.rectifier.input_capacitance()
    return MatchPoint(code, lscale, available, amplitude, point, coil_loss, bank_loss, reflected, node_f)


def pick_best(values):
    """Key of the largest value; a tie goes to the lower code."""
    if not values:
        raise ModelError("no codes to choose from")
    top = max(values.values())
    return min(code for code, value in values.items() if value == top)


def search(corner, lscale, dbm, load_ohm, report=None):
    """Best code by DC output over all 32 codes; a best code on a bank end is an error, never a clamp."""
    points = {code: operate(corner, code, lscale, dbm, load_ohm, report) for code in BANK_CODES}
    best = pick_best({code: point.rectifier.output_v for code, point in points.items()})
    if best in (BANK_CODES[0], BANK_CODES[-1]):
        raise ModelError(f"best code {best} is on a bank end")
    return best, points


# Fits to block simulations

# Diode law's current range over which the fit weighs every point alike
FIT_FLOOR_A = 1e-12


def fit_diode(start, volts, amps):
    """Threshold, slope and current scale of the law fitted to a DC sweep, in log current."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if len(volts) != len(amps) or len(volts) < 5:
        raise ModelError(f"diode sweep of {len(volts)} voltages and {len(amps)} currents")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(amps) <= 0):
        raise ModelError("diode sweep must rise in voltage and in current at every step")
    # Points under 1 pA are junction leakage and rounding, not the law
    kept = amps > FIT_FLOOR_A
    if np.count_nonzero(kept) < 5:
        raise ModelError(f"diode sweep has {np.count_nonzero(kept)} points above 1 pA")
    volts, amps = volts[kept], amps[kept]

    def residual(values):
        threshold, slope, scale = values
        diode = replace(start, threshold_v=threshold, slope=slope, mobility_cox=math.exp(scale))
        return np.log(diode.current(volts)) - np.log(amps)

    solution = least_squares(residual, [start.threshold_v, start.slope, math.log(start.mobility_cox)],
                             bounds=([-0.5, 0.5, -30.0], [1.5, 4.0, 5.0]))
    if not solution.success:
        raise ModelError(f"diode fit failed: {solution.message}")
    threshold, slope, scale = solution.x
    fitted = replace(start, threshold_v=float(threshold), slope=float(slope), mobility_cox=math.exp(scale))
    worst = float(np.max(np.abs(residual(solution.x))))
    return fitted, worst


def pump_capacitance(rectifier, input_f):
    """Pump-node capacitance from a measured C_in: C_in / N is Cc in series with C_pump."""
    series = input_f / rectifier.stages
    if not 0 < series < rectifier.coupling_f:
        raise ModelError(f"C_in {1e15 * input_f:.1f} fF is not below N Cc = "
                         f"{1e15 * rectifier.stages * rectifier.coupling_f:.1f} fF")
    return series * rectifier.coupling_f / (rectifier.coupling_f - series)


def fit_current_scale(diode, rectifier, amplitude_v, load_ohm, store_v):
    """Current scale at which the model's output at one drive equals the transistors' store level."""
    def gap(scale):
        return rectify(replace(diode, mobility_cox=math.exp(scale)), rectifier, amplitude_v, load_ohm).output_v - store_v

    low, high = math.log(diode.mobility_cox) - 6, math.log(diode.mobility_cox) + 6
    if not gap(low) < 0 < gap(high):
        raise ModelError(f"no current scale within e^6 of the DC fit gives {store_v:.4f} V")
    return replace(diode, mobility_cox=math.exp(brentq(gap, low, high, xtol=1e-9)))


# Loop

# Run steps in a row that reverse before the tuner slows down (review case P3)
REVERSALS_TO_SLOW = 4
# Time steps of the store and D in one clock period
STEPS_PER_PERIOD = 50
RESET_CODE = 16
MIDDLE = 0.5


@dataclass(frozen=True)
class Plant:
    """The store's answer to each code at one drive: the level it settles to and its time constant."""
    levels: tuple
    taus: tuple

    def best(self):
        """Code of the highest level, a bank end allowed, since the loop can sit there."""
        return pick_best(dict(enumerate(self.levels)))


def plant(corner, lscale, dbm, load_ohm, store_f):
    """Level V_final(code) and tau(code) = C_store (R_out || R_load) of every code."""
    levels, taus = [], []
    for code in BANK_CODES:
        point = operate(corner, code, lscale, dbm, load_ohm)
        levels.append(point.rectifier.output_v)
        taus.append(settling(point.rectifier, corner.rectifier, load_ohm, store_f))
    return Plant(tuple(levels), tuple(taus))


class Tuner:
    """The run mode of rtl/tuner.sv: one step a clock, a fall or a bank end reverses, slow after four falls in a row.

    step() returns the next code and the clocks until the step after it.
    """

    def __init__(self, slow_clocks, code=RESET_CODE):
        check_code(code)
        self.slow_clocks = slow_clocks
        self.code = code
        self.up = True
        self.primed = False
        self.reversals = 0

    @property
    def slow(self):
        return self.reversals == REVERSALS_TO_SLOW

    def clocks(self):
        return self.slow_clocks if self.slow else 1

    def step(self, rose):
        # Only a fall counts; a rise and a step with no decision clear the count
        fall = self.primed and not rose
        self.reversals = min(self.reversals + 1, REVERSALS_TO_SLOW) if fall else 0
        up = self.up if not fall else not self.up
        if up and self.code == 31:
            up = False
        elif not up and self.code == 0:
            up = True
        self.up = up
        self.code += 1 if up else -1
        self.primed = True
        return self.code, self.clocks()


def held_difference(loop, store_v, target_v, tau_s, window_s, steps):
    """Store level after the window and D - VREF when B holds, from the store's first-order answer.

    D follows the store through the differentiator's capacitor and decays to
    VREF with tau_d: d(D - VREF)/dt = dV_store/dt - (D - VREF)/tau_d.
    """
    step_s = window_s / steps
    decay = math.exp(-step_s / loop.differentiator_tau_s)
    follow = math.exp(-step_s / tau_s)
    difference = 0.0
    for _ in range(steps):
        new_v = target_v + (store_v - target_v) * follow
        difference = difference * decay + (new_v - store_v)
        store_v = new_v
    return store_v, difference


def run_loop(corner, answer, start_code, store_v, clocks, slow_clocks, seed=1, trace=None):
    """The loop for a number of clocks from start_code and a store level; returns the code after them.

    Each decision holds A as its step's clock rises and B half a clock before
    the next step, so a slow step's window is N - 1/2 periods. B - A is the
    held gain times D's change plus the flat hold's offset; the comparator says
    "rose" when that, with its noise, passes its offset toward "fell".
    """
    loop = corner.loop
    random = np.random.default_rng(seed)
    tuner = Tuner(slow_clocks, start_code)
    code = start_code
    rose = False
    clock = 0
    while clock < clocks:
        code, span = tuner.step(rose)
        span = min(span, clocks - clock)
        window_s = (span - MIDDLE) * loop.period_s
        steps = max(1, round((span - MIDDLE) * STEPS_PER_PERIOD))
        target, tau = answer.levels[code], answer.taus[code]
        store_v, difference = held_difference(loop, store_v, target, tau, window_s, steps)
        held = loop.hold_gain * difference + loop.hold_offset_v + loop.noise_v * random.standard_normal()
        rose = held > loop.comparator_offset_v
        # Rest of the last clock: the store goes on, D is reset
        rest = MIDDLE * loop.period_s
        store_v = target + (store_v - target) * math.exp(-rest / tau)
        clock += span
        if trace:
            trace(clock, code, store_v, held, rose, tuner.slow)
    return code


def settle_errors(corner, answer, clocks, slow_clocks, seed=1):
    """Distance from the best code after the given clocks, from every start code at its own level."""
    best = answer.best()
    return best, {start: abs(run_loop(corner, answer, start, answer.levels[start], clocks, slow_clocks, seed) - best)
                  for start in BANK_CODES}


# Command line

def report(line):
    print(line, flush=True)


def print_point(corner, point, load_ohm, store_f):
    rectifier = point.rectifier
    tau = settling(rectifier, corner.rectifier, load_ohm, store_f)
    print(f"code = {point.code}")
    print(f"vout_v = {rectifier.output_v:.5f}")
    print(f"eff_pct = {point.efficiency_pct():.3f}")
    print(f"rin_ohm = {rectifier.input_ohm:.1f}")
    print(f"cin_ff = {1e15 * corner.rectifier.input_capacitance():.1f}")
    print(f"rfrec_v = {point.rfrec_v:.4f}")
    print(f"rout_ohm = {rectifier.output_ohm:.1f}")
    print(f"tau_ns = {1e9 * tau:.2f}")
    print(f"power_uw: available {1e6 * point.available_w:.2f}, rectifier {1e6 * rectifier.input_w:.2f}, "
          f"load {1e6 * rectifier.output_v * rectifier.load_a:.2f}, coil {1e6 * point.coil_loss_w:.2f}, "
          f"bank {1e6 * point.bank_loss_w:.2f}, reflected {1e6 * point.reflected_w:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trotank.model", description="trotank harvester model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dbm", type=float, default=-10.0)
    parser.add_argument("--load", type=float, default=100e3, help="load resistance in ohm")
    parser.add_argument("--lscale", type=float, default=1.0)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--store", type=float, default=2e-12, help="store capacitance in farad")
    parser.add_argument("--search", action="store_true", help="also find the best code")
    parser.add_argument("--loop", type=int, default=None, metavar="START", help="run the loop from a start code")
    parser.add_argument("--clocks", type=int, default=40, help="clocks of the loop run")
    parser.add_argument("--slow", type=int, default=8, help="clocks of a slow step")
    parser.add_argument("--empty", action="store_true", help="start the loop with the store at 0 V")
    parser.add_argument("--parameters", default=str(PARAMETERS), help="folder of the corner files")
    options = parser.parse_args(argv)

    try:
        corner = load_corner(options.corner, options.parameters)
        report(f"corner {corner.name}: k = {corner.rectifier.share():.4f}, "
               f"C_in = {1e15 * corner.rectifier.input_capacitance():.1f} fF")
        report(f"match at {options.dbm} dBm into {options.load:.4g} ohm, lscale {options.lscale}")
        point = operate(corner, options.code, options.lscale, options.dbm, options.load, report)
        print_point(corner, point, options.load, options.store)
        if options.search:
            report("code search over all 32 codes")
            best, points = search(corner, options.lscale, options.dbm, options.load, report)
            for code, candidate in points.items():
                report(f"  code {code:2d}: {candidate.rectifier.output_v:.4f} V, {candidate.efficiency_pct():.3f}%")
            print(f"best_code = {best}")
            print(f"best_eff_pct = {points[best].efficiency_pct():.3f}")
        if options.loop is not None:
            check_code(options.loop)
            report(f"loop from code {options.loop} for {options.clocks} clocks")
            answer = plant(corner, options.lscale, options.dbm, options.load, options.store)
            start_v = 0.0 if options.empty else answer.levels[options.loop]

            def trace(clock, code, store_v, held, rose, slow):
                report(f"  clock {clock:4d}: code {code:2d}, store {store_v:.4f} V, held {1e3 * held:+7.3f} mV, "
                       f"{'rose' if rose else 'fell'}{', slow' if slow else ''}")

            end = run_loop(corner, answer, options.loop, start_v, options.clocks, options.slow, trace=trace)
            print(f"loop_best_code = {answer.best()}")
            print(f"loop_final_code = {end}")
    except ModelError as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
