# loop settling and step model

import shutil

import numpy as np
import pytest

from cupll import loop_fit, loop_settle
from cupll.loop_settle import (DIVIDE, REF_PERIOD, divider_timing, fit_curve, fitted_frequency, lock_voltage,
                               read_rows, settling, start_phase, step_error_pct, step_rows, write_rows)

ROOT = loop_settle.ROOT


def response(scale=1.0, cycles=loop_settle.STEP_CYCLES):
    """A damped step response in ps, one row per reference period."""
    k = np.arange(cycles)
    return [(4.0 * index, scale * -100.0 * np.exp(-index / 6) * np.cos(index / 5)) for index in k]


def test_fit_linear_known_answer():
    vtune = np.linspace(0.26, 0.34, 6)
    freq = 3.75e9 + 20e9 * (vtune - 0.30)
    fit = fit_curve(vtune, freq)
    print(f"linear fit: kvco {fit['kvco'] / 1e9:.3f} GHz/V, error {fit['error_pct']:.2e}%")
    assert fit["order"] == 1
    assert fit["kvco"] == pytest.approx(20e9, rel=1e-6)
    assert fit["f0"] == pytest.approx(3.75e9, rel=1e-9)
    assert fit["kvco2"] == 0
    assert lock_voltage(fit) == pytest.approx(0.30, abs=1e-9)
    assert lock_voltage(fit, 3.95e9) == pytest.approx(0.31, abs=1e-9)


def test_fit_bent_curve_takes_quadratic_term():
    vtune = np.linspace(0.26, 0.34, 6)
    freq = 3.75e9 + 20e9 * (vtune - 0.30) - 60e9 * (vtune - 0.30) ** 2
    fit = fit_curve(vtune, freq)
    print(f"bent fit: order {fit['order']}, kvco2 {fit['kvco2'] / 1e9:.1f} GHz/V^2, error {fit['error_pct']:.2e}%")
    assert fit["order"] == 2
    assert fit["kvco2"] == pytest.approx(-60e9, rel=1e-6)
    assert fitted_frequency(fit, 0.33) == pytest.approx(3.75e9 + 0.6e9 - 0.054e9, rel=1e-9)
    assert lock_voltage(fit) == pytest.approx(0.30, abs=1e-9)


def test_fit_rejects_bad_points():
    vtune = np.linspace(0.26, 0.34, 6)
    freq = 3.75e9 + 20e9 * (vtune - 0.30)
    with pytest.raises(ValueError):
        fit_curve(vtune[:3], freq[:3])
    with pytest.raises(ValueError):
        fit_curve(vtune, freq[:-1])
    with pytest.raises(ValueError):
        fit_curve(vtune, np.where(vtune > 0.3, np.nan, freq))
    with pytest.raises(ValueError):
        fit_curve(vtune, -freq)


