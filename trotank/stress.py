"""Largest terminal voltage of the RF path's transistors."""
from . import ngspice

PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("b", "s"))


class NetlistError(RuntimeError):
    pass


def transistors(netlist_text, cell, instance, ports):
    """MOS devices of `cell`, placed as `instance`, as (name, {terminal: top-level node}).

    ports maps the cell's port names to the nodes of the instance; every other
    net becomes the instance's inner node, as ngspice names it.
    """
    lines = ngspice.cards(netlist_text)

    inside = False
    cell_ports = None
    devices = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            cell_ports = [word for word in words[2:] if "=" not in word]
            missing = [port for port in cell_ports if port not in ports]
            if missing:
                raise NetlistError(f"{cell}: no node given for port {', '.join(missing)}")
            continue
        if inside and keyword == ".ends":
            break
        if inside and keyword.startswith("x") and len(words) > 5 and "fet" in words[5]:
            def node(net):
                return ports[net] if net in cell_ports else f"{instance}.{net}"
            devices.append((f"{instance}.{words[0]}", dict(zip("dgsb", (node(net) for net in words[1:5])))))
    if cell_ports is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise NetlistError(f"no transistor found in {cell}")
    return devices


def probe_lines(devices, start_ns, stop_ns):
    """Control lines that print the largest of each terminal pair's voltage as stress_N."""
    def voltage(node):
        return "0" if node == "0" else f"v({node})"

    lines, labels = [], []
    for name, terminals in devices:
        for first, second in PAIRS:
            index = len(labels)
            labels.append(f"{name} V{first.upper()}{second.upper()}")
            lines.append(f"let across{index} = abs({voltage(terminals[first])} - {voltage(terminals[second])})")
            lines.append(f"meas tran peak{index} max across{index} from={start_ns}n to={stop_ns}n")
            lines.append(f'echo "stress_{index} = $&peak{index}"')
    return lines, labels


def worst(figures, labels):
    """Largest figure and its label; every label must have its figure."""
    values = {}
    for index, label in enumerate(labels):
        key = f"stress_{index}"
        if key not in figures:
            raise ngspice.SimulationError(f"no peak voltage for {label}")
        values[label] = figures[key]
    if not values:
        raise ngspice.SimulationError("no devices to judge")
    label = max(values, key=values.get)
    return label, values[label]


# Largest rise over the last fifth of a turn-on run for its peak to count
SETTLED_VOLTS = 0.005


def turn_on_peak(figures):
    """Peak store voltage of a turn-on run; a store still rising at the end fails."""
    for key in ("peak_v", "late_v", "last_v"):
        if key not in figures:
            raise ngspice.SimulationError(f"turn-on run has no {key}")
    rise = figures["last_v"] - figures["late_v"]
    if rise > SETTLED_VOLTS:
        raise ngspice.SimulationError(
            f"store still rising at the end of the turn-on run ({1e3 * rise:.1f} mV over the last fifth)")
    return figures["peak_v"]
