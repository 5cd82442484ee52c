# control path frequency noise

import os
import re
import sys
from pathlib import Path

import numpy as np

from cupll import ngspice

LOG_NAME = "run.log"
RAW_NAMES = {"both": "vtoi_noise.raw", "tail": "vtoi_noise_tail.raw", "vload": "vtoi_noise_vload.raw"}
TARGET = 3.75e9
WHITE_BAND = (1e6, 10e6)
GAIN_POINT = 1e6
KVCO_TOLERANCE = 0.2
SUM_TOLERANCE = 0.02
GAIN_TOLERANCE = 1e-6
LEAST_STEP = 2e-3
SHOWN_OTHER = 0.01
RING_VALUES = ["tune_first", "vtail_first", "vload_first", "freq_first", "tail_first",
               "tune_second", "vtail_second", "vload_second", "freq_second", "tail_second",
               "ring_kvco", "lock_tune", "vtail_lock", "vload_lock",
               "freq_lock", "tail_lock", "node_lock", "output_lock",
               "freq_tail_step", "tail_tail_step", "freq_load_step", "tail_load_step",
               "tail_step", "load_step", "gain_tail", "gain_load", "tail_dc", "vtune_dc"]

# Source groups, first match wins
# A device below xvtoi is placed by the role that one of its instance or device names begins
# with, so units of a rebuilt V-to-I keep their group. A name that no pattern knows falls into
# other, which counts against the control path and is listed.
INSIDE_VTOI = r"^[nr]\.xvtoi\.(?:[^.]+\.)*?[nrx]"
GROUPS = [
    ("switch", re.compile(r"^n\.xpreset\.(?:[^.]+\.)*?[nx]sloop")),
    ("preset", re.compile(r"^[nr]\.xpreset\.")),
    ("bias", re.compile(r"^[nr]\.xbias\.")),
    ("vtoi_swing", re.compile(INSIDE_VTOI + r"(?:rep|amp|swing)")),
    ("vtoi_input", re.compile(INSIDE_VTOI + r"(?:in|input|deg|diode)(?![a-z])")),
    ("vtoi_fixed", re.compile(INSIDE_VTOI + r"(?:ib|floor|pre|fl|alive|timer|by)(?![a-z])")),
    ("r1", re.compile(r"^r\.xfilter\.r1$")),
    ("tails", re.compile(r"^n\.xtail_unit\d+\.")),
    ("loads", re.compile(r"^n\.xload_unit\d+\.")),
]
RING_UNITS = ["tails", "loads"]
CONTROL_PATH = ["bias", "vtoi_input", "vtoi_swing", "vtoi_fixed", "preset", "switch", "r1", "other"]
ALL_GROUPS = CONTROL_PATH + RING_UNITS


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.match(device):
            return name
    return "other"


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


def path_correlation(both, tail, vload):
    """Correlation coefficient of the two paths from the powers of each alone and of their sum."""
    if tail <= 0 or vload <= 0:
        raise ValueError("a path without noise has no correlation with the other")
    value = (both - tail - vload) / (2 * np.sqrt(tail * vload))
    if abs(value) > 1 + SUM_TOLERANCE:
        raise ValueError(f"the paths give a correlation of {value:.3f}, so the three noise runs disagree")
    return float(value)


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
    """Frequency, total output density, input-referred density and {device: (total, flicker)}."""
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

    # Take device totals from the vectors that have a flicker generator of their own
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

    # Check that the parts add up to the total
    summed = np.sum([pair[0] ** 2 for pair in devices.values()], axis=0)
    error = np.max(np.abs(summed / np.maximum(total ** 2, 1e-300) - 1))
    if error > SUM_TOLERANCE:
        raise ValueError(f"device contributions of {raw_path} miss the total by {100 * error:.1f}%")
    return freq, total, referred, devices


def grouped(devices):
    """Power densities per group, total and flicker part."""
    groups = {}
    for device, (total, flicker) in devices.items():
        group = group_of(device)
        power, flick = groups.get(group, (0.0, 0.0))
        groups[group] = (power + total ** 2, flick + np.minimum(flicker ** 2, total ** 2))
    return groups


def group_power(groups, names, freq, part=0):
    zero = np.zeros_like(freq)
    return sum((groups.get(name, (zero, zero))[part] for name in names), zero)


