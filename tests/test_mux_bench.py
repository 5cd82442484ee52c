# mux bench measurements

import numpy as np
import pytest

from cupll import mismatch, mux_bench, ngspice
from cupll.mux_bench import PLL_PERIOD

VDD = 0.7
STEP = 0.5e-12
SYNC_DELAY = 20e-12
MUX_DELAY = 40e-12
BUFFER_DELAY = 30e-12
SHAPE = {"level_low_v": 0.01, "level_high_v": 0.25, "ring_edge_ps": 61.5, "source_ohm": 700.0}


def square(t, edges, start=False):
    """Logic level of a clock with (time, rising) edges."""
    level = np.full(t.size, start)
    for moment, rising in edges:
        level[t >= moment] = rising
    return level


def step_level(t, steps):
    return square(t, steps[1:], steps[0][1])


def ideal_run(timing, duty=0.5):
    """Waves of an ideal mux for a plan: enables set on their own clock's falling edge, cleared at once by
    a dead flag, and the gated clocks merged after MUX_DELAY."""
    t = np.arange(0, timing["stop"], STEP)

    # Clocks at the mux inputs
    count = int(round(timing["pll_stop"] / (PLL_PERIOD / 2)))
    pll = []
    for index in range(1, count + 1):
        cycle = index // 2
        moment = cycle * PLL_PERIOD + (0 if index % 2 == 0 else duty * PLL_PERIOD)
        pll.append((moment + BUFFER_DELAY, index % 2 == 0))
    pll = [(BUFFER_DELAY, True)] + pll
    ref, moment, rising = [], timing["ref_fall"] - 4 * mux_bench.REF_PERIOD, False
    while moment <= timing["ref_stop"] + 1e-15:
        if moment > 0:
            ref.append((moment, rising))
        moment += mux_bench.REF_PERIOD / 2
        rising = not rising
    clocks = {"pll": (pll, square(t, pll)), "ref": (ref, square(t, ref, not ref[0][1]))}

    # Enables from the controls
    controls = mux_bench.controls(timing)
    events = [(moment, "fall", clock) for clock, (edges, _) in clocks.items() for moment, rising in edges
              if not rising]
    events += [(moment, "dead", clock[5:]) for clock in ("dead_pll", "dead_ref")
               for moment, high in controls[clock][1:] if high]
    enable = {"pll": False, "ref": False}
    changes = {"pll": [], "ref": []}
    for moment, kind, clock in sorted(events):
        other = "ref" if clock == "pll" else "pll"

        def level(name):
            return step_level(np.array([moment]), controls[name])[0]

        if kind == "dead":
            value = False
        elif level(f"dead_{clock}"):
            continue
        else:
            value = bool(level(f"sel_{clock}") and not enable[other])
        if value != enable[clock]:
            enable[clock] = value
            changes[clock].append((moment + SYNC_DELAY, value))
    enables = {clock: square(t, changes[clock]) for clock in changes}
    gated = (clocks["pll"][1] & enables["pll"]) | (clocks["ref"][1] & enables["ref"])
    shift = int(round(MUX_DELAY / STEP))
    output = np.concatenate([np.zeros(shift, dtype=bool), gated[:-shift]])
    wave = {"time": t, "v(clk_pll)": clocks["pll"][1], "v(clk_ref)": clocks["ref"][1], "v(clk_out)": output,
            "v(xmux.en_pll)": enables["pll"], "v(xmux.en_ref)": enables["ref"]}
    return {name: VDD * value.astype(float) if name != "time" else value for name, value in wave.items()}


def test_pulses_of_known_signals():
    print("shortest pulse of a clean clock, of one with a runt, and with the edges swapped")
    t = np.arange(0, 4e-9, STEP)
    clock = ((t % PLL_PERIOD) < 0.45 * PLL_PERIOD).astype(float) * VDD
    share, _, high = mux_bench.shortest_pulse(mux_bench.output_edges(t, clock, VDD / 2), PLL_PERIOD)
    assert share == pytest.approx(0.45, abs=0.005) and high
    share, _, high = mux_bench.shortest_pulse(mux_bench.output_edges(t, VDD - clock, VDD / 2), PLL_PERIOD)
    assert share == pytest.approx(0.45, abs=0.005) and not high
    runt = clock.copy()
    runt[(t > 2.0 * PLL_PERIOD + 0.6 * PLL_PERIOD) & (t < 2.0 * PLL_PERIOD + 0.6 * PLL_PERIOD + 30e-12)] = VDD
    share, start, high = mux_bench.shortest_pulse(mux_bench.output_edges(t, runt, VDD / 2), PLL_PERIOD)
    assert share == pytest.approx(30e-12 / PLL_PERIOD, abs=0.005) and high
    assert start == pytest.approx(2.6 * PLL_PERIOD, abs=1e-12)


