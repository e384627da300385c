"""Whole harvester with the tuner logic, started from a loaded code."""
from pathlib import Path

from .rfpath import FREQUENCY, INNER_NODES, SOURCE_OHM, source_amplitude

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 500
FIRST_EDGE_NS = 250
# Read the code 200 ns after a rising edge, and B - A 10 ns after B holds on the falling edge
CODE_AFTER_NS = 200
HELD_AFTER_NS = PERIOD_NS // 2 + 10


class LoopError(RuntimeError):
    pass


def cycle_names(cycles):
    """Figure names of each cycle's code and held B - A in the deck's output."""
    return [name for k in range(1, cycles + 1) for name in (f"cycle_code_{k}", f"cycle_held_mv_{k}")]


def held_step(figures, cycles, best, start):
    """Held B - A in mV of the first step from best -+ 2 to best -+ 1 on the way from start.

    A start below best climbs, so the step is best - 2 to best - 1; a start
    above it falls, so the step is best + 2 to best + 1. A run without that
    step is an error.
    """
    if start == best:
        raise LoopError(f"start code {start} is the best code, so no step leads to it")
    side = -1 if start < best else 1
    before, after = best + 2 * side, best + side
    previous = start
    for k in range(1, cycles + 1):
        code = round(figures[f"cycle_code_{k}"])
        if previous == before and code == after:
            return figures[f"cycle_held_mv_{k}"]
        previous = code
    raise LoopError(f"the run from code {start} never stepped from {before} to {after}")


def tuner(vdd, read_back=False):
    """Tuner logic from the analog nodes clock, reset, dec, done, mode1, mode0 and code_in0 to code_in4.

    It drives the bank bits b0 to b4 and the phases, and with read_back also
    code_out0 to code_out4; otherwise code_out stays on digital nodes.
    """
    inputs = ["clock", "reset", "dec", "done", "mode1", "mode0"] + [f"code_in{k}" for k in range(5)]
    digital = " ".join(f"{node}_d" for node in inputs)
    driven = ["latch", "track_b", "track_a"] + [f"b{k}" for k in range(4, -1, -1)]
    if read_back:
        driven += [f"code_out{k}" for k in range(4, -1, -1)]
    return f"""* Tuner logic
* d_cosim maps the first node of each list to the top bit of its vector. A list
* shorter than the vector is taken without an error and shifts every bit, so
* each list names all 11 inputs and all 13 outputs.
aread [{" ".join(inputs)}]
+ [{digital}] to_logic
atuner [code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d mode1_d mode0_d done_d dec_d reset_d clock_d]
+ [code_out4_d code_out3_d code_out2_d code_out1_d code_out0_d latch_d track_b_d track_a_d b4_d b3_d b2_d b1_d b0_d]
+ tuner
adrive [{" ".join(f"{node}_d" for node in driven)}] [{" ".join(driven)}] from_logic
.model tuner d_cosim simulation="{ROOT / 'build' / 'cosim' / 'tuner_cosim.so'}"
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n"""


def circuit(header, netlist, vdd, lscale, levels, dbm, load_ohm):
    """Whole harvester with its antenna, coil, store, load, supply, reference, clock and reset.

    levels are the steady-state levels of the rectifier's inner nodes in
    chain order, store last, and precharge the whole circuit.
    """
    ic = " ".join([f"v(vstore)={levels[-1]:.5f}"]
                  + [f"v(xtop.xrectifier.{node})={level:.5f}" for node, level in zip(INNER_NODES, levels)])
    return f""".include {header}
.include {netlist}
.include {ROOT / 'spice' / 'harvester.spice'}
.include {ROOT / 'spice' / 'coil.spice'}
.include {ROOT / 'spice' / 'wire_loads.spice'}

* Antenna
vantenna antenna 0 dc 0 sin(0 {source_amplitude(dbm):.6f} {FREQUENCY:.6g})
rantenna antenna rfin {SOURCE_OHM}
xcoil rfin rfrec coil lscale={lscale}

* Harvester, store and load
xtop rfin rfrec vstore vref vdd 0 b0 b1 b2 b3 b4 track_a track_b latch dec done ready harvester
cstore vstore 0 2p
rload vstore 0 {load_ohm:.6g}

* Supply, reference, clock, reset
vsupply vdd 0 {vdd}
vreference reference 0 0.8
rreference reference vref 10k
vclock clock 0 pulse(0 {vdd} {FIRST_EDGE_NS}n 1n 1n {PERIOD_NS // 2 - 1}n {PERIOD_NS}n)
vreset reset 0 pwl(0 {vdd} 5n {vdd} 6n 0 100n 0 101n {vdd})
.ic {ic}"""


def code_bits(start_code, vdd):
    """Sources that hold code_in at start_code."""
    return "\n".join(f"vcode{k} code_in{k} 0 {vdd if (start_code >> k) & 1 else 0}" for k in range(5))


def deck(header, netlist, vdd, lscale, start_code, levels, cycles, dbm=-10, load_ohm=100e3):
    """Deck that loads start_code on the first clock edge and runs the loop for `cycles` edges.

    levels are the start code's steady-state levels of the rectifier's inner
    nodes in chain order, store last, and precharge the whole circuit.
    """
    load_end = FIRST_EDGE_NS + PERIOD_NS // 2
    # Each cycle's code after its rising edge, and B - A once B holds on the falling edge
    cycles_text = "\n".join(
        f"meas tran code_{k} find code at={FIRST_EDGE_NS + PERIOD_NS * k + CODE_AFTER_NS}n\n"
        f"meas tran held_{k} find held at={FIRST_EDGE_NS + PERIOD_NS * k + HELD_AFTER_NS}n\n"
        f"echo \"cycle_code_{k} = $&code_{k}\"\necho \"cycle_held_mv_{k} = $&held_{k}\""
        for k in range(1, cycles + 1))
    stop = FIRST_EDGE_NS + PERIOD_NS * cycles + PERIOD_NS // 2 + 50
    sample = FIRST_EDGE_NS + PERIOD_NS * cycles + PERIOD_NS // 2
    return f"""* Loop from code {start_code}, lscale {lscale}
{circuit(header, netlist, vdd, lscale, levels, dbm, load_ohm)}

* Load the start code on the first edge, then run
vmode1 mode1 0 0
vmode0 mode0 0 pwl(0 {vdd} {load_end}n {vdd} {load_end + 1}n 0)
{code_bits(start_code, vdd)}

{tuner(vdd)}

.control
set num_threads=1
save v(vstore) v(b0) v(b1) v(b2) v(b3) v(b4) v(xtop.held_a) v(xtop.held_b)
tran 20p {stop}n 0 20p
let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / {vdd}
let held = 1000 * (v(xtop.held_b) - v(xtop.held_a))
meas tran first find code at={FIRST_EDGE_NS + CODE_AFTER_NS}n
meas tran final find code at={sample}n
meas tran vout avg v(vstore) from={sample - PERIOD_NS}n to={sample}n
echo "loaded_code = $&first"
echo "final_code = $&final"
echo "final_vout_v = $&vout"
{cycles_text}
.endc
.end
"""
