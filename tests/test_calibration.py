# band and pump calibration tests

import re
from pathlib import Path

import pytest

from cupll import calibration, loopgain
from cupll.calibration import CountError

# Ring bench at tt_0v70_25c, GHz at v_lo = 0.2538, v_mid = 0.2933 and v_hi = 0.3327 V
TYPICAL = {0: (3.435, 4.513, 5.567), 1: (2.746, 3.660, 4.575), 2: (2.181, 2.924, 3.677),
           3: (1.861, 2.501, 3.152), 4: (1.494, 2.010, 2.535), 5: (1.334, 1.795, 2.265),
           6: (1.178, 1.586, 2.002), 7: (1.075, 1.448, 1.827)}


class Ring:
    """Counts of each band from its frequencies, recording what was counted."""

    def __init__(self, table, n, high=()):
        self.table = table
        self.n = n
        self.high = set(high)
        self.mid_asked = []
        self.pump_asked = []

    def mid(self, band):
        self.mid_asked.append(band)
        return calibration.count_edges(self.table[band][1] * 1e9, self.n, calibration.BAND_WINDOW)

    def pump(self, band):
        self.pump_asked.append(band)
        low, high = (calibration.count_edges(self.table[band][index] * 1e9, self.n, calibration.PUMP_WINDOW)
                     for index in (0, 2))
        if band in self.high:
            low, high = low + 1, high + 1
        return low, high


class Counts:
    """Fixed counts, recording the bands asked for."""

    def __init__(self, mid, pump=None):
        self.mid_table = mid
        self.pump_table = pump or {}
        self.mid_asked = []
        self.pump_asked = []

    def mid(self, band):
        self.mid_asked.append(band)
        return self.mid_table[band]

    def pump(self, band):
        self.pump_asked.append(band)
        return self.pump_table[band]


def scaled(table, factor):
    return {band: tuple(value * factor for value in values) for band, values in table.items()}


# counts

def test_count_of_the_target_is_the_window():
    print("divided edges in 64 and 128 reference cycles")
    assert calibration.count_edges(3.75e9, 15, 64) == 64
    assert calibration.count_edges(3.75e9, 15, 128) == 128
    assert calibration.count_edges(2.0e9, 8, 64) == 64
    assert calibration.count_edges(2.0e9, 8, 128) == 128
    assert calibration.count_edges(3.7499e9, 15, 64) == 63
    assert calibration.count_edges(7.5e9, 15, 64) == 128
    assert calibration.count_edges(3.660e9, 15, 64) == 62
    assert calibration.count_edges(2.746e9, 15, 128) == 93
    assert calibration.count_edges(4.575e9, 15, 128) == 156
    assert calibration.count_edges(200e9, 8, 128) == calibration.COUNT_MAX


@pytest.mark.parametrize("window", [256, 32, 64.0, None])
def test_count_needs_a_window_of_the_controller(window):
    with pytest.raises(CountError):
        calibration.count_edges(3.75e9, 15, window)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan"), float("inf"), None, "fast"])
def test_count_rejects_a_bad_frequency(frequency):
    with pytest.raises(CountError):
        calibration.count_edges(frequency, 15, 64)


# band search at v_mid

def test_search_stays_on_an_exact_count():
    print("start band reads 64")
    counts = Counts({3: 64, 2: 80, 4: 50})
    assert calibration.band_search(12, counts.mid, start=3) == (3, {3: 64})
    assert counts.mid_asked == [3]


def test_search_steps_to_a_slower_band_while_the_count_is_high():
    print("counts above 64 step to band + 1")
    counts = Counts({1: 90, 2: 75, 3: 61, 4: 50, 0: 110})
    band, seen = calibration.band_search(15, counts.mid, start=1)
    assert (band, counts.mid_asked) == (3, [1, 2, 3])
    assert seen == {1: 90, 2: 75, 3: 61}