def test_pulses_reject_bad_edges():
    print("no pulse, repeated edges and a bad period raise")
    with pytest.raises(ValueError):
        mux_bench.pulses([(1e-9, True)])
    with pytest.raises(ValueError):
        mux_bench.pulses([(1e-9, True), (2e-9, True), (3e-9, False)])
    with pytest.raises(ValueError):
        mux_bench.shortest_pulse([(1e-9, True), (2e-9, False)], 0.0)
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        mux_bench.output_edges(t, np.full(t.size, np.nan), VDD / 2)


def test_worst_seed_in_both_orders():
    print("the shortest share is found wherever it lies")
    assert mux_bench.worst_seed({1: 0.47, 2: 0.49}) == (1, 0.47)
    assert mux_bench.worst_seed({1: 0.49, 2: 0.47}) == (2, 0.47)
    with pytest.raises(ValueError):
        mux_bench.worst_seed({})
    with pytest.raises(ValueError):
        mux_bench.worst_seed({1: 0.47, 2: float("nan")})


def test_edge_matching():
    print("a missing, extra, swapped or late edge raises")
    expected = [(1e-9, True), (1.2e-9, False)]
    assert mux_bench.match_edges(expected, [(1.04e-9, True), (1.25e-9, False)]) == pytest.approx(50e-12)
    with pytest.raises(ValueError):
        mux_bench.match_edges(expected, [(1.04e-9, True)])
    with pytest.raises(ValueError):
        mux_bench.match_edges(expected, [(1.04e-9, True), (1.1e-9, False), (1.15e-9, True), (1.25e-9, False)])
    with pytest.raises(ValueError):
        mux_bench.match_edges(expected, [(1.04e-9, False), (1.25e-9, True)])
    with pytest.raises(ValueError):
        mux_bench.match_edges(expected, [(1.04e-9, True), (1.4e-9, False)])


def test_expected_edges_of_a_cut_clock():
    print("a clock stopped high is cut by its flag")
    rises, falls = np.array([1.0e-9, 2.0e-9]), np.array([0.5e-9, 1.5e-9])
    edges = mux_bench.expected_edges([(rises, falls, 0.5e-9, 2.3e-9, True)])
    assert edges == [(1.0e-9, True), (1.5e-9, False), (2.0e-9, True), (2.3e-9, False)]
    assert mux_bench.expected_edges([(rises, falls, 0.5e-9, 1.5e-9, False)]) == [(1.0e-9, True), (1.5e-9, False)]


@pytest.mark.parametrize("seed", [1, 2])
def test_judge_an_ideal_mux(seed):
    print(f"seed {seed}: an ideal mux at 50% and 45% duty, then with a lost pulse, a runt and swapped edges")
    timing = mux_bench.plan(seed)
    result = mux_bench.judge_waves(ideal_run(timing), timing, VDD)
    assert result["share"] == pytest.approx(0.5, abs=0.005)
    cut = SYNC_DELAY if timing["pll_stops_high"] else 0.0
    assert result["delay"] == pytest.approx(MUX_DELAY + cut, abs=1e-12)
    result = mux_bench.judge_waves(ideal_run(timing, duty=0.45), timing, VDD)
    assert result["share"] == pytest.approx(0.45, abs=0.005)

    # Lose one PLL pulse after the return to the PLL
    wave = ideal_run(timing)
    t = wave["time"]
    lost = (t > timing["to_pll"] + 2 * PLL_PERIOD) & (t < timing["to_pll"] + 3 * PLL_PERIOD)
    broken = dict(wave, **{"v(clk_out)": np.where(lost, 0.0, wave["v(clk_out)"])})
    with pytest.raises(ValueError):
        mux_bench.judge_waves(broken, timing, VDD)

    # Add a runt while parked
    runt = (t > timing["to_park"] + 1e-9) & (t < timing["to_park"] + 1e-9 + 30e-12)
    broken = dict(wave, **{"v(clk_out)": np.where(runt, VDD, wave["v(clk_out)"])})
    with pytest.raises(ValueError):
        mux_bench.judge_waves(broken, timing, VDD)

    # Swap the output's edges
    with pytest.raises(ValueError):
        mux_bench.judge_waves(dict(wave, **{"v(clk_out)": VDD - wave["v(clk_out)"]}), timing, VDD)

    # Keep the reference enable stuck after its flag
    stuck = (t > timing["ref_dead"])
    broken = dict(wave, **{"v(xmux.en_ref)": np.where(stuck, VDD, wave["v(xmux.en_ref)"])})
    with pytest.raises(ValueError):
        mux_bench.judge_waves(broken, timing, VDD)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    print("a missing, garbled or incomplete raw file raises")
    timing = mux_bench.plan(1)
    with pytest.raises(FileNotFoundError):
        mux_bench.judge_seed(tmp_path / "none.raw", timing, VDD, SHAPE)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: mux\nNo. Variables: x\n\x00\x17garbage")
    with pytest.raises(ValueError):
        mux_bench.judge_seed(garbled, timing, VDD, SHAPE)

    # A real raw file that lacks the enables
    deck = "* two nets\nv1 clk_out 0 pulse(0 0.7 0 10p 10p 1n 2n)\nr1 clk_out 0 1k\n.tran 10p 3n\n.end\n"
    _, raw_path = ngspice.run(deck, tmp_path, "short", timeout_minutes=1)
    with pytest.raises(KeyError):
        mux_bench.judge_seed(raw_path, timing, VDD, SHAPE)


