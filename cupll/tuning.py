# oscillator tuning arithmetic

import numpy as np

from cupll.measure import crossings, periods


def _curve(vtune, freq):
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.ndim != 1 or freq.ndim != 1 or vtune.size != freq.size:
        raise ValueError("vtune and freq must be one-dimensional and of equal length")
    if vtune.size < 3:
        raise ValueError("a tuning curve needs at least three points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise ValueError("tuning curve contains NaN or infinite values")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune must be strictly increasing")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    return vtune, freq


def _lock_range(vtune, v_lo, v_hi):
    if not (np.isfinite(v_lo) and np.isfinite(v_hi)) or v_hi <= v_lo:
        raise ValueError(f"lock range {v_lo} to {v_hi} is empty")
    if v_lo < vtune[0] or v_hi > vtune[-1]:
        raise ValueError(f"lock range {v_lo} to {v_hi} lies outside the swept {vtune[0]} to {vtune[-1]}")


def _inside(vtune, freq, v_lo, v_hi):
    # Grid points of the lock range with its two ends interpolated
    vtune, freq = _curve(vtune, freq)
    _lock_range(vtune, v_lo, v_hi)
    keep = (vtune > v_lo) & (vtune < v_hi)
    volts = np.concatenate(([v_lo], vtune[keep], [v_hi]))
    hertz = np.interp(volts, vtune, freq)
    if np.any(np.diff(hertz) <= 0):
        raise ValueError("frequency does not rise with vtune over the lock range")
    return volts, hertz


def band_range(vtune, freq, v_lo, v_hi):
    """Frequencies at v_lo and v_hi, the span a band search can bracket."""
    _, hertz = _inside(vtune, freq, v_lo, v_hi)
    return float(hertz[0]), float(hertz[-1])


def kvco(vtune, freq, v_lo, v_hi):
    """Secant gain from v_lo to v_hi, in Hz/V."""
    volts, hertz = _inside(vtune, freq, v_lo, v_hi)
    return float((hertz[-1] - hertz[0]) / (volts[-1] - volts[0]))


def secant_deviation_pct(vtune, freq, v_lo, v_hi):
    """Largest departure of the local gain from the v_lo to v_hi secant, in percent."""
    volts, hertz = _inside(vtune, freq, v_lo, v_hi)
    if volts.size < 3:
        raise ValueError("the lock range needs at least one grid point inside it")
    secant = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
    local = np.diff(hertz) / np.diff(volts)
    return float(100 * np.max(np.abs(local / secant - 1)))


def overlap_pct(ranges):
    """Least overlap of neighbouring bands as a share of the narrower span; negative for a gap."""
    spans = np.asarray(ranges, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] < 2:
        raise ValueError("overlap needs a (low, high) pair for at least two bands")
    if not np.all(np.isfinite(spans)):
        raise ValueError("band ranges contain NaN or infinite values")
    if np.any(spans[:, 1] <= spans[:, 0]):
        raise ValueError("every band needs high above low")
    low, high = spans[:, 0], spans[:, 1]
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(100 * np.min(overlap / narrower))


def pushing(f_low, f_nominal, f_high, step_pct):
    """Frequency change in percent per percent of supply, from runs at -step and +step."""
    values = np.array([f_low, f_nominal, f_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("pushing needs three positive frequencies")
    if not np.isfinite(step_pct) or step_pct <= 0:
        raise ValueError("the supply step must be positive")
    return float(abs(100 * (f_high - f_low) / f_nominal) / (2 * step_pct))


def operating_point(curves, target, v_lo, v_hi):
    """Band and vtune that give target, from {band: (vtune, freq)}.

    Among the bands whose lock range brackets target, the one that reaches it nearest the middle of
    the lock range is taken. When none brackets it, the grid point nearest in frequency is returned.
    """
    if not curves:
        raise ValueError("no tuning curves given")
    middle = 0.5 * (v_lo + v_hi)
    best = None
    for band, (vtune, freq) in curves.items():
        volts, hertz = _inside(vtune, freq, v_lo, v_hi)
        if hertz[0] <= target <= hertz[-1]:
            volt = float(np.interp(target, hertz, volts))
            if best is None or abs(volt - middle) < abs(best[1] - middle):
                best = (band, volt)
    if best is not None:
        return best
    nearest = None
    for band, (vtune, freq) in curves.items():
        vtune, freq = _curve(vtune, freq)
        index = int(np.argmin(np.abs(freq - target)))
        if nearest is None or abs(freq[index] - target) < nearest[2]:
            nearest = (band, float(vtune[index]), abs(freq[index] - target))
    return nearest[0], nearest[1]


def steady_frequency(t, v, count=6, spread=0.005):
    """Mean frequency over the last count periods of a differential signal crossing zero.

    Raises when fewer periods exist or when they still differ by more than spread, so an
    oscillator that has not settled or has stopped gives no figure.
    """
    rising = crossings(t, v, 0.0, "rise")
    if rising.size < count + 1:
        raise ValueError(f"only {max(rising.size - 1, 0)} periods found, {count} needed")
    last = periods(rising[-(count + 1):])
    mean = float(np.mean(last))
    if (last.max() - last.min()) > spread * mean:
        raise ValueError(f"periods still move by {100 * (last.max() - last.min()) / mean:.2f}%")
    return 1.0 / mean
