# loop held in lock on transistors

import csv
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cupll import measure, ngspice
from cupll.loop_constants import (DIVIDE, LOAD, REF_EDGE, REF_PERIOD, ROOT, STEP, STEP_CYCLES, TARGET,
                                  reference_edges, reference_pwl)

HOLD_CYCLES = 10
PUMP_ENABLE = 0.5e-9
MUX_RELEASE = 1e-9
# Measure the ring once the taps' coupling capacitors have settled, because its frequency still
# moves by about 0.04% over the first 5 ns, and the hold run then drifts off lock.
RING_SETTLE = 6e-9
DIVIDER_RELEASE = 9e-9
FIT_LIMIT = 6
# The pre-runs read the ring's frequency to about 0.004%, so a search tighter than 0.01% only adds runs.
FIT_TOLERANCE = 1e-4
# A step along the fitted slope left at most 2% of the pre-run's error at every corner and at N = 8,
# so with 3% allowed a step from within a third of a percent lands inside FIT_TOLERANCE.
SLOPE_SPREAD = 0.03
GAIN_GUESS = 20e9
MAX_STEP = 4e-12

# At ff, -40 C the run stops at a 4 ps limit on a ring clock edge just after the divider's release.
STEP_LIMITS = {"ff_0v735_m40c": 3e-12}
SAVED = ["v(ref_clk)", "v(clk_div)", "v(clk_out)", "v(xpll.clk_ring)", "v(xpll.vctrl)", "i(vdd)"]
PROBED = SAVED + ["v(xpll.up)", "v(dn)"]

# The divider's first edge comes about 2 ring periods after its release (2.3 at N = 15, 2.0 at
# N = 8), so the first pre-run probes the PFD PROBE_CYCLES ring periods after the release. A later
# pre-run probes PROBE_LAG after the edge of the run before. A probe less than PROBE_MARGIN after
# the edge is not used, and every pre-run ends PROBE_TAIL after its probe.
PROBE_CYCLES = 3.5
PROBE_LAG = 150e-12
PROBE_ERROR = 5e-3
PROBE_MARGIN = 40e-12
PROBE_TAIL = 0.25e-9

# The main run ends this long after its last reference edge, whose divided edge lies within
# a few ps of it.
STOP_TAIL = 0.4e-9

# Lock range per corner, the start of the lock-voltage search
LOCK_RANGE = {
    "tt_0v70_25c": (0.26, 0.34),
    "ss_0v665_125c": (0.26, 0.36),
    "ff_0v735_m40c": (0.255, 0.318),
}


@dataclass
class Lock:
    """Where the main run starts: vtune, the time scale of its controller steps and the divider's
    first edge, with the pre-runs that found them."""
    vtune: float
    scale: float
    first: float
    pfd_offset: float
    prerun_error: float
    runs: int


def timed_run(deck, folder, tag, timeout_minutes):
    """One ngspice run, its CPU minutes printed."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    before = usage.ru_utime + usage.ru_stime
    _, raw = ngspice.run(deck, folder, tag, timeout_minutes=timeout_minutes)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  {tag}: {(usage.ru_utime + usage.ru_stime - before) / 60:.2f} CPU minutes", flush=True)
    return raw


def step_source(name, level_before, level_after, vdd, at):
    before, after = (vdd if level_before else 0.0), (vdd if level_after else 0.0)
    return f"v{name} {name} 0 PWL(0 {before:.4g} {at:.6e} {before:.4g} {at + REF_EDGE:.6e} {after:.4g})"


def pre_stop(probe=None):
    """End of a pre-run, after its probe or after the first pre-run's probe."""
    return (probe if probe is not None else first_probe()) + PROBE_TAIL


def first_probe(target=TARGET):
    """Probe time of the first pre-run, for a ring at target."""
    return DIVIDER_RELEASE + PROBE_CYCLES / target


