"""Block simulations for the model"""
import math
import re
from pathlib import Path

import numpy as np

from . import ngspice
from .rfpath import FREQUENCY, INNER_NODES, SHARES

ROOT = Path(__file__).resolve().parent.parent

# Rectifier drive of the fit: the point of rectifier_store
DRIVE_VOLTS = 0.75
DRIVE_LOAD_OHM = 100e3
# Cycles at the end of the drive run that the fundamental is taken over
DRIVE_CYCLES = 90

# Diode sweep, anode on gate, drain and body
SWEEP_FIRST_V = 0.02
SWEEP_LAST_V = 0.60
SWEEP_STEP_V = 0.01

# Noise band of the held difference: below 1 MHz both holds see the same
# noise, which cancels in B - A; 10 GHz is far past every pole of the pair
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 1e10

DIFFERENTIATOR_FIGURES = ["step_up_mv", "step_flat_mv", "tau_us", "track_a_delay_ns"]
STRONGARM_FIGURES = ["offset_mv", "delay_ns"]


class BlockError(RuntimeError):
    pass


def netlist_parameter(text, name):
    """Numeric .param of the netlist, such as the rectifier's diode_width."""
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BlockError(f"the netlist has no parameter {name}")
    return float(match.group(1))


def bench_body(path, header, netlist):
    """A plain bench deck of the project at this corner: its own models, cells and vdd swapped for the corner's."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BlockError(f"{path} is empty")
    kept = [line for line in lines[1:]
            if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)
            and not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    if len(kept) == len(lines) - 1:
        raise BlockError(f"{path} has no model or cell line to replace")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n" + "\n".join(kept) + "\n"


# Diode

def diode_deck(header, netlist_text):
    """DC sweep of one rectifier diode, body on its anode, cathode on ground."""
    width = netlist_parameter(netlist_text, "diode_width")
    length = netlist_parameter(netlist_text, "diode_length")
    fingers = int(netlist_parameter(netlist_text, "diode_fingers"))
    return f"""* Rectifier diode alone, {width:g}/{length:g} in {fingers} fingers