def white_level(freq, power):
    low, high = WHITE_BAND
    return band_level(freq, np.sqrt(np.maximum(power, 0)), low, high)


def summarize(tables, ring):
    """Figures from the noise tables of both paths, the tail path alone and the vload path alone."""
    freq, total, referred, devices = tables["both"]
    groups = grouped(devices)
    control = group_power(groups, CONTROL_PATH, freq)
    control_flicker = group_power(groups, CONTROL_PATH, freq, part=1)

    figures = {}
    figures["control_white_hz"] = white_level(freq, control)
    figures["control_thermal_hz"] = white_level(freq, control - control_flicker)
    figures["control_10khz_hz"] = float(np.interp(np.log(1e4), np.log(freq), np.sqrt(control)))
    figures["flicker_corner_hz"] = flicker_corner(freq, np.sqrt(control_flicker), np.sqrt(control - control_flicker))

    # Each path alone over the same groups
    for path in ("tail", "vload"):
        path_freq, _, _, path_devices = tables[path]
        if path_freq.size != freq.size or np.any(np.abs(path_freq / freq - 1) > 1e-9):
            raise ValueError(f"the {path} path's table has another frequency axis")
        figures[f"{path}_path_white_hz"] = white_level(freq, group_power(grouped(path_devices), CONTROL_PATH, freq))
    figures["path_correlation"] = path_correlation(figures["control_white_hz"] ** 2,
                                                   figures["tail_path_white_hz"] ** 2,
                                                   figures["vload_path_white_hz"] ** 2)

    # Shares of the whole output, ring units included
    whole = white_level(freq, group_power(groups, ALL_GROUPS, freq)) ** 2
    if whole <= 0:
        raise ValueError("the output carries no noise from 1 to 10 MHz")
    for name in ALL_GROUPS:
        figures[f"share_{name}_pct"] = 100 * white_level(freq, group_power(groups, [name], freq)) ** 2 / whole
    figures["ring_units_white_hz"] = white_level(freq, group_power(groups, RING_UNITS, freq))
    figures["other_white_hz"] = white_level(freq, group_power(groups, ["other"], freq))

    # Small-signal gain from vctrl against the ring runs' K_VCO
    ratio = np.interp(np.log(GAIN_POINT), np.log(freq), total / np.maximum(referred, 1e-300))
    figures["kvco_agreement"] = float(ratio / ring["ring_kvco"])
    if abs(figures["kvco_agreement"] - 1) > KVCO_TOLERANCE:
        raise ValueError(f"vctrl reaches the output with {ratio / 1e9:.4g} GHz/V, but the ring runs give "
                         f"{ring['ring_kvco'] / 1e9:.4g} GHz/V, so a gain is wrong")
    return figures


def ring_values(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FileNotFoundError(f"deck log {log_path} does not exist")
    values = ngspice.printed(log_path.read_text(errors="replace"), RING_VALUES)
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} in {log_path} is not finite")

    # Check that the ring runs sit near the target on a rising curve
    for name in ("freq_first", "freq_second"):
        if abs(values[name] / TARGET - 1) > 0.2:
            raise ValueError(f"{name} = {values[name]:.4g} Hz is over 20% from {TARGET:.4g} Hz, so the band is wrong")
    if values["ring_kvco"] <= 0:
        raise ValueError("the ring frequency does not rise with vtune")
    nearest = min(abs(values["lock_tune"] - values[name]) for name in ("tune_first", "tune_second"))
    if nearest > 0.02:
        raise ValueError(f"lock point {values['lock_tune']:.4f} V is {1e3 * nearest:.0f} mV from both ring runs")
    if abs(values["freq_lock"] / TARGET - 1) > 0.01:
        raise ValueError(f"the ring runs at {values['freq_lock']:.4g} Hz at the lock point, not at {TARGET:.4g} Hz")
    if abs(values["vtune_dc"] - values["lock_tune"]) > 2e-3:
        raise ValueError(f"vtune sits at {values['vtune_dc']:.4f} V in the noise run, not at the lock point")
    if abs(values["tail_dc"] / values["tail_lock"] - 1) > 0.03:
        raise ValueError(f"the tail units carry {values['tail_dc']:.4g} A in the noise run against "
                         f"{values['tail_lock']:.4g} A in the ring")

    # Recompute the gains from the step runs
    values.update(step_gains(values))
    return values