def test_plan_keeps_its_margins():
    print("every seed's events come in order, clear of the clock edges that decide them")
    for seed in mismatch.SEEDS:
        timing = mux_bench.plan(seed)
        assert timing == mux_bench.plan(seed)
        order = ["release", "to_ref", "ref_fall", "to_park", "to_pll", "pll_stop", "pll_dead", "ref_stop",
                 "ref_dead", "stop"]
        assert all(timing[first] < timing[second] for first, second in zip(order, order[1:]))
        for name in ("release", "to_ref", "to_pll"):
            phase = (timing[name] / PLL_PERIOD - 0.5) % 1
            assert 0.3 <= phase <= 0.8
        for name in ("to_ref", "to_park", "pll_dead"):
            distance = (timing[name] - timing["ref_fall"]) % mux_bench.REF_PERIOD
            assert 0.3e-9 <= distance <= mux_bench.REF_PERIOD - 0.3e-9
        assert timing["pll_stops_high"] == (seed % 2 == 1)
    assert mux_bench.plan(1) != mux_bench.plan(2)


@pytest.mark.parametrize("edge", [40e-12, 61.5e-12, 75e-12])
def test_pll_source_has_the_ring_edge(edge):
    print(f"the smooth PLL source rises 20 to 80% in {edge * 1e12:.1f} ps between its levels")
    timing = mux_bench.plan(1)
    t = np.arange(0, 3e-9, 0.1e-12)
    wave = mux_bench.pll_wave(t, timing, 0.01, 0.25, edge)
    assert wave.max() == pytest.approx(0.25, abs=1e-6) and wave.min() == pytest.approx(0.01, abs=1e-6)
    start = mux_bench.crossings(t, wave, 0.058, "rise")
    end = mux_bench.crossings(t, wave, 0.202, "rise")
    end = end[end > start[0]]
    assert end[:3] - start[:3] == pytest.approx(np.full(3, edge), abs=0.05e-12)


def test_edge_shape_limits():
    print("a sine sits between both families, and an impossible rise raises")
    assert mux_bench.edge_shape(54.5e-12)[0] == "tanh" and mux_bench.edge_shape(54.7e-12)[0] == "asin"
    assert mux_bench.edge_shape(54.5e-12)[1] < 0.1
    with pytest.raises(ValueError):
        mux_bench.edge_shape(90e-12)
    with pytest.raises(ValueError):
        mux_bench.edge_shape(float("nan"))


