# model bench

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from cupll import (calibration, icarus, jitter_budget, loopgain, measure, mismatch, model_params, ngspice, pump_spread,
                   ring_bench, tuning)
from cupll.corners import CORNERS
from cupll.loop_constants import DIVIDE
from cupll.loop_settle import divider_timing

ROOT = Path(__file__).resolve().parent.parent
WORKERS = int(os.environ.get("CUPLL_WORKERS", "2"))
F_REF = calibration.F_REF
REF_PERIOD = 1 / F_REF
REF_EDGE = 20e-12
SOURCE_OHMS = 100

# ring runs at one vtune level, the bank stepped through the bands. Each band is held for a few
# settling periods and two measured ones, because the frequency follows the bank within two periods
# while a vtune step takes the V-to-I about 3 ns at ss.
FIRST_SETTLE = 1.0e-9
SETTLE_PERIODS = 2
MEASURED_PERIODS = 2
FAST_BANDS = [0, 1, 2, 3]
# Lower bound of band 0 at v_lo with unit passives, and its rise to v_mid and v_hi. The ring runs
# at 1/(R C), so the bound is divided by res_scale * cap_scale, and band 0 then lies 12 to 37% above
# it at the three corners. The fast bands' step is set as if band 0 ran at the bound over LOWER_SHARE.
LOWER_BOUND = 3.2e9
LEVEL_RISE = (1.0, 1.2, 1.4)
LOWER_SHARE = 0.75
GUESS_SHARE = 0.85
STEPS_PER_PERIOD = 60
# At 8 ps half of the trial runs aborted, at the start from the kick or at a step. At ff, -40 C
# 6 ps aborts at the start too, and the rerun takes the ring bench's 4 ps.
STEP_CAP = 6e-12

# divider run at the loop bench's N, 15 unless set, clocked at N * f_ref
DIVIDER_N = DIVIDE
# The reset is released at 1.02 ns and the first divided edge follows 0.6 ns later with the same
# delay as the next, so the run holds two divided edges and stops.
DIVIDER_SKIP = 1.2e-9
DIVIDER_STOP = DIVIDER_SKIP + 1.3 * REF_PERIOD
# The reset release aborts the transient at ff, -40 C with 5 ps steps, as in the loop bench
DIVIDER_STEP = 1.5e-12

# PFD run with both inputs on the same edges, at 1 GHz to keep it short
PFD_START = 1e-9
PFD_CYCLES = 3
PFD_PERIOD = 1e-9
PFD_STEP = 2e-12

# pump run, both sources into vctrl, then the down source alone
PUMP_STOP = 3.8e-9
PUMP_STEP = 5e-12

# Seed runs of the calibrated pump current go three at most at once, because CI runs every corner together
SPREAD_WORKERS = min(WORKERS, 3)

N_RANGE = calibration.N_RANGE
BANDS = calibration.BANDS
VERDICTS = {0: "accept", 1: "band too fast", 2: "band too slow", 3: "no tuning"}
TABLE_NAME = "model_table.csv"


class BenchError(RuntimeError):
    pass


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def clock_points(edges, high, period=REF_PERIOD, ramp=REF_EDGE):
    """A clock low at 0 that rises at each edge and falls half a period later."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + ramp, high), (fall, high), (fall + ramp, 0.0)]
    return points


# preset levels

def level_deck(vdd):
    lines = [
        "* model bench preset levels",
        ngspice.header_and_netlist(),
        f".include {ring_bench.RING}",
        "",
        f"vosc vosc 0 {vdd}",
        f"vaux vaux 0 {vdd}",
        "Xbias vaux 0 vaux ib ib_cp vswing bias",
        "Xcp vaux 0 0 vaux 0 vaux 0 0 0 0 ib_cp vctrl ib_pre chargepump",
        "Xpreset vaux 0 ib_pre vctrl sel_lo sel_mid sel_hi 0 0 vtune preset",
        "vhold vctrl 0 0.3",
        f"vsel_lo sel_lo 0 {vdd}",
        "vsel_mid sel_mid 0 0",
        "vsel_hi sel_hi 0 0",
        "Xvtoi vosc 0 vtune ib vswing vtail vload vtoi",
        "Xring vosc 0 vtail vload 0 0 0 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
        "Cw_ib_pre ib_pre 0 {4*wire_cap}",
        "Cw_vtune vtune 0 {4*wire_cap}",
    ]
    lines += [f"Xtap{stage} vaux 0 o{stage}p o{stage}n cml2cmos_tap" for stage in range(1, 6)]
    lines += [".control", "op", "let level_lo = v(vtune)", "print level_lo",
              "alter vsel_lo dc = 0", f"alter vsel_mid dc = {vdd}", "op", "let level_mid = v(vtune)",
              "print level_mid",
              f"alter vsel_mid dc = 0", f"alter vsel_hi dc = {vdd}", "op", "let level_hi = v(vtune)",
              "print level_hi", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels_from_log(log_text):
    """v_lo, v_mid and v_hi from the level run, rounded as the ring bench's sweep points are."""
    values = ngspice.printed(log_text, ["level_lo", "level_mid", "level_hi"])
    levels = tuple(round(values[name], 4) for name in ("level_lo", "level_mid", "level_hi"))
    low, high = ring_bench.LEVEL_WINDOW
    if not (low < levels[0] < levels[1] < levels[2] < high) or levels[2] - levels[0] < 0.02:
        raise BenchError(f"preset levels {levels} V are not a lock range")
    return levels


