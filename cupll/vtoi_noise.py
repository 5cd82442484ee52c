# control path noise

import os
import re
import sys
from pathlib import Path

import numpy as np

from cupll import ngspice

RAW_NAME = "vtoi_noise.raw"
LOG_NAME = "run.log"
TARGET = 3.75e9
WHITE_BAND = (1e6, 10e6)
SUM_TOLERANCE = 0.02
RING_VALUES = ["tune_first", "freq_first", "tune_second", "freq_second", "ring_kvco", "ring_gain",
               "lock_tune", "lock_tail", "tail_dc", "vtune_dc"]

# Source groups, first match wins
GROUPS = [
    ("switch", re.compile(r"^n\.xpreset\.nsloop_[np]$")),
    ("preset", re.compile(r"^[nr]\.xpreset\.")),
    ("bias", re.compile(r"^[nr]\.xbias\.")),
    ("vtoi", re.compile(r"^[nr]\.xvtoi\.")),
    ("r1", re.compile(r"^r\.xfilter\.r1$")),
    ("tails", re.compile(r"^ntail\d+$")),
]
CONTROL_PATH = ["bias", "vtoi", "r1", "switch", "preset"]


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.match(device):
            return name
    return "other"


def frequency_noise(current_density, gain):
    """Hz/sqrt(Hz) from a tail current noise in A/sqrt(Hz) and df/dI in Hz/A."""
    current_density = np.asarray(current_density, dtype=float)
    if not np.all(np.isfinite(current_density)) or np.any(current_density < 0):
        raise ValueError("current noise must be finite and not negative")
    if not np.isfinite(gain) or gain == 0:
        raise ValueError(f"ring gain {gain} is not usable")
    return current_density * abs(gain)


def band_level(freq, density, low, high):
    """Root of the mean power density over the points from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points between {low:g} and {high:g} Hz")
    return float(np.sqrt(np.mean(density[inside] ** 2)))


def flicker_corner(freq, flicker, white):
    """Highest frequency at which the flicker density falls to the white one, log-interpolated."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(flicker, dtype=float) ** 2 / np.maximum(np.asarray(white, dtype=float) ** 2, 1e-300)
    above = np.nonzero(ratio >= 1)[0]
    if above.size == 0:
        raise ValueError(f"flicker noise stays under the white noise from {freq[0]:g} Hz")
    index = above[-1]
    if index == freq.size - 1:
        raise ValueError(f"flicker noise exceeds the white noise up to {freq[-1]:g} Hz")
    x0, x1 = np.log(freq[index]), np.log(freq[index + 1])
    y0, y1 = np.log(ratio[index]), np.log(ratio[index + 1])
    return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0)))


def read_raw_vectors(raw_path):
    """{name: values} of a real ngspice raw file, binary or ascii.

    BSIM-CMG names some noise generators twice, which other raw readers refuse, so the first vector
    of a repeated name is kept.
    """
    data = Path(raw_path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{raw_path} ends inside its header")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 2 or fields[0] != str(len(names)):
                    raise ValueError(f"{raw_path} has a garbled variable list")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "real" not in header.get("flags", "").lower():
        raise ValueError(f"{raw_path} is not a real-valued table")
    points = int(header["no. points"])
    count = len(names)
    if key == "binary":
        size = count * points * 8
        if len(data) - position < size:
            raise ValueError(f"{raw_path} holds {len(data) - position} of its {size} data bytes")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        numbers = data[position:].decode("ascii", errors="replace").split()
        if len(numbers) < points * (count + 1):
            raise ValueError(f"{raw_path} holds too few values")
        table = np.array(numbers[:points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index].copy())
    return vectors


def read_table(raw_path):
    """Frequency, total output density and {device: (total, flicker)} from a noise raw file."""
    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise FileNotFoundError(f"noise table {raw_path} does not exist")
    try:
        traces = read_raw_vectors(raw_path)
    except (KeyError, ValueError, IndexError) as error:
        raise ValueError(f"noise table {raw_path} cannot be read: {error}") from error

    def wave(bare):
        values = traces[bare]
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"{bare} in {raw_path} is not a finite density")
        return values

    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in traces:
            raise ValueError(f"{raw_path} holds no {needed}, so it is not a noise spectrum")
    freq = wave("frequency")
    if freq.size < 10 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"frequency axis of {raw_path} is not a rising sweep")
    total = wave("onoise_spectrum")
    referred = wave("inoise_spectrum")

    # Device totals are the vectors that have a flicker generator of their own
    devices = {}
    for bare in traces:
        if bare.startswith("onoise_") and bare.endswith("_1overf"):
            device = bare[len("onoise_"):-len("_1overf")]
            if f"onoise_{device}" in traces:
                devices[device] = (wave(f"onoise_{device}"), wave(bare))
    if not devices:
        raise ValueError(f"{raw_path} holds no noise contributions by device")
    for values in [total, referred] + [part for pair in devices.values() for part in pair]:
        if values.size != freq.size:
            raise ValueError(f"a vector of {raw_path} does not match the frequency axis")

    # The parts must add up to the total
    summed = np.sum([pair[0] ** 2 for pair in devices.values()], axis=0)
    error = np.max(np.abs(summed / np.maximum(total ** 2, 1e-300) - 1))
    if error > SUM_TOLERANCE:
        raise ValueError(f"device contributions of {raw_path} miss the total by {100 * error:.1f}%")
    return freq, total, referred, devices


