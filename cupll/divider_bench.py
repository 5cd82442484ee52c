# divider bench

import math
import sys
from pathlib import Path

import numpy as np
from spicelib.raw.raw_classes import SpiceReadException

from cupll import ngspice
from cupll.measure import crossings, read_raw

RAW_NAME = "divider.raw"
LOG_NAME = "run.log"
SAVED = ["v(o5p)", "v(o5n)", "v(clk_div)", "v(rst)", "v(p0)", "v(p1)", "v(p2)", "v(request)", "v(ref)",
         "v(clk_watch)"]
DECK_VALUES = ["ring_ghz", "clock_ghz", "ring_edge_ps", "pin_edge_ps"]
RUNS = 2

DIVISORS = range(8, 16)
SEQUENCE = tuple(DIVISORS)
RELEASES = (8, 12)
LAUNCHES = (11, 15)
SKIPPED = 2
LAUNCH_PERIODS = 1.5
MIN_PULSE_SHARE = 0.3
# The bits of one change cross mid-rail together; anything shorter is a step between them.
SHORTEST_STEP = 100e-12
LEAST_MARGIN = 1.05
CLOCK_TOLERANCE = 0.002
EDGE_TOLERANCE = 0.3

# watch clock, the ring by two, free-running from the start of the run
WATCH_DIVIDE = 2
WATCH_SKIPPED = 2


class PlanError(ValueError):
    pass


def control_bits(divisor):
    code = divisor - 8
    return [(code >> bit) & 1 for bit in range(3)]


def divisor_steps(t, bits, vdd):
    """[(divisor, start)] set by the bit waveforms p0, p1, p2, the first from time 0."""
    t = np.asarray(t, dtype=float)
    high = [np.asarray(bit, dtype=float) > vdd / 2 for bit in bits]
    if len(high) != 3 or any(level.size != t.size for level in high):
        raise ValueError("three bit waveforms on the time axis are needed")
    divisor = 8 + high[0].astype(int) + 2 * high[1].astype(int) + 4 * high[2].astype(int)
    steps = [(int(divisor[0]), 0.0)]
    for index in np.nonzero(np.diff(divisor))[0] + 1:
        moment, value = float(t[index]), int(divisor[index])

        # Merge a step between bits into the change that it belongs to
        if len(steps) > 1 and moment - steps[-1][1] < SHORTEST_STEP:
            steps[-1] = (value, steps[-1][1])
        else:
            steps.append((value, moment))
        if len(steps) > 1 and steps[-1][0] == steps[-2][0]:
            steps.pop()
    return steps


def check_plan(steps, requests, references):
    """Raise PlanError unless the stimulus sets every divisor once and in order, requests a reset
    at each of LAUNCHES and has a reference edge at each of RELEASES."""
    divisors = tuple(divisor for divisor, _ in steps)
    if divisors != SEQUENCE:
        raise PlanError(f"the bits run N {list(divisors)}, not {list(SEQUENCE)}")
    starts = [start for _, start in steps]

    def owner(moment):
        return divisors[int(np.searchsorted(starts, moment, side="right")) - 1]

    asked = [owner(moment) for moment in requests]
    if tuple(asked) != LAUNCHES:
        raise PlanError(f"resets are requested at N {asked}, not at {list(LAUNCHES)}")
    released = [owner(moment) for moment in references]
    if tuple(released) != RELEASES:
        raise PlanError(f"reference edges fall at N {released}, not at {list(RELEASES)}")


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


def evaluate(data, vdd):
    """Miscounts and shortest clk_div pulse of the divider run, with a line for each window."""
    t = data["time"]
    level = vdd / 2

    # Count the source's cycles, so that a pulse lost in the buffer is a miscount too
    source = data["v(o5p)"] - data["v(o5n)"]
    clock_rises = crossings(t, source, 0.0, "rise")
    if clock_rises.size < 10:
        raise ValueError("the source did not clock the buffer")
    clock_period = float(np.median(np.diff(clock_rises)))
    divided_rises = crossings(t, data["v(clk_div)"], level, "rise")
    divided_falls = crossings(t, data["v(clk_div)"], level, "fall")
    released = crossings(t, data["v(rst)"], level, "fall")
    entered = crossings(t, data["v(rst)"], level, "rise")

    # Read the plan back from the stimulus
    steps = divisor_steps(t, [data["v(p0)"], data["v(p1)"], data["v(p2)"]], vdd)
    requests = crossings(t, data["v(request)"], level, "rise")
    references = crossings(t, data["v(ref)"], level, "rise")
    check_plan(steps, requests, references)
    needed = requests[-1] + LAUNCH_PERIODS * LAUNCHES[-1] * clock_period
    if t[-1] < needed:
        raise ValueError(f"the record ends at {t[-1] * 1e9:.3f} ns, before {needed * 1e9:.3f} ns")

    miscounts, shortest, lines = 0, math.inf, []
    ends = [start for _, start in steps[1:]] + [float(t[-1])]
    for (divisor, start), stop in zip(steps, ends):
        after_reset = divisor in RELEASES

        # Start a window at its release, which must follow its reference edge
        if after_reset:
            edge = references[RELEASES.index(divisor)]
            if np.interp(edge, t, data["v(rst)"]) > level:
                found = released[released > edge]
                if found.size == 0 or found[0] > stop:
                    raise ValueError(f"the reset before N {divisor} was never released")
                start = float(found[0])
            else:
                start = float(edge)

        # End a window at the reset that its request launches
        if divisor in LAUNCHES:
            request = requests[LAUNCHES.index(divisor)]
            found = entered[(entered > request) & (entered < stop)]
            if found.size == 0:
                lines.append(f"  N {divisor}: reset requested at {request * 1e9:.3f} ns never launched")
                miscounts += 1
            else:
                stop = float(found[0])
                if np.interp(stop, t, data["v(clk_div)"]) > level:
                    lines.append(f"  N {divisor}: reset entered at {stop * 1e9:.3f} ns while clk_div was high")
                    miscounts += 1

        counts, errors, pulse = judge(divisor, clock_rises, divided_rises, divided_falls, (start, stop),
                                      clock_period, after_reset)
        miscounts += errors
        shortest = min(shortest, pulse)
        begun = "release" if after_reset else "change"
        listed = " ".join(str(count) for count in counts) or "none"
        lines.append(f"  N {divisor} after a {begun}: counted {listed}, shortest pulse {pulse * 1e12:.1f} ps, "
                     f"{errors} errors")
    return miscounts, shortest, clock_period, lines


