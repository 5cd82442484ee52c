# control path frequency noise

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cupll import ngspice

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.sp"
WORKERS = int(os.environ.get("CUPLL_WORKERS", "2"))

RAW_NAMES = {"both": "vtoi_noise.raw", "tail": "vtoi_noise_tail.raw", "vload": "vtoi_noise_vload.raw"}
NOISE_NAME = "noise"
TARGET = 3.75e9
FIRST_TUNE = 0.30
GUESS_GAIN = 20e9
SECOND_STEP = (0.01, 0.04)
TAIL_STEP = 2e-3
LOAD_STEP = 1e-3
PERIODS = 8
SETTLE = 6e-9
STOP = 9.5e-9
STEP_LIMIT = 4e-12
WHITE_BAND = (1e6, 10e6)
GAIN_POINT = 1e6
KVCO_TOLERANCE = 0.2
SUM_TOLERANCE = 0.02
LEAST_STEP = 2e-3
SHOWN_OTHER = 0.01
STEP_RUNS = {
    "vtail_low": (-TAIL_STEP, 0.0), "vtail_high": (TAIL_STEP, 0.0),
    "vload_low": (0.0, -LOAD_STEP), "vload_high": (0.0, LOAD_STEP),
}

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
    ("tails", re.compile(r"^[nr]\.xtail_unit\d+\.")),
    ("loads", re.compile(r"^[nr]\.xload_unit\d+\.")),
]
RING_UNITS = ["tails", "loads"]
CONTROL_PATH = ["bias", "vtoi_input", "vtoi_swing", "vtoi_fixed", "preset", "switch", "r1", "other"]
ALL_GROUPS = CONTROL_PATH + RING_UNITS

# Band of the 3.75 GHz point
# Band 1 at tt, 0 at ss and 3 at ff, as in the presets of the loop bench. The corners are told
# apart by res_scale, which is 1.0, 1.15 and 0.85.
BAND_BITS = [
    ".param bit0 = {res_scale > 1.05 ? 0 : 1}",
    ".param bit1 = {res_scale < 0.95 ? 1 : 0}",
]


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.match(device):
            return name
    return "other"


def control_path(tune, drain=0.28, outputs=0.15, gain_tail=0.0, gain_load=0.0):
    """Control path at vctrl = tune, loaded by the ring's tail and load units, and the frequency node."""
    lines = [
        "* control path",
        "* The idle pump feeds the preset's string and holds a vctrl node of its own, so its devices",
        "* stay out of the control path's noise.",
        "vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd ib ib_cp vswing bias",
        "Xcp vdd 0 0 vdd 0 vdd 0 0 0 0 ib_cp vctrl_cp ib_pre chargepump",
        "vctrl_cp vctrl_cp 0 0.30",
        "Xpreset vdd 0 ib_pre vctrl 0 0 0 vdd 0 vtune preset",
        "Xvtoi vdd 0 vtune ib vswing vtail vload vtoi",
    ]
    lines += [f"Cbetween_{net} {net} 0 {{4*wire_cap}}"
              for net in ("ib", "ib_cp", "ib_pre", "vswing", "vctrl", "vtune", "vtail", "vload")]
    lines += [
        "",
        "* loop filter on a driven ground",
        "* The filter's ground carries the noise input, so inoise is referred to vctrl. Lfeed sets the",
        "* dc level of vctrl without noise, and it opens above 1 Hz against C1.",
        "Xfilter vctrl filter_ground loopfilter",
        "vin filter_ground 0 dc 0 ac 1",
        "Lfeed vctrl feed 1e9",
        f"vfeed feed 0 {tune:.9g}",
        "",
        "* ring tail units, drains at the ring's mean tail node",
    ]
    lines += [f"Xtail_unit{unit} vdd vtail tails ring_tail_unit" for unit in range(1, 41)]
    lines += [f"vdrain tails 0 {drain:.9g}", "", "* ring load units, drains at the ring's mean output level"]
    lines += [f"Xload_unit{unit} outputs vload 0 ring_load_unit" for unit in range(1, 41)]
    lines += [
        f"voutputs outputs 0 {outputs:.9g}",
        "",
        "* frequency deviation in Hz",
        "Hsense tail_current 0 vdrain 1",
        f"Etail_path tail_path 0 tail_current 0 {gain_tail:.12g}",
        f"Evload_path freq tail_path vload 0 {gain_load:.12g}",
    ]
    return lines


