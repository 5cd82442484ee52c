# loop held in lock on transistors

import csv
import resource
from pathlib import Path

import numpy as np

from cupll import measure, ngspice
from cupll.loop_settle import STEP_CYCLES
from cupll.pll import DIVIDE, LOAD, REF_EDGE, REF_PERIOD, ROOT

TARGET = DIVIDE / REF_PERIOD
HOLD_CYCLES = 10
STEP = 100e-12
PUMP_ENABLE = 0.5e-9
MUX_RELEASE = 1e-9
# Measure the ring once the taps' coupling capacitors have settled, because its frequency still
# moves by about 0.04% over the first 5 ns, and the hold run then drifts off lock.
RING_SETTLE = 6e-9
DIVIDER_RELEASE = 9e-9
PRE_STOP = DIVIDER_RELEASE + 1.5e-9
FIT_LIMIT = 6
# The pre-runs read the ring's frequency to about 0.004%, so a search tighter than 0.01% only adds runs.
FIT_TOLERANCE = 1e-4
GAIN_GUESS = 20e9
MAX_STEP = 4e-12

# At ff, -40 C the run stops at a 4 ps limit on a ring clock edge just after the divider's release.
STEP_LIMITS = {"ff_0v735_m40c": 3e-12}
SAVED = ["v(ref_clk)", "v(clk_div)", "v(clk_out)", "v(xpll.clk_ring)", "v(xpll.vctrl)", "i(vdd)"]
PROBED = SAVED + ["v(xpll.up)", "v(xpll.dn)"]
# The probe edge of the pre-run follows the divider edge of the run before it by PROBE_LAG, and
# it is taken once the run before was within PROBE_ERROR, where the divider's edge moves by up to
# about 50 ps. A probe less than PROBE_MARGIN after the edge is not used.
PROBE_LAG = 150e-12
PROBE_ERROR = 5e-3
PROBE_MARGIN = 40e-12

# Lock range per corner, the start of the lock-voltage search
LOCK_RANGE = {
    "tt_0v70_25c": (0.26, 0.34),
    "ss_0v665_125c": (0.26, 0.36),
    "ff_0v735_m40c": (0.255, 0.318),
}


def reference_pwl(vdd, first, cycles):
    """Reference low until first, then cycles edges, the last STEP_CYCLES of them STEP late."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = first + cycle * REF_PERIOD + (STEP if cycle >= HOLD_CYCLES else 0.0)
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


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


def hold_deck(preset, vdd, vtune, stop, first=None, cycles=0, max_step=MAX_STEP, probe=None):
    """The whole macro in loop mode, filter charged to vtune, reference low until first."""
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
    lines += [step_source("dead_pll", 1, 0, vdd, MUX_RELEASE), step_source("cp_en", 0, 1, vdd, PUMP_ENABLE),
              step_source("div_rst", 1, 0, vdd, DIVIDER_RELEASE)]

    # reference through its source impedance
    if cycles:
        wave = reference_pwl(vdd, first, cycles)
    elif probe is not None:
        wave = f"0 0 {probe:.6e} 0 {probe + REF_EDGE:.6e} {vdd:.4g} {probe + REF_PERIOD / 2:.6e} {vdd:.4g} " \
               f"{probe + REF_PERIOD / 2 + REF_EDGE:.6e} 0"
    else:
        wave = "0 0"
    lines += [f"vrefsrc refsrc 0 PWL({wave})", "rref refsrc ref_clk 100"]

    # macro and its output load
    lines += ["xpll vdd 0 ref_clk bias_en band0 band1 band2 code0 code1 code2 cp_en",
              "+ sel_lo sel_mid sel_hi sel_loop pre_en div_rst p0 p1 p2 sel_pll sel_ref dead_pll dead_ref",
              "+ clk_div clk_out cupll",
              f"cload clk_out 0 {LOAD:.3g}", ""]

    # start the ring with a differential kick on its first stage
    lines += ["ikick_p 0 xpll.o1p pwl(0 0 5p 100u 25p 100u 30p 0)",
              "ikick_n xpll.o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)"]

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


def pfd_delays(t, waves, vdd, first):
    """Delays from the divider's first edge to dn and from the next reference edge to up."""
    reference = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    up = measure.crossings(t, waves["v(xpll.up)"], vdd / 2, "rise")
    down = measure.crossings(t, waves["v(xpll.dn)"], vdd / 2, "rise")
    reference = reference[reference > first]
    if not reference.size:
        raise ValueError("no probe reference edge after the divider's first edge")
    up, down = up[up > reference[0]], down[down > first]
    if not up.size or not down.size:
        raise ValueError("the PFD gave no up or no dn edge on the probe")
    return up[0] - reference[0], down[0] - first


