# band and pump calibration

import math
import numbers
import os
import resource
import sys
from dataclasses import dataclass, field

from cupll import ngspice, ring_bench
from cupll.corners import CORNERS

F_REF = 250e6
WINDOW = 256
COUNT_MAX = 1023
BANDS = 8
N_RANGE = range(8, 16)
FIXED_UNITS = 6
CODE_MAX = 7

DESIGN_N = 15

# Pump units times count difference, centred so that the hottest and coolest (N, band, corner) of the
# ring run lie equally far inside 6 to 13 units: sqrt(6 * 13 * 94 * 152) = 1056, from
# python3 -m cupll.loopgain RING on ring bench runs with the preset's lock range
PRODUCT = 1056


def thresholds(product):
    """Count differences at or below which the code passes 0, 1, ... 6: floor(2 P / (2k + 13))."""
    return tuple(2 * product // (2 * k + 2 * FIXED_UNITS + 1) for k in range(CODE_MAX))


# The code reaches k + 1 when (2k + 13) * D <= 2 * PRODUCT, so each threshold is a constant of the logic
THRESHOLDS = thresholds(PRODUCT)

# Band whose lock range is centred nearest N * 250 MHz, from signoff sim ring at tt_0v70_25c
START_BAND = {8: 6, 9: 5, 10: 4, 11: 3, 12: 3, 13: 2, 14: 2, 15: 1}


class CountError(ValueError):
    pass


@dataclass
class Calibration:
    n: int
    band: int | None
    code: int | None
    counts: dict = field(default_factory=dict)
    clamped: bool = False
    frequencies: dict = field(default_factory=dict)
    cpu_minutes: float = 0.0
    levels: tuple | None = None

    @property
    def noband(self):
        return self.band is None


def check_count(value, label="count"):
    """A counter reading: an integer from 0 to COUNT_MAX."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise CountError(f"{label} must be an integer count, not {value!r}")
    if not 0 <= value <= COUNT_MAX:
        raise CountError(f"{label} {value} lies outside 0 to {COUNT_MAX}")
    return int(value)


def check_n(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n not in N_RANGE:
        raise CountError(f"N must be an integer from 8 to 15, not {n!r}")
    return int(n)


def count_edges(frequency, n, window=WINDOW):
    """Rising edges of clk_div in window reference cycles, for an oscillator at frequency.

    The window starts on a reference edge with clk_div just past a rising edge, so the count is
    the whole number of divided periods, saturated at COUNT_MAX as the counter is.
    """
    n = check_n(n)
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise CountError(f"frequency must be a number, not {frequency!r}") from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise CountError(f"frequency must be positive and finite, not {frequency}")
    return min(COUNT_MAX, math.floor(window * frequency / (n * F_REF)))


def check_pair(pair, band):
    try:
        low, high = pair
    except (TypeError, ValueError):
        raise CountError(f"band {band}: counts must be a (v_lo, v_hi) pair, not {pair!r}") from None
    return check_count(low, f"band {band} count at v_lo"), check_count(high, f"band {band} count at v_hi")


def brackets(low, high):
    """True when the counts at v_lo and v_hi lie on both sides of the target count."""
    low, high = check_count(low, "count at v_lo"), check_count(high, "count at v_hi")
    return low < WINDOW < high


def pump_code(low, high, product=PRODUCT):
    """Code from the v_lo and v_hi counts of the chosen band, and whether it hit an end of the range."""
    low, high = check_count(low, "count at v_lo"), check_count(high, "count at v_hi")
    if isinstance(product, bool) or not isinstance(product, numbers.Integral) or product <= 0:
        raise CountError(f"the product must be a positive integer, not {product!r}")
    difference = high - low
    if difference <= 0:
        raise CountError(f"the count at v_hi ({high}) must exceed the count at v_lo ({low})")
    code = sum(1 for threshold in thresholds(product) if difference <= threshold)

    # Flag an ideal unit count that rounds below 6 or above 13
    below = (2 * FIXED_UNITS - 1) * difference > 2 * product
    above = (2 * (FIXED_UNITS + CODE_MAX) + 1) * difference <= 2 * product
    return code, below or above


def search(n, counts, start=None):
    """Band and code by counts, asking counts(band) for (v_lo, v_hi) counts only of bands it visits.

    From the start band the search steps toward the target on the middle of the two counts, and
    stops when that middle crosses the target or the bank ends. Of the last two bands it keeps the
    one centred nearer the target, and that band must bracket it, or the result is NOBAND.
    """
    n = check_n(n)
    band = START_BAND[n] if start is None else start
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
        raise CountError(f"start band must be an integer from 0 to {BANDS - 1}, not {band!r}")
    seen = {}

    def offset(index):
        if index not in seen:
            seen[index] = check_pair(counts(index), index)
        low, high = seen[index]
        return low + high - 2 * WINDOW

    # Step toward the target, to a slower band while the middle count is high
    previous = None
    side = (offset(band) > 0) - (offset(band) < 0)
    while side:
        following = band + side
        if not 0 <= following < BANDS:
            break
        previous, band = band, following
        if (offset(band) > 0) - (offset(band) < 0) != side:
            break

    # Keep the nearer of the last two, the earlier one on a tie
    if previous is not None and abs(offset(previous)) <= abs(offset(band)):
        band = previous
    if not brackets(*seen[band]):
        return Calibration(n, None, None, seen)
    code, clamped = pump_code(*seen[band])
    return Calibration(n, band, code, seen, clamped)


def calibrate(corner, vdd, folder, n=DESIGN_N, levels=None):
    """Band and code at a corner, from short ring runs at v_lo and v_hi of the bands the search visits."""
    v_lo, v_hi = levels or ring_bench.preset_levels(folder, vdd)
    guess = 0.5 * n * F_REF
    frequencies = {}

    def counts(band):
        results = ring_bench.run_band(folder, vdd, band, [v_lo, v_hi], [guess, guess], f"calibration_band{band}")
        frequencies[band] = (results[0][0], results[1][0])
        low, high = (count_edges(frequency, n) for frequency in frequencies[band])
        print(f"  band {band}: {frequencies[band][0] / 1e9:.3f} and {frequencies[band][1] / 1e9:.3f} GHz, "
              f"counts {low} and {high} of {WINDOW}", flush=True)
        return low, high

    result = search(n, counts)
    result.frequencies = frequencies
    result.levels = (v_lo, v_hi)
    return result


def calibrate_corner(n=DESIGN_N):
    """Band and code at the corner that signoff gives, with the CPU minutes of its ring runs."""
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner not in CORNERS or not folder:
        raise CountError(f"calibration: unknown corner {corner!r} or no SIGNOFF_DIR")
    vdd = float(os.environ["SIGNOFF_VDD"])
    v_lo, v_hi = ring_bench.preset_levels(folder, vdd)
    print(f"calibration at {corner}: N {n}, clk_div edges in {WINDOW} reference cycles at {v_lo} and {v_hi} V",
          flush=True)

    # Time the ring runs alone, because the caller may have run others before
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = calibrate(corner, vdd, folder, n, (v_lo, v_hi))
    result.cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    if result.noband:
        print(f"  NOBAND: no band brackets {n * F_REF / 1e9:.3f} GHz", flush=True)
    else:
        low, high = result.counts[result.band]
        print(f"  band {result.band}, code {result.code}, counts {low} and {high}"
              f"{', code clamped' if result.clamped else ''}", flush=True)
    return result


def main():
    result = calibrate_corner()
    if not result.noband:
        low, high = result.counts[result.band]
        print(f"band = {result.band}")
        print(f"code = {result.code}")
        print(f"count_lo = {low}")
        print(f"count_hi = {high}")
        print(f"clamped = {int(result.clamped)}")
    print(f"bands_counted = {len(result.counts)}")
    print(f"cpu_minutes = {result.cpu_minutes:.4g}")
    if result.noband:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)
