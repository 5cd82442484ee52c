# divider count tests

import numpy as np
import pytest

from cupll import divider_bench as bench

import post_script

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


# divisor steps and plan

def test_divisor_steps_from_bits():
    t = np.arange(0, 10e-9, 1e-12)
    bits = [np.zeros_like(t) for _ in range(3)]
    for divisor, start in [(13, 3e-9), (14, 6e-9)]:
        for bit, value in enumerate(bench.control_bits(divisor)):
            bits[bit][t >= start] = value * 0.7
    steps = bench.divisor_steps(t, bits, 0.7)
    print(f"steps {[(divisor, round(start * 1e9, 3)) for divisor, start in steps]}")
    assert [divisor for divisor, _ in steps] == [8, 13, 14]
    assert [start for _, start in steps] == pytest.approx([0.0, 3e-9, 6e-9], abs=2e-12)

    # Bits that cross 20 ps apart make one change, not two
    bits[1][(t >= 6e-9) & (t < 6.02e-9)] = 0.0
    steps = bench.divisor_steps(t, bits, 0.7)
    assert [divisor for divisor, _ in steps] == [8, 13, 14]
    assert steps[2][1] == pytest.approx(6e-9, abs=2e-12)
    with pytest.raises(ValueError):
        bench.divisor_steps(t, bits[:2], 0.7)


PLAN_STEPS = [(8, 0.0), (9, 5.0), (10, 10.0), (11, 15.0), (12, 21.0), (13, 25.0), (14, 30.0), (15, 35.0)]


def test_plan_accepts_the_deck_sequence():
    bench.check_plan(PLAN_STEPS, [20.0, 40.0], [1.0, 22.0])
    print("plan accepted")


def test_garbled_plans_fail():
    garbled = {
        "divisor missing": (PLAN_STEPS[:3] + PLAN_STEPS[4:], [20.0, 40.0], [1.0, 22.0]),
        "divisors swapped": (PLAN_STEPS[:1] + [(10, 5.0), (9, 10.0)] + PLAN_STEPS[3:], [20.0, 40.0], [1.0, 22.0]),
        "request at 12": (PLAN_STEPS, [22.0, 40.0], [1.0, 22.5]),
        "no request at 15": (PLAN_STEPS, [20.0], [1.0, 22.0]),
        "release into 13": (PLAN_STEPS, [20.0, 40.0], [1.0, 26.0]),
        "no first release": (PLAN_STEPS, [20.0, 40.0], [22.0]),
        "release before its request": ([(8, 0.0), (9, 5.0), (10, 10.0), (11, 15.0), (12, 16.0), (13, 25.0),
                                        (14, 30.0), (15, 35.0)], [20.0, 40.0], [1.0, 17.0]),
    }
    for name, (steps, requests, references) in garbled.items():
        with pytest.raises(bench.PlanError):
            bench.check_plan(steps, requests, references)
        print(f"{name}: rejected")


# watch clock

def watch_edges(divide, count, delay, width=0.5):
    """Rises and falls of a clock that divides the test clock by divide."""
    rises = np.arange(count) * divide * PERIOD + delay
    return rises, rises + width * divide * PERIOD


def test_watch_counts_a_clean_divide_by_two():
    rises, falls = watch_edges(2, 60, 0.3 * PERIOD)
    miscounts, periods = bench.watch_miscounts(clock(124), rises, falls)
    print(f"divide by two: {periods} periods, {miscounts} miscounts")
    assert miscounts == 0 and periods >= 55


def test_watch_catches_a_slip_a_wrong_ratio_a_runt_and_a_stop():
    rises, falls = watch_edges(2, 60, 0.3 * PERIOD)
    rises[30:] += PERIOD
    falls[30:] += PERIOD
    assert bench.watch_miscounts(clock(124), rises, falls)[0] == 1
    rises, falls = watch_edges(4, 30, 0.3 * PERIOD)
    miscounts, periods = bench.watch_miscounts(clock(124), rises, falls)
    print(f"divide by four: {periods} periods, {miscounts} miscounts")
    assert miscounts >= 25
    rises, falls = watch_edges(2, 60, 0.3 * PERIOD)
    falls[20] = rises[20] + 0.2 * PERIOD
    assert bench.watch_miscounts(clock(124), rises, falls)[0] == 1
    rises, falls = watch_edges(2, 10, 0.3 * PERIOD)
    miscounts, periods = bench.watch_miscounts(clock(124), rises, falls)
    print(f"stopped after 10 periods: {periods} periods, {miscounts} miscounts")
    assert miscounts >= 45


