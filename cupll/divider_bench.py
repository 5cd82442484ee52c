# divider bench

import math
import os
import re
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cupll import ngspice
from cupll.measure import average_power, crossings, read_raw
from cupll.corners import CORNERS
from cupll.ring_bench import preset_levels, sweep_top

ROOT = Path(__file__).resolve().parents[1]
PARENTS = [ROOT / "spice" / "ring.sp", ROOT / "spice" / "divider.sp"]

DIVISORS = range(8, 16)
REF_PERIOD = 4e-9
# Release on a reference edge at 2 ns, by which the ring runs within 0.1% of its final frequency.
FIRST_EDGE = 2e-9
SKIPPED = 2
COUNTED = 2
LEAD_PERIODS = 3
LAUNCH_PERIODS = 1.5
TAIL = 0.2e-9
MIN_PULSE_SHARE = 0.3
# Windows are sized for a ring this much slower than the one measured in the short first run
RING_MARGIN = 0.95
PROBE_STOP = 3e-9
RUN_MINUTES = 40
WORKERS = int(os.environ.get("CUPLL_WORKERS", "3"))
# Solve the operating point at 0.30 V and ramp vtune to the top, because at ff, -40 C Newton
# finds no operating point with vtune at 0.36 V.
OP_VTUNE = 0.30
RAMP_START = 0.2e-9
RAMP_END = 0.5e-9
EDGE = 20e-12
STEP = 1.5e-12
# The step is set by the charge tolerance, not by STEP. At 1e-16 C the ff run took 0.6 ps steps,
# at 1e-15 C it takes 1.3 ps and moves the shortest pulse by under 1 ps.
CHARGE_TOLERANCE = 1e-15
SAVED = ["v(clk)", "v(clk_div)", "v(rst)", "i(vdiv)"]
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")

# Every part starts in reset from power-up with the bits at held and is released on the first
# reference edge. A lead runs a few periods uncounted so that the next change is made on the fly.
Part = namedtuple("Part", "held lead divisors launch")
PARTS = (
    Part(held=8, lead=None, divisors=(8, 9, 10, 11), launch=True),
    Part(held=11, lead=None, divisors=(12, 13, 14), launch=False),
    Part(held=14, lead=14, divisors=(15,), launch=True),
)
RELEASES = (8, 12)
LAUNCHES = (11, 15)


class PlanError(ValueError):
    pass


def control_bits(divisor):
    code = divisor - 8
    return [(code >> bit) & 1 for bit in range(3)]


def coverage(parts):
    """Counted divisors, changes on the fly, releases (held, first) and launches of a plan."""
    counted, changes, releases, launches = [], [], [], []
    for part in parts:
        running = ([part.lead] if part.lead is not None else []) + list(part.divisors)
        if not part.divisors or any(divisor not in DIVISORS for divisor in running + [part.held]):
            raise PlanError(f"part {part} runs a divisor outside {DIVISORS.start} to {DIVISORS.stop - 1}")
        counted += part.divisors
        changes += [(first, second) for first, second in zip(running, running[1:]) if first != second]
        releases.append((part.held, running[0]))
        if part.launch:
            launches.append(running[-1])
    return counted, changes, releases, launches


def check_plan(parts):
    """Raise PlanError unless the parts count each divisor and make each change exactly once."""
    counted, changes, releases, launches = coverage(parts)
    if sorted(counted) != list(DIVISORS):
        raise PlanError(f"the parts count {sorted(counted)}, not each of N {DIVISORS.start} to {DIVISORS.stop - 1} once")
    wanted = [(divisor, divisor + 1) for divisor in DIVISORS[:-1] if divisor not in LAUNCHES]
    if sorted(changes) != wanted:
        raise PlanError(f"the parts change {sorted(changes)} on the fly, not {wanted}")
    if sorted(launches) != list(LAUNCHES):
        raise PlanError(f"the parts launch a reset from {sorted(launches)}, not {list(LAUNCHES)}")

    # Release into 12 with the bits of 11 in reset, as after the launch from 11
    for divisor in RELEASES:
        if (divisor - 1 if divisor - 1 in LAUNCHES else divisor, divisor) not in releases:
            raise PlanError(f"no part is released into N {divisor} from the divisor before it")


