"""Run ngspice decks and read the figures they print."""
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")
ERROR = re.compile(r"(error|could not find|no such vector|failed|singular matrix|timestep too small)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def cards(netlist_text):
    """Lines of a netlist with every continuation line (+) joined to the card before it."""
    lines = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_figures(text, expected):
    """Return the last value printed for each expected name; every one must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable figure line: {line!r}") from error
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the output: {', '.join(missing)}")
    return found


def run(deck, folder, name, expected, timeout=1800):
    """Write deck into folder as NAME.sp, run it on one thread and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # Total width over all fingers, as the schematics and signoff's own decks read it
    result = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {detail} (log in {folder / (name + '.log')})")
    return parse_figures(log, expected)
