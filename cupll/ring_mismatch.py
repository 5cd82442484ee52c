# ring mismatch bench

import os
import sys
from pathlib import Path

import numpy as np

from cupll import mismatch, ngspice, ring_bench, tuning
from cupll.measure import read_raw

TARGET = 3.75e9
TARGET_TOLERANCE = 0.005
PERIODS = 5
DECAY_PERIODS = 2
SETTLE = 1.5e-9
STEPS_PER_PERIOD = 60
STEP_LIMIT = 4e-12
SLOW_MARGIN = 0.9
STRETCH = 2.0
SWING_FLOOR = 0.02
DECAY_LIMIT = 0.05
OUTPUT_LEVEL = 0.3
# Start vload and the preset's input near their levels, or some seeds find no operating point at
# ff, -40 C
START_NODESET = ".nodeset v(vload)=0.3 v(ib_pre)=0.31"
WORKERS = int(os.environ.get("CUPLL_WORKERS", "3"))
BLOCKS = os.environ.get("CUPLL_MISMATCH_BLOCKS", "")

SELECTS = ("sel_lo", "sel_mid", "sel_hi", "sel_loop")
OUTPUTS = ("ib_vtoi", "ib_cp")


class BenchError(RuntimeError):
    pass


# Statistics

def spread(values):
    """Mean, sample sigma and its 95% upper bound of a set of seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("spread needs at least two finite values")
    return float(values.mean()), float(values.std(ddof=1)), mismatch.upper_sigma(values)


def sigma_pct(values):
    mean, sigma, _ = spread(values)
    if mean <= 0:
        raise ValueError("sigma_pct needs a positive mean")
    return 100 * sigma / mean


def range_figures(top_band, bottom_band):
    """Lowest band-0 maximum and highest band-7 minimum, each at 3 sigma with sigma's upper bound.

    Stopped seeds enter as 0 Hz, so they pull the band-0 figure down and widen both spreads.
    """
    top_mean, _, top_sigma = spread(top_band)
    bottom_mean, _, bottom_sigma = spread(bottom_band)
    return top_mean - 3 * top_sigma, bottom_mean + 3 * bottom_sigma


def least_swing(swings):
    """Smallest swing over {point: {seed: swing}}, with where it was seen."""
    worst = None
    for point, by_seed in swings.items():
        for seed, swing in by_seed.items():
            if not np.isfinite(swing):
                raise ValueError(f"swing of seed {seed} at {point} is not a number")
            if worst is None or swing < worst[0]:
                worst = (float(swing), point, seed)
    if worst is None:
        raise ValueError("no swings given")
    return worst


def count_stopped(states):
    """Seeds that stopped or did not settle at any point, from {point: {seed: state}}."""
    known = {"ok", "stopped", "unsettled"}
    stopped = set()
    for point, by_seed in states.items():
        for seed, state in by_seed.items():
            if state not in known:
                raise ValueError(f"unknown state {state!r} of seed {seed} at {point}")
            if state != "ok":
                stopped.add(seed)
    return sorted(stopped)


# Waveform reading

def point_result(t, difference, begin, end, count=PERIODS):
    """Frequency, swing and state of the ring between begin and end.

    The swing is half the peak-to-peak differential voltage at stage 3 over the last count
    periods, which is the swing of each output. A ring whose swing over the second half of the
    window is under SWING_FLOOR is stopped. One with fewer than count periods, whose periods
    still move by more than 0.5%, or whose swing still falls by more than DECAY_LIMIT against
    the DECAY_PERIODS before, is unsettled.
    """
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if t.ndim != 1 or t.size != difference.size or t.size < 2:
        raise ValueError("time and difference must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(difference))):
        raise ValueError("waveform contains NaN or infinite values")
    if not (t[0] <= begin < end <= t[-1]):
        raise ValueError(f"window {begin} to {end} lies outside the waveform")
    inside = (t >= begin) & (t <= end)
    times, values = t[inside], difference[inside]
    half = times[0] + 0.5 * (times[-1] - times[0])
    late_swing = 0.5 * float(np.ptp(values[times >= half]))
    if late_swing < SWING_FLOOR:
        return 0.0, late_swing, "stopped"
    try:
        frequency = tuning.steady_frequency(times, values, count)
    except ValueError:
        return 0.0, late_swing, "unsettled"
    last = times >= times[-1] - count / frequency
    swing = 0.5 * float(np.ptp(values[last]))
    earlier = (times >= times[-1] - (count + DECAY_PERIODS) / frequency) & ~last
    if not earlier.any() or times[0] > times[-1] - (count + DECAY_PERIODS) / frequency:
        return 0.0, swing, "unsettled"
    if swing < (1 - DECAY_LIMIT) * 0.5 * float(np.ptp(values[earlier])):
        return 0.0, swing, "unsettled"
    return frequency, swing, "ok"


def bias_values(log_text):
    """Output currents (A, sunk) and vswing (V) printed by one bias run."""
    names = [f"i_{output}" for output in OUTPUTS] + ["vswing_level"]
    values = ngspice.printed(log_text, names)
    result = {output: -values[f"i_{output}"] for output in OUTPUTS}
    result["vswing"] = values["vswing_level"]
    for name, value in result.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value} is not a positive level")
    return result


def bias_figures(runs):
    """Sigma in percent of each output and of vswing, from {seed: bias_values}."""
    if len(runs) < 2:
        raise ValueError("bias figures need at least two seeds")
    figures = {}
    for name in OUTPUTS + ("vswing",):
        figures[f"{name}_sigma_pct"] = sigma_pct([run[name] for run in runs.values()])
    figures["ib_sigma_pct"] = max(figures[f"{output}_sigma_pct"] for output in OUTPUTS)
    return figures


# Decks

def chosen_blocks():
    return [block.strip() for block in BLOCKS.split(",") if block.strip()]


def bias_deck(header, seed=None):
    """Bias alone, outputs held at a typical consumer level, with mismatch unless seed is None."""
    text = mismatch.inline_includes(header) if seed is None else mismatch.blocks_mismatch(header, chosen_blocks())
    lines = [
        "* bias mismatch run",
        text,
        "vsupply vdd 0 {vdd}",
        "Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias",
    ]
    for output in OUTPUTS:
        lines.append(f"vhold_{output} {output} 0 {OUTPUT_LEVEL}")
    lines += ["Cw_vswing vswing 0 {4*wire_cap}", ".control", "op"]
    for output in OUTPUTS:
        lines.append(f"let i_{output} = i(vhold_{output})")
    lines += ["let vswing_level = v(vswing)",
              "print " + " ".join(f"i_{output}" for output in OUTPUTS) + " vswing_level",
              "write bias.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_deck(vdd, band, select, vctrl, stop, step, tag, seed=None):
    """The ring bench's deck with the preset driving vtune, and mismatch unless seed is None.

    vtune comes from the preset's select, or for sel_loop from vctrl through its loop switch.
    """
    text = ring_bench.deck(vdd, band, [OUTPUT_LEVEL], [(SETTLE, stop)], step, tag)
    lines = text.split("\n")

    # Replace the vtune source by the preset, fed from the idle pump's unit chain
    vtune = [index for index, line in enumerate(lines) if line.lower().startswith("vt vtune 0 ")]
    shorted = [index for index, line in enumerate(lines) if line.lower().split()[:3] == ["vcp", "ib_cp", "vaux"]]
    saves = [index for index, line in enumerate(lines) if line.lower().startswith("save ")]
    if len(vtune) != 1 or len(shorted) != 1 or len(saves) != 1:
        raise BenchError("the ring bench deck no longer has one vtune source, one ib_cp short and "
                         "one save line; adapt point_deck to it")
    preset = ["Xpreset vaux 0 ib_pre vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune preset",
              f"vctrl vctrl 0 {vctrl:.5f}", "vpre_en pre_en 0 0",
              "Cbetween_vtune vtune 0 {4*wire_cap}", "Cbetween_ib_pre ib_pre 0 {4*wire_cap}"]
    for name in SELECTS:
        preset.append(f"v{name} {name} 0 {vdd if name == select else 0}")
    lines[vtune[0]] = "\n".join(preset)
    lines[shorted[0]] = "\n".join(["Xcp vaux 0 0 vaux 0 vaux 0 0 0 0 ib_cp vctrl ib_pre chargepump",
                                   "Cbetween_ib_cp ib_cp 0 {4*wire_cap}"])
    lines[saves[0]] = lines[saves[0]] + " v(vtune)"
    lines.insert(1, START_NODESET)
    text = "\n".join(lines)
    if seed is not None:
        text = mismatch.blocks_mismatch(text, chosen_blocks())
    return text


def plan(frequency):
    """Stop time and step limit for a point whose nominal frequency is given."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError("plan needs a positive frequency")
    stop = SETTLE + (PERIODS + DECAY_PERIODS + 1) / (SLOW_MARGIN * frequency)
    step = min(STEP_LIMIT, 1 / (STEPS_PER_PERIOD * frequency))
    return stop, step