def test_watch_needs_a_clock_record():
    rises, falls = watch_edges(2, 60, 0.3 * PERIOD)
    with pytest.raises(ValueError):
        bench.watch_miscounts([], rises, falls)
    with pytest.raises(ValueError):
        bench.watch_miscounts(clock(124), rises, falls + PERIOD * 2)


# judging a whole record

# The deck's plan in clock periods
RELEASE8 = 10
WINDOW = 5.25
STEP = 1e-12
CLOCK = 100e-12


def deck_plan():
    change9 = RELEASE8 + 8 * WINDOW
    change10 = change9 + 9 * WINDOW
    change11 = change10 + 10 * WINDOW
    request11 = change11 + 11 * WINDOW
    set12 = request11 + 16.5
    release12 = set12 + 4
    change13 = release12 + 12 * WINDOW
    change14 = change13 + 13 * WINDOW
    change15 = change14 + 14 * WINDOW
    request15 = change15 + 15 * WINDOW
    steps = [(8, 0), (9, change9), (10, change10), (11, change11), (12, set12), (13, change13), (14, change14),
             (15, change15)]
    return steps, [request11, request15], [RELEASE8, release12], request15 + 24.5


def record(vdd=0.7, skip=None, runt=False, high_launch=False, keep_reset=False, finish=None):
    """Waveforms of an ideal divider at 10 GHz run through the deck's plan.

    skip gives a divisor that counts one cycle short, runt cuts the first pulse after the second
    release, high_launch enters the reset on a rising clk_div edge, keep_reset never ends the second reset.
    """
    steps, requests, references, end = deck_plan()
    end = end if finish is None else finish
    t = np.arange(0, end * CLOCK, STEP)
    phase = np.floor(t / (CLOCK / 2)) % 2 == 0
    data = {"time": t, "v(o5p)": np.where(phase, 0.3, 0.0), "v(o5n)": np.where(phase, 0.0, 0.3)}

    # Stimulus from the plan
    bits = [np.zeros_like(t) for _ in range(3)]
    for divisor, start in steps[1:]:
        for bit, value in enumerate(bench.control_bits(divisor)):
            bits[bit][t >= start * CLOCK] = value * vdd
    data["v(p0)"], data["v(p1)"], data["v(p2)"] = bits
    data["v(request)"] = np.zeros_like(t)
    data["v(request)"][(t >= requests[0] * CLOCK) & (t < (requests[0] + 18.5) * CLOCK)] = vdd
    data["v(request)"][t >= requests[1] * CLOCK] = vdd
    data["v(ref)"] = np.where((t >= references[0] * CLOCK) & (t < requests[0] * CLOCK), vdd, 0.0)
    data["v(ref)"][t >= references[1] * CLOCK] = vdd

    def divisor_at(moment):
        return [divisor for divisor, start in steps if moment >= start * CLOCK][-1]

    # Divided clock, 30 ps behind the clock, high for the lower half of N periods
    divided = np.zeros_like(t)
    reset = np.where(t < references[0] * CLOCK + 20e-12, vdd, 0.0)
    for index, request in enumerate(requests):
        edge = (np.floor(references[index] * CLOCK / CLOCK) + 1) * CLOCK + 30e-12
        first = True
        while True:
            divisor = divisor_at(edge) - (skip == divisor_at(edge))
            high = 0.2 * CLOCK if runt and index == 1 and first else divisor // 2 * CLOCK
            first = False
            divided[(t >= edge) & (t < edge + high)] = vdd
            if high_launch and edge > request * CLOCK:
                launch = edge + 5e-12
                break
            if not high_launch and edge + high > request * CLOCK:
                launch = edge + high + 10e-12
                break
            edge += divisor * CLOCK

        # Enter the reset, clear clk_div 20 ps later, and release on the next reference edge
        reset[t >= launch] = vdd
        divided[t >= launch + 20e-12] = 0.0
        if index == 0 and not keep_reset:
            reset[t >= references[1] * CLOCK + 20e-12] = 0.0
        if keep_reset:
            break
    data["v(clk_div)"] = divided
    data["v(rst)"] = reset

    # Watch clock, the clock by two, 25 ps behind it
    data["v(clk_watch)"] = np.where(np.floor((t - 25e-12) / CLOCK) % 2 == 0, vdd, 0.0)
    return data


def test_evaluate_clean_record():
    miscounts, shortest, period, lines = bench.evaluate(record(), 0.7)
    print("\n".join(lines))
    assert miscounts == 0
    assert shortest == pytest.approx(4 * CLOCK, abs=2e-12)
    assert period == pytest.approx(CLOCK, rel=1e-3)
    assert len(lines) == 8


