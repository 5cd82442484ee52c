# reference watch bounds

from dataclasses import replace
from pathlib import Path

import pytest

from cupll import model_params, watch_bounds
from cupll.model_ctrl import REF_PERIOD

ROOT = Path(__file__).resolve().parent.parent
FAST = ROOT / "tests" / "cases" / "model_fast.toml"
TYPICAL = ROOT / "tests" / "cases" / "model_typical.toml"


def test_detection_and_top_known_answers():
    # The old watch, the ring by four against eight, flagged within 48 ring periods and held to 7.0 GHz
    assert watch_bounds.detection_periods(4, 8) == 48
    assert watch_bounds.watch_top(4, 8) == pytest.approx(7.0e9)
    assert watch_bounds.detection_periods(2, 12) == 32
    assert watch_bounds.watch_top(2, 12) == pytest.approx(5.5e9)


def test_limit_read_from_the_rtl(tmp_path):
    assert watch_bounds.watch_limit() == 12
    garbled = tmp_path / "ctrl_watchdog.sv"
    garbled.write_text("module ctrl_watchdog #(parameter int Limt = 12) ();\nendmodule\n")
    with pytest.raises(ValueError):
        watch_bounds.watch_limit(garbled)
    with pytest.raises(OSError):
        watch_bounds.watch_limit(tmp_path / "missing.sv")


def test_ring_frequency_at_the_levels_and_held_at_the_ends():
    params = model_params.load(FAST)
    v_lo, v_mid, v_hi = params.levels
    for level, frequency in zip(params.levels, params.bands[7]):
        assert watch_bounds.ring_frequency(params, 7, level) == pytest.approx(frequency)
    assert watch_bounds.ring_frequency(params, 7, 0.1) == pytest.approx(watch_bounds.ring_frequency(params, 7, 0.2))
    assert watch_bounds.ring_frequency(params, 0, 0.6) == pytest.approx(params.frequency(0, v_hi + 0.05))


def test_drain_known_answer():
    # Once the R1 time constant has passed, vctrl has fallen by I t / (C1 + C2) and the step
    # I R1 (C1 / (C1 + C2))^2 across R1
    params = model_params.load(FAST)
    current = params.pump_down[3]
    start = params.levels[1]
    _, end = watch_bounds.drained_periods(params, 2, 3, start)
    total = params.c1 + params.c2
    expected = current * params.r1 * (params.c1 / total) ** 2 + current * 8 * REF_PERIOD / total
    print(f"drained {(start - end) * 1e3:.2f} mV against {expected * 1e3:.2f} mV")
    assert start - end == pytest.approx(expected, rel=0.01)

    # With a trickle of current the count is nearly the ring's own over eight cycles
    still = replace(params, pump_down=[1.1e-6] * 8)
    periods, _ = watch_bounds.drained_periods(still, 2, 3, start)
    assert periods == pytest.approx(params.bands[2][1] * 8 * REF_PERIOD, rel=2e-3)


def test_extremes_in_either_order():
    slow, fast = (1.3e9, "slow", None), (5.2e9, "fast", None)
    assert watch_bounds.extremes([slow, fast]) == (slow, fast)
    assert watch_bounds.extremes([fast, slow]) == (slow, fast)
    with pytest.raises(ValueError):
        watch_bounds.extremes([])


def test_fast_set_states():
    params = model_params.load(FAST)
    rows = watch_bounds.state_rings(params, 44.7e-3)
    (low, low_label, _), (high, high_label, _) = watch_bounds.extremes(rows)
    print(f"fast set: {low_label} at {low / 1e9:.3f} GHz, {high_label} at {high / 1e9:.3f} GHz")
    assert "band 7" in low_label and "N = 8" in low_label and 1.3e9 < low < 1.4e9
    assert "band 2" in high_label and "N = 15" in high_label and 5.1e9 < high < 5.4e9


def test_lockwait_either_side_of_v_mid():
    params = model_params.load(FAST)
    v_mid = params.levels[1]
    lockwait = [row for row in watch_bounds.state_rings(params, 44.7e-3) if row[2] is not None]
    print(f"fast set: {len(lockwait)} LOCKWAIT starts")
    assert len(lockwait) == 16
    for (below, below_label, (band, _, low)), (above, above_label, (_, _, high)) in zip(lockwait[::2], lockwait[1::2]):
        assert "-44.7 mV" in below_label and "+44.7 mV" in above_label
        assert low == pytest.approx(v_mid - 44.7e-3) and high == pytest.approx(v_mid + 44.7e-3)
        assert below < params.bands[band][1] < above

    # Band 7 at N = 8 from 44.7 mV under v_mid, on the band's parabola
    assert lockwait[0][0] == pytest.approx(1.3512e9, rel=1e-3)


def test_margins_of_the_three_sets(capsys):
    slow, fast = watch_bounds.bounds()
    printed = capsys.readouterr().out
    print(printed)
    assert slow == pytest.approx(34.2 / 32 - 1, abs=0.003)
    assert fast == pytest.approx(5.5 / 5.238 - 1, abs=0.001)
    assert "slow_margin_pct = 7.0" in printed and "fast_margin_pct = 5.0" in printed

    # A longer limit flags later and trips less
    longer = watch_bounds.bounds(limit=14)
    assert longer[0] < 0 < fast < longer[1]


def test_worst_set_in_either_order():
    typical = watch_bounds.bounds([TYPICAL])
    forward = watch_bounds.bounds([TYPICAL, FAST])
    backward = watch_bounds.bounds([FAST, TYPICAL])
    print(f"typical alone {typical}, with the fast set {forward}")
    assert forward == pytest.approx(backward)
    assert typical[0] > forward[0] and typical[1] > forward[1]


def test_script_prints_and_fails(tmp_path, capsys):
    assert watch_bounds.main([str(FAST)]) == 0
    assert "slow_margin_pct = 7.0" in capsys.readouterr().out

    # A garbled set, a missing one and a corner with no precharge offset
    garbled = tmp_path / "model_bad.toml"
    garbled.write_text(FAST.read_text().replace("levels =", "levls ="))
    unknown = tmp_path / "model_nokit.toml"
    unknown.write_text(FAST.read_text().replace('corner = "ff_0v735_m40c"', 'corner = "nokit"'))
    for path in (garbled, tmp_path / "missing.toml", unknown):
        assert watch_bounds.main([str(path)]) == 1
        error = capsys.readouterr().err
        print(f"{path.name}: {error.strip()}")
        assert "watch bounds failed" in error
