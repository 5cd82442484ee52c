# ISF extractor tests

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import post_script
from cupll import isf, ngspice
from cupll.measure import crossings

CASES = Path(__file__).resolve().parent / "cases"
LC_DECK = CASES / "isf_lc.sp"
LC_PERIOD = 1e-6
LC_CAP = 1e-9
LC_AMPLITUDE = 1.0
LC_CHARGE = 20e-12
LC_KICKS = 20

# LC tolerances: each catches a factor of 2 in charge or q_max and a quarter-cycle shift many times over
RMS_TOLERANCE = 0.05
PHASE_TOLERANCE = math.radians(5)
POINT_TOLERANCE = 0.1
Q_MAX_TOLERANCE = 0.02
DC_LIMIT = 0.05
LC_LINEARITY = 0.03

# synthetic runs
PERIOD = 1e-9
SAMPLES_PER_PERIOD = 400
AMPLITUDE = 0.15
NODE_PHASE = 0.7
CAPACITANCE = 50e-15
CHARGE = 0.1e-15


def known_gamma(theta):
    return 0.3 + np.cos(theta - 1.0)


def synthetic_runs(charge=CHARGE, count=20, gamma=known_gamma, inverted=False, stop_after=2.2):
    """A free run and a kicked run whose phase steps by gamma * charge / q_max after each kick.

    The node jumps by charge / CAPACITANCE across each kick and the jump then decays, and the
    phase step ramps in over a quarter period after the pulse, so neither reaches the readings.
    """
    omega = 2 * np.pi / PERIOD
    times = isf.kick_times(2 * PERIOD, PERIOD, count)
    width = isf.KICK_WIDTH * PERIOD
    stop = times[-1] + stop_after * PERIOD
    t = np.arange(0.0, stop, PERIOD / SAMPLES_PER_PERIOD)
    q_max = CAPACITANCE * AMPLITUDE
    jump = charge / CAPACITANCE

    # Step the phase kick by kick, each at the phase the kicked run has reached
    phase = np.zeros_like(t)
    bump = np.zeros_like(t)
    reached = 0.0
    expected = []
    for centre in times:
        theta = np.mod(omega * centre + reached, 2 * np.pi)
        step = gamma(theta) * charge / q_max
        expected.append((theta, gamma(theta)))
        begin = centre + width / 2
        phase += step * np.clip((t - begin) / (PERIOD / 4), 0, 1)
        rise = np.clip((t - centre + width / 2) / width, 0, 1)
        bump += jump * np.where(t < begin, rise, np.exp(-np.maximum(t - begin, 0) / (PERIOD / 20)))
        reached += step
    sign = -1 if inverted else 1
    free = isf.Waves(t, sign * np.sin(omega * t), AMPLITUDE * np.sin(omega * t + NODE_PHASE))
    kicked = isf.Waves(t, sign * np.sin(omega * t + phase),
                       AMPLITUDE * np.sin(omega * t + NODE_PHASE + phase) + bump)
    order = np.argsort([theta for theta, _ in expected])
    return free, kicked, times, np.array(expected)[order]


def lc_extract(folder, charge=LC_CHARGE, kicks=LC_KICKS, text=None):
    text = LC_DECK.read_text() if text is None else text
    return isf.extract(folder, text, ["tank"], ("tank", "0"), LC_PERIOD, 2 * LC_PERIOD, LC_PERIOD / 500,
                       kicks=kicks, charge=charge, workers=2, uic=True)


@pytest.fixture(scope="module")
def lc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lc")
    results, period = lc_extract(folder)
    return folder, results["tank"], period


# synthetic known answers

def test_synthetic_known_answer():
    free, kicked, times, expected = synthetic_runs()
    result = isf.isf_from_waves("o3p", free, kicked, times, CHARGE)
    assert result.node == "o3p"
    assert result.q_max == pytest.approx(CAPACITANCE * AMPLITUDE, rel=2e-3)
    np.testing.assert_allclose(result.theta, expected[:, 0], atol=2e-3)
    np.testing.assert_allclose(result.gamma, expected[:, 1], atol=5e-3)


def test_synthetic_negative_charge():
    free, kicked, times, expected = synthetic_runs(charge=-CHARGE)
    result = isf.isf_from_waves("o3p", free, kicked, times, -CHARGE)
    assert result.q_max == pytest.approx(CAPACITANCE * AMPLITUDE, rel=2e-3)
    np.testing.assert_allclose(result.gamma, expected[:, 1], atol=5e-3)


