# cupll loop bench

import argparse
import csv
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from cupll import measure, ngspice
from cupll.corners import CORNERS
from cupll.loop_constants import DIVIDE, LOAD, REF_EDGE, REF_PERIOD, ROOT, STEP, reference_pwl

RELEASE = 10e-9
INITIAL_LAG = 200e-12
STEP_AT = 750e-9
STOP = 1.0e-6
HOLD_CYCLES = 32

# A 4 ps step limit gives 67 points a period at 3.75 GHz. At 5 ps the transient aborts at the release,
# and at 2 ps a microsecond takes about 90 minutes.
MAX_STEP = 4e-12

def full_run_edges():
    """Reference edges at 250 MHz, the first ones before the divider is released, then 100 ps late from STEP_AT."""
    start = RELEASE - INITIAL_LAG
    while start - REF_PERIOD > 1e-9:
        start -= REF_PERIOD
    nominal = start + REF_PERIOD * np.arange(int((STOP - start) / REF_PERIOD) + 1)
    edges = nominal + np.where(nominal >= STEP_AT, STEP, 0.0)
    return edges[edges + REF_PERIOD <= STOP]


def control(name, level_before, level_after, vdd, at=RELEASE):
    """A controller output that changes once, at the divider's release."""
    before, after = (vdd if level_before else 0.0), (vdd if level_after else 0.0)
    return f"v{name} {name} 0 PWL(0 {before:.4g} {at:.6e} {before:.4g} {at + REF_EDGE:.6e} {after:.4g})"


def loop_deck(preset, vdd):
    band = [(preset["band"] >> bit) & 1 for bit in range(3)]
    code = [(preset["code"] >> bit) & 1 for bit in range(3)]
    divide = [((DIVIDE - 8) >> bit) & 1 for bit in range(3)]
    static = {"bias_en": 1, "sel_lo": 0, "sel_hi": 0, "sel_pll": 1, "sel_ref": 0, "dead_pll": 0, "dead_ref": 0,
              **{f"band{bit}": band[bit] for bit in range(3)}, **{f"code{bit}": code[bit] for bit in range(3)},
              **{f"p{bit}": divide[bit] for bit in range(3)}}
    lines = ["* cupll closed loop", ngspice.header_and_netlist(),
             f".include {ROOT}/spice/ring.sp", f".include {ROOT}/spice/divider.sp", f".include {ROOT}/spice/cupll.sp", "",
             "vdd vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {{{level}*vdd}}" for name, level in static.items()]

    # controller steps at the release: close the loop
    lines += [control("sel_mid", 1, 0, vdd), control("sel_loop", 0, 1, vdd), control("pre_en", 1, 0, vdd),
              control("div_rst", 1, 0, vdd), control("cp_en", 0, 1, vdd)]

    # reference through its source impedance
    lines += [f"vrefsrc refsrc 0 PWL({reference_pwl(full_run_edges(), vdd)})", "rref refsrc ref_clk 100"]

    # macro and its output load
    lines += ["xpll vdd 0 ref_clk bias_en band0 band1 band2 code0 code1 code2 cp_en",
              "+ sel_lo sel_mid sel_hi sel_loop pre_en div_rst p0 p1 p2 sel_pll sel_ref dead_pll dead_ref",
              "+ clk_div clk_out dn clk_watch cupll",
              f"cload clk_out 0 {LOAD:.3g}", ""]

    # Shunt every node, because stacked TSPC nodes leave the operating point singular at ff, -40 C.
    lines += [".options rshunt=1e9",
              ".save v(ref_clk) v(clk_div) v(clk_out) v(xpll.vctrl) i(vdd)",
              f".tran 1p {STOP:.4g} 0 {MAX_STEP:.3g}", ".end"]
    return "\n".join(lines) + "\n"


def reference_errors(waves, vdd):
    """Reference edges after the release and the divided clock's phase error at each."""
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    ref = ref[ref > RELEASE + REF_PERIOD / 2]
    return ref, measure.phase_errors(ref, measure.crossings(t, waves["v(clk_div)"], vdd / 2, "rise"))


