# output mux bench

import os
import sys
from pathlib import Path

import numpy as np
from spicelib.raw.raw_classes import SpiceReadException

from cupll import mismatch, ngspice, tuning
from cupll.measure import crossings, read_raw

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.sp"
WORKERS = int(os.environ.get("CUPLL_WORKERS", "2"))

PLL_FREQUENCY = 3.75e9
PLL_PERIOD = 1 / PLL_FREQUENCY
REF_PERIOD = 4e-9
REF_EDGE = 20e-12
SELECT_EDGE = 20e-12
STEP_LIMIT = 4e-12
SEED_MINUTES = 5

# Band and vtune of the ring near 3.75 GHz at each corner, from the ring bench's 3.75 GHz points.
# The ring run fails when it lands more than RING_TOLERANCE away, so a stale point cannot pass.
RING_POINTS = {
    "tt_0v70_25c": (1, 0.289),
    "ss_0v665_125c": (0, 0.262),
    "ff_0v735_m40c": (2, 0.298),
}
RING_TOLERANCE = 0.1
RING_SETTLE = 1.0e-9
RING_STOP = 2.6e-9
RING_PERIODS = 5
RING_STEP = 4e-12
SWING_DRIFT = 0.03
STAGES = 5

# Plan of each seed
# A select edge stays 0.3 to 0.8 of a PLL period after a falling edge of the PLL source, and 0.3 ns
# from any falling reference edge, so that the synchroniser's decision is known and a missing or
# extra output edge can be told from a late one.
SELECT_WINDOW = (0.3, 0.8)
REF_AHEAD = (0.4, 1.0)
REF_AFTER = (0.3, 3.5)
FLAG_DELAY = (0.25e-9, 0.4e-9)
PLL_RUN = 3
PARK_CHECK = 0.3e-9
PARK_LEVEL = 0.1

# The pin must keep the ring's levels within 10% of its swing and its rise within 30%
PIN_LEVELS = 0.1
PIN_EDGE = 0.3

SAVED = ["v(clk_pll)", "v(clk_ref)", "v(clk_out)", "v(xmux.en_pll)", "v(xmux.en_ref)"]

# An output edge follows its input edge by the mux delay, about 40 ps at tt
DELAY_RANGE = (5e-12, 120e-12)


class BenchError(RuntimeError):
    pass


# Pulses and edges

def output_edges(t, v, level):
    """Sorted (time, rising) of every crossing of level."""
    edges = [(float(time), True) for time in crossings(t, v, level, "rise")]
    edges += [(float(time), False) for time in crossings(t, v, level, "fall")]
    return sorted(edges)


def pulses(edges):
    """(start, width, high) of every complete pulse between two edges."""
    if len(edges) < 2:
        raise ValueError("the waveform holds no complete pulse")
    result = []
    for (start, rising), (stop, next_rising) in zip(edges, edges[1:]):
        if rising == next_rising:
            raise ValueError(f"two {'rising' if rising else 'falling'} edges in a row at {start:.4e} s")
        result.append((start, stop - start, rising))
    return result


def shortest_pulse(edges, period):
    """Shortest complete pulse as a share of period, with its start and level."""
    if not np.isfinite(period) or period <= 0:
        raise ValueError("the period must be positive")
    start, width, high = min(pulses(edges), key=lambda pulse: pulse[1])
    return width / period, start, high


def worst_seed(shares):
    """Seed whose shortest pulse is the shortest, from {seed: share}."""
    if not shares:
        raise ValueError("no seeds given")
    for seed, share in shares.items():
        if not np.isfinite(share) or share <= 0:
            raise ValueError(f"seed {seed} has no usable pulse share ({share})")
    seed = min(shares, key=lambda key: shares[key])
    return seed, shares[seed]


def following(edges, after):
    """First of edges later than after."""
    later = edges[edges > after]
    if later.size == 0:
        raise ValueError(f"no input edge after {after:.4e} s")
    return float(later[0])


def expected_edges(windows):
    """Ideal output edges, (time, rising), of clocks gated by their enable windows.

    Each window is (rises, falls, on, off, cut): the clock's edges, the falling edge on which the
    enable rises, the moment it clears, and whether that moment clears it with the clock high, which
    forces a falling output edge.
    """
    edges = []
    for rises, falls, on, off, cut in windows:
        edges += [(float(time), True) for time in rises if on < time < off]
        edges += [(float(time), False) for time in falls if on < time <= off]
        if cut:
            edges.append((float(off), False))
    return sorted(edges)


