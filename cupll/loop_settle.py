# loop settling and step model

import csv
import resource
import sys
from pathlib import Path

import numpy as np

from cupll import measure, ngspice, ring_bench
from cupll.loop_constants import (DIVIDE, REF_EDGE, REF_PERIOD, ROOT, STEP, STEP_CYCLES, TARGET, reference_edges,
                                  reference_pwl)

# oscillator fit
FIT_POINTS = 4
FIT_LIMIT_PCT = 0.5
GUESS_SHARE = 0.9

# divider delay run
DIVIDER_EDGE = 15e-12
DIVIDER_SKIP = 3e-9
DIVIDER_STOP = DIVIDER_SKIP + 2.1 * REF_PERIOD
# The reset release aborts the transient at ff, -40 C with 5 ps steps, so the step is the divider bench's.
DIVIDER_STEP = 1.5e-12

# settling run
RELEASE = 10e-9
FIRST_REF = RELEASE + 1.5e-9
# The oscillator is placed from the reference source, whose edge reaches half supply about 10 ps
# later, so the measured start error comes to at least 220 ps.
INITIAL_LAG = 230e-12
SETTLE_BAND = 2e-12
HOLD_CYCLES = 32
MIN_STOP = 0.4e-6
MODEL_MARGIN = 1.1
STOP_LIMIT = 4.8e-6
MODEL_STOP = 1.2e-6
MAX_STEP = 100e-12
NO_APPROACH = 1000000

# The transistor PFD and the release abort the transient ("timestep too small") when a step of
# 8 ps or more meets their edges, so the oscillator model holds 4 ps steps around each of them.
# At ff, -40 C a PFD reset in lock still aborted at 4 ps, after 735 ns of a 1.1 us run.
EDGE_STEP = 4e-12
EDGE_STEPS = {"ff_0v735_m40c": 2e-12}
FALL_WINDOW = 40e-12
EDGE_WINDOW = 100e-12
# At ff, -40 C the run with these windows and timers that skip their approach stopped 155 ns after
# the release, so ff keeps the longer windows and the approach on every timer.
CAREFUL_CORNERS = {"ff_0v735_m40c": (150e-12, 60e-12)}
EDGE_LEAD = 10e-12
RELEASE_TIMER = 1e6
RELEASE_WINDOW = 1e-9
RELEASE_STEP = 4e-12

# The oscillator's rising crossing is approached down to this step, which bounds the error of
# the divided edge.
CROSSING_STEP = 50e-15

# step model
LOCK_CYCLES = 10
# The fitted model runs on to 25 cycles after its step, past the peak of its overshoot.
MODEL_STEP_CYCLES = 25
BRIDGE_DELAY = 2e-12
BRIDGE_RAMP = 2e-12
RESET_DELAY = 45e-12

SETTLE_SAVES = ["v(ref_clk)", "v(clk_div)", "v(vctrl)", "v(vtune)"]