def preset_levels(folder, vdd):
    log_text, _ = ngspice.run(level_deck(vdd), folder, "levels", timeout_minutes=5)
    return levels_from_log(log_text)


# band frequencies at the three levels

def lower_bounds(index, bands, passives):
    """Frequencies under each band's curve at level index (0 v_lo, 1 v_mid, 2 v_hi), before anything
    is measured. passives is res_scale * cap_scale."""
    ratios = np.array([ring_bench.band_guess(1.0, band) for band in bands])
    return LOWER_BOUND * LEVEL_RISE[index] / passives * ratios


def scaled_guesses(band0, bands):
    """Frequencies a little under each band's curve, from band 0's measured frequency at the level.
    The bank's node capacitance ratio is taken low, so these stay under the curve."""
    ratios = np.array([ring_bench.band_guess(1.0, band) for band in bands])
    return GUESS_SHARE * band0 * ratios


def band_windows(guesses, stretch=1.0):
    """(begin, end) of each band's measured periods. The first waits for the ring to start, the
    others for a few periods after the band switch."""
    windows = []
    end = 0.0
    for index, guess in enumerate(guesses):
        settle = FIRST_SETTLE if index == 0 else SETTLE_PERIODS / guess
        begin = end + stretch * settle
        end = begin + stretch * (MEASURED_PERIODS + 1) / guess
        windows.append((begin, end))
    return windows


def band_bits(bands, windows, vdd):
    """Sources of the three bank bits that step through the bands, each switched at the end of the
    previous band's window."""
    lines = []
    for bit in range(3):
        levels = [vdd if (band >> bit) & 1 else 0.0 for band in bands]
        points = [(0.0, levels[0])]
        for index in range(1, len(bands)):
            if levels[index] != levels[index - 1]:
                edge = windows[index - 1][1]
                points += [(edge, levels[index - 1]), (edge + REF_EDGE, levels[index])]
        lines.append(f"vb{bit} b{bit} 0 {pwl(points)}")
    return lines


def scan_deck(vdd, level, bands, windows, step, tag):
    """The ring bench's deck at one vtune level, with the bank stepped through the bands."""
    text = ring_bench.deck(vdd, bands[0], [level] * len(bands), windows, step, tag)
    fixed = [f"vb{bit} b{bit} 0 {vdd if (bands[0] >> bit) & 1 else 0}" for bit in range(3)]
    lines = text.split("\n")
    places = [lines.index(line) if line in lines else None for line in fixed]
    if None in places:
        raise BenchError("the ring bench's deck no longer holds its three bank sources")
    for place, line in zip(places, band_bits(bands, windows, vdd)):
        lines[place] = line
    return "\n".join(lines)


def window_frequencies(t, difference, windows):
    """Frequency over the last periods of each window, which must have settled."""
    if t[-1] < windows[-1][1] - 1e-12:
        raise BenchError(f"the run stops at {t[-1] * 1e9:.3f} ns, before its last window")
    values = []
    for begin, end in windows:
        inside = (t >= begin) & (t <= end)
        try:
            values.append(tuning.steady_frequency(t[inside], difference[inside], MEASURED_PERIODS))
        except ValueError as error:
            raise ValueError(f"window {begin * 1e9:.2f} to {end * 1e9:.2f} ns: {error}") from None
    return values


def run_scan(folder, vdd, level, bands, guesses, top, tag):
    """Frequency of each band at one level, from one transient, rerun with a shorter step after an
    abort and with longer windows when a window has not settled."""
    step = min(1 / (STEPS_PER_PERIOD * top), STEP_CAP)
    stretch = 1.0
    for attempt in range(4):
        windows = band_windows(guesses, stretch)
        name = f"{tag}_try{attempt}"
        log_text = ring_bench.ngspice_run(scan_deck(vdd, level, bands, windows, step, name), folder, name,
                                          ngspice.BACKGROUND)
        if ring_bench.aborted(log_text):
            print(f"  {name}: transient aborted, rerun with two thirds of the step", flush=True)
            step *= 2 / 3
            continue
        waves = measure.read_raw(Path(folder) / f"{name}.raw", ["v(o3p)", "v(o3n)"])
        try:
            return window_frequencies(waves["time"], waves["v(o3p)"] - waves["v(o3n)"], windows)
        except (ValueError, BenchError) as error:
            print(f"  {name}: not settled ({error}), rerun with longer windows", flush=True)
            stretch *= 1.6
    raise BenchError(f"{tag}: no settled result after four runs")