def step_gains(values):
    """df/dI_tail at fixed vload and df/dvload at fixed tail current from the three lock point runs."""
    base_freq, base_tail = values["freq_lock"], values["tail_lock"]
    for name in ("freq_tail_step", "freq_load_step"):
        if abs(values[name] / base_freq - 1) < LEAST_STEP:
            raise ValueError(f"{name} moves the ring by less than {100 * LEAST_STEP:g}%, too little to measure")
    if abs(values["tail_tail_step"] / base_tail - 1) < LEAST_STEP:
        raise ValueError("the vtail step moves the tail current by too little to measure")
    if values["load_step"] == 0:
        raise ValueError("the vload step is zero")
    gain_tail = (values["freq_tail_step"] - base_freq) / (values["tail_tail_step"] - base_tail)
    gain_load = (values["freq_load_step"] - base_freq
                 - gain_tail * (values["tail_load_step"] - base_tail)) / values["load_step"]
    for name, value in (("gain_tail", gain_tail), ("gain_load", gain_load)):
        if abs(values[name] / value - 1) > GAIN_TOLERANCE:
            raise ValueError(f"the deck used {name} = {values[name]:.6g}, but its ring runs give {value:.6g}")
    return {"gain_tail": gain_tail, "gain_load": gain_load}


def main():
    start = ngspice.cpu_minutes()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("vtoi noise: SIGNOFF_DIR is not set; run it through signoff sim")
    folder = Path(folder)
    print(f"vtoi noise: reading {folder / LOG_NAME} and the noise tables in {folder}", flush=True)
    log_text = (folder / LOG_NAME).read_text(errors="replace") if (folder / LOG_NAME).is_file() else ""
    ring = ring_values(folder / LOG_NAME)
    print(f"  lock point {ring['lock_tune']:.4f} V at {ring['freq_lock'] / 1e9:.4f} GHz, "
          f"K_VCO {ring['ring_kvco'] / 1e9:.2f} GHz/V", flush=True)
    print(f"  df/dI_tail {ring['gain_tail'] / 1e12:+.3f} MHz/uA at fixed vload, "
          f"df/dvload {ring['gain_load'] / 1e9:+.2f} GHz/V at fixed tail current", flush=True)

    tables = {}
    for path, name in RAW_NAMES.items():
        tables[path] = read_table(folder / name)
        print(f"  {path}: {len(tables[path][3])} noise sources over {tables[path][0][0]:g} "
              f"to {tables[path][0][-1]:g} Hz", flush=True)
    figures = summarize(tables, ring)

    # List the largest control path sources and every audible unknown one
    freq, _, _, devices = tables["both"]
    levels = {device: white_level(freq, pair[0] ** 2) for device, pair in devices.items()}
    control = [device for device in levels if group_of(device) in CONTROL_PATH and group_of(device) != "other"]
    for device in sorted(control, key=levels.get, reverse=True)[:12]:
        print(f"  {device:36s} {group_of(device):10s} {levels[device]:8.2f} Hz/sqrt(Hz)")
    unknown = [device for device in devices if group_of(device) == "other"]
    audible = [device for device in unknown if levels[device] >= SHOWN_OTHER]
    for device in sorted(audible, key=levels.get, reverse=True):
        print(f"  other source {device:36s} {levels[device]:8.2f} Hz/sqrt(Hz)")
    print(f"  {len(unknown) - len(audible)} other sources under {SHOWN_OTHER} Hz/sqrt(Hz)")

    figures.update({
        "lock_tune_v": ring["lock_tune"],
        "freq_lock_ghz": ring["freq_lock"] / 1e9,
        "ring_kvco_ghz_per_v": ring["ring_kvco"] / 1e9,
        "gain_tail_mhz_per_ua": ring["gain_tail"] / 1e12,
        "gain_load_ghz_per_v": ring["gain_load"] / 1e9,
        "vtail_lock_v": ring["vtail_lock"],
        "vload_lock_v": ring["vload_lock"],
        "tail_lock_ma": ring["tail_lock"] * 1e3,
    })
    figures["cpu_minutes"] = ngspice.analysis_minutes(log_text, 1) + ngspice.cpu_minutes() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"vtoi noise failed: {error}", file=sys.stderr)
        sys.exit(1)
