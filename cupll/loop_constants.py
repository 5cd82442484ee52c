# loop constants

import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

DESIGN_DIVIDE = 15
DIVIDE_RANGE = range(8, 16)
REF_PERIOD = 4e-9
REF_EDGE = 20e-12
LOAD = 20e-15

# phase step of both runs and the model
STEP = 100e-12
STEP_CYCLES = 15


def divide_from(environment):
    """N from signoff's divide parameter (signoff sim ... --at divide=8), else the design's 15."""
    text = environment.get("SIGNOFF_DIVIDE", "").strip()
    if not text:
        return DESIGN_DIVIDE
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_DIVIDE={text!r} is not a number") from None
    if not value.is_integer() or int(value) not in DIVIDE_RANGE:
        raise ValueError(f"SIGNOFF_DIVIDE={text!r} is not an integer from 8 to 15")
    return int(value)


DIVIDE = divide_from(os.environ)
TARGET = DIVIDE / REF_PERIOD


def reference_edges(first, cycles, step_at=None, step=STEP):
    """Rising reference edges from first, one a period, those from cycle step_at on late by step."""
    cycle = np.arange(cycles)
    late = np.zeros(cycles) if step_at is None else np.where(cycle >= step_at, step, 0.0)
    return first + cycle * REF_PERIOD + late


def reference_pwl(edges, high, ramp=REF_EDGE):
    """PWL points of a clock low at 0 that rises at each edge and falls half a period later."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + ramp, high), (fall, high), (fall + ramp, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
