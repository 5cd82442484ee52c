# ring oscillator bench

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cupll import ngspice, tuning
from cupll.corners import CORNERS
from cupll.measure import average_power, read_raw

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.sp"

FLOOR = 0.20
TOP_MARGIN = 0.05
LEVEL_WINDOW = (0.15, 0.50)
INTERVALS = 2
BANDS = range(8)
TARGET = 3.75e9
SUPPLY_STEP_PCT = 1.0
PERIODS = 6
FIRST_SETTLE = 5e-9
STEP_SETTLE = 2e-9
STEP_LIMIT = 4e-12

# Lower bound of band 0 at the floor, used only to size the first run lengths
FIRST_GUESS = 1.5e9
# A chain that starts above band 0 scales that guess by the node capacitance, taken low so that
# the guess stays under the band (band 7 runs at 0.31 of band 0 at tt, the guess at 0.27)
NODE_FF = 30.0
BANK_STEP_FF = 11.4
WORKERS = int(os.environ.get("CUPLL_WORKERS", "2"))


def sweep_top(v_hi):
    return round(v_hi + TOP_MARGIN, 4)


def sweep_points(v_lo, v_hi):
    inside = np.linspace(v_lo, v_hi, INTERVALS + 1)
    return np.round(np.concatenate(([FLOOR], inside, [sweep_top(v_hi)])), 4)


