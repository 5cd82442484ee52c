# divider count tests

import numpy as np
import pytest

from cupll import divider_bench as bench

PERIOD = 1 / 6.5e9


def clock(count):
    return np.arange(count) * PERIOD


def divided(divisor, count, delay, jitter=0.0, seed=1):
    rng = np.random.default_rng(seed)
    edges = np.arange(1, count + 1) * divisor * PERIOD + delay
    return edges + rng.uniform(-jitter, jitter, edges.size)


# period counts

def test_counts_every_divisor():
    for divisor in bench.DIVISORS:
        counts = bench.period_counts(clock(400), divided(divisor, 12, 0.4 * PERIOD, 0.2 * PERIOD))
        print(f"N {divisor}: {counts.tolist()}")
        assert counts.tolist() == [divisor] * 11


def test_counts_with_delay_near_a_whole_period():
    # Edges that fall either side of a clock edge must still count N
    counts = bench.period_counts(clock(400), divided(11, 12, 1.98 * PERIOD, 0.05 * PERIOD, seed=3))
    print(f"delay near two periods: {counts.tolist()}")
    assert counts.tolist() == [11] * 11


def test_counts_catch_a_slip_and_a_double_period():
    edges = divided(9, 10, 0.3 * PERIOD)
    edges[5] += PERIOD
    counts = bench.period_counts(clock(400), edges)
    print(f"slip: {counts.tolist()}")
    assert counts.tolist() == [9, 9, 9, 9, 10, 8, 9, 9, 9]
    counts = bench.period_counts(clock(400), divided(9, 10, 0.3 * PERIOD)[::2])
    assert counts.tolist() == [18] * 4


def test_counts_need_a_clock_record():
    with pytest.raises(ValueError):
        bench.period_counts([], divided(8, 4, 0.0))
    with pytest.raises(ValueError):
        bench.period_counts(clock(20), divided(8, 4, 0.0))
    assert bench.period_counts(clock(100), divided(8, 1, 0.0)).size == 0


# pulse widths

def test_pulse_widths_in_either_order():
    widths = bench.pulse_widths([1.0, 2.0, 3.0], [1.6, 2.6, 3.6])
    print(f"rise first: {widths.tolist()}")
    assert widths == pytest.approx([0.6, 0.4, 0.6, 0.4, 0.6])
    widths = bench.pulse_widths([1.6, 2.6], [1.0, 2.0, 3.0])
    print(f"fall first: {widths.tolist()}")
    assert widths == pytest.approx([0.4, 0.6, 0.4])


def test_pulse_widths_reject_garbled_edges():
    with pytest.raises(ValueError):
        bench.pulse_widths([1.0, 1.2, 2.0], [1.5, 2.5])
    assert bench.pulse_widths([], [1.0]).size == 0


# window judgement

def window_edges(divisor, count, cut=None):
    rises = divided(divisor, count, 0.5 * PERIOD)
    falls = rises + 0.5 * divisor * PERIOD
    if cut is not None:
        falls[cut] = rises[cut] + 0.1 * divisor * PERIOD
    return rises, falls


def test_judge_clean_window():
    rises, falls = window_edges(13, 8)
    counts, errors, shortest = bench.judge(13, clock(400), rises, falls, (0.0, rises[-1] + 1e-12), PERIOD, True)
    print(f"clean: counts {counts.tolist()} errors {errors} shortest {shortest * 1e12:.1f} ps")
    assert errors == 0
    assert shortest == pytest.approx(6.5 * PERIOD)


def test_judge_cut_pulse_and_missing_periods():
    rises, falls = window_edges(13, 8, cut=3)
    counts, errors, shortest = bench.judge(13, clock(400), rises, falls, (0.0, rises[-1] + 1e-12), PERIOD, True)
    print(f"cut pulse: errors {errors} shortest {shortest * 1e12:.1f} ps")
    assert errors == 1
    assert shortest == pytest.approx(1.3 * PERIOD)

    # A divider that stops early misses the periods the window should have held
    rises, falls = window_edges(13, 8)
    counts, errors, _ = bench.judge(13, clock(400), rises[:4], falls[:4], (0.0, rises[-1] + 1e-12), PERIOD, True)
    print(f"stopped: counts {counts.tolist()} errors {errors}")
    assert errors == 4


def test_judge_skips_pulses_after_a_change_on_the_fly():
    rises, falls = window_edges(10, 8, cut=0)
    _, errors, _ = bench.judge(10, clock(400), rises, falls, (0.0, rises[-1] + 1e-12), PERIOD, False)
    print(f"runt in a skipped period after a change: errors {errors}")
    assert errors == 0
    _, errors, _ = bench.judge(10, clock(400), rises, falls, (0.0, rises[-1] + 1e-12), PERIOD, True)
    print(f"runt after a release: errors {errors}")
    assert errors == 1


def test_schedule_and_control_bits():
    windows, requests = bench.schedule(6.5e9)
    print(f"windows {[(divisor, round(start * 1e9, 1)) for divisor, start, _, _ in windows]}")
    assert [divisor for divisor, _, _, _ in windows] == list(bench.DIVISORS)
    assert len(requests) == len(bench.RESET_AFTER)
    for (divisor, _, stop, _), (_, start, _, after_reset) in zip(windows, windows[1:]):
        assert after_reset == (divisor in bench.RESET_AFTER)
        assert start >= stop
    for _, release in requests:
        assert release / bench.REF_PERIOD == pytest.approx(round(release / bench.REF_PERIOD))
    for divisor, start, stop, _ in windows:
        cycles = (stop - start) * 6.5e9 * bench.RING_MARGIN / divisor
        assert cycles == pytest.approx(bench.SKIPPED + bench.COUNTED + 1)
    assert bench.control_bits(8) == [0, 0, 0]
    assert bench.control_bits(13) == [1, 0, 1]
    assert bench.control_bits(14) == [0, 1, 1]