def fit_curve(vtune, freq, limit_pct=FIT_LIMIT_PCT):
    """Tuning curve about the middle of the points, linear unless that misses a point by more than limit_pct."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.size != freq.size or vtune.size < 4:
        raise ValueError("the fit needs at least four (vtune, frequency) pairs")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise ValueError("the tuning points must be finite with positive frequencies")
    center = float(np.mean(vtune))
    for order in (1, 2):
        coefficients = np.polyfit(vtune - center, freq, order)
        error = float(np.max(np.abs(np.polyval(coefficients, vtune - center) / freq - 1)) * 100)
        if error <= limit_pct:
            break
    coefficients = list(coefficients[::-1]) + [0.0] * (3 - len(coefficients))
    return {"f0": coefficients[0], "kvco": coefficients[1], "kvco2": coefficients[2], "v0": center,
            "order": order, "error_pct": error}


def fitted_frequency(fit, vtune):
    offset = np.asarray(vtune, dtype=float) - fit["v0"]
    return fit["f0"] + fit["kvco"] * offset + fit["kvco2"] * offset**2


def lock_voltage(fit, target=TARGET):
    """vtune at which the fitted curve gives the target, on the rising branch nearest v0."""
    a, b, c = fit["kvco2"], fit["kvco"], fit["f0"] - target
    if abs(a) < 1e-9 * abs(b):
        return fit["v0"] - c / b
    roots = np.roots([a, b, c])
    roots = roots[np.isreal(roots)].real
    rising = roots[b + 2 * a * roots > 0]
    if rising.size == 0:
        raise ValueError("the fitted curve never reaches the target")
    return fit["v0"] + float(rising[np.argmin(np.abs(rising))])


def fit_guesses(points, ends=None):
    """Frequency guesses that size the fit run's windows, from calibration's (v_lo, v_hi) frequencies.

    Each guess stays below both GUESS_SHARE of the straight line between the ends and 0.8 of the
    target, so that every window holds its periods and the run keeps its step.
    """
    ceiling = 0.8 * TARGET
    if ends is None:
        return [ceiling] * len(points)
    low, high = (float(value) for value in ends)
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise ValueError(f"calibration frequencies {ends!r} are not a rising pair")
    line = np.interp(points, [points[0], points[-1]], [low, high])
    return [float(value) for value in np.minimum(GUESS_SHARE * line, ceiling)]


def fit_oscillator(folder, corner, vdd, band, ends=None, levels=None):
    v_lo, v_hi = levels or ring_bench.preset_levels(folder, vdd)
    points = [float(value) for value in np.round(np.linspace(v_lo, v_hi, FIT_POINTS), 4)]
    guesses = fit_guesses(points, ends)
    results = ring_bench.run_band(folder, vdd, band, points, guesses, "fit", buffers=True)
    freq = np.array([result[0] for result in results])
    print("  ring, band {}: ".format(band) + " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(points, freq)),
          flush=True)
    return points, freq, fit_curve(points, freq)


def divider_deck(vdd, raw_name):
    period = 1 / TARGET
    code = DIVIDE - 8
    lines = [
        "* divider delay",
        ngspice.header_and_netlist(),
        f".include {ROOT}/spice/divider.sp",
        ".options chgtol=1e-16 rshunt=1e9",
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} 0.2n {DIVIDER_EDGE:.3g} {DIVIDER_EDGE:.3g} "
        f"{period / 2 - DIVIDER_EDGE:.6g} {period:.6g})",
        f"vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        *[f"vp{bit} p{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(3)],
        "Xdiv vdd 0 clk rst p0 p1 p2 clk_div divider",
        "Cw_clk clk 0 {4*wire_cap}",
        "Cmacro_clk_div clk_div 0 {10*wire_cap}",
        ".control",
        "save v(clk) v(clk_div)",
        f"tran 1p {DIVIDER_STOP:.4g} 0 {DIVIDER_STEP:.3g}",
        f"write {raw_name}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_timing(t, clock, divided, vdd, skip=DIVIDER_SKIP):
    """Delay from the clock edge that launches each divided edge, and the divided 20-80% rise time."""
    clock_rises = measure.crossings(t, clock, vdd / 2, "rise")
    rises = measure.crossings(t, divided, vdd / 2, "rise")
    rises = rises[rises > skip]
    if rises.size < 2:
        raise ValueError("too few divided edges for the delay")
    counts = np.round(np.diff(rises) * TARGET).astype(int)
    if np.any(counts != DIVIDE):
        raise ValueError(f"divided periods of {counts.tolist()} clock cycles, not {DIVIDE}")
    behind = np.searchsorted(clock_rises, rises) - 1
    if np.any(behind < 0):
        raise ValueError("a divided edge comes before every clock edge")
    delay = float(np.median(rises - clock_rises[behind]))
    low = measure.crossings(t, divided, 0.2 * vdd, "rise")
    high = measure.crossings(t, divided, 0.8 * vdd, "rise")
    low, high = low[low > skip], high[high > skip]
    count = min(low.size, high.size)
    if count == 0:
        raise ValueError("no complete divided rising edge")
    rise = float(np.median(high[:count] - low[:count]))
    return delay, rise


def divider_delay(folder, vdd):
    _, raw = ngspice.run(divider_deck(vdd, "divider_delay.raw"), folder, "divider_delay", timeout_minutes=5)
    waves = measure.read_raw(raw, ["v(clk)", "v(clk_div)"])
    return divider_timing(waves["time"], waves["v(clk)"], waves["v(clk_div)"], vdd)


def pump_deck(vdd, code, vctrl):
    bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))
    return f"""* pump current at the lock voltage
{ngspice.header_and_netlist()}
vdd vdd 0 {vdd}
Vup up_drive 0 PWL(0 0 0.5n 0 0.52n {vdd} 1.7n {vdd} 1.72n 0 2n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0)
Vupb upb_drive 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0 1.7n 0 1.72n {vdd} 2n {vdd} 2.02n 0 2.3n 0 2.32n {vdd})
Vdn dn_drive 0 PWL(0 0 0.5n 0 0.52n {vdd} 1.7n {vdd} 1.72n 0 2.6n 0 2.62n {vdd} 3.6n {vdd} 3.62n 0)
Vdnb dnb_drive 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0 1.7n 0 1.72n {vdd} 2.6n {vdd} 2.62n 0 3.6n 0 3.62n {vdd})
Rup up_drive up 100
Rupb upb_drive upb 100
Rdn dn_drive dn 100
Rdnb dnb_drive dnb 100
Cw_up up 0 {{4*wire_cap}}
Cw_upb upb 0 {{4*wire_cap}}
Cw_dn dn 0 {{4*wire_cap}}
Cw_dnb dnb 0 {{4*wire_cap}}
Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias
Nib_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=2
Vctrl vctrl 0 {vctrl:.5f}
Xcp vdd 0 up upb dn dnb {bits} vdd ib_cp vctrl ib_pre chargepump
Vpre ib_pre vdd 0
Cw_ib_cp ib_cp 0 {{4*wire_cap}}
.tran 1p 3.8n 0 5p
.meas tran both avg i(vctrl) from=0.9n to=1.7n
.meas tran down avg i(vctrl) from=3n to=3.6n
.end
"""


def pump_current(folder, vdd, code, vctrl):
    """Up and down currents of the pump at this code and vctrl, from the bias block."""
    log, _ = ngspice.run(pump_deck(vdd, code, vctrl), folder, "pump_current", timeout_minutes=5)
    values = ngspice.printed(log, ["both", "down"])
    down = -values["down"]
    up = down + values["both"]
    if not (5e-6 < down < 500e-6 and 5e-6 < up < 500e-6):
        raise ValueError(f"pump currents up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA out of range")
    return up, down


def compile_oscillator(folder):
    return ngspice.compile_verilog_a(ROOT / "model" / "vco.va", folder)


def oscillator_model(fit, phase0=-0.25, fine_offset=0, divide=1, window=0.0, name="vco_model", step_min=10e-15,
                     step_max=MAX_STEP, window_step=EDGE_STEP, window_fall=-1, approach=True):
    fine_every = DIVIDE if divide == 1 and window == 0 else 1
    if not approach:
        fine_every = NO_APPROACH
    return (f".model {name} vco f0={fit['f0']:.8g} kvco={fit['kvco']:.8g} kvco2={fit['kvco2']:.8g} "
            f"v0={fit['v0']:.6g} phase0={phase0:.9f} step_min={step_min:.3g} step_max={step_max:.3g} "
            f"divide={divide} fine_every={fine_every} fine_offset={fine_offset} window={window:.4g} "
            f"window_fall={window_fall:.4g} window_step={window_step:.3g}")


def control(name, before, after, vdd, at=RELEASE):
    low, high = (vdd if before else 0.0), (vdd if after else 0.0)
    return f"v{name} {name} 0 PWL(0 {low:.4g} {at:.6e} {low:.4g} {at + REF_EDGE:.6e} {high:.4g})"


def start_phase(frequency, t_edge, divide=DIVIDE):
    """Start phase, in oscillator cycles, that puts a rising edge of the divided output at t_edge.

    The oscillator runs at frequency until then and starts a quarter to one and a quarter divided
    cycles before a rising crossing, so that its bridge starts low.
    """
    travel = frequency * t_edge / divide
    return (np.floor(travel - 0.25) - travel) * divide


def settle_deck(corner, preset, vdd, fit, delay, rise, osdi, stop, raw_name, v_mid=None):
    code = [(preset["code"] >> bit) & 1 for bit in range(3)]
    static = {"bias_en": 1, "sel_lo": 0, "sel_hi": 0, **{f"code{bit}": code[bit] for bit in range(3)}}
    first = FIRST_REF - REF_PERIOD * np.ceil((FIRST_REF - 1e-9) / REF_PERIOD)
    lines = ["* cupll settling, behavioural oscillator and divider", ngspice.header_and_netlist(), "",
             f"vdd vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {level * vdd:.4g}" for name, level in static.items()]

    # controller steps at the release
    lines += [control("sel_mid", 1, 0, vdd), control("sel_loop", 0, 1, vdd), control("pre_en", 1, 0, vdd),
              control("cp_en", 0, 1, vdd)]

    # reference through its source impedance
    lines += [f"vrefsrc refsrc 0 pulse(0 {vdd} {first:.6e} {REF_EDGE:.3g} {REF_EDGE:.3g} "
              f"{REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD:.6g})", "rref refsrc ref_clk 100"]

    # bias, preset, PFD, pump and filter on transistors
    lines += [
        "xbias vdd 0 bias_en ib_vtoi ib_cp vswing bias",
        "Nib_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=2 $ the V-to-I's input diode",
        "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune preset",
        "xpfd vdd 0 ref_clk clk_div cp_en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb code0 code1 code2 cp_en ib_cp vctrl ib_pre chargepump",
        "xfilter vctrl 0 loopfilter",
    ]
    for net in ("ib_vtoi", "ib_pre", "ib_cp", "vswing", "vtune", "vctrl", "up", "upb", "dn", "dnb"):
        lines.append(f"cw_{net} {net} 0 {{4*wire_cap}}")
    lines += ["cw_ref_clk ref_clk 0 {10*wire_cap}", "cw_clk_div clk_div 0 {10*wire_cap}"]

    # Place a divided edge INITIAL_LAG after the first reference edge past the release, from the
    # oscillator frequency at v_mid. Without v_mid the deck serves the operating point alone.
    bridge_delay = max(delay - rise / 0.6 / 2, 1e-12)
    edge_step = EDGE_STEPS.get(corner, EDGE_STEP)
    edge_window, fall_window = CAREFUL_CORNERS.get(corner, (EDGE_WINDOW, FALL_WINDOW))
    approach = corner in CAREFUL_CORNERS
    phase0 = -0.25 if v_mid is None else start_phase(float(fitted_frequency(fit, v_mid)),
                                                      FIRST_REF + INITIAL_LAG - delay)

    # The divided output comes from the oscillator model itself. A d_fdiv after it would put an
    # analog time point on every oscillator edge, and each costs about 4 ms in this circuit.
    lines += [
        "Nvco vtune vco_out vco_model",
        oscillator_model(fit, phase0=phase0, divide=DIVIDE, window=delay + edge_window, step_min=CROSSING_STEP,
                         window_fall=delay + fall_window, window_step=edge_step),
        "Avco [vco_out] [div] vco_bridge",
        f".model vco_bridge adc_bridge(in_low=0 in_high=0 rise_delay={bridge_delay:.4g} "
        f"fall_delay={bridge_delay:.4g})",
        "Adrive [div] [clk_div] drive",
        f".model drive dac_bridge(out_low=0 out_high={vdd} t_rise={rise / 0.6:.4g} t_fall={rise / 0.6:.4g})",
    ]

    # Hold short steps around every reference edge too, with a second instance as a 250 MHz timer
    # whose crossings lead the reference source by EDGE_LEAD. The timers skip the approach to their
    # crossings, because the corners of the reference and control sources are breakpoints already.
    timer = {"f0": 1 / REF_PERIOD, "kvco": 0.0, "kvco2": 0.0, "v0": 0.0}
    lines += [
        "Ntimer 0 timer_out timer_model",
        oscillator_model(timer, phase0=start_phase(1 / REF_PERIOD, first - EDGE_LEAD, 1), divide=1,
                         window=EDGE_LEAD + edge_window, name="timer_model", step_min=1e-12,
                         window_fall=EDGE_LEAD + fall_window, window_step=edge_step, approach=approach),
        "Rtimer timer_out 0 1k",
    ]

    # and through the release, with a third instance at 1 MHz
    slow = dict(timer, f0=RELEASE_TIMER)
    lines += [
        "Nrelease 0 release_out release_model",
        oscillator_model(slow, phase0=start_phase(RELEASE_TIMER, RELEASE - EDGE_LEAD, 1), divide=1,
                         window=EDGE_LEAD + RELEASE_WINDOW, name="release_model", step_min=1e-12,
                         window_step=RELEASE_STEP, approach=approach),
        "Rrelease release_out 0 1k",
        "",
        ".options rshunt=1e9",
        ".control",
        f"pre_osdi {osdi}",
    ]
    if v_mid is None:
        lines += ["op", "print v(vtune) v(vctrl)"]
    else:
        lines += ["save " + " ".join(SETTLE_SAVES), f"tran 1p {stop:.4g} 0 {MAX_STEP:.3g}", f"write {raw_name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(folder, corner, preset, vdd, fit, delay, rise, osdi):
    """vtune that the preset holds before the release."""
    log, _ = ngspice.run(settle_deck(corner, preset, vdd, fit, delay, rise, osdi, 0, None), folder, "settle_op",
                         timeout_minutes=5)
    values = ngspice.printed(log, ["v(vtune)", "v(vctrl)"])
    return values["v(vtune)"], values["v(vctrl)"]


def settling(ref, errors, band=SETTLE_BAND, hold=HOLD_CYCLES):
    """Index of the first reference edge from which every error stays within band of the last hold cycles' mean.

    Returns None when the run does not hold that for at least hold cycles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size != np.asarray(ref).size or errors.size < hold:
        raise ValueError("settling needs one error per reference edge and at least a hold window")
    final = errors[-hold:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > band)
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - start < hold:
        return None
    return start