def level_deck(vdd):
    lines = [
        "* ring bench preset levels",
        ngspice.header_and_netlist(),
        f".include {RING}",
        "",
        f"vosc vosc 0 {vdd}",
        f"vaux vaux 0 {vdd}",
        "Xbias vaux 0 vaux ib ib_cp vswing bias",
        "Xcp vaux 0 0 vaux 0 vaux 0 0 0 0 ib_cp vctrl ib_pre chargepump",
        "Xpreset vaux 0 ib_pre vctrl sel_lo 0 sel_hi 0 0 vtune preset",
        "vhold vctrl 0 0.3",
        f"vsel_lo sel_lo 0 {vdd}",
        "vsel_hi sel_hi 0 0",
        "Xvtoi vosc 0 vtune ib vswing vtail vload vtoi",
        "Xring vosc 0 vtail vload 0 0 0 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
    ]
    lines += [f"Xtap{stage} vaux 0 o{stage}p o{stage}n cml2cmos_tap" for stage in range(1, 6)]
    lines += [".control", "op", "let level_lo = v(vtune)", "print level_lo",
              "alter vsel_lo dc = 0", f"alter vsel_hi dc = {vdd}", "op", "let level_hi = v(vtune)",
              "print level_hi", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_levels(folder, vdd):
    """v_lo and v_hi that the transistor preset puts on vtune, with the V-to-I and the ring on it."""
    log_text, _ = ngspice.run(level_deck(vdd), folder, "levels", timeout_minutes=5)
    return levels_from_log(log_text)


def levels_from_log(log_text):
    # Round as the sweep points are, so that both ends of the lock range are grid points
    levels = ngspice.printed(log_text, ["level_lo", "level_hi"])
    v_lo, v_hi = round(levels["level_lo"], 4), round(levels["level_hi"], 4)
    low, high = LEVEL_WINDOW
    if not (low < v_lo < v_hi < high) or v_hi - v_lo < 0.02:
        raise ngspice.SimulationError(f"preset levels {v_lo:.4f} and {v_hi:.4f} V are not a lock range")
    return v_lo, v_hi


def deck(vdd, band, points, windows, step, tag, supply_scale=1.0, buffers=False):
    supply = vdd * supply_scale

    # Hold each vtune point for its window, with 50 ps ramps between them
    wave = [f"0 {points[0]}"]
    for index in range(1, len(points)):
        edge = windows[index - 1][1]
        wave += [f"{edge:.6e} {points[index - 1]}", f"{edge + 50e-12:.6e} {points[index]}"]
    lines = [
        f"* ring bench {tag}",
        ngspice.header_and_netlist(),
        f".include {RING}",
        "",
        f"vosc vosc 0 {supply}",
        f"vaux vaux 0 {supply}",
        f"vt vtune 0 pwl({' '.join(wave)})",
        "Xbias vaux 0 vaux ib ib_cp vswing bias",
        "vcp ib_cp vaux 0",
        "Xvtoi vosc 0 vtune ib vswing vtail vload vtoi",
        "Xring vosc 0 vtail vload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
    ]
    for bit in range(3):
        level = supply if (band >> bit) & 1 else 0
        lines.append(f"vb{bit} b{bit} 0 {level}")

    # Taps as in the top, each buffer output loaded by an inverter for its next stage
    lines += ["Xtap1 vaux 0 o1p o1n cml2cmos_tap", "Xtap2 vaux 0 o2p o2n cml2cmos_tap",
              "Xtap4 vaux 0 o4p o4n cml2cmos_tap"]
    nets = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "o5p", "o5n"]
    if buffers:
        lines += [
            "Xout3 vaux 0 o3p o3n clk3 cml2cmos",
            "Xout5 vaux 0 o5p o5n clk5 cml2cmos",
            "Nload3_p load3 clk3 vaux vaux pmos_lvt l=20n nfin=4",
            "Nload3_n load3 clk3 0 0 nmos_lvt l=20n nfin=4",
            "Nload5_p load5 clk5 vaux vaux pmos_lvt l=20n nfin=4",
            "Nload5_n load5 clk5 0 0 nmos_lvt l=20n nfin=4",
            "Cw_load3 load3 0 {wire_cap}",
            "Cw_load5 load5 0 {wire_cap}",
        ]
        nets += ["clk3", "clk5"]
    else:
        # The sweep uses dummies on stages 3 and 5 too, because the buffers' rail-to-rail edges
        # cost most of the run time and the ring sees the same input load.
        lines += ["Xtap3 vaux 0 o3p o3n cml2cmos_tap", "Xtap5 vaux 0 o5p o5n cml2cmos_tap"]
    for net in nets:
        lines.append(f"Cbetween_{net} {net} 0 {{4*wire_cap}}")

    # Kick the first stage differentially, so the tap inputs start at the ring's own common mode
    lines += ["ikick_p 0 o1p pwl(0 0 5p 100u 25p 100u 30p 0)", "ikick_n o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)"]
    lines += [".control", "save v(o3p) v(o3n) i(vosc)", f"tran 1p {windows[-1][1]:.6e} 0 {step:.3g}",
              f"write {tag}.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_guess(guesses, band):
    return guesses * NODE_FF / (NODE_FF + BANK_STEP_FF * band)


def chains(workers):
    """Bands split into runs of neighbours, one run per worker, each taking its guesses from the band before."""
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    return [list(chain) for chain in np.array_split(list(BANDS), min(workers, len(BANDS)))]


def sweep_chain(folder, vdd, bands, points, first_guesses):
    curves = {}
    guesses = band_guess(first_guesses, bands[0])
    for band in bands:
        results = run_band(folder, vdd, band, points, guesses, f"band{band}", niceness=ngspice.BACKGROUND)
        freq = np.array([result[0] for result in results])
        curves[band] = (points, freq)
        guesses = 0.8 * freq
        print(f"  band {band}: " + " ".join(f"{value / 1e9:.3f}" for value in freq) + " GHz")
    return curves


def plan(guesses, stretch):
    # The first two windows also wait for the tap bias, whose coupling capacitors settle in a few ns,
    # because the swing only reaches vswing once vtune leaves the floor
    windows = []
    end = 0.0
    for index, guess in enumerate(guesses):
        settle = FIRST_SETTLE if index < 2 else STEP_SETTLE
        begin = end
        end = begin + stretch * (settle + (PERIODS + 1) / guess)
        windows.append((begin + stretch * settle, end))
    return windows


def measure(raw_path, windows, supply):
    data = read_raw(raw_path, ["v(o3p)", "v(o3n)", "i(vosc)"])
    t = data["time"]
    if t[-1] < windows[-1][1] - 1e-12:
        raise ngspice.SimulationError(f"{raw_path} stops at {t[-1]:.4g} s")
    difference = data["v(o3p)"] - data["v(o3n)"]
    results = []
    for begin, end in windows:
        end = min(end, t[-1])
        inside = (t >= begin) & (t <= end)
        try:
            frequency = tuning.steady_frequency(t[inside], difference[inside], PERIODS)
        except ValueError as error:
            raise ValueError(f"window ending at {end * 1e9:.2f} ns: {error}") from None
        power = average_power(t, data["i(vosc)"], supply, end - PERIODS / frequency, end)
        results.append((frequency, power))
    return results


def run_band(folder, vdd, band, points, guesses, tag, supply_scale=1.0, buffers=False, niceness=0):
    """Frequency and ring plus vtoi power at each vtune point of one band, from one transient."""
    step = min(STEP_LIMIT, 1 / (100 * max(guesses)))
    stretch = 1.0
    for attempt in range(4):
        windows = plan(guesses, stretch)
        name = f"{tag}_try{attempt}"
        log_text = ngspice_run(deck(vdd, band, points, windows, step, name, supply_scale, buffers), folder, name,
                               niceness)
        if aborted(log_text):
            print(f"  {name}: transient aborted, rerun with half the step")
            step /= 2
            continue
        try:
            return measure(Path(folder) / f"{name}.raw", windows, vdd * supply_scale)
        except ValueError as error:
            print(f"  {name}: not settled ({error}), rerun with longer windows")
            stretch *= 1.6
    raise ngspice.SimulationError(f"{tag}: no settled result after four runs")


def aborted(log_text):
    text = log_text.lower()
    return "timestep too small" in text or "simulation(s) aborted" in text


def ngspice_run(text, folder, name, niceness):
    # An aborted transient is rerun by the caller, so only other failures stop the bench here
    try:
        log_text, _ = ngspice.run(text, folder, name, timeout_minutes=30, niceness=niceness)
    except ngspice.SimulationError as error:
        if "exited with" in str(error) or "longer than" in str(error):
            raise
        log_path = Path(folder) / f"{name}.log"
        log_text = log_path.read_text() if log_path.exists() else ""
        fatal = [line for line in ngspice.log_failures(log_text)
                 if "timestep too small" not in line.lower() and "aborted" not in line.lower()]
        if fatal or not log_text:
            raise
    return log_text


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner not in CORNERS or not folder:
        raise SystemExit(f"ring bench: unknown corner {corner!r} or no SIGNOFF_DIR")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Lock range from the preset block
    v_lo, v_hi = preset_levels(folder, vdd)
    points = sweep_points(v_lo, v_hi)
    print(f"ring bench at {corner}: preset levels v_lo {v_lo} V and v_hi {v_hi} V, "
          f"vtune {points[0]} to {points[-1]} V")

    # Tuning curve of every band, chains of bands in parallel
    curves = {}
    first_guesses = FIRST_GUESS * (1 + 5 * (points - FLOOR))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(sweep_chain, folder, vdd, chain, points, first_guesses) for chain in chains(WORKERS)]
        for job in jobs:
            curves.update(job.result())

    # Ranges, overlap and gain over the lock range
    ranges = []
    for band in BANDS:
        ranges.append(tuning.band_range(*curves[band], v_lo, v_hi))
    figures = {
        "v_lo_v": v_lo,
        "v_hi_v": v_hi,
        "fmin_ghz": min(low for low, _ in ranges) / 1e9,
        "fmax_ghz": max(high for _, high in ranges) / 1e9,
        "overlap_pct": tuning.overlap_pct(ranges),
    }

    # Supply pushing at the 3.75 GHz point
    band, volt = tuning.operating_point(curves, TARGET, v_lo, v_hi)
    expected = float(np.interp(volt, *curves[band]))
    print(f"  {TARGET / 1e9} GHz point: band {band}, vtune {volt:.4f} V")
    scales = (1 - SUPPLY_STEP_PCT / 100, 1.0, 1 + SUPPLY_STEP_PCT / 100)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {scale: pool.submit(run_band, folder, vdd, band, [round(volt, 4)], [0.9 * expected],
                                   f"supply{scale:.2f}", supply_scale=scale, buffers=True,
                                   niceness=ngspice.BACKGROUND) for scale in scales}
        pushed = {scale: job.result()[0] for scale, job in jobs.items()}
    f_low, f_nominal, f_high = (pushed[scale][0] for scale in sorted(pushed))
    figures["pushing"] = tuning.pushing(f_low, f_nominal, f_high, SUPPLY_STEP_PCT)
    print(f"  power of ring and vtoi at {f_nominal / 1e9:.3f} GHz: {pushed[1.0][1] * 1e3:.3f} mW")

    # Per-band figures
    worst = 0.0
    for band in BANDS:
        low, high = ranges[band]
        figures[f"band{band}_fmin_ghz"] = low / 1e9
        figures[f"band{band}_fmax_ghz"] = high / 1e9
        figures[f"band{band}_ratio"] = high / low
        figures[f"kvco{band}_mhz_per_v"] = tuning.kvco(*curves[band], v_lo, v_hi) / 1e6
        worst = max(worst, tuning.secant_deviation_pct(*curves[band], v_lo, v_hi))
    figures["kvco_dev_pct"] = worst

    # Curves for the plot
    with open(Path(folder) / "tuning.csv", "w") as table:
        table.write("corner,band,vtune,freq_ghz,v_lo,v_hi\n")
        for band in BANDS:
            for volt, hertz in zip(*curves[band]):
                table.write(f"{corner},{band},{volt},{hertz / 1e9:.6f},{v_lo},{v_hi}\n")

    figures["cpu_minutes"] = ngspice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def plot(table_path, image_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = np.genfromtxt(table_path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    if rows.size == 0:
        raise ValueError(f"{table_path} holds no tuning points")
    corner = str(rows["corner"][0])
    v_lo, v_hi = float(rows["v_lo"][0]), float(rows["v_hi"][0])
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for band in sorted(set(rows["band"])):
        mine = rows[rows["band"] == band]
        axes.plot(mine["vtune"], mine["freq_ghz"], marker=".", label=f"band {band}")
    axes.axvspan(v_lo, v_hi, color="0.92", zorder=0, label="lock range")
    for level in (2.0, 3.75):
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, schematic, {corner}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, f"signoff sim signoff/cupll.toml ring --corner {corner}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(image_path, dpi=120)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "plot":
            plot(sys.argv[2], sys.argv[3])
        else:
            main()
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
