# ring bench arithmetic tests

import numpy as np
import pytest

from cupll import ngspice, ring_bench

LEVEL_LOG = "Note: no compatibility mode selected!\nlevel_lo = 2.52864e-01\nlevel_hi = 3.99488e-01\n"


def test_sweep_points_around_the_lock_range():
    print("sweep points from the floor through the lock range to the top")
    points = ring_bench.sweep_points(0.25, 0.40)
    assert np.allclose(points, [0.20, 0.25, 0.325, 0.40, 0.45])


def test_levels_from_a_known_log():
    print("preset levels read from a level log")
    v_lo, v_hi = ring_bench.levels_from_log(LEVEL_LOG)
    assert v_lo == pytest.approx(0.2529, abs=1e-9) and v_hi == pytest.approx(0.3995, abs=1e-9)
    points = ring_bench.sweep_points(v_lo, v_hi)
    assert points[1] == v_lo and points[-2] == v_hi


def test_levels_that_are_missing_or_swapped_fail():
    print("a missing, swapped or collapsed level stops the bench")
    with pytest.raises(ngspice.SimulationError):
        ring_bench.levels_from_log(LEVEL_LOG.replace("level_hi = 3.99488e-01\n", ""))
    with pytest.raises(ngspice.SimulationError):
        ring_bench.levels_from_log("level_lo = 3.995e-01\nlevel_hi = 2.529e-01\n")
    with pytest.raises(ngspice.SimulationError):
        ring_bench.levels_from_log("level_lo = 3.0e-01\nlevel_hi = 3.1e-01\n")
    with pytest.raises(ngspice.SimulationError):
        ring_bench.levels_from_log("level_lo = 0.0\nlevel_hi = 7.0e-01\n")


def test_chains_cover_every_band_once_in_order():
    print("band chains for one, three and eight workers")
    assert ring_bench.chains(1) == [list(range(8))]
    assert ring_bench.chains(3) == [[0, 1, 2], [3, 4, 5], [6, 7]]
    assert ring_bench.chains(12) == [[band] for band in range(8)]
    with pytest.raises(ValueError):
        ring_bench.chains(0)


def test_band_guess_falls_with_the_bank():
    print("first guess of a chain scaled by the switched capacitance")
    guesses = np.array([2e9, 4e9])
    assert np.allclose(ring_bench.band_guess(guesses, 0), guesses)
    seventh = ring_bench.band_guess(guesses, 7)
    assert np.allclose(seventh / guesses, 30 / (30 + 7 * 11.4))
    assert 0.25 < seventh[0] / guesses[0] < 0.31


def test_run_band_passes_its_niceness(monkeypatch, tmp_path):
    print("sweep runs in the background, other callers in the foreground")
    seen = []

    def fake_run(text, folder, name, timeout_minutes=30, niceness=0):
        seen.append(niceness)
        raise ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ring_bench.ngspice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for niceness in (0, ngspice.BACKGROUND):
        with pytest.raises(ngspice.SimulationError):
            ring_bench.run_band(tmp_path, 0.7, 0, [0.3], [3e9], "probe", niceness=niceness)
    with pytest.raises(ngspice.SimulationError):
        ring_bench.run_band(tmp_path, 0.7, 0, [0.3], [3e9], "probe")
    assert seen == [0, ngspice.BACKGROUND, 0]
