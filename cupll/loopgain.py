# loop transfer functions

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from cupll import calibration
from cupll.corners import CORNERS


def _positive(value, label, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} must be finite, not {value}")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{label} must be {'non-negative' if allow_zero else 'positive'}, not {value}")


@dataclass(frozen=True)
class Loop:
    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: float
    f_ref: float = 250e6
    delay: float | None = None

    def __post_init__(self):
        for label in ("icp", "r1", "c1", "kvco", "n", "f_ref"):
            _positive(getattr(self, label), label)
        _positive(self.c2, "c2", allow_zero=True)
        if self.delay is None:
            object.__setattr__(self, "delay", 0.5 / self.f_ref)
        _positive(self.delay, "delay", allow_zero=True)

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    @property
    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.r1 + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) / (self.n * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return self.n * gain / (1 + gain)

    def vco_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def crossover(self):
        def log_gain(f):
            return math.log(abs(complex(self.open_loop(f))))

        low, high = 1.0, 1e12
        if log_gain(low) < 0 or log_gain(high) > 0:
            raise ValueError("open-loop gain does not cross unity between 1 Hz and 1 THz")
        return brentq(log_gain, low, high, xtol=1e-9, rtol=1e-12)

    def phase_margin(self):
        f_c = self.crossover()
        omega = 2 * math.pi * f_c

        # Sum the phase terms so that a large delay is not wrapped
        phase = -math.pi + math.atan(omega * self.r1 * self.c1) - omega * self.delay
        if self.c2 > 0:
            phase -= math.atan(omega / (2 * math.pi * self.pole_hz))
        return math.degrees(phase + math.pi)

    def f3db(self):
        f_c = self.crossover()
        reference = abs(complex(self.closed_loop(f_c * 1e-4)))
        threshold = reference / math.sqrt(2)

        # Scan past any peaking for the first fall through the -3 dB level
        grid = np.geomspace(f_c * 1e-3, f_c * 1e3, 6001)
        magnitude = np.abs(self.closed_loop(grid))
        below = np.nonzero(magnitude < threshold)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("closed-loop gain has no -3 dB point near the crossover")
        index = below[0]
        return brentq(lambda f: abs(complex(self.closed_loop(f))) - threshold,
                      grid[index - 1], grid[index], xtol=1e-9, rtol=1e-12)


def size_filter(kvco_hz_per_v, n, f3db_target_hz, icp=60e-6, f_ref=250e6,
                zero_ratio=5.0, pole_ratio=5.0):
    for value, label in ((kvco_hz_per_v, "kvco_hz_per_v"), (n, "n"), (f3db_target_hz, "f3db_target_hz"),
                         (icp, "icp"), (f_ref, "f_ref"), (zero_ratio, "zero_ratio"),
                         (pole_ratio, "pole_ratio")):
        _positive(value, label)
    if zero_ratio <= 1 or pole_ratio <= 1:
        raise ValueError("the zero must lie below and the pole above the crossover")

    def loop_for(f_c):
        omega = 2 * math.pi * f_c
        tau_zero = zero_ratio / omega
        tau_pole = 1 / (pole_ratio * omega)

        # Set the total capacitance for unity gain at f_c
        c_total = (icp * kvco_hz_per_v / (n * omega**2)
                   * math.hypot(1, omega * tau_zero) / math.hypot(1, omega * tau_pole))
        c2 = c_total * tau_pole / tau_zero
        c1 = c_total - c2
        return Loop(icp=icp, r1=tau_zero / c1, c1=c1, c2=c2, kvco=kvco_hz_per_v, n=n, f_ref=f_ref)

    # Solve for the crossover that puts the -3 dB point on target
    def miss(f_c):
        return loop_for(f_c).f3db() - f3db_target_hz

    low, high = f3db_target_hz / 10, f3db_target_hz
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"no crossover between {low:.3g} and {high:.3g} Hz gives {f3db_target_hz:.3g} Hz")
    return loop_for(brentq(miss, low, high, xtol=1e-6, rtol=1e-12))


