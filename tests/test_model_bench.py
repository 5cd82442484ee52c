# model bench tests

import math

import numpy as np
import pytest

from cupll import calibration, loopgain, model_bench, model_params, ngspice
from cupll.model_bench import BenchError

LEVELS = (0.25, 0.29, 0.33)

# Ring bench at tt_0v70_25c, GHz at the three levels
TYPICAL = [(3.435, 4.513, 5.567), (2.746, 3.660, 4.575), (2.181, 2.924, 3.677), (1.861, 2.501, 3.152),
           (1.494, 2.010, 2.535), (1.334, 1.795, 2.265), (1.178, 1.586, 2.002), (1.075, 1.448, 1.827)]


def params(bands=None, pump=None, r1=130.0, c1=800e-12, c2=27e-12):
    bands = bands or [tuple(value * 1e9 for value in row) for row in TYPICAL]
    pump = pump or [18e-6 * (6 + code) for code in range(8)]
    return model_params.ModelParams(corner="tt_0v70_25c", vdd=0.7, run="test", levels=LEVELS, bands=bands,
                                    pump_up=pump, pump_down=pump, r1=r1, c1=c1, c2=c2, divider_delay=65e-12,
                                    reset_delay=34e-12)


def linear_bands(slope, at_mid):
    """Bands that rise by slope Hz/V through at_mid[band] at v_mid."""
    return [tuple(middle + slope * (level - LEVELS[1]) for level in LEVELS) for middle in at_mid]


# preset levels

def test_levels_from_log():
    log = "level_lo = 2.550123e-01\nlevel_mid = 2.950000e-01\nlevel_hi = 3.349456e-01\n"
    assert model_bench.levels_from_log(log) == (0.255, 0.295, 0.3349)


def test_levels_must_rise_and_all_be_printed():
    with pytest.raises(BenchError):
        model_bench.levels_from_log("level_lo = 0.3349\nlevel_mid = 0.295\nlevel_hi = 0.255\n")
    with pytest.raises(ngspice.SimulationError):
        model_bench.levels_from_log("level_lo = 0.255\nlevel_hi = 0.3349\n")
    with pytest.raises(ngspice.SimulationError):
        model_bench.levels_from_log("level_lo = 0.255\nlevel_mid = 0.295\nlevel_hi = nan\n")


# ring windows

def ring_wave(windows, frequencies, stop, points_per_ns=2000):
    """Sine whose frequency steps at each window's start less its settling, phase continuous."""
    t = np.linspace(0, stop, int(stop * 1e9 * points_per_ns))
    change = [0.0] + [end for _, end in windows[:-1]]
    frequency = np.array(frequencies)[np.searchsorted(change, t, side="right") - 1]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(t))))
    return t, np.sin(phase)


@pytest.mark.parametrize("frequencies", [(2.0e9, 2.6e9, 3.1e9), (3.1e9, 2.6e9, 2.0e9)])
def test_window_frequencies_known_signal(frequencies):
    windows = model_bench.band_windows([0.85 * min(frequencies)] * 3)
    t, wave = ring_wave(windows, frequencies, windows[-1][1])
    found = model_bench.window_frequencies(t, wave, windows)
    assert found == pytest.approx(list(frequencies), rel=2e-4)


def test_window_frequencies_fail_on_a_short_run_or_a_moving_period():
    windows = model_bench.band_windows([2e9] * 3)
    t, wave = ring_wave(windows, (2.4e9, 2.8e9, 3.2e9), windows[-1][1])
    keep = t < windows[-1][0]
    with pytest.raises(BenchError):
        model_bench.window_frequencies(t[keep], wave[keep], windows)

    # a chirp that has not settled in the last window
    t = np.linspace(0, windows[-1][1], 40000)
    chirp = np.sin(2 * np.pi * (2.4e9 * t + 0.5 * 1.5e18 * t**2))
    with pytest.raises(ValueError, match="periods"):
        model_bench.window_frequencies(t, chirp, windows)


def test_band_windows_grow_as_the_guess_falls_and_wait_at_the_start():
    fast, slow = model_bench.band_windows([4e9, 4e9]), model_bench.band_windows([2e9, 2e9])
    assert fast[0][0] == pytest.approx(model_bench.FIRST_SETTLE)
    assert slow[0][1] - slow[0][0] == pytest.approx(2 * (fast[0][1] - fast[0][0]))
    assert slow[1][0] - slow[0][1] == pytest.approx(model_bench.SETTLE_PERIODS / 2e9)


