"""Run the tuner's Icarus benches and read their results."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "tuner.sv"]
BENCH = ROOT / "benches" / "tuner_tb.sv"
RESET_TEST = ROOT / "benches" / "tuner_reset_tb.sv"

BENCH_RESULT = re.compile(r"^tuner bench: (\d+) failures in (\d+) checks$")
RESET_RESULT = re.compile(r"^reset test: (\d+) unknown outputs in (\d+) samples$")
FINISH = re.compile(r"\$finish called at")
COMPILE_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]


class LogicError(RuntimeError):
    pass


def result_line(text):
    """Return the last line a bench printed, past vvp's own $finish notice."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not FINISH.search(line)]
    if not lines:
        raise LogicError("the simulation printed nothing")
    return lines[-1]


def parse_bench(text):
    """Return the testbench's failure count; its last line must give failures and checks."""
    line = result_line(text)
    match = BENCH_RESULT.match(line)
    if not match:
        raise LogicError(f"the testbench did not finish; its last line is {line!r}")
    failures, checks = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise LogicError("the testbench made no checks")
    printed = sum(1 for row in text.splitlines() if row.startswith("FAIL "))
    if printed > failures:
        raise LogicError(f"the testbench printed {printed} failures but counted {failures}")
    return failures


def parse_reset(text):
    """Return the reset test's count of unknown outputs; its last line must give it with the samples."""
    line = result_line(text)
    match = RESET_RESULT.match(line)
    if not match:
        raise LogicError(f"the reset test did not finish; its last line is {line!r}")
    unknowns, samples = int(match.group(1)), int(match.group(2))
    if samples == 0:
        raise LogicError("the reset test took no samples")
    printed = sum(1 for row in text.splitlines() if row.startswith("UNKNOWN "))
    if printed > unknowns:
        raise LogicError(f"the reset test printed {printed} unknown outputs but counted {unknowns}")
    return unknowns


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def simulate(bench, folder, name, sources=None, report=print):
    """Compile a bench with the RTL in Icarus, run it, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # Compile
    # Icarus says "sorry" for a construct that it skips, so that fails too.
    sources = [str(path) for path in (sources or RTL)]
    command = [tool("iverilog"), *COMPILE_FLAGS, "-o", str(image), str(bench), *sources]
    report(f"compiling {Path(bench).name}")
    compiled = subprocess.run(command, capture_output=True, text=True)
    messages = (compiled.stdout + compiled.stderr).strip()
    (folder / f"{name}.compile.log").write_text(messages + "\n")
    if compiled.returncode != 0 or "sorry" in messages or not image.is_file():
        raise LogicError(f"iverilog failed on {Path(bench).name}:\n{messages}")
    if messages:
        raise LogicError(f"iverilog warned on {Path(bench).name}:\n{messages}")

    # Run, echoing the bench's progress
    report(f"running {name}")
    lines = []
    with subprocess.Popen([tool("vvp"), "-n", str(image)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            report(f"[{name}] {line.rstrip()}")
    text = "".join(lines)
    (folder / f"{name}.log").write_text(text)
    if process.returncode != 0:
        raise LogicError(f"vvp stopped with status {process.returncode} in {name}")
    return text
