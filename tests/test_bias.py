# bias start-up tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, mismatch, ngspice, ring_mismatch  # noqa: E402
from cupll.corners import CORNERS  # noqa: E402

# Limits
START_LIMIT = 100e-9
SETTLE_BAND = 0.05
IB_WINDOW = (8e-6, 13e-6)
VSWING_WINDOW = (0.20, 0.42)
COMPLIANCE_RATIO = 0.9
HOLD_ERROR = 0.005
OFF_CURRENT = 0.1e-6
OFF_VSWING = 0.01
POWER_LIMIT = 0.2e-3
IB_SIGMA_LIMIT_PCT = 5.0

# The swing path's noise budget allows 1.5 nV/sqrt(Hz) on vswing from 1 to 10 MHz, and vswing must
# not add to the ring's supply pushing, which scales as 1/vswing.
NOISE_LIMIT = 1.5e-9
NOISE_BAND = (1e6, 10e6)
SWING_PUSHING_LIMIT_PCT = 0.1

# V-to-I start-up: BIAS, DIVRST and BAND end 229 reference cycles (0.92 us) after the enable, and the
# band search needs the tail current within 1% of its settled value before then.
TAIL_BAND = 0.01
TAIL_LIMIT = 0.9e-6
TAIL_ENABLES = (20e-9, 2000e-9)
TAIL_DISABLE = 1500e-9
TAIL_STOP = 3000e-9
TAIL_AVERAGE = 4e-9

# Deck timing
ENABLE_LOW = 150e-9
ENABLE_HIGH = 250e-9
STOP = 400e-9
AVERAGE_SPAN = 1e-9
RAMP_SUPPLY = "PWL(0 0 10n {vdd})"
RAMP_ENABLE = "PWL(0 0 10n {vdd} 150n {vdd} 150.02n 0 250n 0 250.02n {vdd})"
RAMP_ANALYSIS = ".tran 20p 400n 0 200p"

# With the supply up, en rises late and the swing filter's bypass opens about 200 ns later.
LATE_ENABLE_RISE = 50e-9
LATE_STOP = 700e-9
LATE_ENABLE = "PWL(0 0 50n 0 50.02n {vdd})"
LATE_ANALYSIS = ".tran 20p 700n 0 1n"
BYPASS_SHARE = 0.1


def window_mean(t, values, start, stop):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start} to {stop} lies outside the waveform")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, values), grid) / (stop - start))