def settle_figures(waves, vdd):
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    ref = ref[(ref > RELEASE) & (ref < t[-1] - REF_PERIOD / 2)]
    divided = measure.crossings(t, waves["v(clk_div)"], vdd / 2, "rise")
    if ref.size < HOLD_CYCLES + 2 or divided.size < HOLD_CYCLES + 2:
        raise ValueError(f"{ref.size} reference and {divided.size} divided edges after the release")
    errors = measure.phase_errors(ref, divided)
    start = settling(ref, errors)
    figures = {"settle_start_ps": errors[0] * 1e12}
    if start is None:
        return ref, errors, None, figures
    held = errors[-HOLD_CYCLES:]
    figures.update({
        "settle_us": (ref[start] - RELEASE) * 1e6,
        "settle_pp_ps": (held.max() - held.min()) * 1e12,
        "settle_mean_ps": held.mean() * 1e12,
        "settle_vtune_v": float(np.mean(waves["v(vtune)"][t >= ref[-HOLD_CYCLES]])),
    })
    return ref, errors, start, figures


def run_settling(folder, corner, preset, vdd, fit, delay, rise, osdi, pump):
    """Settling run, as long as the behavioural loop needs with a margin, lengthened until it holds
    the band for HOLD_CYCLES after settling."""
    v_mid, _ = operating_point(folder, corner, preset, vdd, fit, delay, rise, osdi)
    print(f"  vtune at v_mid {v_mid:.4f} V, {fitted_frequency(fit, v_mid) / TARGET * 100 - 100:+.1f}% from "
          f"{TARGET / 1e9:g} GHz", flush=True)
    predicted = model_settling(folder, fit, *pump, delay, osdi, v_mid, INITIAL_LAG)
    stop = min(STOP_LIMIT, max(MIN_STOP, RELEASE + MODEL_MARGIN * predicted + 1.5 * HOLD_CYCLES * REF_PERIOD))
    print(f"  behavioural loop settles in {predicted * 1e6:.3f} us", flush=True)
    while True:
        name = f"settle_{stop * 1e6:.1f}us".replace(".", "p")
        print(f"settling run of {stop * 1e6:.1f} us", flush=True)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        before = usage.ru_utime + usage.ru_stime
        _, raw = ngspice.run(settle_deck(corner, preset, vdd, fit, delay, rise, osdi, stop, f"{name}.raw", v_mid), folder, name,
                             timeout_minutes=60)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"  {name}: {(usage.ru_utime + usage.ru_stime - before) / 60:.2f} CPU minutes", flush=True)
        waves = measure.read_raw(raw, SETTLE_SAVES)
        if waves["time"][-1] < stop * 0.999:
            raise ngspice.SimulationError(f"{name} ended at {waves['time'][-1] * 1e9:.1f} ns")
        ref, errors, start, figures = settle_figures(waves, vdd)
        with open(Path(folder) / f"{name}.csv", "w", newline="") as table:
            writer = csv.writer(table)
            writer.writerow(["time_ns", "error_ps"])
            writer.writerows([f"{edge * 1e9:.4f}", f"{error * 1e12:.4f}"] for edge, error in zip(ref, errors))
        if start is not None:
            return figures
        print(f"  not settled within {SETTLE_BAND * 1e12:g} ps for {HOLD_CYCLES} cycles "
              f"(last error {errors[-1] * 1e12:.1f} ps)", flush=True)
        if stop >= STOP_LIMIT:
            raise RuntimeError(f"the loop had not settled after {stop * 1e6:.1f} us")
        stop = min(STOP_LIMIT, 1.5 * stop)