def level_frequencies(folder, vdd, level, index, passives):
    """Every band at one level, the fast bands from lower bounds and then the slow ones from band 0."""
    fast, slow = FAST_BANDS, [band for band in range(BANDS) if band not in FAST_BANDS]
    bounds = lower_bounds(index, fast, passives)
    found = run_scan(folder, vdd, level, fast, bounds, bounds[0] / LOWER_SHARE, f"level{index}_fast")
    guesses = scaled_guesses(found[0], slow)
    found += run_scan(folder, vdd, level, slow, guesses, guesses[0] / GUESS_SHARE, f"level{index}_slow")
    print(f"  vtune {level:.4f} V: " + " ".join(f"{value / 1e9:.4f}" for value in found) + " GHz", flush=True)
    return found


def band_frequencies(folder, vdd, levels, passives):
    """Frequency of every band at v_lo, v_mid and v_hi, as rows (f at v_lo, f at v_mid, f at v_hi)."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        columns = list(pool.map(lambda item: level_frequencies(folder, vdd, item[1], item[0], passives),
                                enumerate(levels)))
    return [tuple(float(column[band]) for column in columns) for band in range(BANDS)]


# pump current by code

def pump_deck(vdd, code, vctrl):
    bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))

    # up and dn together from 0.5 to 1.7 ns, dn alone from 2.6 to 3.6 ns
    def drive(name, spans, inverted):
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        points = [(0.0, low)]
        for begin, end in spans:
            points += [(begin, low), (begin + REF_EDGE, high), (end, high), (end + REF_EDGE, low)]
        return f"V{name} {name}_drive 0 {pwl(points)}"

    up_spans = [(0.5e-9, 1.7e-9)]
    dn_spans = [(0.5e-9, 1.7e-9), (2.6e-9, 3.6e-9)]
    lines = [
        "* model bench pump current",
        ngspice.header_and_netlist(),
        f"vdd vdd 0 {vdd}",
        drive("up", up_spans, False), drive("upb", up_spans, True),
        drive("dn", dn_spans, False), drive("dnb", dn_spans, True),
    ]
    for name in ("up", "upb", "dn", "dnb"):
        lines += [f"R{name} {name}_drive {name} {SOURCE_OHMS}", f"Cw_{name} {name} 0 {{4*wire_cap}}"]
    lines += [
        "Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias",
        "Nib_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=2 $ the V-to-I's input diode",
        f"Vctrl vctrl 0 {vctrl:.5f}",
        f"Xcp vdd 0 up upb dn dnb {bits} vdd ib_cp vctrl ib_pre chargepump",
        "Vpre ib_pre vdd 0",
        "Cw_ib_cp ib_cp 0 {4*wire_cap}",
        f".tran 1p {PUMP_STOP:.3g} 0 {PUMP_STEP:.3g}",
        ".meas tran both avg i(vctrl) from=0.9n to=1.7n",
        ".meas tran down avg i(vctrl) from=3n to=3.6n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_from_log(log_text):
    """Up and down current from the run's two averages of the current into the vctrl source."""
    values = ngspice.printed(log_text, ["both", "down"])
    down = -values["down"]
    up = down + values["both"]
    if not (1e-6 < down < 1e-3 and 1e-6 < up < 1e-3):
        raise BenchError(f"pump currents up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA out of range")
    return up, down


def pump_currents(folder, vdd, vctrl):
    def one(code):
        log_text, _ = ngspice.run(pump_deck(vdd, code, vctrl), folder, f"pump_code{code}", timeout_minutes=5,
                                  niceness=ngspice.BACKGROUND)
        up, down = pump_from_log(log_text)
        print(f"  pump code {code}: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA at {vctrl:.4f} V", flush=True)
        return up, down

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pairs = list(pool.map(one, range(model_params.CODES)))
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


# PFD reset delay

