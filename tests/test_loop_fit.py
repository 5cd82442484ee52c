# loop fit to a phase-step response

import math

import numpy as np
import pytest

from cupll import loop_fit

GAIN = 296.3e12
ZERO = 2 * math.pi * 1.53e6
PERIOD = loop_fit.REF_PERIOD


def rows(gain=GAIN, zero=ZERO, count=15, pole_ratio=loop_fit.POLE_RATIO, noise=0.0, seed=3):
    """Step response in ps of a sampled loop, 100 ps late reference, one row a reference period."""
    errors = 100 * loop_fit.sampled_response(gain, zero, count, -1.0, PERIOD, pole_ratio)
    if noise:
        errors[1:] += np.random.default_rng(seed).normal(0, noise, count - 1)
    return [(4.0 * index, error) for index, error in enumerate(errors)]


def test_sampled_response_first_edges():
    print("sampled response: the first correction by hand")
    decay = math.exp(-PERIOD * ZERO * loop_fit.POLE_RATIO)
    proportional = GAIN * PERIOD / ZERO * (1 - 1 / loop_fit.POLE_RATIO)
    errors = loop_fit.sampled_response(GAIN, ZERO, 3, -1.0)
    assert errors[0] == -1.0
    assert errors[1] == pytest.approx(-1.0 + GAIN * PERIOD**2 + proportional * (1 - decay), rel=1e-12)
    assert -1.0 < errors[1] < errors[2] < 0


@pytest.mark.parametrize("pole_ratio", [loop_fit.POLE_RATIO, None])
def test_fit_known_loop(pole_ratio):
    print(f"fit: sampled loop of 296.3 /us^2 and a 1.53 MHz zero, pole ratio {pole_ratio}")
    fit = loop_fit.fit_step(rows(pole_ratio=pole_ratio), "known", pole_ratio=pole_ratio)
    print(f"fit: {fit}")
    assert fit["loop_gain_per_us2"] == pytest.approx(296.3, rel=1e-4)
    assert fit["zero_mhz"] == pytest.approx(1.53, rel=1e-4)
    assert fit["natural_mhz"] == pytest.approx(math.sqrt(GAIN) / (2 * math.pi) * 1e-6, rel=1e-4)
    assert fit["damping"] == pytest.approx(math.sqrt(GAIN) / (2 * ZERO), rel=1e-4)
    assert fit["fit_rms_pct"] < 1e-3


def test_fit_held_zero():
    print("fit: the gain alone, with the zero held at its known value")
    fit = loop_fit.fit_step(rows(gain=1.1 * GAIN), "held", zero_mhz=1.53)
    assert fit["loop_gain_per_us2"] == pytest.approx(1.1 * 296.3, rel=1e-4)
    assert fit["zero_mhz"] == 1.53


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.1, 0.9])
def test_gain_ratio_known(factor):
    print(f"gain ratio: transistors at {factor} times the model's gain, the same zero")
    model, transistor, held, figures = loop_fit.gain_ratio(rows(gain=factor * GAIN), rows())
    print(f"gain ratio: {figures}")
    assert figures["loop_gain_ratio"] == pytest.approx(factor, rel=1e-3)
    assert figures["free_gain_ratio"] == pytest.approx(factor, rel=1e-3)
    assert figures["zero_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["natural_ratio"] == pytest.approx(math.sqrt(factor), rel=1e-3)


def test_gain_ratio_with_noise():
    print("gain ratio: 0.5 ps rms on the transistor response moves the held-zero ratio by under 2%")
    for seed in range(5):
        _, _, _, figures = loop_fit.gain_ratio(rows(noise=0.5, seed=seed), rows())
        assert figures["loop_gain_ratio"] == pytest.approx(1.0, abs=0.02)


def test_fit_swapped_sign_fails():
    print("fit: a response of the wrong sign, and one that grows, must fail")
    flipped = [(time, -error) for time, error in rows()]
    with pytest.raises(ValueError):
        loop_fit.fit_step(flipped, "flipped")
    growing = [(4.0 * index, -100.0 * 1.08**index) for index in range(15)]
    with pytest.raises(ValueError):
        loop_fit.fit_step(growing, "growing")


def test_fit_garbled_input_fails():
    print("fit: missing, short, not finite or unevenly spaced rows must fail")
    good = rows()
    cases = [
        [],
        good[:5],
        [(time, float("nan") if index == 4 else error) for index, (time, error) in enumerate(good)],
        [(2.0 * time, error) for time, error in good],
        [error for _, error in good],
    ]
    for case in cases:
        with pytest.raises(ValueError):
            loop_fit.fit_step(case, "garbled")
    with pytest.raises(ValueError):
        loop_fit.fit_step(good, "garbled", zero_mhz=0.0)
    with pytest.raises(ValueError):
        loop_fit.fit_step(good, "garbled", step_ps=-100)
