# waveform measurements

from pathlib import Path

import numpy as np
from spicelib import RawRead


def _finite_array(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} contains NaN or infinite values")
    return array


def _waveform(t, values):
    t = _finite_array(t, "time")
    values = _finite_array(values, "values")
    if t.size != values.size:
        raise ValueError(f"time has {t.size} points but values has {values.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, values


def _sorted_edges(edges, label):
    edges = _finite_array(edges, label)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label} must be strictly increasing")
    return edges


def _window(start, stop):
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {start} to {stop} is empty")


def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Interpolate between the two samples around each crossing
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    times = _sorted_edges(times, "times")
    if times.size < 2:
        raise ValueError("periods need at least two crossing times")
    return np.diff(times)


def phase_errors(ref_edges, div_edges):
    ref_edges = _sorted_edges(ref_edges, "reference edges")
    div_edges = _sorted_edges(div_edges, "divided edges")

    # Pick the nearest divided edge on either side
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    use_before = np.abs(div_edges[before] - ref_edges) < np.abs(div_edges[after] - ref_edges)
    nearest = np.where(use_before, div_edges[before], div_edges[after])
    return nearest - ref_edges


def peak_to_peak(t, values, start, stop):
    t, values = _waveform(t, values)
    _window(start, stop)
    inside = values[(t >= start) & (t <= stop)]
    if inside.size == 0:
        raise ValueError(f"no samples between {start} and {stop}")
    return float(inside.max() - inside.min())


def average_power(t, current, vdd, start, stop):
    t, current = _waveform(t, current)
    _window(start, stop)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError("vdd must be positive")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the waveform")

    # Integrate over the window with its end points interpolated
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, current)], current[inside],
                              [np.interp(stop, t, current)]))
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))

    # A source that delivers power carries a negative current in ngspice
    return float(-vdd * charge / (stop - start))


def spur_dbc(edges, f_ref):
    edges = _sorted_edges(edges, "edges")
    if not np.isfinite(f_ref) or f_ref <= 0:
        raise ValueError("f_ref must be positive")
    if edges.size < 8 or edges[-1] - edges[0] < 4 / f_ref:
        raise ValueError("spur_dbc needs at least 8 edges spanning 4 reference periods")
    period = np.median(np.diff(edges))
    if f_ref > 0.5 / period:
        raise ValueError("f_ref lies above half the edge rate")

    # Fit edge times to a smooth trend plus a sinusoid at f_ref
    count = np.arange(edges.size, dtype=float)
    elapsed = edges - edges[0]
    scaled = count / count[-1]
    angle = 2 * np.pi * f_ref * elapsed
    design = np.column_stack([np.ones_like(count), scaled, scaled**2, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(design, elapsed, rcond=None)
    mean_period = elapsed[-1] / count[-1]

    # Peak phase deviation beta gives each sideband beta/2 of the carrier
    beta = 2 * np.pi * np.hypot(solution[3], solution[4]) / mean_period
    if beta == 0:
        return float("-inf")
    return float(20 * np.log10(beta / 2))


def read_raw(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file {path} does not exist")
    raw = RawRead(path, dialect="ngspice", verbose=False)
    available = {trace.lower(): trace for trace in raw.get_trace_names()}
    if not available:
        raise ValueError(f"raw file {path} holds no vectors")
    axis = raw.get_trace_names()[0]

    result = {axis.lower(): np.real(np.asarray(raw.get_trace(axis).get_wave(0)))}
    for name in names:
        key = name.lower()
        if key not in available and f"v({key})" in available:
            key = f"v({key})"
        if key not in available:
            raise KeyError(f"{name} is not in {path} (it holds {', '.join(available.values())})")
        wave = np.asarray(raw.get_trace(available[key]).get_wave(0))
        result[name] = wave if np.iscomplexobj(wave) else wave.astype(float)
    return result