# Closed-loop limits after pump calibration, and the bandwidth the sizing aims at
BANDWIDTH_LIMITS = (5.6e6, 10.4e6)
PHASE_MARGIN_MIN = 55.0
TARGET_F3DB = math.sqrt(BANDWIDTH_LIMITS[0] * BANDWIDTH_LIMITS[1])

# Pump unit at vctrl = 0.31 V, a sixth of the code 0 current in tests/test_chargepump.py
PUMP_UNIT = {"tt_0v70_25c": 17.95e-6, "ss_0v665_125c": 15.44e-6, "ff_0v735_m40c": 21.13e-6}

# Precharge buffer offset at 3 sigma with mismatch on the preset alone, from tests/test_preset.py
PRECHARGE_OFFSET = {"tt_0v70_25c": 43.0e-3, "ss_0v665_125c": 40.9e-3, "ff_0v735_m40c": 44.7e-3}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
FILTER_LINE = re.compile(r"^\s*(R1|C1|C2)\s+\S+\s+\S+\s+\{([^}]*)\}", re.IGNORECASE | re.MULTILINE)
RING_LINE = re.compile(r"^(band(\d+)_fmin_ghz|band(\d+)_fmax_ghz|kvco(\d+)_mhz_per_v) = (\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Band:
    f_lo: float
    f_hi: float
    kvco: float
    f_mid: float | None = None

    @property
    def lock_range(self):
        return (self.f_hi - self.f_lo) / self.kvco


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float


@dataclass(frozen=True)
class Row:
    corner: str
    n: int
    band: int
    difference: int
    code: int
    clamped: bool
    units: float
    f3db: float
    phase_margin: float
    band_windows: int = 1
    pump_windows: int = 2


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read_filter(netlist):
    """Nominal R1, C1 and C2 of the loop filter netlist, before the corner scale factors."""
    values = {}
    for name, expression in FILTER_LINE.findall(netlist):
        factor, _, scale = expression.partition("*")
        if scale.strip() not in ("res_scale", "cap_scale"):
            raise ValueError(f"{name} is not written as value*scale: {expression}")
        values[name.upper()] = spice_number(factor)
    missing = {"R1", "C1", "C2"} - set(values)
    if missing:
        raise ValueError(f"the loop filter netlist lacks {', '.join(sorted(missing))}")
    return Filter(values["R1"], values["C1"], values["C2"])


def read_ring_log(text, bands=calibration.BANDS):
    """Lock-range frequencies and gain of every band, from the figures a ring bench prints."""
    figures = {}
    for name, *_, value in RING_LINE.findall(text):
        if name in figures:
            raise ValueError(f"the ring log prints {name} twice")
        figures[name] = value
    table = {}
    for band in range(bands):
        names = (f"band{band}_fmin_ghz", f"band{band}_fmax_ghz", f"kvco{band}_mhz_per_v")
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"the ring log lacks {', '.join(missing)}")
        try:
            f_lo, f_hi, kvco = (float(figures[name]) for name in names)
        except ValueError:
            raise ValueError(f"band {band}: unreadable figure in {[figures[name] for name in names]}") from None
        if not all(math.isfinite(value) and value > 0 for value in (f_lo, f_hi, kvco)) or f_hi <= f_lo:
            raise ValueError(f"band {band}: {f_lo} to {f_hi} GHz at {kvco} MHz/V is not a tuning band")
        table[band] = Band(f_lo * 1e9, f_hi * 1e9, kvco * 1e6)
    return table


def corner_folders(folders, corners=CORNERS):
    """The folder CORNER of every corner, found in exactly one of the given ring run folders."""
    if isinstance(folders, (str, Path)):
        folders = [folders]
    found = {}
    for corner in corners:
        places = [Path(folder) / corner for folder in folders if (Path(folder) / corner).is_dir()]
        if not places:
            raise FileNotFoundError(f"no folder {corner} in {', '.join(str(folder) for folder in folders)}")
        if len(places) > 1:
            raise ValueError(f"{corner} is in more than one ring run: {', '.join(str(place) for place in places)}")
        found[corner] = places[0]
    return found


