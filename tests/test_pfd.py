# pfd tests

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, ngspice  # noqa: E402
from cupll.corners import TYPICAL  # noqa: E402


# The reset pulse must be 40 to 50 ps at ss, and tt runs it about 1.35 times faster.
RESET_WIDTH = (25e-12, 45e-12)
WIDTH_ERROR = 3e-12
SYMMETRY = 1e-12
COMPLEMENT_SKEW = 2e-12
OFF_LEVEL = 0.1

# Reference edges whose pulses are checked, and the span held with en low
CHECKED_EDGES = (1e-9, 5e-9)
EDGE_WINDOW = 0.6e-9
EN_LOW_SPAN = (7.2e-9, 10e-9)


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


def run_phase(offset, folder):
    template = string.Template((ROOT / "tests/cases/pfd_phase.sp").read_text())
    deck = template.substitute(
        models=TYPICAL["models"], spice=ROOT / "spice", vdd=TYPICAL["vdd"],
        temp=TYPICAL["temp"], res_scale=TYPICAL["res_scale"], cap_scale=TYPICAL["cap_scale"],
        wire_cap="0.15f", offset=f"{offset:.4e}")
    log, raw = ngspice.run(deck, folder, "pfd_phase", timeout_minutes=2)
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


@pytest.mark.parametrize("offset", [0.0, 100e-12, -100e-12], ids=["equal", "ref_leads", "ref_lags"])
def test_pfd_pulses(offset, tmp_path):
    vdd = TYPICAL["vdd"]
    print(f"\ntt_0v70_25c: divided clock {offset * 1e12:+.0f} ps after the reference")
    wave = run_phase(offset, tmp_path)
    t = wave["time"]

    # Measure both outputs at two reference edges
    for edge in CHECKED_EDGES:
        start, stop = edge - 0.1e-9 + min(offset, 0), edge + EDGE_WINDOW
        up = high_pulses(t, wave["up"], vdd / 2, start, stop)
        dn = high_pulses(t, wave["dn"], vdd / 2, start, stop)
        upb = high_pulses(t, vdd - wave["upb"], vdd / 2, start, stop)
        dnb = high_pulses(t, vdd - wave["dnb"], vdd / 2, start, stop)
        assert len(up) == len(dn) == len(upb) == len(dnb) == 1, (up, dn, upb, dnb)
        up, dn, upb, dnb = up[0], dn[0], upb[0], dnb[0]
        print(f"  edge at {edge * 1e9:.0f} ns: up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps, "
              f"upb {upb * 1e12:.2f} ps, dnb {dnb * 1e12:.2f} ps")

        # Check the width difference and the reset pulse
        assert up - dn == pytest.approx(offset, abs=WIDTH_ERROR if offset else SYMMETRY)
        assert RESET_WIDTH[0] < min(up, dn) < RESET_WIDTH[1]
        assert abs(upb - up) < COMPLEMENT_SKEW and abs(dnb - dn) < COMPLEMENT_SKEW

    # Check that en low holds both outputs off
    held = (t >= EN_LOW_SPAN[0]) & (t <= EN_LOW_SPAN[1])
    print(f"  en low: up peaks at {wave['up'][held].max():.4f} V, dn at {wave['dn'][held].max():.4f} V")
    assert wave["up"][held].max() < OFF_LEVEL * vdd and wave["dn"][held].max() < OFF_LEVEL * vdd
    assert wave["upb"][held].min() > (1 - OFF_LEVEL) * vdd and wave["dnb"][held].min() > (1 - OFF_LEVEL) * vdd