def loop_figures(waves, vdd):
    """Lock, power and spur in the window before the step, and the step's settling."""
    t = waves["time"]
    if t[-1] < STOP * 0.999:
        raise RuntimeError(f"the run ended at {t[-1] * 1e9:.1f} ns, before its stop time")
    ref, errors = reference_errors(waves, vdd)
    out = measure.crossings(t, waves["v(clk_out)"], vdd / 2, "rise")

    before = ref < STEP_AT - REF_PERIOD / 2
    if before.sum() < HOLD_CYCLES + 2:
        raise RuntimeError("too few reference cycles before the step")
    window = np.flatnonzero(before)[-HOLD_CYCLES:]
    start, stop = ref[window[0]], ref[window[-1]] + REF_PERIOD
    held = errors[window]
    figures = {
        "lock_pp_ps": (held.max() - held.min()) * 1e12,
        "mean_phase_ps": held.mean() * 1e12,
        "power_mw": measure.average_power(t, waves["i(vdd)"], vdd, start, stop) * 1e3,
        "spur_dbc": measure.spur_dbc(out[(out >= start) & (out < stop)], 1 / REF_PERIOD),
        "f_out_ghz": 1e-9 / np.mean(measure.periods(out[(out >= start) & (out < stop)])),
        "vctrl_v": float(np.mean(waves["v(xpll.vctrl)"][(t >= start) & (t < stop)])),
    }

    # settling after the phase step, within 5 ps of the final error
    after = ref >= STEP_AT
    stepped = errors[after]
    final = stepped[-HOLD_CYCLES // 2:].mean()
    outside = np.flatnonzero(np.abs(stepped - final) > 5e-12)
    if not outside.size:
        settled = STEP_AT
    elif outside[-1] + 1 < stepped.size:
        settled = ref[after][outside[-1] + 1]
    else:
        settled = STOP
    figures["step_settle_ns"] = (settled - STEP_AT) * 1e9
    figures["step_peak_ps"] = float(np.max(np.abs(stepped - final))) * 1e12
    return figures


def calibrated_preset():
    """Band and code from the product's calibration function at this corner."""
    from cupll import calibration

    result = calibration.calibrate_corner(n=DIVIDE)
    if result.band is None:
        raise RuntimeError(f"calibration ended in {'NOREF' if result.noref else 'NOBAND'}")
    print(f"calibration: band {result.band}, code {result.code}, counts {result.counts}, "
          f"{result.cpu_minutes:.2f} CPU minutes", flush=True)
    return {"band": result.band, "code": result.code, "frequencies": result.frequencies.get(result.band),
            "levels": result.levels}


def read_table(path):
    """Rows of a CSV table of numbers, by column name."""
    with open(path, newline="") as table:
        rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(table)]
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def timed_search(corner, vdd, folder, preset, guess):
    """The transistor run's lock search and the CPU minutes of its own ngspice runs."""
    from cupll import loop_hold

    start = ngspice.cpu_minutes()
    found = loop_hold.search_lock(corner, vdd, folder, preset, guess)
    return found, ngspice.cpu_minutes() - start


def print_figures(title, figures):
    print(title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_loop():
    """The two-run loop: settling run with the fitted oscillator and divider, then transistors in lock."""
    from cupll import loop_fit, loop_hold, loop_settle, static_phase

    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"loop: corner {corner}, N {DIVIDE}, two runs", flush=True)
    start = ngspice.cpu_minutes()
    preset = calibrated_preset()
    cpu = {"cpu_calibration_minutes": ngspice.cpu_minutes() - start}

    # Start the transistor run's lock search in a process of its own as soon as the fits give its
    # guess, so that it runs beside the settling run and its CPU minutes are counted apart
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        searching = []

        def start_search(v_lock, slope):
            searching.append(pool.submit(timed_search, corner, vdd, folder, preset, (v_lock, slope)))

        settle = loop_settle.settle_corner(folder, corner, vdd, preset, fitted=start_search)
        if not searching:
            raise RuntimeError("the settling run's fits gave no lock guess for the transistor run")
        lock, cpu["cpu_search_minutes"] = searching[0].result()
    cpu.update({name: settle.pop(name) for name in ("cpu_fit_minutes", "cpu_settle_minutes", "cpu_model_minutes")})

    # Run the PFD and pump seeds at the lock voltage in a process of their own beside the
    # transistor run, which starts at the phase that the settling run held
    start = ngspice.cpu_minutes()
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        seeds = pool.submit(static_phase.run, folder / "static_phase", vdd, preset["code"], lock.vtune)
        hold = loop_hold.run_hold(corner, vdd, folder, preset, settle["settle_mean_ps"] * 1e-12, lock)
        cpu["cpu_hold_minutes"] = ngspice.cpu_minutes() - start
        try:
            static, static_error = seeds.result(), None
        except (ngspice.SimulationError, ValueError) as error:
            static, static_error = None, error

    # fitted model against transistors after the same step, each from its own lock baseline
    transistor = [(row["since_step_ns"], row["error_ps"] - hold["step_baseline_ps"])
                  for row in read_table(folder / "hold_step.csv")]
    model = loop_settle.read_rows(folder / "model_step.csv")
    step_error = loop_settle.step_error_pct(model, transistor, STEP * 1e12)
    model_fit, transistor_fit, held_fit, ratios = loop_fit.gain_ratio(transistor, model)

    print_figures("settling run (fitted oscillator and divider, other blocks transistors):", settle)
    print_figures("transistor run, started in lock (input_ figures are its inputs, prerun_ figures come from "
                  "its lock search):", hold)
    print_figures("loop fitted to the fitted model's step response:",
                  {f"model_{name}": value for name, value in model_fit.items()})
    print_figures("loop fitted to the transistor run's step response:",
                  {f"transistor_{name}": value for name, value in transistor_fit.items()})
    print_figures("loop fitted to the transistor run's step response with the model's zero:",
                  {"transistor_held_zero_gain_per_us2": held_fit["loop_gain_per_us2"],
                   "transistor_held_zero_fit_rms_pct": held_fit["fit_rms_pct"]})
    print_figures("transistors over model (loop_gain_ratio with the zero held, free_gain_ratio without):", ratios)
    print_figures("both runs (lock_pp_ps is the larger held window; step_error_pct is the fitted model against "
                  "the transistor run):", {
                      "band": preset["band"], "code": preset["code"], "divide": DIVIDE,
                      "lock_pp_ps": max(settle["settle_pp_ps"], hold["hold_pp_ps"]),
                      "step_error_pct": step_error,
                  })
    if static is not None:
        cpu["cpu_static_minutes"] = static.pop("cpu_static_minutes")
    print_figures("CPU minutes of the bench and its ngspice runs:", {**cpu, "cpu_minutes": ngspice.cpu_minutes()})

    # static phase error last, so that a failed seed run leaves the other figures printed
    if static_error is not None:
        raise RuntimeError(f"the static phase seeds failed: {static_error}")
    spread = static["static_mismatch_3sigma_ps"]
    print_figures("static phase error (the transistor run's held mean phase, clk_div behind ref_clk, plus "
                  "3 sigma of the PFD and pump seeds):", {
                      **static, "static_mean_phase_ps": hold["hold_mean_phase_ps"],
                      "static_phase_ps": static_phase.static_phase(hold["hold_mean_phase_ps"], spread)})