def levels_deck(tune):
    lines = ["* control levels", ngspice.header_and_netlist(), ".options sparse", ""]
    lines += control_path(tune)
    lines += [".control", "op", "let vtail_dc = v(vtail)", "let vload_dc = v(vload)", "let vtune_dc = v(vtune)",
              "print vtail_dc vload_dc vtune_dc", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(vtail, vload):
    """The ring with vtail and vload held by sources, run for eight periods after SETTLE."""
    lines = ["* held ring", ngspice.header_and_netlist(), f".include {RING}", ""] + BAND_BITS + [
        "vring ringvdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        f"vtail_held htail 0 {vtail:.9g}",
        f"vload_held hload 0 {vload:.9g}",
        "Xring ringvdd 0 htail hload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
        "vb0 b0 0 {bit0*vdd}",
        "vb1 b1 0 {bit1*vdd}",
        "vb2 b2 0 0",
    ]
    for stage in range(1, 6):
        lines.append(f"Xtap{stage} aux 0 o{stage}p o{stage}n cml2cmos_tap")
        lines += [f"Cbetween_o{stage}{side} o{stage}{side} 0 {{4*wire_cap}}" for side in "pn"]
    lines += [
        "ikick_p 0 o1p pwl(0 0 5p 100u 25p 100u 30p 0)",
        "ikick_n o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)",
        "Ediff3 diff3 0 o3p o3n 1",
        ".control",
        f"tran 1p {STOP:g} 0 {STEP_LIMIT:g}",
        f"meas tran start when v(diff3)=0 rise=1 td={SETTLE:g}",
        f"meas tran stop when v(diff3)=0 rise={PERIODS + 1} td={SETTLE:g}",
        "meas tran current avg i(vring) from=$&start to=$&stop",
        "meas tran node avg v(xring.x1.s) from=$&start to=$&stop",
        "meas tran output avg v(o1p) from=$&start to=$&stop",
        f"let ring_freq = {PERIODS} / (stop - start)",
        "let ring_tail = -current",
        "let ring_node = node",
        "let ring_output = output",
        "print ring_freq ring_tail ring_node ring_output",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(lock):
    """Three .noise runs of the frequency node at the lock point: both paths, the tail path, the vload path."""
    lines = ["* control path frequency noise", ngspice.header_and_netlist(), ".options sparse", ""]
    lines += control_path(lock["lock_tune"], lock["node_lock"], lock["output_lock"],
                          lock["gain_tail"], lock["gain_load"])
    sweep = "noise v(freq) vin dec 20 100 1g 1"
    lines += [
        ".control",
        "op",
        "let tail_dc = i(vdrain)",
        "let vtune_dc = v(vtune)",
        "print tail_dc vtune_dc",
        sweep, "setplot previous", f"write {RAW_NAMES['both']}",
        "alter evload_path gain = 0",
        sweep, "setplot previous", f"write {RAW_NAMES['tail']}",
        "alter etail_path gain = 0",
        f"alter evload_path gain = {lock['gain_load']:.12g}",
        sweep, "setplot previous", f"write {RAW_NAMES['vload']}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels_at(folder, name, tune):
    log_text, _ = ngspice.run(levels_deck(tune), folder, name, timeout_minutes=5)
    values = finite(ngspice.printed(log_text, ["vtail_dc", "vload_dc", "vtune_dc"]), name)
    if abs(values["vtune_dc"] - tune) > 2e-3:
        raise ValueError(f"{name}: vtune sits at {values['vtune_dc']:.4f} V, not at {tune:.4f} V")
    return values["vtail_dc"], values["vload_dc"]


def ring_run(folder, name, vtail, vload):
    log_text, _ = ngspice.run(ring_deck(vtail, vload), folder, name, timeout_minutes=10)
    values = ring_values(log_text, name)
    print(f"  {name}: vtail {vtail:.5f} V, vload {vload:.5f} V, {values['freq'] / 1e9:.4f} GHz, "
          f"{1e3 * values['tail']:.4f} mA", flush=True)
    return values


def finite(values, name):
    for key, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{key} of {name} is not finite")
    return values


def ring_values(log_text, name):
    values = ngspice.printed(log_text, ["ring_freq", "ring_tail", "ring_node", "ring_output"])
    values = finite({key[len("ring_"):]: value for key, value in values.items()}, name)
    if abs(values["freq"] / TARGET - 1) > 0.2:
        raise ValueError(f"{name} runs at {values['freq']:.4g} Hz, over 20% from {TARGET:.4g} Hz, "
                         "so the band is wrong")
    if values["tail"] <= 0:
        raise ValueError(f"{name} draws no tail current")
    return values


def second_tune(freq_first):
    """vtune of the second ring run, 10 to 40 mV from the first toward the target."""
    step = (TARGET - freq_first) / GUESS_GAIN
    low, high = SECOND_STEP
    return FIRST_TUNE + np.sign(step) * min(max(abs(step), low), high)


def lock_point(first, second):
    """K_VCO and the lock point's vtune from the line through two ring runs, as (tune, values)."""
    (tune_first, run_first), (tune_second, run_second) = first, second
    kvco = (run_second["freq"] - run_first["freq"]) / (tune_second - tune_first)
    if not np.isfinite(kvco) or kvco <= 0:
        raise ValueError("the ring frequency does not rise with vtune")
    lock_tune = tune_first + (TARGET - run_first["freq"]) / kvco
    nearest = min(abs(lock_tune - tune_first), abs(lock_tune - tune_second))
    if nearest > 0.02:
        raise ValueError(f"lock point {lock_tune:.4f} V is {1e3 * nearest:.0f} mV from both ring runs")
    return kvco, lock_tune


def step_gains(runs, load_step=LOAD_STEP):
    """K_t at fixed vload and K_v at fixed tail current, central differences of the four step runs.

    The lock point's frequency, tail current, tail node and output level are the runs' means, which
    stand for a run at the lock point's own levels because the steps are symmetric.
    """
    means = {f"{quantity}_lock": float(np.mean([runs[name][quantity] for name in STEP_RUNS]))
             for quantity in ("freq", "tail", "node", "output")}
    freq_change = runs["vtail_low"]["freq"] - runs["vtail_high"]["freq"]
    tail_change = runs["vtail_low"]["tail"] - runs["vtail_high"]["tail"]
    load_change = runs["vload_high"]["freq"] - runs["vload_low"]["freq"]
    if load_step <= 0:
        raise ValueError("the vload step is not positive")
    if min(abs(freq_change), abs(load_change)) < LEAST_STEP * means["freq_lock"]:
        raise ValueError(f"a step moves the ring by less than {100 * LEAST_STEP:g}%, too little to measure")
    if abs(tail_change) < LEAST_STEP * means["tail_lock"]:
        raise ValueError("the vtail steps move the tail current by too little to measure")
    gain_tail = freq_change / tail_change
    tail_drift = runs["vload_high"]["tail"] - runs["vload_low"]["tail"]
    gain_load = (load_change - gain_tail * tail_drift) / (2 * load_step)
    if abs(means["freq_lock"] / TARGET - 1) > 0.01:
        raise ValueError(f"the ring runs at {means['freq_lock']:.4g} Hz at the lock point, not at {TARGET:.4g} Hz")
    return dict(means, gain_tail=gain_tail, gain_load=gain_load)


def noise_values(log_text, ring):
    values = finite(ngspice.printed(log_text, ["tail_dc", "vtune_dc"]), "the noise deck")
    if abs(values["vtune_dc"] - ring["lock_tune"]) > 2e-3:
        raise ValueError(f"vtune sits at {values['vtune_dc']:.4f} V in the noise run, not at the lock point")
    if abs(values["tail_dc"] / ring["tail_lock"] - 1) > 0.03:
        raise ValueError(f"the tail units carry {values['tail_dc']:.4g} A in the noise run against "
                         f"{ring['tail_lock']:.4g} A in the ring")
    return values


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


def measure_gains(folder):
    """Lock point, K_VCO, K_t and K_v from the held ring runs."""
    ring = {}

    # Find the lock point from two runs
    first_levels = levels_at(folder, "levels_first", FIRST_TUNE)
    first = ring_run(folder, "ring_first", *first_levels)
    tune = second_tune(first["freq"])
    second = ring_run(folder, "ring_second", *levels_at(folder, "levels_second", tune))
    ring["ring_kvco"], ring["lock_tune"] = lock_point((FIRST_TUNE, first), (tune, second))
    ring["vtail_lock"], ring["vload_lock"] = levels_at(folder, "levels_lock", ring["lock_tune"])
    print(f"  lock point {ring['lock_tune']:.4f} V, K_VCO {ring['ring_kvco'] / 1e9:.2f} GHz/V, "
          f"vtail {ring['vtail_lock']:.5f} V, vload {ring['vload_lock']:.5f} V", flush=True)

    # Step vtail and vload in turn
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(ring_run, folder, f"ring_{name}", ring["vtail_lock"] + tail,
                                  ring["vload_lock"] + load)
                for name, (tail, load) in STEP_RUNS.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    ring.update(step_gains(runs))
    return ring


def report(folder, ring):
    """Figures from the noise deck's log and tables and the ring runs' values."""
    folder = Path(folder)
    log_path = folder / f"{NOISE_NAME}.log"
    if not log_path.is_file():
        raise FileNotFoundError(f"noise deck log {log_path} does not exist")
    noise_values(log_path.read_text(errors="replace"), ring)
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
    known = [device for device in levels if group_of(device) in CONTROL_PATH and group_of(device) != "other"]
    for device in sorted(known, key=levels.get, reverse=True)[:12]:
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
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder:
        raise SystemExit("vtoi noise: SIGNOFF_DIR is not set; run it through signoff sim")
    folder = Path(folder)
    print(f"vtoi noise at {corner}: ring runs in {folder}", flush=True)
    ring = measure_gains(folder)

    # Run the noise deck at the lock point
    print("  noise runs", flush=True)
    ngspice.run(noise_deck(ring), folder, NOISE_NAME, timeout_minutes=10)
    figures = report(folder, ring)
    figures["cpu_minutes"] = ngspice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"vtoi noise failed: {error}", file=sys.stderr)
        sys.exit(1)
