# measurement tests

import subprocess

import numpy as np
import pytest

from cupll import measure

F_REF = 250e6
T_REF = 1 / F_REF


def modulated_edges(f_carrier, beta, f_mod, count):
    # Solve t = k/f0 - beta*sin(2*pi*f_mod*t)/(2*pi*f0) by fixed-point iteration
    nominal = np.arange(count) / f_carrier
    edges = nominal.copy()
    for _ in range(20):
        edges = nominal - beta * np.sin(2 * np.pi * f_mod * edges) / (2 * np.pi * f_carrier)
    return edges


# crossings

def test_crossings_of_sine_rise_and_fall():
    t = np.arange(0, 5e-9, 10e-12)
    v = np.sin(2 * np.pi * 1e9 * t)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    print(f"rise {rises[:2]} fall {falls[:2]}")
    assert rises.size == 5 and falls.size == 5
    assert rises == pytest.approx(np.arange(5) * 1e-9 + 1e-9 / 12, abs=0.2e-12)
    assert falls == pytest.approx(np.arange(5) * 1e-9 + 5e-9 / 12, abs=0.2e-12)


def test_crossings_default_edge_is_rise():
    t = np.linspace(0, 1, 11)
    v = np.where(t < 0.5, 0.0, 1.0)[::-1]
    assert measure.crossings(t, v, 0.5).size == 0
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([0.55])


@pytest.mark.parametrize("t, v, edge", [
    ([], [], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, np.nan], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], "rise"),
])
def test_crossings_rejects_garbled_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# periods

def test_periods_are_differences():
    assert measure.periods([1e-9, 3e-9, 6e-9]) == pytest.approx([2e-9, 3e-9])


@pytest.mark.parametrize("times", [[], [1e-9], [1e-9, np.nan, 3e-9], [2e-9, 1e-9]])
def test_periods_reject_garbled_input(times):
    with pytest.raises(ValueError):
        measure.periods(times)


# phase errors

def test_phase_errors_lag_is_positive():
    ref = np.arange(10) * T_REF
    errors = measure.phase_errors(ref, ref + 30e-12)
    print(f"lag {errors[0] * 1e12:.2f} ps")
    assert errors == pytest.approx(np.full(10, 30e-12), abs=1e-15)


def test_phase_errors_lead_is_negative():
    ref = np.arange(10) * T_REF
    errors = measure.phase_errors(ref, ref - 20e-12)
    print(f"lead {errors[0] * 1e12:.2f} ps")
    assert errors == pytest.approx(np.full(10, -20e-12), abs=1e-15)


def test_phase_errors_pick_nearest_edge_in_both_orders():
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * T_REF
    div = np.sort(np.concatenate([ref[:2] + 40e-12, ref[:2] - 90e-12,
                                  ref[2:] - 40e-12, ref[2:] + 90e-12]))
    errors = measure.phase_errors(ref, div)
    assert errors == pytest.approx([40e-12, 40e-12, -40e-12, -40e-12], abs=1e-15)


@pytest.mark.parametrize("ref, div", [
    ([], [0.0]),
    ([0.0], []),
    ([0.0, np.nan], [0.0, 1.0]),
    ([0.0, 1.0], [1.0, 0.0]),
])
def test_phase_errors_reject_garbled_input(ref, div):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, div)


# peak to peak

@pytest.mark.parametrize("order", ["high first", "low first"])
def test_peak_to_peak_inside_window(order):
    t = np.linspace(0, 10e-9, 1001)
    high = 0.3 * np.exp(-((t - 3e-9) / 0.2e-9) ** 2)
    low = -0.1 * np.exp(-((t - 6e-9) / 0.2e-9) ** 2)
    values = high + low
    if order == "low first":
        values = values[::-1]

    # Put a spike outside the window that must be ignored
    values = values + 5.0 * (t > 9.5e-9)
    result = measure.peak_to_peak(t, values, 1e-9, 8e-9)
    print(f"{order}: {result:.4f}")
    assert result == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 5e-9), (20e-9, 30e-9), (np.nan, 1e-9)])
def test_peak_to_peak_rejects_empty_window(start, stop):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, np.sin(t * 1e9), start, stop)


def test_peak_to_peak_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.peak_to_peak([0, 1, 2], [0, 1], 0, 2)
    with pytest.raises(ValueError):
        measure.peak_to_peak([0, 1, 2], [0, np.nan, 1], 0, 2)


# average power

def test_average_power_weights_by_time_not_samples():
    # Draw 2 mA for 1 ns on a dense grid, then nothing for 1 ns on a sparse one
    dense = np.linspace(0, 1e-9, 101)
    sparse = np.array([1.001e-9, 2e-9])
    t = np.concatenate([dense, sparse])
    current = np.concatenate([np.full(dense.size, -2e-3), np.zeros(sparse.size)])
    power = measure.average_power(t, current, 0.7, 0, 2e-9)
    print(f"power {power * 1e3:.4f} mW")
    assert power == pytest.approx(0.7e-3, rel=2e-3)


