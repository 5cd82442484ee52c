# pfd tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, ngspice  # noqa: E402
from cupll.corners import CORNERS  # noqa: E402


# The reset pulse must be 40 to 50 ps at ss and outlast the pump's switching (about 10 ps at ff).
RESET_WIDTH = {
    "tt_0v70_25c": (25e-12, 45e-12),
    "ss_0v665_125c": (40e-12, 50e-12),
    "ff_0v735_m40c": (15e-12, 45e-12),
}
WIDTH_ERROR = 3e-12
SYMMETRY = 1e-12
COMPLEMENT_SKEW = 2e-12
OFF_LEVEL = 0.1

# Reference edges with the divided clock's offset from each, and the span held with en low
CHECKED_EDGES = ((1e-9, 0.0), (5e-9, 100e-12), (9e-9, -100e-12))
EDGE_WINDOW = 0.6e-9
EN_LOW_SPAN = (11.2e-9, 14e-9)
PUMP_START = 0.31


def high_pulses(t, v, level, start, stop):
    """Widths of the high pulses of v that rise inside start to stop."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"the pulse rising at {rise:.4e} s never falls")
        widths.append(float(later[0] - rise))
    return widths


def run_phase(corner, folder):
    settings = CORNERS[corner]
    template = string.Template((ROOT / "tests/cases/pfd_phase.sp").read_text())
    deck = template.substitute(
        models=settings["models"], spice=ROOT / "spice", vdd=settings["vdd"],
        temp=settings["temp"], res_scale=settings["res_scale"], cap_scale=settings["cap_scale"],
        wire_cap="0.15f", start=PUMP_START)
    log, raw = ngspice.run(deck, folder, "pfd_phase", timeout_minutes=3)
    return measure.read_raw(raw, ["up", "upb", "dn", "dnb"])


def test_high_pulses_known_signal():
    t = np.linspace(0, 10e-9, 10001)
    wave = ((t > 2e-9) & (t < 2.1e-9)) | ((t > 6e-9) & (t < 6.05e-9))
    widths = high_pulses(t, wave.astype(float), 0.5, 1e-9, 9e-9)
    assert widths == pytest.approx([100e-12, 50e-12], abs=2e-12)
    assert high_pulses(t, wave.astype(float), 0.5, 5e-9, 9e-9) == pytest.approx([50e-12], abs=2e-12)
    assert high_pulses(t, 1.0 - wave, 0.5, 1e-9, 5e-9) == pytest.approx([3.9e-9], abs=2e-12)
    with pytest.raises(ValueError):
        high_pulses(t, (t > 8e-9).astype(float), 0.5, 1e-9, 9.5e-9)
    with pytest.raises(ValueError):
        high_pulses(t[:-1], wave.astype(float), 0.5, 1e-9, 9e-9)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pfd_pulses(corner, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    print(f"\n{corner}: divided clock 0, +100 and -100 ps from the reference, pump at code 7 as load")
    wave = run_phase(corner, tmp_path)
    t = wave["time"]

    # Measure both outputs at each reference edge
    for edge, offset in CHECKED_EDGES:
        start, stop = edge - 0.1e-9 + min(offset, 0), edge + EDGE_WINDOW
        up = high_pulses(t, wave["up"], vdd / 2, start, stop)
        dn = high_pulses(t, wave["dn"], vdd / 2, start, stop)
        upb = high_pulses(t, vdd - wave["upb"], vdd / 2, start, stop)
        dnb = high_pulses(t, vdd - wave["dnb"], vdd / 2, start, stop)
        assert len(up) == len(dn) == len(upb) == len(dnb) == 1, (up, dn, upb, dnb)
        up, dn, upb, dnb = up[0], dn[0], upb[0], dnb[0]
        print(f"{corner}: divided clock {offset * 1e12:+.0f} ps: up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps, "
              f"upb {upb * 1e12:.2f} ps, dnb {dnb * 1e12:.2f} ps")

        # Check the width difference and the reset pulse
        assert up - dn == pytest.approx(offset, abs=WIDTH_ERROR if offset else SYMMETRY)
        low, high = RESET_WIDTH[corner]
        assert low < min(up, dn) < high
        assert abs(upb - up) < COMPLEMENT_SKEW and abs(dnb - dn) < COMPLEMENT_SKEW

    # Check that en low holds both outputs off
    held = (t >= EN_LOW_SPAN[0]) & (t <= EN_LOW_SPAN[1])
    print(f"{corner}: en low, up peaks at {wave['up'][held].max():.4f} V, dn at {wave['dn'][held].max():.4f} V")
    assert wave["up"][held].max() < OFF_LEVEL * vdd and wave["dn"][held].max() < OFF_LEVEL * vdd
    assert wave["upb"][held].min() > (1 - OFF_LEVEL) * vdd and wave["dnb"][held].min() > (1 - OFF_LEVEL) * vdd
