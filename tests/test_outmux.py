# outmux tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, ngspice  # noqa: E402
from cupll.corners import CORNERS  # noqa: E402


# Limits
MIN_PULSE = 0.45
PARK_LEVEL = 0.1
DUTY_ERROR = 0.015

# Second PLL span of the switching deck, away from its select edges
DUTY_SPAN = (9.6e-9, 11.9e-9)

# An output edge belongs to the input clock that made the same edge this long before it
# (the mux delay is about 37 ps at tt, and slower at ss).
MUX_DELAY = (15e-12, 80e-12)


def output_pulses(t, v, level):
    """(start, width, high) for every complete pulse of v between two crossings of level."""
    edges = sorted([(time, True) for time in measure.crossings(t, v, level, "rise")]
                   + [(time, False) for time in measure.crossings(t, v, level, "fall")])
    if len(edges) < 2:
        raise ValueError("the waveform holds no complete pulse")
    return [(start, stop - start, high) for (start, high), (stop, _) in zip(edges, edges[1:])]


def edge_source(time, sources):
    """Name of the one source with an edge MUX_DELAY before time; raises if none or several."""
    found = [name for name, edges in sources.items()
             if np.any((edges >= time - MUX_DELAY[1]) & (edges <= time - MUX_DELAY[0]))]
    if len(found) != 1:
        raise ValueError(f"output edge at {time:.4e} s matches {found or 'no input clock'}")
    return found[0]


def duty_cycle(t, v, level, start, stop):
    """Mean high fraction of the whole periods of v, rising edge to rising edge, inside start to stop."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError(f"fewer than two whole periods between {start} and {stop}")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise ValueError(f"irregular periods between {start} and {stop}, a glitch or a clock change")
    fractions = []
    for first, second in zip(rises, rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise ValueError(f"period starting at {first:.4e} s has {inside.size} falling edges")
        fractions.append((inside[0] - first) / (second - first))
    return float(np.mean(fractions))


def run_case(name, corner, folder):
    settings = CORNERS[corner]
    template = string.Template((ROOT / f"tests/cases/{name}.sp").read_text())
    deck = template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"],
        temp=settings["temp"], res_scale=settings["res_scale"], cap_scale=settings["cap_scale"],
        wire_cap="0.15f")
    log, raw = ngspice.run(deck, folder, name, timeout_minutes=2)
    return measure.read_raw(raw, ["clk_pll", "clk_ref", "clk_out"])


def check_pulses(wave, vdd):
    """Hold each high pulse to MIN_PULSE of its own clock's period and each low pulse to the shorter period."""
    t = wave["time"]
    rises = {name: measure.crossings(t, wave[name], vdd / 2, "rise") for name in ("clk_pll", "clk_ref")}
    falls = {name: measure.crossings(t, wave[name], vdd / 2, "fall") for name in ("clk_pll", "clk_ref")}
    period = {name: float(np.median(measure.periods(edges))) for name, edges in rises.items()}
    counts = {"clk_pll": 0, "clk_ref": 0}
    shortest = np.inf
    for start, width, high in output_pulses(t, wave["clk_out"], vdd / 2):
        if high:
            source = edge_source(start, rises)
            counts[source] += 1
            reference_period = period[source]
        else:
            edge_source(start, falls)
            reference_period = min(period.values())
        shortest = min(shortest, width / reference_period)
        limit = MIN_PULSE * reference_period
        assert width >= limit, f"{'high' if high else 'low'} pulse of {width * 1e12:.1f} ps at {start * 1e9:.3f} ns"
    return counts, shortest


def parked(wave, vdd, start, stop):
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    return float(wave["clk_out"][inside].max()) < PARK_LEVEL * vdd


