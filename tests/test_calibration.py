# band and pump calibration tests

import numpy as np
import pytest

from cupll import calibration, tuning
from cupll.calibration import CountError

# Ring bench at tt_0v70_25c, frequencies at v_lo = 0.26 V and v_hi = 0.34 V in GHz
TYPICAL = {0: (3.388, 5.565), 1: (2.874, 4.837), 2: (2.402, 4.101), 3: (2.112, 3.629),
           4: (1.754, 3.027), 5: (1.589, 2.747), 6: (1.425, 2.464), 7: (1.313, 2.272)}


class Counter:
    """Counts of each band from frequencies, recording which bands were asked for."""

    def __init__(self, table, n):
        self.table = table
        self.n = n
        self.asked = []

    def __call__(self, band):
        self.asked.append(band)
        return tuple(calibration.count_edges(value * 1e9, self.n) for value in self.table[band])


def scaled(table, factor):
    return {band: (low * factor, high * factor) for band, (low, high) in table.items()}


# counts

def test_count_of_the_target_is_the_window():
    print("divided edges in 256 reference cycles")
    assert calibration.count_edges(3.75e9, 15) == 256
    assert calibration.count_edges(2.0e9, 8) == 256
    assert calibration.count_edges(4.0e9, 8) == 512
    assert calibration.count_edges(2.874e9, 15) == 196
    assert calibration.count_edges(4.837e9, 15) == 330
    assert calibration.count_edges(20e9, 8) == calibration.COUNT_MAX


def test_bracket():
    print("bracket of the target count")
    assert calibration.brackets(196, 330)
    assert calibration.brackets(255, 257)
    assert not calibration.brackets(256, 300)
    assert not calibration.brackets(200, 256)
    assert not calibration.brackets(257, 400)
    assert not calibration.brackets(100, 200)
    assert not calibration.brackets(330, 196)


# pump code

def test_product_centres_the_recorded_spread():
    print("product from the least and greatest count difference of the sizing run")
    low, high = 94, 152
    units = (calibration.FIXED_UNITS, calibration.FIXED_UNITS + calibration.CODE_MAX)
    assert calibration.PRODUCT == round((units[0] * units[1] * low * high) ** 0.5)
    assert calibration.PRODUCT / high / units[0] == pytest.approx(units[1] / (calibration.PRODUCT / low), rel=1e-3)
    assert calibration.THRESHOLDS == (162, 140, 124, 111, 100, 91, 84)
    assert calibration.thresholds(895) == (137, 119, 105, 94, 85, 77, 71)


def test_code_known_answers():
    print("code from the count difference")
    assert calibration.pump_code(196, 330) == (2, False)
    assert calibration.pump_code(180, 329) == (1, False)
    assert calibration.pump_code(100, 262) == (1, False)
    assert calibration.pump_code(100, 263) == (0, False)
    assert calibration.pump_code(200, 285) == (6, False)
    assert calibration.pump_code(200, 284) == (7, False)

    # Beyond 6 and 13 units the code stops at an end and says so
    assert calibration.pump_code(100, 292) == (0, False)
    assert calibration.pump_code(100, 293) == (0, True)
    assert calibration.pump_code(200, 279) == (7, False)
    assert calibration.pump_code(200, 278) == (7, True)


def test_code_follows_another_product():
    print("code with the former product of 895")
    assert calibration.pump_code(196, 330, product=895) == (1, False)
    assert calibration.pump_code(100, 238, product=895) == (0, False)
    assert calibration.pump_code(200, 267, product=895) == (7, False)
    assert calibration.pump_code(196, 330, product=1790) == (7, False)


@pytest.mark.parametrize("product", [0, -1176, 1176.0, "1176", True, None])
def test_code_rejects_a_garbled_product(product):
    with pytest.raises(CountError):
        calibration.pump_code(196, 330, product=product)


def test_code_holds_the_product():
    print("units times difference within half a unit of the product")
    for difference in range(60, 260):
        code, clamped = calibration.pump_code(300, 300 + difference)
        units = calibration.FIXED_UNITS + code
        ideal = calibration.PRODUCT / difference
        assert clamped == (round(ideal + 1e-9) not in range(6, 14))
        if not clamped:
            assert abs(units - ideal) <= 0.5


def test_code_needs_rising_counts():
    print("counts in both orders")
    assert calibration.pump_code(200, 334)[0] == 2
    with pytest.raises(CountError, match="must exceed"):
        calibration.pump_code(334, 200)
    with pytest.raises(CountError, match="must exceed"):
        calibration.pump_code(256, 256)


@pytest.mark.parametrize("low, high", [(196.0, 330), (196, "330"), (196.5, 330), (-1, 330), (196, None),
                                       (True, 330), (196, 1024), (None, None)])
def test_code_rejects_garbled_counts(low, high):
    print(f"garbled counts {low!r}, {high!r}")
    with pytest.raises(CountError):
        calibration.pump_code(low, high)
    with pytest.raises(CountError):
        calibration.brackets(low, high)


# band search

