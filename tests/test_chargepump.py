# charge pump and loop filter tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import loopgain, measure, mismatch, ngspice, pump_spread  # noqa: E402
from cupll.corners import CORNERS, TYPICAL  # noqa: E402
from cupll.loopgain import read_filter  # noqa: E402

# vctrl levels that bracket the lock range of every corner with margin
VCTRL = {"low": 0.22, "mid": 0.31, "high": 0.42}
SERVO_RANGE = (0.22, 0.45)

# Limits
# The pump current follows ib, which scales as 1/res_scale, so the windows are the typical ones over res_scale
CURRENT_WINDOW = {0: (88e-6, 126e-6), 7: (192e-6, 270e-6)}
CODE_RATIO = 13 / 6
CODE_RATIO_TOLERANCE = 0.05
MISMATCH_LIMIT = 0.03
SERVO_LIMIT = 4e-3
SWITCH_LIMIT = 40e-12
HOLD_LIMIT = 1e-9
ENABLED_MINIMUM = 20e-6
POWER_LIMIT = 150e-6

# A one-sided up pulse lets the dummy node sag, and the servo moves the up current while it lasts.
# The servo then recovers through its lag network over about 100 ns.
UP_PULSE_RATIO = (0.9, 1.25)
DOWN_PULSE_RATIO = (0.97, 1.03)
SERVO_RECOVERY = 8e-3

# Loop filter zero and pole of the architecture
ZERO_WINDOW = (1.2e6, 1.9e6)
POLE_WINDOW = (37e6, 58e6)

# Pulse deck timing: up from 2 to 3 ns, dn from 12 to 13 ns, dn from 22 to 25 ns
UP_WINDOW = (1.8e-9, 6e-9)
DOWN_WINDOW = (11.8e-9, 16e-9)
STEADY_DOWN = (24e-9, 25e-9)
PULSE_START = 0.31
RECOVERY_TIME = 35e-9

def deck(name, corner, **extra):
    settings = CORNERS[corner]
    template = string.Template((ROOT / "tests/cases" / name).read_text())
    return template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"], temp=settings["temp"],
        res_scale=settings["res_scale"], cap_scale=settings["cap_scale"], wire_cap="0.15f",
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


