# charge pump and loop filter tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, ngspice  # noqa: E402
from cupll.corners import TYPICAL  # noqa: E402

IB = 10e-6

# ib feeds three half-unit reference elements, so a unit carries two thirds of it
UNIT = IB * 2 / 3

# vctrl levels across the V-to-I input range
VCTRL = {"low": 0.30, "mid": 0.425, "high": 0.55}

# Limits
CURRENT_WINDOW = {0: (36e-6, 44e-6), 7: (78e-6, 96e-6)}
CODE_RATIO = 13 / 6
CODE_RATIO_TOLERANCE = 0.05
MISMATCH_LIMIT = 0.04
SWITCH_LIMIT = 40e-12
HOLD_LIMIT = 1e-9
ENABLED_MINIMUM = 20e-6
PULSE_RATIO = (0.8, 1.5)
POWER_LIMIT = 150e-6

# Loop filter values and their zero and pole
R1, C1, C2 = 460, 338e-12, 14.1e-12
ZERO_WINDOW = (0.8e6, 1.25e6)
POLE_WINDOW = (20e6, 32e6)

# Pulse deck
CLOAD = 2e-12
START = 0.425


def deck(name, **extra):
    template = string.Template((ROOT / "tests/cases" / name).read_text())
    return template.substitute(
        models=TYPICAL["models"], spice=ROOT / "spice", vdd=TYPICAL["vdd"], temp=TYPICAL["temp"],
        res_scale=TYPICAL["res_scale"], cap_scale=TYPICAL["cap_scale"], wire_cap="0.15f", ib=IB,
        low=VCTRL["low"], mid=VCTRL["mid"], high=VCTRL["high"], **extra)


def switch_time(t, drive, current, threshold, final, after):
    """Time from the first rising drive crossing of threshold after a given time to the current reaching 90% of final."""
    t = np.asarray(t, dtype=float)
    if not np.isfinite(final) or final == 0:
        raise ValueError("final current must be finite and nonzero")
    starts = measure.crossings(t, drive, threshold, "rise")
    starts = starts[starts > after]
    if starts.size == 0:
        raise ValueError(f"the drive never rises through {threshold} after {after}")
    edge = "rise" if final > 0 else "fall"
    arrivals = measure.crossings(t, current, 0.9 * final, edge)
    arrivals = arrivals[arrivals > starts[0]]
    if arrivals.size == 0:
        raise ValueError("the current never reaches 90% of its final value")
    return float(arrivals[0] - starts[0])


