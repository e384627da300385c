"""Rectifier, bank and coil alone: store current, steady state and best code."""
import math
import os
from pathlib import Path

from . import ngspice, steady

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 900e6
SOURCE_OHM = 50.0


class SearchError(RuntimeError):
    pass


def available_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes dbm available."""
    return math.sqrt(8 * SOURCE_OHM * available_watts(dbm))


class Setup:
    """One corner's RF path: header and netlist from signoff, drive, load and coil."""

    def __init__(self, header, netlist, folder, vdd, dbm, load_ohm, lscale=1.0, settle_ns=90, window_ns=30,
                 precharge_error=0.0):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.vdd = vdd
        self.dbm = dbm
        self.load_ohm = load_ohm
        self.lscale = lscale
        self.settle_ns = settle_ns
        self.window_ns = window_ns
        self.precharge_error = precharge_error
        self.runs = 0
        self.rfrec_amplitude = None

    @classmethod
    def from_environment(cls, dbm, load_ohm, **options):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise SearchError(f"{name} is not set")
        lscale = float(os.environ.get("SIGNOFF_LSCALE", "1"))
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   float(os.environ["SIGNOFF_VDD"]), dbm, load_ohm, lscale=lscale, **options)

    def deck(self, code, vstore, probes=()):
        """Deck with the store held at vstore and every rectifier node precharged to its share.

        probes are extra control lines, which need every node saved.
        """
        bits = "\n".join(f"vbit{k} b{k} 0 {self.vdd if (code >> k) & 1 else 0}" for k in range(5))
        precharge = " ".join(
            [f"v(xrectifier.stage{k})={vstore * k / 4 + self.precharge_error:.5f}" for k in range(1, 4)]
            + [f"v(xrectifier.pump{k})={vstore * (2 * k - 1) / 8 + self.precharge_error:.5f}" for k in range(1, 5)])
        stop = self.settle_ns + self.window_ns
        return f"""* RF path at code {code}, store held at {vstore:.4f} V
.include {self.header}
.include {self.netlist}
.include {ROOT / 'spice' / 'coil.spice'}
.include {ROOT / 'spice' / 'wire_loads.spice'}

* Antenna
vantenna antenna 0 dc 0 sin(0 {source_amplitude(self.dbm):.6f} {FREQUENCY:.6g})
rantenna antenna rfin {SOURCE_OHM}

* Match and rectifier
xcoil rfin rfrec coil lscale={self.lscale}
xbank rfin rfrec b0 b1 b2 b3 b4 vdd 0 tuning_bank
xrectifier rfrec vstore 0 rectifier
xbank_wires rfin rfrec 0 tuning_bank_wires
xrectifier_wires rfrec vstore 0 rectifier_wires
vsupply vdd 0 {self.vdd}
{bits}

* Store held, load beside it
vhold vstore 0 {vstore:.6f}
rload vstore 0 {self.load_ohm:.6g}
.ic {precharge}

.control
set num_threads=1
{"" if probes else "save i(vhold) v(rfrec)"}
tran 10p {stop}n {self.settle_ns}n 10p
meas tran net avg i(vhold) from={self.settle_ns}n to={stop}n
meas tran swing pp v(rfrec) from={self.settle_ns}n to={stop}n
echo "net_a = $&net"
echo "swing_v = $&swing"
{chr(10).join(probes)}
.endc
.end
"""

    def net_current(self, code, vstore):
        """Mean current the rectifier sends into the store beyond the load's share."""
        if not 0 <= code <= 31:
            raise SearchError(f"code {code} is outside the bank")
        self.runs += 1
        name = f"path_c{code:02d}_v{round(vstore * 1e4):05d}"
        figures = ngspice.run(self.deck(code, vstore), self.folder, name, ["net_a", "swing_v"])
        self.rfrec_amplitude = figures["swing_v"] / 2
        return figures["net_a"]

    def output_current(self, code, vstore):
        """Current the rectifier delivers at vstore, load included."""
        return self.net_current(code, vstore) + vstore / self.load_ohm

    def steady_state(self, code, low, high, report=print):
        report(f"steady state at code {code}")
        lower, upper = steady.solve(lambda v: self.net_current(code, v), low, high, report=report)
        return lower, upper

    def efficiency_pct(self, vstore):
        return 100 * vstore ** 2 / self.load_ohm / available_watts(self.dbm)


def best_code(setup, probe_volts, report=print):
    """Code with the most rectifier current at a fixed store voltage.

    A coarse pass every fourth code finds the peak, and the codes within three
    of it are then tried one by one. A peak on a bank end is an error, never
    a clamp.
    """
    current = {}

    def measure(code):
        if code not in current:
            current[code] = setup.output_current(code, probe_volts)
            report(f"  code {code:2d}: {1e6 * current[code]:8.3f} uA at {probe_volts:.3f} V")
        return current[code]

    report(f"code search at {probe_volts:.3f} V")
    for code in list(range(0, 32, 4)) + [31]:
        measure(code)
    coarse = max(current, key=current.get)
    for code in range(max(coarse - 3, 0), min(coarse + 3, 31) + 1):
        measure(code)
    best = pick_best(current)
    if best in (0, 31):
        raise SearchError(f"best code {best} is on a bank end")
    return best, current


def pick_best(values):
    """Key of the largest value; a tie goes to the lower code."""
    if not values:
        raise SearchError("no values to choose from")
    top = max(values.values())
    return min(code for code, value in values.items() if value == top)


def steady_best(setup, probe_volts, low, high, report=print):
    """Best code by steady-state output among the current search's peak and its neighbours.

    Returns the code and a dict of code -> (lower, upper, RFREC amplitude).
    """
    best, _ = best_code(setup, probe_volts, report=report)
    results = {}
    for code in (best - 1, best, best + 1):
        lower, upper = setup.steady_state(code, low, high, report=report)
        results[code] = (lower, upper, setup.rfrec_amplitude)
        report(f"  code {code}: {lower:.4f} to {upper:.4f} V, RFREC {setup.rfrec_amplitude:.3f} V")
    chosen = pick_best({code: result[0] for code, result in results.items()})
    if chosen in (0, 31):
        raise SearchError(f"best code {chosen} is on a bank end")
    return chosen, results


def report(line):
    """Print a progress line at once, so a long bench shows where it is."""
    print(line, flush=True)


def report_best(setup, probe_volts, low, high):
    """Run the steady-state search and print its figures; returns the store level at the best code."""
    report(f"search at {setup.dbm} dBm into {setup.load_ohm:.3g} ohm, lscale {setup.lscale}")
    best, results = steady_best(setup, probe_volts, low, high, report=report)
    lower, upper, amplitude = results[best]
    print(f"{setup.runs} runs")
    print(f"best_code = {best}")
    print(f"rfrec_v = {amplitude:.4f}")
    print(f"drift_mv = {1e3 * (upper - lower):.3f}")
    print(f"vout_v = {lower:.5f}")
    return lower