def watch_miscounts(clock_rises, watch_rises, watch_falls):
    """Watch periods that are not WATCH_DIVIDE clock periods, pulses under MIN_PULSE_SHARE of the
    watch period and missing periods, after the first WATCH_SKIPPED watch periods of the record.
    Returns (miscounts, periods counted)."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    if clock_rises.size < 3:
        raise ValueError("too few input clock edges to count the watch clock")
    clock_period = float(np.median(np.diff(clock_rises)))
    start = clock_rises[0] + WATCH_SKIPPED * WATCH_DIVIDE * clock_period
    end = clock_rises[-1]
    watch_rises = np.asarray(watch_rises, dtype=float)
    watch_falls = np.asarray(watch_falls, dtype=float)
    rises = watch_rises[(watch_rises > start) & (watch_rises <= end)]
    falls = watch_falls[(watch_falls > start) & (watch_falls <= end)]
    counts = period_counts(clock_rises, rises)
    wrong = int(np.sum(counts != WATCH_DIVIDE))

    # A stopped clock counts every period it missed; two are left for the ends of the record
    expected = int((end - start) // (WATCH_DIVIDE * clock_period)) - 2
    missing = max(0, expected - counts.size)
    widths = pulse_widths(rises, falls)
    short = int(np.sum(widths < MIN_PULSE_SHARE * WATCH_DIVIDE * clock_period))
    return wrong + missing + short, int(counts.size)


def evaluate_watch(data, vdd):
    """Miscounts of the watch clock against the source clock of the divider run."""
    t = data["time"]
    clock_rises = crossings(t, data["v(o5p)"] - data["v(o5n)"], 0.0, "rise")
    watch = data["v(clk_watch)"]
    return watch_miscounts(clock_rises, crossings(t, watch, vdd / 2, "rise"), crossings(t, watch, vdd / 2, "fall"))


def check_source(values, clock_period):
    """Raise ValueError unless the clock runs at the stated margin over the ring and keeps its edge."""
    for name in DECK_VALUES:
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise ValueError(f"the deck gives {name} = {values[name]}")
    margin = values["clock_ghz"] / values["ring_ghz"]
    if margin < LEAST_MARGIN:
        raise ValueError(f"the clock runs only {(margin - 1) * 100:.1f}% over the ring")
    recorded = 1e-9 / clock_period
    if abs(recorded / values["clock_ghz"] - 1) > CLOCK_TOLERANCE:
        raise ValueError(f"the record runs at {recorded:.4f} GHz, not the {values['clock_ghz']:.4f} GHz of the deck")
    if abs(values["pin_edge_ps"] / values["ring_edge_ps"] - 1) > EDGE_TOLERANCE:
        raise ValueError(f"the buffer sees a {values['pin_edge_ps']:.1f} ps edge, the ring gives {values['ring_edge_ps']:.1f} ps")
    return margin


def judge_run(folder, vdd, corner):
    """Print the bench's figures from the deck's log and raw file in folder."""
    log_text = (folder / LOG_NAME).read_text(errors="replace")
    values = ngspice.printed(log_text, DECK_VALUES)
    minutes = ngspice.analysis_minutes(log_text, RUNS)
    print(f"divider bench at {corner}: ring {values['ring_ghz']:.3f} GHz, clock {values['clock_ghz']:.3f} GHz, "
          f"edge {values['ring_edge_ps']:.1f} ps at the ring and {values['pin_edge_ps']:.1f} ps at the buffer")

    # Judge every window of the divider run
    try:
        data = read_raw(folder / RAW_NAME, SAVED)
    except SpiceReadException as error:
        raise ValueError(f"raw file {folder / RAW_NAME} is garbled: {error}") from None
    miscounts, shortest, clock_period, lines = evaluate(data, vdd)
    margin = check_source(values, clock_period)
    watch, periods = evaluate_watch(data, vdd)
    print("\n".join(lines))
    print(f"watch clock: {periods} periods counted, {watch} wrong, short or missing")
    print(f"clock {(margin - 1) * 100:.1f}% over the ring, {minutes:.2f} CPU minutes in the two runs")
    print(f"miscounts = {miscounts}")
    print(f"min_pulse_ps = {shortest * 1e12:.2f}")
    print(f"watch_miscounts = {watch}")
    print(f"cpu_minutes = {minutes:.3f}")


def main():
    return ngspice.post_main("divider", judge_run)


if __name__ == "__main__":
    sys.exit(main())
