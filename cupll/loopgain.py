# loop transfer functions

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


def _positive(value, label, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} must be finite, not {value}")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{label} must be {'non-negative' if allow_zero else 'positive'}, not {value}")


@dataclass(frozen=True)
class Loop:
    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: float
    f_ref: float = 250e6
    delay: float | None = None

    def __post_init__(self):
        for label in ("icp", "r1", "c1", "kvco", "n", "f_ref"):
            _positive(getattr(self, label), label)
        _positive(self.c2, "c2", allow_zero=True)
        if self.delay is None:
            object.__setattr__(self, "delay", 0.5 / self.f_ref)
        _positive(self.delay, "delay", allow_zero=True)

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    @property
    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.r1 + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) / (self.n * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return self.n * gain / (1 + gain)

    def vco_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def crossover(self):
        def log_gain(f):
            return math.log(abs(complex(self.open_loop(f))))

        low, high = 1.0, 1e12
        if log_gain(low) < 0 or log_gain(high) > 0:
            raise ValueError("open-loop gain does not cross unity between 1 Hz and 1 THz")
        return brentq(log_gain, low, high, xtol=1e-9, rtol=1e-12)

    def phase_margin(self):
        f_c = self.crossover()
        omega = 2 * math.pi * f_c

        # Sum the phase terms so that a large delay is not wrapped
        phase = -math.pi + math.atan(omega * self.r1 * self.c1) - omega * self.delay
        if self.c2 > 0:
            phase -= math.atan(omega / (2 * math.pi * self.pole_hz))
        return math.degrees(phase + math.pi)

    def f3db(self):
        f_c = self.crossover()
        reference = abs(complex(self.closed_loop(f_c * 1e-4)))
        threshold = reference / math.sqrt(2)

        # Scan past any peaking for the first fall through the -3 dB level
        grid = np.geomspace(f_c * 1e-3, f_c * 1e3, 6001)
        magnitude = np.abs(self.closed_loop(grid))
        below = np.nonzero(magnitude < threshold)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("closed-loop gain has no -3 dB point near the crossover")
        index = below[0]
        return brentq(lambda f: abs(complex(self.closed_loop(f))) - threshold,
                      grid[index - 1], grid[index], xtol=1e-9, rtol=1e-12)


def size_filter(kvco_hz_per_v, n, f3db_target_hz, icp=60e-6, f_ref=250e6,
                zero_ratio=5.0, pole_ratio=5.0):
    for value, label in ((kvco_hz_per_v, "kvco_hz_per_v"), (n, "n"), (f3db_target_hz, "f3db_target_hz"),
                         (icp, "icp"), (f_ref, "f_ref"), (zero_ratio, "zero_ratio"),
                         (pole_ratio, "pole_ratio")):
        _positive(value, label)
    if zero_ratio <= 1 or pole_ratio <= 1:
        raise ValueError("the zero must lie below and the pole above the crossover")

    def loop_for(f_c):
        omega = 2 * math.pi * f_c
        tau_zero = zero_ratio / omega
        tau_pole = 1 / (pole_ratio * omega)

        # Set the total capacitance for unity gain at f_c
        c_total = (icp * kvco_hz_per_v / (n * omega**2)
                   * math.hypot(1, omega * tau_zero) / math.hypot(1, omega * tau_pole))
        c2 = c_total * tau_pole / tau_zero
        c1 = c_total - c2
        return Loop(icp=icp, r1=tau_zero / c1, c1=c1, c2=c2, kvco=kvco_hz_per_v, n=n, f_ref=f_ref)

    # Solve for the crossover that puts the -3 dB point on target
    def miss(f_c):
        return loop_for(f_c).f3db() - f3db_target_hz

    low, high = f3db_target_hz / 10, f3db_target_hz
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"no crossover between {low:.3g} and {high:.3g} Hz gives {f3db_target_hz:.3g} Hz")
    return loop_for(brentq(miss, low, high, xtol=1e-6, rtol=1e-12))


def main():
    parser = argparse.ArgumentParser(description="Size the loop filter for a closed-loop bandwidth.")
    parser.add_argument("--kvco", type=float, default=3e9, help="VCO gain in Hz/V")
    parser.add_argument("--n", type=float, default=15, help="divider modulus")
    parser.add_argument("--f3db", type=float, default=8e6, help="closed-loop -3 dB frequency in Hz")
    parser.add_argument("--icp", type=float, default=60e-6, help="pump current in A")
    arguments = parser.parse_args()

    print(f"sizing for K_VCO = {arguments.kvco:.4g} Hz/V, N = {arguments.n:g}, "
          f"I_cp = {arguments.icp:.3g} A, f3db = {arguments.f3db:.4g} Hz")
    loop = size_filter(arguments.kvco, arguments.n, arguments.f3db, icp=arguments.icp)
    print(f"R1 = {loop.r1:.4g} ohm, C1 = {loop.c1:.4g} F, C2 = {loop.c2:.4g} F, I_cp = {loop.icp:.3g} A")
    print(f"f_c = {loop.crossover() / 1e6:.3f} MHz, zero = {loop.zero_hz / 1e6:.3f} MHz, "
          f"pole = {loop.pole_hz / 1e6:.2f} MHz")
    print(f"f3db = {loop.f3db() / 1e6:.3f} MHz, phase margin = {loop.phase_margin():.2f} deg")


if __name__ == "__main__":
    main()