def grouped(devices):
    """Power densities (A^2/Hz) per group, total and flicker part."""
    groups = {}
    for device, (total, flicker) in devices.items():
        group = group_of(device)
        power, flick = groups.get(group, (0.0, 0.0))
        groups[group] = (power + total ** 2, flick + np.minimum(flicker ** 2, total ** 2))
    return groups


def summarize(freq, referred, devices, ring):
    gain = ring["ring_gain"]
    groups = grouped(devices)
    zero = np.zeros_like(freq)
    control = sum((groups.get(name, (zero, zero))[0] for name in CONTROL_PATH), zero)
    control_flicker = sum((groups.get(name, (zero, zero))[1] for name in CONTROL_PATH), zero)
    control_white = control - control_flicker
    low, high = WHITE_BAND

    figures = {}
    figures["control_white_hz"] = band_level(freq, frequency_noise(np.sqrt(control), gain), low, high)
    figures["control_thermal_hz"] = band_level(freq, frequency_noise(np.sqrt(control_white), gain), low, high)
    without_r1 = control - groups.get("r1", (zero, zero))[0]
    figures["control_without_r1_hz"] = band_level(freq, frequency_noise(np.sqrt(np.maximum(without_r1, 0)), gain),
                                                  low, high)
    figures["control_1mhz_hz"] = float(np.interp(np.log(1e6), np.log(freq), frequency_noise(np.sqrt(control), gain)))
    figures["control_10khz_hz"] = float(np.interp(np.log(1e4), np.log(freq), frequency_noise(np.sqrt(control), gain)))
    figures["flicker_corner_hz"] = flicker_corner(freq, np.sqrt(control_flicker), np.sqrt(control_white))
    figures["vctrl_referred_hz"] = band_level(freq, referred * abs(ring["ring_kvco"]), low, high)
    band_power = band_level(freq, np.sqrt(control), low, high) ** 2
    for name in CONTROL_PATH:
        power = groups.get(name, (zero, zero))[0]
        figures[f"share_{name}_pct"] = 100 * band_level(freq, np.sqrt(power), low, high) ** 2 / band_power
    for name in ("tails", "other"):
        power = groups.get(name, (zero, zero))[0]
        figures[f"{name}_white_hz"] = band_level(freq, frequency_noise(np.sqrt(power), gain), low, high)
    return figures


def ring_values(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FileNotFoundError(f"deck log {log_path} does not exist")
    values = ngspice.printed(log_path.read_text(errors="replace"), RING_VALUES)
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} in {log_path} is not finite")

    # The two ring runs must sit near the target on a rising curve
    for name in ("freq_first", "freq_second"):
        if abs(values[name] / TARGET - 1) > 0.2:
            raise ValueError(f"{name} = {values[name]:.4g} Hz is over 20% from {TARGET:.4g} Hz, so the band is wrong")
    if values["ring_kvco"] <= 0 or values["ring_gain"] <= 0:
        raise ValueError("the ring frequency does not rise with vtune and tail current")
    nearest = min(abs(values["lock_tune"] - values[name]) for name in ("tune_first", "tune_second"))
    if nearest > 0.02:
        raise ValueError(f"lock point {values['lock_tune']:.4f} V is {1e3 * nearest:.0f} mV from both ring runs")
    if abs(values["vtune_dc"] - values["lock_tune"]) > 2e-3:
        raise ValueError(f"vtune sits at {values['vtune_dc']:.4f} V in the noise run, not at the lock point")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("vtoi noise: SIGNOFF_DIR is not set; run it through signoff sim")
    folder = Path(folder)
    print(f"vtoi noise: reading {folder / LOG_NAME} and {folder / RAW_NAME}")
    ring = ring_values(folder / LOG_NAME)
    print(f"  lock point {ring['lock_tune']:.4f} V, K_VCO {ring['ring_kvco'] / 1e6:.0f} MHz/V, "
          f"df/dI {ring['ring_gain'] / 1e12:.3f} MHz/uA")
    freq, total, referred, devices = read_table(folder / RAW_NAME)
    print(f"  {len(devices)} noise sources over {freq[0]:g} to {freq[-1]:g} Hz")
    figures = summarize(freq, referred, devices, ring)
    figures["cpu_minutes"] = ngspice.analysis_minutes((folder / LOG_NAME).read_text(errors="replace"), 1)

    # List the largest control path devices in the white band
    low, high = WHITE_BAND
    levels = {device: band_level(freq, frequency_noise(pair[0], ring["ring_gain"]), low, high)
              for device, pair in devices.items() if group_of(device) in CONTROL_PATH}
    for device in sorted(levels, key=levels.get, reverse=True)[:10]:
        print(f"  {device:32s} {group_of(device):7s} {levels[device]:8.1f} Hz/sqrt(Hz)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"vtoi noise failed: {error}", file=sys.stderr)
        sys.exit(1)
