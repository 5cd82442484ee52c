# threshold mismatch runs

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from cupll import ngspice
from cupll.corners import OSDI_MODEL

SIGMA = 15e-3
SEEDS = range(1, 21)
CONFIDENCE = 0.95

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
WRITE = re.compile(r"^\s*write\s+(\S+)", re.IGNORECASE)
COMMENT = re.compile(r"\s[$;]")


class SeedFailure(ngspice.SimulationError):
    """Raised by run_seeds when one or more seeds fail; the runs that passed are kept."""

    def __init__(self, failures, results):
        self.failures = failures
        self.results = results
        first = min(failures)
        super().__init__(f"{len(failures)} of {len(failures) + len(results)} seeds failed; "
                         f"seed {first}: {failures[first]}")


def _instance_end(lines, index):
    # Follow continuation lines, skipping the comments between them
    last = index
    for later in range(index + 1, len(lines)):
        stripped = lines[later].lstrip()
        if stripped.startswith("+"):
            last = later
        elif stripped.startswith("*") or not stripped:
            continue
        else:
            break
    return last


def add_mismatch(text, sigma=SIGMA):
    """Add a seeded threshold offset to every transistor instance (names starting with N)."""
    if not np.isfinite(sigma) or sigma < 0:
        raise ValueError(f"sigma must be a finite non-negative voltage, not {sigma}")
    offset = f"delvtrand={{agauss(0,{sigma:.6g},1)}}"
    lines = text.split("\n")
    in_control = False
    ends = []
    for index, line in enumerate(lines):
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            in_control = True
        elif stripped.startswith(".endc"):
            in_control = False
        elif not in_control and stripped[:1] == "n":
            ends.append((index, _instance_end(lines, index)))

    # Insert before any inline comment on the instance's last line
    for first, last in ends:
        whole = " ".join(lines[first:last + 1])
        if "delvtrand" in whole.lower():
            raise ValueError(f"line {first + 1} already sets delvtrand: {lines[first].strip()}")
        line = lines[last]
        comment = COMMENT.search(line)
        cut = comment.start() if comment else len(line.rstrip())
        lines[last] = f"{line[:cut].rstrip()} {offset}{line[cut:]}"
    return "\n".join(lines)


def inline_includes(text):
    """Replace each .include of a file that holds a subcircuit by its text, so add_mismatch reaches it."""
    result = []
    for line in text.split("\n"):
        match = INCLUDE.match(line)
        if match:
            path = Path(os.path.expandvars(match.group(1).strip("'\"")))
            if not path.is_file():
                raise FileNotFoundError(f"included file {path} does not exist")
            included = path.read_text()
            if re.search(r"^\s*\.subckt\b", included, re.IGNORECASE | re.MULTILINE):
                result.append(f"* from {path}")
                result.append(inline_includes(included))
                continue
        result.append(line)
    return "\n".join(result)


def blocks_mismatch(text, blocks):
    """Mismatch on the transistors of the subcircuits whose names start with one of blocks.

    An empty list puts it on every transistor. A block that names no subcircuit raises.
    """
    text = inline_includes(text)
    if not blocks:
        return add_mismatch(text)
    lines = text.split("\n")
    result, chunk, name, found = [], [], None, set()
    for line in lines:
        words = line.split()
        if name is None and words[:1] and words[0].lower() == ".subckt":
            name, chunk = words[1].lower(), []
        if name is None:
            result.append(line)
            continue
        chunk.append(line)
        if words[:1] and words[0].lower() == ".ends":
            chosen = [block for block in blocks if name.startswith(block.lower())]
            found.update(chosen)
            result.append(add_mismatch("\n".join(chunk)) if chosen else "\n".join(chunk))
            name = None
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    missing = sorted(set(blocks) - found)
    if missing:
        raise ValueError(f"no subcircuit starts with {', '.join(missing)}")
    return "\n".join(result)


def startup_text(seed):
    return f"set num_threads=1\nosdi {OSDI_MODEL}\nset rndseed={int(seed)}\n"


def seeded(text, seed):
    """Put the seed option on the line after the title.

    ngspice takes the first seed option it reads, and signoff's header carries seed=1, so the
    seed must come before the header's include. rndseed in .spiceinit does not fix agauss.
    """
    title, _, rest = text.partition("\n")
    return f"{title}\n.options seed={int(seed)}\n{rest}"


def upper_sigma(values):
    """Sample sigma times the one-sided 95% upper confidence factor of its chi-square bound."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("upper_sigma needs at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("upper_sigma got NaN or infinite values")
    count = values.size
    factor = np.sqrt((count - 1) / chi2.ppf(1 - CONFIDENCE, count - 1))
    return float(np.std(values, ddof=1) * factor)


def _raw_name(deck_text, name):
    # A deck with its own control block names its raw file in its first write command
    if not re.search(r"^\s*\.control\b", deck_text, re.IGNORECASE | re.MULTILINE):
        return f"{name}.raw"
    for line in deck_text.split("\n"):
        match = WRITE.match(line)
        if match:
            return match.group(1)
    raise ngspice.SimulationError("the deck's control block writes no raw file")


def _run_one(deck_text, seed, folder, name, timeout_minutes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup_text(seed))
    deck_text = ngspice._with_control(seeded(deck_text, seed), f"{name}.raw")
    raw_path = folder / _raw_name(deck_text, name)
    if raw_path.exists():
        raw_path.unlink()
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)

    # Point ngspice at this folder's start-up file, not the one signoff shares
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, env=environment, capture_output=True,
            text=True, errors="replace", timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired:
        raise ngspice.SimulationError(f"ran longer than {timeout_minutes} min ({deck_path})") from None
    log_text = completed.stdout + completed.stderr
    log_path.write_text(log_text)

    # Check exit code, log and raw file
    if completed.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exited with {completed.returncode} (log {log_path})")
    failures = ngspice.log_failures(log_text)
    if failures:
        raise ngspice.SimulationError(f"{failures[0]} (log {log_path})")
    if not raw_path.is_file():
        raise ngspice.SimulationError(f"no raw file {raw_path.name} (log {log_path})")
    return log_text, raw_path


def run_seeds(make_deck, seeds, folder, workers, name="mismatch", timeout_minutes=30):
    """Run make_deck(seed) for each seed, at most workers at once, each in folder/seedNN.

    Returns {seed: (log text, raw path)}. When any run fails or aborts, SeedFailure is raised
    after all runs have ended, holding the failures and the results of the other seeds.
    """
    seeds = list(seeds)
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError("run_seeds needs distinct seeds")
    if int(workers) < 1:
        raise ValueError("run_seeds needs at least one worker")
    folder = Path(folder)

    # Build every deck first, so a broken deck stops the run before any simulation
    decks = {seed: make_deck(seed) for seed in seeds}

    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=int(workers)) as pool:
        futures = {seed: pool.submit(_run_one, decks[seed], seed, folder / f"seed{seed:02d}", name,
                                     timeout_minutes)
                   for seed in seeds}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except ngspice.SimulationError as error:
                failures[seed] = str(error)
    if failures:
        raise SeedFailure(failures, results)
    return results
