# loop transfer function tests

import math

import numpy as np
import pytest

from cupll.loopgain import Loop, size_filter

T_REF = 4e-9


def second_order(icp=60e-6, r1=3e3, c1=50e-12, kvco=3e9, n=15):
    return Loop(icp=icp, r1=r1, c1=c1, c2=0.0, kvco=kvco, n=n, delay=0.0)


def natural_frequency_and_damping(loop):
    omega_n = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    return omega_n / (2 * math.pi), omega_n * loop.r1 * loop.c1 / 2


# second-order loop

@pytest.mark.parametrize("r1", [1e3, 3e3, 10e3])
def test_f3db_matches_type_two_loop(r1):
    loop = second_order(r1=r1)
    f_n, zeta = natural_frequency_and_damping(loop)
    a = 1 + 2 * zeta**2
    expected = f_n * math.sqrt(a + math.sqrt(a**2 + 1))
    print(f"zeta {zeta:.3f}: f3db {loop.f3db() / 1e6:.4f} MHz, expected {expected / 1e6:.4f} MHz")
    assert loop.f3db() == pytest.approx(expected, rel=0.01)


def test_crossover_and_margin_match_type_two_loop():
    loop = second_order()
    gain = loop.icp * loop.kvco / (loop.n * loop.c1)
    tau = loop.r1 * loop.c1
    omega_c = math.sqrt((gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2)
    assert loop.crossover() == pytest.approx(omega_c / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(omega_c * tau)), abs=1e-6)


def test_closed_loop_tends_to_n_and_vco_transfer_to_one():
    loop = second_order()
    assert abs(loop.closed_loop(1e2)) == pytest.approx(loop.n, rel=1e-6)
    assert abs(loop.vco_transfer(1e2)) < 1e-6
    assert abs(loop.vco_transfer(1e10)) == pytest.approx(1, abs=1e-3)


# third-order loop with delay

def test_delay_lowers_margin_by_known_amount():
    loop = Loop(icp=60e-6, r1=2.8e3, c1=56e-12, c2=2.3e-12, kvco=3e9, n=15)
    undelayed = Loop(icp=60e-6, r1=2.8e3, c1=56e-12, c2=2.3e-12, kvco=3e9, n=15, delay=0.0)
    assert loop.delay == pytest.approx(T_REF / 2)
    f_c = loop.crossover()
    assert undelayed.crossover() == pytest.approx(f_c, rel=1e-9)
    drop = undelayed.phase_margin() - loop.phase_margin()
    print(f"f_c {f_c / 1e6:.3f} MHz, margin drop {drop:.3f} deg")
    assert drop == pytest.approx(360 * f_c * T_REF / 2, abs=1e-6)


def test_margin_agrees_with_angle_of_open_loop():
    loop = Loop(icp=60e-6, r1=2.8e3, c1=56e-12, c2=2.3e-12, kvco=3e9, n=15)
    f_c = loop.crossover()
    assert abs(loop.open_loop(f_c)) == pytest.approx(1, rel=1e-9)
    angle = math.degrees(np.angle(loop.open_loop(f_c)))
    assert loop.phase_margin() == pytest.approx(180 + angle, abs=1e-6)


def test_filter_corners():
    loop = Loop(icp=60e-6, r1=3e3, c1=53e-12, c2=2.1e-12, kvco=3e9, n=15)
    assert loop.zero_hz == pytest.approx(1 / (2 * math.pi * 3e3 * 53e-12))
    assert loop.pole_hz == pytest.approx(1 / (2 * math.pi * 3e3 * 53e-12 * 2.1e-12 / 55.1e-12))
    impedance = loop.impedance(1e6)
    expected = 1 / (1 / (3e3 + 1 / (2j * math.pi * 1e6 * 53e-12)) + 2j * math.pi * 1e6 * 2.1e-12)
    assert impedance == pytest.approx(expected, rel=1e-12)


# filter sizing

def test_size_filter_places_zero_pole_and_bandwidth():
    loop = size_filter(3e9, 15, 8e6)
    f_c = loop.crossover()
    print(f"R1 {loop.r1:.0f} ohm, C1 {loop.c1 * 1e12:.2f} pF, C2 {loop.c2 * 1e12:.3f} pF, "
          f"f_c {f_c / 1e6:.3f} MHz, margin {loop.phase_margin():.2f} deg")
    assert loop.f3db() == pytest.approx(8e6, rel=1e-4)
    assert loop.icp == 60e-6
    assert loop.zero_hz == pytest.approx(f_c / 5, rel=1e-6)
    assert loop.pole_hz == pytest.approx(5 * f_c, rel=1e-6)
    assert f_c == pytest.approx(5.1e6, rel=0.02)
    assert loop.phase_margin() == pytest.approx(64, abs=1)


def test_size_filter_scales_with_gain():
    slow = size_filter(1.5e9, 15, 8e6, icp=40e-6)
    fast = size_filter(3e9, 8, 8e6, icp=85e-6)
    assert slow.f3db() == pytest.approx(8e6, rel=1e-4)
    assert fast.f3db() == pytest.approx(8e6, rel=1e-4)
    assert slow.r1 > fast.r1


# garbled input

@pytest.mark.parametrize("field, value", [
    ("icp", 0.0), ("icp", -60e-6), ("r1", 0.0), ("c1", -1e-12), ("c2", -1e-12),
    ("kvco", 0.0), ("kvco", -3e9), ("n", 0), ("f_ref", 0.0), ("delay", -1e-9),
    ("kvco", math.nan), ("r1", math.inf), ("icp", "60u"),
])
def test_loop_rejects_garbled_values(field, value):
    values = dict(icp=60e-6, r1=3e3, c1=53e-12, c2=2.1e-12, kvco=3e9, n=15)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


@pytest.mark.parametrize("arguments", [
    (0.0, 15, 8e6), (-3e9, 15, 8e6), (3e9, 0, 8e6), (3e9, 15, -8e6), (3e9, 15, math.nan),
])
def test_size_filter_rejects_garbled_values(arguments):
    with pytest.raises(ValueError):
        size_filter(*arguments)


def test_size_filter_rejects_bad_ratios():
    with pytest.raises(ValueError):
        size_filter(3e9, 15, 8e6, icp=0.0)
    with pytest.raises(ValueError):
        size_filter(3e9, 15, 8e6, zero_ratio=0.5)