def test_search_typical():
    print("search at tt for N = 15")
    counter = Counter(TYPICAL, 15)
    result = calibration.search(15, counter)
    assert (result.band, result.code, result.clamped) == (1, 2, False)
    assert result.counts[1] == (196, 330)
    assert counter.asked == [1, 2]


def test_search_asks_each_band_once_and_steps_toward_the_target():
    print("slow and fast rings from the start band")
    slow = Counter(scaled(TYPICAL, 0.8), 15)
    result = calibration.search(15, slow)
    assert result.band == 0 and slow.asked == [1, 0]
    fast = Counter(scaled(TYPICAL, 1.3), 15)
    result = calibration.search(15, fast)
    assert result.band == 3 and fast.asked == [1, 2, 3]


def test_search_matches_the_operating_point_for_every_n():
    print("search against the tuning curves for N = 8 to 15")
    volts = np.array([0.20, 0.26, 0.34, 0.39])
    curves = {}
    for band, (low, high) in TYPICAL.items():
        slope = (high - low) / 0.08
        curves[band] = (volts, 1e9 * (low + slope * (volts - 0.26)))
    for n in calibration.N_RANGE:
        counter = Counter(TYPICAL, n)
        result = calibration.search(n, counter)
        band, _ = tuning.operating_point(curves, n * calibration.F_REF, 0.26, 0.34)
        print(f"  N {n}: band {result.band} code {result.code}, asked {counter.asked}")
        assert result.band == band
        assert counter.asked[0] == calibration.START_BAND[n]


def test_search_reports_a_gap():
    print("target between two bands")
    gapped = dict(TYPICAL)
    gapped[1] = (3.80, 4.837)
    gapped[2] = (2.402, 3.70)
    result = calibration.search(15, Counter(gapped, 15))
    assert result.noband and result.band is None and result.code is None


def test_search_reports_a_target_beyond_the_bank():
    print("target above band 0 and below band 7")
    counter = Counter(scaled(TYPICAL, 0.6), 15)
    result = calibration.search(15, counter)
    assert result.noband and counter.asked == [1, 0]
    counter = Counter(scaled(TYPICAL, 2.0), 8)
    result = calibration.search(8, counter)
    assert result.noband and counter.asked[-1] == 7


def test_search_rejects_a_band_with_falling_counts():
    print("band whose count falls from v_lo to v_hi")
    reversed_band = dict(TYPICAL)
    reversed_band[1] = (4.837, 2.874)
    reversed_band[2] = (4.101, 2.402)
    result = calibration.search(15, Counter(reversed_band, 15))
    assert result.noband


@pytest.mark.parametrize("reply", [(256.0, 300), ("200", 300), (-5, 300), (200,), None, (200, 300, 400),
                                   (200, None), 256])
def test_search_rejects_garbled_counts(reply):
    print(f"callback reply {reply!r}")
    with pytest.raises(CountError):
        calibration.search(15, lambda band: reply)


@pytest.mark.parametrize("n", [7, 16, 15.0, "15", None])
def test_search_rejects_a_bad_n(n):
    with pytest.raises(CountError):
        calibration.search(n, Counter(TYPICAL, 15))
    with pytest.raises(CountError):
        calibration.count_edges(3.75e9, n)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan"), float("inf"), None, "fast"])
def test_count_rejects_a_bad_frequency(frequency):
    with pytest.raises(CountError):
        calibration.count_edges(frequency, 15)


# corner calibration with the ring runs replaced

def fake_ring(table, runs):
    def run_band(folder, vdd, band, points, guesses, tag):
        runs.append((band, tuple(points), tag))
        return [(table[band][0] * 1e9, 1e-3), (table[band][1] * 1e9, 1e-3)]
    return run_band


def test_corner_calibration_runs_only_the_visited_bands(monkeypatch, tmp_path):
    print("corner calibration on recorded frequencies")
    runs = []
    monkeypatch.setattr(calibration.ring_bench, "run_band", fake_ring(TYPICAL, runs))
    monkeypatch.setattr(calibration.ring_bench, "preset_levels", lambda folder, vdd: (0.26, 0.34))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0v70_25c")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = calibration.calibrate_corner()
    assert (result.band, result.code) == (1, 2)
    assert result.counts == {1: (196, 330), 2: (163, 279)}
    assert [(band, points) for band, points, _ in runs] == [(1, (0.26, 0.34)), (2, (0.26, 0.34))]


def test_corner_calibration_fails_without_its_corner(monkeypatch):
    print("corner calibration with no corner given")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(CountError, match="unknown corner"):
        calibration.calibrate_corner()


def test_corner_calibration_passes_a_failed_run_on(monkeypatch, tmp_path):
    print("corner calibration when a ring run fails")

    def failing(*arguments):
        raise calibration.ngspice.SimulationError("no settled result")

    monkeypatch.setattr(calibration.ring_bench, "run_band", failing)
    monkeypatch.setattr(calibration.ring_bench, "preset_levels", lambda folder, vdd: (0.26, 0.36))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_0v665_125c")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(calibration.ngspice.SimulationError):
        calibration.calibrate_corner()
