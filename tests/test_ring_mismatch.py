# ring mismatch bench arithmetic and the swing floor

import string
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cupll import measure, ngspice, ring_bench, ring_mismatch
from cupll.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent

# Fastest band 0 at v_hi of the ring bench at each corner, rounded up
FASTEST = {"tt_0v70_25c": 6.0e9, "ss_0v665_125c": 5.5e9, "ff_0v735_m40c": 7.0e9}
TAP_PERIODS = 40
RAIL_MARGIN = 0.1
DUTY_LIMITS = (0.45, 0.55)

# A five-stage ring starts when each stage gains 1/cos(36 degrees) = 1.24 at balance; keep 20% over it.
GAIN_FLOOR = 1.5
HYSTERESIS_LIMIT = 1e-3

# 20 seeds whose sample sigma is exactly 0.1 GHz around 4 GHz
OFFSETS = np.array([1, -1] * 10, dtype=float)
SCALE = 0.1e9 / np.std(OFFSETS, ddof=1)


def ring(frequency, amplitude, stop=12e-9, decay=0.0, step=2e-12):
    t = np.linspace(0, stop, int(round(stop / step)) + 1)
    return t, amplitude * np.exp(-decay * t) * np.sin(2 * np.pi * frequency * t + 0.3)


def test_spread_and_range_known_answer():
    print("range figures of two known spreads")
    top = 4e9 + SCALE * OFFSETS
    bottom = 1.5e9 + SCALE * OFFSETS
    mean, sigma, upper = ring_mismatch.spread(top)
    assert mean == pytest.approx(4e9)
    assert sigma == pytest.approx(0.1e9)
    assert upper == pytest.approx(0.1e9 * 1.3704, rel=1e-3)
    low, high = ring_mismatch.range_figures(top, bottom)
    assert low == pytest.approx(4e9 - 3 * 0.13704e9, rel=1e-4)
    assert high == pytest.approx(1.5e9 + 3 * 0.13704e9, rel=1e-4)
    assert ring_mismatch.sigma_pct(top) == pytest.approx(2.5)


def test_stopped_seed_enters_as_zero():
    print("one stopped seed at band 0 pulls the figure down")
    top = 4e9 + SCALE * OFFSETS
    stopped = top.copy()
    stopped[5] = 0.0
    low, _ = ring_mismatch.range_figures(top, top)
    low_stopped, high_stopped = ring_mismatch.range_figures(stopped, stopped)
    assert low_stopped < low - 1e9
    assert high_stopped > 4e9
    states = {"band0_vhi": {seed: "ok" for seed in range(1, 21)},
              "f375": {seed: "ok" for seed in range(1, 21)}}
    states["band0_vhi"][6] = "stopped"
    states["f375"][6] = "unsettled"
    states["f375"][9] = "unsettled"
    assert ring_mismatch.count_stopped(states) == [6, 9]


def test_least_swing_in_both_orders():
    print("least swing found wherever it lies")
    first = {"band0_vhi": {1: 0.12, 2: 0.20}, "band7_vlo": {1: 0.25, 2: 0.21}}
    second = {"band0_vhi": {1: 0.25, 2: 0.21}, "band7_vlo": {1: 0.12, 2: 0.20}}
    assert ring_mismatch.least_swing(first) == (0.12, "band0_vhi", 1)
    assert ring_mismatch.least_swing(second) == (0.12, "band7_vlo", 1)


def test_point_result_of_a_known_ring():
    print("frequency and swing of a clean sine")
    t, v = ring(3.75e9, 0.2)
    frequency, swing, state = ring_mismatch.point_result(t, v, 1.5e-9, 12e-9)
    assert state == "ok"
    assert frequency == pytest.approx(3.75e9, rel=1e-4)
    assert swing == pytest.approx(0.2, rel=2e-3)
    frequency, swing, state = ring_mismatch.point_result(t, 2 * v, 1.5e-9, 12e-9)
    assert swing == pytest.approx(0.4, rel=2e-3)


def test_point_result_flags_stopped_and_decaying_rings():
    print("a dead ring is stopped, a dying one unsettled")
    t, v = ring(3.75e9, 0.2, decay=2e9)
    assert ring_mismatch.point_result(t, v, 1.5e-9, 12e-9)[2] == "stopped"
    t, v = ring(3.75e9, 0.2, decay=0.2e9)
    frequency, _, state = ring_mismatch.point_result(t, v, 1.5e-9, 12e-9)
    assert state == "unsettled"
    assert frequency == 0.0
    t, v = ring(0.3e9, 0.2)
    assert ring_mismatch.point_result(t, v, 1.5e-9, 12e-9)[2] == "unsettled"


