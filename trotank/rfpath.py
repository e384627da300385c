"""Rectifier, bank and coil alone: node currents, steady state and best code."""
import math
import os
from pathlib import Path

import numpy as np

from . import ngspice, steady

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 900e6
SOURCE_OHM = 50.0

# DC nodes of the rectifier in chain order, with their shares of the store
INNER_NODES = ("pump1", "stage1", "pump2", "stage2", "pump3", "stage3", "pump4")
SHARES = (1 / 8, 1 / 4, 3 / 8, 1 / 2, 5 / 8, 3 / 4, 7 / 8)

# Feed of an inner node: a damped choke passes the node's RF swing and
# carries only its net DC current, which the solver drives to zero.
FEED_OHM = "25k"
FEED_HENRY = "100u"

# Largest gap between two steady states started 0.3 V apart
AGREEMENT_VOLTS = 0.010

# Start of the antenna's edge in a turn-on run
TURN_ON_NS = 2


class SearchError(RuntimeError):
    pass


def available_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes dbm available."""
    return math.sqrt(8 * SOURCE_OHM * available_watts(dbm))


def shared_levels(vstore, error=0.0):
    """Every DC node at its share of the store, the inner ones moved by error."""
    return np.array([vstore * share + error for share in SHARES] + [vstore])


def inner_precharge(levels):
    """.ic terms for the rectifier's inner nodes at levels, in chain order."""
    return " ".join(f"v(xrectifier.{node})={level:.6f}" for node, level in zip(INNER_NODES, levels))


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

    def includes(self):
        """Include lines of the corner, the cells, the coil and the wire loads."""
        return (f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT / 'spice' / 'coil.spice'}\n"
                f".include {ROOT / 'spice' / 'wire_loads.spice'}")

    def match(self, code):
        """Coil, bank at code, rectifier with its wires, and the loop supply."""
        bits = "\n".join(f"vbit{k} b{k} 0 {self.vdd if (code >> k) & 1 else 0}" for k in range(5))
        return f"""* Match and rectifier
xcoil rfin rfrec coil lscale={self.lscale}
xbank rfin rfrec b0 b1 b2 b3 b4 vdd 0 tuning_bank
xrectifier rfrec vstore 0 rectifier
xrectifier_wires rfrec vstore 0 rectifier_wires
vsupply vdd 0 {self.vdd}
{bits}"""

    def deck(self, code, levels, probes=()):
        """Deck with the store held and every inner node fed at its level.

        levels holds the inner nodes in chain order and the store last.
        probes are extra control lines, which need every node saved.
        """
        feeds = "\n".join(
            f"vfeed_{node} level_{node} 0 {level:.6f}\n"
            f"rfeed_{node} level_{node} choke_{node} {FEED_OHM}\n"
            f"lfeed_{node} choke_{node} xrectifier.{node} {FEED_HENRY}"
            for node, level in zip(INNER_NODES, levels))
        precharge = inner_precharge(levels)
        stop = self.settle_ns + self.window_ns
        window = f"from={self.settle_ns}n to={stop}n"
        measures = "\n".join(f"meas tran net_{node} avg i(vfeed_{node}) {window}\necho \"net_{node} = $&net_{node}\""
                             for node in INNER_NODES)
        saved = " ".join(["i(vhold)", "v(rfrec)"] + [f"i(vfeed_{node})" for node in INNER_NODES])
        return f"""* RF path at code {code}, store held at {levels[-1]:.4f} V
{self.includes()}

* Antenna
vantenna antenna 0 dc 0 sin(0 {source_amplitude(self.dbm):.6f} {FREQUENCY:.6g})
rantenna antenna rfin {SOURCE_OHM}

{self.match(code)}

* Store held, load beside it
vhold vstore 0 {levels[-1]:.6f}
rload vstore 0 {self.load_ohm:.6g}

* Inner nodes fed
{feeds}
.ic {precharge}

.control
set num_threads=1
{"" if probes else f"save {saved}"}
tran 10p {stop}n {self.settle_ns}n 10p
meas tran net_store avg i(vhold) {window}
meas tran swing pp v(rfrec) {window}
echo "net_store = $&net_store"
echo "swing_v = $&swing"
{measures}
{chr(10).join(probes)}
.endc
.end
"""

    def turn_on_deck(self, code, start_volts, stop_ns, probes=()):
        """Deck that switches the antenna on with a 1 ns edge into a 2 pF store.

        Every DC node starts at its share of start_volts. The edge begins at
        TURN_ON_NS. probes are extra control lines, which need every node saved.
        """
        levels = shared_levels(start_volts)
        precharge = inner_precharge(levels)
        amplitude = source_amplitude(self.dbm)
        edge = f"min(max((time - {TURN_ON_NS}n) / 1n, 0), 1)"
        return f"""* RF path switched on at code {code}, store from {start_volts:.3f} V
{self.includes()}

* Antenna, amplitude raised over 1 ns
bantenna antenna 0 v = {amplitude:.6f} * sin({2 * math.pi * FREQUENCY:.6g} * time) * {edge}
rantenna antenna rfin {SOURCE_OHM}

{self.match(code)}

* Store and load
cstore vstore 0 2p
rload vstore 0 {self.load_ohm:.6g}
.ic v(vstore)={start_volts:.6f} {precharge}

.control
set num_threads=1
{"" if probes else "save v(vstore)"}
tran 10p {stop_ns}n 0 10p uic
meas tran peak max v(vstore)
meas tran peak_at max_at v(vstore)
meas tran late find v(vstore) at={0.8 * stop_ns}n
meas tran last find v(vstore) at={stop_ns}n
echo "peak_v = $&peak"
let peak_ns = peak_at * 1e9
echo "peak_ns = $&peak_ns"
echo "late_v = $&late"
echo "last_v = $&last"
{chr(10).join(probes)}
.endc
.end
"""

    def currents(self, code, levels):
        """Mean net current into every DC node, store last, at fixed levels."""
        if not 0 <= code <= 31:
            raise SearchError(f"code {code} is outside the bank")
        self.runs += 1
        name = f"path_c{code:02d}_r{self.runs:04d}"
        names = [f"net_{node}" for node in INNER_NODES] + ["net_store", "swing_v"]
        figures = ngspice.run(self.deck(code, levels), self.folder, name, names)
        self.rfrec_amplitude = figures["swing_v"] / 2
        return np.array([figures[name] for name in names[:-1]])

    def output_current(self, code, vstore):
        """Current the rectifier delivers at vstore with the inner nodes at their shares, load included."""
        return self.currents(code, shared_levels(vstore))[-1] + vstore / self.load_ohm

    def steady_state(self, code, low, high, start=None, report=print):
        """Store level at which every DC node of the RF path is balanced.

        The solver starts with the store at `low` and the inner nodes at their
        shares (moved by the precharge error), or from the given levels. A
        level above `high` is an error. Returns the store level and every
        node's level.
        """
        report(f"steady state at code {code}")
        first = shared_levels(low, self.precharge_error) if start is None else np.array(start, dtype=float)
        levels, _ = steady.solve(lambda values: self.currents(code, values), first, report=report)
        if not 0 < levels[-1] <= high:
            raise steady.SteadyStateError(f"code {code}: steady state {levels[-1]:.4f} V lies outside 0 to {high:.3f} V")
        return float(levels[-1]), levels

    def efficiency_pct(self, vstore):
        return 100 * vstore ** 2 / self.load_ohm / available_watts(self.dbm)