def hold_deck(preset, vdd, vtune, stop, edges=None, max_step=MAX_STEP, probe=None, scale=1.0):
    """The whole macro in loop mode, filter charged to vtune, reference low until its first edge.

    scale stretches the kick and the controller steps with the ring's period, so that a run at
    another vtune meets them at the same ring phase."""
    band = [(preset["band"] >> bit) & 1 for bit in range(3)]
    code = [(preset["code"] >> bit) & 1 for bit in range(3)]
    divide = [((DIVIDE - 8) >> bit) & 1 for bit in range(3)]
    static = {"bias_en": 1, "sel_lo": 0, "sel_mid": 0, "sel_hi": 0, "sel_loop": 1, "pre_en": 0,
              "sel_pll": 1, "sel_ref": 0, "dead_ref": 0,
              **{f"band{bit}": band[bit] for bit in range(3)}, **{f"code{bit}": code[bit] for bit in range(3)},
              **{f"p{bit}": divide[bit] for bit in range(3)}}
    lines = ["* cupll loop held in lock", ngspice.header_and_netlist(),
             f".include {ROOT}/spice/ring.sp", f".include {ROOT}/spice/divider.sp", f".include {ROOT}/spice/cupll.sp", "",
             "vdd vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {{{level}*vdd}}" for name, level in static.items()]

    # Park the mux for the operating point, because at ff, -40 C its synchroniser on the stopped
    # ring clock leaves Newton without a solution. Then enable the PFD and release the mux, and
    # release the divider once the ring has settled.
    lines += [step_source("dead_pll", 1, 0, vdd, MUX_RELEASE * scale),
              step_source("cp_en", 0, 1, vdd, PUMP_ENABLE * scale),
              step_source("div_rst", 1, 0, vdd, DIVIDER_RELEASE * scale)]

    # reference through its source impedance
    if edges is not None:
        wave = reference_pwl(edges, vdd)
    elif probe is not None:
        wave = reference_pwl([probe], vdd)
    else:
        wave = "0 0"
    lines += [f"vrefsrc refsrc 0 PWL({wave})", "rref refsrc ref_clk 100"]

    # macro and its output load
    lines += ["xpll vdd 0 ref_clk bias_en band0 band1 band2 code0 code1 code2 cp_en",
              "+ sel_lo sel_mid sel_hi sel_loop pre_en div_rst p0 p1 p2 sel_pll sel_ref dead_pll dead_ref",
              "+ clk_div clk_out dn clk_watch cupll",
              f"cload clk_out 0 {LOAD:.3g}", ""]

    # start the ring with a differential kick on its first stage
    kick = " ".join(f"{time * scale:.4e} {level}" for time, level in
                    ((0, 0), (5e-12, "100u"), (25e-12, "100u"), (30e-12, 0)))
    lines += [f"ikick_p 0 xpll.o1p pwl({kick})", f"ikick_n xpll.o1n 0 pwl({kick})"]

    # filter charged to the lock voltage
    lines += [f".ic v(xpll.vctrl)={vtune:.6f} v(xpll.xfilter.mid)={vtune:.6f}"]

    # Tighten the truncation tolerance, so that the step shrinks across the clock edges and
    # does not stay at its limit through them. KLU solves this matrix 8 to 16% faster than
    # Sparse, with the same time points (ring frequency within 2e-7, divider edge within 2 fs).
    lines += [".options rshunt=1e9 trtol=1 klu",
              ".save " + " ".join(PROBED if probe is not None else SAVED),
              f".tran 1p {stop:.6e} 0 {max_step:.3g}", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(t, clock, vdd, start, stop):
    """Ring frequency from a straight-line fit of the clock's rising edges between start and stop."""
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 6:
        raise ValueError(f"only {edges.size} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    index = np.arange(edges.size, dtype=float)
    period = np.polyfit(index, edges, 1)[0]
    if period <= 0:
        raise ValueError("ring edges do not advance")
    return 1.0 / period


def first_divided(t, divided, vdd, release):
    """The divider's first rising edge after its release."""
    edges = measure.crossings(t, divided, vdd / 2, "rise")
    edges = edges[edges > release]
    if not edges.size:
        raise ValueError(f"no divider edge after the release at {release * 1e9:.2f} ns")
    return float(edges[0])


def pfd_delays(t, waves, vdd, first):
    """Delays from the divider's first edge to dn and from the next reference edge to up."""
    reference = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    up = measure.crossings(t, waves["v(xpll.up)"], vdd / 2, "rise")
    down = measure.crossings(t, waves["v(dn)"], vdd / 2, "rise")
    reference = reference[reference > first]
    if not reference.size:
        raise ValueError("no probe reference edge after the divider's first edge")
    up, down = up[up > reference[0]], down[down > first]
    if not up.size or not down.size:
        raise ValueError("the PFD gave no up or no dn edge on the probe")
    return up[0] - reference[0], down[0] - first


def pre_run(preset, vdd, vtune, folder, tag, max_step=MAX_STEP, probe=None):
    """Ring frequency before the divider's first edge, the time of that edge, and the PFD's offset
    from a probe reference edge that lands after it (None when it does not)."""
    stop = pre_stop(probe)
    deck = hold_deck(preset, vdd, vtune, stop, max_step=max_step, probe=probe)
    raw = timed_run(deck, folder, tag, 30)
    waves = measure.read_raw(raw, PROBED if probe is not None else SAVED)
    t = waves["time"]
    if t[-1] < stop * 0.999:
        raise ngspice.SimulationError(f"{tag} ended at {t[-1] * 1e9:.2f} ns")
    try:
        first = first_divided(t, waves["v(clk_div)"], vdd, DIVIDER_RELEASE)
    except ValueError as error:
        raise ngspice.SimulationError(f"{tag}: {error}") from None

    # A probe ahead of the divider's edge pumps vctrl up, so the ring is timed only before it
    end = first if probe is None else min(first, probe)
    frequency = ring_frequency(t, waves["v(xpll.clk_ring)"], vdd, RING_SETTLE, end)
    if probe is None:
        return frequency, first, None
    if not first + PROBE_MARGIN < probe:
        print(f"  {tag}: probe at {probe * 1e9:.4f} ns misses the divider edge at {first * 1e9:.4f} ns", flush=True)
        return frequency, first, None
    to_up, to_down = pfd_delays(t, waves, vdd, first)
    return frequency, first, to_up - to_down


def next_voltage(volts, freqs, slope_guess, low, high):
    """vtune for the next pre-run: a secant through the last two runs, or after the first run along
    slope_guess scaled by that run's frequency over the target.

    The scaling assumes that the macro's ring differs from the fitted curve by a constant ratio,
    which held to within 3% of the slope at tt and ss."""
    if not volts or len(volts) != len(freqs) or not np.all(np.isfinite(freqs)):
        raise ValueError("the search needs one finite frequency for each vtune")
    slope = slope_guess * freqs[0] / TARGET
    if len(volts) > 1 and volts[-1] != volts[-2]:
        slope = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"ring frequency does not rise with vtune near {volts[-1]:.4f} V")
    return float(np.clip(volts[-1] + (TARGET - freqs[-1]) / slope, low - 0.05, high + 0.05))


def scaled_start(frequency, first):
    """Time scale and first divider edge of a run at the target, from a pre-run at frequency.

    The ring starts from its kick at t = 0, and the divider's first edge of a pre-run scaled with
    the ring's period to within 0.03 ps at tt (36.3107 and 36.3108 ring periods at 0.16% apart).
    Stretching the controller steps by the same scale keeps the ring's phase at the release, so
    the divider counts the same ring edges."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(first) and first > 0):
        raise ValueError(f"a pre-run at {frequency!r} Hz with its first edge at {first!r} s")
    scale = frequency / TARGET
    return scale, first * scale


def lock_voltage(corner, preset, vdd, folder, max_step=MAX_STEP, guess=None):
    """Lock point from pre-runs: vtune, time scale and first divider edge of the main run.

    The search starts from guess (vtune, slope in Hz/V), the fitted tuning curve, or else from the
    middle of the lock range. A pre-run within FIT_TOLERANCE is used as it is. One within
    FIT_TOLERANCE / SLOPE_SPREAD ends the search with a step along its slope, and the main run
    takes the next vtune with its steps scaled to the ring's period there. Every run until the PFD
    offset is known probes the PFD with a reference edge after the divider's edge."""
    low, high = LOCK_RANGE[corner]
    volt, slope = guess if guess is not None else (0.5 * (low + high), GAIN_GUESS)
    volts, freqs = [], []
    first, offset, error = None, None, 1.0
    for count in range(FIT_LIMIT + 1):
        probe = None
        if offset is None:
            probe = first_probe() if first is None else first + PROBE_LAG
        frequency, first, probed = pre_run(preset, vdd, volt, folder, f"fit{count}", max_step, probe)
        offset = probed if probed is not None else offset
        volts.append(volt)
        freqs.append(frequency)
        error = frequency / TARGET - 1
        print(f"  fit {count}: vtune {volt:.6f} V, {frequency / 1e9:.6f} GHz, error {error * 100:+.4f}%, "
              f"first divider edge {first * 1e9:.4f} ns"
              + (f", PFD offset {probed * 1e12:+.2f} ps" if probed is not None else ""), flush=True)
        if offset is not None and abs(error) <= FIT_TOLERANCE:
            return Lock(volt, 1.0, first, offset, error, count + 1)
        following = next_voltage(volts, freqs, slope, low, high)
        if offset is not None and abs(error) <= FIT_TOLERANCE / SLOPE_SPREAD:
            scale, start = scaled_start(frequency, first)
            return Lock(following, scale, start, offset, error, count + 1)
        volt = following
    raise ValueError(f"no lock voltage within {FIT_TOLERANCE * 100:g}% and no PFD offset after {FIT_LIMIT + 1} ring runs")


def phase_series(t, reference, divided, vdd):
    """Reference rising edges and the divider's phase error at each, divider minus reference."""
    ref = measure.crossings(t, reference, vdd / 2, "rise")
    div = measure.crossings(t, divided, vdd / 2, "rise")
    if ref.size < HOLD_CYCLES + STEP_CYCLES:
        raise ValueError(f"{ref.size} reference edges, {HOLD_CYCLES + STEP_CYCLES} expected")
    if div.size < 2:
        raise ValueError("fewer than two divider edges")
    errors = measure.phase_errors(ref, div)

    # A missing divided edge would pair a reference edge with its neighbour a period away
    if np.any(np.abs(errors) > REF_PERIOD / 4):
        raise ValueError(f"a phase error of {np.max(np.abs(errors)) * 1e12:.0f} ps, over a quarter period")
    return ref, div, errors


def count_errors(ref, div, ring, output, divide=DIVIDE):
    """Divider periods not spanning exactly divide ring and output edges, plus reference cycles
    whose window of one period centred on the edge holds other than one divider edge."""
    ref, div = np.asarray(ref, float), np.asarray(div, float)
    if ref.size < 2 or div.size < 2:
        raise ValueError("count_errors needs at least two reference and two divider edges")
    errors = 0
    for begin, end in zip(div[:-1], div[1:]):
        for edges in (ring, output):
            if np.count_nonzero((edges >= begin) & (edges < end)) != divide:
                errors += 1
    half = 0.5 * np.median(np.diff(ref))
    for edge in ref:
        if np.count_nonzero((div >= edge - half) & (div < edge + half)) != 1:
            errors += 1
    return errors


def correction(errors, hold, step):
    """Sign of the phase correction after a reference step and the share of the step recovered.

    errors holds the phase error at the reference edges from the step on, hold is the mean error
    before it and step the reference delay, so the first error sits near hold - step."""
    errors = np.asarray(errors, float)
    if errors.size < 8 or not np.all(np.isfinite(errors)) or step == 0:
        raise ValueError("correction needs at least 8 finite errors after a non-zero step")
    jump = errors[0] - hold
    if abs(jump) < 0.5 * abs(step) or np.sign(jump) != -np.sign(step):
        raise ValueError(f"the first error after the step moved {jump * 1e12:+.1f} ps, against a {step * 1e12:+.1f} ps step")
    final = errors[-5:].mean() - hold
    recovered = 1 - final / jump
    return (1 if recovered > 0 else -1), recovered * 100


def planned_edges(first):
    """Reference edges of the main run: HOLD_CYCLES from first, then STEP_CYCLES late by STEP."""
    return reference_edges(first, HOLD_CYCLES + STEP_CYCLES, HOLD_CYCLES, STEP)


def hold_figures(waves, vdd, first, scale=1.0, divider_first=None):
    """Figures of the main run: hold, count, correction, spur, power, mean phase, and its own ring
    before the divider's first edge, which is compared with divider_first when that is given."""
    t = waves["time"]
    planned = planned_edges(first)
    if t[-1] < planned[-1] + STOP_TAIL / 2:
        raise ValueError(f"the run ended at {t[-1] * 1e9:.2f} ns, before its last reference cycle")
    ref, div, errors = phase_series(t, waves["v(ref_clk)"], waves["v(clk_div)"], vdd)
    ring = measure.crossings(t, waves["v(xpll.clk_ring)"], vdd / 2, "rise")
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2, "rise")
    released = first_divided(t, waves["v(clk_div)"], vdd, DIVIDER_RELEASE * scale)
    frequency = ring_frequency(t, waves["v(xpll.clk_ring)"], vdd, RING_SETTLE * scale, released)

    held = errors[:HOLD_CYCLES]
    start, stop = ref[0], ref[HOLD_CYCLES]
    used = div[(div >= start - REF_PERIOD / 2) & (div <= ref[-1] + REF_PERIOD / 2)]
    sign, recovered = correction(errors[HOLD_CYCLES:], held.mean(), STEP)
    figures = {
        "hold_pp_ps": (held.max() - held.min()) * 1e12,
        "hold_mean_phase_ps": held.mean() * 1e12,
        "hold_first_phase_ps": errors[0] * 1e12,
        "count_errors": count_errors(ref, used, ring, output),
        "correction_sign": sign,
        "step_recovered_pct": recovered,
        "spur_dbc": measure.spur_dbc(output[(output >= start) & (output < stop)], 1 / REF_PERIOD),
        "power_mw": measure.average_power(t, waves["i(vdd)"], vdd, start, stop) * 1e3,
        "ring_error_pct": (frequency / TARGET - 1) * 100,
    }
    if divider_first is not None:
        figures["first_edge_error_ps"] = (released - divider_first) * 1e12
    return figures, ref, errors


