# loop hold figures

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import loop_hold  # noqa: E402

VDD = 0.7
EDGE = 20e-12
RING_PERIOD = loop_hold.REF_PERIOD / loop_hold.DIVIDE
GRID = 0.5e-12


def clock(t, rises, high):
    """A clock with linear 20 ps edges, rising at the given times."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + EDGE, rise + high, rise + high + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def test_ring_frequency_known():
    print("ring frequency: 3.75 GHz clock with 0.3 ps alternating edge error")
    t = np.arange(0.0, 6e-9, GRID)
    rises = 0.1e-9 + np.arange(20) * RING_PERIOD + 0.3e-12 * (-1.0) ** np.arange(20)
    frequency = loop_hold.ring_frequency(t, clock(t, rises, RING_PERIOD / 2), VDD, 1e-9, 5e-9)
    assert frequency == pytest.approx(loop_hold.TARGET, rel=2e-4)


def test_ring_frequency_missing():
    print("ring frequency: a stopped ring must fail")
    t = np.arange(0.0, 6e-9, GRID)
    with pytest.raises(ValueError):
        loop_hold.ring_frequency(t, np.zeros(t.size), VDD, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        loop_hold.ring_frequency(t, np.full(t.size, np.nan), VDD, 1e-9, 5e-9)


def edges(first, cycles, divide=loop_hold.DIVIDE, slip=None):
    """Reference, divider and ring edges of a locked loop, the divider one ring edge early from period slip."""
    ref = first + np.arange(cycles) * loop_hold.REF_PERIOD
    ring = first + np.arange(cycles * divide) * RING_PERIOD + 10e-12
    index = np.arange(cycles) * divide
    if slip is not None:
        index[slip:] -= 1
    div = ring[index] - 10e-12
    return ref, div, ring


def test_count_errors_known():
    print("count errors: a locked loop counts none, a period of N - 1 counts on ring and output")
    ref, div, ring = edges(1e-9, 12)
    assert loop_hold.count_errors(ref, div, ring, ring + 5e-12) == 0
    ref, div, ring = edges(1e-9, 12, slip=3)
    assert loop_hold.count_errors(ref, div, ring, ring + 5e-12) == 2
    ref, div, ring = edges(1e-9, 12, divide=14)
    assert loop_hold.count_errors(ref, div, ring, ring) > 10


def test_count_errors_missing():
    print("count errors: an empty divider must fail")
    ref, _, ring = edges(1e-9, 12)
    with pytest.raises(ValueError):
        loop_hold.count_errors(ref, np.array([]), ring, ring)


def decay(start, count, time_constant):
    return start * np.exp(-np.arange(count) / time_constant)


def test_correction_known():
    print("correction: 100 ps late reference recovering over 6 cycles")
    hold = 2e-12
    errors = hold + decay(-loop_hold.STEP, 25, 6)
    sign, recovered = loop_hold.correction(errors, hold, loop_hold.STEP)
    assert sign == 1
    assert recovered == pytest.approx(100 * (1 - np.exp(-22 / 6)), abs=1.0)


def test_correction_wrong_sign():
    print("correction: an error that grows after the step gives -1")
    hold = 0.0
    errors = -loop_hold.STEP * (1 + 0.05 * np.arange(25))
    sign, recovered = loop_hold.correction(errors, hold, loop_hold.STEP)
    assert sign == -1
    assert recovered < 0


def test_correction_garbled():
    print("correction: a missing step, a step of the wrong polarity and NaN must fail")
    with pytest.raises(ValueError):
        loop_hold.correction(np.full(25, 1e-12), 0.0, loop_hold.STEP)
    with pytest.raises(ValueError):
        loop_hold.correction(decay(loop_hold.STEP, 25, 6), 0.0, loop_hold.STEP)
    with pytest.raises(ValueError):
        loop_hold.correction(np.full(25, np.nan), 0.0, loop_hold.STEP)
    with pytest.raises(ValueError):
        loop_hold.correction(np.full(3, -loop_hold.STEP), 0.0, loop_hold.STEP)


def hold_waves(hold_error, first=9.7e-9):
    """A loop held for 10 cycles with alternating error, then a late reference recovering, its ring
    at the target from the start."""
    planned = loop_hold.planned_edges(first)
    cycles = planned.size
    errors = hold_error + 1.5e-12 * (-1.0) ** np.arange(cycles)
    errors[loop_hold.HOLD_CYCLES:] = hold_error + decay(-loop_hold.STEP, loop_hold.STEP_CYCLES, 6)
    divided = planned + errors
    stop = planned[-1] + loop_hold.STOP_TAIL
    t = np.arange(0.0, stop, GRID)

    # ring edges follow the divider, N to a period, and run at the target before it
    ring = np.concatenate([start + np.arange(loop_hold.DIVIDE) * (end - start) / loop_hold.DIVIDE
                           for start, end in zip(divided[:-1], divided[1:])])
    early = divided[0] - np.arange(1, int(divided[0] / RING_PERIOD))[::-1] * RING_PERIOD
    ring = np.concatenate([early, ring, divided[-1] + np.arange(2) * RING_PERIOD])
    return first, errors, {
        "time": t,
        "v(ref_clk)": clock(t, planned, loop_hold.REF_PERIOD / 2),
        "v(clk_div)": clock(t, divided, loop_hold.REF_PERIOD / 2),
        "v(xpll.clk_ring)": clock(t, ring - 10e-12, RING_PERIOD / 2 - EDGE),
        "v(clk_out)": clock(t, ring, RING_PERIOD / 2 - EDGE),
        "i(vdd)": np.full(t.size, -5e-3),
    }


@pytest.mark.parametrize("offset", [2e-12, -2e-12])
def test_hold_figures_known(offset):
    print(f"hold figures: synthetic loop held with a {offset * 1e12:+.0f} ps offset")
    first, errors, waves = hold_waves(offset)
    figures, ref, measured = loop_hold.hold_figures(waves, VDD, first, divider_first=first + errors[0] + EDGE / 2)
    print(f"hold figures: {figures}")
    assert figures["hold_pp_ps"] == pytest.approx(3.0, abs=0.1)
    assert figures["hold_mean_phase_ps"] == pytest.approx(offset * 1e12, abs=0.2)
    assert figures["count_errors"] == 0
    assert figures["correction_sign"] == 1
    assert figures["power_mw"] == pytest.approx(3.5, rel=1e-3)
    assert figures["ring_error_pct"] == pytest.approx(0.0, abs=2e-4)
    assert figures["first_edge_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert measured[loop_hold.HOLD_CYCLES] * 1e12 == pytest.approx(offset * 1e12 - 100, abs=0.2)


def test_hold_figures_short_run():
    print("hold figures: a run that stops early must fail")
    first, _, waves = hold_waves(0.0)
    cut = waves["time"] < waves["time"][-1] * 0.8
    with pytest.raises(ValueError):
        loop_hold.hold_figures({name: wave[cut] for name, wave in waves.items()}, VDD, first)


def test_hold_figures_missing_edge():
    print("hold figures: a divided clock that stops before the last reference edge must fail")
    first, errors, waves = hold_waves(0.0)
    last = loop_hold.planned_edges(first)[-1] + errors[-1]
    waves["v(clk_div)"] = np.where(waves["time"] < last - 1e-9, waves["v(clk_div)"], 0.0)
    with pytest.raises(ValueError):
        loop_hold.hold_figures(waves, VDD, first)


def test_step_table(tmp_path):
    print("step table: one row a reference cycle from the step on")
    first, _, waves = hold_waves(0.0)
    _, ref, errors = loop_hold.hold_figures(waves, VDD, first)
    path = tmp_path / "hold_step.csv"
    loop_hold.write_step_table(path, ref, errors)
    rows = path.read_text().strip().split("\n")
    assert rows[0] == "ref_edge_ns,since_step_ns,error_ps"
    assert len(rows) == 1 + loop_hold.STEP_CYCLES
    assert float(rows[1].split(",")[2]) == pytest.approx(-100, abs=0.5)


def probe_waves(first, probe, to_down, to_up):
    """Probe reference edge and PFD outputs, with first the divider edge's mid-level crossing."""
    t = np.arange(0.0, 6e-9, GRID)
    return t, {"v(ref_clk)": clock(t, [probe], 2e-9), "v(xpll.up)": clock(t, [probe + to_up], 40e-12),
               "v(dn)": clock(t, [first + to_down - EDGE / 2], 40e-12 + probe + to_up - first - to_down)}