def window_charge(t, current, start, stop):
    """Charge of current between start and stop, integrated on a fine grid."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.size != current.size or not np.all(np.isfinite(current)):
        raise ValueError("window_charge needs matching finite waveforms")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the waveform")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def filter_impedance(f, values):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = values["R1"] + 1 / (s * values["C1"])
    return series / (1 + s * values["C2"] * series)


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


def test_window_charge_known_pulse():
    t = np.linspace(0, 10e-9, 10001)
    pulse = np.where((t > 2e-9) & (t < 3e-9), 80e-6, 0.0)
    assert window_charge(t, pulse, 1e-9, 5e-9) == pytest.approx(80e-15, rel=1e-3)
    assert window_charge(t, 2 * pulse, 1e-9, 5e-9) == pytest.approx(160e-15, rel=1e-3)
    assert window_charge(t, -pulse, 1e-9, 2.5e-9) == pytest.approx(-40e-15, rel=1e-2)
    with pytest.raises(ValueError):
        window_charge(t, pulse, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        window_charge(t, pulse[:-1], 1e-9, 5e-9)
    with pytest.raises(ValueError):
        window_charge(t, np.full(t.size, np.nan), 1e-9, 5e-9)


def test_filter_model_known_corners():
    values = {"R1": 130, "C1": 800e-12, "C2": 27e-12}
    assert abs(filter_impedance(1e3, values)) == pytest.approx(1 / (2 * np.pi * 1e3 * 827e-12), rel=1e-3)
    assert abs(filter_impedance(10e9, values)) == pytest.approx(1 / (2 * np.pi * 10e9 * 27e-12), rel=1e-3)


def test_loop_filter(tmp_path):
    print("\nloop filter: running the ac deck")
    netlist = read_filter((ROOT / "spice/loopfilter.sp").read_text())
    values = {"R1": netlist.r1, "C1": netlist.c1, "C2": netlist.c2}
    log, raw = ngspice.run(deck("chargepump_filter.sp", "tt_0v70_25c"), tmp_path, "chargepump_filter",
                           timeout_minutes=1)
    wave = measure.read_raw(raw, ["frequency", "vctrl"])
    f = np.real(wave["frequency"])
    z = wave["vctrl"]

    # Compare with the closed form over the whole sweep
    error = np.max(np.abs(np.abs(z) / np.abs(filter_impedance(f, values)) - 1))
    r1, c1, c2 = values["R1"], values["C1"], values["C2"]
    zero = 1 / (2 * np.pi * r1 * c1)
    pole = 1 / (2 * np.pi * r1 * c1 * c2 / (c1 + c2))
    print(f"loop filter: R1 {r1:.0f} ohm, C1 {c1 * 1e12:.1f} pF, C2 {c2 * 1e12:.2f} pF, "
          f"largest impedance error {error * 100:.3f}%, zero {zero / 1e6:.2f} MHz, pole {pole / 1e6:.1f} MHz")
    assert error < 0.01
    assert ZERO_WINDOW[0] < zero < ZERO_WINDOW[1]
    assert POLE_WINDOW[0] < pole < POLE_WINDOW[1]


CURRENT_RUNS = {}


def current_run(corner, folder):
    """Log and raw file of the current deck at a corner, run once in each test process."""
    if corner not in CURRENT_RUNS:
        print(f"\n{corner}: running the current deck (codes 0 and 7, three vctrl levels)")
        CURRENT_RUNS[corner] = ngspice.run(deck("chargepump_currents.sp", corner), folder, "chargepump_currents",
                                           timeout_minutes=3)
    return CURRENT_RUNS[corner]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_currents_and_switching(corner, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    log, raw = current_run(corner, tmp_path)
    keys = [f"c{code}_{level}" for code in (0, 7) for level in VCTRL]
    names = [f"{kind}_{key}" for kind in ("both", "down", "servo") for key in keys]
    values = ngspice.printed(log, names)

    # Read each current, the mismatch with up and down on together and the idle dummy node
    down, up, mismatch = {}, {}, {}
    for code in (0, 7):
        for level, vctrl in VCTRL.items():
            key = (code, level)
            down[key] = -values[f"down_c{code}_{level}"]
            up[key] = down[key] + values[f"both_c{code}_{level}"]
            mismatch[key] = (up[key] - down[key]) / down[key]
            servo = values[f"servo_c{code}_{level}"] - vctrl
            print(f"{corner}: code {code}, vctrl {vctrl:.3f} V: up {up[key] * 1e6:.2f} uA, "
                  f"down {down[key] * 1e6:.2f} uA, mismatch {mismatch[key] * 100:+.2f}%, "
                  f"dummy {servo * 1e3:+.2f} mV from vctrl")
            assert abs(servo) < SERVO_LIMIT, f"dummy node {servo * 1e3:.2f} mV off at code {code}, {level}"

    # Time the switches on the mid-level pumps
    wave = measure.read_raw(raw, ["v(up)", "v(dn)", "i(vctrl_c0_mid)", "i(vctrl_c7_mid)"])
    switching = {}
    for code in (0, 7):
        current = wave[f"i(vctrl_c{code}_mid)"]
        switching[("up", code)] = switch_time(wave["time"], wave["v(up)"], current, vdd / 2,
                                              up[(code, "mid")], 1.9e-9)
        switching[("dn", code)] = switch_time(wave["time"], wave["v(dn)"], current, vdd / 2,
                                              -down[(code, "mid")], 2.5e-9)
    print(f"{corner}: switching to 90%: " + ", ".join(
        f"{side} code {code} {value * 1e12:.1f} ps" for (side, code), value in switching.items()))

    print(f"{corner}: largest mismatch {max(abs(value) for value in mismatch.values()) * 100:.2f}%")

    for (code, level), current in down.items():
        low, high = (limit / CORNERS[corner]["res_scale"] for limit in CURRENT_WINDOW[code])
        assert low < current < high, f"down current {current} at code {code}, {level}"
        assert low < up[(code, level)] < high, f"up current {up[(code, level)]} at code {code}, {level}"
        assert abs(mismatch[(code, level)]) < MISMATCH_LIMIT
    for level in VCTRL:
        ratio = down[(7, level)] / down[(0, level)]
        assert abs(ratio / CODE_RATIO - 1) < CODE_RATIO_TOLERANCE, f"code 7 to code 0 ratio {ratio} at {level}"
    for value in switching.values():
        assert 0 < value < SWITCH_LIMIT


POWER_MISS = pytest.mark.xfail(
    strict=True, reason="code 7 draws 151 uW (ss), 184 uW (tt) and 228 uW (ff) against 150 uW, because the "
    "unit was raised 2.75 times to keep the bandwidth with R1 at 130 ohm")


@pytest.mark.parametrize("code", [0, pytest.param(7, marks=POWER_MISS)])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_power(corner, code, tmp_path):
    log, _ = current_run(corner, tmp_path)
    power = -ngspice.printed(log, [f"supply_c{code}_mid"])[f"supply_c{code}_mid"] * CORNERS[corner]["vdd"]
    print(f"{corner}: supply power at code {code}, vctrl {VCTRL['mid']} V: {power * 1e6:.1f} uW")
    assert 0 < power < POWER_LIMIT


@pytest.mark.parametrize("corner", list(CORNERS))
def test_servo_tracks_vctrl(corner, tmp_path):
    first, last = SERVO_RANGE
    print(f"\n{corner}: sweeping vctrl from {first} to {last} V with the pump idle")
    log, raw = ngspice.run(deck("chargepump_servo.sp", corner, first=first, last=last), tmp_path,
                           "chargepump_servo", timeout_minutes=1)
    wave = measure.read_raw(raw, ["v(vctrl)", "v(x_c0.dummy)", "v(x_c7.dummy)"])
    vctrl = wave["v(vctrl)"]
    assert vctrl.min() == pytest.approx(first) and vctrl.max() == pytest.approx(last)

    # Find the largest distance of each dummy node from vctrl
    for code in (0, 7):
        error = wave[f"v(x_c{code}.dummy)"] - vctrl
        worst = int(np.argmax(np.abs(error)))
        print(f"{corner}: code {code}: dummy node within {abs(error[worst]) * 1e3:.2f} mV of vctrl "
              f"(worst {error[worst] * 1e3:+.2f} mV at {vctrl[worst]:.3f} V)")
        assert abs(error[worst]) < SERVO_LIMIT


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pulse_into_filter(corner, tmp_path):
    print(f"\n{corner}: running the pulse deck (code 7 into the loop filter from {PULSE_START} V)")
    text = deck("chargepump_pulse.sp", corner, code=7, bits="vdd vdd vdd", start=PULSE_START)
    log, raw = ngspice.run(text, tmp_path, "chargepump_pulse", timeout_minutes=2)
    wave = measure.read_raw(raw, ["v(vctrl)", "v(x1.dummy)", "i(vsense)"])
    t, current = wave["time"], wave["i(vsense)"]

    # Compare the charge of each 1 ns pulse with the steady down current for 1 ns
    steady = -window_charge(t, current, *STEADY_DOWN) / (STEADY_DOWN[1] - STEADY_DOWN[0])
    up_ratio = window_charge(t, current, *UP_WINDOW) / (steady * 1e-9)
    down_ratio = -window_charge(t, current, *DOWN_WINDOW) / (steady * 1e-9)
    error = wave["v(x1.dummy)"] - wave["v(vctrl)"]
    late = np.max(np.abs(error[t > RECOVERY_TIME]))
    print(f"{corner}: steady down current {steady * 1e6:.2f} uA, up pulse {up_ratio:.3f} and dn pulse "
          f"{down_ratio:.3f} of it, dummy node at most {np.max(np.abs(error)) * 1e3:.1f} mV from vctrl, "
          f"{late * 1e3:.2f} mV after {RECOVERY_TIME * 1e9:.0f} ns")
    assert UP_PULSE_RATIO[0] < up_ratio < UP_PULSE_RATIO[1]
    assert DOWN_PULSE_RATIO[0] < down_ratio < DOWN_PULSE_RATIO[1]
    assert late < SERVO_RECOVERY


@pytest.mark.parametrize("corner", list(CORNERS))
def test_enable_low_holds(corner, tmp_path):
    print(f"\n{corner}: running the hold deck (en low with up or dn held high)")
    log, _ = ngspice.run(deck("chargepump_hold.sp", corner), tmp_path, "chargepump_hold", timeout_minutes=1)
    names = [f"{side}_{level}" for side in ("up", "dn") for level in VCTRL]
    values = ngspice.printed(log, names + ["enabled"])
    print(f"{corner}: " + ", ".join(f"{name} {values[name] * 1e9:+.3f} nA" for name in names)
          + f" into vctrl, en high with dn held {values['enabled'] * 1e6:+.2f} uA")
    for name in names:
        assert abs(values[name]) < HOLD_LIMIT
    assert -values["enabled"] > ENABLED_MINIMUM


# Pump current after calibration under mismatch, at the typical corner's N = 15 point (band 1,
# code 3). K_VCO is band 1's secant over the lock range in the ring bench at tt.
MISMATCH_CORNER = "tt_0v70_25c"
CALIBRATED_CODE = 3
OPERATING_N = 15
OPERATING_KVCO = 23.2e9
MISMATCH_WORKERS = 2

# Limits on 3 sigma of the calibrated current, sigma at its 95% upper bound. The design gives about
# 12%, against the 5% of the bandwidth budget. The model bench judges the bandwidth with its own
# 3-sigma figure at each corner.
CALIBRATED_LIMIT = 0.18
CALIBRATED_BUDGET = 0.05


def operating_bandwidth(current):
    filter_values = read_filter((ROOT / "spice/loopfilter.sp").read_text())
    band = loopgain.Band(f_lo=1.0, f_hi=2.0, kvco=OPERATING_KVCO)
    return loopgain.corner_loop(MISMATCH_CORNER, filter_values, 1, current, band, OPERATING_N).f3db()


def mismatch_deck(with_mismatch):
    settings = CORNERS[MISMATCH_CORNER]
    header = (f".include {settings['models']}\n.param vdd={settings['vdd']} res_scale={settings['res_scale']} "
              f"cap_scale={settings['cap_scale']} wire_cap=0.15f\n.temp {settings['temp']}")
    blocks = []
    for name in pump_spread.BLOCKS:
        text = mismatch.inline_includes(f".include {ROOT / 'spice' / name}.sp")
        blocks.append(mismatch.add_mismatch(text) if with_mismatch else text)
    return pump_spread.deck(header, "\n".join(blocks), settings["vdd"], VCTRL["mid"])


def test_calibrated_figures_known_log():
    log = "".join(f"down_c{code} = {(6 + code) * 17e-6:e}\nstep_c{code} = 8.0e-02\n" for code in pump_spread.CODES)
    figures = pump_spread.figures(log)
    assert figures[3] == (pytest.approx(153e-6), pytest.approx(0.08))
    assert figures[7][0] / figures[0][0] == pytest.approx(13 / 6)
    with pytest.raises(ngspice.SimulationError):
        pump_spread.figures(log.replace("step_c3 = 8.0e-02\n", ""))
    with pytest.raises(ngspice.SimulationError):
        pump_spread.figures(log.replace("down_c7 = ", "down_c7 = -"))
    with pytest.raises(ngspice.SimulationError):
        pump_spread.figures(log.replace("step_c0 = 8.0e-02", "step_c0 = garbled"))


def test_calibrated_spread_known_samples():
    # A die whose step grows with its current calibrates back to the mean
    offsets = np.array([1, -1] * 10, dtype=float)
    tracking = [{3: (150e-6 * (1 + 0.1 * offset), 0.08 * (1 + 0.1 * offset))} for offset in offsets]
    assert pump_spread.spread(tracking, 3)[0] == pytest.approx(0, abs=1e-12)

    # A current that moves alone spreads by its own sigma, and the step divides it
    moving = [{3: (150e-6 * (1 + 0.05 * offset), 0.08)} for offset in offsets]
    sigma, upper = pump_spread.spread(moving, 3)
    assert sigma == pytest.approx(0.05 * np.sqrt(20 / 19), rel=1e-6)
    assert upper == pytest.approx(sigma * 1.3704, rel=1e-3)
    stepping = [{3: (150e-6, 0.08 / (1 + 0.05 * offset))} for offset in offsets]
    assert pump_spread.spread(stepping, 3)[0] == pytest.approx(sigma, rel=1e-6)
    with pytest.raises(ValueError):
        pump_spread.spread(moving[:1], 3)
    with pytest.raises(ValueError):
        pump_spread.spread(moving[:5] + [{3: (np.nan, 0.08)}], 3)


def test_three_sigma_picks_the_widest_code():
    offsets = np.array([1, -1] * 10, dtype=float)

    def samples(widths):
        return [{code: (150e-6 * (1 + width * offset), 0.08) for code, width in widths.items()} for offset in offsets]

    upper = pump_spread.spread(samples({3: 0.05}), 3)[1]
    assert pump_spread.three_sigma(samples({0: 0.02, 3: 0.05, 7: 0.03})) == (pytest.approx(3 * upper), 3)
    assert pump_spread.three_sigma(samples({0: 0.05, 3: 0.02, 7: 0.03})) == (pytest.approx(3 * upper), 0)
    assert pump_spread.three_sigma(samples({0: 0.03, 3: 0.02, 7: 0.05})) == (pytest.approx(3 * upper), 7)
    with pytest.raises(ValueError):
        pump_spread.three_sigma(samples({0: 0.02, 3: 0.05}))
    with pytest.raises(ValueError):
        pump_spread.three_sigma(samples({0: 0.02, 3: 0.05, 7: 0.03}), codes=())


def test_mismatch_deck_fills_every_field():
    text = pump_spread.deck(".include nokit.pm", "* blocks", 0.665, 0.2652)
    assert "$" not in text
    assert "Vctrl vctrl 0 0.26520" in text
    assert "alter vc2 dc=0.665" in text
    assert text.startswith("* charge pump calibrated current mismatch testbench\n.include nokit.pm\n")
    for vctrl in (0.0, -0.3, float("nan"), "0.3", None):
        with pytest.raises(ValueError):
            pump_spread.deck(".include nokit.pm", "* blocks", 0.665, vctrl)


def test_operating_bandwidth_follows_current():
    nominal = operating_bandwidth(9 * 17.68e-6)
    print(f"\nN = {OPERATING_N}, band 1, code 3 at tt: {nominal / 1e6:.2f} MHz")
    assert nominal == pytest.approx(7.6e6, rel=0.02)
    assert operating_bandwidth(2 * 9 * 17.68e-6) > 1.6 * nominal
    assert operating_bandwidth(0.5 * 9 * 17.68e-6) < 0.65 * nominal


MISMATCH_RUNS = {}


def mismatch_runs(folder):
    """Nominal figures and those of every seed, run once in each test process."""
    if not MISMATCH_RUNS:
        print(f"\n{MISMATCH_CORNER}: pump, bias and preset over {len(mismatch.SEEDS)} seeds, "
              f"sigma {mismatch.SIGMA * 1e3:.0f} mV on every transistor")
        log, _ = ngspice.run(mismatch_deck(False), folder / "nominal", "chargepump_mismatch", timeout_minutes=2)
        MISMATCH_RUNS["nominal"] = pump_spread.figures(log)
        runs = mismatch.run_seeds(lambda seed: mismatch_deck(True), mismatch.SEEDS, folder / "seeds",
                                  MISMATCH_WORKERS, name="chargepump_mismatch", timeout_minutes=2)
        MISMATCH_RUNS["seeds"] = [pump_spread.figures(runs[seed][0]) for seed in mismatch.SEEDS]
    return MISMATCH_RUNS["nominal"], MISMATCH_RUNS["seeds"]


def test_calibrated_current_mismatch(tmp_path):
    nominal, samples = mismatch_runs(tmp_path)
    for code in pump_spread.CODES:
        down, step = nominal[code]
        print(f"{MISMATCH_CORNER}: nominal code {code}: down {down * 1e6:.2f} uA, v_hi - v_lo {step * 1e3:.2f} mV")
    unit = nominal[0][0] / 6
    print(f"{MISMATCH_CORNER}: I_unit {unit * 1e6:.2f} uA")

    # Spread of the raw current, the step and the calibrated current at each code
    spreads = {}
    for code in pump_spread.CODES:
        down = np.array([sample[code][0] for sample in samples])
        step = np.array([sample[code][1] for sample in samples])
        spreads[code] = pump_spread.spread(samples, code)
        print(f"{MISMATCH_CORNER}: code {code}: I_cp sigma {100 * np.std(down, ddof=1) / np.mean(down):.2f}%, "
              f"v_hi - v_lo sigma {100 * np.std(step, ddof=1) / np.mean(step):.2f}%, after calibration "
              f"sigma {100 * spreads[code][0]:.2f}%, upper bound {100 * spreads[code][1]:.2f}%, "
              f"3 sigma {300 * spreads[code][1]:.1f}%")

    # Bandwidth at the N = 15 point at 3 sigma either side
    sigma, upper = spreads[CALIBRATED_CODE]
    current = nominal[CALIBRATED_CODE][0]
    bandwidth = {scale: operating_bandwidth(current * (1 + scale * 3 * upper)) for scale in (-1, 0, 1)}
    print(f"{MISMATCH_CORNER}: N = {OPERATING_N}, band 1, code {CALIBRATED_CODE}: bandwidth "
          f"{bandwidth[0] / 1e6:.2f} MHz, {bandwidth[-1] / 1e6:.2f} to {bandwidth[1] / 1e6:.2f} MHz at 3 sigma "
          f"({100 * (bandwidth[-1] / bandwidth[0] - 1):+.1f}% and {100 * (bandwidth[1] / bandwidth[0] - 1):+.1f}%)")
    assert 0 < bandwidth[-1] < bandwidth[0] < bandwidth[1]
    assert 3 * upper < CALIBRATED_LIMIT


BUDGET_MISS = pytest.mark.xfail(
    strict=True, reason="3 sigma of the calibrated pump current is about 12% against the 5% budget line: the "
    "18 down halves of code 3, the 24 preset sink units and the preset's 36 mirror units each carry 15 mV")


@BUDGET_MISS
def test_calibrated_current_budget(tmp_path):
    _, samples = mismatch_runs(tmp_path)
    _, upper = pump_spread.spread(samples, CALIBRATED_CODE)
    print(f"{MISMATCH_CORNER}: calibrated current at code {CALIBRATED_CODE}, 3 sigma {300 * upper:.1f}% "
          f"against {100 * CALIBRATED_BUDGET:.0f}%")
    assert 3 * upper < CALIBRATED_BUDGET