def test_fit_guesses_from_calibration():
    points = list(np.linspace(0.26, 0.34, 6))
    guesses = loop_settle.fit_guesses(points, (2.0e9, 4.5e9))
    print("fit guesses (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in guesses))
    assert guesses[0] == pytest.approx(0.9 * 2.0e9, rel=1e-9)
    assert guesses[1] == pytest.approx(0.9 * 2.5e9, rel=1e-9)
    assert guesses[-1] == pytest.approx(0.8 * loop_settle.TARGET, rel=1e-9)
    assert loop_settle.fit_guesses(points) == [0.8 * loop_settle.TARGET] * 6


def test_fit_guesses_reject_bad_ends():
    points = list(np.linspace(0.26, 0.34, 6))
    for ends in ((4.5e9, 2.0e9), (float("nan"), 4.5e9), (0.0, 4.5e9)):
        with pytest.raises(ValueError):
            loop_settle.fit_guesses(points, ends)
    with pytest.raises((TypeError, ValueError)):
        loop_settle.fit_guesses(points, (2.0e9,))


def test_start_phase_places_divided_edge():
    frequency, edge = 4.1e9, 11.73e-9
    phase0 = start_phase(frequency, edge)
    cycles = (phase0 + frequency * edge) / DIVIDE
    print(f"start phase {phase0:.4f} cycles, divided phase at the edge {cycles:.6f}")
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert -1.25 * DIVIDE < phase0 <= -0.25 * DIVIDE
    assert -1.25 < start_phase(250e6, 3.49e-9, 1) <= -0.25


def test_divider_timing_known_edges():
    vdd, delay, period = 0.7, 65e-12, 1 / 3.75e9
    t = np.arange(0, 14.5e-9, 0.5e-12)
    clock = vdd * (np.sin(2 * np.pi * (t - 0.2e-9) / period) > 0)
    start = 0.2e-9 + (6 + np.arange(4) * DIVIDE) * period + delay
    divided = np.zeros_like(t)
    for edge in start:
        divided += vdd * np.clip((t - edge) / 10e-12 + 0.5, 0, 1) * (t < edge + 2e-9)
    found, rise = divider_timing(t, clock, divided, vdd)
    print(f"delay {found * 1e12:.2f} ps, rise {rise * 1e12:.2f} ps")
    assert found == pytest.approx(delay, abs=1e-12)
    assert rise == pytest.approx(6e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        divider_timing(t, clock, np.zeros_like(t), vdd)
    wrong = np.zeros_like(t)
    for edge in 0.2e-9 + (6 + np.arange(4) * 14) * period + delay:
        wrong += vdd * np.clip((t - edge) / 10e-12 + 0.5, 0, 1) * (t < edge + 2e-9)
    with pytest.raises(ValueError):
        divider_timing(t, clock, wrong, vdd)


def test_settling_known_answer():
    ref = 11.5e-9 + REF_PERIOD * np.arange(200)
    errors = 230e-12 * np.exp(-np.arange(200) / 10.0) + 1e-12
    index = settling(ref, errors)
    expected = int(np.ceil(10 * np.log(230 / 2)))
    print(f"settles at edge {index}, expected {expected}")
    assert index == expected
    assert settling(ref[:100], 230e-12 * np.exp(-np.arange(100) / 30.0)) is None
    with pytest.raises(ValueError):
        settling(ref, errors[:-1])
    with pytest.raises(ValueError):
        settling(ref[:10], errors[:10])


def test_step_rows_from_lock_mean():
    ref = 10e-9 + REF_PERIOD * np.arange(40)
    errors = np.full(40, 3e-12)
    errors[10:] += -100e-12 * np.exp(-np.arange(30) / 5)
    rows = step_rows(ref, errors, ref[9] + REF_PERIOD / 2)
    print(f"{len(rows)} rows, first {rows[0]}")
    assert len(rows) == loop_settle.STEP_CYCLES
    assert rows[0][0] == 0 and rows[1][0] == pytest.approx(4.0)
    assert rows[0][1] == pytest.approx(-100.0)
    longer = step_rows(ref, errors, ref[9] + REF_PERIOD / 2, 25)
    assert len(longer) == 25 and longer[:len(rows)] == rows
    with pytest.raises(ValueError):
        step_rows(ref[:20], errors[:20], ref[9] + REF_PERIOD / 2)
    with pytest.raises(ValueError):
        step_rows(ref, errors, ref[9] + REF_PERIOD / 2, 31)


def test_step_error_known_answer():
    model = response()
    transistor = [(time, error + (7.5 if index == 3 else 0.0)) for index, (time, error) in enumerate(response())]
    value = step_error_pct(model, transistor)
    print(f"step error {value:.3f}% for a 7.5 ps difference")
    assert value == pytest.approx(7.5)
    assert step_error_pct(model, transistor, step_ps=50) == pytest.approx(15.0)
    assert step_error_pct(model, model) == 0


def test_step_window_sees_half_bandwidth():
    print(f"step window: {loop_settle.STEP_CYCLES} cycles against a loop of half and twice the time constant")
    k = np.arange(loop_settle.STEP_CYCLES)
    loop = [(4.0 * index, -100.0 * np.exp(-index / 6)) for index in k]
    slow = [(4.0 * index, -100.0 * np.exp(-index / 12)) for index in k]
    fast = [(4.0 * index, -100.0 * np.exp(-index / 3)) for index in k]
    assert step_error_pct(loop, slow) > 20
    assert step_error_pct(loop, fast) > 20
    assert step_error_pct(loop, [(time, 0.9 * error) for time, error in loop]) == pytest.approx(10, abs=0.01)


def test_step_error_sign_flip():
    value = step_error_pct(response(), response(-1.0))
    print(f"sign flip gives {value:.1f}%")
    assert value == pytest.approx(200, abs=1)


def test_step_error_rejects_bad_rows():
    model = response()
    with pytest.raises(ValueError):
        step_error_pct(model, model[:-1])
    with pytest.raises(ValueError):
        step_error_pct(model, [(time, np.nan) for time, _ in model])
    with pytest.raises(ValueError):
        step_error_pct(model, [error for _, error in model])
    with pytest.raises(ValueError):
        step_error_pct(model, [(2.0 * time, error) for time, error in model])
    with pytest.raises(ValueError):
        step_error_pct([], [])
    with pytest.raises(ValueError):
        step_error_pct(model, model, step_ps=0)


def test_rows_round_trip(tmp_path):
    path = tmp_path / "step.csv"
    write_rows(path, response())
    assert np.allclose(read_rows(path), response(), atol=1e-4)
    path.write_text("time,error\n0,1\n")
    with pytest.raises(ValueError):
        read_rows(path)
    path.write_text("time_ns,error_ps\n0,one\n")
    with pytest.raises(ValueError):
        read_rows(path)


def test_model_step_response(tmp_path, monkeypatch):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    # Feed the deck a header with the typical scales and the filter netlist alone
    header = tmp_path / "header.spice"
    header.write_text("* typical scales\n.param res_scale=1 cap_scale=1 wire_cap=0.15f\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "spice" / "loopfilter.sp"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    # run the loop at band 0, tt, code 0
    print("compiling model/vco.va and running the step model", flush=True)
    osdi = loop_settle.compile_oscillator(tmp_path)
    fit = fit_curve(np.linspace(0.26, 0.34, 6), 3.75e9 + 27.3e9 * (np.linspace(0.26, 0.34, 6) - 0.30))
    rows, locked = loop_settle.run_model(tmp_path, fit, 40e-6, 40e-6, 65e-12, osdi)
    errors = np.array([error for _, error in rows])
    print(f"lock before the step {np.ptp(locked[2:]) * 1e12:.3f} ps peak to peak; "
          "response " + " ".join(f"{error:.1f}" for error in errors))
    assert np.ptp(locked[2:]) < 1e-12
    assert errors[0] == pytest.approx(-100, abs=3)
    assert abs(errors[-1]) < 60
    assert len(rows) == loop_settle.MODEL_STEP_CYCLES
    assert len(read_rows(tmp_path / "model_step.csv")) == loop_settle.STEP_CYCLES

    # The loop fit must find the model's own gain, Icp Kvco / (N (C1 + C2)), and the filter's zero
    fit = loop_fit.fit_step(read_rows(tmp_path / "model_step.csv"), "model step")
    gain = 40e-6 * 27.3e9 / (DIVIDE * 827e-12) * 1e-12
    zero = 1 / (2 * np.pi * 130 * 800e-12) * 1e-6
    print(f"fitted loop gain {fit['loop_gain_per_us2']:.2f} /us^2 against {gain:.2f}, zero {fit['zero_mhz']:.4f} MHz "
          f"against {zero:.4f}")
    assert fit["loop_gain_per_us2"] == pytest.approx(gain, rel=0.02)
    assert fit["zero_mhz"] == pytest.approx(zero, rel=0.02)
