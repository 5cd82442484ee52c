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


# part plan

def test_plan_counts_each_divisor_and_change_once():
    counted, changes, releases, launches = bench.coverage(bench.PARTS)
    print(f"counted {sorted(counted)}, changes {changes}, releases {releases}, launches {launches}")
    assert sorted(counted) == list(range(8, 16))
    assert sorted(changes) == [(8, 9), (9, 10), (10, 11), (12, 13), (13, 14), (14, 15)]
    assert (8, 8) in releases and (11, 12) in releases
    assert sorted(launches) == [11, 15]
    bench.check_plan(bench.PARTS)


def test_garbled_plans_fail():
    Part = bench.Part
    garbled = {
        "missing part": bench.PARTS[:1] + bench.PARTS[2:],
        "divisor counted twice": bench.PARTS + (Part(held=9, lead=None, divisors=(9,), launch=False),),
        "divisor out of range": bench.PARTS[:2] + (Part(held=14, lead=14, divisors=(16,), launch=True),),
        "changes out of order": (Part(held=8, lead=None, divisors=(8, 10, 9, 11), launch=True),) + bench.PARTS[1:],
        "no launch from 15": bench.PARTS[:2] + (Part(held=14, lead=14, divisors=(15,), launch=False),),
        "12 released from 12": (bench.PARTS[0], Part(held=12, lead=None, divisors=(12, 13, 14), launch=False),
                                bench.PARTS[2]),
        "empty part": bench.PARTS + (Part(held=8, lead=None, divisors=(), launch=False),),
    }
    for name, parts in garbled.items():
        with pytest.raises(bench.PlanError):
            bench.check_plan(parts)
        print(f"{name}: rejected")


def test_schedule_known_answer():
    # At 10 GHz one window of N is 5 N / 0.95 clock periods long
    windows, request, end = bench.schedule(bench.Part(held=8, lead=None, divisors=(8, 9), launch=True), 10e9)
    print(f"windows {[(divisor, round(start * 1e9, 4), round(stop * 1e9, 4)) for divisor, start, stop, _ in windows]}")
    assert [(divisor, after_reset) for divisor, _, _, after_reset in windows] == [(8, True), (9, False)]
    assert windows[0][1] == pytest.approx(2e-9)
    assert windows[0][2] == pytest.approx(6.2105263e-9)
    assert windows[1][2] == pytest.approx(10.947368e-9)
    assert request == pytest.approx(10.947368e-9)
    assert end == pytest.approx(12.368421e-9)

    windows, request, end = bench.schedule(bench.Part(held=13, lead=13, divisors=(14,), launch=False), 10e9)
    assert [(divisor, after_reset) for divisor, _, _, after_reset in windows] == [(13, True), (14, False)]
    assert windows[0][2] == pytest.approx(6.1052632e-9)
    assert windows[1][2] == pytest.approx(13.473684e-9)
    assert request is None
    assert end == pytest.approx(13.673684e-9)
    with pytest.raises(ValueError):
        bench.schedule(bench.PARTS[0], 0.0)


def pwl_level(line, time):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_control_sources_hold_change_and_request():
    part = bench.Part(held=11, lead=None, divisors=(12, 13), launch=True)
    windows, request, end = bench.schedule(part, 10e9)
    lines = bench.control_sources(part, windows, request, 1.0)
    bits = [lambda time, bit=bit: pwl_level(lines[1 + bit], time) for bit in range(3)]
    print("\n".join(lines))

    # 11 while in reset, 12 before the release, 13 after the first window
    for time, divisor in [(0.1e-9, 11), (1.0e-9, 12), (windows[1][1] - 0.1e-9, 12), (windows[1][1] + 0.1e-9, 13)]:
        assert [round(bit(time)) for bit in bits] == bench.control_bits(divisor)
    assert pwl_level(lines[0], 0.5e-9) == 1.0
    assert pwl_level(lines[0], bench.FIRST_EDGE - 0.5e-9) == 0.0
    assert pwl_level(lines[0], request - 0.1e-9) == 0.0
    assert pwl_level(lines[0], end) == 1.0
    assert bench.control_bits(8) == [0, 0, 0]
    assert bench.control_bits(13) == [1, 0, 1]
    assert bench.control_bits(14) == [0, 1, 1]


# parts run side by side