def model_deck(fit, up, down, delay, osdi, raw_name, step=STEP, v_start=None, lag=0.0, cycles=None):
    """Behavioural loop started in lock, the reference stepped late after LOCK_CYCLES cycles.

    With v_start and lag it starts there instead, the divided clock lag behind the reference,
    and runs cycles reference periods without a step.
    """
    v_lock = lock_voltage(fit) if v_start is None else v_start
    f_lock = float(fitted_frequency(fit, v_lock))
    cycles = cycles or LOCK_CYCLES + MODEL_STEP_CYCLES + 1

    # The eighth oscillator edge clocks the first divided edge, so the first reference edge is
    # placed there, with the divider's delay less the reference's own ramp and bridge.
    first = 7.25 / f_lock + delay - 0.5e-12 - BRIDGE_DELAY - lag
    stop = first + (cycles - 0.5) * REF_PERIOD
    lines = [
        "* cupll behavioural loop, phase step",
        ngspice.header_and_netlist(),
        f"Vref ref_in 0 PWL({reference_pwl(reference_edges(first, cycles, LOCK_CYCLES, step), 1.0, 1e-12)})",
        "Aref [ref_in] [ref] ref_bridge",
        f".model ref_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={BRIDGE_DELAY:.3g} "
        f"fall_delay={BRIDGE_DELAY:.3g})",
        "Nvco vctrl vco_out vco_model",
        oscillator_model(fit, fine_offset=7, step_max=20e-12),
        "Avco [vco_out] [vco_clk] vco_bridge",
        f".model vco_bridge adc_bridge(in_low=0 in_high=0 rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g})",
        "Adiv vco_clk div divider",
        f".model divider d_fdiv(div_factor={DIVIDE} high_cycles={DIVIDE // 2} i_count={DIVIDE - 7} "
        f"rise_delay={max(delay - BRIDGE_DELAY, 1e-15):.4g} fall_delay={max(delay - BRIDGE_DELAY, 1e-15):.4g})",
        "Ahigh high pullup",
        ".model pullup d_pullup(load=0)",
        "Aup high ref null reset up up_bar flop",
        "Adn high div null reset dn dn_bar flop",
        f".model flop d_dff(clk_delay={BRIDGE_DELAY:.3g} set_delay={BRIDGE_DELAY:.3g} reset_delay={BRIDGE_DELAY:.3g} "
        f"rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g} ic=0)",
        "Areset [up dn] reset reset_gate",
        f".model reset_gate d_and(rise_delay={RESET_DELAY - BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g})",
        "Apump [up dn ref div] [up_on dn_on ref_mon div_mon] pump_bridge",
        f".model pump_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={BRIDGE_RAMP:.3g} "
        f"t_fall={BRIDGE_RAMP:.3g})",
        f"Bpump 0 vctrl I = {up:.6g}*v(up_on) - {down:.6g}*v(dn_on)",
        "xfilter vctrl 0 loopfilter",
        f".ic v(vctrl)={v_lock:.6f} v(xfilter.mid)={v_lock:.6f}",
        ".control",
        f"pre_osdi {osdi}",
        "save v(vctrl) v(ref_mon) v(div_mon)",
        f"tran 10p {stop:.6g} 0 20p uic",
        f"write {raw_name}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_rows(ref, errors, step_at, cycles=STEP_CYCLES):
    """Rows (time from the stepped edge in ns, error ps) of the cycles edges from the step on.

    The error is taken from the mean of the lock cycles before the step, so a static offset of
    either run does not count against the step response.
    """
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    index = int(np.searchsorted(ref, step_at))
    if index < 4 or index + cycles > ref.size:
        raise ValueError(f"{ref.size} reference edges do not cover the lock cycles and {cycles} after the step")
    baseline = errors[max(0, index - LOCK_CYCLES + 2):index].mean()
    window = slice(index, index + cycles)
    return [((edge - ref[index]) * 1e9, (error - baseline) * 1e12)
            for edge, error in zip(ref[window], errors[window])]


def model_settling(folder, fit, up, down, delay, osdi, v_mid, lag):
    """Settling time of the behavioural loop from v_mid and lag, to size the settling run.

    The model runs MODEL_STOP first and all of STOP_LIMIT only when it has not settled by then."""
    for stop in (MODEL_STOP, STOP_LIMIT):
        deck = model_deck(fit, up, down, delay, osdi, "model_settle.raw", step=0.0, v_start=v_mid, lag=lag,
                          cycles=int(stop / REF_PERIOD))
        _, raw = ngspice.run(deck, folder, "model_settle", timeout_minutes=10)
        waves = measure.read_raw(raw, ["v(ref_mon)", "v(div_mon)"])
        ref = measure.crossings(waves["time"], waves["v(ref_mon)"], 0.5, "rise")
        errors = measure.phase_errors(ref, measure.crossings(waves["time"], waves["v(div_mon)"], 0.5, "rise"))
        start = settling(ref, errors)
        if start is not None:
            return ref[start] - ref[0]
    raise RuntimeError(f"the behavioural loop had not settled after {STOP_LIMIT * 1e6:.1f} us")


def run_model(folder, fit, up, down, delay, osdi):
    _, raw = ngspice.run(model_deck(fit, up, down, delay, osdi, "model_step.raw"), folder, "model_step",
                         timeout_minutes=10)
    waves = measure.read_raw(raw, ["v(ref_mon)", "v(div_mon)", "v(vctrl)"])
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_mon)"], 0.5, "rise")
    divided = measure.crossings(t, waves["v(div_mon)"], 0.5, "rise")
    errors = measure.phase_errors(ref, divided)
    step_at = ref[LOCK_CYCLES - 1] + REF_PERIOD / 2
    rows = step_rows(ref, errors, step_at, MODEL_STEP_CYCLES)
    write_rows(Path(folder) / "model_step.csv", rows[:STEP_CYCLES])
    return rows, errors[:LOCK_CYCLES]