def write_step_table(path, ref, errors):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["ref_edge_ns", "since_step_ns", "error_ps"])
        step_at = ref[HOLD_CYCLES]
        for edge, error in zip(ref[HOLD_CYCLES:], errors[HOLD_CYCLES:]):
            writer.writerow([f"{edge * 1e9:.6f}", f"{(edge - step_at) * 1e9:.6f}", f"{error * 1e12:.4f}"])


def main_run(preset, vdd, lock, first_reference, folder, max_step=MAX_STEP):
    # Start the reference ramp half an edge early, so that its mid-level crossing lands on the plan
    edges = planned_edges(first_reference) - 0.5 * REF_EDGE
    stop = edges[-1] + 0.5 * REF_EDGE + STOP_TAIL
    deck = hold_deck(preset, vdd, lock.vtune, stop, edges, max_step, scale=lock.scale)
    raw = timed_run(deck, folder, "hold", 80)
    return measure.read_raw(raw, SAVED)


def search_lock(corner, vdd, folder, preset, guess=None):
    """The lock point of the main run, from pre-runs that start at guess (vtune, slope in Hz/V)."""
    max_step = STEP_LIMITS.get(corner, MAX_STEP)
    print(f"loop hold: corner {corner}, band {preset['band']}, code {preset['code']}, N {DIVIDE}, "
          f"{max_step * 1e12:g} ps step limit", flush=True)
    lock = lock_voltage(corner, preset, vdd, folder, max_step, guess)
    print(f"  lock point after {lock.runs} pre-runs: vtune {lock.vtune:.6f} V, time scale {lock.scale:.6f}, "
          f"first divider edge {lock.first * 1e9:.4f} ns, last pre-run {lock.prerun_error * 100:+.4f}% "
          f"from {TARGET / 1e9:g} GHz, PFD offset {lock.pfd_offset * 1e12:+.2f} ps", flush=True)
    return lock


