# preset settling tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, mismatch, ngspice  # noqa: E402
from cupll.corners import CORNERS  # noqa: E402

# Lock range rule of the V-to-I: v_lo = V_GS + 64 * ib * R_deg, v_hi = v_lo + 15k * ib, both
# resistors scaled by res_scale. V_GS is that of the V-to-I input units at their bias current.
INPUT_VGS = {"tt_0v70_25c": 0.181, "ss_0v665_125c": 0.155, "ff_0v735_m40c": 0.193}
R_DEG = 110
STEP_RESISTANCE = 8e3

# The bias block's vswing is ib through 30k, which gives ib at each corner.
SWING_RESISTANCE = 30e3

# Limits
REF_PERIOD = 4e-9
VTUNE_TOLERANCE = 1e-3
PRECHARGE_LIMIT = 0.9e-6
PRECHARGE_BAND = 0.01
CLOSE_STEP = 1e-3
LEAK_LIMIT = 0.5e-9
LEAK_RANGE = (0.20, 0.45)
LEVEL_TOLERANCE = 0.008
MIDPOINT_TOLERANCE = 0.002

# Largest 3 sigma of the preset's own mismatch: tail current at v_lo and v_hi, and v_hi - v_lo
MISMATCH_LIMITS = {"tail_lo": 0.20, "tail_hi": 0.20, "step": 0.15}
MISMATCH_BLOCKS = ("bias", "chargepump", "vtoi", "preset")
SEED_WORKERS = 2

SWING_TOLERANCE = 0.04

# Deck timing: select edges with the node that vtune must reach, precharge window. BIAS, DIVRST
# and BAND end 229 reference cycles after pre_en rises, and PUMP 128 cycles later at the earliest.
SELECTS = [
    (20e-9, "xpreset.vlo"), (30e-9, "xpreset.vhi"), (40e-9, "xpreset.vmid"), (50e-9, "xpreset.vhi"),
    (60e-9, "xpreset.vlo"), (70e-9, "xpreset.vmid"), (1000e-9, "xpreset.vhi"), (1430e-9, "vctrl"),
]
SELECT_WINDOW = 10e-9
PRECHARGE_START = 10e-9
BAND_END = PRECHARGE_START + 229 * REF_PERIOD
CLOSE = 1430e-9
STOP = 1530e-9


def settle_time(t, values, target, tolerance, start, stop):
    """Time from start until |values - target| stays within tolerance up to stop."""
    t = np.asarray(t, dtype=float)
    if t.size != np.size(values) or not start < stop or tolerance <= 0:
        raise ValueError("settle_time needs matching waveforms, a window and a tolerance")
    inside = (t >= start) & (t <= stop)
    error = np.abs(np.asarray(values, dtype=float) - target)[inside]
    if error.size < 2 or not np.all(np.isfinite(error)):
        raise ValueError(f"no usable samples between {start} and {stop}")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        return float("inf")
    return float(t[inside][outside[-1] + 1] - start)


def corner_deck(name, corner, **extra):
    settings = CORNERS[corner]
    template = string.Template((ROOT / f"tests/cases/{name}.sp").read_text())
    return template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"],
        temp=settings["temp"], res_scale=settings["res_scale"], cap_scale=settings["cap_scale"],
        wire_cap="0.15f", **extra)


def test_settle_time_known_step():
    t = np.linspace(0, 10e-9, 1001)
    step = 0.4 + 0.1 * np.exp(-t / 1e-9)
    assert settle_time(t, step, 0.4, 1e-3, 0, 10e-9) == pytest.approx(1e-9 * np.log(100), rel=0.01)
    assert settle_time(t, step, 0.4, 1e-3, 2e-9, 10e-9) == pytest.approx(1e-9 * np.log(100) - 2e-9, rel=0.01)
    assert settle_time(t, step, 0.3, 1e-3, 0, 10e-9) == float("inf")
    with pytest.raises(ValueError):
        settle_time(t, step[:-1], 0.4, 1e-3, 0, 10e-9)
    with pytest.raises(ValueError):
        settle_time(t, np.full(t.size, np.nan), 0.4, 1e-3, 0, 10e-9)


