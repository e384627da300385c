# Tuner flow on sky130hd

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Steps of the stock flow
STEPS = [
    ("synthesis", "synth"),
    ("floorplan", "floorplan"),
    ("placement", "place"),
    ("clock tree", "cts"),
    ("routing", "route"),
    ("finishing", "finish"),
    ("DRC", "drc"),
]


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


# Report parsing

def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} line")
    return int(counts[-1])


# Violations after the last routing pass
def route_violations(log_text):
    return last_count(log_text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "detailed-routing violation")


# Antenna nets after routing
def antenna_violations(log_text):
    return last_count(log_text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna")


# Markers of KLayout's DRC
def drc_violations(lyrdb_text):
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report unreadable: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"DRC report has root {root.tag}")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC report has no items section")
    return len(items.findall("item"))


# Worst setup and hold over the corners
def worst_slacks(report_text):
    slacks = {}
    for line in report_text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unparsed slack line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unparsed slack line: {line!r}") from None
        if value != value:
            raise FlowError(f"slack is not a number: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"slack given twice: {line!r}")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return tuple(min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# Figures from the flow's reports
def figures(work):
    logs = work / "logs/sky130hd/tuner/base"
    reports = work / "reports/sky130hd/tuner/base"
    route_log = read(logs / "5_2_route.log")
    routing = route_violations(route_log)
    antenna = antenna_violations(route_log)
    drc = drc_violations(read(reports / "6_drc.lyrdb"))
    setup, hold = worst_slacks(read(reports / "6_corner_slack.rpt"))
    return routing, antenna, drc, setup, hold


# Flow run

def run_step(name, target, command, environment, log, deadline):
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"time-out before {name}")
    progress(f"{name} (make {target})")
    start = time.monotonic()
    with open(log, "w") as stream:
        # Own session, so that a time-out stops make and every tool under it
        process = subprocess.Popen(command + [target], stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment, cwd=ROOT, start_new_session=True)
        try:
            status = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"time-out in {name}; log {log}") from None
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"{name} failed with status {status}; log {log}")
    progress(f"{name} took {time.monotonic() - start:.0f} s")


def run_flow(rtl, work, minutes):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if not rtl.is_file():
        raise FlowError(f"missing RTL {rtl}")

    # Fresh build folder, so that no old report is read
    if work.exists():
        shutil.rmtree(work)
    (work / "steps").mkdir(parents=True)

    # Run-time copy of the DRC deck on one thread
    # The platform's config.mk sets the deck after ours, so it is passed on
    # make's command line.
    stock_deck = Path(flow_home, "platforms/sky130hd/drc/sky130hd.lydrc")
    deck_text, replaced = re.subn(r"^threads\(\d+\)", "threads(1)", read(stock_deck),
                                  flags=re.MULTILINE)
    if replaced != 1:
        raise FlowError(f"no threads line in {stock_deck}")
    deck = work / "sky130hd.lydrc"
    deck.write_text(deck_text)

    # Short TMPDIR: Yosys's abc can hang under a long one
    temporary = Path(tempfile.mkdtemp(prefix="tuner"))
    environment = dict(os.environ, TMPDIR=str(temporary))
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}",
               f"TUNER_RTL={rtl}",
               f"TUNER_FLOW={FLOW}",
               f"KLAYOUT_DRC_FILE={deck}"]
    deadline = time.monotonic() + 60 * minutes
    try:
        for name, target in STEPS:
            run_step(name, target, command, environment, work / "steps" / f"{target}.log",
                     deadline)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)


def main():
    parser = argparse.ArgumentParser(description="Runs the tuner through the stock flow")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/tuner.sv")
    parser.add_argument("--build", type=Path, default=ROOT / "build/flow")
    parser.add_argument("--minutes", type=float, default=15)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of an earlier run")
    arguments = parser.parse_args()
    work = arguments.build.resolve()
    try:
        if not arguments.reports_only:
            start = time.monotonic()
            run_flow(arguments.rtl.resolve(), work, arguments.minutes)
            progress(f"flow took {time.monotonic() - start:.0f} s")
        routing, antenna, drc, setup, hold = figures(work)
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        return 1
    progress(f"{routing} routing, {antenna} antenna and {drc} DRC violations")
    print(f"violations = {routing + antenna + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
