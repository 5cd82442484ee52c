# static phase offset of the PFD and pump

import argparse
import math
import numbers
import os
import string
import sys
from pathlib import Path

import numpy as np

from cupll import mismatch, ngspice
from cupll.corners import CORNERS
from cupll.loop_constants import REF_EDGE, REF_PERIOD, ROOT

DECK = ROOT / "benches" / "static_phase.sp"
BLOCKS = ("pfd", "chargepump")
WORKERS = int(os.environ.get("CUPLL_WORKERS", "2"))
NOMINAL = 0

# divided clock against the reference: three aligned cycles, then late, then early
FIRST = 2e-9
ENABLE = 0.5e-9
DELTA = 20e-12
SHIFTS = (0.0, 0.0, 0.0, DELTA, -DELTA)
CHARGES = ("q_start", "q_aligned", "q_late", "q_early")

# The transient stops at a clock edge taken in steps of 10 ps or more, and 6 ps steps misread the
# aligned charge by 14%. Both clocks therefore carry breakpoints every 8 ps through each edge,
# and the quiet rest of the cycle runs in steps up to MAX_STEP.
GRID_STEP = 8e-12
GRID_BEFORE = 6e-12
GRID_AFTER = 80e-12
FALL_AFTER = 40e-12
MAX_STEP = 50e-12

# The first cycles after the enable must agree within this share of a picosecond.
STEADY_PS = 0.25
GAIN_RATIO = 2.0


def edge_points(start, low, high, grid_start, grid_stop):
    """PWL points of one ramp from low to high at start, with breakpoints from grid_start to grid_stop
    that keep off the ramp's own corners."""
    grid = grid_start + GRID_STEP * np.arange(int(round((grid_stop - grid_start) / GRID_STEP)) + 1)
    points = [(moment, low) for moment in grid if moment < start - 1e-15]
    points += [(start, low), (start + REF_EDGE, high)]
    points += [(moment, high) for moment in grid if moment > start + REF_EDGE + 1e-15]
    return points


def clock_wave(shifts, high, first=FIRST):
    """PWL points of a clock that rises at first + k * period + shift and falls half a period after
    first + k * period, with breakpoints through every edge."""
    points = [(0.0, 0.0)]
    for cycle, shift in enumerate(shifts):
        nominal = first + cycle * REF_PERIOD
        points += edge_points(nominal + shift, 0.0, high, nominal - GRID_BEFORE - DELTA,
                              nominal + DELTA + GRID_AFTER)
        fall = nominal + REF_PERIOD / 2
        points += edge_points(fall, high, 0.0, fall - GRID_BEFORE, fall + FALL_AFTER)
    return wave(points)