.include {header}
xdiode anode anode 0 anode sky130_fd_pr__nfet_01v8_lvt L={length} W={width} nf={fingers}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
vanode anode 0 0
.control
set num_threads=1
set wr_singlescale
dc vanode {SWEEP_FIRST_V} {SWEEP_LAST_V} {SWEEP_STEP_V}
let current = -i(vanode)
wrdata diode.txt current
let points = length(current)
echo "points = $&points"
.endc
.end
""", width, length


def read_columns(path, columns):
    """Rows of a wrdata file as a float array; a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BlockError(f"{path}: line {line!r} has {len(words)} columns, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise BlockError(f"{path}: unreadable line {line!r}") from error
    if len(rows) < 3:
        raise BlockError(f"{path} holds {len(rows)} rows")
    return np.array(rows)


def diode_sweep(header, netlist, folder):
    """Forward current of one rectifier diode against its voltage."""
    text, width, length = diode_deck(header, Path(netlist).read_text())
    folder = Path(folder)
    figures = ngspice.run(text, folder, "diode", ["points"], timeout=300)
    table = read_columns(folder / "diode.txt", 2)
    if len(table) != round(figures["points"]):
        raise BlockError(f"diode sweep wrote {len(table)} rows of {round(figures['points'])}")
    return table[:, 0], table[:, 1], width, length


# Rectifier

def drive_deck(header, netlist, amplitude_v=DRIVE_VOLTS, load_ohm=DRIVE_LOAD_OHM):
    """Rectifier alone on an ideal RF source, two copies precharged 0.3 V apart, with the fundamental of the input current."""
    stop_ns = 3000
    start_ns = stop_ns - DRIVE_CYCLES / FREQUENCY * 1e9

    def copy(name, start):
        ic = " ".join([f"v(store_{name})={start}"]
                      + [f"v(x{name}.{node})={share * start:.4f}" for node, share in zip(INNER_NODES, SHARES)])
        return f"""vrf_{name} rf_{name} 0 dc 0 sin(0 {amplitude_v} {FREQUENCY:.6g})
x{name} rf_{name} store_{name} 0 rectifier
cstore_{name} store_{name} 0 2p
rload_{name} store_{name} 0 {load_ohm:.6g}
.ic {ic}"""

    window = f"from={start_ns:.3f}n to={stop_ns}n"
    return f"""* Rectifier alone at {amplitude_v} V of RF into {load_ohm:.3g} ohm
.include {header}
.include {netlist}
{copy("low", 1.0)}
{copy("high", 1.3)}
.control
set num_threads=1
save v(store_low) v(store_high) i(vrf_low)
tran 10p {stop_ns}n 0 10p uic
let phase = 2 * 3.141592653589793 * {FREQUENCY:.6g} * time
let into = -i(vrf_low)
let in_phase = into * sin(phase)
let quadrature = into * cos(phase)
meas tran low_mean avg v(store_low) {window}
meas tran high_mean avg v(store_high) {window}
meas tran current_in_phase avg in_phase {window}
meas tran current_quadrature avg quadrature {window}
echo "store_low_v = $&low_mean"
echo "store_high_v = $&high_mean"
echo "current_in_phase_a = $&current_in_phase"
echo "current_quadrature_a = $&current_quadrature"
.endc
.end
"""


def rectifier_drive(header, netlist, folder, amplitude_v=DRIVE_VOLTS, load_ohm=DRIVE_LOAD_OHM, agreement_v=0.010):
    """Store level, input conductance and input capacitance of the rectifier alone at one RF amplitude."""
    names = ["store_low_v", "store_high_v", "current_in_phase_a", "current_quadrature_a"]
    figures = ngspice.run(drive_deck(header, netlist, amplitude_v, load_ohm), folder, "rectifier_drive", names,
                          timeout=1200)
    return drive_result(figures, amplitude_v, agreement_v)


def drive_result(figures, amplitude_v, agreement_v=0.010):
    """Store level and the input's G and C from the fundamental: I = V (G sin + omega C cos) for V = A sin."""
    low, high = figures["store_low_v"], figures["store_high_v"]
    if abs(high - low) > agreement_v:
        raise BlockError(f"rectifier drive: starts 0.3 V apart end at {low:.4f} and {high:.4f} V")
    conductance = 2 * figures["current_in_phase_a"] / amplitude_v
    capacitance = 2 * figures["current_quadrature_a"] / amplitude_v / (2 * math.pi * FREQUENCY)
    if conductance <= 0 or capacitance <= 0:
        raise BlockError(f"rectifier drive: input G {conductance:.3g} S and C {capacitance:.3g} F must be positive")
    return {"store_v": 0.5 * (low + high), "input_ohm": 1 / conductance, "input_f": capacitance}


# Bank

def bank_deck(header, netlist, vdd):
    """Admittance at rfrec of the bank at code 0 and at each bit alone, rfin shorted."""
    codes = [0, 1, 2, 4, 8, 16]
    parts = []
    for code in codes:
        bits = " ".join("high" if (code >> k) & 1 else "low" for k in range(5))
        parts.append(f"vac{code} drive{code} 0 dc 0 ac 1\nx{code} 0 drive{code} {bits} vdd 0 tuning_bank")
    prints = "\n".join(
        f"let y{code} = -i(vac{code})\n"
        f"let c{code} = imag(y{code}) / omega\nlet g{code} = real(y{code})\n"
        f"echo \"bank_f_{code} = $&c{code}\"\necho \"bank_s_{code} = $&g{code}\""
        for code in codes)
    return f"""* Bank admittance at rfrec
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
* The off drains sit on picoampere leakage, which the default gmin would swamp
.option gmin=1e-15 abstol=1e-16
{chr(10).join(parts)}
.control
set num_threads=1
ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}
let omega = 2 * 3.141592653589793 * {FREQUENCY:.6g}
{prints}
.endc
.end
""", codes


def bank_admittance(header, netlist, vdd, folder):
    """C and G of the bank at code 0 and at each bit alone, as base and bit steps."""
    text, codes = bank_deck(header, netlist, vdd)
    names = [f"bank_{kind}_{code}" for code in codes for kind in ("f", "s")]
    figures = ngspice.run(text, folder, "bank", names, timeout=300)
    return bank_steps(figures)


def bank_steps(figures):
    """Base C and G at code 0 and each bit's step over it; a bit that lowers C fails."""
    base_f, base_s = figures["bank_f_0"], figures["bank_s_0"]
    bit_f = [figures[f"bank_f_{1 << k}"] - base_f for k in range(5)]
    bit_s = [figures[f"bank_s_{1 << k}"] - base_s for k in range(5)]
    if base_f <= 0 or any(step <= 0 for step in bit_f):
        raise BlockError(f"bank: base {base_f:.4g} F and bit steps {bit_f} must be positive")
    return {"base_f": base_f, "base_s": base_s, "bit_f": bit_f, "bit_s": bit_s}


# Loop blocks

def differentiator_figures(header, netlist, folder):
    """Held gain, flat hold, time constant and delay from the differentiator's own bench."""
    body = bench_body(ROOT / "benches" / "differentiator.sp", header, netlist)
    return ngspice.run(body, folder, "differentiator", DIFFERENTIATOR_FIGURES, timeout=600)


def strongarm_figures(header, netlist, folder):
    """Designed offset toward fell and decision delay from the StrongARM's own bench."""
    body = bench_body(ROOT / "benches" / "strongarm.sp", header, netlist)
    return ngspice.run(body, folder, "strongarm", STRONGARM_FIGURES, timeout=600)


def noise_deck(header, netlist, vdd):
    """Held-pair noise: both holds tracking D, the comparator's gates as load."""
    return f"""* Hold pair noise, both holds tracking
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vref vref_source 0 0.8
rref vref_source vref 10k
vstore store_source 0 1.0 ac 1
rstore store_source vin 1k
cstore vin 0 2p
crect vin 0 1.5p
xdut vin vref vdd vdd out_a out_b vdd 0 differentiator
cina out_a 0 30f
cinb out_b 0 30f
.control
set num_threads=1
noise v(out_b, out_a) vstore dec 20 {NOISE_LOW_HZ:.3g} {NOISE_HIGH_HZ:.3g}
setplot noise2
let held_noise = onoise_total
echo "held_noise_v = $&held_noise"
.endc
.end
"""


def device_line(netlist_text, name, nodes):
    """A transistor of the netlist under a new name and nodes, its model and sizes kept."""
    for line in ngspice.cards(netlist_text):
        words = line.split()
        if words and words[0].upper() == name.upper():
            return " ".join([f"x{name.lower()}_copy", *nodes, *words[5:]])
    raise BlockError(f"the netlist has no device {name}")


def pair_noise_deck(header, netlist_text, vdd):
    """The StrongARM's input pair and tail as a preamplifier with its drains held by resistors."""
    devices = "\n".join([
        device_line(netlist_text, "XMINP", ["drain_p", "inp", "tail", "0"]),
        device_line(netlist_text, "XMINN", ["drain_n", "inn", "tail", "0"]),
        device_line(netlist_text, "XMTAIL", ["tail", "vdd", "sink", "0"]),
        device_line(netlist_text, "XMLIMIT", ["sink", "vdd", "0", "0"]),
    ])
    return f"""* StrongARM input pair as a preamplifier
.include {header}
vdd vdd 0 {vdd}
vinp inp 0 0.8 ac 1
vinn inn 0 0.8
rloadp vdd drain_p 100k
rloadn vdd drain_n 100k
{devices}
.control
set num_threads=1
noise v(drain_p, drain_n) vinp dec 20 1e6 1e10
setplot noise1
* Twenty points a decade from 1 MHz put 10 MHz at index 20
let spot = real(inoise_spectrum[20])
let spot_hz = real(frequency[20])
echo "pair_density_v = $&spot"
echo "pair_density_hz = $&spot_hz"
.endc
.end
"""


def pair_noise(header, netlist, vdd, folder):
    """Input-referred noise density of the StrongARM's pair at 10 MHz in V per root hertz, from .noise."""
    text = pair_noise_deck(header, Path(netlist).read_text(), vdd)
    figures = ngspice.run(text, folder, "pair_noise", ["pair_density_v", "pair_density_hz"], timeout=300)
    if abs(figures["pair_density_hz"] - 1e7) > 1e3:
        raise BlockError(f"pair noise read at {figures['pair_density_hz']:.4g} Hz, not 10 MHz")
    value = figures["pair_density_v"]
    if not value > 0:
        raise BlockError(f"pair noise density {value} must be positive")
    return value


def held_noise(header, netlist, vdd, folder):
    """RMS noise of B - A over the band that does not cancel, from .noise: an estimate for a clocked pair."""
    figures = ngspice.run(noise_deck(header, netlist, vdd), folder, "noise", ["held_noise_v"], timeout=300)
    value = figures["held_noise_v"]
    if not value > 0:
        raise BlockError(f"held noise {value} V must be positive")
    return value
