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
BAND_WINDOW = 64
PUMP_WINDOW = 128
COUNT_MAX = 1023
BANDS = 8
N_RANGE = range(8, 16)
FIXED_UNITS = 6
CODE_MAX = 7

DESIGN_N = 15

# Written by python3 -m cupll.loopgain MODEL --model --write-product from the model bench runs of tt, ss
# and ff, as the product with the widest margin to both bandwidth limits at 3 sigma of the pump current
# Bandwidths of 6.05 to 9.60 MHz with the pump current 3 sigma off
PRODUCT = 560


def thresholds(product):
    """Count differences at or below which the code passes 0, 1, ... 6: floor(2 P / (2k + 13))."""
    return tuple(2 * product // (2 * k + 2 * FIXED_UNITS + 1) for k in range(CODE_MAX))


# The code reaches k + 1 when (2k + 13) * D <= 2 * PRODUCT, so each threshold is a constant of the logic
THRESHOLDS = thresholds(PRODUCT)

# Start band with the fewest BAND counts at the worst corner, printed by python3 -m cupll.loopgain RING
START_BAND = {8: 4, 9: 4, 10: 3, 11: 2, 12: 2, 13: 2, 14: 1, 15: 1}


class CountError(ValueError):
    pass


class ReferenceLost(Exception):
    pass


@dataclass
class Calibration:
    n: int
    band: int | None
    code: int | None
    counts: dict = field(default_factory=dict)
    mid_counts: dict = field(default_factory=dict)
    clamped: bool = False
    noref: bool = False
    frequencies: dict = field(default_factory=dict)
    cpu_minutes: float = 0.0
    levels: tuple | None = None

    @property
    def noband(self):
        return self.band is None and not self.noref

    @property
    def windows(self):
        """Count windows taken, BAND and PUMP."""
        return len(self.mid_counts), 2 * len(self.counts)

    @property
    def count_time(self):
        """Seconds of count windows, without the settling between them."""
        band_windows, pump_windows = self.windows
        return (band_windows * BAND_WINDOW + pump_windows * PUMP_WINDOW) / F_REF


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


def check_band(band, label="band"):
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
        raise CountError(f"{label} must be an integer from 0 to {BANDS - 1}, not {band!r}")
    return int(band)


def count_edges(frequency, n, window):
    """Rising edges of clk_div in window reference cycles, for an oscillator at frequency.

    The window starts on a reference edge with clk_div just past a rising edge, so the count is
    the whole number of divided periods, saturated at COUNT_MAX as the counter is.
    """
    n = check_n(n)
    if isinstance(window, bool) or not isinstance(window, numbers.Integral) or window not in (BAND_WINDOW, PUMP_WINDOW):
        raise CountError(f"window must be {BAND_WINDOW} or {PUMP_WINDOW} reference cycles, not {window!r}")
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise CountError(f"frequency must be a number, not {frequency!r}") from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise CountError(f"frequency must be positive and finite, not {frequency}")
    return min(COUNT_MAX, math.floor(window * frequency / (n * F_REF)))


def closed(value, label):
    """A count whose window ended. A saturated counter means the reference stopped."""
    value = check_count(value, label)
    if value == COUNT_MAX:
        raise ReferenceLost(f"{label} saturated at {COUNT_MAX}: the window never closed")
    return value


def check_pair(pair, band):
    try:
        low, high = pair
    except (TypeError, ValueError):
        raise CountError(f"band {band}: counts must be a (v_lo, v_hi) pair, not {pair!r}") from None
    return closed(low, f"band {band} count at v_lo"), closed(high, f"band {band} count at v_hi")


def bracket_step(low, high):
    """0 when the counts at v_lo and v_hi bracket the target, else the band step to try, or None.

    Both comparisons are strict because a count can read one above the whole number of periods:
    c_lo < W proves the ring runs below the target at v_lo, and c_hi > W that it reaches it at v_hi.
    """
    low, high = check_count(low, "count at v_lo"), check_count(high, "count at v_hi")
    if low < PUMP_WINDOW < high:
        return 0
    if low >= PUMP_WINDOW and high > PUMP_WINDOW:
        return 1
    if high <= PUMP_WINDOW and low < PUMP_WINDOW:
        return -1
    return None


def brackets(low, high):
    """True when the counts at v_lo and v_hi lie on both sides of the target count."""
    return bracket_step(low, high) == 0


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


def band_search(n, count_mid, start=None):
    """Band kept by BAND, and the v_mid count of every band visited, in visiting order.

    From the start band the search steps to band + 1 while the count lies above the window and to
    band - 1 while it lies below, and stops when the count reaches or crosses the window or the bank
    ends. Of the last two bands it keeps the one whose count lies nearer the window, and the faster
    band (the lower number) on a tie, because its higher gain puts the same count error nearer v_mid.
    """
    n = check_n(n)
    band = check_band(START_BAND[n] if start is None else start, "start band")
    seen = {}

    def offset(index):
        if index not in seen:
            seen[index] = closed(count_mid(index), f"band {index} count at v_mid")
        return seen[index] - BAND_WINDOW

    # Step toward the target, to a slower band while the count is high
    previous = None
    side = (offset(band) > 0) - (offset(band) < 0)
    while side:
        following = band + side
        if not 0 <= following < BANDS:
            break
        previous, band = band, following
        if (offset(band) > 0) - (offset(band) < 0) != side:
            break

    # Keep the nearer of the last two, the faster on a tie
    if previous is not None:
        nearer = sorted((previous, band), key=lambda index: (abs(offset(index)), index))
        band = nearer[0]
    return band, seen


def calibrate_counts(n, count_mid, count_pump, start=None, product=PRODUCT):
    """BAND and PUMP on counts: count_mid(band) at v_mid in 64 cycles, count_pump(band) at v_lo and v_hi in 128.

    A band that fails the bracket is left for its neighbour in the direction the counts point, which
    is counted once. NOBAND follows when that neighbour fails too, when the step would leave the
    bank, or when a band does not tune upward. A saturated count ends in NOREF instead.
    """
    mid_counts, counts = {}, {}
    try:
        band, mid_counts = band_search(n, count_mid, start)
        for attempt in range(2):
            counts[band] = check_pair(count_pump(band), band)
            step = bracket_step(*counts[band])
            if step == 0:
                code, clamped = pump_code(*counts[band], product)
                return Calibration(n, band, code, counts, mid_counts, clamped)
            if step is None or attempt == 1 or not 0 <= band + step < BANDS:
                break
            band += step
    except ReferenceLost:
        return Calibration(n, None, None, counts, mid_counts, noref=True)
    return Calibration(n, None, None, counts, mid_counts)


def calibrate(corner, vdd, folder, n=DESIGN_N, levels=None):
    """Band and code at a corner, from short ring runs at v_mid for the search and v_lo, v_hi for the code."""
    v_lo, v_hi = levels or ring_bench.preset_levels(folder, vdd)

    # The preset string is two equal resistors with no load at its tap, so v_mid is the midpoint
    v_mid = round(0.5 * (v_lo + v_hi), 4)
    guess = 0.5 * n * F_REF
    frequencies = {}

    def count_mid(band):
        frequency = ring_bench.run_band(folder, vdd, band, [v_mid], [guess], f"calibration_mid{band}")[0][0]
        count = count_edges(frequency, n, BAND_WINDOW)
        print(f"  BAND, band {band}: {frequency / 1e9:.3f} GHz at {v_mid} V, count {count} of {BAND_WINDOW}",
              flush=True)
        return count

    def count_pump(band):
        results = ring_bench.run_band(folder, vdd, band, [v_lo, v_hi], [guess, guess], f"calibration_band{band}")
        frequencies[band] = (results[0][0], results[1][0])
        low, high = (count_edges(frequency, n, PUMP_WINDOW) for frequency in frequencies[band])
        print(f"  PUMP, band {band}: {frequencies[band][0] / 1e9:.3f} and {frequencies[band][1] / 1e9:.3f} GHz, "
              f"counts {low} and {high} of {PUMP_WINDOW}", flush=True)
        return low, high

    result = calibrate_counts(n, count_mid, count_pump)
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

    # Time the ring runs alone, because the caller may have run others before
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    v_lo, v_hi = ring_bench.preset_levels(folder, vdd)
    print(f"calibration at {corner}: N {n}, BAND counts {BAND_WINDOW} cycles at v_mid, PUMP counts "
          f"{PUMP_WINDOW} cycles at {v_lo} and {v_hi} V, P {PRODUCT}", flush=True)
    result = calibrate(corner, vdd, folder, n, (v_lo, v_hi))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    if result.noref:
        print("  NOREF: a count window never closed", flush=True)
    elif result.noband:
        print(f"  NOBAND: no band brackets {n * F_REF / 1e9:.3f} GHz", flush=True)
    else:
        low, high = result.counts[result.band]
        print(f"  band {result.band}, code {result.code}, counts {low} and {high}"
              f"{', code clamped' if result.clamped else ''}", flush=True)
    return result


def main():
    result = calibrate_corner()
    band_windows, pump_windows = result.windows
    if result.band is not None:
        low, high = result.counts[result.band]
        print(f"band = {result.band}")
        print(f"code = {result.code}")
        if result.band in result.mid_counts:
            print(f"count_mid = {result.mid_counts[result.band]}")
        print(f"count_lo = {low}")
        print(f"count_hi = {high}")
        print(f"clamped = {int(result.clamped)}")
    print(f"bands_counted = {band_windows}")
    print(f"pump_windows = {pump_windows}")
    print(f"count_us = {result.count_time * 1e6:.4g}")
    print(f"cpu_minutes = {result.cpu_minutes:.4g}")
    if result.band is None:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)