def test_pfd_delays_known():
    print("PFD delays: dn 31 ps after the divider edge, up 18 ps after the probe")
    t, waves = probe_waves(3.7e-9, 3.8e-9, 31e-12, 18e-12)
    to_up, to_down = loop_hold.pfd_delays(t, waves, VDD, 3.7e-9)
    assert to_up == pytest.approx(18e-12, abs=0.3e-12)
    assert to_down == pytest.approx(31e-12, abs=0.3e-12)
    t, waves = probe_waves(3.7e-9, 3.8e-9, 18e-12, 31e-12)
    to_up, to_down = loop_hold.pfd_delays(t, waves, VDD, 3.7e-9)
    assert to_up - to_down == pytest.approx(13e-12, abs=0.5e-12)


def test_pfd_delays_missing():
    print("PFD delays: no probe edge or no up edge must fail")
    t, waves = probe_waves(3.7e-9, 3.8e-9, 31e-12, 18e-12)
    with pytest.raises(ValueError):
        loop_hold.pfd_delays(t, dict(waves, **{"v(ref_clk)": np.zeros(t.size)}), VDD, 3.7e-9)
    with pytest.raises(ValueError):
        loop_hold.pfd_delays(t, dict(waves, **{"v(xpll.up)": np.zeros(t.size)}), VDD, 3.7e-9)
    with pytest.raises(KeyError):
        loop_hold.pfd_delays(t, {"v(ref_clk)": waves["v(ref_clk)"]}, VDD, 3.7e-9)