def filter_impedance(f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = R1 + 1 / (s * C1)
    return series / (1 + s * C2 * series)


def test_switch_time_known_edges():
    t = np.linspace(0, 2e-9, 20001)
    drive = np.clip((t - 1e-9) / 20e-12, 0, 1) * 0.7
    start = 1e-9 + 10e-12
    rising = np.where(t > start, 80e-6 * (1 - np.exp(-(t - start) / 10e-12)), 0.0)
    expected = 10e-12 * np.log(10)
    assert switch_time(t, drive, rising, 0.35, 80e-6, 0.5e-9) == pytest.approx(expected, abs=0.2e-12)
    assert switch_time(t, drive, -rising, 0.35, -80e-6, 0.5e-9) == pytest.approx(expected, abs=0.2e-12)
    slow = np.where(t > start, 80e-6 * (1 - np.exp(-(t - start) / 20e-12)), 0.0)
    assert switch_time(t, drive, slow, 0.35, 80e-6, 0.5e-9) == pytest.approx(2 * expected, abs=0.4e-12)


def test_switch_time_rejects_bad_input():
    t = np.linspace(0, 2e-9, 2001)
    drive = np.where(t > 1e-9, 0.7, 0.0)
    current = np.where(t > 1.05e-9, 80e-6, 0.0)
    with pytest.raises(ValueError):
        switch_time(t, drive, current, 0.35, 0.0, 0.5e-9)
    with pytest.raises(ValueError):
        switch_time(t, drive, current, 0.35, 80e-6, 1.5e-9)
    with pytest.raises(ValueError):
        switch_time(t, drive, current, 0.35, 160e-6, 0.5e-9)
    with pytest.raises(ValueError):
        switch_time(t, drive, np.full(t.size, np.nan), 0.35, 80e-6, 0.5e-9)


def test_filter_model_known_corners():
    # Check the closed form far below the zero and far above the pole
    assert abs(filter_impedance(1e3)) == pytest.approx(1 / (2 * np.pi * 1e3 * (C1 + C2)), rel=1e-3)
    assert abs(filter_impedance(10e9)) == pytest.approx(1 / (2 * np.pi * 10e9 * C2), rel=1e-3)


def test_loop_filter(tmp_path):
    print("\nloop filter: running the ac deck")
    log, raw = ngspice.run(deck("chargepump_filter.sp"), tmp_path, "chargepump_filter", timeout_minutes=1)
    wave = measure.read_raw(raw, ["frequency", "vctrl"])
    f = np.real(wave["frequency"])
    z = wave["vctrl"]

    # Compare with the closed form over the whole sweep
    error = np.max(np.abs(np.abs(z) / np.abs(filter_impedance(f)) - 1))
    zero = 1 / (2 * np.pi * R1 * C1)
    pole = 1 / (2 * np.pi * R1 * C1 * C2 / (C1 + C2))
    print(f"loop filter: largest impedance error {error * 100:.3f}%, zero {zero / 1e6:.2f} MHz, pole {pole / 1e6:.1f} MHz")
    assert error < 0.01
    assert ZERO_WINDOW[0] < zero < ZERO_WINDOW[1]
    assert POLE_WINDOW[0] < pole < POLE_WINDOW[1]


def test_currents_and_switching(tmp_path):
    print("\ncharge pump: running the current deck (codes 0 and 7, three vctrl levels)")
    log, raw = ngspice.run(deck("chargepump_currents.sp"), tmp_path, "chargepump_currents", timeout_minutes=2)
    names = [f"{kind}_c{code}_{level}" for kind in ("both", "down") for code in (0, 7) for level in VCTRL]
    values = ngspice.printed(log, names + ["supply_c0_mid", "supply_c7_mid"])

    # Read each current and the mismatch with up and down on together
    down, up = {}, {}
    for code in (0, 7):
        for level, vctrl in VCTRL.items():
            key = (code, level)
            down[key] = -values[f"down_c{code}_{level}"]
            up[key] = down[key] + values[f"both_c{code}_{level}"]
            mismatch = (up[key] - down[key]) / down[key]
            print(f"code {code}, vctrl {vctrl:.3f} V: up {up[key] * 1e6:.2f} uA, down {down[key] * 1e6:.2f} uA, "
                  f"mismatch {mismatch * 100:+.2f}%")

    # Time the switches on the mid-level pumps
    wave = measure.read_raw(raw, ["v(up)", "v(dn)", "i(vctrl_c0_mid)", "i(vctrl_c7_mid)"])
    threshold = TYPICAL["vdd"] / 2
    switching = {}
    for code in (0, 7):
        current = wave[f"i(vctrl_c{code}_mid)"]
        switching[("up", code)] = switch_time(wave["time"], wave["v(up)"], current, threshold, up[(code, "mid")], 1.9e-9)
        switching[("dn", code)] = switch_time(wave["time"], wave["v(dn)"], current, threshold, -down[(code, "mid")], 2.5e-9)
    print("switching to 90%: " + ", ".join(f"{side} code {code} {value * 1e12:.1f} ps"
                                           for (side, code), value in switching.items()))

    # Read the supply power at the mid level
    power = {code: -values[f"supply_c{code}_mid"] * TYPICAL["vdd"] for code in (0, 7)}
    print(f"power: code 0 {power[0] * 1e6:.1f} uW, code 7 {power[7] * 1e6:.1f} uW")

    for (code, level), current in down.items():
        low, high = CURRENT_WINDOW[code]
        assert low < current < high, f"down current {current} at code {code}, {level}"
        assert low < up[(code, level)] < high, f"up current {up[(code, level)]} at code {code}, {level}"
        assert abs(up[(code, level)] - current) / current < MISMATCH_LIMIT
    for level in VCTRL:
        ratio = down[(7, level)] / down[(0, level)]
        assert abs(ratio / CODE_RATIO - 1) < CODE_RATIO_TOLERANCE, f"code 7 to code 0 ratio {ratio} at {level}"
    for value in switching.values():
        assert 0 < value < SWITCH_LIMIT
    for value in power.values():
        assert 0 < value < POWER_LIMIT


def test_pulse_moves_capacitor(tmp_path):
    print("\ncharge pump: running the pulse deck (code 7 into 2 pF)")
    text = deck("chargepump_pulse.sp", cload=CLOAD, start=START)
    log, raw = ngspice.run(text, tmp_path, "chargepump_pulse", timeout_minutes=1)
    wave = measure.read_raw(raw, ["v(vctrl)"])
    t, vctrl = wave["time"], wave["v(vctrl)"]

    # Compare each step with the nominal code 7 current for 1 ns
    expected = 13 * UNIT * 1e-9 / CLOAD
    before_up, after_up = np.interp([0.9e-9, 3e-9], t, vctrl)
    before_dn, after_dn = np.interp([3.9e-9, 6e-9], t, vctrl)
    step_up, step_dn = after_up - before_up, after_dn - before_dn
    print(f"start {before_up:.4f} V, up step {step_up * 1e3:+.2f} mV, dn step {step_dn * 1e3:+.2f} mV, "
          f"nominal {expected * 1e3:.2f} mV")
    assert PULSE_RATIO[0] < step_up / expected < PULSE_RATIO[1]
    assert PULSE_RATIO[0] < -step_dn / expected < PULSE_RATIO[1]


def test_enable_low_holds(tmp_path):
    print("\ncharge pump: running the hold deck (en low with up or dn held high)")
    log, _ = ngspice.run(deck("chargepump_hold.sp"), tmp_path, "chargepump_hold", timeout_minutes=1)
    names = [f"{side}_{level}" for side in ("up", "dn") for level in VCTRL]
    values = ngspice.printed(log, names + ["enabled"])
    for name in names:
        print(f"{name}: {values[name] * 1e9:+.3f} nA into vctrl")
    print(f"en high with dn held: {values['enabled'] * 1e6:+.2f} uA")
    for name in names:
        assert abs(values[name]) < HOLD_LIMIT
    assert -values["enabled"] > ENABLED_MINIMUM