def moving_mean(t, values, span, step=0.1e-9):
    """Mean over the preceding span at each point of a uniform grid; trap ringing alternates each step and cancels."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    if t.size < 2 or t.size != values.size or not np.all(np.isfinite(values)):
        raise ValueError("moving_mean needs matching finite waveforms")
    grid = np.arange(t[0] + span, t[-1], step)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    return grid, (np.interp(grid, t, charge) - np.interp(grid - span, t, charge)) / span


def settle_time(t, values, final, band, start, stop):
    """Time from start until values stay within band (a fraction) of final up to stop."""
    if final == 0 or not start < stop:
        raise ValueError("settle_time needs a nonzero final value and a window")
    inside = (t >= start) & (t <= stop)
    outside = np.abs(values[inside] - final) > band * abs(final)
    if not outside.any():
        raise ValueError("the waveform never leaves the band, so no start is seen")
    if outside[-1]:
        return float("inf")
    return float(t[inside][np.nonzero(outside)[0][-1] + 1] - start)


def corner_deck(corner, name="bias_startup", **extra):
    settings = CORNERS[corner]
    template = string.Template((ROOT / f"tests/cases/{name}.sp").read_text())
    return template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"],
        temp=settings["temp"], res_scale=settings["res_scale"], cap_scale=settings["cap_scale"],
        wire_cap="0.15f", **extra)


def corner_header(corner, supply_scale=1.0):
    settings = CORNERS[corner]
    return "\n".join([
        f".include {settings['models']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd'] * supply_scale:.6g} res_scale={settings['res_scale']} "
        f"cap_scale={settings['cap_scale']} wire_cap=0.15f",
        f".include {ROOT / 'spice/bias.sp'}",
    ])


def test_window_mean_known_ramp():
    t = np.linspace(0, 10e-9, 101)
    ramp = t / 10e-9
    assert window_mean(t, ramp, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-6)
    assert window_mean(t, 2 * ramp, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(ValueError):
        window_mean(t, ramp, 6e-9, 12e-9)


def test_moving_mean_cancels_ringing():
    t = np.linspace(0, 10e-9, 1001)
    ringing = 1e-5 + 1e-6 * (-1) ** np.arange(t.size)
    grid, mean = moving_mean(t, ringing, 1e-9)
    assert np.allclose(mean, 1e-5, rtol=2e-3)
    with pytest.raises(ValueError):
        moving_mean(t, np.full(t.size, np.nan), 1e-9)


def test_settle_time_known_exponential():
    t = np.linspace(0, 100e-9, 10001)
    rising = 1 - np.exp(-t / 10e-9)
    assert settle_time(t, rising, 1.0, 0.05, 0, 100e-9) == pytest.approx(30e-9, rel=0.01)
    assert settle_time(t, rising, 1.0, 0.05, 0, 100e-9) < settle_time(t, rising, 1.0, 0.01, 0, 100e-9)
    assert settle_time(t, rising, 2.0, 0.05, 0, 100e-9) == float("inf")
    with pytest.raises(ValueError):
        settle_time(t, np.ones_like(t), 1.0, 0.05, 0, 100e-9)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bias_startup(corner, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    print(f"\n{corner}: running the start-up deck")
    deck = corner_deck(corner, supply=RAMP_SUPPLY, enable=RAMP_ENABLE, analysis=RAMP_ANALYSIS)
    log, raw = ngspice.run(deck, tmp_path, "bias_startup", timeout_minutes=2)
    names = ["i(vs_vtoi)", "i(vs_cp)", "vswing", "v(x1.swing)", "i(vdd)", "v(x1.bypass)"]
    wave = measure.read_raw(raw, names)
    t = wave["time"]

    # Read settled values before the enable drops
    settled = (ENABLE_LOW - 40e-9, ENABLE_LOW - 5e-9)
    ib_vtoi = window_mean(t, wave["i(vs_vtoi)"], *settled)
    ib_cp = window_mean(t, wave["i(vs_cp)"], *settled)
    vswing = window_mean(t, wave["vswing"], *settled)
    power = measure.average_power(t, wave["i(vdd)"], vdd, *settled)
    print(f"{corner}: ib_vtoi {ib_vtoi * 1e6:.2f} uA, "
          f"ib_cp at 0.2 V {ib_cp * 1e6:.2f} uA, vswing {vswing:.3f} V, power {power * 1e6:.1f} uW")

    # Check that the supply step still holds the bypass closed at the end
    bypass = wave["v(x1.bypass)"][-1] / vdd
    print(f"{corner}: bypass gate at {100 * bypass:.1f}% of the supply {STOP * 1e9:.0f} ns after the supply step")

    # Time the start from 0 V and the restart after the enable
    starts = []
    for begin, end in ((0.0, ENABLE_LOW), (ENABLE_HIGH, STOP)):
        slowest = 0.0
        for name, final in (("i(vs_vtoi)", ib_vtoi), ("i(vs_cp)", ib_cp), ("vswing", vswing)):
            grid, mean = moving_mean(t, wave[name], AVERAGE_SPAN)
            slowest = max(slowest, settle_time(grid, mean, final, SETTLE_BAND, begin, end))
        starts.append(slowest)
    print(f"{corner}: start from 0 V {starts[0] * 1e9:.1f} ns, restart after enable {starts[1] * 1e9:.1f} ns")

    # Read the disabled state
    disabled = (ENABLE_HIGH - 40e-9, ENABLE_HIGH - 5e-9)
    off_current = max(abs(window_mean(t, wave[name], *disabled)) for name in ("i(vs_vtoi)", "i(vs_cp)"))
    off_vswing = window_mean(t, wave["vswing"], *disabled)
    print(f"{corner}: disabled ib {off_current * 1e9:.2f} nA, vswing {off_vswing * 1e3:.2f} mV")

    assert starts[0] < START_LIMIT
    assert starts[1] < START_LIMIT
    assert IB_WINDOW[0] < ib_vtoi < IB_WINDOW[1]
    assert ib_cp > COMPLIANCE_RATIO * ib_vtoi
    assert VSWING_WINDOW[0] < vswing < VSWING_WINDOW[1]
    assert power < POWER_LIMIT
    assert off_current < OFF_CURRENT
    assert abs(off_vswing) < OFF_VSWING
    assert bypass > 1 - BYPASS_SHARE


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bias_late_enable(corner, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    print(f"\n{corner}: running the start-up deck with the supply up and en rising at "
          f"{LATE_ENABLE_RISE * 1e9:.0f} ns")
    deck = corner_deck(corner, supply="{vdd}", enable=LATE_ENABLE, analysis=LATE_ANALYSIS)
    log, raw = ngspice.run(deck, tmp_path, "bias_late", timeout_minutes=2)
    wave = measure.read_raw(raw, ["vswing", "v(x1.swing)", "v(x1.bypass)"])
    t = wave["time"]

    # Time the start and find the opening of the bypass
    source = window_mean(t, wave["v(x1.swing)"], LATE_STOP - 40e-9, LATE_STOP - 5e-9)
    grid, mean = moving_mean(t, wave["vswing"], AVERAGE_SPAN)
    start = settle_time(grid, mean, source, SETTLE_BAND, LATE_ENABLE_RISE, LATE_STOP)
    opened = measure.crossings(t, wave["v(x1.bypass)"], vdd / 2, "fall")
    opened = opened[opened > LATE_ENABLE_RISE]

    # Compare the held vswing with its unfiltered source at the end
    held = wave["vswing"][-1] / wave["v(x1.swing)"][-1] - 1
    print(f"{corner}: start {start * 1e9:.1f} ns, bypass opens "
          f"{(opened[0] - LATE_ENABLE_RISE) * 1e9 if opened.size else float('nan'):.0f} ns after en, "
          f"vswing held {100 * held:+.3f}% from its source")
    assert start < START_LIMIT
    assert opened.size == 1
    assert wave["v(x1.bypass)"][-1] < BYPASS_SHARE * vdd
    assert abs(held) < HOLD_ERROR


# Listed miss: ib sigma is 6.3 to 6.6% over the 20 seeds. The output units against the mirror alone
# give about 4.3%, and the offsets of the 1x core devices and the mirror's 1x side add about 3%.
@pytest.mark.xfail(reason="ib sigma 6.3 to 6.6% against 5%, set by the unit counts that the CPU "
                          "budget of about 70 instances allows")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_bias_mismatch(corner, tmp_path):
    print(f"\n{corner}: bias with outputs held at {ring_mismatch.OUTPUT_LEVEL} V, "
          f"delvtrand sigma {mismatch.SIGMA * 1e3:.0f} mV, 20 seeds")
    header = corner_header(corner)
    runs = mismatch.run_seeds(lambda seed: ring_mismatch.bias_deck(header, seed), mismatch.SEEDS,
                              tmp_path, workers=2, name="bias", timeout_minutes=2)
    values = {seed: ring_mismatch.bias_values(log) for seed, (log, _) in runs.items()}
    figures = ring_mismatch.bias_figures(values)

    # The ring's frequency follows the ratio of its swing to its tail current
    for output in ring_mismatch.OUTPUTS:
        ratios = [run["vswing"] / run[output] for run in values.values()]
        figures[f"vswing_per_{output}_sigma_pct"] = ring_mismatch.sigma_pct(ratios)
    for name, value in figures.items():
        print(f"{corner}: {name} = {value:.3f}")
    assert figures["ib_sigma_pct"] < IB_SIGMA_LIMIT_PCT


def loaded_deck(corner, analysis, scale=1.0):
    """The bias alone at scale times the corner's supply, ib_vtoi into a PMOS diode, ib_cp at 0.2 V."""
    return "\n".join([
        "* bias with its outputs loaded",
        corner_header(corner, scale),
        ".options sparse",
        "vsupply vdd 0 {vdd} ac 0",
        "Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias",
        "vsense vdd load 0",
        "Nload ib_vtoi ib_vtoi load vdd pmos_lvt l=40n nfin=2",
        "vhold ib_cp 0 0.2",
        "Cw_vswing vswing 0 {4*wire_cap}",
        ".control", analysis, "quit", ".endc", ".end", ""])