def test_guesses_stay_under_the_bands():
    # ring runs of bands 0 to 3 at v_lo, v_mid and v_hi, and bands 4 to 7 at v_lo, in GHz
    runs = {
        1.15 * 1.10: ((3.099, 2.400, 1.860, 1.565), (3.812, 2.992, 2.330, 1.964), (4.480, 3.559, 2.784, 2.349),
                      (1.238, 1.098, 0.964, 0.876)),
        1.0: ((3.700, 2.877, 2.234, 1.882), (4.860, 3.840, 2.999, 2.531), (5.950, 4.764, 3.741, 3.164),
              (1.490, 1.322, 1.161, 1.056)),
        0.85 * 0.90: ((4.711, 3.719, 2.917, 2.470), (6.412, 5.149, 4.066, 3.452), (7.982, 6.499, 5.164, 4.395),
                      (1.965, 1.747, 1.537, 1.399)),
    }
    for passives, (*fast, slow) in runs.items():
        for index, measured in enumerate(fast):
            measured = np.array(measured) * 1e9
            bounds = model_bench.lower_bounds(index, range(4), passives)
            assert np.all(bounds < 0.95 * measured)
            assert np.all(bounds > 0.6 * measured)
        guesses = model_bench.scaled_guesses(fast[0][0] * 1e9, range(4, 8))
        assert np.all(guesses < 0.9 * np.array(slow) * 1e9)


def test_band_bits_switch_at_the_window_ends():
    windows = [(1e-9, 2e-9), (2.5e-9, 3.5e-9), (4e-9, 5e-9)]
    lines = model_bench.band_bits([3, 4, 5], windows, 0.7)
    assert lines[0] == "vb0 b0 0 PWL(0.000000e+00 0.7 2.000000e-09 0.7 2.020000e-09 0 3.500000e-09 0 3.520000e-09 0.7)"
    assert lines[1] == "vb1 b1 0 PWL(0.000000e+00 0.7 2.000000e-09 0.7 2.020000e-09 0)"
    assert lines[2] == "vb2 b2 0 PWL(0.000000e+00 0 2.000000e-09 0 2.020000e-09 0.7)"