def test_synthetic_wrong_charge_is_seen():
    # Telling the extractor twice the charge halves the phase per charge but also halves the jump's capacitance
    free, kicked, times, expected = synthetic_runs()
    result = isf.isf_from_waves("o3p", free, kicked, times, 2 * CHARGE)
    assert result.q_max == pytest.approx(2 * CAPACITANCE * AMPLITUDE, rel=2e-3)
    sensitivity = result.gamma / result.q_max
    true = expected[:, 1] / (CAPACITANCE * AMPLITUDE)
    np.testing.assert_allclose(sensitivity, true / 2, atol=0.01 * np.max(np.abs(true)))


def test_synthetic_inverted_reference_moves_theta_by_half_a_cycle():
    # theta = 0 is the rising crossing of the reference, so a swapped pair moves it by pi
    free, kicked, times, expected = synthetic_runs(inverted=True)
    result = isf.isf_from_waves("o3p", free, kicked, times, CHARGE)
    moved = np.mod(expected[:, 0] + np.pi, 2 * np.pi)
    order = np.argsort(moved)
    np.testing.assert_allclose(result.theta, moved[order], atol=2e-3)
    np.testing.assert_allclose(result.gamma, expected[order, 1], atol=5e-3)


def test_synthetic_advance_is_positive():
    # A kick whose later crossings come early gives a positive gamma, a late one a negative gamma
    for sign in (1, -1):
        free, kicked, times, _ = synthetic_runs(gamma=lambda theta: sign * np.ones_like(theta))
        result = isf.isf_from_waves("o1p", free, kicked, times, CHARGE)
        early = crossings(kicked.time, kicked.reference, 0.0)[-1] - crossings(free.time, free.reference, 0.0)[-1]
        assert np.sign(early) == -sign
        assert np.all(np.sign(result.gamma) == sign)


# cycle figures

def test_rms_dc_and_harmonic_on_uneven_phases():
    theta = np.sort(np.random.default_rng(7).uniform(0, 2 * np.pi, 400))
    gamma = 0.25 + 0.8 * np.cos(theta - 0.5)
    node = isf.NodeIsf("o2n", theta, gamma, 1e-15)
    assert isf.isf_dc(node) == pytest.approx(0.25, abs=5e-3)
    assert isf.isf_rms(node) == pytest.approx(math.sqrt(0.25 ** 2 + 0.8 ** 2 / 2), rel=5e-3)
    dc, amplitude, phase = isf.first_harmonic(node)
    assert (dc, amplitude, phase) == pytest.approx((0.25, 0.8, 0.5), abs=1e-9)


def test_rms_of_a_few_even_points():
    theta = np.arange(20) * 2 * np.pi / 20
    node = isf.NodeIsf("o1p", theta, -np.sin(theta), 1e-15)
    assert isf.isf_rms(node) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert isf.isf_dc(node) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("theta, gamma, reason", [
    ([0.5, 0.2, 1.0], [1, 2, 3], "rise strictly"),
    ([0.0, 1.0, 7.0], [1, 2, 3], "rise strictly"),
    ([0.0, 1.0, 2.0], [1, np.nan, 3], "NaN"),
    ([0.0, 1.0], [1, 2], "three points"),
    ([0.0, 1.0, 2.0], [1, 2], "three points"),
])
def test_cycle_refuses_bad_isf(theta, gamma, reason):
    node = isf.NodeIsf("o1p", np.array(theta, dtype=float), np.array(gamma, dtype=float), 1e-15)
    with pytest.raises(ValueError, match=reason):
        isf.isf_rms(node)


def test_linearity_error_both_orders():
    theta = np.arange(24) * 2 * np.pi / 24
    first = isf.NodeIsf("o4p", theta, np.cos(theta), 1e-15)
    second = isf.NodeIsf("o4p", theta, 0.9 * np.cos(theta), 1e-15)
    assert isf.linearity_error(first, second) == pytest.approx(0.1, rel=1e-9)
    assert isf.linearity_error(second, first) == pytest.approx(0.1 / 0.9, rel=1e-9)
    with pytest.raises(ValueError, match="compares"):
        isf.linearity_error(first, isf.NodeIsf("o4n", theta, np.cos(theta), 1e-15))


# crossings