def test_search_steps_to_a_faster_band_while_the_count_is_low():
    print("counts below 64 step to band - 1")
    counts = Counts({5: 40, 4: 52, 3: 66, 2: 80})
    band, _ = calibration.band_search(9, counts.mid, start=5)
    assert (band, counts.mid_asked) == (3, [5, 4, 3])


@pytest.mark.parametrize("later, kept", [(61, 2), (62, 2), (63, 3)])
def test_search_keeps_the_nearer_of_the_last_two_going_slower(later, kept):
    print(f"band 2 reads 66, band 3 reads {later}")
    counts = Counts({2: 66, 3: later})
    assert calibration.band_search(15, counts.mid, start=2)[0] == kept


@pytest.mark.parametrize("later, kept", [(67, 2), (68, 2), (69, 3)])
def test_search_keeps_the_nearer_of_the_last_two_going_faster(later, kept):
    print(f"band 3 reads 60, band 2 reads {later}")
    counts = Counts({3: 60, 2: later})
    assert calibration.band_search(15, counts.mid, start=3)[0] == kept


def test_search_tie_keeps_the_faster_band():
    print("equal distances from 64 in both directions")
    assert calibration.band_search(15, Counts({2: 67, 3: 61}).mid, start=2)[0] == 2
    assert calibration.band_search(15, Counts({3: 61, 2: 67}).mid, start=3)[0] == 2


def test_search_stops_at_the_ends_of_the_bank():
    print("every band too fast, and every band too slow")
    counts = Counts({6: 90, 7: 80})
    assert calibration.band_search(8, counts.mid, start=6)[0] == 7
    assert counts.mid_asked == [6, 7]
    counts = Counts({1: 30, 0: 40})
    assert calibration.band_search(15, counts.mid, start=1)[0] == 0
    assert counts.mid_asked == [1, 0]


def test_search_on_the_typical_ring():
    print("tt ring for N = 15 and N = 8")
    ring = Ring(TYPICAL, 15)
    assert calibration.band_search(15, ring.mid, start=1) == (1, {1: 62, 0: 77})
    ring = Ring(TYPICAL, 8)
    band, seen = calibration.band_search(8, ring.mid, start=6)
    print(f"  N 8: band {band}, counts {seen}")
    assert (band, seen) == (4, {6: 50, 5: 57, 4: 64})


@pytest.mark.parametrize("reply", [64.0, "64", -1, 1024, None, True, (64,)])
def test_search_rejects_garbled_counts(reply):
    print(f"count {reply!r} at v_mid")
    with pytest.raises(CountError):
        calibration.band_search(15, lambda band: reply)


@pytest.mark.parametrize("start", [-1, 8, 1.0, "1", True])
def test_search_rejects_a_bad_start(start):
    with pytest.raises(CountError):
        calibration.band_search(15, Counts({1: 64}).mid, start=start)


@pytest.mark.parametrize("n", [7, 16, 15.0, "15", None])
def test_search_rejects_a_bad_n(n):
    with pytest.raises(CountError):
        calibration.band_search(n, Counts({1: 64}).mid)
    with pytest.raises(CountError):
        calibration.count_edges(3.75e9, n, 64)


# bracket at v_lo and v_hi

def test_bracket_known_answers():
    print("bracket of 128 by the PUMP counts")
    assert calibration.bracket_step(93, 156) == 0
    assert calibration.bracket_step(127, 129) == 0
    assert calibration.bracket_step(128, 160) == 1
    assert calibration.bracket_step(140, 200) == 1
    assert calibration.bracket_step(90, 128) == -1
    assert calibration.bracket_step(60, 100) == -1
    assert calibration.bracket_step(156, 93) is None
    assert calibration.bracket_step(128, 128) is None
    assert calibration.brackets(93, 156) and not calibration.brackets(128, 156)
    assert not calibration.brackets(93, 128)


@pytest.mark.parametrize("low, high", [(93.0, 156), (93, "156"), (-1, 156), (93, None), (True, 156), (93, 1024)])
def test_bracket_rejects_garbled_counts(low, high):
    with pytest.raises(CountError):
        calibration.bracket_step(low, high)