def read_ring_runs(folders, corners=CORNERS):
    """Bands of every corner, from CORNER/command.log and the v_mid point of CORNER/tuning.csv."""
    ring = {}
    for corner, folder in corner_folders(folders, corners).items():
        bands = read_ring_log((folder / "command.log").read_text())
        text = (folder / "tuning.csv").read_text()
        table = read_tuning(text)
        if corner not in table:
            raise ValueError(f"the tuning table of {corner} holds no rows for it")
        v_lo, v_hi = read_levels(text)
        ring[corner] = with_mid(bands, table[corner], middle(v_lo, v_hi))
    return ring


def middle(v_lo, v_hi):
    # Round as the preset levels are
    return round(0.5 * (v_lo + v_hi), 4)


def read_levels(text):
    """v_lo and v_hi of a ring run's tuning.csv, the same on every row."""
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    if not lines or lines[0].split(",")[4:6] != ["v_lo", "v_hi"]:
        raise ValueError("the tuning table lacks its v_lo and v_hi columns")
    levels = set()
    for line in lines[1:]:
        try:
            levels.add(tuple(float(value) for value in line.split(",")[4:6]))
        except ValueError:
            raise ValueError(f"unreadable levels in tuning row {line!r}") from None
    if len(levels) != 1 or len(next(iter(levels))) != 2:
        raise ValueError(f"the tuning table holds {len(levels)} sets of levels, not one")
    v_lo, v_hi = levels.pop()
    if not (math.isfinite(v_lo) and math.isfinite(v_hi) and v_lo < v_hi):
        raise ValueError(f"levels {v_lo} and {v_hi} V are not a lock range")
    return v_lo, v_hi


def with_mid(bands, curves, v_mid):
    """The same bands with their frequency at v_mid, read from the tuning curves."""
    table = {}
    for band, entry in bands.items():
        if band not in curves:
            raise ValueError(f"band {band} has no tuning curve")
        volts, hertz = curves[band]
        if not volts[0] <= v_mid <= volts[-1]:
            raise ValueError(f"band {band}: v_mid {v_mid} V lies outside the curve")
        f_mid = float(np.interp(v_mid, volts, hertz))
        if not entry.f_lo < f_mid < entry.f_hi:
            raise ValueError(f"band {band}: {f_mid / 1e9:.3f} GHz at v_mid lies outside its lock range")
        table[band] = replace(entry, f_mid=f_mid)
    return table


def read_tuning(text):
    """Tuning curve of every band from the tuning.csv of a ring bench run: {corner: {band: (volts, hertz)}}."""
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    if not lines or lines[0].split(",")[:4] != ["corner", "band", "vtune", "freq_ghz"]:
        raise ValueError("the tuning table lacks its header corner,band,vtune,freq_ghz")
    points = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            corner, band, vtune, frequency = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"unreadable tuning row {line!r}") from None
        if not (math.isfinite(vtune) and math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"tuning row {line!r} holds no frequency")
        points.setdefault(corner, {}).setdefault(band, []).append((vtune, frequency * 1e9))
    curves = {}
    for corner, bands in points.items():
        curves[corner] = {}
        for band, pairs in bands.items():
            pairs.sort()
            volts, hertz = (np.array(values) for values in zip(*pairs))
            if volts.size < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
                raise ValueError(f"{corner} band {band}: the curve does not rise with vtune")
            curves[corner][band] = (volts, hertz)
    return curves


def bands_over(curves, v_lo, v_hi):
    """Bands over another lock range, read from the tuning curves by linear interpolation."""
    table = {}
    for band, (volts, hertz) in curves.items():
        if not volts[0] <= v_lo < v_hi <= volts[-1]:
            raise ValueError(f"band {band}: {v_lo} to {v_hi} V lies outside the curve's {volts[0]} to {volts[-1]} V")
        f_lo, f_mid, f_hi = np.interp([v_lo, middle(v_lo, v_hi), v_hi], volts, hertz)
        table[band] = Band(float(f_lo), float(f_hi), float((f_hi - f_lo) / (v_hi - v_lo)), float(f_mid))
    return table