def test_fine_crossings_against_exact_roots():
    # A skewed wave on a 4 ps grid, as a ring output is sampled
    omega = 2 * np.pi / 0.27e-9

    def wave(t):
        return np.sin(omega * t) + 0.3 * np.sin(2 * omega * t + 0.4)

    t = np.arange(0, 3e-9, 4e-12) + 1.3e-12
    for edge in ("rise", "fall"):
        coarse = crossings(t, wave(t), 0.0, edge)
        fine = isf.fine_crossings(t, wave(t), edge)
        exact = np.array([brentq(wave, time - 4e-12, time + 4e-12, xtol=1e-20) for time in fine])
        assert fine.size == coarse.size == 11
        assert np.max(np.abs(fine - exact)) < 1e-15
        assert np.max(np.abs(coarse - exact)) > 5e-15
        assert np.all(np.sign(omega * np.cos(omega * exact) + 0.6 * omega * np.cos(2 * omega * exact + 0.4))
                      == (1 if edge == "rise" else -1))


# kick placement

def test_kick_pwl_carries_the_charge():
    times = [1e-9, 3e-9]
    text = isf.kick_pwl(times, 0.3e-15, 5e-12)
    values = np.array(re.findall(r"[-+\d.e]+", text[len("pwl("):]), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(0.6e-15, rel=1e-6)
    assert values[np.argmax(values[:, 1]), 0] == pytest.approx(1e-9 - 5e-12 / 4, rel=1e-6)


def test_kick_times_step_through_the_cycle():
    times = isf.kick_times(10e-9, 0.25e-9, 20)
    phases = np.mod((times - 10e-9) / 0.25e-9, 1)
    np.testing.assert_allclose(np.sort(phases), (np.arange(20) + 0.5) / 20, atol=1e-9)
    assert np.min(np.diff(times)) > isf.SPACING * 0.25e-9


def test_pilot_period_known_and_drifting():
    t = np.linspace(0, 10e-9, 20001)
    period, rise = isf.pilot_period(t, np.sin(2 * np.pi * t / 0.8e-9), 2e-9)
    assert period == pytest.approx(0.8e-9, rel=1e-5)
    assert rise == pytest.approx(2.4e-9, rel=1e-5)
    with pytest.raises(ValueError, match="still move"):
        isf.pilot_period(t, np.sin(2 * np.pi * (t / 0.8e-9) * (1 + t / 20e-9)), 2e-9)
    with pytest.raises(ValueError, match="too few"):
        isf.pilot_period(t, np.ones_like(t), 2e-9)


# missing or garbled runs

def test_no_crossings_fails():
    free, kicked, times, _ = synthetic_runs()
    flat = isf.Waves(kicked.time, np.full_like(kicked.time, 0.1), kicked.node)
    with pytest.raises(ValueError, match="cross"):
        isf.isf_from_waves("o1p", free, flat, times, CHARGE)
    with pytest.raises(ValueError, match="too few"):
        isf.isf_from_waves("o1p", isf.Waves(free.time, np.full_like(free.time, -0.1), free.node), kicked, times,
                           CHARGE)


@pytest.mark.parametrize("case", ["after the end", "before the start", "too close", "no charge", "nan",
                                  "short", "one kick"])
def test_bad_kicks_or_waves_fail(case):
    free, kicked, times, _ = synthetic_runs()
    charge = CHARGE
    if case == "after the end":
        times = np.append(times, kicked.time[-1] + PERIOD)
    elif case == "before the start":
        times = np.insert(times, 0, -PERIOD)
    elif case == "too close":
        times = np.sort(np.append(times, times[3] + PERIOD))
    elif case == "no charge":
        charge = 0.0
    elif case == "nan":
        node = kicked.node.copy()
        node[100] = np.nan
        kicked = isf.Waves(kicked.time, kicked.reference, node)
    elif case == "short":
        kicked = isf.Waves(kicked.time[:-1], kicked.reference, kicked.node)
    elif case == "one kick":
        times = times[:1]
    with pytest.raises(ValueError):
        isf.isf_from_waves("o1p", free, kicked, times, charge)


def test_kick_without_settling_room_fails():
    free, kicked, times, _ = synthetic_runs(stop_after=0.8)
    with pytest.raises(ValueError, match="outside the run"):
        isf.isf_from_waves("o1p", free, kicked, times, CHARGE)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        isf.read_waves(tmp_path / "missing.raw", ("o1p", "o1n"), "o3p")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"\x00\x01 not a raw file" * 40)
    with pytest.raises(ValueError):
        isf.read_waves(garbled, ("o1p", "o1n"), "o3p")
    t = np.linspace(0, 1e-9, 50)
    without_node = tmp_path / "without_node.raw"
    post_script.write_raw(without_node, {"time": t, "v(o1p)": np.sin(t), "v(o1n)": -np.sin(t)})
    with pytest.raises(ValueError, match="o3p"):
        isf.read_waves(without_node, ("o1p", "o1n"), "o3p")
    whole = isf.read_waves(without_node, ("o1p", "o1n"), "o1p")
    np.testing.assert_allclose(whole.reference, 2 * np.sin(t))