# pump code

def test_thresholds_at_the_pump_window():
    print("thresholds floor(2 P / (2k + 13))")
    assert calibration.thresholds(528) == (81, 70, 62, 55, 50, 45, 42)
    assert calibration.thresholds(1056) == (162, 140, 124, 111, 100, 91, 84)
    assert calibration.THRESHOLDS == calibration.thresholds(calibration.PRODUCT)


def test_product_record_lies_within_the_bandwidth_limits():
    print("product against the 3-sigma bandwidths written beside it")
    source = Path(calibration.__file__).read_text()
    found = re.findall(r"^# Bandwidths of (\d+\.\d+) to (\d+\.\d+) MHz with the pump current 3 sigma off\n"
                       r"PRODUCT = (\d+)$", source, re.MULTILINE)
    assert len(found) == 1
    low, high, product = float(found[0][0]) * 1e6, float(found[0][1]) * 1e6, int(found[0][2])
    print(f"  {low / 1e6:.2f} to {high / 1e6:.2f} MHz at 3 sigma, P {product}")
    assert product == calibration.PRODUCT
    assert loopgain.BANDWIDTH_LIMITS[0] < low < high < loopgain.BANDWIDTH_LIMITS[1]

    # The written record is what write_product reads back
    assert loopgain.PRODUCT_LINES.search(source)


def test_code_known_answers_at_128_cycles():
    print("code from the count difference, P = 528")
    assert calibration.pump_code(93, 156, 528) == (2, False)
    assert calibration.pump_code(100, 181, 528) == (1, False)
    assert calibration.pump_code(100, 182, 528) == (0, False)
    assert calibration.pump_code(100, 162, 528) == (3, False)
    assert calibration.pump_code(100, 163, 528) == (2, False)
    assert calibration.pump_code(100, 142, 528) == (7, False)
    assert calibration.pump_code(100, 143, 528) == (6, False)

    # Beyond 6 and 13 units the code stops at an end and says so
    assert calibration.pump_code(100, 196, 528) == (0, False)
    assert calibration.pump_code(100, 197, 528) == (0, True)
    assert calibration.pump_code(100, 140, 528) == (7, False)
    assert calibration.pump_code(100, 139, 528) == (7, True)


def test_product_scales_with_the_window():
    print("P at 128 cycles on D against twice P at 256 cycles on 2 D")
    for difference in range(30, 110):
        assert calibration.pump_code(0, difference, 528) == calibration.pump_code(0, 2 * difference, 1056)
    assert calibration.pump_code(0, 63, 528)[0] != calibration.pump_code(0, 63, 1056)[0]


def test_code_holds_the_product():
    print("units times difference within half a unit of the product")
    for difference in range(30, 110):
        code, clamped = calibration.pump_code(300, 300 + difference, 528)
        units = calibration.FIXED_UNITS + code
        ideal = 528 / difference
        assert clamped == (round(ideal + 1e-9) not in range(6, 14))
        if not clamped:
            assert abs(units - ideal) <= 0.5


def test_code_needs_rising_counts():
    print("counts in both orders")
    assert calibration.pump_code(93, 156, 528)[0] == 2
    with pytest.raises(CountError, match="must exceed"):
        calibration.pump_code(156, 93, 528)
    with pytest.raises(CountError, match="must exceed"):
        calibration.pump_code(128, 128, 528)


@pytest.mark.parametrize("product", [0, -528, 528.0, "528", True, None])
def test_code_rejects_a_garbled_product(product):
    with pytest.raises(CountError):
        calibration.pump_code(93, 156, product=product)


@pytest.mark.parametrize("low, high", [(93.0, 156), (93, "156"), (93.5, 156), (-1, 156), (93, None),
                                       (True, 156), (93, 1024), (None, None)])
def test_code_rejects_garbled_counts(low, high):
    print(f"garbled counts {low!r}, {high!r}")
    with pytest.raises(CountError):
        calibration.pump_code(low, high, 528)