def test_bias_values_and_figures():
    print("bias currents parsed from a log")
    log = "i_ib_vtoi = -1.000000e-05\ni_ib_cp = -9.000000e-06\nvswing_level = 3.000000e-01\n"
    values = ring_mismatch.bias_values(log)
    assert values["ib_vtoi"] == pytest.approx(10e-6)
    assert values["ib_cp"] == pytest.approx(9e-6)
    assert values["vswing"] == pytest.approx(0.3)
    unit = OFFSETS / np.std(OFFSETS, ddof=1)

    # The worst output is taken in either order
    for vtoi_pct, cp_pct in ((5.0, 2.0), (2.0, 5.0)):
        runs = {seed: {"ib_vtoi": 10e-6 * (1 + vtoi_pct / 100 * offset),
                       "ib_cp": 10e-6 * (1 + cp_pct / 100 * offset), "vswing": 0.3}
                for seed, offset in enumerate(unit, start=1)}
        figures = ring_mismatch.bias_figures(runs)
        assert figures["ib_vtoi_sigma_pct"] == pytest.approx(vtoi_pct)
        assert figures["ib_cp_sigma_pct"] == pytest.approx(cp_pct)
        assert figures["ib_sigma_pct"] == pytest.approx(5.0)


def test_garbled_inputs_fail():
    print("missing and garbled inputs raise")
    with pytest.raises(ValueError):
        ring_mismatch.spread([4e9])
    with pytest.raises(ValueError):
        ring_mismatch.spread([4e9, float("nan"), 3e9])
    with pytest.raises(ValueError):
        ring_mismatch.least_swing({})
    with pytest.raises(ValueError):
        ring_mismatch.least_swing({"f375": {1: float("nan")}})
    with pytest.raises(ValueError):
        ring_mismatch.count_stopped({"f375": {1: "fine"}})
    with pytest.raises(Exception):
        ring_mismatch.bias_values("i_ib_vtoi = -1e-05\n")
    with pytest.raises(ValueError):
        ring_mismatch.bias_values("i_ib_vtoi = 1e-05\ni_ib_cp = -1e-05\nvswing_level = 0.3\n")
    t, v = ring(3.75e9, 0.2)
    with pytest.raises(ValueError):
        ring_mismatch.point_result(t, v, 1.5e-9, 20e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        ring_mismatch.point_result(t, v, 1.5e-9, 12e-9)
    with pytest.raises(ValueError):
        ring_mismatch.plan(0.0)


def swing_floor():
    config = tomllib.loads((ROOT / "signoff/cupll.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == "ring_swing_min"]
    if len(rows) != 1:
        raise KeyError("signoff/cupll.toml holds no single ring_swing_min row")
    return rows[0]["min"]


def tap_output(corner, swing, frequency, folder):
    """Output of cml2cmos driven by two antiphase sines whose peak-to-peak is swing."""
    settings = CORNERS[corner]
    template = string.Template((ROOT / "tests/cases/ring_tap_floor.sp").read_text())
    deck = template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"], temp=settings["temp"],
        res_scale=settings["res_scale"], cap_scale=settings["cap_scale"], wire_cap="0.15f",
        amplitude=f"{swing / 2:.6g}", frequency=f"{frequency:.6g}", stop=f"{TAP_PERIODS / frequency:.6g}",
        step=f"{1 / (80 * frequency):.4g}", raw="tap.raw")
    _, raw = ngspice.run(deck, folder, "tap", timeout_minutes=2)
    wave = measure.read_raw(raw, ["v(out)"])
    return wave["time"], wave["v(out)"], settings["vdd"]


def switching(t, v, vdd, frequency):
    """True when every late period reaches both rails and the mean duty lies inside DUTY_LIMITS."""
    start = (TAP_PERIODS - 12) / frequency
    rises = measure.crossings(t, v, vdd / 2, "rise")
    falls = measure.crossings(t, v, vdd / 2, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 10 or falls.size < 10:
        return False
    late = t >= rises[0]
    for first, second in zip(rises, rises[1:]):
        inside = (t >= first) & (t <= second)
        if v[inside].max() < (1 - RAIL_MARGIN) * vdd or v[inside].min() > RAIL_MARGIN * vdd:
            return False
    high = np.mean(v[late & (t <= rises[-1])] > vdd / 2)
    return DUTY_LIMITS[0] <= high <= DUTY_LIMITS[1]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_taps_switch_at_the_swing_floor(corner, tmp_path):
    floor = swing_floor()
    for frequency in (ring_mismatch.TARGET, FASTEST[corner]):
        print(f"cml2cmos at {corner}, {frequency / 1e9:.2f} GHz, swing {floor * 1e3:.0f} mV")
        t, v, vdd = tap_output(corner, floor, frequency, tmp_path / f"f{frequency:.3g}")
        assert switching(t, v, vdd, frequency), f"cml2cmos stops switching at {floor} V, {frequency} Hz"


def square(duty, low=0.0, high=0.7, frequency=5e9):
    t = np.linspace(0, TAP_PERIODS / frequency, TAP_PERIODS * 200 + 1)
    phase = (t * frequency) % 1
    return t, np.where(phase < duty, high, low)


def test_switching_check_of_known_waves():
    print("a clean square passes; a skewed, a short and a flat one fail")
    assert switching(*square(0.5), 0.7, 5e9)
    assert not switching(*square(0.3), 0.7, 5e9)
    assert not switching(*square(0.5, low=0.2, high=0.5), 0.7, 5e9)
    t, _ = square(0.5)
    assert not switching(t, np.full_like(t, 0.35), 0.7, 5e9)


def test_switching_check_sees_a_dead_tap(tmp_path):
    print("a tenth of the floor leaves cml2cmos without full edges at ss")
    corner = "ss_0v665_125c"
    t, v, vdd = tap_output(corner, 0.1 * swing_floor(), FASTEST[corner], tmp_path)
    assert not switching(t, v, vdd, FASTEST[corner])


def stage_gain(corner, vtune, band, folder, load_step=0.0):
    """Differential gain of a ring stage at balance and the widest gap between up and down DC sweeps."""
    settings = CORNERS[corner]
    bits = [settings["vdd"] if (band >> bit) & 1 else 0 for bit in range(3)]
    template = string.Template((ROOT / "tests/cases/ring_stage_gain.sp").read_text())
    deck = template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"], temp=settings["temp"],
        res_scale=settings["res_scale"], cap_scale=settings["cap_scale"], wire_cap="0.15f",
        vtune=vtune, load_step=load_step, b0=bits[0], b1=bits[1], b2=bits[2])
    log_text, _ = ngspice.run(deck, folder, "gain", timeout_minutes=2)
    gain = ngspice.printed(log_text, ["gain[4]"])["gain[4]"]
    up = np.loadtxt(Path(folder) / "up.txt")
    down = np.loadtxt(Path(folder) / "down.txt")
    if up.shape != down.shape or not np.allclose(up[:, 0], down[::-1, 0]):
        raise ValueError("the up and down sweeps do not share their points")
    return gain, float(np.max(np.abs(up[:, 1] - down[::-1, 1])))


# Ends of the ring bench's sweep: its floor, and the preset's v_hi (tests/test_preset.py) plus the
# bench's margin above it
PRESET_HIGH = {"tt_0v70_25c": 0.3328, "ss_0v665_125c": 0.3072, "ff_0v735_m40c": 0.3476}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_stage_gain_at_both_ends(corner, tmp_path):
    floor, top = ring_bench.FLOOR, ring_bench.sweep_top(PRESET_HIGH[corner])
    print(f"stage gain at {corner}: band 0 at vtune {top} V, band 7 at {floor} V")
    gain, _ = stage_gain(corner, top, 0, tmp_path / "top")
    print(f"  band 0 at the top: {gain:.3f}")
    assert gain >= GAIN_FLOOR
    gain, gap = stage_gain(corner, floor, 7, tmp_path / "floor")
    print(f"  band 7 at the floor: {gain:.3f}, sweep gap {gap * 1e3:.3f} mV")
    assert 0 < gain and gap < HYSTERESIS_LIMIT


def test_stronger_loads_lower_the_gain(tmp_path):
    print("40 mV more on vload lowers the gain at ss, band 0")
    corner = "ss_0v665_125c"
    top = ring_bench.sweep_top(PRESET_HIGH[corner])
    nominal, _ = stage_gain(corner, top, 0, tmp_path / "nominal")
    loaded, _ = stage_gain(corner, top, 0, tmp_path / "loaded", load_step=0.04)
    assert 0.6 * nominal < loaded < 0.85 * nominal