def test_output_pulses_known_signal():
    t = np.linspace(0, 10e-9, 10001)
    wave = (((t > 2e-9) & (t < 2.1e-9)) | ((t > 6e-9) & (t < 6.05e-9))).astype(float)
    pulses = output_pulses(t, wave, 0.5)
    assert [high for _, _, high in pulses] == [True, False, True]
    assert [width for _, width, _ in pulses] == pytest.approx([100e-12, 3.9e-9, 50e-12], abs=2e-12)
    assert [high for _, _, high in output_pulses(t, 1.0 - wave, 0.5)] == [False, True, False]
    with pytest.raises(ValueError):
        output_pulses(t, np.zeros_like(t), 0.5)
    with pytest.raises(ValueError):
        output_pulses(t, np.full_like(t, np.nan), 0.5)


def test_edge_source_known_edges():
    sources = {"fast": np.array([1.00e-9, 1.27e-9]), "slow": np.array([1.20e-9])}
    assert edge_source(1.04e-9, sources) == "fast"
    assert edge_source(1.24e-9, sources) == "slow"
    with pytest.raises(ValueError):
        edge_source(1.10e-9, sources)
    with pytest.raises(ValueError):
        edge_source(1.04e-9, {"fast": sources["fast"], "copy": sources["fast"]})


def test_duty_cycle_known_clock():
    t = np.linspace(0, 10e-9, 100001)
    clock = ((t % 1e-9) < 0.4e-9).astype(float)
    assert duty_cycle(t, clock, 0.5, 0.5e-9, 9.5e-9) == pytest.approx(0.4, abs=1e-3)
    assert duty_cycle(t, 1.0 - clock, 0.5, 0.5e-9, 9.5e-9) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(ValueError):
        duty_cycle(t, clock, 0.5, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        duty_cycle(t, np.full_like(t, np.nan), 0.5, 0.5e-9, 9.5e-9)
    glitch = clock.copy()
    glitch[(t > 2.6e-9) & (t < 2.7e-9)] = 1.0
    with pytest.raises(ValueError):
        duty_cycle(t, glitch, 0.5, 0.5e-9, 9.5e-9)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_switching(corner, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    print(f"\n{corner}: PLL, park, reference, PLL, park")
    wave = run_case("outmux_switch", corner, tmp_path)

    # Check every pulse against the period of its clock
    counts, shortest = check_pulses(wave, vdd)
    print(f"{corner}: {counts['clk_pll']} PLL and {counts['clk_ref']} reference pulses, "
          f"shortest {shortest * 100:.1f}% of its period")
    assert counts["clk_pll"] >= 12 and counts["clk_ref"] == 1

    # Compare the output duty cycle with the PLL clock's at the mux input
    t = wave["time"]
    duty_in = duty_cycle(t, wave["clk_pll"], vdd / 2, *DUTY_SPAN)
    duty_out = duty_cycle(t, wave["clk_out"], vdd / 2, *DUTY_SPAN)
    print(f"{corner}: duty cycle {duty_in * 100:.2f}% at clk_pll, {duty_out * 100:.2f}% at clk_out, "
          f"added {(duty_out - duty_in) * 100:+.2f}%")
    assert abs(duty_out - duty_in) < DUTY_ERROR

    # Check the park spans, both selects low
    for start, stop in ((0.6e-9, 1.0e-9), (3.4e-9, 4.0e-9), (12.4e-9, 13.5e-9)):
        print(f"{corner}: parked from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        assert parked(wave, vdd, start, stop)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_dead_clocks(corner, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    print(f"\n{corner}: PLL clock stops low, reference stops high, each then flagged dead")
    wave = run_case("outmux_dead", corner, tmp_path)

    # Check that the reference takes over after the dead PLL clock
    counts, shortest = check_pulses(wave, vdd)
    print(f"{corner}: {counts['clk_pll']} PLL and {counts['clk_ref']} reference pulses, "
          f"shortest {shortest * 100:.1f}% of its period")
    assert counts["clk_pll"] >= 3 and counts["clk_ref"] == 1

    # Check that the dead reference parks the output low
    print(f"{corner}: parked after the reference is flagged dead")
    assert parked(wave, vdd, 11.3e-9, 12e-9)
