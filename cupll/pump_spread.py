# calibrated pump current under mismatch

import math
import string
from pathlib import Path

import numpy as np

from cupll import mismatch, ngspice

DECK = Path(__file__).resolve().parent.parent / "benches" / "chargepump_mismatch.sp"
BLOCKS = ("bias", "chargepump", "preset")
CODES = (0, 3, 7)


def deck(header, blocks, vdd, vctrl):
    """The mismatch deck with its model lines, its block netlists and vctrl held at a level."""
    for value, label in ((vdd, "vdd"), (vctrl, "vctrl")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be a positive voltage, not {value!r}")
    template = string.Template(DECK.read_text())
    return template.substitute(header=header, blocks=blocks, vdd=f"{vdd:.6g}", mid=f"{vctrl:.5f}")


def figures(log_text):
    """Down current and v_hi - v_lo at each code, from one run of the mismatch deck."""
    names = [f"{kind}_c{code}" for code in CODES for kind in ("down", "step")]
    values = ngspice.printed(log_text, names)
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ngspice.SimulationError(f"{name} = {value} is not a positive level")
    return {code: (values[f"down_c{code}"], values[f"step_c{code}"]) for code in CODES}


def spread(samples, code):
    """Sample sigma and its 95% upper bound of I_cp / (v_hi - v_lo), relative to its mean."""
    if len(samples) < 2:
        raise ValueError("the spread needs at least two samples")
    try:
        ratio = np.array([sample[code][0] / sample[code][1] for sample in samples], dtype=float)
    except (KeyError, IndexError, TypeError):
        raise ValueError(f"a sample lacks the current or the step of code {code}") from None
    ratio = ratio / np.mean(ratio)
    return float(np.std(ratio, ddof=1)), mismatch.upper_sigma(ratio)


def three_sigma(samples, codes=CODES):
    """Three times the upper bound of sigma at the code that spreads most, and that code."""
    if not codes:
        raise ValueError("no codes to judge")
    spreads = {code: 3 * spread(samples, code)[1] for code in codes}
    code = max(spreads, key=spreads.get)
    return spreads[code], code


def seed_runs(folder, vdd, vctrl, workers, seeds=mismatch.SEEDS, timeout_minutes=2):
    """Figures of every seed with mismatch on the bias, the pump and the preset, from signoff's netlists."""
    header, netlist = ngspice.header_and_netlist().split("\n")
    blocks = mismatch.blocks_mismatch(netlist, BLOCKS)
    runs = mismatch.run_seeds(lambda seed: deck(header, blocks, vdd, vctrl), seeds, folder, workers,
                              name="chargepump_mismatch", timeout_minutes=timeout_minutes)
    return [figures(runs[seed][0]) for seed in seeds]