def wave(points):
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def deck(header, blocks, vdd, code, vctrl, max_step=MAX_STEP):
    """The deck with its model lines, its block netlists, the code and vctrl held at the lock voltage."""
    for value, label in ((vdd, "vdd"), (vctrl, "vctrl")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be a positive voltage, not {value!r}")
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 7:
        raise ValueError(f"the code must be an integer from 0 to 7, not {code!r}")
    template = string.Template(DECK.read_text())
    return template.substitute(
        header=header, blocks=blocks, bit0=int(code) & 1, bit1=(int(code) >> 1) & 1, bit2=(int(code) >> 2) & 1,
        enable=wave([(0.0, 0.0)] + edge_points(ENABLE, 0.0, vdd, ENABLE - GRID_BEFORE, ENABLE + GRID_AFTER)),
        reference=clock_wave([0.0] * len(SHIFTS), vdd), divided=clock_wave(SHIFTS, vdd),
        vctrl=f"{vctrl:.5f}", max_step=f"{max_step:.3g}")


def charges(log_text):
    """Net charge into vctrl over each measured cycle, from one run of the deck."""
    values = ngspice.printed(log_text, CHARGES)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{name} = {value} is not a charge")
    return values


def phase_offset(charge, delta=DELTA):
    """Phase of the divided clock behind the reference at which the net charge is zero, and the
    pump current that moves it, from the charges of one run.

    A late divided clock widens the up pulse, so the charge rises with the phase. Between the
    aligned cycle and the late or early one the charge is taken as linear, on the side that
    brings it to zero."""
    aligned, late, early = charge["q_aligned"], charge["q_late"], charge["q_early"]
    up = (late - aligned) / delta
    down = (aligned - early) / delta
    if not (up > 0 and down > 0):
        raise ValueError(f"the charge does not rise with the phase: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA")
    if max(up, down) > GAIN_RATIO * min(up, down):
        raise ValueError(f"up {up * 1e6:.1f} uA and down {down * 1e6:.1f} uA differ by over {GAIN_RATIO:g} times")
    current = up if aligned < 0 else down
    phase = -aligned / current
    drift = abs(charge["q_start"] - aligned) / current
    if drift > STEADY_PS * 1e-12:
        raise ValueError(f"the aligned cycles differ by {drift * 1e12:.3f} ps, over {STEADY_PS} ps")
    return phase, current


def three_sigma(phases):
    """Three times the 95% upper bound of sigma of the seeds' phase offsets."""
    return 3 * mismatch.upper_sigma(phases)


def static_phase(mean_phase, spread):
    """The static phase error: the loop's mean offset either way plus the mismatch term."""
    if not (math.isfinite(mean_phase) and math.isfinite(spread)) or spread < 0:
        raise ValueError(f"a mean of {mean_phase!r} and a spread of {spread!r}")
    return abs(mean_phase) + spread


def seed_phases(folder, vdd, code, vctrl, workers=WORKERS, seeds=mismatch.SEEDS, timeout_minutes=5):
    """Phase offset and pump current of the run without mismatch and of every seed, from signoff's
    netlists. The run without mismatch is kept in the folder of seed 0."""
    if NOMINAL in seeds:
        raise ValueError(f"seed {NOMINAL} is the run without mismatch")
    header, netlist = ngspice.header_and_netlist().split("\n")
    plain = mismatch.inline_includes(netlist)
    varied = mismatch.blocks_mismatch(netlist, BLOCKS)

    def make(seed):
        return deck(header, plain if seed == NOMINAL else varied, vdd, code, vctrl)

    runs = mismatch.run_seeds(make, [NOMINAL, *seeds], folder, workers, name="static_phase",
                              timeout_minutes=timeout_minutes)
    results = {}
    for seed, (log_text, _) in runs.items():
        try:
            results[seed] = phase_offset(charges(log_text))
        except (ngspice.SimulationError, ValueError) as error:
            raise ngspice.SimulationError(f"seed {seed}: {error}") from None
    return results


def figures(results, seeds=mismatch.SEEDS):
    """Systematic offset, mismatch spread and pump current from the results of seed_phases."""
    missing = [seed for seed in [NOMINAL, *seeds] if seed not in results]
    if missing:
        raise ValueError(f"no result for seed {', '.join(map(str, missing))}")
    phases = np.array([results[seed][0] for seed in seeds])
    return {
        "static_systematic_ps": results[NOMINAL][0] * 1e12,
        "static_pump_ua": results[NOMINAL][1] * 1e6,
        "static_seed_mean_ps": float(phases.mean()) * 1e12,
        "static_seed_sigma_ps": float(np.std(phases, ddof=1)) * 1e12,
        "static_mismatch_3sigma_ps": three_sigma(phases) * 1e12,
    }


def run(folder, vdd, code, vctrl, workers=WORKERS):
    """The seed runs at one lock point, each seed printed, with their figures and CPU minutes."""
    start = ngspice.cpu_minutes()
    print(f"static phase: code {code}, vctrl {vctrl:.4f} V, {len(mismatch.SEEDS)} seeds and the run "
          f"without mismatch, {workers} at a time", flush=True)
    results = seed_phases(Path(folder), vdd, code, vctrl, workers)
    for seed, (phase, current) in sorted(results.items()):
        label = "no mismatch" if seed == NOMINAL else f"seed {seed:2d}"
        print(f"  {label}: {phase * 1e12:+.3f} ps at {current * 1e6:.1f} uA", flush=True)
    values = figures(results)
    values["cpu_static_minutes"] = ngspice.cpu_minutes() - start
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupll.static_phase",
                                     description="the PFD and pump seeds of the static phase error at one corner")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--code", required=True, type=int)
    parser.add_argument("--vctrl", required=True, type=float, help="lock voltage of vctrl")
    parser.add_argument("--netlists", required=True,
                        help="a signoff sim folder of the loop bench, which holds header.spice and cells.spice")
    parser.add_argument("--folder", required=True, help="where the runs go")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    source = Path(arguments.netlists)
    try:
        for name in ("header.spice", "cells.spice"):
            if not (source / name).is_file():
                raise FileNotFoundError(f"{source / name} does not exist")
        header = (source / "header.spice").read_text()
        if f"* {arguments.corner}" not in header.split("\n")[0]:
            raise ValueError(f"{source / 'header.spice'} is not for {arguments.corner}")
        os.environ["SIGNOFF_HEADER"] = str((source / "header.spice").resolve())
        os.environ["SIGNOFF_NETLIST"] = str((source / "cells.spice").resolve())
        values = run(arguments.folder, CORNERS[arguments.corner]["vdd"], arguments.code, arguments.vctrl,
                     arguments.workers)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"static phase failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
