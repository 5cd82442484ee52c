# tuning arithmetic tests

import numpy as np
import pytest

from cupll import tuning

GRID = np.array([0.20, 0.25, 0.28, 0.31, 0.34, 0.37, 0.40, 0.45])


def linear(volts):
    return 1.0e9 + 8.0e9 * (volts - 0.20)


def test_band_range_and_kvco_of_a_line():
    print("band range of a straight tuning line")
    low, high = tuning.band_range(GRID, linear(GRID), 0.25, 0.40)
    assert low == pytest.approx(1.4e9)
    assert high == pytest.approx(2.6e9)
    assert tuning.kvco(GRID, linear(GRID), 0.25, 0.40) == pytest.approx(8.0e9)
    assert tuning.secant_deviation_pct(GRID, linear(GRID), 0.25, 0.40) == pytest.approx(0, abs=1e-9)


def test_lock_range_ends_are_interpolated():
    print("lock range ends between grid points")
    low, high = tuning.band_range(GRID, linear(GRID), 0.26, 0.39)
    assert low == pytest.approx(1.48e9)
    assert high == pytest.approx(2.52e9)


def test_secant_deviation_of_a_parabola():
    print("secant deviation of a bending curve")
    volts = np.arange(0.25, 0.4001, 0.025)
    freq = 1e9 + 10e9 * volts - 4e9 * volts**2
    # secant 10 - 4*0.65 = 7.4 GHz/V, end intervals 7.9 and 6.9 GHz/V
    assert tuning.kvco(volts, freq, 0.25, 0.40) == pytest.approx(7.4e9)
    assert tuning.secant_deviation_pct(volts, freq, 0.25, 0.40) == pytest.approx(100 * 0.5 / 7.4)


def test_secant_deviation_picks_the_worst_end_in_both_orders():
    print("worst local gain at either end of the lock range")
    volts = np.array([0.25, 0.30, 0.35, 0.40])
    steep_first = np.cumsum([1.0e9, 0.6e9, 0.5e9, 0.4e9])
    steep_last = np.cumsum([1.0e9, 0.4e9, 0.5e9, 0.6e9])
    # secant 1.5 GHz / 0.15 V = 10 GHz/V, worst interval 12 GHz/V
    assert tuning.secant_deviation_pct(volts, steep_first, 0.25, 0.40) == pytest.approx(20.0)
    assert tuning.secant_deviation_pct(volts, steep_last, 0.25, 0.40) == pytest.approx(20.0)
    shallow_last = np.cumsum([1.0e9, 0.55e9, 0.55e9, 0.3e9])
    # secant 9.333 GHz/V, worst interval 6 GHz/V
    assert tuning.secant_deviation_pct(volts, shallow_last, 0.25, 0.40) == pytest.approx(100 * (1 - 6 / (1.4 / 0.15)))


def test_overlap_of_neighbours():
    print("band overlap, worst pair in both orders")
    assert tuning.overlap_pct([(2.0, 3.0), (2.8, 4.0)]) == pytest.approx(20.0)
    assert tuning.overlap_pct([(2.8, 4.0), (2.0, 3.0)]) == pytest.approx(20.0)
    three = [(1.0, 2.0), (1.9, 2.9), (2.85, 3.85)]
    assert tuning.overlap_pct(three) == pytest.approx(5.0)
    assert tuning.overlap_pct(three[::-1]) == pytest.approx(5.0)
    # narrower span is the second band here, 0.5 wide
    assert tuning.overlap_pct([(1.0, 3.0), (2.9, 3.4)]) == pytest.approx(20.0)


def test_gap_gives_negative_overlap():
    print("a gap between bands")
    assert tuning.overlap_pct([(1.0, 2.0), (2.1, 3.1)]) == pytest.approx(-10.0)