def pre_run(preset, vdd, vtune, folder, tag, max_step=MAX_STEP, probe=None):
    """Ring frequency before the divider's first edge and the time of that edge, reference held low
    until an optional probe edge, which gives the PFD's delays from reference and divider.

    A probe that does not land between the divider's edge and the end of the run gives no offset,
    and the search probes again on its next run.
    """
    deck = hold_deck(preset, vdd, vtune, PRE_STOP, max_step=max_step, probe=probe)
    raw = timed_run(deck, folder, tag, 30)
    waves = measure.read_raw(raw, PROBED if probe is not None else SAVED)
    t = waves["time"]
    if t[-1] < PRE_STOP * 0.999:
        raise ngspice.SimulationError(f"{tag} ended at {t[-1] * 1e9:.2f} ns")
    divided = measure.crossings(t, waves["v(clk_div)"], vdd / 2, "rise")
    divided = divided[divided > DIVIDER_RELEASE]
    if not divided.size:
        raise ngspice.SimulationError(f"{tag}: no divider edge after the release")
    first = float(divided[0])
    frequency = ring_frequency(t, waves["v(xpll.clk_ring)"], vdd, RING_SETTLE, first)
    if probe is None:
        return frequency, first, None
    if not first + PROBE_MARGIN < probe < PRE_STOP - REF_PERIOD / 8:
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


def lock_voltage(corner, preset, vdd, folder, max_step=MAX_STEP, guess=None):
    """Secant search for the vtune that puts the ring at N f_ref, from guess (vtune, slope in Hz/V),
    the fitted tuning curve, or else from the middle of the lock range.

    A run close enough to the target probes the PFD with a reference edge just after the divider's
    edge of the run before, and the difference of its delays is the divider's lead over the
    reference in lock."""
    low, high = LOCK_RANGE[corner]
    volt, slope = guess if guess is not None else (0.5 * (low + high), GAIN_GUESS)
    volts, freqs = [], []
    first, offset, error = None, None, 1.0
    for count in range(FIT_LIMIT + 1):
        probe = first + PROBE_LAG if offset is None and first is not None and abs(error) <= PROBE_ERROR else None
        frequency, first, probed = pre_run(preset, vdd, volt, folder, f"fit{count}", max_step, probe)
        offset = probed if probed is not None else offset
        volts.append(volt)
        freqs.append(frequency)
        error = frequency / TARGET - 1
        print(f"  fit {count}: vtune {volt:.6f} V, {frequency / 1e9:.6f} GHz, error {error * 100:+.4f}%"
              + (f", PFD offset {probed * 1e12:+.2f} ps" if probed is not None else ""), flush=True)
        if abs(error) <= FIT_TOLERANCE:
            if offset is not None:
                return volt, error, first, offset
            continue
        volt = next_voltage(volts, freqs, slope, low, high)
    raise ValueError(f"no lock voltage within {FIT_TOLERANCE * 100:g}% and no PFD offset after {FIT_LIMIT + 1} ring runs")


def reference_edges(first):
    """Planned reference edges: HOLD_CYCLES on the divider's first edge, then STEP_CYCLES late by STEP."""
    cycle = np.arange(HOLD_CYCLES + STEP_CYCLES)
    return first + cycle * REF_PERIOD + np.where(cycle >= HOLD_CYCLES, STEP, 0.0)


def phase_series(t, reference, divided, vdd):
    """Reference rising edges and the divider's phase error at each, divider minus reference."""
    ref = measure.crossings(t, reference, vdd / 2, "rise")
    div = measure.crossings(t, divided, vdd / 2, "rise")
    if ref.size < HOLD_CYCLES + STEP_CYCLES:
        raise ValueError(f"{ref.size} reference edges, {HOLD_CYCLES + STEP_CYCLES} expected")
    if div.size < 2:
        raise ValueError("fewer than two divider edges")
    return ref, div, measure.phase_errors(ref, div)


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