def test_average_power_of_sine_over_partial_window():
    t = np.linspace(0, 4e-9, 4001)
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t))
    start, stop = 0.25e-9, 1.0e-9

    # Mean of the sine over a quarter to a full period is -1/(1.5*pi)
    expected = 0.7 * (1e-3 + 0.5e-3 * (-1 / (1.5 * np.pi)))
    assert measure.average_power(t, current, 0.7, start, stop) == pytest.approx(expected, rel=1e-4)


def test_average_power_sign_follows_ngspice():
    t = np.linspace(0, 1e-9, 11)
    assert measure.average_power(t, np.full(11, 1e-3), 0.7, 0, 1e-9) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("vdd, start, stop", [(0.0, 0, 1e-9), (-0.7, 0, 1e-9), (0.7, 0, 2e-9),
                                              (0.7, 1e-9, 0), (np.nan, 0, 1e-9)])
def test_average_power_rejects_bad_arguments(vdd, start, stop):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(11, -1e-3), vdd, start, stop)


def test_average_power_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.average_power([], [], 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power([0, 1e-9], [-1e-3, np.nan], 0.7, 0, 1e-9)


# reference spur

@pytest.mark.parametrize("spur", [-40.0, -60.0])
def test_spur_dbc_from_edge_times(spur):
    beta = 2 * 10 ** (spur / 20)
    edges = modulated_edges(3.75e9, beta, F_REF, 15 * 64)
    result = measure.spur_dbc(edges, F_REF)
    print(f"expected {spur:.1f} dBc, measured {result:.2f} dBc")
    assert result == pytest.approx(spur, abs=0.2)


def test_spur_dbc_from_sampled_waveform():
    f_out = 2.0e9
    beta = 2 * 10 ** (-45 / 20)
    t = np.arange(0, 32 * T_REF, 1 / (f_out * 64))
    v = np.cos(2 * np.pi * f_out * t + beta * np.sin(2 * np.pi * F_REF * t))
    edges = measure.crossings(t, v, 0.0, "rise")
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-45.0, abs=0.3)


def test_spur_dbc_ignores_other_frequencies():
    clean = modulated_edges(3.75e9, 0.0, F_REF, 15 * 64)
    assert measure.spur_dbc(clean, F_REF) < -150
    elsewhere = modulated_edges(3.75e9, 0.02, 2 * F_REF, 15 * 64)
    assert measure.spur_dbc(elsewhere, F_REF) < -90


def test_spur_dbc_survives_offset_and_frequency_error():
    edges = 1.3e-9 + modulated_edges(3.75e9 * 1.001, 0.02, F_REF, 15 * 64)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("edges, f_ref", [
    ([], F_REF),
    (np.arange(5) / 3.75e9, F_REF),
    (np.arange(200) / 3.75e9, 0.0),
    (np.arange(200) / 3.75e9, -F_REF),
    (np.arange(200) / 3.75e9, 3e9),
    (np.append(np.arange(199) / 3.75e9, np.nan), F_REF),
    (np.arange(200)[::-1] / 3.75e9, F_REF),
])
def test_spur_dbc_rejects_garbled_input(edges, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref)


# raw files

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "rc.sp").write_text(
        "* rc step\nV1 in 0 PULSE(0 1 0 1p 1p 1 2)\nR1 in out 1k\nC1 out 0 1p\n"
        ".tran 5p 3n\n.end\n")
    print("running ngspice on an RC deck")
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder / "rc.raw"


def test_read_raw_returns_time_and_named_vectors(rc_raw):
    data = measure.read_raw(rc_raw, ["v(out)", "in", "I(V1)"])
    assert set(data) == {"time", "v(out)", "in", "I(V1)"}
    t = data["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(3e-9)
    assert all(data[name].size == t.size for name in data)

    # The RC step reaches 1 - exp(-t/RC)
    expected = 1 - np.exp(-2e-9 / 1e-9)
    measured = np.interp(2e-9, t, data["v(out)"])
    print(f"v(out) at 2 ns {measured:.4f}, expected {expected:.4f}")
    assert measured == pytest.approx(expected, abs=5e-3)
    assert np.interp(2e-9, t, data["I(V1)"]) == pytest.approx(-(1 - expected) / 1e3, rel=0.02)


def test_read_raw_rejects_missing_vector(rc_raw):
    with pytest.raises(KeyError):
        measure.read_raw(rc_raw, ["v(out)", "v(nosuch)"])


def test_read_raw_rejects_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_raw(tmp_path / "absent.raw", ["v(out)"])
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("not a raw file\n")
    with pytest.raises(ValueError):
        measure.read_raw(garbled, ["v(out)"])


def test_read_raw_rejects_truncated_file(rc_raw, tmp_path):
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(rc_raw.read_bytes()[:3000])
    with pytest.raises(Exception, match="(?i)data|raw"):
        measure.read_raw(truncated, ["v(out)"])