def test_scan_deck_steps_the_bank(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    windows = model_bench.band_windows([2e9] * 4)
    text = model_bench.scan_deck(0.7, 0.29, [4, 5, 6, 7], windows, 4e-12, "scan")
    assert "vb2 b2 0 PWL(0.000000e+00 0.7)" in text
    assert "vb0 b0 0 PWL(0.000000e+00 0 " in text
    assert "vb0 b0 0 0\n" not in text and "vb2 b2 0 0.7\n" not in text
    assert "vt vtune 0 pwl(0 0.29 " in text

    # a ring deck without its bank sources must not pass
    monkeypatch.setattr(model_bench.ring_bench, "deck", lambda *arguments: "* ring\n.end\n")
    with pytest.raises(BenchError):
        model_bench.scan_deck(0.7, 0.29, [4, 5, 6, 7], windows, 4e-12, "scan")


# pump, PFD and filter

def test_pump_from_log():
    up, down = model_bench.pump_from_log("both = 2.0e-07\ndown = -1.0e-04\n")
    assert down == pytest.approx(100e-6)
    assert up == pytest.approx(100.2e-6)


def test_pump_from_log_fails_on_a_wrong_sign_or_a_missing_value():
    with pytest.raises(BenchError):
        model_bench.pump_from_log("both = 2.0e-07\ndown = 1.0e-04\n")
    with pytest.raises(ngspice.SimulationError):
        model_bench.pump_from_log("down = -1.0e-04\n")


def pulses(t, starts, width):
    wave = np.zeros_like(t)
    for start in starts:
        wave[(t >= start) & (t < start + width)] = 0.7
    return wave


def test_reset_delay_known_pulses():
    t = np.linspace(0, 4e-9, 40001)
    edges = [1e-9, 2e-9, 3e-9]
    up = pulses(t, [edge + 10e-12 for edge in edges], 30e-12)
    dn = pulses(t, [edge + 12e-12 for edge in edges], 50e-12)
    assert model_bench.reset_delay_from(t, up, dn, edges, 0.7) == pytest.approx(40e-12, abs=0.3e-12)
    assert model_bench.reset_delay_from(t, dn, up, edges, 0.7) == pytest.approx(40e-12, abs=0.3e-12)
    only = model_bench.reset_delay_from(t, up, up, edges, 0.7)
    assert only == pytest.approx(30e-12, abs=0.3e-12)


def test_reset_delay_fails_on_a_missing_or_endless_pulse():
    t = np.linspace(0, 4e-9, 40001)
    edges = [1e-9, 2e-9, 3e-9]
    up = pulses(t, [edge + 10e-12 for edge in edges], 30e-12)
    with pytest.raises(BenchError):
        model_bench.reset_delay_from(t, up, pulses(t, edges[:2], 30e-12), edges, 0.7)
    with pytest.raises(BenchError):
        model_bench.reset_delay_from(t, up, pulses(t, edges, 0.5e-9), edges, 0.7)


def test_corner_filter_scales_the_netlist_values():
    netlist = (".subckt loopfilter vctrl vss\nR1 vctrl mid {130*res_scale}\nC1 mid vss {800p*cap_scale}\n"
               "C2 vctrl vss {27p*cap_scale}\n.ends loopfilter\n")
    r1, c1, c2 = model_bench.corner_filter(netlist, 1.15, 1.1)
    assert (r1, c1, c2) == pytest.approx((149.5, 880e-12, 29.7e-12))
    with pytest.raises(ValueError):
        model_bench.corner_filter(netlist.replace("C2 vctrl vss {27p*cap_scale}\n", ""), 1.0, 1.0)


def test_parameters_round_trip(tmp_path):
    made = model_bench.build_params("tt_0v70_25c", 0.7, "test run", LEVELS,
                                    [tuple(value * 1e9 for value in row) for row in TYPICAL],
                                    ([20e-6 * (6 + code) for code in range(8)], [21e-6 * (6 + code) for code in range(8)]),
                                    (130.0, 800e-12, 27e-12), 65e-12, 34e-12)
    path = tmp_path / "model_params.toml"
    path.write_text(model_params.dumps(made))
    again = model_params.load(path)
    assert again.bands[3] == pytest.approx(made.bands[3], rel=1e-5)
    assert again.pump_down[7] == pytest.approx(273e-6)
    assert again.reset_delay == pytest.approx(34e-12)


# bracketing bands and counts

def test_bracketing_bands_known_table():
    model = params()
    assert model_bench.bracketing(model, 15) == [0, 1]
    assert model_bench.bracketing(model, 8) == [3, 4, 5, 6]
    assert model_bench.bracketing(model, 11) == [1, 2, 3]


def test_count_pairs_are_the_controller_counts():
    model = params()
    pairs = model_bench.count_pairs(model)
    assert (15, 0, 117, 190) in pairs
    assert (8, 5, 85, 144) in pairs
    assert (8, 6, 75, 128) in pairs
    for n, band, low, high in pairs:
        assert low == calibration.count_edges(model.bands[band][0], n, calibration.PUMP_WINDOW)
        assert high == calibration.count_edges(model.bands[band][2], n, calibration.PUMP_WINDOW)


def test_lock_voltage_linear_and_curved():
    model = params(linear_bands(20e9, [4.0e9 - 0.4e9 * band for band in range(8)]))
    assert model_bench.lock_voltage(model, 0, 3.8e9) == pytest.approx(0.28, abs=1e-7)
    curved = [(3.0e9, 3.5e9, 3.9e9)] + [row for row in model.bands[1:]]
    model = params(curved)
    voltage = model_bench.lock_voltage(model, 0, 3.75e9)
    assert model.frequency(0, voltage) == pytest.approx(3.75e9, rel=1e-9)
    assert LEVELS[1] < voltage < LEVELS[2]
    with pytest.raises(BenchError):
        model_bench.lock_voltage(model, 0, 4.0e9)


# loop

def second_order_f3db(icp, kvco, n, r1, c1):
    """-3 dB frequency of the type-II second-order loop, with no C2 and no delay."""
    omega_n = math.sqrt(icp * kvco * 2 * math.pi / (n * c1)) / math.sqrt(2 * math.pi)
    zeta = icp * kvco * r1 / n / 2 / omega_n
    a = 1 + 2 * zeta**2
    return omega_n * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def test_loop_known_bandwidth():
    model = params(linear_bands(20e9, [4.0e9 - 0.4e9 * band for band in range(8)]), c2=1e-17)
    _, loop = model_bench.loop_at(model, 15, 0, 3, delay=0.0)
    assert loop.kvco == pytest.approx(20e9)
    assert loop.icp == pytest.approx(9 * 18e-6)
    expected = second_order_f3db(9 * 18e-6, 20e9, 15, 130.0, 800e-12)
    assert loop.f3db() == pytest.approx(expected, rel=2e-3)

    # the default carries the half-period sampling delay, which lowers the margin
    _, sampled = model_bench.loop_at(model, 15, 0, 3)
    assert sampled.delay == pytest.approx(2e-9)
    assert sampled.phase_margin() < loop.phase_margin() - 1


def test_pump_current_is_the_mean_of_up_and_down():
    model = params()
    model.pump_up[2], model.pump_down[2] = 150e-6, 130e-6
    assert model_bench.pump_current(model, 2) == pytest.approx(140e-6)


def row(n, band, f3db, margin, verdict=0):
    return {"n": n, "band": band, "verdict": verdict, "code": 2, "f3db": f3db, "phase_margin": margin}


def all_n(f3db=7e6, margin=62.0):
    return [row(n, 1, f3db, margin) for n in calibration.N_RANGE]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_both_ends_in_either_order(order):
    rows = all_n() + [row(9, 2, 5.0e6, 64.0), row(12, 3, 9.5e6, 58.0)]
    found = model_bench.worst(rows[::order])
    assert found["bw_min"]["f3db"] == 5.0e6
    assert found["bw_max"]["f3db"] == 9.5e6
    assert found["pm_min"]["phase_margin"] == 58.0
    assert (found["pm_min"]["n"], found["pm_min"]["band"]) == (12, 3)


def test_worst_skips_refused_bands_and_fails_without_a_band():
    rows = all_n() + [row(10, 4, 1e6, 10.0, verdict=2)]
    found = model_bench.worst(rows)
    assert found["bw_min"]["f3db"] == 7e6
    assert found["pm_min"]["phase_margin"] == 62.0
    with pytest.raises(BenchError, match="N = 13"):
        model_bench.worst([entry for entry in all_n() if entry["n"] != 13])
    with pytest.raises(BenchError):
        model_bench.worst(all_n()[:-1] + [row(15, 1, math.nan, 60.0)])


def test_loop_rows_need_one_decision_per_pair():
    model = params()
    pairs = model_bench.count_pairs(model)
    with pytest.raises(BenchError):
        model_bench.loop_rows(model, pairs, [(0, 2, False)] * (len(pairs) - 1))


def spread_model():
    """Linear bands of one gain, and every pair accepted at a code that varies with the pair."""
    model = params(linear_bands(20e9, [4.0e9 - 0.4e9 * band for band in range(8)]))
    pairs = model_bench.count_pairs(model)
    rows = model_bench.loop_rows(model, pairs, [(0, index % 8, False) for index in range(len(pairs))])
    return model, rows


def independent_f3db(row, scale):
    return loopgain.Loop(icp=scale * 18e-6 * (6 + row["code"]), r1=130.0, c1=800e-12, c2=27e-12, kvco=20e9,
                         n=row["n"]).f3db()


@pytest.mark.parametrize("order", [1, -1])
def test_spread_extremes_known_answer_in_either_order(order):
    model, rows = spread_model()
    found = model_bench.spread_extremes(model, rows[::order], 0.15)
    least = min(rows, key=lambda entry: independent_f3db(entry, 0.85))
    greatest = max(rows, key=lambda entry: independent_f3db(entry, 1.15))
    row, f3db = found["bw_min_3sigma"]
    assert (row["n"], row["band"], row["code"]) == (least["n"], least["band"], least["code"])
    assert f3db == pytest.approx(independent_f3db(least, 0.85), rel=1e-3)
    row, f3db = found["bw_max_3sigma"]
    assert (row["n"], row["band"], row["code"]) == (greatest["n"], greatest["band"], greatest["code"])
    assert f3db == pytest.approx(independent_f3db(greatest, 1.15), rel=1e-3)

    # Nearly in proportion with the current, below the nominal least and above the nominal greatest
    nominal = model_bench.worst(rows)
    assert 0.8 < found["bw_min_3sigma"][1] / nominal["bw_min"]["f3db"] < 0.9
    assert 1.1 < found["bw_max_3sigma"][1] / nominal["bw_max"]["f3db"] < 1.2


@pytest.mark.parametrize("three_sigma", [0.0, -0.15, 1.0, math.nan, math.inf, "0.15", None, True])
def test_spread_extremes_reject_a_garbled_spread(three_sigma):
    model, rows = spread_model()
    with pytest.raises(BenchError):
        model_bench.spread_extremes(model, rows, three_sigma)


def test_spread_extremes_need_accepted_bands():
    model, rows = spread_model()
    with pytest.raises(BenchError):
        model_bench.spread_extremes(model, [dict(entry, verdict=2) for entry in rows], 0.15)
    with pytest.raises(BenchError):
        model_bench.spread_extremes(model, [entry for entry in rows if entry["n"] != 11], 0.15)


# pump calibration logic

def test_read_pumpcal_lines():
    lines = ["pair 100 150 0 5 0", "pair 130 150 1 7 1", "done 2", "benches/ctrl_pumpcal_tb.sv:30: $finish called at 2 (1ps)"]
    assert model_bench.read_pumpcal(lines, [(100, 150), (130, 150)]) == [(0, 5, False), (1, 7, True)]


@pytest.mark.parametrize("lines", [
    ["pair 100 150 0 5 0", "pair 130 150 1 7 1"],
    ["pair 100 150 0 5 0", "done 1"],
    ["pair 100 150 0 5 0", "pair 130 150 1 x 1", "done 2"],
    ["pair 100 150 0 5 0", "pair 131 150 1 7 1", "done 2"],
    ["pair 100 150 0 5 0", "warning: something", "pair 130 150 1 7 1", "done 2"],
])
def test_read_pumpcal_fails_on_missing_or_garbled_lines(lines):
    with pytest.raises(BenchError):
        model_bench.read_pumpcal(lines, [(100, 150), (130, 150)])


def test_pumpcal_logic_agrees_with_the_calibration_rule(tmp_path):
    pairs = [(100, 150), (126, 175), (90, 137), (120, 128), (128, 200), (140, 120), (60, 160), (110, 150)]
    print(f"ctrl_pumpcal on {len(pairs)} pairs")
    decisions = model_bench.pumpcal_decisions(pairs, tmp_path)
    steps = {0: 0, 1: 1, -1: 2, None: 3}
    for (low, high), (verdict, code, clamped) in zip(pairs, decisions):
        assert verdict == steps[calibration.bracket_step(low, high)]
        if high > low:
            assert (code, clamped) == calibration.pump_code(low, high)


def test_pumpcal_fails_without_the_rtl(tmp_path):
    with pytest.raises(BenchError):
        model_bench.pumpcal_decisions([(100, 150)], tmp_path, rtl=tmp_path)
    with pytest.raises(calibration.CountError):
        model_bench.pumpcal_decisions([(100, 1024)], tmp_path)


# cold start

def test_state_times_known_trace():
    entries = {"BIAS": 0.0, "DIVRST": 0.13e-6, "BAND": 0.15e-6, "PUMP": 0.92e-6, "CLOSE": 1.95e-6,
               "LOCKWAIT": 1.954e-6, "LOCKED": 2.6e-6}
    spans = dict(model_bench.state_times(entries))
    assert spans["BIAS"] == pytest.approx(0.13e-6)
    assert spans["PUMP"] == pytest.approx(1.03e-6)
    assert spans["LOCKWAIT"] == pytest.approx(0.646e-6)
    assert "LOCKED" not in spans
    assert sum(spans.values()) == pytest.approx(2.6e-6)
    assert dict(model_bench.state_times({**entries, "NOREF": 3e-6})) == spans


# jitter lock case

def rule_rows(model):
    """Rows with the calibration function's verdict and code for every pair, as the RTL gives them."""
    pairs = model_bench.count_pairs(model)
    decisions = []
    for n, band, low, high in pairs:
        step = calibration.bracket_step(low, high)
        code, clamped = calibration.pump_code(low, high) if step == 0 else (0, False)
        decisions.append((0 if step == 0 else 1, code, clamped))
    return model_bench.loop_rows(model, pairs, decisions)


def test_lock_case_is_the_calibrated_band_at_n15():
    model = params()
    rows = rule_rows(model)
    band, code = model_bench.lock_case(model, rows)
    expected = calibration.calibrate_counts(
        15, lambda index: calibration.count_edges(model.bands[index][1], 15, calibration.BAND_WINDOW),
        lambda index: tuple(calibration.count_edges(model.bands[index][place], 15, calibration.PUMP_WINDOW)
                            for place in (0, 2)))
    assert (band, code) == (expected.band, expected.code)
    assert band in model_bench.bracketing(model, 15)


def test_lock_case_fails_when_the_rtl_disagrees():
    model = params()
    rows = rule_rows(model)
    band, code = model_bench.lock_case(model, rows)
    for row in rows:
        if row["n"] == 15 and row["band"] == band:
            row["code"] = (code + 1) % 8
    with pytest.raises(BenchError):
        model_bench.lock_case(model, rows)
