# reference watch bounds from the model's parameter sets

import argparse
import re
import sys
from pathlib import Path

from cupll import calibration, model_params
from cupll.loopgain import PRECHARGE_OFFSET
from cupll.model_ctrl import REF_PERIOD, TUNE_ABOVE, TUNE_LOW, WATCH_DIVIDE

ROOT = Path(__file__).resolve().parent.parent
WATCHDOG = ROOT / "rtl" / "ctrl_watchdog.sv"
SETS = [ROOT / "tests" / "cases" / f"model_{name}.toml" for name in ("typical", "slow", "fast")]
LOSS_LIMIT = 8
DRAIN_STEP = 5e-12

# Watch clock periods from the last reference edge to lor: up to three for the synchroniser with a
# metastable first sample, one to see the change and the limit itself
WATCH_LATENCY = 4


def watch_limit(path=WATCHDOG):
    """The count limit of the reference watch, from the RTL."""
    match = re.search(r"parameter\s+int\s+Limit\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise ValueError(f"{path} gives no Limit")
    return int(match.group(1))


def detection_periods(divide, limit):
    """Ring periods from the last reference edge to lor at the latest."""
    return divide * (limit + WATCH_LATENCY)


def watch_top(divide, limit, ref_period=REF_PERIOD):
    """Fastest ring at which a running reference never lets the count reach the limit: with one
    period of synchroniser jitter, limit - 1 watch periods must span a reference period."""
    return divide * (limit - 1) / ref_period


def ring_frequency(params, band, vtune):
    """The model oscillator's frequency, held at the ends of the ring bench's tuning range."""
    held = min(max(vtune, TUNE_LOW), params.levels[2] + TUNE_ABOVE)
    return params.frequency(band, held)


def drained_periods(params, band, code, start, cycles=LOSS_LIMIT, step=DRAIN_STEP):
    """Ring periods in cycles reference periods while the pump's down current drains the filter
    from start, as with dn stuck high, and vctrl at the end. C2 holds vctrl, and R1 in series with
    C1 lies across it."""
    current = params.pump_down[code]
    vctrl = held = start
    periods = 0.0
    for _ in range(round(cycles * REF_PERIOD / step)):
        through = (vctrl - held) / params.r1
        vctrl -= (current + through) / params.c2 * step
        held += through / params.c1 * step
        periods += ring_frequency(params, band, vctrl) * step
    return periods, vctrl


def state_rings(params, offset):
    """(frequency, label, drain) of every ring that a cold start reaches at N = 8 to 15: BAND at
    v_mid, PUMP at v_lo and v_hi, and LOCKWAIT from the precharge offset either side of v_mid.
    drain is (band, code, vctrl) where the pump runs, else None."""
    v_lo, v_mid, v_hi = params.levels
    rows = []
    for n in calibration.N_RANGE:
        def mid(band):
            return calibration.count_edges(params.bands[band][1], n, calibration.BAND_WINDOW)

        def pump(band):
            return tuple(calibration.count_edges(params.bands[band][index], n, calibration.PUMP_WINDOW)
                         for index in (0, 2))

        result = calibration.calibrate_counts(n, mid, pump)
        rows += [(params.bands[band][1], f"BAND, band {band} at v_mid, N = {n}", None) for band in result.mid_counts]
        for band in result.counts:
            rows.append((params.bands[band][0], f"PUMP, band {band} at v_lo, N = {n}", None))
            rows.append((params.bands[band][2], f"PUMP, band {band} at v_hi, N = {n}", None))
        if result.band is not None:
            for sign in (-1, 1):
                start = v_mid + sign * offset
                rows.append((ring_frequency(params, result.band, start),
                             f"LOCKWAIT, band {result.band} from v_mid {sign * offset * 1e3:+.1f} mV, N = {n}",
                             (result.band, result.code, start)))
    if not rows:
        raise ValueError(f"no state reached with the {params.corner} set")
    return rows


def extremes(rows):
    """The slowest and the fastest row."""
    if not rows:
        raise ValueError("no rings to compare")
    ordered = sorted(rows, key=lambda row: row[0])
    return ordered[0], ordered[-1]


def bounds(paths=SETS, divide=WATCH_DIVIDE, limit=None):
    """Print the slowest and fastest ring of each set and the watch's margins against them."""
    limit = watch_limit() if limit is None else limit
    needed = detection_periods(divide, limit)
    top = watch_top(divide, limit)
    print(f"watch: ring by {divide}, limit {limit}, lor within {needed} ring periods of the last reference "
          f"edge, no flag of a running reference below {top / 1e9:.3f} GHz")
    least_periods, fastest = None, None
    for path in paths:
        params = model_params.load(path)
        if params.corner not in PRECHARGE_OFFSET:
            raise ValueError(f"{path}: no precharge offset for corner {params.corner}")
        rows = state_rings(params, PRECHARGE_OFFSET[params.corner])

        # Slow side: every ring counted over the loss limit, drained where the pump runs
        counted = []
        for frequency, label, drain in rows:
            if drain is None:
                counted.append((frequency * LOSS_LIMIT * REF_PERIOD, label, frequency, ""))
            else:
                periods, end = drained_periods(params, *drain)
                note = f", drained to {ring_frequency(params, drain[0], end) / 1e9:.3f} GHz at {end:.4f} V"
                counted.append((periods, label, frequency, note))
        (unpumped, unpumped_label, _, _), _ = extremes([row for row in counted if not row[3]])
        print(f"{params.corner}: slowest with the pump off {unpumped_label}, {unpumped:.1f} ring periods in "
              f"{LOSS_LIMIT} reference cycles")
        (periods, label, frequency, note), _ = extremes(counted)
        print(f"{params.corner}: slowest {label}, {frequency / 1e9:.3f} GHz{note}, {periods:.1f} ring periods "
              f"in {LOSS_LIMIT} reference cycles")
        _, (high, high_label, _) = extremes(rows)
        print(f"{params.corner}: fastest {high_label}, {high / 1e9:.3f} GHz")
        if least_periods is None or periods < least_periods[0]:
            least_periods = (periods, params.corner, label)
        if fastest is None or high > fastest[0]:
            fastest = (high, params.corner, high_label)
    print(f"slowest: {least_periods[0]:.1f} ring periods ({least_periods[1]}, {least_periods[2]}) against {needed}")
    print(f"fastest: {fastest[0] / 1e9:.3f} GHz ({fastest[1]}, {fastest[2]}) against {top / 1e9:.3f} GHz")
    print(f"slow_margin_pct = {(least_periods[0] / needed - 1) * 100:.1f}")
    print(f"fast_margin_pct = {(top / fastest[0] - 1) * 100:.1f}")
    return least_periods[0] / needed - 1, top / fastest[0] - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference watch bounds from the model's parameter sets")
    parser.add_argument("sets", nargs="*", type=Path, default=SETS)
    arguments = parser.parse_args(argv)
    try:
        bounds(arguments.sets)
    except (ValueError, OSError) as error:
        print(f"watch bounds failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