def measure_run(raw_path, stop, count=PERIODS):
    data = read_raw(raw_path, ["v(o3p)", "v(o3n)", "v(vtune)"])
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{raw_path} stops at {t[-1]:.4g} s")
    end = min(stop, t[-1])
    result = point_result(t, data["v(o3p)"] - data["v(o3n)"], SETTLE, end, count)
    return result + (float(np.interp(end, t, data["v(vtune)"])),)


# Runs

def run_nominal(folder, vdd, band, select, vctrl, frequency, tag):
    stop, step = plan(frequency)
    for attempt in range(3):
        name = f"{tag}_try{attempt}"
        log_text = ring_bench.ngspice_run(point_deck(vdd, band, select, vctrl, stop, step, name), folder, name,
                                          ngspice.BACKGROUND)
        if ring_bench.aborted(log_text):
            print(f"  {name}: transient aborted, rerun with half the step")
            step /= 2
            continue
        result = measure_run(Path(folder) / f"{name}.raw", stop)
        if result[2] == "ok":
            return result
        print(f"  {name}: {result[2]}, rerun with a longer window")
        stop = SETTLE + STRETCH * (stop - SETTLE)
    raise BenchError(f"nominal {tag} gave no settled ring")


def find_target(folder, vdd):
    """Band and vtune of the nominal circuit at TARGET, from short runs at the preset levels."""
    levels = {}
    curves = {}
    guess = {}

    def measure(band):
        lows = run_nominal(folder, vdd, band, "sel_lo", OUTPUT_LEVEL, guess.get(band, 2e9), f"b{band}_lo")
        highs = run_nominal(folder, vdd, band, "sel_hi", OUTPUT_LEVEL, 1.3 * lows[0], f"b{band}_hi")
        levels["sel_lo"], levels["sel_hi"] = lows[3], highs[3]
        curves[band] = (lows[0], highs[0])
        print(f"  nominal band {band}: {lows[0] / 1e9:.3f} GHz at v_lo {lows[3]:.4f} V, "
              f"{highs[0] / 1e9:.3f} GHz at v_hi {highs[3]:.4f} V")
        for neighbour, scale in ((band - 1, 1.25), (band + 1, 0.8)):
            guess.setdefault(neighbour, scale * lows[0])

    # Walk from the middle band toward the target
    band = 3
    while 0 <= band <= 7 and band not in curves:
        measure(band)
        low, high = curves[band]
        if TARGET > high and band > 0:
            band -= 1
        elif TARGET < low and band < 7:
            band += 1
    if not any(low <= TARGET <= high for low, high in curves.values()):
        raise BenchError(f"no nominal band brackets {TARGET / 1e9} GHz: {curves}")

    # Measure the neighbours that may bracket too, then take the one nearest mid range
    for band in sorted(curves):
        low, high = curves[band]
        if low <= TARGET <= high:
            for neighbour in (band - 1, band + 1):
                if 0 <= neighbour <= 7 and neighbour not in curves:
                    measure(neighbour)
    v_lo, v_hi = levels["sel_lo"], levels["sel_hi"]
    grid = {band: (np.array([v_lo, 0.5 * (v_lo + v_hi), v_hi]),
                   np.array([low, 0.5 * (low + high), high])) for band, (low, high) in curves.items()}
    band, volt = tuning.operating_point(grid, TARGET, v_lo, v_hi)

    # Confirm the point and correct vtune once along the secant
    check = run_nominal(folder, vdd, band, "sel_loop", volt, TARGET, f"b{band}_target")
    if abs(check[0] / TARGET - 1) > TARGET_TOLERANCE:
        low, high = curves[band]
        volt += (TARGET - check[0]) * (v_hi - v_lo) / (high - low)
        check = run_nominal(folder, vdd, band, "sel_loop", volt, TARGET, f"b{band}_target2")
    print(f"  nominal {TARGET / 1e9} GHz point: band {band}, vtune {volt:.4f} V, "
          f"{check[0] / 1e9:.4f} GHz")
    return band, volt, curves, (v_lo, v_hi)