def write_rows(path, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["time_ns", "error_ps"])
        writer.writerows([f"{time:.4f}", f"{error:.4f}"] for time, error in rows)


def read_rows(path):
    with open(path, newline="") as table:
        reader = csv.reader(table)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != ["time_ns", "error_ps"]:
            raise ValueError(f"{path} does not start with time_ns,error_ps")
        return [(float(time), float(error)) for time, error in reader]


def step_error_pct(model_rows, transistor_rows, step_ps=100):
    """Largest difference of the two step responses, cycle by cycle, as a share of the step."""
    model = np.asarray(model_rows, dtype=float)
    transistor = np.asarray(transistor_rows, dtype=float)
    for rows, label in ((model, "model"), (transistor, "transistor")):
        if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] == 0:
            raise ValueError(f"{label} rows must be (time, error) pairs")
        if not np.all(np.isfinite(rows)):
            raise ValueError(f"{label} rows hold a value that is not finite")
        spacing = np.diff(rows[:, 0])
        if spacing.size and np.any(np.abs(spacing - REF_PERIOD * 1e9) > 0.05 * REF_PERIOD * 1e9):
            raise ValueError(f"{label} rows are not one reference period apart")
    if model.shape[0] != transistor.shape[0]:
        raise ValueError(f"{model.shape[0]} model cycles against {transistor.shape[0]} transistor cycles")
    if not np.isfinite(step_ps) or step_ps <= 0:
        raise ValueError("the step must be positive")
    return float(np.max(np.abs(model[:, 1] - transistor[:, 1])) / step_ps * 100)