def run_hold(corner, vdd, folder, preset, start_phase, lock):
    """Transistor run started in lock, its reference edges start_phase ahead of the divider's
    first edge.

    start_phase is the mean phase error that the settling run held with the same PFD, pump and
    filter. The pump's switches put charge on vctrl at every PFD event, so the loop holds a phase
    offset that the probe's PFD offset alone leaves out, and starting there keeps the held cycles
    from drifting to it."""
    max_step = STEP_LIMITS.get(corner, MAX_STEP)

    # main run and its figures
    first_reference = lock.first - start_phase
    print(f"  reference edges {start_phase * 1e12:+.2f} ps ahead of the divider's first edge", flush=True)
    waves = main_run(preset, vdd, lock, first_reference, folder, max_step)
    figures, ref, errors = hold_figures(waves, vdd, first_reference, lock.scale, lock.first)
    write_step_table(Path(folder) / "hold_step.csv", ref, errors)
    figures["step_baseline_ps"] = float(errors[2:HOLD_CYCLES].mean()) * 1e12
    figures.update({
        "input_start_phase_ps": start_phase * 1e12,
        "input_lock_vtune_v": lock.vtune,
        "input_time_scale": lock.scale,
        "prerun_count": lock.runs,
        "prerun_ring_error_pct": lock.prerun_error * 100,
        "prerun_pfd_offset_ps": lock.pfd_offset * 1e12,
    })
    return figures
