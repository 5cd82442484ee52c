# loop bench figures

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import pll  # noqa: E402

VDD = 0.7
EDGE = 20e-12
OUT_PERIOD = pll.REF_PERIOD / pll.DIVIDE
GRID = 1e-12


def clock(t, rises, high):
    """A clock with linear 20 ps edges, rising at the given times."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + EDGE, rise + high, rise + high + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def loop_waves(offset, spur_dbc=-50.0):
    """A loop whose phase error is known edge by edge, with a phase-modulated output."""
    t = np.arange(0.0, pll.STOP, GRID)
    nominal = np.arange(1.8e-9, pll.STOP - pll.REF_PERIOD, pll.REF_PERIOD)
    reference = nominal + np.where(nominal >= pll.STEP_AT, pll.STEP, 0.0)

    # Alternate by 1.5 ps about the offset before the step, then decay from -100 ps over 8 cycles after it
    index = np.arange(nominal.size)
    error = offset + 1.5e-12 * (-1.0) ** index + 200e-12 * np.exp(-index / 10)
    after = np.flatnonzero(nominal >= pll.STEP_AT)
    error[after] = -pll.STEP * np.exp(-np.arange(after.size) / 8)
    divided = reference + error

    # Output edges carry a sinusoidal phase at the reference frequency
    beta = 2 * 10 ** (spur_dbc / 20)
    count = np.arange(int(pll.STOP / OUT_PERIOD) - 2)
    ideal = count * OUT_PERIOD + 0.5e-9
    output = ideal + beta * OUT_PERIOD / (2 * np.pi) * np.sin(2 * np.pi * ideal / pll.REF_PERIOD)

    return {
        "time": t,
        "v(ref_clk)": clock(t, reference, pll.REF_PERIOD / 2),
        "v(clk_div)": clock(t, divided, pll.REF_PERIOD / 2),
        "v(clk_out)": clock(t, output, OUT_PERIOD / 2),
        "v(xpll.vctrl)": np.full(t.size, 0.3),
        "i(vdd)": np.full(t.size, -5e-3),
    }


@pytest.mark.parametrize("offset", [2e-12, -2e-12])
def test_known_loop(offset):
    print(f"loop figures: synthetic loop with a {offset * 1e12:+.0f} ps offset")
    figures = pll.loop_figures(loop_waves(offset), VDD)
    print(f"loop figures: {figures}")
    assert figures["lock_pp_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["mean_phase_ps"] == pytest.approx(offset * 1e12, abs=0.01)
    assert figures["power_mw"] == pytest.approx(3.5, rel=1e-6)
    assert figures["spur_dbc"] == pytest.approx(-50.0, abs=0.3)
    assert figures["f_out_ghz"] == pytest.approx(3.75, rel=1e-5)
    assert figures["vctrl_v"] == pytest.approx(0.3)

    # 100 ps decaying over 8 cycles falls under 5 ps on the 24th edge after the step
    first = pll.STEP_AT + 3.8e-9 + pll.STEP + EDGE / 2
    assert figures["step_settle_ns"] == pytest.approx((first + 24 * pll.REF_PERIOD - pll.STEP_AT) * 1e9, abs=0.01)
    assert figures["step_peak_ps"] == pytest.approx(100.0, abs=0.5)


def test_weaker_spur_reads_lower():
    print("loop figures: spur at -40 and -60 dBc")
    loud = pll.loop_figures(loop_waves(0.0, -40.0), VDD)["spur_dbc"]
    quiet = pll.loop_figures(loop_waves(0.0, -60.0), VDD)["spur_dbc"]
    assert loud == pytest.approx(-40.0, abs=0.3)
    assert quiet == pytest.approx(-60.0, abs=0.5)


def test_missing_or_dead_input_fails():
    print("loop figures: a missing vector and a dead divided clock")
    waves = loop_waves(0.0)
    del waves["v(clk_div)"]
    with pytest.raises(KeyError):
        pll.loop_figures(waves, VDD)

    waves = loop_waves(0.0)
    waves["v(clk_div)"] = np.zeros(waves["time"].size)
    with pytest.raises(ValueError):
        pll.loop_figures(waves, VDD)


def test_short_run_fails():
    print("loop figures: a run that ends before the step")
    waves = loop_waves(0.0)
    keep = waves["time"] < 300e-9
    with pytest.raises(RuntimeError):
        pll.loop_figures({name: wave[keep] for name, wave in waves.items()}, VDD)