def settle_corner(folder, corner, vdd, preset, fitted=None):
    """Fits, settling run and the fitted model's step at one corner; writes model_step.csv.

    fitted, if given, is called with the fitted lock voltage and slope (Hz/V) once the fits are done."""
    folder = Path(folder)
    print(f"loop settling at {corner}: band {preset['band']}, code {preset['code']}, N {DIVIDE}", flush=True)
    figures = {}
    cpu = {}

    def used():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    # fit the oscillator and time the divider
    start = used()
    points, freq, fit = fit_oscillator(folder, corner, vdd, preset["band"], preset.get("frequencies"),
                                       preset.get("levels"))
    print(f"  fit of order {fit['order']}: f0 {fit['f0'] / 1e9:.4f} GHz at {fit['v0']:.4f} V, "
          f"kvco {fit['kvco'] / 1e9:.3f} GHz/V, kvco2 {fit['kvco2'] / 1e9:.3f} GHz/V^2, "
          f"{(used() - start) / 60:.2f} CPU minutes", flush=True)
    lap = used()
    delay, rise = divider_delay(folder, vdd)
    print(f"  divider delay {delay * 1e12:.1f} ps, rise time {rise * 1e12:.1f} ps, "
          f"{(used() - lap) / 60:.2f} CPU minutes", flush=True)
    lap = used()
    v_lock = lock_voltage(fit)
    up, down = pump_current(folder, vdd, preset["code"], v_lock)
    print(f"  pump at code {preset['code']}, vctrl {v_lock:.4f} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, "
          f"{(used() - lap) / 60:.2f} CPU minutes", flush=True)
    osdi = compile_oscillator(folder)
    cpu["fit"] = used() - start
    figures.update({"osc_fit_error_pct": fit["error_pct"], "osc_fit_order": fit["order"],
                    "osc_kvco_ghz_per_v": fit["kvco"] / 1e9, "v_lock_v": v_lock,
                    "lock_slope_ghz_per_v": (fit["kvco"] + 2 * fit["kvco2"] * (v_lock - fit["v0"])) / 1e9,
                    "divider_delay_ps": delay * 1e12, "pump_up_ua": up * 1e6, "pump_down_ua": down * 1e6})
    if fitted is not None:
        fitted(v_lock, figures["lock_slope_ghz_per_v"] * 1e9)

    # settle from v_mid
    start = used()
    figures.update(run_settling(folder, corner, preset, vdd, fit, delay, rise, osdi, (up, down)))
    cpu["settle"] = used() - start

    # step the behavioural loop
    start = used()
    rows, locked = run_model(folder, fit, up, down, delay, osdi)
    cpu["model"] = used() - start
    errors = np.array([error for _, error in rows])
    print(f"  model in lock before the step: {np.ptp(locked[2:]) * 1e12:.3f} ps peak to peak", flush=True)
    print("  model step response (ps): " + " ".join(f"{error:.1f}" for error in errors), flush=True)
    figures["model_step_first_ps"] = errors[0]
    figures["model_step_peak_ps"] = float(errors.max())

    figures.update({f"cpu_{part}_minutes": seconds / 60 for part, seconds in cpu.items()})
    return figures


def compare(model_path, transistor_path):
    value = step_error_pct(read_rows(model_path), read_rows(transistor_path), STEP * 1e12)
    print(f"step_error_pct = {value:.6g}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "compare":
            compare(sys.argv[2], sys.argv[3])
        else:
            raise SystemExit("usage: python3 -m cupll.loop_settle compare MODEL.csv TRANSISTOR.csv")
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError, RuntimeError) as error:
        print(f"loop settling failed: {error}", file=sys.stderr)
        sys.exit(1)