def test_next_voltage_known():
    print("lock search: guessed slope after one run, then the secant through the last two")
    target = loop_hold.TARGET
    assert loop_hold.next_voltage([0.30], [target * 1.005], 25e9, 0.26, 0.34) == pytest.approx(
        0.30 - 0.005 * target / (1.005 * 25e9), abs=1e-9)
    volts, freqs = [0.30, 0.2992], [target + 20e6, target]
    assert loop_hold.next_voltage(volts, freqs, 40e9, 0.26, 0.34) == pytest.approx(0.2992, abs=1e-9)
    volts, freqs = [0.29, 0.30], [target - 250e6, target + 250e6]
    assert loop_hold.next_voltage(volts, freqs, 1e9, 0.26, 0.34) == pytest.approx(0.295, abs=1e-9)


def test_next_voltage_garbled():
    print("lock search: a falling or missing curve must fail")
    target = loop_hold.TARGET
    with pytest.raises(ValueError):
        loop_hold.next_voltage([0.29, 0.30], [target + 1e8, target - 1e8], 25e9, 0.26, 0.34)
    with pytest.raises(ValueError):
        loop_hold.next_voltage([0.30], [target], -25e9, 0.26, 0.34)
    with pytest.raises(ValueError):
        loop_hold.next_voltage([0.30], [float("nan")], 25e9, 0.26, 0.34)
    with pytest.raises(ValueError):
        loop_hold.next_voltage([], [], 25e9, 0.26, 0.34)