def best_code(setup, probe_volts, report=print, ends=False):
    """Code with the most rectifier current at a fixed store voltage.

    A coarse pass every fourth code finds the peak, and the codes within three
    of it are then tried one by one. A peak on a bank end is an error, never
    a clamp, unless ends is set: a stress case takes the code that charges the
    store most, and the loop can sit on a bank end.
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
    if best in (0, 31) and not ends:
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

    Returns the code and a dict of code -> (store level, every node's level,
    RFREC amplitude).
    """
    best, _ = best_code(setup, probe_volts, report=report)
    results = {}
    start = None
    for code in (best, best - 1, best + 1):
        level, levels = setup.steady_state(code, low, high, start=start, report=report)
        results[code] = (level, levels, setup.rfrec_amplitude)
        start = levels
        report(f"  code {code}: {level:.4f} V, RFREC {setup.rfrec_amplitude:.3f} V")
    chosen = pick_best({code: result[0] for code, result in results.items()})
    if chosen in (0, 31):
        raise SearchError(f"best code {chosen} is on a bank end")
    return chosen, results


def agreement(setup, code, level, high, report=print):
    """Steady state again from 0.3 V above; returns the gap to level in volts."""
    report(f"second start at code {code}, 0.3 V above")
    again, _ = setup.steady_state(code, 0.0, high + 0.3, start=shared_levels(level + 0.3), report=report)
    gap = abs(again - level)
    report(f"  {again:.4f} V against {level:.4f} V")
    return gap


def report(line):
    """Print a progress line at once, so a long bench shows where it is."""
    print(line, flush=True)


def report_best(setup, probe_volts, low, high):
    """Run the steady-state search and print its figures; returns the store level at the best code."""
    report(f"search at {setup.dbm} dBm into {setup.load_ohm:.3g} ohm, lscale {setup.lscale}")
    best, results = steady_best(setup, probe_volts, low, high, report=report)
    level, _, amplitude = results[best]
    gap = agreement(setup, best, level, high, report=report)
    print(f"{setup.runs} runs")
    print(f"best_code = {best}")
    print(f"rfrec_v = {amplitude:.4f}")
    print(f"drift_mv = {1e3 * gap:.3f}")
    print(f"vout_v = {level:.5f}")
    if gap > AGREEMENT_VOLTS:
        raise steady.SteadyStateError(f"starts 0.3 V apart disagree by {1e3 * gap:.1f} mV at code {best}")
    return level