def pfd_deck(vdd):
    edges = [PFD_START + cycle * PFD_PERIOD for cycle in range(PFD_CYCLES)]
    stop = edges[-1] + PFD_PERIOD
    lines = [
        "* model bench pfd reset",
        ngspice.header_and_netlist(),
        # Ramp the supply with en low, because the operating point with en high has no stable solution
        f"Vdd vdd 0 PWL(0 0 0.3n {vdd})",
        f"Ven en 0 PWL(0 0 0.5n 0 0.52n {vdd})",
        f"Vref ref_source 0 {pwl(clock_points(edges, vdd, PFD_PERIOD))}",
        f"Vdiv div_source 0 {pwl(clock_points(edges, vdd, PFD_PERIOD))}",
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Rdiv div_source div {SOURCE_OHMS}",
        "Cw_ref ref 0 {10*wire_cap}",
        "Cw_div div 0 {10*wire_cap}",
        "Xpfd vdd 0 ref div en up upb dn dnb pfd",
        "Cw_up up 0 {4*wire_cap}",
        "Cw_upb upb 0 {4*wire_cap}",
        "Cw_dn dn 0 {4*wire_cap}",
        "Cw_dnb dnb 0 {4*wire_cap}",
        # The pump is the detector's load, on its own supply at its operating point from the start
        f"Vdd_pump vdd_pump 0 {vdd}",
        "Xbias vdd_pump 0 vdd_pump vdd_pump ib_cp vswing bias",
        "Xpump vdd_pump 0 up upb dn dnb vdd_pump vdd_pump vdd_pump vdd_pump ib_cp vctrl vdd_pump chargepump",
        "Xfilter vctrl 0 loopfilter",
        "Cw_vctrl vctrl 0 {4*wire_cap}",
        "Cw_ib_cp ib_cp 0 {4*wire_cap}",
        ".ic v(vctrl)=0.3 v(xfilter.mid)=0.3 v(xpump.dummy)=0.3 v(xpump.smooth)=0.3",
        ".save v(ref) v(up) v(dn)",
        f".tran 1p {stop:.4g} 0 {PFD_STEP:.3g}",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges


def reset_delay_from(t, up, dn, edges, vdd, period=PFD_PERIOD):
    """Median width of the up and dn pulses that the aligned edges start, at half supply."""
    widths = []
    for wave, label in ((up, "up"), (dn, "dn")):
        rises = measure.crossings(t, wave, vdd / 2, "rise")
        falls = measure.crossings(t, wave, vdd / 2, "fall")
        for edge in edges:
            rise = rises[(rises > edge) & (rises < edge + period / 4)]
            if rise.size != 1:
                raise BenchError(f"{label} rises {rise.size} times after the edge at {edge * 1e9:.2f} ns, not once")
            fall = falls[falls > rise[0]]
            if fall.size == 0 or fall[0] > edge + period / 4:
                raise BenchError(f"{label} does not fall within a quarter period of the edge at {edge * 1e9:.2f} ns")
            widths.append(float(fall[0] - rise[0]))
    delay = float(np.median(widths))
    if not 5e-12 < delay < 500e-12:
        raise BenchError(f"reset pulse of {delay * 1e12:.1f} ps is no PFD reset")
    return delay


def pfd_reset_delay(folder, vdd):
    text, edges = pfd_deck(vdd)
    _, raw = ngspice.run(text, folder, "pfd_reset", timeout_minutes=5, niceness=ngspice.BACKGROUND)
    waves = measure.read_raw(raw, ["v(up)", "v(dn)"])
    # Skip the first edge, whose flops start from the supply ramp
    return reset_delay_from(waves["time"], waves["v(up)"], waves["v(dn)"], edges[1:], vdd)


# divider delay

def divider_deck(vdd):
    period = REF_PERIOD / DIVIDER_N
    code = DIVIDER_N - 8
    edges = np.arange(0.2e-9, DIVIDER_STOP, period)
    lines = [
        "* model bench divider delay",
        ngspice.header_and_netlist(),
        f".include {ROOT}/spice/divider.sp",
        ".options chgtol=1e-16 rshunt=1e9",
        f"vdd vdd 0 {vdd}",
        f"vclk clk_source 0 {pwl(clock_points(edges, vdd, period, 15e-12))}",
        f"Rclk clk_source clk {SOURCE_OHMS}",
        f"vrst rst 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)",
        *[f"vp{bit} p{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(3)],
        "Xdiv vdd 0 clk rst p0 p1 p2 clk_div divider",
        "Cw_clk clk 0 {4*wire_cap}",
        "Cmacro_clk_div clk_div 0 {10*wire_cap}",
        # The PFD's divided input is the divider's load
        "Xpfd vdd 0 0 clk_div 0 up upb dn dnb pfd",
        ".save v(clk) v(clk_div)",
        f".tran 1p {DIVIDER_STOP:.4g} 0 {DIVIDER_STEP:.3g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_delay(folder, vdd):
    _, raw = ngspice.run(divider_deck(vdd), folder, "divider_delay", timeout_minutes=5, niceness=ngspice.BACKGROUND)
    waves = measure.read_raw(raw, ["v(clk)", "v(clk_div)"])
    delay, _ = divider_timing(waves["time"], waves["v(clk)"], waves["v(clk_div)"], vdd, skip=DIVIDER_SKIP)
    return delay


# loop filter from the netlist

def corner_filter(netlist_text, res_scale, cap_scale):
    values = loopgain.read_filter(netlist_text)
    return values.r1 * res_scale, values.c1 * cap_scale, values.c2 * cap_scale


# model parameters

def build_params(corner, vdd, run, levels, bands, pump, filter_values, divider, reset):
    up, down = pump
    r1, c1, c2 = filter_values
    notes = {
        "source": "transistor runs of the blocks at the corner",
        "pump": f"mean of each code's current over the pulse, vctrl held at v_mid ({levels[1]:.4f} V)",
        "divider": f"clock edge to divided edge at N = {DIVIDER_N}, {DIVIDER_N * F_REF / 1e9:.2f} GHz",
        "reset": "width of up and dn at half supply with both inputs on the same edge",
    }
    return model_params.ModelParams(corner=corner, vdd=vdd, run=run, levels=tuple(levels), bands=list(bands),
                                    pump_up=list(up), pump_down=list(down), r1=r1, c1=c1, c2=c2,
                                    divider_delay=divider, reset_delay=reset, notes=notes)


# loop at each lock point

def bracketing(params, n):
    """Bands whose v_lo and v_hi frequencies lie on both sides of N * f_ref."""
    target = n * F_REF
    return [band for band, row in enumerate(params.bands) if row[0] < target < row[2]]


def lock_voltage(params, band, target):
    """vtune at which the band's parabola gives the target, inside the lock range."""
    v_lo, _, v_hi = params.levels
    low, high = params.frequency(band, v_lo) - target, params.frequency(band, v_hi) - target
    if not low < 0 < high:
        raise BenchError(f"band {band} does not reach {target / 1e9:.3f} GHz between v_lo and v_hi")
    return brentq(lambda v: params.frequency(band, v) - target, v_lo, v_hi, xtol=1e-9)


def pump_current(params, code):
    """Loop gain current of a code: the mean of up and down, which a small phase error sees alike."""
    return 0.5 * (params.pump_up[code] + params.pump_down[code])


def loop_at(params, n, band, code, delay=None, scale=1.0):
    v_lock = lock_voltage(params, band, n * F_REF)
    loop = loopgain.Loop(icp=scale * pump_current(params, code), r1=params.r1, c1=params.c1, c2=params.c2,
                         kvco=params.gain(band, v_lock), n=n, f_ref=F_REF, delay=delay)
    return v_lock, loop


def count_pairs(params):
    """(N, band, count at v_lo, count at v_hi) of every bracketing band, as the controller would count."""
    pairs = []
    for n in N_RANGE:
        for band in bracketing(params, n):
            low, high = (calibration.count_edges(params.bands[band][index], n, calibration.PUMP_WINDOW)
                         for index in (0, 2))
            pairs.append((n, band, low, high))
    return pairs


def loop_rows(params, pairs, decisions):
    """One row per pair with the logic's verdict and code, and the loop's -3 dB frequency and margin
    where the band is accepted."""
    if len(decisions) != len(pairs):
        raise BenchError(f"{len(decisions)} decisions for {len(pairs)} count pairs")
    rows = []
    for (n, band, low, high), (verdict, code, clamped) in zip(pairs, decisions):
        row = {"n": n, "band": band, "count_lo": low, "count_hi": high, "verdict": verdict, "code": code,
               "clamped": clamped, "v_lock": math.nan, "kvco": math.nan, "icp": math.nan, "f3db": math.nan,
               "phase_margin": math.nan}
        if verdict == 0:
            v_lock, loop = loop_at(params, n, band, code)
            row.update(v_lock=v_lock, kvco=loop.kvco, icp=loop.icp, f3db=loop.f3db(),
                       phase_margin=loop.phase_margin())
        rows.append(row)
    return rows


def worst(rows):
    """Least and greatest bandwidth and least margin over the accepted rows, with the row of each."""
    accepted = [row for row in rows if row["verdict"] == 0]
    if not accepted:
        raise BenchError("no band is accepted at any N")
    missing = sorted(set(N_RANGE) - {row["n"] for row in accepted})
    if missing:
        raise BenchError(f"no band is accepted at N = {', '.join(str(n) for n in missing)}")
    for row in accepted:
        if not (math.isfinite(row["f3db"]) and math.isfinite(row["phase_margin"])):
            raise BenchError(f"N = {row['n']}, band {row['band']}: the loop gives no bandwidth or margin")
    return {
        "bw_min": min(accepted, key=lambda row: row["f3db"]),
        "bw_max": max(accepted, key=lambda row: row["f3db"]),
        "pm_min": min(accepted, key=lambda row: row["phase_margin"]),
    }


def spread_extremes(params, rows, three_sigma):
    """Least bandwidth with every accepted pair's current times 1 - three_sigma and greatest with
    1 + three_sigma, each with its row, the code held."""
    if isinstance(three_sigma, bool) or not isinstance(three_sigma, (int, float)) \
            or not math.isfinite(three_sigma) or not 0 < three_sigma < 1:
        raise BenchError(f"3 sigma of the pump current must lie between 0 and 1, not {three_sigma!r}")
    extremes = worst(rows)
    accepted = [row for row in rows if row["verdict"] == 0]
    low = [(loop_at(params, row["n"], row["band"], row["code"], scale=1 - three_sigma)[1].f3db(), index)
           for index, row in enumerate(accepted)]
    high = [(loop_at(params, row["n"], row["band"], row["code"], scale=1 + three_sigma)[1].f3db(), index)
            for index, row in enumerate(accepted)]
    least, greatest = min(low), max(high)
    if not extremes["bw_min"]["f3db"] > least[0] or not greatest[0] > extremes["bw_max"]["f3db"]:
        raise BenchError("the bandwidth does not follow the pump current")
    return {"bw_min_3sigma": (accepted[least[1]], least[0]), "bw_max_3sigma": (accepted[greatest[1]], greatest[0])}


def pump_three_sigma(folder, vdd, vctrl):
    """3 sigma of the calibrated pump current over the fixed seeds, and the code that gives it."""
    samples = pump_spread.seed_runs(Path(folder) / "pump_spread", vdd, vctrl, SPREAD_WORKERS)
    for code in pump_spread.CODES:
        sigma, upper = pump_spread.spread(samples, code)
        print(f"  pump current after calibration, code {code}: sigma {100 * sigma:.2f}%, upper bound "
              f"{100 * upper:.2f}%, 3 sigma {300 * upper:.1f}%", flush=True)
    return pump_spread.three_sigma(samples)


def write_table(path, rows):
    columns = ["n", "band", "count_lo", "count_hi", "verdict", "code", "clamped", "v_lock_v", "kvco_ghz_per_v",
               "icp_ua", "f3db_mhz", "phase_margin_deg"]
    with open(path, "w") as table:
        table.write(",".join(columns) + "\n")
        for row in rows:
            values = [row["n"], row["band"], row["count_lo"], row["count_hi"], row["verdict"], row["code"],
                      int(row["clamped"]), f"{row['v_lock']:.5f}", f"{row['kvco'] / 1e9:.4f}",
                      f"{row['icp'] * 1e6:.3f}", f"{row['f3db'] / 1e6:.4f}", f"{row['phase_margin']:.3f}"]
            table.write(",".join(str(value) for value in values) + "\n")


# pump calibration logic in Icarus

PUMPCAL_BENCH = icarus.BENCHES / "ctrl_pumpcal_tb.sv"
PUMPCAL_LINE = re.compile(r"^pair (\d+) (\d+) ([0-3]) ([0-7]) ([01])$")
PUMPCAL_END = re.compile(r"^done (\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at")


def read_pumpcal(lines, pairs):
    """(verdict, code, clamped) for each (count_lo, count_hi) pair, from the testbench's lines in order."""
    answers, done = [], None
    for line in (line.strip() for line in lines):
        if not line or FINISH_LINE.match(line):
            continue
        if PUMPCAL_END.match(line):
            done = int(line.split()[1])
        elif PUMPCAL_LINE.match(line):
            answers.append(PUMPCAL_LINE.match(line).groups())
        else:
            raise BenchError(f"unreadable testbench line {line!r}")
    if done is None:
        raise BenchError("the pump calibration testbench did not finish its list")
    if done != len(pairs) or len(answers) != len(pairs):
        raise BenchError(f"the testbench answered {len(answers)} of {len(pairs)} count pairs")
    decisions = []
    for answer, (low, high) in zip(answers, pairs):
        if (int(answer[0]), int(answer[1])) != (low, high):
            raise BenchError(f"the testbench answered {' '.join(answer)} for the pair {low}, {high}")
        decisions.append((int(answer[2]), int(answer[3]), answer[4] == "1"))
    return decisions


def pumpcal_decisions(pairs, folder, rtl=icarus.RTL):
    """Verdict, code and clamp flag of the controller's pump calibration RTL for each count pair."""
    if not pairs:
        raise BenchError("no count pairs to calibrate")
    for low, high in pairs:
        for value in (low, high):
            calibration.check_count(value)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "pumpcal_pairs.txt"
    listing.write_text("".join(f"{low} {high}\n" for low, high in pairs))
    try:
        lines = icarus.run([PUMPCAL_BENCH, Path(rtl) / "ctrl_pumpcal.sv"], "ctrl_pumpcal_tb", folder, "pumpcal",
                           [f"+pairs={listing}"])
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None
    return read_pumpcal(lines, pairs)


# jitter estimate at the lock point

JITTER_CORNER = "tt_0v70_25c"


def lock_case(params, rows, n=calibration.DESIGN_N):
    """Band that the calibration function takes at N and the code that the RTL gave it."""
    def count_mid(band):
        return calibration.count_edges(params.bands[band][1], n, calibration.BAND_WINDOW)

    def count_pump(band):
        return tuple(calibration.count_edges(params.bands[band][index], n, calibration.PUMP_WINDOW) for index in (0, 2))

    result = calibration.calibrate_counts(n, count_mid, count_pump)
    if result.band is None:
        raise BenchError(f"no band is calibrated at N = {n}")
    row = next((row for row in rows if row["n"] == n and row["band"] == result.band), None)
    if row is None or row["verdict"] != 0 or row["code"] != result.code:
        raise BenchError(f"N = {n}, band {result.band}: the RTL's verdict and code differ from the calibration function's")
    return result.band, row["code"]


def jitter_estimate(params, rows, folder, vdd, cpu):
    band, code = lock_case(params, rows)
    v_lock, loop = loop_at(params, calibration.DESIGN_N, band, code)
    print(f"jitter estimate at N = {calibration.DESIGN_N}, band {band}, code {code}, vtune {v_lock:.4f} V:", flush=True)
    start = ngspice.cpu_minutes()
    try:
        figures, parts = jitter_budget.estimate(Path(folder) / "jitter", vdd, band, code, v_lock, loop,
                                                params.reset_delay, pfd_deck(vdd), params.run, WORKERS)
    finally:
        cpu["jitter"] = ngspice.cpu_minutes() - start
    cpu.update({f"jitter_{label}": value for label, value in parts.items()})
    print_figures(figures)


# cold start on the model with the controller

COLD_N = (8, 12, 15)
# The precharge buffer's 3-sigma offset (tests/test_preset.py), alternating in sign, so that each
# cold start pulls in from the frequency error that the offset gives at CLOSE
PRECHARGE_SIGN = {8: 1, 12: -1, 15: 1}
# Each start runs 1 us past the limit, so a start that misses it still prints its time
COLD_STOP = 6e-6


def state_times(entries):
    """Time from each visited state's first entry to the next state's, up to LOCKED."""
    order = sorted(entries.items(), key=lambda item: item[1])
    spans = []
    for (name, start), (_, end) in zip(order, order[1:]):
        spans.append((name, end - start))
        if order[len(spans)][0] == "LOCKED":
            break
    return spans


def cold_starts(params, folder, numbers=COLD_N):
    """lock_us of each N, with the time of every state, from the controller in the behavioural loop."""
    from cupll import model_ctrl

    osdi = model_ctrl.compile_oscillator(Path(folder) / "cold")
    results = {}
    for n in numbers:
        offset = PRECHARGE_SIGN[n] * loopgain.PRECHARGE_OFFSET[params.corner]
        result = model_ctrl.cold_start(params, n, Path(folder) / f"cold_n{n}", osdi=osdi, stop=COLD_STOP,
                                       offset=offset)
        if result["lock_us"] is None:
            raise BenchError(f"N = {n}: the model did not lock and settle within {COLD_STOP * 1e6:g} us "
                             f"(lock flag {result['lock']}, settled {result['settled']})")
        spans = state_times(result["states"])
        print(f"  cold start N = {n}, precharge {offset * 1e3:+.1f} mV off v_mid: lock flag {result['lock'] * 1e6:.3f} us, phase within "
              f"{model_ctrl.SETTLE_BAND * 1e12:g} ps at {result['settled'] * 1e6:.3f} us, lock_us "
              f"{result['lock_us']:.3f}; " + ", ".join(f"{name} {span * 1e6:.3f}" for name, span in spans) + " us",
              flush=True)
        results[n] = result
    return results


# bench

def git_commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown commit"
    return result.stdout.strip() or "unknown commit"


def measure_blocks(corner, folder, vdd):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    res_scale, cap_scale = (float(os.environ[name]) for name in ("SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE"))
    cpu = {}

    def timed(label, job):
        start = ngspice.cpu_minutes()
        value = job()
        cpu[label] = ngspice.cpu_minutes() - start
        return value

    levels = timed("levels", lambda: preset_levels(folder, vdd))
    print(f"  preset levels {levels[0]:.4f}, {levels[1]:.4f} and {levels[2]:.4f} V", flush=True)
    bands = timed("bands", lambda: band_frequencies(folder, vdd, levels, res_scale * cap_scale))
    pump = timed("pump", lambda: pump_currents(folder, vdd, levels[1]))
    spread = timed("pump_spread", lambda: pump_three_sigma(folder, vdd, levels[1]))
    reset = timed("pfd", lambda: pfd_reset_delay(folder, vdd))
    print(f"  PFD reset pulse {reset * 1e12:.1f} ps", flush=True)
    divider = timed("divider", lambda: divider_delay(folder, vdd))
    print(f"  divider delay {divider * 1e12:.1f} ps", flush=True)
    filter_values = corner_filter(netlist, res_scale, cap_scale)
    print(f"  R1 {filter_values[0]:.1f} ohm, C1 {filter_values[1] * 1e12:.1f} pF, C2 {filter_values[2] * 1e12:.2f} pF",
          flush=True)
    run = f"signoff sim signoff/cupll.toml model --corner {corner} on {git_commit()}"
    params = build_params(corner, vdd, run, levels, bands, pump, filter_values, divider, reset)
    return params, spread, cpu


def print_rows(rows):
    print(f"{'N':>3} {'band':>4} {'c_lo':>5} {'c_hi':>5} {'verdict':>14} {'code':>5} {'K_VCO':>11} "
          f"{'I_cp':>9} {'f3db':>10} {'margin':>9}")
    for row in rows:
        verdict = VERDICTS[row["verdict"]]
        if row["verdict"] == 0:
            loop = (f"{row['kvco'] / 1e9:6.2f} GHz/V {row['icp'] * 1e6:6.1f} uA {row['f3db'] / 1e6:6.3f} MHz "
                    f"{row['phase_margin']:5.1f} deg")
        else:
            loop = ""
        print(f"{row['n']:3d} {row['band']:4d} {row['count_lo']:5d} {row['count_hi']:5d} {verdict:>14} "
              f"{row['code']:4d}{'*' if row['clamped'] else ' '} {loop}", flush=True)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    corner, folder = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_DIR")
    if corner not in CORNERS or not folder:
        raise BenchError(f"unknown corner {corner!r} or no SIGNOFF_DIR")
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model bench at {corner}: blocks measured on transistors", flush=True)

    # Measure the blocks and keep them as model parameters
    params, (three_sigma, spread_code), cpu = measure_blocks(corner, folder, vdd)
    (folder / "model_params.toml").write_text(model_params.dumps(params))

    # Calibrate every bracketing band with the controller's logic and close the loop there
    pairs = count_pairs(params)
    decisions = pumpcal_decisions([(low, high) for _, _, low, high in pairs], folder)
    rows = loop_rows(params, pairs, decisions)
    write_table(folder / TABLE_NAME, rows)
    print(f"every bracketing band, counts of {calibration.PUMP_WINDOW} cycles, code from ctrl_pumpcal.sv "
          "(* clamped):", flush=True)
    print_rows(rows)
    extremes = worst(rows)
    for label, row in extremes.items():
        print(f"  {label}: N {row['n']}, band {row['band']}, code {row['code']}", flush=True)

    # The same pairs with the pump current 3 sigma off, the code held
    spread = spread_extremes(params, rows, three_sigma)
    print(f"pump current after calibration {100 * three_sigma:.1f}% at 3 sigma (code {spread_code}, "
          f"{len(mismatch.SEEDS)} seeds):", flush=True)
    for label, (row, f3db) in spread.items():
        print(f"  {label}: N {row['n']}, band {row['band']}, code {row['code']}, {f3db / 1e6:.3f} MHz", flush=True)

    print_figures({
        "bw_min_mhz": extremes["bw_min"]["f3db"] / 1e6,
        "bw_max_mhz": extremes["bw_max"]["f3db"] / 1e6,
        "pump_3sigma_pct": 100 * three_sigma,
        "bw_min_3sigma_mhz": spread["bw_min_3sigma"][1] / 1e6,
        "bw_max_3sigma_mhz": spread["bw_max_3sigma"][1] / 1e6,
        "pm_min_deg": extremes["pm_min"]["phase_margin"],
        "pfd_reset_ps": params.reset_delay * 1e12,
        "divider_delay_ps": params.divider_delay * 1e12,
    })

    # Estimate the jitter at typical only
    if corner == JITTER_CORNER:
        jitter_estimate(params, rows, folder, vdd, cpu)

    # Start from power-up on the model with the controller, with the CPU printed even if a start fails
    start = ngspice.cpu_minutes()
    try:
        starts = cold_starts(params, folder)
    finally:
        cpu["cold_start"] = ngspice.cpu_minutes() - start
        print_figures({**{f"cpu_{label}_minutes": value for label, value in cpu.items()},
                       "cpu_minutes": ngspice.cpu_minutes()})
    slowest = max(starts, key=lambda n: starts[n]["lock_us"])
    print_figures({"lock_us": starts[slowest]["lock_us"], "lock_n": slowest})


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
