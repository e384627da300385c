"""Production test mode on the whole circuit."""
from dataclasses import dataclass

from . import whole
from .whole import FIRST_EDGE_NS, PERIOD_NS

# Mode bits (mode[1], mode[0]) of each mode
MODES = {"run": (0, 0), "load": (0, 1), "freeze": (1, 0), "step": (1, 1)}
STEPS = 3
BITS = 5
BANK_CODES = 32

# Strobe 50 ns before the next rise
# The flow holds code_out to a fifth of the period before the next rise, so
# code_out is valid from 400 ns after a rise until the rise after it.
READ_AFTER_NS = 450

# A bit reads only within a tenth of the supply of a rail
RAIL_SHARE = 0.1


class TestModeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Read:
    """One clock of the sequence: its mode and the code that code_out must read after its edge.

    expected is None in run mode, where code_out must read the bank's code.
    """
    name: str
    mode: str
    expected: int | None


@dataclass(frozen=True)
class Result:
    read: Read
    code_out: int | None
    bank: int | None

    @property
    def expected(self):
        return self.bank if self.read.expected is None else self.read.expected

    @property
    def right(self):
        return self.code_out is not None and self.code_out == self.expected and self.code_out == self.bank


def sequence(loaded, run_clocks):
    """Load, freeze, STEPS steps and run_clocks run clocks, one read after each edge."""
    if not 0 <= loaded < BANK_CODES:
        raise TestModeError(f"loaded code {loaded} is outside the bank")
    if run_clocks < 1:
        raise TestModeError("the sequence needs at least one run clock")
    reads = [Read("load", "load", loaded), Read("freeze", "freeze", loaded)]
    reads += [Read(f"step_{k}", "step", (loaded + k) % BANK_CODES) for k in range(1, STEPS + 1)]
    reads += [Read(f"run_{k}", "run", None) for k in range(1, run_clocks + 1)]
    return reads


def edge_ns(index):
    """Rising clock edge of the sequence's clock index, from 0."""
    return FIRST_EDGE_NS + PERIOD_NS * index


def mode_source(bit, reads, vdd):
    """PWL of mode[bit]: each clock's mode from the clock's fall before its edge, 1 ns edges."""
    levels = [MODES[read.mode][1 - bit] for read in reads]
    points = [f"0 {vdd * levels[0]}"]
    for index in range(1, len(reads)):
        if levels[index] != levels[index - 1]:
            change = edge_ns(index) - PERIOD_NS // 2
            points.append(f"{change}n {vdd * levels[index - 1]} {change + 1}n {vdd * levels[index]}")
    return f"vmode{bit} mode{bit} 0 pwl({' '.join(points)})"


def figure_names(reads):
    """Names of every figure that the deck prints."""
    names = [f"read_{read.name}_{side}{bit}" for read in reads for side in ("out", "bank") for bit in range(BITS)]
    names += [f"{side}_delay_ns_{k}" for k in range(1, STEPS + 1) for side in ("out", "bank")]
    return names + ["final_vout_v"]


def deck(header, netlist, vdd, lscale, reads, levels, dbm=-10, load_ohm=100e3):
    """Deck that drives the sequence's modes on clk's falls and reads code_out after every edge.

    levels are the loaded code's steady-state levels of the rectifier's inner
    nodes in chain order, store last, and precharge the whole circuit.
    """
    loaded = reads[0].expected
    half = vdd / 2
    measures = []
    for index, read in enumerate(reads):
        at = edge_ns(index) + READ_AFTER_NS
        for bit in range(BITS):
            for side, node in (("out", f"code_out{bit}"), ("bank", f"b{bit}")):
                name = f"read_{read.name}_{side}{bit}"
                measures.append(f"meas tran {name} find v({node}) at={at}n\necho \"{name} = $&{name}\"")
    # code_out0 and b0 toggle on every step edge
    for k in range(1, STEPS + 1):
        start = edge_ns(1 + k) - 10
        for side, node in (("out", "code_out0"), ("bank", "b0")):
            name = f"{side}_delay_{k}"
            measures.append(f"meas tran {name} trig v(clock) val={half} td={start}n rise=1 "
                            f"targ v({node}) val={half} td={start}n cross=1\n"
                            f"let {name}_ns = 1e9 * {name}\necho \"{side}_delay_ns_{k} = $&{name}_ns\"")
    last = edge_ns(len(reads) - 1)
    stop = last + READ_AFTER_NS + 10
    modes = " ".join(read.mode for read in reads)
    return f"""* Test mode from code {loaded}, lscale {lscale}: {modes}
{whole.circuit(header, netlist, vdd, lscale, levels, dbm, load_ohm)}

* Tester: code_in held, mode changed on clk's fall before the edge that takes it
{whole.code_bits(loaded, vdd)}
{mode_source(1, reads, vdd)}
{mode_source(0, reads, vdd)}

{whole.tuner(vdd, read_back=True)}

.control
set num_threads=1
save v(vstore) v(clock) {" ".join(f"v(b{bit}) v(code_out{bit})" for bit in range(BITS))}
tran 20p {stop}n 0 20p
meas tran vout avg v(vstore) from={last}n to={stop}n
echo "final_vout_v = $&vout"
{chr(10).join(measures)}
.endc
.end
"""


def bit_level(volts, vdd):
    """0 or 1 within RAIL_SHARE of a rail, else None."""
    if abs(volts) <= RAIL_SHARE * vdd:
        return 0
    if abs(volts - vdd) <= RAIL_SHARE * vdd:
        return 1
    return None


def read_code(figures, prefix, vdd):
    """Code of the five bits prefix0 to prefix4, or None when a bit is off both rails."""
    code = 0
    for bit in range(BITS):
        name = f"{prefix}{bit}"
        if name not in figures:
            raise TestModeError(f"figure {name} is missing")
        level = bit_level(figures[name], vdd)
        if level is None:
            return None
        code |= level << bit
    return code


def judge(figures, reads, vdd):
    """Each read's code_out and bank code."""
    return [Result(read, read_code(figures, f"read_{read.name}_out", vdd),
                   read_code(figures, f"read_{read.name}_bank", vdd)) for read in reads]


def reads_wrong(results):
    return sum(not result.right for result in results)


def lock_code_error(results, best):
    """Distance of the last read-back from the best code."""
    final = results[-1]
    if final.read.mode != "run":
        raise TestModeError(f"the last read is in {final.read.mode} mode, not after the run")
    if final.code_out is None:
        raise TestModeError("the last read-back has a bit off both rails")
    return abs(final.code_out - best)


def delay_ns(figures, side):
    """Longest delay from clk's rise to code_out0 (side out) or b0 (side bank) over the step edges."""
    names = [f"{side}_delay_ns_{k}" for k in range(1, STEPS + 1)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise TestModeError(f"figures missing: {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(0 < value < READ_AFTER_NS for value in values):
        raise TestModeError(f"{side} delays {values} ns lie outside 0 to {READ_AFTER_NS} ns")
    return max(values)


def describe(result):
    """One line of a read-back."""
    def code(value):
        return "off the rails" if value is None else str(value)
    verdict = "right" if result.right else "WRONG"
    return (f"read {result.read.name} ({result.read.mode}): code_out {code(result.code_out)}, "
            f"bank {code(result.bank)}, expected {code(result.expected)}, {verdict}")
