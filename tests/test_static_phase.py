# static phase tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import measure, mismatch, ngspice, static_phase  # noqa: E402
from cupll.loop_constants import REF_EDGE, REF_PERIOD  # noqa: E402

UP = 200e-6
DOWN = 180e-6


def run_charges(phase, start_drift=0.0, up=UP, down=DOWN, delta=static_phase.DELTA):
    """Charges of a pump whose net charge is zero with the divided clock phase behind the reference.

    A late divided clock lengthens the up pulse and an early one the dn pulse."""
    aligned = -phase * (up if phase > 0 else down)

    def charge(offset):
        return aligned + offset * (up if offset > 0 else down)

    return {"q_start": aligned + start_drift, "q_aligned": aligned, "q_late": charge(delta),
            "q_early": charge(-delta)}


def log_of(values):
    return "\n".join(f"{name}             =   {value:.6e} from=  8.00000e-09 to=  1.20000e-08"
                     for name, value in values.items()) + "\n"


def wave_rises(text, level):
    numbers = np.array(text.split(), dtype=float)
    t, v = numbers[0::2], numbers[1::2]
    return measure.crossings(t, v, level, "rise")


@pytest.mark.parametrize("phase", [5e-12, -5e-12, 0.4e-12, -12e-12])
def test_phase_offset_known_answer(phase):
    found, current = static_phase.phase_offset(run_charges(phase))
    print(f"\nplanted {phase * 1e12:+.1f} ps: found {found * 1e12:+.4f} ps at {current * 1e6:.1f} uA")
    assert found == pytest.approx(phase, rel=1e-9)

    # A net down charge is restored by the up current, and a net up charge by the down current
    assert current == pytest.approx(UP if phase > 0 else DOWN, rel=1e-9)


def test_phase_offset_fails_on_swapped_cycles_or_no_gain():
    charges = run_charges(5e-12)
    swapped = dict(charges, q_late=charges["q_early"], q_early=charges["q_late"])
    with pytest.raises(ValueError, match="does not rise"):
        static_phase.phase_offset(swapped)
    with pytest.raises(ValueError, match="does not rise"):
        static_phase.phase_offset(dict(charges, q_late=charges["q_aligned"]))
    with pytest.raises(ValueError, match="differ by over"):
        static_phase.phase_offset(run_charges(5e-12, up=5 * DOWN))


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_offset_fails_when_the_aligned_cycles_drift_either_way(sign):
    limit = static_phase.STEADY_PS * 1e-12 * UP
    static_phase.phase_offset(run_charges(3e-12, start_drift=sign * 0.5 * limit))
    with pytest.raises(ValueError, match="aligned cycles differ"):
        static_phase.phase_offset(run_charges(3e-12, start_drift=sign * 1.5 * limit))