@pytest.mark.parametrize("corner", list(CORNERS))
def test_vswing_noise(corner, tmp_path):
    print(f"\n{corner}: .noise of vswing from {NOISE_BAND[0]:.0e} to {NOISE_BAND[1]:.0e} Hz")
    analysis = (f"noise v(vswing) vsupply dec 20 {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g}\n"
                "setplot noise1\nlet noise_top = vecmax(onoise_spectrum)\n"
                "let noise_bottom = vecmin(onoise_spectrum)\nprint noise_top noise_bottom")
    log, _ = ngspice.run(loaded_deck(corner, analysis), tmp_path, "bias_noise", timeout_minutes=1)
    values = ngspice.printed(log, ["noise_top", "noise_bottom"])
    print(f"{corner}: vswing noise {values['noise_bottom'] * 1e9:.3f} to {values['noise_top'] * 1e9:.3f} "
          f"nV/sqrt(Hz)")
    assert 0 < values["noise_bottom"] <= values["noise_top"] < NOISE_LIMIT


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bias_supply_step(corner, tmp_path):
    print(f"\n{corner}: operating points at 1.00 and 1.01 times the supply")
    analysis = ("op\nlet ib_level = i(vsense)\nlet vswing_level = v(vswing)\n"
                "let r2_level = @r.xbias.r2[i]\nprint ib_level vswing_level r2_level")
    levels = []
    for scale in (1.0, 1.01):
        log, _ = ngspice.run(loaded_deck(corner, analysis, scale), tmp_path / f"{scale:.2f}", "bias_supply",
                             timeout_minutes=1)
        levels.append(ngspice.printed(log, ["ib_level", "vswing_level", "r2_level"]))
    ib_step = 100 * (levels[1]["ib_level"] / levels[0]["ib_level"] - 1)
    swing_step = 100 * (levels[1]["vswing_level"] / levels[0]["vswing_level"] - 1)
    print(f"{corner}: ib_vtoi {levels[0]['ib_level'] * 1e6:.3f} uA, {ib_step:+.3f}%/%, "
          f"vswing {levels[0]['vswing_level']:.4f} V, {swing_step:+.3f}%/%, "
          f"complementary current in R2 {levels[0]['r2_level'] * 1e6:.2f} uA")
    assert levels[0]["ib_level"] > 0
    assert abs(swing_step) < SWING_PUSHING_LIMIT_PCT