@pytest.mark.parametrize("divide, edge", [(15, 9.6830e-9), (8, 10.01e-9)])
def test_first_probe_follows_n(divide, edge):
    print(f"first probe at N = {divide}: after the divider edge seen at {edge * 1e9:.2f} ns, then the run ends")
    probe = loop_hold.first_probe(divide / loop_hold.REF_PERIOD)
    assert edge + loop_hold.PROBE_MARGIN < probe < edge + 1e-9
    assert loop_hold.pre_stop(probe) == pytest.approx(probe + loop_hold.PROBE_TAIL)


def test_scaled_start_known():
    print("scaled start: a pre-run 0.16% slow moves the first edge 0.16% earlier at the target")
    frequency = loop_hold.TARGET * (1 - 0.0016)
    scale, first = loop_hold.scaled_start(frequency, 9.6984e-9)
    assert scale == pytest.approx(0.9984, abs=1e-9)
    assert first == pytest.approx(9.6984e-9 * 0.9984, abs=1e-15)
    with pytest.raises(ValueError):
        loop_hold.scaled_start(float("nan"), 9.7e-9)
    with pytest.raises(ValueError):
        loop_hold.scaled_start(loop_hold.TARGET, -1.0)


class FakeRing:
    """Pre-runs of a ring whose frequency rises 25 GHz/V through the target at 0.3 V, with the
    divider's first edge 36.31 ring periods from the start and the PFD probe seen when it lands."""

    def __init__(self, slope=25e9, lock=0.3):
        self.slope, self.lock, self.runs = slope, lock, []

    def __call__(self, preset, vdd, vtune, folder, tag, max_step, probe):
        frequency = loop_hold.TARGET + self.slope * (vtune - self.lock)
        first = 36.31 / frequency
        self.runs.append((vtune, probe))
        seen = probe is not None and probe > first + loop_hold.PROBE_MARGIN
        return frequency, first, (1.5e-12 if seen else None)


def search(monkeypatch, ring, volt, slope):
    monkeypatch.setattr(loop_hold, "pre_run", ring)
    return loop_hold.lock_voltage("tt_0v70_25c", {}, VDD, None, guess=(volt, slope))


def test_search_one_pre_run(monkeypatch):
    print("lock search: 0.16% off, one pre-run and a step along the slope")
    ring = FakeRing()
    volt = 0.3 - 0.0016 * loop_hold.TARGET / 25e9
    lock = search(monkeypatch, ring, volt, 25e9 / (1 - 0.0016))
    assert lock.runs == 1 and len(ring.runs) == 1
    assert lock.vtune == pytest.approx(0.3, abs=1e-7)
    assert lock.scale == pytest.approx(1 - 0.0016, rel=1e-9)
    assert lock.first == pytest.approx(36.31 / loop_hold.TARGET, rel=1e-9)
    assert lock.pfd_offset == pytest.approx(1.5e-12)


def test_search_far_off_runs_again(monkeypatch):
    print("lock search: 1% off with a slope 10% out takes a second pre-run")
    ring = FakeRing()
    volt = 0.3 - 0.01 * loop_hold.TARGET / 25e9
    lock = search(monkeypatch, ring, volt, 22.5e9)
    assert lock.runs >= 2
    assert abs(loop_hold.TARGET + 25e9 * (lock.vtune - 0.3) - loop_hold.TARGET) / loop_hold.TARGET < 1e-4
    assert lock.first == pytest.approx(36.31 / loop_hold.TARGET, rel=2e-4)


def test_search_probe_missed(monkeypatch):
    print("lock search: a probe ahead of the divider edge is taken again after it")
    ring = FakeRing()
    monkeypatch.setattr(loop_hold, "PROBE_CYCLES", 1.0)
    lock = search(monkeypatch, ring, 0.3, 25e9)
    assert lock.runs == 2
    assert ring.runs[1][1] == pytest.approx(36.31 / loop_hold.TARGET + loop_hold.PROBE_LAG, rel=1e-9)


def test_search_falling_ring_fails(monkeypatch):
    print("lock search: a ring that slows as vtune rises must fail")
    with pytest.raises(ValueError):
        search(monkeypatch, FakeRing(slope=-25e9), 0.29, 25e9)