# BAND and PUMP together

def test_calibration_of_the_typical_ring():
    print("tt ring, N = 15")
    ring = Ring(TYPICAL, 15)
    result = calibration.calibrate_counts(15, ring.mid, ring.pump, start=1, product=528)
    assert (result.band, result.code, result.clamped) == (1, 2, False)
    assert result.mid_counts == {1: 62, 0: 77}
    assert result.counts == {1: (93, 156)}
    assert (ring.mid_asked, ring.pump_asked) == ([1, 0], [1])
    assert result.windows == (2, 2)
    assert result.count_time == pytest.approx((2 * 64 + 2 * 128) * 4e-9)
    assert not result.noband and not result.noref


def test_every_n_ends_in_a_bracketing_band():
    print("tt ring, N = 8 to 15 from the start table")
    for n in calibration.N_RANGE:
        ring = Ring(TYPICAL, n)
        result = calibration.calibrate_counts(n, ring.mid, ring.pump)
        target = n * calibration.F_REF / 1e9
        low, _, high = TYPICAL[result.band]
        print(f"  N {n}: band {result.band}, code {result.code}, BAND {ring.mid_asked}, PUMP {ring.pump_asked}")
        assert low < target < high
        assert ring.mid_asked[0] == calibration.START_BAND[n]
        assert len(ring.mid_asked) <= 3 and ring.pump_asked == [result.band]


def test_a_count_one_high_at_v_lo_moves_to_the_slower_band():
    print("v_lo count reads 128 where the ring runs just under the target")
    counts = Counts({2: 64}, {2: (128, 190), 3: (100, 160)})
    result = calibration.calibrate_counts(13, counts.mid, counts.pump, start=2, product=528)
    assert (result.band, result.counts) == (3, {2: (128, 190), 3: (100, 160)})
    assert counts.pump_asked == [2, 3]
    assert result.windows == (1, 4)


def test_a_count_one_high_on_the_typical_ring():
    print("tt ring, N = 15, both PUMP counts one high")
    ring = Ring(TYPICAL, 15, high=[1])
    result = calibration.calibrate_counts(15, ring.mid, ring.pump, start=1, product=528)
    assert (result.band, result.counts[1], result.code) == (1, (94, 157), 2)


def test_a_band_too_slow_at_v_hi_moves_to_the_faster_band():
    print("v_hi count reads exactly 128")
    counts = Counts({4: 64}, {4: (90, 128), 3: (110, 170)})
    result = calibration.calibrate_counts(11, counts.mid, counts.pump, start=4, product=528)
    assert (result.band, counts.pump_asked) == (3, [4, 3])


def test_noband_when_the_neighbour_fails_too():
    print("target in a gap between bands 2 and 3")
    counts = Counts({2: 64}, {2: (130, 190), 3: (80, 127)})
    result = calibration.calibrate_counts(13, counts.mid, counts.pump, start=2, product=528)
    assert result.noband and result.band is None and result.code is None and not result.noref
    assert counts.pump_asked == [2, 3]


def test_noband_after_one_step_in_the_same_direction():
    print("bands 2 and 3 both too fast at v_lo")
    counts = Counts({2: 64}, {2: (130, 190), 3: (129, 180), 4: (100, 160)})
    result = calibration.calibrate_counts(13, counts.mid, counts.pump, start=2, product=528)
    assert result.noband and counts.pump_asked == [2, 3]


def test_noband_at_the_ends_of_the_bank():
    print("band 7 too fast and band 0 too slow")
    counts = Counts({6: 90, 7: 80}, {7: (140, 200)})
    result = calibration.calibrate_counts(8, counts.mid, counts.pump, start=6, product=528)
    assert result.noband and counts.pump_asked == [7]
    ring = Ring(scaled(TYPICAL, 0.6), 15)
    result = calibration.calibrate_counts(15, ring.mid, ring.pump, start=1, product=528)
    assert result.noband and ring.mid_asked == [1, 0] and ring.pump_asked == [0]