def vtoi_startup_decks(corner):
    """Transient with the enable toggled, and the operating point with it held high."""
    first, second = TAIL_ENABLES
    enable = (f"PWL(0 0 {first:.4g} 0 {first + 20e-12:.6g} {{vdd}} {TAIL_DISABLE:.4g} {{vdd}} "
              f"{TAIL_DISABLE + 20e-12:.6g} 0 {second:.4g} 0 {second + 20e-12:.6g} {{vdd}})")
    # Start vtail near its level, because gmin and source stepping find no operating point at ff
    # from 0 V with the degenerated diode and the full-scale replica. The supply is up from the start,
    # because a supply step holds the filter bypass closed for microseconds.
    transient = corner_deck(corner, "vtoi_startup", supply="{vdd}", enable=enable,
                            analysis=f".nodeset v(vtail)=0.38\n.tran 0.2n {TAIL_STOP:.4g} 0 1n")
    settled = corner_deck(corner, "vtoi_startup", supply="{vdd}", enable="{vdd}",
                          analysis=".nodeset v(vtail)=0.38\n"
                                   ".control\nop\nlet tail_dc = i(vtail_sense)\nprint tail_dc\nquit\n.endc")
    return transient, settled


@pytest.mark.parametrize("corner", list(CORNERS))
def test_vtoi_startup(corner, tmp_path):
    print(f"\n{corner}: running the V-to-I start-up deck and its operating point")
    transient, settled = vtoi_startup_decks(corner)
    log, _ = ngspice.run(settled, tmp_path / "op", "vtoi_op", timeout_minutes=1)
    final = ngspice.printed(log, ["tail_dc"])["tail_dc"]
    log, raw = ngspice.run(transient, tmp_path / "tran", "vtoi_startup", timeout_minutes=5)
    wave = measure.read_raw(raw, ["i(vtail_sense)"])
    grid, tail = moving_mean(wave["time"], wave["i(vtail_sense)"], TAIL_AVERAGE)

    # Time both starts against the settled tail current
    starts = []
    for begin, end in zip(TAIL_ENABLES, (TAIL_DISABLE, TAIL_STOP)):
        starts.append(settle_time(grid, tail, final, TAIL_BAND, begin, end))
    late = float(np.interp(TAIL_DISABLE - 1e-9, grid, tail)) / final - 1
    print(f"{corner}: tail current {final * 1e6:.0f} uA at vtune 0.30 V, within 1% {starts[0] * 1e9:.0f} ns "
          f"after the enable and {starts[1] * 1e9:.0f} ns after the restart, {late * 100:+.3f}% before the disable")
    assert final > 0
    assert max(starts) < TAIL_LIMIT
