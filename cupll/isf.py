# ring impulse sensitivity

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from struct import error as struct_error

import numpy as np
from spicelib.raw.raw_classes import SpiceReadException

from cupll import ngspice
from cupll.measure import crossings, read_raw

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.sp"
WORKERS = int(os.environ.get("CUPLL_WORKERS", "2"))

RING_NODES = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "o5p", "o5n")
REFERENCE = ("o1p", "o1n")
TARGET = 3.75e9

KICKS = 20
# About 4.5% of a ring node's q_max at tt
CHARGE = 0.2e-15
SPACING = 2
SETTLE_PERIODS = 0.9
LEAD_PERIODS = 2
PILOT_PERIODS = 4
# The ring's period holds within 0.05 ps from about 0.7 ns after the start kick
RING_SETTLE = 0.8e-9
# At 5 ps the pilot stopped on the bias block's enable node at tt, so an abort reruns every deck
# at two thirds of the step.
RING_STEP = 4e-12
ATTEMPTS = 3
LINEARITY_TOLERANCE = 0.05
# Share of the period taken by one kick, ramps included
KICK_WIDTH = 0.02
PERIOD_SPREAD = 0.005
SMALL_SHIFT = 0.25


# theta in rad from the reference's rising crossing, q_max in C, and gamma / q_max in rad/C
@dataclass(frozen=True)
class NodeIsf:
    node: str
    theta: np.ndarray
    gamma: np.ndarray
    q_max: float


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    reference: np.ndarray
    node: np.ndarray


# kick placement

def kick_times(rise, period, count, spacing=SPACING, lead=LEAD_PERIODS):
    """Kick centres from a rising reference crossing, stepping 1/count of a cycle each time."""
    if count < 2 or spacing < 1:
        raise ValueError("kicks need a count of at least 2 and a spacing of at least one period")
    if not (np.isfinite(rise) and np.isfinite(period)) or period <= 0:
        raise ValueError("kick placement needs a finite rise time and a positive period")
    index = np.arange(count)
    return rise + period * (lead + spacing * index + (index + 0.5) / count)


def kick_pwl(times, charge, width):
    """A trapezoid of current at each time, each carrying charge, ramps a quarter of the width."""
    ramp = width / 4
    level = charge / (width - ramp)
    points = ["0 0"]
    for centre in times:
        start = centre - width / 2
        points += [f"{start:.9e} 0", f"{start + ramp:.9e} {level:.6e}",
                   f"{start + width - ramp:.9e} {level:.6e}", f"{start + width:.9e} 0"]
    return f"pwl({' '.join(points)})"


def pilot_period(time, reference, settle, spread=PERIOD_SPREAD):
    """Mean period after settle and the first rising crossing after it, from a run without kicks."""
    rises = crossings(time, reference, 0.0, "rise")
    rises = rises[rises >= settle]
    if rises.size < 4:
        raise ValueError(f"the pilot run crosses zero {rises.size} times rising after {settle:.4g} s, "
                         "too few for a period")
    steps = np.diff(rises)
    period = float(np.mean(steps))
    if steps.max() - steps.min() > spread * period:
        raise ValueError(f"the pilot run's periods still move by {100 * (steps.max() - steps.min()) / period:.2f}%")
    return period, float(rises[0])


# measurement

