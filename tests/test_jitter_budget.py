# jitter budget tests

import math
from pathlib import Path

import numpy as np
import pytest

from cupll import jitter_budget as budget
from cupll import ngspice

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
CASES = Path(__file__).resolve().parent / "cases"


class Isf:
    def __init__(self, node, theta, gamma, q_max):
        self.node, self.theta, self.gamma, self.q_max = node, np.asarray(theta), np.asarray(gamma), q_max


class FirstOrder:
    """A loop whose VCO transfer is jf / (jf + f_loop) and whose reference transfer is N f_loop / (jf + f_loop)."""

    def __init__(self, f_loop, n=15, icp=100e-6):
        self.f_loop, self.n, self.icp = f_loop, n, icp

    def vco_transfer(self, f):
        return 1j * np.asarray(f) / (1j * np.asarray(f) + self.f_loop)

    def closed_loop(self, f):
        return self.n * self.f_loop / (1j * np.asarray(f) + self.f_loop)


def halves(first, second, points=24):
    theta = 2 * np.pi * np.arange(points) / points
    return theta, np.where(theta < np.pi, first, second)


# integration through the loop

def white_fm_variance(level, f_loop, low, high):
    """Integral of level / (f^2 + f_loop^2) from low to high."""
    return level / f_loop * (math.atan(high / f_loop) - math.atan(low / f_loop))


@pytest.mark.parametrize("f_loop", [2e6, 8e6])
def test_white_frequency_noise_through_a_first_order_loop(f_loop):
    level = 185.0 ** 2
    sources = budget.shaped_sources(FirstOrder(f_loop), {}, {"control": lambda f: np.full_like(f, level)}, None, None)
    jitters, total, shares = budget.budget(sources)
    expected = math.sqrt(white_fm_variance(level, f_loop, 1e6, 125e6)) / (2 * math.pi * 3.75e9)
    assert jitters["control"] == pytest.approx(expected, rel=1e-3)
    assert total == pytest.approx(expected, rel=1e-3)
    assert shares == {"control": pytest.approx(1.0)}


def test_doubled_level_gives_root_two():
    loop = FirstOrder(8e6)
    one = budget.budget(budget.shaped_sources(loop, {}, {"c": lambda f: np.full_like(f, 1e4)}, None, None))[1]
    two = budget.budget(budget.shaped_sources(loop, {}, {"c": lambda f: np.full_like(f, 2e4)}, None, None))[1]
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-6)


def test_pump_current_in_band():
    # Far below f_loop the pump's current noise reaches the output as N^2 (2 pi / I_cp)^2 S_i
    loop = FirstOrder(1e9, n=15, icp=160e-6)
    sources = budget.shaped_sources(loop, {}, {}, lambda f: np.full_like(f, 1e-23), None)
    density = sources["pump"](np.array([1e6]))[0]
    assert density == pytest.approx(15 ** 2 * (2 * np.pi / 160e-6) ** 2 * 1e-23, rel=1e-3)


def test_sampled_timing_noise():
    # Variance (2 pi f_ref sigma)^2 spread over 0 to f_ref / 2
    density = budget.sampled_phase_density(1e-12, 250e6)
    assert density * 125e6 == pytest.approx((2 * np.pi * 250e6 * 1e-12) ** 2)


def test_two_sources_add_in_power_and_share():
    loop = FirstOrder(8e6)
    sources = budget.shaped_sources(loop, {}, {"a": lambda f: np.full_like(f, 3e4), "b": lambda f: np.full_like(f, 1e4)},
                                    None, None)
    jitters, total, shares = budget.budget(sources)
    assert total == pytest.approx(math.hypot(jitters["a"], jitters["b"]))
    assert shares["a"] == pytest.approx(0.75) and shares["b"] == pytest.approx(0.25)


@pytest.mark.parametrize("bad", [np.nan, -1.0])
def test_bad_density_fails(bad):
    with pytest.raises(budget.BudgetError):
        budget.integrate(lambda f: np.full_like(f, bad))


def test_table_outside_its_span_fails():
    density = budget.loglog([1e3, 1e9], [1.0, 1.0])
    assert density(np.array([1e6]))[0] == pytest.approx(1.0)
    with pytest.raises(budget.BudgetError):
        density(np.array([2e9]))


# cyclostationary combination