def schedule(part, ring_frequency):
    """Windows (divisor, start, stop, starts after a release), reset request and end of one part."""
    if not ring_frequency > 0:
        raise ValueError("the ring frequency must be positive")
    periods = [(part.lead, LEAD_PERIODS)] if part.lead is not None else []
    periods += [(divisor, SKIPPED + COUNTED + 1) for divisor in part.divisors]
    windows = []
    start = FIRST_EDGE
    for divisor, count in periods:
        stop = start + count * divisor / (RING_MARGIN * ring_frequency)
        windows.append((divisor, start, stop, not windows))
        start = stop
    if part.launch:
        request = start
        end = request + LAUNCH_PERIODS * windows[-1][0] / (RING_MARGIN * ring_frequency)
    else:
        request = None
        end = start + TAIL
    return windows, request, end


def pwl(points, vdd):
    text = " ".join(f"{moment:.6g} {level * vdd:.4g}" for moment, level in points)
    return f"pwl({text})"


def control_sources(part, windows, request, vdd):
    # Hold the reset from the start and drop the request before the first reference edge
    drop = FIRST_EDGE - 1e-9
    levels = [(0, 1), (drop, 1), (drop + EDGE, 0)]
    if request is not None:
        levels += [(request, 0), (request + EDGE, 1)]

    # Set the first divisor in reset, as after a launch, and change the others on the fly
    changes = [(FIRST_EDGE - 1.5e-9, windows[0][0])]
    changes += [(start, divisor) for divisor, start, _, _ in windows[1:]]
    bits = [[(0, value)] for value in control_bits(part.held)]
    for moment, divisor in changes:
        for bit, value in enumerate(control_bits(divisor)):
            previous = bits[bit][-1][1]
            bits[bit] += [(moment, previous), (moment + EDGE, value)]
    lines = [f"vreq req 0 {pwl(levels, vdd)}"]
    for bit in range(3):
        lines.append(f"vp{bit} p{bit} 0 {pwl(bits[bit], vdd)}")
    return lines


def held_sources(vdd):
    lines = [f"vreq req 0 {vdd}"]
    for bit, value in enumerate(control_bits(DIVISORS.start)):
        lines.append(f"vp{bit} p{bit} 0 {value * vdd}")
    return lines