def run_point(folder, vdd, band, select, vctrl, frequency, point):
    """Every seed at one point; aborted seeds are rerun with half the step."""
    stop, step = plan(frequency)
    seeds = list(mismatch.SEEDS)
    results = {}
    for attempt in range(3):
        tag = f"{point}_try{attempt}"

        def make(seed, stop=stop, step=step, tag=tag):
            return point_deck(vdd, band, select, vctrl, stop, step, tag, seed)

        try:
            runs = mismatch.run_seeds(make, seeds, Path(folder) / tag, WORKERS, name=tag, timeout_minutes=20)
            failed = {}
        except mismatch.SeedFailure as failure:
            runs, failed = failure.results, failure.failures
            fatal = {seed: text for seed, text in failed.items()
                     if "timestep too small" not in text.lower() and "aborted" not in text.lower()}
            if fatal:
                raise
        for seed, (_, raw_path) in runs.items():
            results[seed] = measure_run(raw_path, stop)
        seeds = sorted(failed)
        if not seeds:
            break
        print(f"  {point}: seeds {seeds} aborted, rerun with half the step")
        step /= 2
    if seeds:
        raise BenchError(f"{point}: seeds {seeds} still abort")

    # Give unsettled seeds one longer window
    unsettled = sorted(seed for seed, result in results.items() if result[2] == "unsettled")
    if unsettled:
        print(f"  {point}: seeds {unsettled} unsettled, rerun with a longer window")
        longer = SETTLE + STRETCH * (stop - SETTLE)
        tag = f"{point}_long"

        def make_long(seed):
            return point_deck(vdd, band, select, vctrl, longer, step, tag, seed)

        runs = mismatch.run_seeds(make_long, unsettled, Path(folder) / tag, WORKERS, name=tag, timeout_minutes=20)
        for seed, (_, raw_path) in runs.items():
            results[seed] = measure_run(raw_path, longer)
    return results


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise BenchError("run this bench through signoff sim, which sets SIGNOFF_CORNER and SIGNOFF_DIR")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(folder)
    print(f"ring mismatch bench at {corner}: delvtrand sigma {mismatch.SIGMA * 1e3:.0f} mV on every "
          f"transistor of bias, pump, preset, vtoi, ring and taps, seeds {mismatch.SEEDS.start} to "
          f"{mismatch.SEEDS.stop - 1}, {WORKERS} workers")

    if chosen_blocks():
        print(f"mismatch only in the subcircuits starting with {', '.join(chosen_blocks())}")

    # Bias alone
    print("bias outputs held at 0.3 V, 20 seeds")
    header = ngspice.header_and_netlist()
    runs = mismatch.run_seeds(lambda seed: bias_deck(header, seed), mismatch.SEEDS, folder / "bias", WORKERS,
                              name="bias", timeout_minutes=5)
    bias = {seed: bias_values(log_text) for seed, (log_text, _) in runs.items()}
    figures = bias_figures(bias)
    for output in OUTPUTS:
        mean = np.mean([run[output] for run in bias.values()])
        print(f"  {output}: mean {mean * 1e6:.3f} uA, sigma {figures[f'{output}_sigma_pct']:.2f}%")
    print(f"  vswing: mean {np.mean([run['vswing'] for run in bias.values()]):.4f} V, "
          f"sigma {figures['vswing_sigma_pct']:.2f}%")

    # Nominal operating points
    print("nominal circuit, no mismatch")
    band, volt, curves, (v_lo, v_hi) = find_target(folder / "nominal", vdd)
    top = curves[0][1] if 0 in curves else run_nominal(folder / "nominal", vdd, 0, "sel_hi", OUTPUT_LEVEL,
                                                         5e9, "b0_hi")[0]
    bottom = curves[7][0] if 7 in curves else run_nominal(folder / "nominal", vdd, 7, "sel_lo", OUTPUT_LEVEL,
                                                            1.5e9, "b7_lo")[0]
    print(f"  nominal band 0 at v_hi {top / 1e9:.3f} GHz, band 7 at v_lo {bottom / 1e9:.3f} GHz")
    points = {"band0_vhi": (0, "sel_hi", OUTPUT_LEVEL, top),
              "band7_vlo": (7, "sel_lo", OUTPUT_LEVEL, bottom),
              "f375": (band, "sel_loop", volt, TARGET)}

    # Seeds at each point
    results = {}
    for point, (point_band, select, vctrl, frequency) in points.items():
        print(f"{point}: band {point_band}, {select}, 20 seeds")
        results[point] = run_point(folder / point, vdd, point_band, select, vctrl, frequency, point)
        for seed in sorted(results[point]):
            frequency_seen, swing, state, level = results[point][seed]
            print(f"  seed {seed:2d}: {frequency_seen / 1e9:.4f} GHz, swing {swing:.4f} V, "
                  f"vtune {level:.4f} V, {state}")

    # Figures
    print("A seed that stopped or did not settle enters every frequency statistic as 0 Hz.")
    frequencies = {point: [results[point][seed][0] for seed in mismatch.SEEDS] for point in results}
    fmax_low, fmin_high = range_figures(frequencies["band0_vhi"], frequencies["band7_vlo"])
    swing, where, which = least_swing({point: {seed: result[1] for seed, result in by_seed.items()}
                                       for point, by_seed in results.items()})
    stopped = count_stopped({point: {seed: result[2] for seed, result in by_seed.items()}
                             for point, by_seed in results.items()})
    print(f"least swing {swing:.4f} V at {where}, seed {which}; stopped or unsettled seeds: {stopped or 'none'}")
    figures.update({"swing_min_v": swing, "fmax_low_ghz": fmax_low / 1e9, "fmin_high_ghz": fmin_high / 1e9,
                    "stopped": len(stopped), "f375_band": band, "f375_vtune_v": volt,
                    "v_lo_v": v_lo, "v_hi_v": v_hi, "sigma_mv": mismatch.SIGMA * 1e3})
    for point, values in frequencies.items():
        mean, sigma, upper = spread(values)
        figures[f"{point}_mean_ghz"] = mean / 1e9
        figures[f"{point}_sigma_pct"] = 100 * sigma / mean
        figures[f"{point}_upper_sigma_pct"] = 100 * upper / mean
    figures["cpu_minutes"] = ngspice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Keep a run with part of the mismatch from passing for the whole
    if chosen_blocks():
        raise BenchError(f"mismatch was only in {', '.join(chosen_blocks())}, so these figures are a diagnosis")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"ring mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