def ranges_following_pump(folders, unit_current, reference="tt_0v70_25c", corners=CORNERS):
    """Bands of every corner with v_hi - v_lo in proportion to the pump unit times res_scale.

    The preset's string current is sunk by units of the pump's down source, through a resistor of the
    same kind as R1, so the lock range follows I_unit * res_scale and the code rule holds I_cp * R1 * K_VCO / N.
    v_lo stays where the ring run put it.
    """
    ring = {}
    places = corner_folders(folders, corners)
    logged = {corner: read_ring_log((place / "command.log").read_text()) for corner, place in places.items()}
    span = logged[reference][0].lock_range
    for corner, place in places.items():
        table = read_tuning((place / "tuning.csv").read_text())
        if corner not in table:
            raise ValueError(f"the tuning table of {corner} holds no rows for it")
        curves = table[corner]
        # Find v_lo as the sweep point that gave band 0 its logged frequency
        volts, hertz = curves[0]
        nearest = int(np.argmin(np.abs(hertz - logged[corner][0].f_lo)))
        if abs(hertz[nearest] / logged[corner][0].f_lo - 1) > 1e-4:
            raise ValueError(f"{corner}: no point of the tuning table gives band 0 its logged v_lo frequency")
        v_lo = float(volts[nearest])
        scale = (unit_current[corner] * CORNERS[corner]["res_scale"]
                 / (unit_current[reference] * CORNERS[reference]["res_scale"]))
        ring[corner] = bands_over(curves, v_lo, v_lo + span * scale)
    return ring


def chosen_band(bands, n, product=calibration.PRODUCT, start=None):
    """Calibration that the controller's counts give at this N: v_mid for BAND, v_lo and v_hi for PUMP."""
    def count_mid(band):
        if bands[band].f_mid is None:
            raise ValueError(f"band {band} has no frequency at v_mid")
        return calibration.count_edges(bands[band].f_mid, n, calibration.BAND_WINDOW)

    def count_pump(band):
        return tuple(calibration.count_edges(value, n, calibration.PUMP_WINDOW)
                     for value in (bands[band].f_lo, bands[band].f_hi))

    result = calibration.calibrate_counts(n, count_mid, count_pump, start, product)
    if result.band is None:
        raise ValueError(f"no band brackets N = {n}")
    return result


def corner_loop(corner, filter_values, units, unit_current, band, n, delay=None):
    res_scale, cap_scale = CORNERS[corner]["res_scale"], CORNERS[corner]["cap_scale"]
    return Loop(icp=units * unit_current, r1=filter_values.r1 * res_scale, c1=filter_values.c1 * cap_scale,
                c2=filter_values.c2 * cap_scale, kvco=band.kvco, n=n, delay=delay)


def ideal_units(corner, filter_values, unit_current, band, n, target=TARGET_F3DB):
    """Unit count, not rounded, that puts the -3 dB point of this case on the target."""
    def miss(units):
        return corner_loop(corner, filter_values, units, unit_current, band, n).f3db() - target

    if miss(0.5) > 0 or miss(100) < 0:
        raise ValueError(f"{corner}, N = {n}: no unit count from 0.5 to 100 gives {target / 1e6:.2f} MHz")
    return brentq(miss, 0.5, 100, xtol=1e-6)


def loop_table(ring, filter_values, unit_current, product=calibration.PRODUCT, target=TARGET_F3DB):
    """Band, code, -3 dB frequency and phase margin for every corner of ring and every N."""
    rows = []
    for corner, bands in ring.items():
        if corner not in unit_current:
            raise ValueError(f"no pump unit current for {corner}")
        for n in calibration.N_RANGE:
            result = chosen_band(bands, n, product)
            band, code = result.band, result.code
            low, high = result.counts[band]
            loop = corner_loop(corner, filter_values, calibration.FIXED_UNITS + code, unit_current[corner],
                               bands[band], n)
            units = ideal_units(corner, filter_values, unit_current[corner], bands[band], n, target)
            rows.append(Row(corner, n, band, high - low, code, result.clamped, units, loop.f3db(),
                            loop.phase_margin(), *result.windows))
    return rows