def deck(corner, vdd, top, controls, raw_name, stop):
    lines = [
        f"* divider bench {corner}",
        ngspice.header_and_netlist(),
        *[f".include {path}" for path in PARENTS],
        "* A shunt conductance lets the operating point converge at -40 C, where stacked nodes float.",
        f".options chgtol={CHARGE_TOLERANCE:g} rshunt=1e9",
        "",
        "* oscillator at band 0, vtune at the top of the V-to-I range",
        f"vosc vosc 0 {vdd}",
        f"vdiv vdiv 0 {vdd}",
        f"vt vtune 0 pwl(0 {OP_VTUNE} {RAMP_START:.3g} {OP_VTUNE} {RAMP_END:.3g} {top})",
        "Xbias vosc 0 vosc ib ib_cp vswing bias",
        "vcp ib_cp vosc 0",
        "Xvtoi vosc 0 vtune ib vswing vtail vload vtoi",
        "Xring vosc 0 vtail vload 0 0 0 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
        "",
        "* Load the other stages with whole buffers, because the netlist of a cell holds no cml2cmos_tap.",
        "Xtap1 vosc 0 o1p o1n tap1 cml2cmos",
        "Xtap2 vosc 0 o2p o2n tap2 cml2cmos",
        "Xtap4 vosc 0 o4p o4n tap4 cml2cmos",
        "Xout3 vosc 0 o3p o3n clk3 cml2cmos",
        "Nload3_p load3 clk3 vosc vosc pmos_lvt l=20n nfin=4",
        "Nload3_n load3 clk3 0 0 nmos_lvt l=20n nfin=4",
        "Cw_load3 load3 0 {wire_cap}",
        "Xbuf vdiv 0 o5p o5n clk cml2cmos",
        "Xdiv vdiv 0 clk rst p0 p1 p2 clk_div divider",
    ]
    for net in ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "o5p", "o5n", "clk3", "clk",
                "tap1", "tap2", "tap4"]:
        lines.append(f"Cbetween_{net} {net} 0 {{4*wire_cap}}")
    lines.append("Cmacro_clk_div clk_div 0 {10*wire_cap}")

    # Reset launched on a falling clk_div edge and released on a reference edge
    threshold = vdd / 2
    lines += [
        "",
        "* reference and reset control",
        "* One reference edge serves the single release. At ss a later edge stopped a run with",
        "* timestep too small while the divider was held in reset.",
        f"vref ref 0 pwl(0 0 {FIRST_EDGE:.3g} 0 {FIRST_EDGE + EDGE:.4g} {vdd})",
        *controls,
        "Asense [clk_div req ref] [d_div d_req d_ref] sense",
        "Adivb d_div d_divb invert",
        "Areqb d_req d_reqb invert",
        "Arelease d_reqb d_ref null null d_release null release_flop",
        "Aclear [d_release d_reqb] d_clear both",
        "Alaunch d_req d_divb null d_clear d_rst null launch_flop",
        "Adrive [d_rst] [rst_source] drive",
        "Rrst rst_source rst 100",
        f".model sense adc_bridge(in_low={threshold - 1e-3:.4f} in_high={threshold:.4f} rise_delay=1p fall_delay=1p)",
        ".model invert d_inverter(rise_delay=1p fall_delay=1p)",
        ".model both d_and(rise_delay=1p fall_delay=1p)",
        ".model release_flop d_dff(clk_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)",
        ".model launch_flop d_dff(clk_delay=5p reset_delay=5p ic=1 rise_delay=1p fall_delay=1p)",
        f".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "",
        "* start from an unbalanced first stage",
        ".ic v(o1p)=0.3 v(o1n)=0",
        ".control",
        "save " + " ".join(SAVED),
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        "rusage time",
        f"write {raw_name}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def period_counts(clock_rises, divided_rises):
    """Input clock cycles in each divided period, with each divided edge referred to the clock edge behind it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    divided_rises = np.asarray(divided_rises, dtype=float)
    if clock_rises.size < 3:
        raise ValueError("too few input clock edges to count")
    if divided_rises.size < 2:
        return np.array([], dtype=int)
    clock_period = float(np.median(np.diff(clock_rises)))

    # Move every divided edge to the middle of a clock period so that jitter cannot shift a count
    behind = np.searchsorted(clock_rises, divided_rises, side="right") - 1
    if np.any(behind < 0) or divided_rises[-1] > clock_rises[-1] + clock_period:
        raise ValueError("divided edges lie outside the input clock record")
    lag = float(np.median(divided_rises - clock_rises[behind]))
    index = np.searchsorted(clock_rises, divided_rises - lag + clock_period / 2)
    return np.diff(index)


def pulse_widths(rises, falls):
    """Every complete high and low pulse between the first rising and the last falling edge."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size == 0 or falls.size == 0:
        return np.array([])
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    while edges and edges[0][1] == 0:
        edges.pop(0)
    while edges and edges[-1][1] == 1:
        edges.pop()
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise ValueError("two edges of the same direction in a row")
    times = np.array([time for time, _ in edges])
    return np.diff(times)


def judge(divisor, clock_rises, divided_rises, divided_falls, window, clock_period, after_reset):
    """Miscounts and shortest pulse of one divisor's window.

    After a reset release every pulse counts, because a runt there would reach the controller.
    After a change on the fly the skipped periods are left out of the pulse check too.
    """
    start, stop = window
    rises = divided_rises[(divided_rises > start) & (divided_rises < stop)]
    falls = divided_falls[(divided_falls > start) & (divided_falls < stop)]
    counts = period_counts(clock_rises, rises)[SKIPPED:]
    expected = int((stop - start) / (divisor * clock_period)) - SKIPPED - 1
    errors = int(np.sum(counts != divisor)) + max(0, expected - counts.size)
    if not after_reset and rises.size > SKIPPED:
        falls = falls[falls > rises[SKIPPED]]
        rises = rises[SKIPPED:]
    widths = pulse_widths(rises, falls)
    short = int(np.sum(widths < MIN_PULSE_SHARE * divisor * clock_period))
    if widths.size == 0:
        short += 1
    shortest = float(widths.min()) if widths.size else 0.0
    return counts, errors + short, shortest


def analysis_seconds(log_text):
    match = ANALYSIS_TIME.search(log_text)
    return float(match.group(1)) if match else math.nan


def evaluate(data, vdd, part, windows, request, end):
    """Miscounts and shortest pulse of one part's run."""
    t = data["time"]
    if t[-1] < end - 1e-12:
        raise ValueError(f"the record ends at {t[-1] * 1e9:.3f} ns, before the part's end at {end * 1e9:.3f} ns")
    level = vdd / 2
    clock_rises = crossings(t, data["v(clk)"], level, "rise")
    divided_rises = crossings(t, data["v(clk_div)"], level, "rise")
    divided_falls = crossings(t, data["v(clk_div)"], level, "fall")
    released = crossings(t, data["v(rst)"], level, "fall")
    entered = crossings(t, data["v(rst)"], level, "rise")
    if clock_rises.size < 10:
        raise ValueError("the ring did not clock the divider")
    if released.size == 0:
        raise ValueError("the reset was never released")
    clock_period = float(np.median(np.diff(clock_rises)))
    print(f"  ring at {1e-9 / clock_period:.3f} GHz into the divider")

    # A requested reset must be launched on a falling clk_div edge
    total = 0
    if request is not None:
        launched = entered[entered > request]
        if launched.size == 0:
            print(f"  reset requested at {request * 1e9:.3f} ns never launched")
            total += 1
        elif np.interp(launched[0], t, data["v(clk_div)"]) > level:
            print(f"  reset entered at {launched[0] * 1e9:.3f} ns while clk_div was high")
            total += 1

    # Windows run from the release or a divisor change to the next change or reset entry
    shortest = math.inf
    for index, (divisor, start, stop, after_reset) in enumerate(windows):
        if after_reset:
            found = released[released > start - REF_PERIOD / 2]
            start = found[0] if found.size else start
        later = entered[(entered > start) & (entered < stop + REF_PERIOD)]
        if later.size:
            launched_here = request is not None and index == len(windows) - 1
            stop = later[0] if launched_here else min(stop, later[0])
        counts, errors, pulse = judge(divisor, clock_rises, divided_rises, divided_falls,
                                      (start, stop), clock_period, after_reset)
        total += errors
        shortest = min(shortest, pulse)
        listed = " ".join(str(count) for count in counts) or "none"
        name = f"N {divisor} lead" if index == 0 and part.lead is not None else f"N {divisor}"
        print(f"  {name}: counted {listed}, shortest pulse {pulse * 1e12:.1f} ps, {errors} errors")
    return total, shortest


def part_name(index):
    return f"part{index + 1}"


def background_run(deck_text, folder, name, timeout_minutes):
    return ngspice.run(deck_text, folder, name, timeout_minutes, niceness=ngspice.BACKGROUND)


def run_parts(decks, folder, workers, runner=background_run):
    """Run every deck at most workers at once, each in folder/NAME, and return [(log, raw path)].

    Every run is waited for. If any fails, SimulationError is raised naming each failed part.
    """
    if int(workers) < 1:
        raise ValueError("run_parts needs at least one worker")
    folder = Path(folder)
    results, failures = [], []
    with ThreadPoolExecutor(max_workers=int(workers)) as pool:
        futures = [pool.submit(runner, text, folder / part_name(index), part_name(index), timeout_minutes=RUN_MINUTES)
                   for index, text in enumerate(decks)]
        for index, future in enumerate(futures):
            try:
                results.append(future.result())
            except ngspice.SimulationError as error:
                failures.append(f"{part_name(index)}: {error}")
    if failures:
        raise ngspice.SimulationError(f"{len(failures)} of {len(decks)} parts failed; " + "; ".join(failures))
    return results


def measure_ring(corner, vdd, top, folder):
    """Ring frequency from a short run held in reset."""
    _, raw_path = background_run(deck(corner, vdd, top, held_sources(vdd), "probe.raw", PROBE_STOP), folder, "probe",
                                 timeout_minutes=RUN_MINUTES)
    probe = read_raw(raw_path, SAVED)
    rises = crossings(probe["time"], probe["v(clk)"], vdd / 2, "rise")
    rises = rises[rises > PROBE_STOP / 2]
    if rises.size < 4:
        raise ValueError("the ring did not start within the first run")
    return 1 / float(np.median(np.diff(rises)))


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner not in CORNERS or not folder:
        raise SystemExit(f"divider bench: unknown corner {corner!r} or no SIGNOFF_DIR")
    vdd = float(os.environ["SIGNOFF_VDD"])
    check_plan(PARTS)

    # Take the top of the sweep from the preset's v_hi, as the ring bench does
    v_lo, v_hi = preset_levels(folder, vdd)
    top = sweep_top(v_hi)
    print(f"divider bench at {corner}: preset levels {v_lo} and {v_hi} V, vtune to {top} V")

    # Measure the ring, then size every part's windows to it
    print(f"divider bench at {corner}: ring frequency first")
    started = time.monotonic()
    ring_frequency = measure_ring(corner, vdd, top, folder)
    plans = [schedule(part, ring_frequency) for part in PARTS]
    decks = [deck(corner, vdd, top, control_sources(part, windows, request, vdd), f"{part_name(index)}.raw", end)
             for index, (part, (windows, request, end)) in enumerate(zip(PARTS, plans))]
    lengths = ", ".join(f"{end * 1e9:.1f}" for _, _, end in plans)
    print(f"ring near {ring_frequency / 1e9:.2f} GHz, {len(PARTS)} parts of {lengths} ns on {WORKERS} workers")

    # Run the parts side by side and judge each in turn
    runs = run_parts(decks, folder, WORKERS)
    miscounts, shortest, seconds = 0, math.inf, 0.0
    for index, (part, (windows, request, end), (log_text, raw_path)) in enumerate(zip(PARTS, plans, runs)):
        cpu = analysis_seconds(log_text)
        seconds += cpu
        counted = " ".join(str(divisor) for divisor in part.divisors)
        print(f"{part_name(index)}: N {counted}, {cpu / 60:.1f} CPU minutes")
        data = read_raw(raw_path, SAVED)
        errors, pulse = evaluate(data, vdd, part, windows, request, end)
        power = average_power(data["time"], data["i(vdiv)"], vdd, FIRST_EDGE, windows[-1][2])
        print(f"  buffer and divider power {power * 1e6:.0f} uW")
        miscounts += errors
        shortest = min(shortest, pulse)
    print(f"divider bench at {corner}: {seconds / 60:.1f} CPU minutes in the parts, "
          f"{(time.monotonic() - started) / 60:.1f} minutes of wall time with the probe")
    print(f"miscounts = {miscounts}")
    print(f"min_pulse_ps = {shortest * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