def test_evaluate_catches_a_short_count():
    # Like a cell that never swallows, every window above 8 counts short
    for divisor in (9, 12, 15):
        miscounts, _, _, _ = bench.evaluate(record(skip=divisor), 0.7)
        print(f"N {divisor} one short: {miscounts} miscounts")
        assert miscounts >= 2


def test_evaluate_catches_a_runt_and_a_launch_on_a_high_clock():
    miscounts, shortest, _, lines = bench.evaluate(record(runt=True), 0.7)
    print(f"runt after the release: {miscounts} miscounts, shortest {shortest * 1e12:.1f} ps")
    assert miscounts >= 1
    assert shortest == pytest.approx(0.2 * CLOCK, abs=2e-12)
    miscounts, _, _, lines = bench.evaluate(record(high_launch=True), 0.7)
    entered = [line for line in lines if "while clk_div was high" in line]
    print("\n".join(entered))
    assert len(entered) == 2
    assert miscounts >= 2


def test_evaluate_fails_without_a_release_or_a_whole_record():
    with pytest.raises(ValueError, match="never released"):
        bench.evaluate(record(keep_reset=True), 0.7)
    _, _, _, end = deck_plan()
    with pytest.raises(ValueError, match="record ends"):
        bench.evaluate(record(finish=end - 10), 0.7)
    data = record()
    with pytest.raises(KeyError):
        bench.evaluate({name: values for name, values in data.items() if name != "v(clk_div)"}, 0.7)
    data["v(p1)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.PlanError):
        bench.evaluate(data, 0.7)


# log and source checks

def test_source_checks():
    values = {"ring_ghz": 10.0, "clock_ghz": 11.0, "ring_edge_ps": 20.0, "pin_edge_ps": 21.0}
    assert bench.check_source(values, 1 / 11e9) == pytest.approx(1.1)
    for name, value, period in [("clock_ghz", 10.2, 1 / 10.2e9), ("clock_ghz", 11.0, 1 / 5.5e9),
                                ("pin_edge_ps", 40.0, 1 / 11e9), ("pin_edge_ps", 10.0, 1 / 11e9),
                                ("ring_ghz", float("nan"), 1 / 11e9)]:
        with pytest.raises(ValueError):
            bench.check_source(dict(values, **{name: value}), period)
        print(f"{name} at {value}: rejected")


# the post script on a written record

LOG = """ring_ghz = 9.0909090909e+00
clock_ghz = 1.0000000000e+01
ring_edge_ps = 2.0000000000e+01
Total analysis time (seconds) = 12
pin_edge_ps = 2.1000000000e+01
Total analysis time (seconds) = 108
"""


def write_raw(path, data):
    post_script.write_raw(path, data, "divider test record")


def run_script(folder, monkeypatch):
    return post_script.run_script(bench, folder, monkeypatch, 0.7)


def test_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / bench.LOG_NAME).write_text(LOG)
    write_raw(tmp_path / bench.RAW_NAME, record())
    assert run_script(tmp_path, monkeypatch) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "miscounts = 0\n" in printed
    assert "min_pulse_ps = 399" in printed or "min_pulse_ps = 400" in printed
    assert "cpu_minutes = 2.000\n" in printed
    assert "watch_miscounts = 0\n" in printed


def test_script_fails_on_missing_or_garbled_files(tmp_path, monkeypatch, capsys):
    good = tmp_path / "good.raw"
    write_raw(good, record())
    raw = good.read_bytes()
    cases = {
        "no raw file": ({bench.LOG_NAME: LOG}, "does not exist"),
        "cut raw file": ({bench.LOG_NAME: LOG, bench.RAW_NAME: raw[:200000]}, "garbled"),
        "no log times": ({bench.LOG_NAME: LOG.replace("Total analysis", "Analysis"), bench.RAW_NAME: raw},
                         "analysis times"),
        "no ring frequency": ({bench.LOG_NAME: LOG.replace("ring_ghz", "ring"), bench.RAW_NAME: raw}, "ring_ghz"),
        "clock too close": ({bench.LOG_NAME: LOG.replace("9.0909090909e+00", "9.8e+00"), bench.RAW_NAME: raw},
                            "over the ring"),
    }
    watchless = tmp_path / "watchless.raw"
    write_raw(watchless, {name: values for name, values in record().items() if name != "v(clk_watch)"})
    cases["no watch clock"] = ({bench.LOG_NAME: LOG, bench.RAW_NAME: watchless.read_bytes()}, "v(clk_watch)")
    post_script.expect_failures(bench, cases, tmp_path, monkeypatch, capsys, 0.7)