@pytest.mark.parametrize("seed", [1, 2])
def test_sources_follow_the_plan(seed):
    print(f"seed {seed}: the PLL source crosses on its edges and holds its level after the stop")
    timing = mux_bench.plan(seed)
    t = np.arange(0, timing["stop"], STEP)
    difference = mux_bench.pll_wave(t, timing, 0.01, 0.25, 61.5e-12) - 0.13
    falls = mux_bench.crossings(t, difference, 0.0, "fall")
    rises = mux_bench.crossings(t, difference, 0.0, "rise")
    assert falls == pytest.approx(mux_bench.source_falls(falls.size), abs=1e-12)
    assert rises == pytest.approx(PLL_PERIOD * np.arange(1, rises.size + 1), abs=1e-12)
    assert max(rises[-1], falls[-1]) == pytest.approx(timing["pll_stop"], abs=1e-12)
    held = difference[t > timing["pll_stop"] + PLL_PERIOD / 4]
    assert np.all(held > 0.1199) if timing["pll_stops_high"] else np.all(held < -0.1199)
    positive, negative = mux_bench.pll_expressions(timing, 0.01, 0.25, 61.5e-12)
    assert f"min(time,{mux_bench.pll_hold(timing):.10g})" in positive and positive.replace("+", "-", 1) == negative

    # Check the reference
    reference = mux_bench.ref_pwl(timing, VDD)
    level = np.interp(t, *zip(*reference))
    assert mux_bench.crossings(t, level, VDD / 2, "fall")[-1] == pytest.approx(
        timing["ref_fall"] + 2 * mux_bench.REF_PERIOD, abs=1e-12)
    end = level[t > timing["ref_stop"] + 20e-12]
    assert np.all(end == VDD) if timing["pll_stops_high"] else np.all(end == 0.0)


def test_pin_edge_against_the_ring():
    print("the pin's rise is measured, and a pin off the ring's levels or rise raises")
    timing = mux_bench.plan(1)
    t = np.arange(0, timing["stop"], STEP)
    shape = {"level_low_v": 0.01, "level_high_v": 0.25, "ring_edge_ps": 61.5}
    pin = mux_bench.pll_wave(t, timing, 0.01, 0.25, 61.5e-12)
    assert mux_bench.pin_edge(t, pin, timing, shape) == pytest.approx(61.5e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        mux_bench.pin_edge(t, mux_bench.pll_wave(t, timing, 0.01, 0.15, 61.5e-12), timing, shape)
    with pytest.raises(ValueError):
        mux_bench.pin_edge(t, mux_bench.pll_wave(t, timing, 0.01, 0.25, 30e-12), timing, shape)


def test_ring_shape_of_a_known_trapezoid():
    print("levels, 20 to 80% rise and source resistance of a trapezoid")
    t = np.arange(0, mux_bench.RING_STOP, STEP)
    ramp = 100e-12
    points = [(0.0, 0.13)]
    for index in range(1, int(mux_bench.RING_STOP / (PLL_PERIOD / 2)) + 2):
        moment, rising = index * PLL_PERIOD / 2, index % 2 == 0
        points += [(moment - ramp / 2, 0.01 if rising else 0.25), (moment + ramp / 2, 0.25 if rising else 0.01)]
    positive = np.interp(t, *zip(*points))
    negative = 0.26 - positive
    current = np.full(t.size, -1e-3)
    shape = mux_bench.ring_shape(t, positive, negative, current)
    assert shape["ring_ghz"] == pytest.approx(3.75, rel=1e-3)
    assert shape["level_high_v"] == pytest.approx(0.25, abs=1e-4)
    assert shape["level_low_v"] == pytest.approx(0.01, abs=1e-4)
    assert shape["ring_edge_ps"] == pytest.approx(60.0, abs=0.5)
    assert shape["source_ohm"] == pytest.approx(5 * 0.24 / 1e-3, rel=1e-3)
    with pytest.raises(ValueError):
        mux_bench.ring_shape(t, positive, negative, -current)
    with pytest.raises(ValueError):
        mux_bench.ring_shape(t, np.where(t > 2e-9, np.nan, positive), negative, current)
    with pytest.raises(ValueError):
        mux_bench.ring_shape(t[t < 1.2e-9], positive[t < 1.2e-9], negative[t < 1.2e-9], current[t < 1.2e-9])


def test_seed_deck_has_mismatch_on_every_transistor(tmp_path):
    print("the seed deck carries a seeded offset on every transistor instance")
    root = mux_bench.ROOT / "spice"
    header = "\n".join(f".include {root / name}.sp" for name in ("cml2cmos", "outmux"))
    deck = mismatch.add_mismatch(mismatch.inline_includes(mux_bench.seed_deck(header, mux_bench.plan(3), SHAPE,
                                                                                VDD)))
    devices = [line for line in deck.split("\n") if line[:1].lower() == "n"]
    assert len(devices) > 40
    assert all("delvtrand={agauss(0,0.015,1)}" in line for line in devices)
    assert "Xbuffer vdd 0 o3p o3n clk_pll cml2cmos" in deck and "outmux" in deck