def test_white_combination_by_hand():
    # Gamma = 0.5 on the first half and -1 on the second, white current S1 and then S2
    theta = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    gamma = np.where(theta < np.pi, 0.5, -1.0)
    noise_theta, white = halves(4e-24, 1e-24)
    q_max = 2e-15
    noise = {"o1p": budget.NodeNoise("o1p", noise_theta, white, np.zeros_like(white))}
    coefficients, _ = budget.ring_coefficients(noise, {"o1p": Isf("o1p", theta, gamma, q_max)}, noise_theta)
    expected = (0.25 * 4e-24 + 1.0 * 1e-24) / 2 / q_max ** 2
    assert coefficients["o1p"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first, second", [(4e-24, 1e-24), (1e-24, 4e-24)])
def test_noise_follows_the_isf_in_both_orders(first, second):
    # Only the first half has a sensitivity, so a swapped edge would give the other half's level
    theta = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    gamma = np.where(theta < np.pi, 1.0, 0.0)
    noise_theta, white = halves(first, second)
    noise = {"n": budget.NodeNoise("n", noise_theta, white, np.zeros_like(white))}
    coefficients, _ = budget.ring_coefficients(noise, {"n": Isf("n", theta, gamma, 1.0)}, budget.phase_grid(3600))
    assert coefficients["n"] == pytest.approx(first / 2, rel=0.03)


def test_flicker_takes_the_mean_with_its_sign():
    # Gamma = +1 and -1 on the two halves: flicker K1 and K2 give ((sqrt K1 - sqrt K2) / 2)^2
    theta = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    gamma = np.where(theta < np.pi, 1.0, -1.0)
    grid = budget.phase_grid(3600)
    noise_theta, flicker = halves(9e-20, 1e-20)
    noise = {"n": budget.NodeNoise("n", noise_theta, np.zeros_like(flicker), flicker)}
    _, coefficients = budget.ring_coefficients(noise, {"n": Isf("n", theta, gamma, 1.0)}, grid)
    assert coefficients["n"] == pytest.approx(((3e-10 - 1e-10) / 2) ** 2, rel=0.05)

    # A flicker source spread evenly over an odd ISF gives nothing
    even = {"n": budget.NodeNoise("n", noise_theta, np.zeros_like(flicker), np.full_like(flicker, 9e-20))}
    _, coefficients = budget.ring_coefficients(even, {"n": Isf("n", theta, gamma, 1.0)}, grid)
    assert coefficients["n"] < 1e-3 * 9e-20


def test_nodes_add():
    theta = np.linspace(0, 2 * np.pi, 100, endpoint=False)
    noise_theta, white = halves(1e-24, 1e-24)
    isfs = {name: Isf(name, theta, np.sin(theta + shift), 1e-15) for name, shift in (("a", 0.0), ("b", 1.0))}
    noise = {name: budget.NodeNoise(name, noise_theta, white, np.zeros_like(white)) for name in isfs}
    coefficients, _ = budget.ring_coefficients(noise, isfs)
    assert coefficients["a"] == pytest.approx(0.5e-24 / 1e-30, rel=1e-3)
    assert sum(coefficients.values()) == pytest.approx(1e-24 / 1e-30, rel=1e-3)


def test_missing_isf_or_bad_charge_fails():
    noise_theta, white = halves(1e-24, 1e-24)
    noise = {"a": budget.NodeNoise("a", noise_theta, white, white)}
    with pytest.raises(budget.BudgetError):
        budget.ring_coefficients(noise, {})
    with pytest.raises(budget.BudgetError):
        budget.ring_coefficients(noise, {"a": Isf("a", noise_theta, white, 0.0)})


# period jitter and the closed form

def test_period_jitter_matches_the_phase_density():
    # L(f) = sigma_T^2 f0^3 / f^2, as Eqn. (5) relates them
    white, period = 3e7, 1 / 3.75e9
    sigma = budget.period_jitter(white, period)
    density = budget.phase_density(white, 0.0, 1e6)
    assert density / 2 == pytest.approx(sigma ** 2 / period ** 3 / 1e6 ** 2, rel=1e-9)


def test_lei_white_by_hand():
    kt = BOLTZMANN * 300.0
    sigma = budget.lei_white_period_jitter(5, 400e-6, 40e-15, 600.0, 2e-3, 1e-3, 300.0)
    bracket = 2 * kt / 40e-15 + 2 * kt * 2e-3 * 600 / (math.pi * 40e-15) + 3 * kt * 1e-3 * 600 / (2 * 40e-15)
    assert sigma ** 2 == pytest.approx(2 * 5 * (40e-15 / 400e-6) ** 2 * bracket, rel=1e-12)

    # The load term alone is 4 N k T C / I^2
    alone = budget.lei_white_period_jitter(5, 400e-6, 40e-15, 600.0, 1e-30, 1e-30, 300.0)
    assert alone ** 2 == pytest.approx(4 * 5 * kt * 40e-15 / 400e-6 ** 2, rel=1e-6)


def test_lei_white_refuses_bad_values():
    with pytest.raises(budget.BudgetError):
        budget.lei_white_period_jitter(5, -1e-3, 40e-15, 600.0, 1e-3, 1e-3, 300.0)
    with pytest.raises(budget.BudgetError):
        budget.lei_white_period_jitter(5, 1e-3, 40e-15, math.nan, 1e-3, 1e-3, 300.0)


# cycle sampling

def test_cycle_points_from_the_rising_crossing():
    period = 1 / 3.75e9
    t = np.linspace(0, 8 * period, 8001)
    waves = {"o1p": 0.1 + 0.1 * np.sin(2 * np.pi * t / period), "o1n": 0.1 - 0.1 * np.sin(2 * np.pi * t / period),
             "late": np.sin(2 * np.pi * t / period - np.pi / 2)}
    found, theta, points = budget.cycle_points(t, waves, phases=12)
    assert found == pytest.approx(period, rel=1e-6)
    assert points["o1p"][0] == pytest.approx(0.1, abs=1e-4)
    assert points["o1p"][3] == pytest.approx(0.2, abs=1e-4)
    assert points["late"] == pytest.approx(np.sin(theta - np.pi / 2), abs=1e-3)


def test_cycle_points_refuse_a_stopped_ring():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(budget.BudgetError):
        budget.cycle_points(t, {"o1p": np.full_like(t, 0.1), "o1n": np.full_like(t, 0.1)})


# noise tables

def known_deck(white_ohms, flicker_ohms, kf, volts):
    return f"""* held node
.temp {KELVIN - 273.15:.2f}
.options sparse
vhold n 0 dc {volts:g} ac 1
Hsense sense 0 vhold 1
Rwhite n 0 {white_ohms:g}
Rflick n 0 {flicker_ohms:g} rflick
.model rflick r kf={kf:.6e} af=2
.control
op
noise v(sense) vhold {budget.NOISE_SWEEP}
setplot previous
write held.raw
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def known_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    print("\nrunning the known held deck")
    ngspice.run(known_deck(10e3, 20e3, 1e-12, 0.1), folder, "held")
    return folder / "held.raw"


def test_known_white_and_flicker(known_table):
    white, flicker, groups = budget.node_noise_levels(known_table)
    assert white == pytest.approx(4 * BOLTZMANN * KELVIN * (1 / 10e3 + 1 / 20e3), rel=0.01)
    assert flicker == pytest.approx(1e-12 * (0.1 / 20e3) ** 2, rel=0.01)
    assert sum(groups.values()) == pytest.approx(white, rel=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.node_noise_levels(tmp_path / "absent.raw")


def test_garbled_table_fails(tmp_path, known_table):
    data = known_table.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(budget.BudgetError):
        budget.node_noise_levels(cut)
    junk = tmp_path / "junk.raw"
    junk.write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(budget.BudgetError):
        budget.node_noise_levels(junk)


def test_table_without_devices_fails(tmp_path):
    deck = known_deck(10e3, 20e3, 1e-12, 0.1).replace(budget.NOISE_SWEEP, budget.NOISE_SWEEP.rsplit(" ", 1)[0])
    ngspice.run(deck, tmp_path, "held")
    with pytest.raises(budget.BudgetError):
        budget.node_noise_levels(tmp_path / "held.raw")


def test_device_groups():
    assert budget.device_group("n.xring.x3.xtail5.ntail") == "tails"
    assert budget.device_group("r.xring.x3.xtail5.rdeg") == "tails"
    assert budget.device_group("n.xring.x1.xpair_n2.npair") == "pairs"
    assert budget.device_group("n.xring.x1.xcross_p.npair") == "cross"
    assert budget.device_group("r.xring.x2.rload_n") == "resistors"
    assert budget.device_group("n.xring.x2.nsw1p") == "bank"
    assert budget.device_group("n.xsomething.nx") == "other"


# pump netlist

PUMP = """.subckt chargepump vdd vss up upb dn dnb c0 c1 c2 en ib vctrl ib_pre
Nbias_p vbp vbp src vdd pmos_lvt l=40n nfin=8
.ends chargepump
"""


def test_held_pump_has_vbp_as_a_port():
    text = budget.held_pump(PUMP)
    assert ".subckt chargepump_held vdd vss up upb dn dnb c0 c1 c2 en ib vctrl ib_pre vbp" in text
    assert text.rstrip().endswith(".ends chargepump_held")


@pytest.mark.parametrize("text", ["", PUMP + PUMP, PUMP.replace("vbp", "vbq")])
def test_held_pump_refuses_another_netlist(text):
    with pytest.raises(budget.BudgetError):
        budget.held_pump(text)


# spectra table

def test_spectra_round_trip(tmp_path):
    loop = FirstOrder(8e6)
    sources = budget.shaped_sources(loop, {"ring_white": lambda f: 1e-2 / np.asarray(f) ** 2}, {}, None, None)
    budget.write_spectra(tmp_path / "phase_noise.csv", sources, "a run")
    run, freq, columns = budget.read_spectra(tmp_path / "phase_noise.csv")
    assert run == "a run"
    assert freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(1e9)
    assert columns["total"] == pytest.approx(columns["ring_white"])
    high = np.argmin(np.abs(freq - 1e8))
    shaping = freq[high] ** 2 / (freq[high] ** 2 + 8e6 ** 2)
    assert columns["total"][high] == pytest.approx(10 * np.log10(1e-2 / freq[high] ** 2 * shaping / 2), abs=0.002)


def test_garbled_spectra_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.read_spectra(tmp_path / "absent.csv")
    (tmp_path / "bad.csv").write_text("# estimate, run\nfreq_hz,total_dbc_per_hz\n1e4,nope\n")
    with pytest.raises(ValueError):
        budget.read_spectra(tmp_path / "bad.csv")


# PFD edges

CELLS = """.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 $ pull-up
Nn y a vss vss nmos_lvt l=20n nfin=1
Cw_y y vss {wire_cap}
.ends inv
.subckt chain vdd vss in out
Xone vdd vss in mid inv
Xtwo vdd vss mid out inv
.ends chain
"""


def test_flatten_keeps_ports_and_prefixes_own_nets():
    lines = budget.flatten(budget.subcircuits(CELLS), "chain", ["vdd", "0", "ref", "up"])
    assert lines == [
        "Nxone_p mid ref vdd vdd pmos_lvt l=20n nfin=1",
        "Nxone_n mid ref 0 0 nmos_lvt l=20n nfin=1",
        "Cxone_w_y mid 0 {wire_cap}",
        "Nxtwo_p up mid vdd vdd pmos_lvt l=20n nfin=1",
        "Nxtwo_n up mid 0 0 nmos_lvt l=20n nfin=1",
        "Cxtwo_w_y up 0 {wire_cap}",
    ]
    assert budget.pfd_nets(lines) == ["mid", "ref", "up"]


def test_flatten_refuses_unknown_cells_and_port_counts():
    cells = budget.subcircuits(CELLS)
    with pytest.raises(budget.BudgetError):
        budget.flatten(cells, "pfd", ["vdd", "0"])
    with pytest.raises(budget.BudgetError):
        budget.flatten(cells, "chain", ["vdd", "0", "ref"])


def test_edge_timing_of_a_ramp():
    t = np.linspace(0, 1e-9, 10001)
    rise = np.clip((t - 0.5e-9) / 20e-12, 0, 1) * 0.7
    fall = 0.7 - rise
    when, duration = budget.edge_timing(t, rise, 0.49e-9, 0.7, 0.25e-9)
    assert when == pytest.approx(0.51e-9, abs=1e-14)
    assert duration == pytest.approx(8e-12, abs=1e-14)
    assert budget.edge_timing(t, fall, 0.49e-9, 0.7, 0.25e-9) == pytest.approx((when, duration), abs=1e-14)
    with pytest.raises(budget.BudgetError):
        budget.edge_timing(t, rise, 0.6e-9, 0.7, 0.25e-9)


def test_node_jitter():
    # Charge noise sqrt(S tau / 2) over the current
    assert budget.node_jitter(8e-24, 20e-6, 5e-12) == pytest.approx(math.sqrt(8e-24 * 5e-12 / 2) / 20e-6)
    with pytest.raises(budget.BudgetError):
        budget.node_jitter(8e-24, 0.0, 5e-12)


def test_flatten_prefixes_nets_below_the_top():
    lines = budget.flatten(budget.subcircuits(CELLS), "chain", ["vdd", "0", "ref", "up"], "xc_")
    assert lines[0] == "Nxc_xone_p xc_mid ref vdd vdd pmos_lvt l=20n nfin=1"


def test_weighted_sum_in_the_held_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    points = {name: np.full(4, 0.1) for name in budget.RING_NODES + ("vtail", "vload")}
    weights = {node: 1e13 * (index + 1) for index, node in enumerate(budget.RING_NODES)}
    text = budget.held_deck(0.7, 1, points, 2, weights)
    assert "Eweight_o1p weight_o1p 0 sense_o1p 0 1.000000000e+13" in text
    assert "Eweight_o5n weight_o5n weight_o5p sense_o5n 0 1.000000000e+14" in text
    assert "noise v(weight_o5n) vhold_o1p" in text
    assert "weight_" not in budget.held_deck(0.7, 1, points, 2)
