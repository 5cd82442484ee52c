# ngspice runner

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from cupll.corners import OSDI_MODEL

FAILURE_PATTERNS = [
    re.compile(r"^\s*(error|fatal)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"^\s*doAnalyses:", re.IGNORECASE),
]

# A failed measurement is reported by printed(), for the names the caller needs.
MEASURE_FAILURE = re.compile(r"^\s*(error: measure\b|\.meas\S*\s.*failed!)", re.IGNORECASE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED_VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#:]*)\s*=\s*(" + NUMBER + r")\b")
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class SimulationCrash(SimulationError):
    """ngspice was stopped by a signal."""


def header_and_netlist():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(
                f"{variable} is not set; run this bench through signoff sim, which sets it")
        lines.append(f".include {path}")
    return "\n".join(lines)


def _with_control(deck_text, raw_name):
    # Write the raw file from a control block, because ngspice -b -r skips every .meas.
    if re.search(r"^\s*\.control\b", deck_text, re.IGNORECASE | re.MULTILINE):
        return deck_text
    control = f".control\nrun\nwrite {raw_name}\nquit\n.endc\n"
    lines = deck_text.rstrip("\n").split("\n")
    for index in range(len(lines) - 1, 0, -1):
        if lines[index].strip().lower() == ".end":
            return "\n".join(lines[:index]) + "\n" + control + ".end\n"
    return "\n".join(lines) + "\n" + control + ".end\n"


def _write_startup(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    startup = folder / ".spiceinit"
    if not startup.exists():
        startup.write_text(f"set num_threads=1\nosdi {OSDI_MODEL}\n")


def log_failures(log_text):
    failures = []
    for line in log_text.splitlines():
        if MEASURE_FAILURE.search(line):
            continue
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            failures.append(line.strip())
    return failures


# Niceness of the runs that wait for nothing. CI runs every bench at every corner at once, and the
# loop bench's chain of runs, one after another, sets its wall time.
BACKGROUND = 10


def run(deck_text, folder, name, timeout_minutes=30, niceness=0):
    """Run one deck in batch mode and return (log text, raw path).

    A deck without a .control block gets one that runs it and writes folder/name.raw.
    A deck with its own .control block must write its raw file itself.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _write_startup(folder)

    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(_with_control(deck_text, raw_path.name))
    if raw_path.exists():
        raw_path.unlink()

    # Run with one thread and stop on the time limit
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(
        ["nice", "-n", str(int(niceness)), "ngspice", "-b", deck_path.name], cwd=folder, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    try:
        log_text, _ = process.communicate(timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        log_text, _ = process.communicate()
        log_path.write_text(log_text)
        raise SimulationError(f"{deck_path} ran longer than {timeout_minutes} min; log in {log_path}")
    log_path.write_text(log_text)

    # Check exit code and log
    if process.returncode < 0:
        raise SimulationCrash(f"ngspice stopped by signal {-process.returncode} on {deck_path}; log in {log_path}")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck_path}; log in {log_path}")
    failures = log_failures(log_text)
    if failures:
        raise SimulationError(f"ngspice failed on {deck_path}: {failures[0]} (log in {log_path})")
    return log_text, raw_path


def printed(log_text, names=None):
    """Return the 'name = number' values of a log; raise if a name in names failed or is absent."""
    values = {}
    failed = set()
    for line in log_text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = PRINTED_VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if names is None:
        return values
    result = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SimulationError(f"measurement {name} failed")
        if key not in values:
            raise SimulationError(f"measurement {name} not found in the log")
        result[name] = values[key]
    return result


def cpu_minutes():
    """User and system CPU minutes of this process and of every child it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return sum(item.ru_utime + item.ru_stime for item in usage) / 60


def analysis_minutes(log_text, runs):
    """CPU minutes of a deck's circuits, from the 'Total analysis time' that rusage prints once for each."""
    seconds = []
    for value in ANALYSIS_TIME.findall(log_text):
        try:
            seconds.append(float(value))
        except ValueError:
            raise SimulationError(f"analysis time {value!r} is not a number") from None
    if len(seconds) != runs or not all(math.isfinite(value) and value > 0 for value in seconds):
        raise SimulationError(f"the log gives {len(seconds)} usable analysis times, not {runs}")
    return sum(seconds) / 60


def compile_verilog_a(source, folder):
    """Compile a Verilog-A file with OpenVAF into folder; returns the .osdi path."""
    source = Path(source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / f"{source.stem}.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf failed on {source.name}:\n{result.stdout}{result.stderr}")
    return osdi


def post_main(label, judge_run):
    """Entry point of a post script: judge the run that signoff left in SIGNOFF_DIR, 1 on failure."""
    try:
        if not os.environ.get("SIGNOFF_DIR") or "SIGNOFF_VDD" not in os.environ:
            raise ValueError("SIGNOFF_DIR or SIGNOFF_VDD is not set; run this through signoff sim")
        judge_run(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                  os.environ.get("SIGNOFF_CORNER", ""))
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"{label} bench failed: {error}", file=sys.stderr)
        return 1
    return 0
