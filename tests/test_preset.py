# preset settling tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, ngspice  # noqa: E402
from cupll.corners import CORNERS  # noqa: E402

# Lock range of the V-to-I and ring (v_lo, v_hi)
LOCK_RANGE = {
    "tt_0v70_25c": (0.26, 0.34),
    "ss_0v665_125c": (0.26, 0.36),
    "ff_0v735_m40c": (0.255, 0.318),
}

# Limits
REF_PERIOD = 4e-9
VTUNE_TOLERANCE = 1e-3
PRECHARGE_LIMIT = 0.5e-6
PRECHARGE_BAND = 0.01
LEVEL_TOLERANCE = 0.010
MIDPOINT_TOLERANCE = 0.002

# v_hi - v_lo is the bias current times 8k, and vswing the same current times 30k.
SWING_RATIO = 8 / 30
SWING_TOLERANCE = 0.04

# Tail current at v_hi over v_lo, with the tails' drain at vss. It is not the ring's frequency
# ratio. It sits near 1.6 at every corner, and half or twice the step would give about 1.3 or 2.3.
TAIL_RATIO = (1.45, 1.75)

# Deck timing: select edges with the node that vtune must reach, precharge window
SELECTS = [
    (20e-9, "xpreset.vlo"), (30e-9, "xpreset.vhi"), (40e-9, "xpreset.vmid"), (50e-9, "xpreset.vhi"),
    (60e-9, "xpreset.vlo"), (70e-9, "xpreset.vmid"), (1000e-9, "xpreset.vhi"), (1010e-9, "vctrl"),
]
SELECT_WINDOW = 10e-9
PRECHARGE_START = 10e-9
PRECHARGE_STOP = 1200e-9
HOLD_END = 1300e-9
RECHARGE_START = 1750e-9
STOP = 2300e-9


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


def corner_deck(corner):
    settings = CORNERS[corner]
    template = string.Template((ROOT / "tests/cases/preset_settle.sp").read_text())
    return template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"],
        temp=settings["temp"], res_scale=settings["res_scale"], cap_scale=settings["cap_scale"],
        wire_cap="0.15f")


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


@pytest.mark.parametrize("corner", list(CORNERS))
def test_preset(corner, tmp_path):
    print(f"\n{corner}: running the preset deck")
    log, raw = ngspice.run(corner_deck(corner), tmp_path, "preset_settle", timeout_minutes=2)
    names = ["vtune", "vctrl", "c1", "vswing", "xpreset.vlo", "xpreset.vmid", "xpreset.vhi", "i(vtail_sense)"]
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
    swing = float(np.interp(SELECTS[0][0], t, wave["vswing"]))
    swing_ratio = (v_hi - v_lo) / swing
    print(f"{corner}: v_lo {v_lo:.4f} V, v_mid {v_mid:.4f} V, v_hi {v_hi:.4f} V on vtune")
    print(f"{corner}: v_hi - v_lo {(v_hi - v_lo) * 1e3:.1f} mV, {swing_ratio:.4f} of vswing ({swing:.4f} V)")
    print(f"{corner}: vtune settles to 1 mV in {max(settle) * 1e9:.2f} ns at worst "
          f"({', '.join(f'{value * 1e9:.2f}' for value in settle)} ns)")

    # Read the tail current at each preset, averaged against trap ringing
    tails = {}
    for edge, node in SELECTS[:3]:
        grid = np.linspace(edge + SELECT_WINDOW - 3e-9, edge + SELECT_WINDOW - 0.1e-9, 301)
        tails[node] = float(np.mean(np.interp(grid, t, wave["i(vtail_sense)"])))
    ratio = tails["xpreset.vhi"] / tails["xpreset.vlo"]
    print(f"{corner}: tail current {tails['xpreset.vlo'] * 1e6:.0f} uA at v_lo, "
          f"{tails['xpreset.vhi'] * 1e6:.0f} uA at v_hi, ratio {ratio:.3f}")

    # Time the precharge from vss and from above v_mid
    target = wave["xpreset.vmid"]
    band = PRECHARGE_BAND * float(np.mean(target))
    precharge = settle_time(t, wave["vctrl"] - target, 0.0, band, PRECHARGE_START, PRECHARGE_STOP)
    c1_charge = settle_time(t, wave["c1"] - target, 0.0, band, PRECHARGE_START, PRECHARGE_STOP)
    held = float(np.interp(HOLD_END, t, wave["vctrl"]))
    before = float(np.interp(PRECHARGE_STOP, t, wave["vctrl"]))
    print(f"{corner}: from vss, vctrl within 1% of v_mid {precharge * 1e9:.0f} ns after pre_en, "
          f"C1 {c1_charge * 1e9:.0f} ns, vctrl moves {(held - before) * 1e3:.2f} mV in the 100 ns after pre_en falls")
    lifted = float(np.interp(RECHARGE_START, t, wave["vctrl"]))
    recharge = settle_time(t, wave["vctrl"] - target, 0.0, band, RECHARGE_START, STOP)
    print(f"{corner}: from {lifted:.3f} V, vctrl within 1% of v_mid {recharge * 1e9:.0f} ns after pre_en")

    # Compare with the lock range and the swing
    lock_lo, lock_hi = LOCK_RANGE[corner]
    assert v_lo < v_mid < v_hi
    assert abs(v_lo - lock_lo) < LEVEL_TOLERANCE
    assert abs(v_hi - lock_hi) < LEVEL_TOLERANCE
    assert abs(v_mid - (lock_lo + lock_hi) / 2) < LEVEL_TOLERANCE
    assert abs(v_mid - (v_lo + v_hi) / 2) < MIDPOINT_TOLERANCE
    assert abs(swing_ratio / SWING_RATIO - 1) < SWING_TOLERANCE
    assert max(settle) < REF_PERIOD
    assert TAIL_RATIO[0] < ratio < TAIL_RATIO[1]
    assert precharge < PRECHARGE_LIMIT
    assert lifted > lock_hi + 0.15
    assert recharge < PRECHARGE_LIMIT
    assert abs(held - float(np.interp(HOLD_END, t, target))) < PRECHARGE_BAND * v_mid