def test_run_parts_keeps_order_and_fails_on_any_part(tmp_path):
    def runner(text, folder, name, timeout_minutes):
        if text == "broken":
            raise bench.ngspice.SimulationError(f"{name} stopped")
        return text.upper(), folder / f"{name}.raw"

    results = bench.run_parts(["a", "b", "c"], tmp_path, 2, runner)
    assert [log for log, _ in results] == ["A", "B", "C"]
    assert results[2][1] == tmp_path / "part3" / "part3.raw"
    with pytest.raises(bench.ngspice.SimulationError, match="part2"):
        bench.run_parts(["a", "broken", "c"], tmp_path, 2, runner)
    with pytest.raises(ValueError):
        bench.run_parts(["a"], tmp_path, 0, runner)


# judging one part's record

STEP = 1e-12
CLOCK = 100e-12
RELEASE = 2.03e-9


def part_record(part, divide=1, late_launch=False):
    """Waveforms of an ideal divider running part at 10 GHz; divide scales every period."""
    windows, request, end = bench.schedule(part, 1 / CLOCK)
    t = np.arange(0, end + 0.5e-9, STEP)
    clock = (np.floor(t / (CLOCK / 2)) % 2 == 0).astype(float)

    # Rising edges 30 ps after a clock edge, high for half of each period
    edges = []
    edge = (np.floor(RELEASE / CLOCK) + 1) * CLOCK + 30e-12
    while edge < t[-1]:
        divisor = [number for number, start, _, _ in windows if edge >= start][-1]
        edges.append((edge, edge + divide * divisor * CLOCK / 2))
        edge += divide * divisor * CLOCK
    divided = np.zeros_like(t)
    for rise, fall in edges:
        divided[(t >= rise) & (t < fall)] = 1.0

    # Release, and enter the reset just after the first falling edge after the request
    reset = (t < RELEASE).astype(float)
    if request is not None:
        launch = [fall for _, fall in edges if fall > request][0] + 10e-12
        reset[t >= launch + (5e-9 if late_launch else 0.0)] = 1.0
    return {"time": t, "v(clk)": clock, "v(clk_div)": divided, "v(rst)": reset}, windows, request, end


def test_evaluate_clean_part():
    part = bench.Part(held=8, lead=None, divisors=(8, 9), launch=True)
    data, windows, request, end = part_record(part)
    errors, shortest = bench.evaluate(data, 1.0, part, windows, request, end)
    print(f"clean part: {errors} errors, shortest pulse {shortest * 1e12:.1f} ps")
    assert errors == 0
    assert shortest == pytest.approx(400e-12, abs=2e-12)


def test_evaluate_catches_a_doubled_period():
    part = bench.Part(held=8, lead=None, divisors=(8, 9), launch=False)
    data, windows, request, end = part_record(part, divide=2)
    errors, _ = bench.evaluate(data, 1.0, part, windows, request, end)
    print(f"divide by 2 N: {errors} errors")
    assert errors >= 2


def test_evaluate_catches_a_missing_launch():
    part = bench.Part(held=8, lead=None, divisors=(8, 9), launch=True)
    data, windows, request, end = part_record(part, late_launch=True)
    errors, _ = bench.evaluate(data, 1.0, part, windows, request, end)
    print(f"launch after the end: {errors} errors")
    assert errors >= 1


def test_evaluate_rejects_a_short_or_incomplete_record():
    part = bench.Part(held=8, lead=None, divisors=(8, 9), launch=False)
    data, windows, request, end = part_record(part)
    cut = data["time"] < end - 1e-9
    short = {name: values[cut] for name, values in data.items()}
    with pytest.raises(ValueError, match="record ends"):
        bench.evaluate(short, 1.0, part, windows, request, end)
    held = dict(data, **{"v(rst)": np.ones_like(data["time"])})
    with pytest.raises(ValueError, match="never released"):
        bench.evaluate(held, 1.0, part, windows, request, end)
    missing = {name: values for name, values in data.items() if name != "v(clk_div)"}
    with pytest.raises(KeyError):
        bench.evaluate(missing, 1.0, part, windows, request, end)


def test_analysis_seconds_from_the_log():
    assert bench.analysis_seconds("x\nTotal analysis time (seconds) = 412.5\n") == pytest.approx(412.5)
    assert np.isnan(bench.analysis_seconds("no time here"))
