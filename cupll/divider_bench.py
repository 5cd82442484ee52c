# divider bench

import math
import os
import sys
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
SKIPPED = 2
COUNTED = 2
MIN_PULSE_SHARE = 0.3
# Windows are sized for a ring this much slower than the one measured in the short first run
RING_MARGIN = 0.95
PROBE_STOP = 3e-9
# The run takes about 9 CPU minutes; the limit leaves room for a CI that shares its cores.
RUN_MINUTES = 80
# Solve the operating point at 0.30 V and ramp vtune to the top, because at ff, -40 C Newton
# finds no operating point with vtune at 0.36 V.
OP_VTUNE = 0.30
RAMP_START = 0.2e-9
RAMP_END = 0.5e-9
# Divisors after which the divider goes through reset, the others change on the fly
RESET_AFTER = (11, 15)
EDGE = 20e-12
STEP = 1.5e-12
SAVED = ["v(clk)", "v(clk_div)", "v(rst)", "i(vdiv)"]


def control_bits(divisor):
    code = divisor - 8
    return [(code >> bit) & 1 for bit in range(3)]


def schedule(ring_frequency):
    """Windows (divisor, start, stop, starts after a release) and the reset request times."""
    windows = []
    requests = []
    start = REF_PERIOD
    released = True
    for divisor in DIVISORS:
        stop = start + (SKIPPED + COUNTED + 1) * divisor / (RING_MARGIN * ring_frequency)
        windows.append((divisor, start, stop, released))
        released = divisor in RESET_AFTER
        if released:
            # Launch within a divided period, change the divisor, release on a later reference edge
            release = math.ceil((stop + 3e-9) / REF_PERIOD) * REF_PERIOD
            requests.append((stop, release))
            start = release
        else:
            start = stop
    return windows, requests


def pwl(points, vdd):
    text = " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)
    return f"pwl({text})"


def control_sources(windows, requests, vdd):
    # Hold the reset from the start and drop the request before the first reference edge
    request = [(0, 1), (REF_PERIOD - 1e-9, 1), (REF_PERIOD - 1e-9 + EDGE, 0)]
    for entry, release in requests:
        request += [(entry, 0), (entry + EDGE, 1)]
        if release < requests[-1][1]:
            request += [(release - 1e-9, 1), (release - 1e-9 + EDGE, 0)]
    bits = [[(0, value)] for value in control_bits(windows[0][0])]
    for (_, _, stop, _), (divisor, start, _, after_reset) in zip(windows, windows[1:]):
        change = start - 1.5e-9 if after_reset else stop
        for bit, value in enumerate(control_bits(divisor)):
            previous = bits[bit][-1][1]
            bits[bit] += [(change, previous), (change + EDGE, value)]
    lines = [f"vreq req 0 {pwl(request, vdd)}"]
    for bit in range(3):
        lines.append(f"vp{bit} p{bit} 0 {pwl(bits[bit], vdd)}")
    return lines


def deck(corner, vdd, top, windows, requests, raw_name, stop=None):
    stop = stop or requests[-1][0] + REF_PERIOD
    lines = [
        f"* divider bench {corner}",
        ngspice.header_and_netlist(),
        *[f".include {path}" for path in PARENTS],
        "* A shunt conductance lets the operating point converge at -40 C, where stacked nodes float.",
        ".options chgtol=1e-16 rshunt=1e9",
        "",
        "* oscillator at band 0, vtune at the top of the V-to-I range",
        f"vosc vosc 0 {vdd}",
        f"vdiv vdiv 0 {vdd}",
        f"vt vtune 0 pwl(0 {OP_VTUNE} {RAMP_START:.3g} {OP_VTUNE} {RAMP_END:.3g} {top})",
        "Xbias vosc 0 vosc ib ib_pre ib_cp vswing bias",
        "vpre ib_pre vosc 0",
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
        f"vref ref 0 pulse(0 {vdd} {REF_PERIOD} 20p 20p {REF_PERIOD / 2 - EDGE} {REF_PERIOD})",
        *control_sources(windows, requests, vdd),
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


def evaluate(data, vdd, windows, requests):
    t = data["time"]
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
    print(f"ring at {1e-9 / clock_period:.3f} GHz into the divider")

    # Every request must launch the reset on a falling clk_div edge
    total = 0
    for request, _ in requests:
        launched = entered[(entered > request) & (entered < request + REF_PERIOD)]
        if launched.size == 0:
            print(f"  reset requested at {request * 1e9:.3f} ns never launched")
            total += 1
        elif np.interp(launched[0], t, data["v(clk_div)"]) > level:
            print(f"  reset entered at {launched[0] * 1e9:.3f} ns while clk_div was high")
            total += 1

    # Windows run from a release or a divisor change to the next change or reset entry
    shortest = math.inf
    for divisor, start, stop, after_reset in windows:
        if after_reset:
            found = released[released > start - REF_PERIOD / 2]
            start = found[0] if found.size else start
        later = entered[(entered > start) & (entered < stop + REF_PERIOD)]
        if later.size:
            stop = later[0] if divisor in RESET_AFTER else min(stop, later[0])
        counts, errors, pulse = judge(divisor, clock_rises, divided_rises, divided_falls,
                                      (start, stop), clock_period, after_reset)
        total += errors
        shortest = min(shortest, pulse)
        listed = " ".join(str(count) for count in counts)
        print(f"  N {divisor}: counted {listed}, shortest pulse {pulse * 1e12:.1f} ps, {errors} errors")
    return total, shortest


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner not in CORNERS or not folder:
        raise SystemExit(f"divider bench: unknown corner {corner!r} or no SIGNOFF_DIR")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Take the top of the sweep from the preset's v_hi, as the ring bench does
    v_lo, v_hi = preset_levels(folder, vdd)
    top = sweep_top(v_hi)
    print(f"divider bench at {corner}: preset levels {v_lo} and {v_hi} V, vtune to {top} V")

    # Measure the ring in a short run held in reset
    print(f"divider bench at {corner}: ring frequency first")
    windows, requests = schedule(6e9)
    _, raw_path = ngspice.run(deck(corner, vdd, top, windows, requests, "probe.raw", PROBE_STOP), folder, "probe",
                              timeout_minutes=RUN_MINUTES)
    probe = read_raw(raw_path, SAVED)
    rises = crossings(probe["time"], probe["v(clk)"], vdd / 2, "rise")
    rises = rises[rises > PROBE_STOP / 2]
    if rises.size < 4:
        raise ValueError("the ring did not start within the first run")
    ring_frequency = 1 / float(np.median(np.diff(rises)))

    windows, requests = schedule(ring_frequency)
    stop = requests[-1][0] + REF_PERIOD
    print(f"ring near {ring_frequency / 1e9:.2f} GHz, N 8 to 15 in one run of {stop * 1e9:.0f} ns")

    # Count every divisor and pass through reset twice
    _, raw_path = ngspice.run(deck(corner, vdd, top, windows, requests, "divider.raw"), folder, "divider",
                              timeout_minutes=RUN_MINUTES)
    data = read_raw(raw_path, SAVED)
    miscounts, shortest = evaluate(data, vdd, windows, requests)
    t = data["time"]
    power = average_power(t, data["i(vdiv)"], vdd, REF_PERIOD, windows[-1][2])
    print(f"buffer and divider power {power * 1e6:.0f} uW")
    print(f"miscounts = {miscounts}")
    print(f"min_pulse_ps = {shortest * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