def worst_cases(rows):
    """The rows with the lowest and highest bandwidth, the least margin and the extreme unit counts."""
    if not rows:
        raise ValueError("no rows to judge")
    return {
        "lowest bandwidth": min(rows, key=lambda row: row.f3db),
        "highest bandwidth": max(rows, key=lambda row: row.f3db),
        "least phase margin": min(rows, key=lambda row: row.phase_margin),
        "hottest, fewest units": min(rows, key=lambda row: row.units),
        "coolest, most units": max(rows, key=lambda row: row.units),
    }


def centred_product(ring):
    """Product that puts the unit counts of the hottest and coolest cases equally far inside 6 to 13.

    The unit count 6 + code is P / D, so P = sqrt(6 * 13 * D_min * D_max) gives equal ratios at both ends.
    """
    low, high = difference_range(ring)
    low_units = calibration.FIXED_UNITS
    high_units = calibration.FIXED_UNITS + calibration.CODE_MAX
    return round(math.sqrt(low_units * high_units * low * high))


def difference_range(ring):
    """Least and greatest count difference D of the bands that the calibration keeps."""
    differences = []
    for bands in ring.values():
        for n in calibration.N_RANGE:
            result = chosen_band(bands, n)
            low, high = result.counts[result.band]
            differences.append(high - low)
    return min(differences), max(differences)


def start_table(ring):
    """Start band for every N with the fewest BAND counts at the worst corner, and that count.

    Ties go to the fewest counts over all corners and then to the lower band.
    """
    table = {}
    for n in calibration.N_RANGE:
        scores = []
        for start in range(calibration.BANDS):
            windows = []
            for bands in ring.values():
                result = chosen_band(bands, n, start=start)
                windows.append(result.windows[0])
            scores.append((max(windows), sum(windows), start))
        worst, _, start = min(scores)
        table[n] = (start, worst)
    return table


CALIBRATION_SOURCE = Path(calibration.__file__)
PRODUCT_LINES = re.compile(r"^# Bandwidths of \d+\.\d+ to \d+\.\d+ MHz with the pump current 3 sigma off\n"
                           r"PRODUCT = \d+$", re.MULTILINE)


def write_product(path, product, low, high):
    """Put a new product and the 3-sigma bandwidths it gives into the calibration source."""
    text = Path(path).read_text()
    found = PRODUCT_LINES.findall(text)
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} product lines, not one")
    lines = (f"# Bandwidths of {low / 1e6:.2f} to {high / 1e6:.2f} MHz with the pump current 3 sigma off\n"
             f"PRODUCT = {product}")
    Path(path).write_text(PRODUCT_LINES.sub(lines, text))


# centring on the model bench

SPREAD_LINE = re.compile(r"^pump_3sigma_pct = (\S+)\s*$", re.MULTILINE)
PRODUCTS = range(300, 1001)


def read_model_runs(folders, corners=CORNERS):
    """Parameter set and 3 sigma of the calibrated pump current of every corner, from the model bench's
    CORNER/model_params.toml and CORNER/command.log."""
    from cupll import model_params

    runs = {}
    for corner, folder in corner_folders(folders, corners).items():
        params = model_params.load(folder / "model_params.toml")
        if params.corner != corner:
            raise ValueError(f"{folder} holds the parameter set of {params.corner}")
        found = SPREAD_LINE.findall((folder / "command.log").read_text())
        if len(found) != 1:
            raise ValueError(f"{folder / 'command.log'} prints pump_3sigma_pct {len(found)} times, not once")
        try:
            spread = float(found[0]) / 100
        except ValueError:
            raise ValueError(f"unreadable pump_3sigma_pct {found[0]!r} in {folder / 'command.log'}") from None
        if not 0 < spread < 1:
            raise ValueError(f"{corner}: 3 sigma of {100 * spread}% is not a spread of the pump current")
        runs[corner] = (params, spread)
    return runs