def test_noband_for_a_band_that_does_not_tune_upward():
    print("counts falling from v_lo to v_hi")
    counts = Counts({1: 64}, {1: (156, 93), 2: (100, 160)})
    result = calibration.calibrate_counts(15, counts.mid, counts.pump, start=1, product=528)
    assert result.noband and counts.pump_asked == [1]


def test_noref_apart_from_noband():
    print("saturated counts in BAND and in PUMP")
    counts = Counts({1: 62, 0: calibration.COUNT_MAX})
    result = calibration.calibrate_counts(15, counts.mid, counts.pump, start=1, product=528)
    assert result.noref and not result.noband and result.band is None
    assert counts.pump_asked == []
    counts = Counts({1: 62, 0: 77}, {1: (93, calibration.COUNT_MAX)})
    result = calibration.calibrate_counts(15, counts.mid, counts.pump, start=1, product=528)
    assert result.noref and not result.noband


@pytest.mark.parametrize("reply", [(93.0, 156), ("93", 156), (-5, 156), (93,), None, (93, 156, 200),
                                   (93, None), 128])
def test_calibration_rejects_garbled_pump_counts(reply):
    print(f"PUMP reply {reply!r}")
    with pytest.raises(CountError):
        calibration.calibrate_counts(15, Counts({1: 64}).mid, lambda band: reply, start=1)


def test_calibration_fails_on_a_missing_count():
    print("a band with no count")
    with pytest.raises(KeyError):
        calibration.calibrate_counts(15, Counts({1: 60}).mid, Counts({1: 64}).pump, start=1)


# corner calibration with the ring runs replaced

def fake_ring(table, runs):
    def run_band(folder, vdd, band, points, guesses, tag):
        runs.append((band, tuple(points), tag))
        columns = [1] if len(points) == 1 else [0, 2]
        return [(table[band][index] * 1e9, 1e-3) for index in columns]
    return run_band


def corner_environment(monkeypatch, tmp_path, corner="tt_0v70_25c", vdd="0.7"):
    monkeypatch.setattr(calibration.ring_bench, "preset_levels", lambda folder, vdd: (0.2538, 0.3327))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_corner_calibration_runs_v_mid_then_v_lo_and_v_hi(monkeypatch, tmp_path):
    print("corner calibration on recorded frequencies")
    runs = []
    monkeypatch.setattr(calibration.ring_bench, "run_band", fake_ring(TYPICAL, runs))
    corner_environment(monkeypatch, tmp_path)
    result = calibration.calibrate("tt_0v70_25c", 0.7, str(tmp_path), 15, (0.2538, 0.3327))
    assert result.band == 1 and result.mid_counts == {1: 62, 0: 77} and result.counts == {1: (93, 156)}
    assert [(band, points) for band, points, _ in runs] == [(1, (0.2933,)), (0, (0.2933,)), (1, (0.2538, 0.3327))]
    assert result.frequencies == {1: (2.746e9, 4.575e9)}
    assert result.levels == (0.2538, 0.3327)
    result = calibration.calibrate_corner()
    assert (result.band, result.levels) == (1, (0.2538, 0.3327))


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
    corner_environment(monkeypatch, tmp_path, "ss_0v665_125c", "0.665")
    with pytest.raises(calibration.ngspice.SimulationError):
        calibration.calibrate_corner()


def test_bench_exits_with_an_error_on_noband(monkeypatch, tmp_path, capsys):
    print("bench output when no band brackets the target")
    runs = []
    monkeypatch.setattr(calibration.ring_bench, "run_band", fake_ring(scaled(TYPICAL, 0.6), runs))
    corner_environment(monkeypatch, tmp_path)
    with pytest.raises(SystemExit) as stop:
        calibration.main()
    assert stop.value.code == 1
    printed = capsys.readouterr().out
    assert "NOBAND" in printed and "bands_counted = 2" in printed and "band = " not in printed