def match_edges(expected, seen, delay_range=DELAY_RANGE):
    """Largest delay of the seen edges behind the expected ones; raises on a missing, extra or late edge."""
    if len(seen) != len(expected):
        raise ValueError(f"{len(seen)} edges where {len(expected)} are expected")
    delays = []
    for (want, want_rising), (got, got_rising) in zip(expected, seen):
        delay = got - want
        if want_rising != got_rising or not delay_range[0] <= delay <= delay_range[1]:
            raise ValueError(f"a {'rising' if want_rising else 'falling'} edge due at {want * 1e9:.4f} ns "
                             f"is matched by a {'rising' if got_rising else 'falling'} one at {got * 1e9:.4f} ns")
        delays.append(delay)
    return max(delays) if delays else 0.0


# Stimulus plan

def source_falls(count):
    """Falling zero crossings of the PLL source, which starts rising at time 0."""
    return PLL_PERIOD * (0.5 + np.arange(count))


def plan(seed):
    """Switch times of one seed, drawn from the seed, in s."""
    draw = np.random.default_rng(seed)
    falls = source_falls(200)

    def after_fall(moment):
        index = int(np.searchsorted(falls, moment))
        return falls[index] + draw.uniform(*SELECT_WINDOW) * PLL_PERIOD

    timing = {"pll_stops_high": seed % 2 == 1}
    timing["release"] = after_fall(0.0)
    timing["to_ref"] = after_fall(timing["release"] + PLL_PERIOD)
    timing["ref_fall"] = timing["to_ref"] + draw.uniform(*REF_AHEAD) * 1e-9
    timing["to_park"] = timing["ref_fall"] + draw.uniform(*REF_AFTER) * 1e-9
    timing["to_pll"] = after_fall(timing["ref_fall"] + REF_PERIOD + 0.1e-9)

    # Stop the PLL clock on a rising or falling edge, then flag it and select the reference
    index = int(np.searchsorted(falls, timing["to_pll"])) + PLL_RUN
    timing["pll_stop"] = falls[index] - (0.5 * PLL_PERIOD if timing["pll_stops_high"] else 0.0)
    timing["pll_dead"] = timing["pll_stop"] + draw.uniform(*FLAG_DELAY)
    second = timing["ref_fall"] + 2 * REF_PERIOD
    if timing["pll_dead"] > second - 0.5e-9:
        raise BenchError(f"seed {seed}: the PLL clock is flagged too close to the reference edge at {second}")

    # Stop the reference with the PLL clock's level, high on its next rise or low on the edge that enables it
    timing["ref_stop"] = second + (REF_PERIOD / 2 if timing["pll_stops_high"] else 0.0)
    timing["ref_dead"] = timing["ref_stop"] + draw.uniform(*FLAG_DELAY)
    timing["stop"] = timing["ref_dead"] + PARK_CHECK
    return timing


def clock_pwl(edges, low, high, start, ramp, stop):
    """PWL points of a clock from (time, rising) edges, each ramp centred on its time, held after the last."""
    points = [(0.0, start)]
    for moment, rising in edges:
        points.append((moment - ramp / 2, low if rising else high))
        points.append((moment + ramp / 2, high if rising else low))
    points.append((stop, points[-1][1]))
    return points


def edge_shape(edge):
    """("asin", beta) or ("tanh", k) of a smooth clock whose 20 to 80% rise at PLL_FREQUENCY is edge.

    A sine gives 54.6 ps at 3.75 GHz. asin(beta sin x) / asin(beta) slows it toward a triangle
    (80 ps), and tanh(k sin x) / tanh(k) sharpens it toward a square.
    """
    omega = 2 * np.pi * PLL_FREQUENCY
    sine = 2 * np.arcsin(0.6) / omega
    if not np.isfinite(edge) or not 0.05 * sine < edge < 0.6 * PLL_PERIOD / 2:
        raise ValueError(f"no smooth clock at {PLL_FREQUENCY / 1e9} GHz has a {edge * 1e12:.1f} ps rise")

    def rise(kind, value):
        if kind == "asin":
            return 2 * np.arcsin(np.sin(0.6 * np.arcsin(value)) / value) / omega
        return 2 * np.arcsin(np.arctanh(0.6 * np.tanh(value)) / value) / omega

    # Bisect the parameter, whose rise falls monotonically with it for tanh and rises for asin
    kind = "asin" if edge >= sine else "tanh"
    low, high = (1e-6, 1 - 1e-9) if kind == "asin" else (1e-6, 50.0)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (rise(kind, middle) < edge) == (kind == "asin"):
            low = middle
        else:
            high = middle
    return kind, 0.5 * (low + high)