def model_cases(runs):
    """Every accepted pair of every corner as (N, band, count at v_lo, count at v_hi, loops), where loops
    holds for each code the bandwidth 3 sigma low, nominal and 3 sigma high, and the nominal margin."""
    from cupll import model_bench

    cases = {}
    for corner, (params, spread) in runs.items():
        entries = []
        for n, band, low, high in model_bench.count_pairs(params):
            if calibration.bracket_step(low, high) != 0:
                continue
            loops = {}
            for code in range(calibration.CODE_MAX + 1):
                nominal = model_bench.loop_at(params, n, band, code)[1]
                loops[code] = (model_bench.loop_at(params, n, band, code, scale=1 - spread)[1].f3db(), nominal.f3db(),
                               model_bench.loop_at(params, n, band, code, scale=1 + spread)[1].f3db(),
                               nominal.phase_margin())
            entries.append((n, band, low, high, loops))
        missing = sorted(set(calibration.N_RANGE) - {entry[0] for entry in entries})
        if missing:
            raise ValueError(f"{corner}: no band is accepted at N = {', '.join(str(n) for n in missing)}")
        cases[corner] = entries
    return cases


def product_figures(cases, product):
    """Least and greatest bandwidth, nominal and 3 sigma off, and the least margin of every corner."""
    if not cases:
        raise ValueError("no corner to judge")
    figures = {}
    for corner, entries in cases.items():
        chosen = [loops[calibration.pump_code(low, high, product)[0]] for _, _, low, high, loops in entries]
        if not chosen:
            raise ValueError(f"{corner} has no accepted pair")
        figures[corner] = {"bw_min_3sigma": min(entry[0] for entry in chosen),
                           "bw_min": min(entry[1] for entry in chosen),
                           "bw_max": max(entry[1] for entry in chosen),
                           "bw_max_3sigma": max(entry[2] for entry in chosen),
                           "pm_min": min(entry[3] for entry in chosen)}
    return figures


def bandwidth_margin(figures):
    """Least ratio, as a logarithm, of a 3-sigma bandwidth to its limit over every corner and both ends."""
    low, high = BANDWIDTH_LIMITS
    return min(min(math.log(entry["bw_min_3sigma"] / low), math.log(high / entry["bw_max_3sigma"]))
               for entry in figures.values())