def test_static_phase_takes_the_mean_either_way():
    assert static_phase.static_phase(4.5, 20.0) == pytest.approx(24.5)
    assert static_phase.static_phase(-4.5, 20.0) == pytest.approx(24.5)
    assert static_phase.static_phase(-6.0, 20.0) > static_phase.static_phase(4.5, 20.0)
    for mean, spread in ((float("nan"), 1.0), (1.0, -1.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            static_phase.static_phase(mean, spread)


def test_three_sigma_known_spread_in_either_order():
    phases = np.where(np.arange(20) % 2, 1e-12, -1e-12) + 3e-12
    sample = np.std(phases, ddof=1)
    spread = static_phase.three_sigma(phases)
    print(f"\n3 sigma {spread * 1e12:.4f} ps from a sample sigma of {sample * 1e12:.4f} ps")
    assert spread == pytest.approx(3 * 1.37 * sample, rel=0.01)
    assert static_phase.three_sigma(phases[::-1]) == pytest.approx(spread, rel=1e-12)
    wide = np.concatenate([phases[:10], 4 * (phases[10:] - 3e-12) + 3e-12])
    assert static_phase.three_sigma(wide) == pytest.approx(static_phase.three_sigma(wide[::-1]), rel=1e-12)
    assert static_phase.three_sigma(wide) > spread


def test_clock_waves_are_aligned_then_late_then_early():
    vdd = 0.7
    reference = wave_rises(static_phase.clock_wave([0.0] * len(static_phase.SHIFTS), vdd), vdd / 2)
    divided = wave_rises(static_phase.clock_wave(static_phase.SHIFTS, vdd), vdd / 2)
    planned = static_phase.FIRST + REF_PERIOD * np.arange(len(static_phase.SHIFTS)) + REF_EDGE / 2
    assert reference == pytest.approx(planned, abs=1e-15)
    delta = static_phase.DELTA
    assert divided - reference == pytest.approx([0, 0, 0, delta, -delta], abs=1e-15)


def test_deck_holds_the_code_and_the_lock_voltage():
    text = static_phase.deck(".include header", "* blocks", 0.7, 5, 0.2873)
    assert "Vc0 c0 0 {1*vdd}" in text and "Vc1 c1 0 {0*vdd}" in text and "Vc2 c2 0 {1*vdd}" in text
    assert "Vhold vctrl 0 0.28730" in text
    assert "$" not in text.replace(" $ ", "")
    for code, vctrl in ((8, 0.3), (-1, 0.3), (2.0, 0.3), (3, 0.0), (3, float("nan"))):
        with pytest.raises(ValueError):
            static_phase.deck(".include header", "* blocks", 0.7, code, vctrl)


def test_charges_fail_on_a_missing_or_failed_measure():
    values = run_charges(5e-12)
    assert static_phase.charges(log_of(values)) == pytest.approx(values)
    missing = {name: value for name, value in values.items() if name != "q_late"}
    with pytest.raises(ngspice.SimulationError, match="q_late"):
        static_phase.charges(log_of(missing))
    failed = log_of(missing) + ".meas tran q_late integ i(vhold) from=1.2e-08 to=1.6e-08 failed!\n"
    with pytest.raises(ngspice.SimulationError, match="q_late"):
        static_phase.charges(failed)


def seeded_runs(logs):
    def fake(make_deck, seeds, folder, workers, name, timeout_minutes):
        for seed in seeds:
            make_deck(seed)
        return {seed: (logs(seed), Path(folder) / f"seed{seed:02d}" / f"{name}.raw") for seed in seeds}
    return fake


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* tt_0v70_25c\n")
    cells.write_text(".subckt pfd a b\nNa a b 0 0 nmos_lvt\n.ends pfd\n"
                     ".subckt chargepump a b\nNb a b 0 0 nmos_lvt\n.ends chargepump\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return tmp_path


def test_seed_phases_keep_the_plain_run_apart(netlists, monkeypatch):
    decks = {}

    def logs(seed):
        return log_of(run_charges((seed + 1) * 1e-12))

    def fake(make_deck, seeds, folder, workers, name, timeout_minutes):
        decks.update({seed: make_deck(seed) for seed in seeds})
        return seeded_runs(logs)(make_deck, seeds, folder, workers, name, timeout_minutes)

    monkeypatch.setattr(mismatch, "run_seeds", fake)
    results = static_phase.seed_phases(netlists / "runs", 0.7, 3, 0.3)
    assert "delvtrand" not in decks[0] and decks[1].count("delvtrand") == 2
    values = static_phase.figures(results)
    assert values["static_systematic_ps"] == pytest.approx(1.0)
    assert values["static_seed_mean_ps"] == pytest.approx(11.5)


@pytest.mark.parametrize("garble", ["missing", "nan", "swapped"])
def test_a_missing_or_garbled_seed_run_fails(netlists, monkeypatch, garble):
    def logs(seed):
        values = run_charges(2e-12)
        if seed == 7:
            if garble == "missing":
                del values["q_aligned"]
            elif garble == "nan":
                return log_of(values).replace(f"{values['q_late']:.6e}", "nan")
            else:
                values["q_late"], values["q_early"] = values["q_early"], values["q_late"]
        return log_of(values)

    monkeypatch.setattr(mismatch, "run_seeds", seeded_runs(logs))
    with pytest.raises(ngspice.SimulationError, match="seed 7"):
        static_phase.seed_phases(netlists / "runs", 0.7, 3, 0.3)


def test_a_failed_seed_run_fails_the_set(netlists, monkeypatch):
    def fake(make_deck, seeds, folder, workers, name, timeout_minutes):
        raise mismatch.SeedFailure({4: "ngspice exited with 1"}, {})

    monkeypatch.setattr(mismatch, "run_seeds", fake)
    with pytest.raises(ngspice.SimulationError, match="seed 4"):
        static_phase.seed_phases(netlists / "runs", 0.7, 3, 0.3)


def test_figures_need_every_seed():
    results = {seed: (1e-12 * seed, UP) for seed in range(21)}
    assert static_phase.figures(results)["static_systematic_ps"] == pytest.approx(0.0)
    del results[12]
    with pytest.raises(ValueError, match="seed 12"):
        static_phase.figures(results)


def test_entry_point_fails_without_the_netlists_or_on_another_corner(netlists, tmp_path, capsys):
    arguments = ["--code", "3", "--vctrl", "0.3", "--folder", str(tmp_path / "runs")]
    assert static_phase.main(["--corner", "tt_0v70_25c", "--netlists", str(tmp_path / "none"), *arguments]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert static_phase.main(["--corner", "ss_0v665_125c", "--netlists", str(netlists), *arguments]) == 1
    assert "is not for ss_0v665_125c" in capsys.readouterr().err