def pll_hold(timing):
    """Time from which the PLL source holds, a quarter period after its last crossing, at its peak."""
    return timing["pll_stop"] + PLL_PERIOD / 4


def pll_wave(t, timing, low, high, edge):
    """Positive side of the PLL source; the negative side mirrors it about the middle level."""
    kind, value = edge_shape(edge)
    angle = np.sin(2 * np.pi * PLL_FREQUENCY * np.minimum(t, pll_hold(timing)))
    if kind == "asin":
        shape = np.arcsin(value * angle) / np.arcsin(value)
    else:
        shape = np.tanh(value * angle) / np.tanh(value)
    return (low + high) / 2 + (high - low) / 2 * shape


def pll_expressions(timing, low, high, edge):
    """B-source expressions of both sides of pll_wave, which has no breakpoints to shorten the step."""
    kind, value = edge_shape(edge)
    angle = f"sin({2 * np.pi * PLL_FREQUENCY:.10g}*min(time,{pll_hold(timing):.10g}))"
    shape = f"{kind}({value:.10g}*{angle})/{kind}({value:.10g})"
    middle, half = (low + high) / 2, (high - low) / 2
    return f"{middle:.6g}+{half:.6g}*{shape}", f"{middle:.6g}-{half:.6g}*{shape}"


def ref_pwl(timing, vdd):
    """The reference, running from before time 0 and held at its level from timing['ref_stop']."""
    moment = timing["ref_fall"] - REF_PERIOD * np.ceil(timing["ref_fall"] / REF_PERIOD)
    edges, rising = [], False
    while moment <= timing["ref_stop"] + 1e-15:
        edges.append((moment, rising))
        moment += REF_PERIOD / 2
        rising = not rising
    early = [edge for edge in edges if edge[0] < REF_EDGE]
    start = vdd if early and early[-1][1] else 0.0
    later = [edge for edge in edges if edge[0] >= REF_EDGE]
    return clock_pwl(later, 0.0, vdd, start, REF_EDGE, timing["stop"])


def step_pwl(steps, vdd, stop):
    """Logic PWL from (time, high) steps, the first at time 0, with SELECT_EDGE ramps."""
    start = vdd if steps[0][1] else 0.0
    edges = [(moment, high) for moment, high in steps[1:]]
    return clock_pwl(edges, 0.0, vdd, start, SELECT_EDGE, stop)


def pwl_text(points):
    return " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)


def controls(timing):
    """Select and dead-flag steps as (time, high) lists."""
    return {
        "sel_pll": [(0.0, True), (timing["to_ref"], False), (timing["to_pll"], True), (timing["pll_dead"], False)],
        "sel_ref": [(0.0, False), (timing["to_ref"], True), (timing["to_park"], False), (timing["pll_dead"], True),
                    (timing["ref_dead"], False)],
        "dead_pll": [(0.0, True), (timing["release"], False), (timing["pll_dead"], True)],
        "dead_ref": [(0.0, True), (timing["release"], False), (timing["ref_dead"], True)],
    }


# Decks