def test_extract_fails_on_a_still_circuit(tmp_path):
    still = "* tank without gain\nCtank tank 0 1n ic=0\nLtank tank 0 25u\nRloss tank 0 10k\n.end\n"
    with pytest.raises(ValueError, match="pilot"):
        lc_extract(tmp_path, text=still)


def test_extract_fails_on_a_broken_deck(tmp_path):
    broken = LC_DECK.read_text().replace("Rloss tank 0 {loss}", "Rloss tank 0 {lossless}")
    with pytest.raises(ngspice.SimulationError):
        lc_extract(tmp_path, text=broken)


def test_ring_circuit_refuses_and_loads(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(ValueError, match="band"):
        isf.ring_circuit(8, 0.29)
    with pytest.raises(ValueError, match="control level"):
        isf.ring_circuit(1, float("nan"))
    text = isf.ring_circuit(5, 0.29)
    assert re.findall(r"^Xbuf(\d) vaux 0 o\1p o\1n clk\1 cml2cmos$", text, re.MULTILINE) == ["1", "3", "5"]
    assert re.findall(r"^Xtap(\d) vaux 0 o\1p o\1n cml2cmos_tap$", text, re.MULTILINE) == ["2", "4"]
    assert [line.split()[3] for line in text.splitlines() if line.startswith("vb")] == ["{1*vdd}", "{0*vdd}",
                                                                                         "{1*vdd}"]
    assert " m=" not in text


# ideal LC oscillator

def test_lc_recovers_the_sinusoid(lc_run):
    # v = V cos(phi) has gamma = -sin(phi), and the rising crossing sits at phi = -pi/2, so on the
    # extractor's axis gamma = cos(theta)
    _, result, period = lc_run
    assert period == pytest.approx(LC_PERIOD, rel=1e-3)
    assert result.theta.size == LC_KICKS
    assert result.q_max == pytest.approx(LC_CAP * LC_AMPLITUDE, rel=Q_MAX_TOLERANCE)
    assert isf.isf_rms(result) == pytest.approx(1 / math.sqrt(2), rel=RMS_TOLERANCE)
    assert abs(isf.isf_dc(result)) < DC_LIMIT
    dc, amplitude, phase = isf.first_harmonic(result)
    assert amplitude == pytest.approx(1.0, rel=RMS_TOLERANCE)
    assert abs(phase) < PHASE_TOLERANCE
    assert np.max(np.abs(result.gamma + np.sin(result.theta - np.pi / 2))) < POINT_TOLERANCE


def test_lc_sign_of_an_advancing_kick(lc_run):
    # Charge at the rising crossing pushes v ahead, so gamma there is positive and the crossings
    # after that kick come early against the free run
    folder, result, period = lc_run
    nearest = np.argmin(np.abs(np.angle(np.exp(1j * result.theta))))
    opposite = np.argmin(np.abs(result.theta - np.pi))
    assert result.gamma[nearest] > 0.9
    assert result.gamma[opposite] < -0.9
    free = isf.read_waves(folder / "try0" / "free" / "free.raw", ("tank", "0"), "tank")
    kicked = isf.read_waves(folder / "try0" / "tank" / "tank.raw", ("tank", "0"), "tank")
    first = crossings(free.time, free.reference, 0.0)
    rises = first[first > 2 * LC_PERIOD]
    kick = isf.kick_times(rises[0], period, LC_KICKS)[0]
    after = first[(first > kick + period) & (first < kick + 2 * period)][0]
    moved = crossings(kicked.time, kicked.reference, 0.0)
    assert moved[np.argmin(np.abs(moved - after))] < after


def test_lc_shift_is_linear_in_charge(lc_run, tmp_path):
    _, result, _ = lc_run
    halves, _ = lc_extract(tmp_path, charge=LC_CHARGE / 2)
    assert isf.linearity_error(result, halves["tank"]) < LC_LINEARITY
    assert halves["tank"].q_max == pytest.approx(result.q_max, rel=Q_MAX_TOLERANCE)