def hold_figures(waves, vdd, first):
    """Figures of the main run: hold, count, correction, spur, power and mean phase."""
    t = waves["time"]
    planned = reference_edges(first)
    if t[-1] < planned[-1] + REF_PERIOD / 2:
        raise ValueError(f"the run ended at {t[-1] * 1e9:.2f} ns, before its last reference cycle")
    ref, div, errors = phase_series(t, waves["v(ref_clk)"], waves["v(clk_div)"], vdd)
    ring = measure.crossings(t, waves["v(xpll.clk_ring)"], vdd / 2, "rise")
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2, "rise")

    held = errors[:HOLD_CYCLES]
    start, stop = ref[0], ref[HOLD_CYCLES]
    used = div[(div >= start - REF_PERIOD / 2) & (div <= ref[-1] + REF_PERIOD / 2)]
    sign, recovered = correction(errors[HOLD_CYCLES:], held.mean(), STEP)
    figures = {
        "hold_pp_ps": (held.max() - held.min()) * 1e12,
        "mean_phase_ps": held.mean() * 1e12,
        "align_ps": errors[0] * 1e12,
        "count_errors": count_errors(ref, used, ring, output),
        "correction_sign": sign,
        "step_recovered_pct": recovered,
        "spur_dbc": measure.spur_dbc(output[(output >= start) & (output < stop)], 1 / REF_PERIOD),
        "power_mw": measure.average_power(t, waves["i(vdd)"], vdd, start, stop) * 1e3,
    }
    return figures, ref, errors


def write_step_table(path, ref, errors):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["ref_edge_ns", "since_step_ns", "error_ps"])
        step_at = ref[HOLD_CYCLES]
        for edge, error in zip(ref[HOLD_CYCLES:], errors[HOLD_CYCLES:]):
            writer.writerow([f"{edge * 1e9:.6f}", f"{(edge - step_at) * 1e9:.6f}", f"{error * 1e12:.4f}"])


def main_run(preset, vdd, vtune, first, folder, max_step=MAX_STEP):
    planned = reference_edges(first)
    stop = planned[-1] + 0.75 * REF_PERIOD

    # Start the reference ramp half an edge early, so that its mid-level crossing lands on the divider's
    lead = 0.5 * REF_EDGE
    deck = hold_deck(preset, vdd, vtune, stop, first - lead, HOLD_CYCLES + STEP_CYCLES, max_step)
    raw = timed_run(deck, folder, "hold", 80)
    return measure.read_raw(raw, SAVED)


def search_lock(corner, vdd, folder, preset, guess=None):
    """Lock voltage, its frequency error, the divider's first edge and the PFD offset, from pre-runs.

    guess is (vtune, slope in Hz/V) from the fitted tuning curve, the start of the lock search."""
    max_step = STEP_LIMITS.get(corner, MAX_STEP)
    print(f"loop hold: corner {corner}, band {preset['band']}, code {preset['code']}, N {DIVIDE}, "
          f"{max_step * 1e12:g} ps step limit", flush=True)
    vtune, error, first, offset = lock_voltage(corner, preset, vdd, folder, max_step, guess)
    print(f"  lock voltage {vtune:.6f} V, ring {error * 100:+.4f}% from {TARGET / 1e9:g} GHz, "
          f"first divider edge {first * 1e9:.4f} ns, PFD offset {offset * 1e12:+.2f} ps", flush=True)
    return vtune, error, first, offset


def run_hold(corner, vdd, folder, preset, guess=None, found=None, settled_phase=None):
    """Transistor run started in lock: the reference edges sit where the loop holds its phase.

    found is the result of search_lock, which runs here when it is not given. settled_phase is the
    mean phase error that the settling run held, with the same PFD, pump and filter. The pump's
    switches put charge on vctrl at every PFD event, so the loop holds a phase offset that the
    probe's PFD offset alone leaves out, and starting there keeps the held cycles from drifting to it.
    """
    max_step = STEP_LIMITS.get(corner, MAX_STEP)
    vtune, error, first, offset = found or search_lock(corner, vdd, folder, preset, guess)

    # main run and its figures
    first_reference = first - (offset if settled_phase is None else settled_phase)
    print(f"  reference edges {(first - first_reference) * 1e12:+.2f} ps from the divider's first edge",
          flush=True)
    waves = main_run(preset, vdd, vtune, first_reference, folder, max_step)
    figures, ref, errors = hold_figures(waves, vdd, first_reference)
    write_step_table(Path(folder) / "hold_step.csv", ref, errors)
    figures["lock_vtune_v"] = vtune
    figures["ring_error_pct"] = error * 100
    figures["pfd_offset_ps"] = offset * 1e12
    figures["step_baseline_ps"] = float(errors[2:HOLD_CYCLES].mean()) * 1e12
    return figures