def run_full():
    """The whole acquisition on transistors for 1 us, outside CI."""
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    preset = calibrated_preset()
    print(f"loop: corner {corner}, N {DIVIDE}, {STOP * 1e6:g} us of loop time on transistors", flush=True)
    _, raw = ngspice.run(loop_deck(preset, vdd), folder, "loop", timeout_minutes=120)
    waves = measure.read_raw(raw, ["v(ref_clk)", "v(clk_div)", "v(clk_out)", "v(xpll.vctrl)", "i(vdd)"])
    figures = loop_figures(waves, vdd)
    figures["cpu_minutes"] = ngspice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def settle_raw(folder):
    """The settling run's raw file in a loop bench folder, the longest if the run was lengthened."""
    runs = sorted(Path(folder).glob("settle_*us.raw"), key=lambda path: float(path.stem[7:-2].replace("p", ".")))
    if not runs:
        raise FileNotFoundError(f"no settling run in {folder}")
    return runs[-1]


def plot(folder, image_path, corner):
    """Phase error and vctrl of a finished settling run, for the documentation."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from cupll import loop_settle

    raw_path = settle_raw(folder)
    waves = measure.read_raw(raw_path, loop_settle.SETTLE_SAVES)
    ref, errors, start, figures = loop_settle.settle_figures(waves, CORNERS[corner]["vdd"])
    if start is None:
        raise RuntimeError(f"{raw_path} did not settle")
    t = waves["time"]

    # phase error at each reference edge and the filter voltage
    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    phase.plot(ref * 1e9, errors * 1e12, marker=".", markersize=2, linewidth=0.6)
    phase.axvline(ref[start] * 1e9, color="0.5", linestyle="--", linewidth=0.8)
    phase.set_ylabel("phase error (ps)")
    phase.set_title(f"Settling run, {corner}, N = {DIVIDE}: fitted oscillator and divider, "
                    "other blocks schematic", fontsize=9)
    phase.grid(True, linewidth=0.3)
    control.plot(t * 1e9, waves["v(vctrl)"], linewidth=0.6)
    control.set_xlabel("time (ns)")
    control.set_ylabel("vctrl (V)")
    control.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"signoff sim signoff/cupll.toml loop --corner {corner}; settled within 2 ps at "
                f"{figures['settle_us']:.3f} us, {figures['settle_pp_ps']:.3f} ps peak to peak over 32 cycles",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(image_path, dpi=100)
    print(f"wrote {image_path} from {raw_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupll.pll")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("loop", help="two-run closed loop at the corner that signoff gives")
    commands.add_parser("full", help="1 us closed loop on transistors at the corner that signoff gives")
    drawing = commands.add_parser("plot", help="plot the settling run of a finished loop bench")
    drawing.add_argument("folder")
    drawing.add_argument("image")
    drawing.add_argument("--corner", default="tt_0v70_25c")
    arguments = parser.parse_args(argv)
    if arguments.bench == "plot":
        plot(arguments.folder, arguments.image, arguments.corner)
    elif arguments.bench == "full":
        run_full()
    else:
        run_loop()


if __name__ == "__main__":
    sys.exit(main())