@pytest.mark.parametrize("start", ["vss", "vdd"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_preset(corner, start, tmp_path):
    level = 0.0 if start == "vss" else CORNERS[corner]["vdd"]
    print(f"\n{corner}: running the preset deck, vctrl and the loop filter from {start}")
    deck = corner_deck("preset_settle", corner, start=level)
    log, raw = ngspice.run(deck, tmp_path, "preset_settle", timeout_minutes=2)
    names = ["vtune", "vctrl", "xfilter.mid", "vswing", "xpreset.vlo", "xpreset.vmid", "xpreset.vhi",
             "i(vtail_sense)"]
    wave = measure.read_raw(raw, names)
    t = wave["time"]

    # Time vtune after every select change
    levels = {}
    settle = []
    for edge, node in SELECTS:
        end = edge + SELECT_WINDOW - 0.1e-9
        if node == "vctrl":
            error = wave["vtune"] - wave["vctrl"]
        else:
            error = wave["vtune"] - float(np.interp(end, t, wave[node]))
            levels.setdefault(node, []).append(float(np.interp(end, t, wave["vtune"])))
        settle.append(settle_time(t, error, 0.0, VTUNE_TOLERANCE, edge, end))
    v_lo, v_mid, v_hi = (float(np.mean(levels[f"xpreset.{name}"])) for name in ("vlo", "vmid", "vhi"))
    res_scale = CORNERS[corner]["res_scale"]
    ib = float(np.interp(SELECTS[0][0], t, wave["vswing"])) / (SWING_RESISTANCE * res_scale)
    lock_lo = INPUT_VGS[corner] + 64 * ib * R_DEG * res_scale
    lock_hi = lock_lo + STEP_RESISTANCE * ib * res_scale
    step_ratio = (v_hi - v_lo) / (lock_hi - lock_lo)
    print(f"{corner}: v_lo {v_lo:.4f} V, v_mid {v_mid:.4f} V, v_hi {v_hi:.4f} V on vtune, "
          f"rule {lock_lo:.4f} to {lock_hi:.4f} V at ib {ib * 1e6:.2f} uA")
    print(f"{corner}: v_hi - v_lo {(v_hi - v_lo) * 1e3:.1f} mV, {step_ratio:.4f} of 8k * ib")
    print(f"{corner}: vtune settles to 1 mV in {max(settle) * 1e9:.2f} ns at worst "
          f"({', '.join(f'{value * 1e9:.2f}' for value in settle)} ns)")

    # Read the tail current at each preset, averaged against trap ringing
    tails = {}
    for edge, node in SELECTS[:3]:
        grid = np.linspace(edge + SELECT_WINDOW - 3e-9, edge + SELECT_WINDOW - 0.1e-9, 301)
        tails[node] = float(np.mean(np.interp(grid, t, wave["i(vtail_sense)"])))
    print(f"{corner}: tail current {tails['xpreset.vlo'] * 1e6:.0f} uA at v_lo, "
          f"{tails['xpreset.vhi'] * 1e6:.0f} uA at v_hi")

    # Time the precharge and check that closing the loop leaves vctrl in place
    target = wave["xpreset.vmid"]
    band = PRECHARGE_BAND * v_mid
    precharge = settle_time(t, wave["vctrl"] - target, 0.0, band, PRECHARGE_START, CLOSE)
    c1_charge = settle_time(t, wave["xfilter.mid"] - target, 0.0, band, PRECHARGE_START, CLOSE)
    offset = float(np.interp(CLOSE - 1e-9, t, wave["vctrl"] - target))
    step = float(np.interp(STOP, t, wave["vctrl"]) - np.interp(CLOSE - 1e-9, t, wave["vctrl"]))
    print(f"{corner}: from {start}, vctrl within 1% of v_mid {precharge * 1e9:.0f} ns after pre_en "
          f"(C1 {c1_charge * 1e9:.0f} ns), {offset * 1e3:+.2f} mV from v_mid before the loop closes, "
          f"then moves {step * 1e3:+.3f} mV in 100 ns")

    # Compare with the lock range rule
    assert v_lo < v_mid < v_hi
    assert abs(v_lo - lock_lo) < LEVEL_TOLERANCE
    assert abs(v_hi - lock_hi) < LEVEL_TOLERANCE
    assert abs(v_mid - (lock_lo + lock_hi) / 2) < LEVEL_TOLERANCE
    assert abs(v_mid - (v_lo + v_hi) / 2) < MIDPOINT_TOLERANCE
    assert abs(step_ratio - 1) < SWING_TOLERANCE
    assert max(settle) < REF_PERIOD
    assert precharge < PRECHARGE_LIMIT
    assert abs(offset) < band
    assert abs(step) < CLOSE_STEP


@pytest.mark.parametrize("corner", list(CORNERS))
def test_idle_leakage(corner, tmp_path):
    first, last = LEAK_RANGE
    print(f"\n{corner}: sweeping vctrl from {first} to {last} V with the precharge off and the loop closed")
    deck = corner_deck("preset_leak", corner, first=first, last=last)
    log, raw = ngspice.run(deck, tmp_path, "preset_leak", timeout_minutes=1)
    wave = measure.read_raw(raw, ["v(vctrl)", "i(vctrl)"])
    vctrl, leak = wave["v(vctrl)"], -wave["i(vctrl)"]
    assert vctrl.min() == pytest.approx(first) and vctrl.max() == pytest.approx(last)
    worst = int(np.argmax(np.abs(leak)))
    print(f"{corner}: largest leakage into vctrl {leak[worst] * 1e9:+.3f} nA at {vctrl[worst]:.2f} V")
    assert abs(leak[worst]) < LEAK_LIMIT


def level_figures(log_text):
    """Tail currents at v_lo and v_hi, the levels and the buffer offset printed by the mismatch deck."""
    values = ngspice.printed(log_text, ["tail_lo", "tail_hi", "level_lo", "level_mid", "level_hi", "offset"])
    if min(values["tail_lo"], values["tail_hi"]) <= 0:
        raise ngspice.SimulationError("the tail current must flow out of vdd")
    return {"tail_lo": values["tail_lo"], "tail_hi": values["tail_hi"],
            "step": values["level_hi"] - values["level_lo"], "level_mid": values["level_mid"],
            "offset": values["offset"]}


def relative_spread(nominal, samples, name):
    """Three times the upper bound of sigma of samples[name] relative to the nominal value."""
    if not samples or nominal[name] == 0:
        raise ValueError(f"no samples or a zero nominal value for {name}")
    return 3 * mismatch.upper_sigma([sample[name] / nominal[name] - 1 for sample in samples])


def mismatch_deck(corner, with_mismatch):
    blocks = []
    for name in MISMATCH_BLOCKS + ("loopfilter",):
        text = mismatch.inline_includes(f".include {ROOT / 'spice' / name}.sp")
        blocks.append(mismatch.add_mismatch(text) if name in with_mismatch else text)
    return corner_deck("preset_mismatch", corner, blocks="\n".join(blocks))


def test_level_figures_known_log():
    log = ("tail_lo = 1.6e-03\nlevel_lo = 2.6e-01\nlevel_mid = 3.0e-01\noffset = 1.0e-04\n"
           "tail_hi = 2.6e-03\nlevel_hi = 3.4e-01\n")
    figures = level_figures(log)
    assert figures["step"] == pytest.approx(0.08) and figures["tail_hi"] == pytest.approx(2.6e-3)
    with pytest.raises(ngspice.SimulationError):
        level_figures(log.replace("level_hi = 3.4e-01\n", ""))
    with pytest.raises(ngspice.SimulationError):
        level_figures(log.replace("tail_lo = 1.6e-03", "tail_lo = -1.6e-03"))


def test_relative_spread_known_samples():
    nominal = {"tail_lo": 2.0}
    samples = [{"tail_lo": 2.0 * (1 + 0.1 * sign)} for sign in (1, -1) * 10]
    spread = relative_spread(nominal, samples, "tail_lo")
    assert spread == pytest.approx(3 * 0.1 * np.sqrt(20 / 19) * 1.37, rel=0.02)
    assert relative_spread({"tail_lo": 4.0}, samples, "tail_lo") == pytest.approx(spread / 2, rel=1e-6)
    with pytest.raises(ValueError):
        relative_spread(nominal, [], "tail_lo")
    with pytest.raises(ValueError):
        relative_spread({"tail_lo": 0.0}, samples, "tail_lo")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_level_mismatch(corner, tmp_path):
    print(f"\n{corner}: preset levels over {len(mismatch.SEEDS)} seeds, sigma {mismatch.SIGMA * 1e3:.0f} mV")
    log, _ = ngspice.run(mismatch_deck(corner, ()), tmp_path / "nominal", "preset_mismatch", timeout_minutes=1)
    nominal = level_figures(log)

    # Run the preset alone with mismatch, then bias, pump, V-to-I and preset together
    spreads = {}
    for label, blocks in (("preset", ("preset",)), ("together", MISMATCH_BLOCKS)):
        runs = mismatch.run_seeds(lambda seed: mismatch_deck(corner, blocks), mismatch.SEEDS,
                                  tmp_path / label, SEED_WORKERS, name="preset_mismatch", timeout_minutes=1)
        samples = [level_figures(runs[seed][0]) for seed in mismatch.SEEDS]
        spreads[label] = {name: relative_spread(nominal, samples, name) for name in MISMATCH_LIMITS}
        offset = 3 * mismatch.upper_sigma([sample["offset"] for sample in samples])
        mid = 3 * mismatch.upper_sigma([sample["level_mid"] - nominal["level_mid"] for sample in samples])
        print(f"{corner}: mismatch on {' and '.join(blocks)}: 3 sigma of the tail current "
              f"{spreads[label]['tail_lo'] * 100:.1f}% at v_lo, {spreads[label]['tail_hi'] * 100:.1f}% at v_hi, "
              f"of v_hi - v_lo {spreads[label]['step'] * 100:.1f}%, of v_mid {mid * 1e3:.1f} mV, "
              f"buffer offset {offset * 1e3:.1f} mV")
    for name, limit in MISMATCH_LIMITS.items():
        assert spreads["preset"][name] < limit, f"{name} spreads {spreads['preset'][name] * 100:.1f}%"