def test_pushing():
    print("supply pushing from runs at -1% and +1%")
    assert tuning.pushing(3.70e9, 3.75e9, 3.80e9, 1.0) == pytest.approx(100 * 0.1 / 3.75 / 2)
    assert tuning.pushing(3.80e9, 3.75e9, 3.70e9, 1.0) == pytest.approx(100 * 0.1 / 3.75 / 2)
    assert tuning.pushing(3.74e9, 3.75e9, 3.76e9, 2.0) == pytest.approx(100 * 0.02 / 3.75 / 4)


def test_operating_point_prefers_the_band_nearest_mid_range():
    print("band and vtune for a target frequency")
    slow = (GRID, 0.8 * linear(GRID))
    fast = (GRID, linear(GRID))
    # fast reaches 2.0 GHz at 0.325 V, slow at 0.3875 V, mid range is 0.325 V
    band, volt = tuning.operating_point({0: fast, 1: slow}, 2.0e9, 0.25, 0.40)
    assert band == 0 and volt == pytest.approx(0.325)
    band, volt = tuning.operating_point({1: slow, 0: fast}, 2.0e9, 0.25, 0.40)
    assert band == 0 and volt == pytest.approx(0.325)


def test_operating_point_outside_every_band():
    print("target above every band")
    band, volt = tuning.operating_point({0: (GRID, linear(GRID)), 1: (GRID, 0.8 * linear(GRID))},
                                        9e9, 0.25, 0.40)
    assert band == 0 and volt == pytest.approx(0.45)


def test_steady_frequency_of_a_sine():
    print("frequency of a settled sine")
    t = np.linspace(0, 4e-9, 20001)
    v = 0.2 * np.sin(2 * np.pi * 2.5e9 * t)
    assert tuning.steady_frequency(t, v) == pytest.approx(2.5e9, rel=1e-4)


def test_steady_frequency_rejects_a_drifting_signal():
    print("a chirp has not settled")
    t = np.linspace(0, 4e-9, 40001)
    v = np.sin(2 * np.pi * (2.0e9 * t + 0.5 * 0.25e18 * t**2))
    with pytest.raises(ValueError):
        tuning.steady_frequency(t, v)


def test_steady_frequency_rejects_a_stopped_ring():
    print("a ring that never starts")
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(ValueError):
        tuning.steady_frequency(t, 1e-3 * np.exp(-t / 1e-9) + 1e-4)


@pytest.mark.parametrize("vtune, freq", [
    (GRID, np.where(GRID > 0.3, np.nan, linear(GRID))),
    (GRID[:-1], linear(GRID)),
    (GRID[::-1], linear(GRID)),
    (GRID[:2], linear(GRID[:2])),
    (GRID, -linear(GRID)),
])
def test_garbled_curves_raise(vtune, freq):
    print("garbled tuning curve")
    with pytest.raises(ValueError):
        tuning.band_range(vtune, freq, 0.25, 0.40)


def test_falling_curve_raises():
    print("tuning with the wrong sign")
    with pytest.raises(ValueError):
        tuning.kvco(GRID, linear(GRID)[::-1], 0.25, 0.40)


def test_lock_range_outside_the_sweep_raises():
    print("lock range outside the sweep, or empty")
    with pytest.raises(ValueError):
        tuning.secant_deviation_pct(GRID, linear(GRID), 0.15, 0.40)
    with pytest.raises(ValueError):
        tuning.secant_deviation_pct(GRID, linear(GRID), 0.40, 0.25)


def test_missing_inputs_raise():
    print("missing or garbled band ranges and supply runs")
    with pytest.raises(ValueError):
        tuning.overlap_pct([(1.0, 2.0)])
    with pytest.raises(ValueError):
        tuning.overlap_pct([(1.0, 2.0), (2.5, np.nan)])
    with pytest.raises(ValueError):
        tuning.overlap_pct([(2.0, 1.0), (1.5, 3.0)])
    with pytest.raises(ValueError):
        tuning.pushing(3.7e9, np.nan, 3.8e9, 1.0)
    with pytest.raises(ValueError):
        tuning.pushing(3.7e9, 3.75e9, 3.8e9, 0.0)
    with pytest.raises(ValueError):
        tuning.operating_point({}, 3.75e9, 0.25, 0.40)