def ring_deck(header, band, vtune):
    lines = [
        "* mux bench ring shape",
        header,
        f".include {RING}",
        "",
        "vring ringvdd 0 {vdd}",
        "vaux vaux 0 {vdd}",
        f"vtune vtune 0 {vtune}",
        "Xbias vaux 0 vaux ib ib_cp vswing bias",
        "vcp ib_cp vaux 0",
        "Xvtoi vaux 0 vtune ib vswing vtail vload vtoi",
        "Xring ringvdd 0 vtail vload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
    ]
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}")
    for stage in range(1, 6):
        lines.append(f"Xtap{stage} vaux 0 o{stage}p o{stage}n cml2cmos_tap")
        lines += [f"Cbetween_o{stage}{side} o{stage}{side} 0 {{4*wire_cap}}" for side in "pn"]
    lines += [
        "Cbetween_ib ib 0 {4*wire_cap}",
        "Cbetween_vswing vswing 0 {4*wire_cap}",
        "Cbetween_vtail vtail 0 {4*wire_cap}",
        "Cbetween_vload vload 0 {4*wire_cap}",
        "ikick_p 0 o1p pwl(0 0 5p 100u 25p 100u 30p 0)",
        "ikick_n o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)",
        ".control",
        "save v(o3p) v(o3n) i(vring)",
        f"tran 1p {RING_STOP:g} 0 {RING_STEP:g}",
        "rusage time",
        "write ring.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_shape(t, positive, negative, current):
    """Frequency, levels, 20 to 80% rise and source resistance of one ring output after RING_SETTLE."""
    t = np.asarray(t, dtype=float)
    inside = t >= RING_SETTLE
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the ring run ends before {RING_SETTLE} s")
    times, side = t[inside], np.asarray(positive, dtype=float)[inside]
    frequency = tuning.steady_frequency(times, side - np.asarray(negative, dtype=float)[inside], RING_PERIODS)
    rises = crossings(times, side - np.mean(side), 0.0, "rise")
    if rises.size < 5:
        raise ValueError("fewer than five ring periods after the settling time")
    last, earlier = rises[-3:], rises[-5:-2]

    # Take the levels over the last two periods and check that the swing has settled
    late = (times >= last[0]) & (times <= last[-1])
    early = (times >= earlier[0]) & (times <= earlier[-1])
    high, low = float(side[late].max()), float(side[late].min())
    swing = high - low
    if abs(float(np.ptp(side[early])) / swing - 1) > SWING_DRIFT:
        raise ValueError("the ring's swing has not settled")
    level20, level80 = low + 0.2 * swing, low + 0.8 * swing
    start = crossings(times, side, level20, "rise")
    end = crossings(times, side, level80, "rise")
    start = start[start >= last[0] - 1 / frequency]
    end = end[end > start[0]]
    count = min(start.size, end.size)
    if count < 2:
        raise ValueError("no whole rising edge of the ring output")
    edge = float(np.mean(end[:count] - start[:count]))
    supply = -float(np.mean(np.asarray(current, dtype=float)[inside][late]))
    if supply <= 0:
        raise ValueError("the ring draws no current")
    return {"ring_ghz": frequency / 1e9, "level_high_v": high, "level_low_v": low, "ring_edge_ps": edge * 1e12,
            "source_ohm": STAGES * swing / supply}


def seed_deck(header, timing, shape, vdd):
    positive, negative = pll_expressions(timing, shape["level_low_v"], shape["level_high_v"],
                                         shape["ring_edge_ps"] * 1e-12)
    lines = [
        "* mux bench seed",
        header,
        "* Shunt every node, because the buffer sits at its trip point in the operating point, which",
        "* then fails at ff for some seeds.",
        ".options rshunt=1e9",
        "",
        "vsupply vdd 0 {vdd}",
        f"Bpll_p pll_p 0 V = {positive}",
        f"Bpll_n pll_n 0 V = {negative}",
        f"Rpll_p pll_p o3p {shape['source_ohm']:.4g} $ measured at the corner, so not scaled again",
        f"Rpll_n pll_n o3n {shape['source_ohm']:.4g} $ measured at the corner, so not scaled again",
        "Cbetween_o3p o3p 0 {4*wire_cap}",
        "Cbetween_o3n o3n 0 {4*wire_cap}",
        "Xbuffer vdd 0 o3p o3n clk_pll cml2cmos",
        "Cbetween_clk_pll clk_pll 0 {4*wire_cap}",
        f"vref ref_source 0 pwl({pwl_text(ref_pwl(timing, vdd))})",
        "Rref ref_source clk_ref {100*res_scale}",
        "Cmacro_clk_ref clk_ref 0 {10*wire_cap}",
    ]
    for name, steps in controls(timing).items():
        lines.append(f"v{name} {name} 0 pwl({pwl_text(step_pwl(steps, vdd, timing['stop']))})")
        lines.append(f"Cmacro_{name} {name} 0 {{10*wire_cap}}")
    lines += [
        "Xmux vdd 0 clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out outmux",
        "Cmacro_clk_out clk_out 0 {10*wire_cap}",
        "Cload clk_out 0 {20f*cap_scale} $ next stage, the 20 fF that the mux drives",
        ".control",
        "save " + " ".join(SAVED) + " v(o3p) v(o3n)",
        f"tran 1p {timing['stop']:.6e} 0 {STEP_LIMIT:g}",
        "rusage time",
        "write mux.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Judging one seed

def seed_windows(timing, wave, vdd):
    """Enable windows of the run, {clock: (rises, falls, [(on, off, cut)])}, from the plan and the mux inputs."""
    t = wave["time"]
    edges = {}
    for clock in ("pll", "ref"):
        edges[clock] = (crossings(t, wave[f"v(clk_{clock})"], vdd / 2, "rise"),
                        crossings(t, wave[f"v(clk_{clock})"], vdd / 2, "fall"))
    pll_falls, ref_falls = edges["pll"][1], edges["ref"][1]
    first_off = following(pll_falls, timing["to_ref"])
    ref_off = following(ref_falls, timing["to_park"])
    pll = [(following(pll_falls, timing["release"]), first_off, False),
           (following(pll_falls, max(timing["to_pll"], ref_off)), timing["pll_dead"], timing["pll_stops_high"])]
    ref = [(following(ref_falls, first_off), ref_off, False),
           (following(ref_falls, timing["pll_dead"]), timing["ref_dead"], timing["pll_stops_high"])]
    return {"pll": edges["pll"] + (pll,), "ref": edges["ref"] + (ref,)}


def enable_edges(spans):
    """Edges, (time, rising), of an enable high over each (on, off, cut) span."""
    return sorted([(on, True) for on, _, _ in spans] + [(off, False) for _, off, _ in spans])


def pin_edge(t, pin, timing, shape):
    """20 to 80% rise at the buffer's pin while the PLL clock runs; raises when the pin's levels or
    rise stray from the ring's."""
    inside = (t >= PLL_PERIOD) & (t <= timing["pll_stop"])
    times, side = t[inside], np.asarray(pin, dtype=float)[inside]
    high, low = float(side.max()), float(side.min())
    swing = shape["level_high_v"] - shape["level_low_v"]
    if max(abs(high - shape["level_high_v"]), abs(low - shape["level_low_v"])) > PIN_LEVELS * swing:
        raise ValueError(f"the buffer's pin swings from {low:.3f} to {high:.3f} V, not as the ring")
    start = crossings(times, side, low + 0.2 * (high - low), "rise")
    end = crossings(times, side, low + 0.8 * (high - low), "rise")
    if start.size < 2:
        raise ValueError("the buffer's pin has no whole rising edge")
    end = end[end > start[0]]
    count = min(start.size, end.size)
    edge = float(np.mean(end[:count] - start[:count]))
    if abs(edge / (shape["ring_edge_ps"] * 1e-12) - 1) > PIN_EDGE:
        raise ValueError(f"the buffer's pin rises in {edge * 1e12:.1f} ps against the ring's "
                         f"{shape['ring_edge_ps']:.1f} ps")
    return edge


def judge_seed(raw_path, timing, vdd, shape):
    """judge_waves on the vectors of one seed's raw file, after a check of the buffer's pin."""
    wave = read_raw(raw_path, SAVED + ["v(o3p)"])
    if wave["time"][-1] < timing["stop"] * (1 - 1e-6):
        raise ngspice.SimulationError(f"{raw_path} stops at {wave['time'][-1]:.4g} s")
    edge = pin_edge(wave["time"], wave["v(o3p)"], timing, shape)
    result = judge_waves(wave, timing, vdd)
    result["pin_edge"] = edge
    return result


def judge_waves(wave, timing, vdd):
    """Shortest output pulse as a share of the PLL period, with the largest delay; raises on a bad run."""
    t = wave["time"]
    windows = seed_windows(timing, wave, vdd)

    # Check each enable against its spans, then the output against the gated clocks
    delay = 0.0
    for clock, (_, _, spans) in windows.items():
        try:
            seen = output_edges(t, wave[f"v(xmux.en_{clock})"], vdd / 2)
            delay = max(delay, match_edges(enable_edges(spans), seen))
        except ValueError as error:
            raise ValueError(f"en_{clock}: {error}") from None
    gated = [(rises, falls, on, off, cut) for rises, falls, spans in windows.values() for on, off, cut in spans]
    seen = output_edges(t, wave["v(clk_out)"], vdd / 2)
    delay = max(delay, match_edges(expected_edges(gated), seen))

    # Check the park at the end
    tail = t >= timing["stop"] - PARK_CHECK / 2
    if wave["v(clk_out)"][tail].max() > PARK_LEVEL * vdd:
        raise ValueError("clk_out is not parked low at the end")
    share, start, high = shortest_pulse(seen, PLL_PERIOD)
    return {"share": share, "start": start, "high": high, "delay": delay, "edges": len(seen)}


# Bench

def write_table(path, results):
    lines = ["seed  pll_stops  min_pulse_pct  at_ns  level  edges  max_delay_ps  pin_edge_ps"]
    for seed in sorted(results):
        result = results[seed]
        lines.append(f"{seed:4d}  {'high' if result['stops_high'] else 'low':9s}  {100 * result['share']:13.2f}  "
                     f"{result['start'] * 1e9:5.3f}  {'high' if result['high'] else 'low':5s}  "
                     f"{result['edges']:5d}  {result['delay'] * 1e12:12.1f}  {result['pin_edge'] * 1e12:11.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise BenchError("run this bench through signoff sim, which sets SIGNOFF_CORNER and SIGNOFF_DIR")
    if corner not in RING_POINTS:
        raise BenchError(f"no ring point for corner {corner}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(folder)
    header = ngspice.header_and_netlist()

    # Measure the ring's output near 3.75 GHz
    band, vtune = RING_POINTS[corner]
    print(f"mux bench at {corner}: ring at band {band}, vtune {vtune} V", flush=True)
    _, raw_path = ngspice.run(ring_deck(header, band, vtune), folder / "ring", "ring", timeout_minutes=10)
    ring = read_raw(raw_path, ["v(o3p)", "v(o3n)", "i(vring)"])
    shape = ring_shape(ring["time"], ring["v(o3p)"], ring["v(o3n)"], ring["i(vring)"])
    if abs(shape["ring_ghz"] * 1e9 / PLL_FREQUENCY - 1) > RING_TOLERANCE:
        raise BenchError(f"the ring runs at {shape['ring_ghz']:.3f} GHz, not near {PLL_FREQUENCY / 1e9} GHz; "
                         "update RING_POINTS")
    print(f"  ring {shape['ring_ghz']:.3f} GHz, o3p {shape['level_low_v']:.3f} to {shape['level_high_v']:.3f} V, "
          f"rise {shape['ring_edge_ps']:.1f} ps, source {shape['source_ohm']:.0f} ohm", flush=True)

    # Run every seed with mismatch
    print(f"{len(mismatch.SEEDS)} seeds, delvtrand sigma {mismatch.SIGMA * 1e3:.0f} mV on every transistor, "
          f"{WORKERS} at a time", flush=True)
    timings = {seed: plan(seed) for seed in mismatch.SEEDS}

    def make(seed):
        return mismatch.add_mismatch(mismatch.inline_includes(seed_deck(header, timings[seed], shape, vdd)))

    runs = mismatch.run_seeds(make, mismatch.SEEDS, folder, WORKERS, name="mux", timeout_minutes=SEED_MINUTES)
    results = {}
    for seed, (_, raw_path) in sorted(runs.items()):
        try:
            result = judge_seed(raw_path, timings[seed], vdd, shape)
        except (ValueError, KeyError, SpiceReadException) as error:
            raise BenchError(f"seed {seed}: {error}") from None
        result["stops_high"] = timings[seed]["pll_stops_high"]
        results[seed] = result
        print(f"  seed {seed:2d}: shortest pulse {100 * result['share']:.2f}% of the PLL period "
              f"({'high' if result['high'] else 'low'} at {result['start'] * 1e9:.3f} ns), "
              f"{result['edges']} edges, PLL stopped {'high' if result['stops_high'] else 'low'}", flush=True)
    write_table(folder / "mux_pulses.txt", results)

    # Figures
    seed, share = worst_seed({seed: result["share"] for seed, result in results.items()})
    figures = {"min_pulse_pct": 100 * share, "worst_seed": seed,
               "max_delay_ps": 1e12 * max(result["delay"] for result in results.values()),
               "pin_edge_ps": 1e12 * float(np.mean([result["pin_edge"] for result in results.values()])),
               "sigma_mv": mismatch.SIGMA * 1e3}
    figures.update(shape)
    figures["cpu_minutes"] = ngspice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError, KeyError, FileNotFoundError,
            SpiceReadException) as error:
        print(f"mux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