def margin_product(cases, products=PRODUCTS):
    """Product with the widest bandwidth margin at 3 sigma, among those that keep the nominal margin.

    Products that give the same codes tie, and the middle one of the tied products is kept.
    """
    scored = []
    for product in products:
        figures = product_figures(cases, product)
        if min(entry["pm_min"] for entry in figures.values()) < PHASE_MARGIN_MIN:
            continue
        scored.append((round(bandwidth_margin(figures), 12), product))
    if not scored:
        raise ValueError(f"no product keeps {PHASE_MARGIN_MIN} deg at every corner")
    best = max(score for score, _ in scored)
    tied = [product for score, product in scored if score == best]
    return tied[len(tied) // 2]


def print_model_figures(cases, products):
    print(f"{'P':>5} {'corner':15} {'bw_min':>8} {'bw_max':>8} {'-3 sigma':>9} {'+3 sigma':>9} {'margin':>7}")
    for product in products:
        figures = product_figures(cases, product)
        for corner, entry in figures.items():
            print(f"{product:5d} {corner:15} {entry['bw_min'] / 1e6:8.3f} {entry['bw_max'] / 1e6:8.3f} "
                  f"{entry['bw_min_3sigma'] / 1e6:9.3f} {entry['bw_max_3sigma'] / 1e6:9.3f} "
                  f"{entry['pm_min']:7.2f}", flush=True)
        print(f"      least distance to a limit at 3 sigma {100 * (math.exp(bandwidth_margin(figures)) - 1):.2f}%",
              flush=True)


def model_main(arguments):
    runs = read_model_runs(arguments.folders)
    for corner, (params, spread) in runs.items():
        print(f"  {corner}: {params.run}, pump current {100 * spread:.1f}% at 3 sigma", flush=True)
    cases = model_cases(runs)
    product = margin_product(cases)
    shown = sorted({arguments.product, product})
    print_model_figures(cases, shown)
    figures = product_figures(cases, product)
    low = min(entry["bw_min_3sigma"] for entry in figures.values())
    high = max(entry["bw_max_3sigma"] for entry in figures.values())
    print(f"widest margin at 3 sigma with P = {product}: {low / 1e6:.3f} to {high / 1e6:.3f} MHz, thresholds "
          f"{', '.join(str(value) for value in calibration.thresholds(product))}", flush=True)

    # Write the product with the widest margin into the calibration source
    if arguments.write_product:
        write_product(CALIBRATION_SOURCE, product, low, high)
        print(f"wrote P = {product} into {CALIBRATION_SOURCE}", flush=True)
    return 0 if bandwidth_margin(figures) >= 0 else 1


def unit_factor(ring, filter_values, unit_current, product, target=TARGET_F3DB):
    """Factor on every corner's unit current that centres the bandwidths of the table on the target."""
    def miss(factor):
        scaled = {corner: value * factor for corner, value in unit_current.items()}
        rows = loop_table(ring, filter_values, scaled, product, target)
        return math.log(min(row.f3db for row in rows) * max(row.f3db for row in rows)) - 2 * math.log(target)

    return brentq(miss, 0.2, 5.0, xtol=1e-4)


def within_limits(rows):
    return all(BANDWIDTH_LIMITS[0] <= row.f3db <= BANDWIDTH_LIMITS[1] and row.phase_margin >= PHASE_MARGIN_MIN
               and not row.clamped for row in rows)


def print_table(rows, product):
    print(f"{'corner':15} {'N':>3} {'band':>4} {'BAND':>4} {'D':>4} {'P/D':>6} {'code':>4} {'units':>6} "
          f"{'f3db':>9} {'margin':>8}")
    for row in rows:
        print(f"{row.corner:15} {row.n:3d} {row.band:4d} {row.band_windows:4d} {row.difference:4d} "
              f"{product / row.difference:6.2f} {row.code:4d}{'*' if row.clamped else ' '}{row.units:6.2f} "
              f"{row.f3db / 1e6:6.2f} MHz {row.phase_margin:5.1f} deg", flush=True)


def start_offsets(rows, ring, offsets):
    """Frequency error at CLOSE in percent, for each corner's offset of the precharged vctrl from v_mid."""
    return [100 * offsets[row.corner] * ring[row.corner][row.band].kvco / (row.n * calibration.F_REF)
            for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bandwidth and margin for every N and corner of a ring run, "
                                                 "or the product P that the model bench runs ask for.")
    parser.add_argument("folders", nargs="+",
                        help="ring bench run folders that hold CORNER/command.log and CORNER/tuning.csv between them, "
                             "or with --model model bench run folders that hold CORNER/model_params.toml")
    parser.add_argument("--model", action="store_true",
                        help="choose P by its bandwidth margin with the 3-sigma pump current on model bench runs")
    parser.add_argument("--filter", default=str(Path(__file__).resolve().parent.parent / "spice" / "loopfilter.sp"),
                        help="loop filter netlist")
    parser.add_argument("--product", type=int, default=calibration.PRODUCT, help="product P of the code rule")
    parser.add_argument("--write-product", action="store_true",
                        help="with --model, write the chosen P into cupll/calibration.py")
    parser.add_argument("--range-follows-pump", action="store_true",
                        help="set each corner's lock range in proportion to the pump unit times res_scale, "
                             "as the preset makes it, in place of the ring run's own")
    arguments = parser.parse_args(argv)
    if arguments.write_product and not arguments.model:
        parser.error("--write-product needs --model, because P is chosen with the pump current's 3-sigma spread")
    if arguments.model:
        print(f"model bench runs {' '.join(arguments.folders)}, P {arguments.product} at "
              f"{calibration.PUMP_WINDOW} cycles", flush=True)
        return model_main(arguments)

    if arguments.range_follows_pump:
        ring = ranges_following_pump(arguments.folders, PUMP_UNIT)
    else:
        ring = read_ring_runs(arguments.folders)
    filter_values = read_filter(Path(arguments.filter).read_text())
    product = arguments.product

    print(f"ring runs {' '.join(arguments.folders)}, R1 {filter_values.r1:.0f} ohm, C1 {filter_values.c1 * 1e12:.1f} pF, "
          f"C2 {filter_values.c2 * 1e12:.2f} pF, P {product} at {calibration.PUMP_WINDOW} cycles", flush=True)
    for corner, bands in ring.items():
        print(f"  {corner}: unit {PUMP_UNIT[corner] * 1e6:.2f} uA, lock range {bands[0].lock_range * 1e3:.1f} mV, "
              f"K_VCO {bands[7].kvco / 1e9:.1f} to {bands[0].kvco / 1e9:.1f} GHz/V", flush=True)

    rows = loop_table(ring, filter_values, PUMP_UNIT, product)
    print_table(rows, product)
    print(f"BAND is the number of counts at v_mid, P/D the rule's unit count before rounding, units the count "
          f"that puts the -3 dB point on {TARGET_F3DB / 1e6:.2f} MHz, and * marks a clamped code")
    for label, row in worst_cases(rows).items():
        print(f"{label:22}: {row.corner}, N {row.n}, band {row.band}, code {row.code}, units {row.units:.2f}, "
              f"{row.f3db / 1e6:.2f} MHz, {row.phase_margin:.1f} deg")

    # Room left at both ends of the code range
    high_units = calibration.FIXED_UNITS + calibration.CODE_MAX
    least = product / max(row.difference for row in rows)
    most = product / min(row.difference for row in rows)
    print(f"rule's unit count {least:.2f} to {most:.2f}: {100 * (least / calibration.FIXED_UNITS - 1):.1f}% above "
          f"{calibration.FIXED_UNITS} and {100 * (1 - most / high_units):.1f}% under {high_units}")

    # Count windows and the start of LOCKWAIT
    band_counts = max(row.band_windows for row in rows)
    steps = sum(1 for row in rows if row.pump_windows > 2)
    print(f"BAND takes 1 to {band_counts} counts of {calibration.BAND_WINDOW}, and PUMP steps a band in {steps} "
          f"of {len(rows)} cases")
    table = start_table(ring)
    print("start band with the fewest counts at the worst corner: "
          + ", ".join(f"N {n}: {start} ({worst})" for n, (start, worst) in table.items()))
    offsets = start_offsets(rows, ring, PRECHARGE_OFFSET)
    for corner in ring:
        mine = [value for row, value in zip(rows, offsets) if row.corner == corner]
        print(f"  {corner}: a precharge offset of {PRECHARGE_OFFSET[corner] * 1e3:.1f} mV starts LOCKWAIT "
              f"{min(mine):.1f} to {max(mine):.1f}% off frequency")

    # Product that centres the code range, and unit current that centres the bandwidth
    centred = centred_product(ring)
    factor = unit_factor(ring, filter_values, PUMP_UNIT, centred)
    print(f"P that centres the unit count in 6 to 13 = {centred}, unit current times {factor:.3f} "
          f"({PUMP_UNIT['tt_0v70_25c'] * factor * 1e6:.2f} uA at tt)")
    ok = within_limits(rows)
    print(f"bw_min_mhz = {min(row.f3db for row in rows) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(row.f3db for row in rows) / 1e6:.3f}")
    print(f"pm_min_deg = {min(row.phase_margin for row in rows):.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
