"""Pair-to-tail strength sweep"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

RATIOS = (0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0)
CORNER = "tt_0v70_25c"
CONFIG = "signoff/cupll.toml"

# One tail is eight 40-fin units at l = 40 nm, one pair side four units at l = 20 nm, so a pair
# unit of 40 * ratio fins gives the ratio in fins over length.
TAIL_FINS_PER_NM = 8 * 40 / 40
PAIR_UNITS = 4
PAIR_LENGTH_NM = 20

F_LOW_MAX = 2.0e9
F_HIGH_MIN = 3.75e9

PAIR_LINES = {
    "ring_stage.sp": re.compile(r"^(Npair d g s vdd pmos_slvt l=20n nfin=)(\d+)( \$ quarter of a pair side)$", re.M),
    "vtoi.sp": re.compile(r"^(Npair d g s vdd pmos_slvt l=20n nfin=)(\d+)( \$ the ring's pair unit)$", re.M),
}


class SweepError(RuntimeError):
    pass


def pair_fins(ratio):
    fins = ratio * TAIL_FINS_PER_NM * PAIR_LENGTH_NM / PAIR_UNITS
    if abs(fins - round(fins)) > 1e-9 or round(fins) < 1:
        raise SweepError(f"ratio {ratio} needs {fins:.3f} fins a pair unit, not a whole number")
    return int(round(fins))


def patched_spice(source, target, fins):
    """Copy the schematics with every pair unit, the ring's and the replica's, at fins."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    for name, pattern in PAIR_LINES.items():
        text = (target / name).read_text()
        new_text, count = pattern.subn(lambda match: f"{match.group(1)}{fins}{match.group(3)}", text)
        if count != 1:
            raise SweepError(f"{name}: expected one pair unit line, found {count}")
        (target / name).write_text(new_text)


def read_point(log_text):
    """Range at the preset levels and the jitter estimate from a model bench log."""
    levels = re.search(r"preset levels ([\d.]+), ([\d.]+) and ([\d.]+) V", log_text)
    if not levels:
        raise SweepError("no preset levels in the model bench log")
    v_lo, _, v_hi = (float(value) for value in levels.groups())
    curves = {}
    for match in re.finditer(r"^\s+vtune ([\d.]+) V: ([\d.\s]+) GHz$", log_text, re.M):
        curves[float(match.group(1))] = [float(value) * 1e9 for value in match.group(2).split()]
    if len(curves) != 3 or any(len(values) != 8 for values in curves.values()):
        raise SweepError("the model bench log lacks the eight bands at three levels")

    def at(level):
        found = [values for vtune, values in curves.items() if abs(vtune - level) < 5e-5]
        if len(found) != 1:
            raise SweepError(f"no band frequencies at {level:.4f} V")
        return found[0]

    jitter = re.search(r"^jitter_ps = ([-+\d.eE]+)$", log_text, re.M)
    if not jitter:
        raise SweepError("no jitter_ps in the model bench log")
    shares = {name: float(value) for name, value in
              re.findall(r"^(jitter_estimate_\w+) = ([-+\d.eE]+)$", log_text, re.M)}
    return {"f_low": at(v_lo)[-1], "f_high": at(v_hi)[0], "jitter_ps": float(jitter.group(1)), **shares}


def within_range(point):
    return point["f_low"] <= F_LOW_MAX and point["f_high"] >= F_HIGH_MIN


def best_ratio(points):
    """Lowest jitter among the ratios whose range meets both rows."""
    inside = [(point["jitter_ps"], ratio) for ratio, point in points.items() if within_range(point)]
    if not inside:
        raise SweepError("no ratio meets the range rows")
    return min(inside)[1]


def run_point(root, folder, ratio):
    fins = pair_fins(ratio)
    point_folder = folder / f"ratio_{ratio:.2f}"
    patched_spice(root / "spice", point_folder / "spice", fins)
    command = ["nice", "-n", "19", "signoff", "sim", CONFIG, "model", "--corner", CORNER,
               "-D", f"spice_dir={point_folder / 'spice'}", "--out", str(point_folder / "run")]
    print(f"ratio {ratio:.2f}: pair unit {fins} fins, model bench started", flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (point_folder / "sim.log").write_text(result.stdout + result.stderr)
    log = point_folder / "run" / "spec" / "model" / CORNER / "command.log"
    if not log.exists():
        raise SweepError(f"ratio {ratio:.2f}: no model bench log (exit {result.returncode}, see {point_folder / 'sim.log'})")
    point = read_point(log.read_text())
    print(f"ratio {ratio:.2f}: {point['f_low'] / 1e9:.3f} to {point['f_high'] / 1e9:.3f} GHz, "
          f"jitter {point['jitter_ps']:.3f} ps (estimate)", flush=True)
    return point


def write_table(path, points):
    names = sorted({name for point in points.values() for name in point})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ratio", *names])
        for ratio in sorted(points):
            writer.writerow([f"{ratio:.2f}", *(f"{points[ratio].get(name, float('nan')):.6g}" for name in names)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="pair-to-tail strength sweep at typical")
    parser.add_argument("--folder", default="build/pair_tail")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--ratios", default=",".join(str(ratio) for ratio in RATIOS))
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    folder = root / arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    ratios = [float(value) for value in arguments.ratios.split(",")]

    # Run each ratio's model bench in its own folder
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = dict(zip(ratios, pool.map(lambda ratio: run_point(root, folder, ratio), ratios)))

    write_table(folder / "pair_tail.csv", results)
    print(f"{'ratio':>6} {'fins':>5} {'f_low GHz':>10} {'f_high GHz':>11} {'jitter ps':>10}")
    for ratio in sorted(results):
        point = results[ratio]
        flag = "" if within_range(point) else "  range missed"
        print(f"{ratio:6.2f} {pair_fins(ratio):5d} {point['f_low'] / 1e9:10.3f} {point['f_high'] / 1e9:11.3f} "
              f"{point['jitter_ps']:10.3f}{flag}")
    best = best_ratio(results)
    print(f"jitter minimum within the range rows at ratio {best:.2f} ({pair_fins(best)} fins a pair unit)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"pair-tail sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
