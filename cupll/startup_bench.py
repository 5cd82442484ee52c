# start-up bench

import sys
from pathlib import Path

import numpy as np
from spicelib.raw.raw_classes import SpiceReadException

from cupll import ngspice
from cupll.measure import crossings, read_raw

LOG_NAME = "run.log"
RAMP_RAW = "startup_ramp.raw"
STEADY_RAW = "startup_steady.raw"
SIGNALS = {"vswing": "v(vswing)", "flf": "v(xvtoi.flf)"}
BYPASSES = {"vswing": "v(xbias.bypass)", "flf": "v(xvtoi.bypass)"}
DECK_VALUES = ["ramp_vswing_dc", "ramp_flf_dc", "steady_vswing_dc", "steady_flf_dc"]
BAND = 0.01

# The supply counts as up once it is within this share of its last value.
SUPPLY_TOLERANCE = 1e-4

# The first en window ends this long before en falls, because the bias block pulls vswing down within a
# few ns of the fall.
FALL_GUARD = 1e-9


def _waveform(t, values):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != values.size:
        raise ValueError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, values


def settle_time(t, values, final, reference, stop, band=BAND):
    """Time from reference until values come within band (a share) of final and stay there up to stop.

    A waveform that is already inside at the reference gives 0. One that is outside at stop has no
    settling time, and raises ValueError.
    """
    t, values = _waveform(t, values)
    if not np.isfinite(final) or final == 0:
        raise ValueError("the settled value must be finite and nonzero")
    if not (t[0] <= reference < stop <= t[-1]):
        raise ValueError(f"window {reference} to {stop} lies outside the waveform")
    limit = band * abs(final)
    error = np.abs(values - final)

    # Judge the samples inside the window, with the window's ends interpolated
    inside = (t > reference) & (t < stop)
    times = np.concatenate(([reference], t[inside], [stop]))
    errors = np.concatenate(([np.interp(reference, t, error)], error[inside], [np.interp(stop, t, error)]))
    if errors[-1] > limit:
        raise ValueError(f"the waveform is {errors[-1] / abs(final) * 100:.2f}% from its settled value "
                         f"at the end of its window")
    outside = np.nonzero(errors > limit)[0]
    if outside.size == 0:
        return 0.0

    # Interpolate the last entry into the band
    last = outside[-1]
    fraction = (errors[last] - limit) / (errors[last] - errors[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - reference)


def supply_up(t, supply):
    """First time at which the supply comes within SUPPLY_TOLERANCE of its last value and stays there."""
    t, supply = _waveform(t, supply)
    final = supply[-1]
    if final <= 0:
        raise ValueError("the supply does not end above 0 V")
    low = np.nonzero(supply < final * (1 - SUPPLY_TOLERANCE))[0]
    if low.size == 0:
        raise ValueError("the supply is up from the first point, so no ramp is seen")
    if low[-1] + 1 >= t.size - 1:
        raise ValueError("the supply reaches its last value only at the end of the record")
    return float(t[low[-1] + 1])


def enable_windows(t, enable, vdd):
    """(first rise, fall) and (second rise, end of record) of en, from its crossings of half the supply,
    with the first window ended FALL_GUARD before the fall."""
    t, enable = _waveform(t, enable)
    rises = crossings(t, enable, vdd / 2, "rise")
    falls = crossings(t, enable, vdd / 2, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError(f"en must rise, fall and rise again; it rises {rises.size} and falls "
                         f"{falls.size} times")
    return (float(rises[0]), float(falls[0]) - FALL_GUARD), (float(rises[1]), float(t[-1]))


def bypass_open(t, gate, vdd, reference, stop):
    """First time after reference at which a bypass gate falls through half the supply, or None."""
    falls = crossings(t, gate, vdd / 2, "fall")
    falls = falls[(falls > reference) & (falls < stop)]
    return float(falls[0] - reference) if falls.size else None


def worst(times):
    """Name and value of the longest settling time of a {name: seconds} map."""
    if not times:
        raise ValueError("no settling times to compare")
    name = max(times, key=times.get)
    return name, times[name]


def _read(folder, name, traces):
    try:
        return read_raw(folder / name, traces)
    except SpiceReadException as error:
        raise ValueError(f"raw file {folder / name} is garbled: {error}") from None


def judge_run(folder, vdd, corner):
    """Print the settling times of both runs of the deck in folder and the worst of them."""
    values = ngspice.printed((folder / LOG_NAME).read_text(errors="replace"), DECK_VALUES)
    traces = list(SIGNALS.values()) + list(BYPASSES.values())
    ramp = _read(folder, RAMP_RAW, ["v(vdd)"] + traces)
    steady = _read(folder, STEADY_RAW, ["v(en)"] + traces)

    # Build the three cases
    up = supply_up(ramp["time"], ramp["v(vdd)"])
    late, restart = enable_windows(steady["time"], steady["v(en)"], vdd)
    cases = {"ramp": (ramp, "ramp", (up, float(ramp["time"][-1]))),
             "late": (steady, "steady", late),
             "restart": (steady, "steady", restart)}
    print(f"startup bench at {corner}: supply up at {up * 1e6:.3f} us, en rises at {late[0] * 1e6:.3f} "
          f"and {restart[0] * 1e6:.3f} us")

    # Time each signal in each case
    times = {}
    for case, (wave, run, (reference, stop)) in cases.items():
        for signal, trace in SIGNALS.items():
            final = values[f"{run}_{signal}_dc"]
            name = f"{case}_{signal}_settle_us"
            times[name] = settle_time(wave["time"], wave[trace], final, reference, stop)
            held = float(np.interp(stop, wave["time"], wave[trace])) / final - 1
            opened = bypass_open(wave["time"], wave[BYPASSES[signal]], vdd, reference, stop)
            opened_text = "still closed" if opened is None else f"opens {opened * 1e6:.3f} us after"
            print(f"{case}: {signal} settled {final:.5f} V, within 1% {times[name] * 1e6:.3f} us after the "
                  f"reference, {held * 100:+.3f}% at the end, bypass {opened_text}")
            print(f"{name} = {times[name] * 1e6:.4f}")

    name, longest = worst(times)
    print(f"worst case {name}")
    print(f"settle_us = {longest * 1e6:.4f}")


def main():
    return ngspice.post_main("startup", judge_run)


if __name__ == "__main__":
    sys.exit(main())
