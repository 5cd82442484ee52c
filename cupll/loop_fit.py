# loop fit to a phase-step response

import math

import numpy as np
from scipy.optimize import least_squares

from cupll.loop_constants import REF_PERIOD, ROOT, STEP
from cupll.loopgain import read_filter

# The filter's pole over its zero, (C1 + C2) / C2. Both capacitors carry cap_scale, so the ratio
# holds at every corner.
FILTER = read_filter((ROOT / "spice" / "loopfilter.sp").read_text())
POLE_RATIO = (FILTER.c1 + FILTER.c2) / FILTER.c2

MIN_ROWS = 8
# A fit whose rms residual exceeds this share of the step does not describe the response.
MAX_RESIDUAL = 0.05


def sampled_response(gain, zero, count, first=-1.0, period=REF_PERIOD, pole_ratio=POLE_RATIO):
    """Phase error at each reference edge after a step, of a charge-pump loop with loop gain gain
    (s^-2, Icp Kvco / (N C)) and zero zero (rad/s), starting from the error first.

    Each edge's pump charge moves the divided edges through C1 from the next edge on, and through
    R1 as a pulse that C2 spreads with the filter pole. pole_ratio None leaves C2 out."""
    integral = gain * period**2
    if pole_ratio is None:
        proportional, decay = gain * period / zero, 0.0
    else:
        proportional = gain * period / zero * (1 - 1 / pole_ratio)
        decay = math.exp(-period * zero * pole_ratio)
    errors = np.empty(count)
    error, total, spread = first, 0.0, 0.0
    for index in range(count):
        errors[index] = error
        total += error
        spread += proportional * error
        error -= integral * total + spread * (1 - decay)
        spread *= decay
    return errors


def check_rows(rows, label, step_ps=STEP * 1e12):
    """(time ns, error ps) rows one reference period apart, from the stepped edge on."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < MIN_ROWS:
        raise ValueError(f"{label}: the fit needs at least {MIN_ROWS} (time, error) rows")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{label}: a row holds a value that is not finite")
    period_ns = REF_PERIOD * 1e9
    if np.any(np.abs(np.diff(rows[:, 0]) - period_ns) > 0.05 * period_ns):
        raise ValueError(f"{label}: rows are not one reference period apart")
    if not np.isfinite(step_ps) or step_ps <= 0:
        raise ValueError(f"{label}: the step must be positive")

    # A late reference must pull the divided edge that far behind it first
    if not -1.5 * step_ps < rows[0, 1] < -0.5 * step_ps:
        raise ValueError(f"{label}: the first error after a {step_ps:g} ps step is {rows[0, 1]:+.1f} ps")
    return rows


def first_guess(errors, period):
    """Loop gain and zero from a straight-line fit of each edge's correction, C2 left out."""
    change = errors[1:] - errors[:-1]
    design = np.column_stack([errors[:-1], np.cumsum(errors)[:-1]])
    (proportional, integral), *_ = np.linalg.lstsq(design, -change, rcond=None)
    gain = integral / period**2
    if not (gain > 0 and proportional > 0):
        return None
    return gain, gain * period / proportional


def fit_step(rows, label, step_ps=STEP * 1e12, period=REF_PERIOD, pole_ratio=POLE_RATIO, zero_mhz=None):
    """Loop gain, zero, natural frequency and damping that fit a phase-step response, the zero held
    at zero_mhz when that is given."""
    rows = check_rows(rows, label, step_ps)
    errors = rows[:, 1] / step_ps
    count = errors.size
    if zero_mhz is not None and not (np.isfinite(zero_mhz) and zero_mhz > 0):
        raise ValueError(f"{label}: a held zero of {zero_mhz!r} MHz")
    held = None if zero_mhz is None else 2 * math.pi * zero_mhz * 1e6

    def residuals(parameters):
        gain = math.exp(parameters[0])
        zero = held if held is not None else math.exp(parameters[1])
        return sampled_response(gain, zero, count, errors[0], period, pole_ratio)[1:] - errors[1:]

    # Start from the straight-line fit, or from a loop near 2 MHz
    gain, zero = first_guess(errors, period) or ((2 * math.pi * 2e6) ** 2, 2 * math.pi * 1.5e6)
    start = [math.log(gain)] if held is not None else [math.log(gain), math.log(zero)]
    result = least_squares(residuals, start, xtol=1e-12, ftol=1e-12)
    gain = float(math.exp(result.x[0]))
    zero = held if held is not None else float(math.exp(result.x[1]))
    rms = float(np.sqrt(np.mean(result.fun**2)))
    if not result.success or rms > MAX_RESIDUAL:
        raise ValueError(f"{label}: no loop fits the step response (rms residual {rms * 100:.1f}% of the step)")
    natural = math.sqrt(gain)
    return {
        "loop_gain_per_us2": gain * 1e-12,
        "zero_mhz": zero / (2 * math.pi) * 1e-6,
        "natural_mhz": natural / (2 * math.pi) * 1e-6,
        "damping": natural / (2 * zero),
        "fit_rms_pct": rms * 100,
    }


RATIOS = {"free_gain_ratio": "loop_gain_per_us2", "zero_ratio": "zero_mhz", "natural_ratio": "natural_mhz",
          "damping_ratio": "damping"}


def ratios(transistor, model):
    """Each fitted figure of the transistor run over the model's."""
    for name in RATIOS.values():
        if not (model[name] > 0 and transistor[name] > 0):
            raise ValueError(f"{name} must be positive in both fits")
    return {ratio: transistor[name] / model[name] for ratio, name in RATIOS.items()}


def gain_ratio(transistor_rows, model_rows, step_ps=STEP * 1e12):
    """Fits of both responses, their ratios, and the loop gain of the transistor run fitted with the
    model's zero over the model's (loop_gain_ratio).

    Both runs have the same filter, so the zero is held. Over 15 cycles a free zero trades against
    the gain, and a 1 ps error in the baseline moves a free fit's gain by 8% against 2.6% with the
    zero held."""
    model = fit_step(model_rows, "model step", step_ps)
    transistor = fit_step(transistor_rows, "transistor step", step_ps)
    held = fit_step(transistor_rows, "transistor step, model's zero", step_ps, zero_mhz=model["zero_mhz"])
    figures = ratios(transistor, model)
    figures["loop_gain_ratio"] = held["loop_gain_per_us2"] / model["loop_gain_per_us2"]
    return model, transistor, held, figures