def _checked(waves, label):
    time = np.asarray(waves.time, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in (waves.reference, waves.node)]
    if time.ndim != 1 or time.size < 3 or any(values.shape != time.shape for values in arrays):
        raise ValueError(f"the {label} run's waveforms are empty or of unequal length")
    if not all(np.all(np.isfinite(values)) for values in [time] + arrays):
        raise ValueError(f"the {label} run's waveforms hold NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"the {label} run's time axis runs backwards")
    return time, arrays[0], arrays[1]


def fine_crossings(time, values, edge="rise"):
    """Zero crossings from a cubic through the two samples on each side.

    A straight line between 4 ps samples misplaces a ring crossing by up to about 30 fs, and by a
    different amount in a run whose crossings sit elsewhere on the time grid, which is as much as
    a small kick moves it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    coarse = crossings(time, values, 0.0, edge)
    if edge == "rise":
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fine = coarse.copy()
    for number, sample in enumerate(index):
        if sample < 1 or sample > time.size - 3:
            continue
        origin, scale = time[sample], time[sample + 1] - time[sample]
        if scale <= 0:
            continue
        cubic = np.polyfit((time[sample - 1:sample + 3] - origin) / scale, values[sample - 1:sample + 3], 3)
        slope = np.polyder(cubic)

        # Refine the straight-line root, and keep it where Newton leaves the interval
        root = (coarse[number] - origin) / scale
        for _ in range(6):
            root -= np.polyval(cubic, root) / np.polyval(slope, root)
        if 0 <= root <= 1:
            fine[number] = origin + root * scale
    return fine


def _edges(time, reference):
    rises = fine_crossings(time, reference, "rise")
    falls = fine_crossings(time, reference, "fall")
    return rises, np.sort(np.concatenate((rises, falls)))


def _delays(free_edges, kicked_edges, start, stop, period):
    """Kicked minus free time of each crossing that lies between start and stop in both runs."""
    free = free_edges[(free_edges > start - SMALL_SHIFT * period) & (free_edges < stop + SMALL_SHIFT * period)]
    if free.size and kicked_edges.size >= 2:
        nearest = np.clip(np.searchsorted(kicked_edges, free), 1, kicked_edges.size - 1)
        before = kicked_edges[nearest - 1]
        after = kicked_edges[nearest]
        matched = np.where(np.abs(before - free) < np.abs(after - free), before, after)
    else:
        matched = np.full_like(free, np.inf)
    inside = (free > start) & (free < stop) & (matched > start) & (matched < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the reference crosses zero {np.count_nonzero(inside)} times in both runs between "
                         f"{start:.6g} and {stop:.6g} s, too few to read a phase")
    delays = matched[inside] - free[inside]
    if np.max(np.abs(delays)) > SMALL_SHIFT * period:
        raise ValueError(f"a crossing moved by {np.max(np.abs(delays)) / period:.2f} of a period, so the "
                         "kicks are not small or the runs differ")
    return delays


def isf_from_waves(node, free, kicked, kicks, charge, settle=SETTLE_PERIODS, width=None):
    """Impulse sensitivity of one node from a run with kicks and the same run without.

    kicks are the centres of the charge pulses in s, width their length (a share KICK_WIDTH of
    the period unless given). The phase reference is the reference waveform, θ = 0 at its rising
    zero crossing.
    """
    free_time, free_reference, free_node = _checked(free, "free")
    kicked_time, kicked_reference, kicked_node = _checked(kicked, "kicked")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise ValueError("kicks must be at least two rising finite times")
    if not np.isfinite(charge) or charge == 0:
        raise ValueError("the kick charge must be finite and not zero")

    # Period of the free run over the kicks
    free_rises, free_edges = _edges(free_time, free_reference)
    kicked_rises, kicked_edges = _edges(kicked_time, kicked_reference)
    inside = free_rises[(free_rises >= kicks[0]) & (free_rises <= kicks[-1])]
    if inside.size < 3:
        raise ValueError("the free run crosses zero too few times over the kicks to give a period")
    period = float((inside[-1] - inside[0]) / (inside.size - 1))
    width = KICK_WIDTH * period if width is None else width

    # Each kick must sit inside both runs with its settled window after it
    end = min(free_time[-1], kicked_time[-1])
    if kicks[0] - width / 2 <= max(free_time[0], kicked_time[0]) or kicks[-1] + settle * period >= end:
        raise ValueError("a kick lies outside the run or too near its end to settle")
    if np.min(np.diff(kicks)) < (settle + 0.5) * period:
        raise ValueError("kicks lie closer than the settling time plus half a period")
    if kicked_rises.size == 0 or kicked_rises[0] >= kicks[0] - width / 2:
        raise ValueError("the kicked run does not cross zero before the first kick")

    # Phase before the first kick and after each kick, advance positive
    stops = np.append(kicks[1:] - width / 2, end)
    starts = kicks + settle * period
    before = _delays(free_edges, kicked_edges, kicks[0] - LEAD_PERIODS * period, kicks[0] - width, period)
    shifts = [np.mean(_delays(free_edges, kicked_edges, start, stop, period))
              for start, stop in zip(starts, stops)]
    delays = np.concatenate(([np.mean(before)], shifts))
    phase = -2 * np.pi * delays / period
    steps = np.diff(phase)

    # Phase of each kick in the kicked run
    theta = np.empty(kicks.size)
    for index, centre in enumerate(kicks):
        last = kicked_rises[kicked_rises <= centre - width / 2]
        theta[index] = np.mod(2 * np.pi * (centre - last[-1]) / period, 2 * np.pi)

    # Node capacitance from the step each kick leaves against the free run
    # A high-Q tank keeps the swing that earlier kicks left for many periods, so the free run is
    # moved by the phase so far and scaled to the kicked run over the last period before the kick.
    jumps = []
    for index, centre in enumerate(kicks):
        start, stop = centre - width / 2, centre + width / 2
        lag = delays[index]
        begin = max(start - period, kicks[index - 1] + settle * period if index else start - period)
        fitted = (kicked_time >= begin) & (kicked_time <= start)
        if np.count_nonzero(fitted) < 4:
            raise ValueError(f"too few samples of {node} before the kick at {centre:.6g} s")
        shifted = np.interp(kicked_time[fitted] - lag, free_time, free_node)
        (scale, _), *_ = np.linalg.lstsq(np.column_stack([shifted, np.ones_like(shifted)]),
                                         kicked_node[fitted], rcond=None)
        kicked_step = np.interp(stop, kicked_time, kicked_node) - np.interp(start, kicked_time, kicked_node)
        free_step = np.interp(stop - lag, free_time, free_node) - np.interp(start - lag, free_time, free_node)
        jumps.append(kicked_step - scale * free_step)
    jumps = np.asarray(jumps)
    if np.any(jumps * np.sign(charge) <= 0):
        raise ValueError(f"a kick on {node} does not move the node the way its charge pushes")
    capacitance = float(np.median(charge / jumps))
    window = (free_time >= kicks[0]) & (free_time <= end)
    swing = 0.5 * float(np.ptp(free_node[window]))
    if swing <= 0:
        raise ValueError(f"{node} does not swing")
    q_max = capacitance * swing

    order = np.argsort(theta)
    return NodeIsf(node=node, theta=theta[order], gamma=steps[order] * q_max / charge, q_max=q_max)


def _cycle(node_isf):
    theta = np.asarray(node_isf.theta, dtype=float)
    gamma = np.asarray(node_isf.gamma, dtype=float)
    if theta.ndim != 1 or theta.size < 3 or gamma.shape != theta.shape:
        raise ValueError(f"{node_isf.node}: an ISF needs at least three points and one gamma for each theta")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gamma))):
        raise ValueError(f"{node_isf.node}: the ISF holds NaN or infinite values")
    if np.any(np.diff(theta) <= 0) or theta[0] < 0 or theta[-1] >= 2 * np.pi:
        raise ValueError(f"{node_isf.node}: theta must rise strictly within 0 to 2 pi")

    # Close the cycle, so the trapezoids span exactly 2 pi
    return np.append(theta, theta[0] + 2 * np.pi), np.append(gamma, gamma[0])


def isf_dc(node_isf):
    """Mean of the ISF over one cycle."""
    theta, gamma = _cycle(node_isf)
    return float(np.trapezoid(gamma, theta) / (2 * np.pi))


def isf_rms(node_isf):
    """Root mean square of the ISF over one cycle."""
    theta, gamma = _cycle(node_isf)
    return float(np.sqrt(np.trapezoid(gamma ** 2, theta) / (2 * np.pi)))


def first_harmonic(node_isf):
    """(dc, amplitude, phase) of the fit gamma = dc + amplitude * cos(theta - phase), phase in -pi to pi."""
    theta, gamma = _cycle(node_isf)
    theta, gamma = theta[:-1], gamma[:-1]
    design = np.column_stack([np.ones_like(theta), np.cos(theta), np.sin(theta)])
    (dc, cosine, sine), *_ = np.linalg.lstsq(design, gamma, rcond=None)
    return float(dc), float(np.hypot(cosine, sine)), float(np.arctan2(sine, cosine))


def linearity_error(first, second):
    """RMS difference of two extractions of one node over the first one's rms, the second
    interpolated onto the first one's phases."""
    theta, gamma = _cycle(first)
    other_theta, other_gamma = _cycle(second)
    if first.node != second.node:
        raise ValueError(f"linearity compares {first.node} with {second.node}")
    moved = np.interp(theta[:-1], other_theta, other_gamma, period=2 * np.pi)
    difference = NodeIsf(first.node, theta[:-1], gamma[:-1] - moved, first.q_max)
    return isf_rms(difference) / isf_rms(first)


# runs

def _deck(circuit, node, times, charge, width, stop, step, saved, raw_name, uic):
    lines = circuit.rstrip().split("\n")
    if lines[-1].strip().lower() == ".end":
        lines.pop()
    if node is not None:
        lines.append(f"ikick_isf 0 {node} {kick_pwl(times, charge, width)}")
    lines += [
        ".control",
        "save " + " ".join(f"v({name})" for name in saved),
        f"tran 1p {stop:.9e} 0 {step:.4g}" + (" uic" if uic else ""),
        f"write {raw_name}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(raw_path, reference, node):
    """Reference difference and node voltage of one run; "0" as the reference's second node means ground."""
    positive, negative = reference
    names = [f"v({positive})"] + ([] if negative == "0" else [f"v({negative})"])
    if f"v({node})" not in names:
        names.append(f"v({node})")
    try:
        data = read_raw(raw_path, names)
    except (KeyError, IndexError, struct_error, SpiceReadException) as error:
        raise ValueError(f"{raw_path} cannot be read: {error}") from None
    difference = data[f"v({positive})"] - (0.0 if negative == "0" else data[f"v({negative})"])
    return Waves(time=data["time"], reference=difference, node=data[f"v({node})"])


def _aborted(error):
    text = str(error).lower()
    return "timestep too small" in text or "aborted" in text


def _attempt(folder, circuit, nodes, reference, period_guess, settle, step, kicks, charge, workers, uic,
             timeout_minutes):
    saved = [name for name in dict.fromkeys(list(reference) + nodes) if name != "0"]

    # Find the period and place the kicks
    pilot_stop = settle + (PILOT_PERIODS + 1.5) * period_guess
    pilot_text = _deck(circuit, None, [], 0.0, 0.0, pilot_stop, step, saved, "pilot.raw", uic)
    _, raw = ngspice.run(pilot_text, folder / "pilot", "pilot", timeout_minutes=timeout_minutes,
                         niceness=ngspice.BACKGROUND)
    pilot = read_waves(raw, reference, nodes[0])
    period, rise = pilot_period(pilot.time, pilot.reference, settle)
    times = kick_times(rise, period, kicks)
    width = KICK_WIDTH * period
    stop = times[-1] + (SPACING + 1 / kicks) * period
    print(f"  pilot: period {period * 1e12:.4g} ps, {kicks} kicks of {charge * 1e15:.4g} fC from "
          f"{times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns, step {step * 1e12:.3g} ps", flush=True)

    # Run the deck without charge and every node with kicks
    decks = {"free": _deck(circuit, reference[0], times, 0.0, width, stop, step, saved, "free.raw", uic)}
    for node in nodes:
        decks[node] = _deck(circuit, node, times, charge, width, stop, step, saved, f"{node}.raw", uic)

    def one(name):
        _, raw_path = ngspice.run(decks[name], folder / name, name, timeout_minutes=timeout_minutes,
                                  niceness=ngspice.BACKGROUND)
        return raw_path

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(one, name) for name in decks}
        errors = {name: job.exception() for name, job in jobs.items()}
    failed = {name: error for name, error in errors.items() if error is not None}
    if failed:
        raise next(iter(failed.values()))
    raws = {name: job.result() for name, job in jobs.items()}

    # Measure each node against the free run
    results = {}
    for node in nodes:
        free = read_waves(raws["free"], reference, node)
        kicked = read_waves(raws[node], reference, node)
        results[node] = isf_from_waves(node, free, kicked, times, charge, width=width)
    return results, period


def extract(folder, circuit, nodes, reference, period_guess, settle, step, kicks=KICKS, charge=CHARGE,
            workers=WORKERS, uic=False, timeout_minutes=10):
    """ISF of each node of an oscillator circuit, and its period.

    A pilot run without kicks gives the period and places the kicks. Then one run whose kick source
    carries no charge, so that it steps through the same time points, and one run for each node go
    in parallel, each in a folder of its own.
    """
    folder = Path(folder)
    nodes = list(nodes)
    if not nodes or len(set(nodes)) != len(nodes):
        raise ValueError("the ISF needs distinct nodes")
    if int(workers) < 1 or int(kicks) < 2:
        raise ValueError("the ISF needs at least one worker and two kicks")
    if not (np.isfinite(period_guess) and period_guess > 0 and np.isfinite(step) and step > 0):
        raise ValueError("the period guess and the step must be positive")
    for attempt in range(ATTEMPTS):
        try:
            return _attempt(folder / f"try{attempt}", circuit, nodes, reference, period_guess, settle, step,
                            int(kicks), charge, int(workers), uic, timeout_minutes)
        except ngspice.SimulationError as error:
            if not _aborted(error) or attempt == ATTEMPTS - 1:
                raise
            print(f"  transient aborted ({error}), every deck again at two thirds of the step", flush=True)
            step *= 2 / 3


def ring_circuit(band, vtune):
    """The ring on the V-to-I and bias at a held vtune, loaded as in the top."""
    if int(band) != band or not 0 <= band <= 7:
        raise ValueError(f"band must be 0 to 7, not {band}")
    if not np.isfinite(vtune) or not 0 < vtune < 1:
        raise ValueError(f"vtune {vtune} V is not a control level")
    lines = [
        f"* ring isf, band {band}, vtune {vtune:.5f} V",
        ngspice.header_and_netlist(),
        f".include {RING}",
        "",
        "vosc vosc 0 {vdd}",
        "vaux vaux 0 {vdd}",
        f"vt vtune 0 {vtune:.6f}",
        "Xbias vaux 0 vaux ib ib_cp vswing bias",
        "vcp ib_cp vaux 0",
        "Xvtoi vosc 0 vtune ib vswing vtail vload vtoi",
        "Xring vosc 0 vtail vload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
    ]
    lines += [f"vb{bit} b{bit} 0 {{{(int(band) >> bit) & 1}*vdd}}" for bit in range(3)]

    # Taps and buffers as in the top, each buffer loaded by its next stage's inverter
    lines += ["Xtap2 vaux 0 o2p o2n cml2cmos_tap", "Xtap4 vaux 0 o4p o4n cml2cmos_tap"]
    for stage in (1, 3, 5):
        lines += [
            f"Xbuf{stage} vaux 0 o{stage}p o{stage}n clk{stage} cml2cmos",
            f"Nload{stage}_p load{stage} clk{stage} vaux vaux pmos_lvt l=20n nfin=4",
            f"Nload{stage}_n load{stage} clk{stage} 0 0 nmos_lvt l=20n nfin=4",
            f"Cw_clk{stage} clk{stage} 0 {{4*wire_cap}}",
            f"Cw_load{stage} load{stage} 0 {{wire_cap}}",
        ]
    lines += [f"Cw_{net} {net} 0 {{4*wire_cap}}" for net in RING_NODES + ("ib", "vswing", "vtail", "vload")]

    # Start the ring with a differential kick on the first stage
    lines += ["ikick_p 0 o1p pwl(0 0 5p 100u 25p 100u 30p 0)", "ikick_n o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)"]
    return "\n".join(lines) + "\n"


def ring_isf(folder, band, vtune, nodes=RING_NODES, kicks=KICKS, charge=CHARGE, workers=WORKERS):
    """ISF of each ring node at band and vtune, and the ring's period in s.

    θ = 0 at the rising zero crossing of v(o1p) - v(o1n) for every node, and the sensitivity in rad/C
    is gamma / q_max.
    """
    return extract(folder, ring_circuit(band, vtune), nodes, REFERENCE, 1 / TARGET, RING_SETTLE, RING_STEP,
                   kicks=kicks, charge=charge, workers=workers)


# report

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupll.isf",
                                     description="ISF of the ring nodes through SIGNOFF_HEADER and SIGNOFF_NETLIST")
    parser.add_argument("folder")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True)
    parser.add_argument("--kicks", type=int, default=KICKS)
    parser.add_argument("--charge", type=float, default=CHARGE)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--linearity", action="store_true", help="repeat at half the charge and compare")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)

    # Extract at the full charge, then at half of it when asked
    start = ngspice.cpu_minutes()
    print(f"ring ISF at band {options.band}, vtune {options.vtune} V, runs in {folder}", flush=True)
    results, period = ring_isf(folder / "full", options.band, options.vtune, kicks=options.kicks,
                               charge=options.charge, workers=options.workers)
    cpu = ngspice.cpu_minutes() - start
    halves = None
    if options.linearity:
        print(f"  again at {options.charge / 2e-15:.4g} fC", flush=True)
        halves, _ = ring_isf(folder / "half", options.band, options.vtune, kicks=options.kicks,
                             charge=options.charge / 2, workers=options.workers)

    # Print a row for each node
    print(f"{'node':>5} {'q_max fC':>9} {'rms':>8} {'dc':>8}" + (f" {'linearity':>10}" if halves else ""))
    errors = {}
    for node, item in results.items():
        row = f"{node:>5} {item.q_max * 1e15:9.4f} {isf_rms(item):8.4f} {isf_dc(item):+8.4f}"
        if halves:
            errors[node] = linearity_error(item, halves[node])
            row += f" {100 * errors[node]:9.2f}%"
        print(row, flush=True)
    figures = {"period_ps": period * 1e12, "charge_fc": options.charge * 1e15,
               "rms_max": max(isf_rms(item) for item in results.values()),
               "rms_min": min(isf_rms(item) for item in results.values()),
               "dc_max": max(abs(isf_dc(item)) for item in results.values()),
               "cpu_isf_minutes": cpu}
    if halves:
        figures["linearity_pct"] = 100 * max(errors.values())
        figures["cpu_minutes"] = ngspice.cpu_minutes() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if halves and max(errors.values()) > LINEARITY_TOLERANCE:
        raise ValueError(f"the half charge moves the ISF by {100 * max(errors.values()):.2f}% rms, "
                         f"over {100 * LINEARITY_TOLERANCE:g}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"ring ISF failed: {error}", file=sys.stderr)
        sys.exit(1)
