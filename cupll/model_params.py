# behavioural model parameters

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BANDS = 8
CODES = 8


class ParameterError(ValueError):
    pass


def _number(value, label, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{label} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{label} must be finite, not {value}")
    if (low is not None and value <= low) or (high is not None and value >= high):
        raise ParameterError(f"{label} = {value:g} lies outside ({low}, {high})")
    return value


@dataclass
class ModelParams:
    corner: str
    vdd: float
    run: str
    levels: tuple
    bands: list
    pump_up: list
    pump_down: list
    r1: float
    c1: float
    c2: float
    divider_delay: float
    reset_delay: float
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.vdd = _number(self.vdd, "vdd", 0.3, 1.5)
        if not self.run or not isinstance(self.run, str):
            raise ParameterError("run must name the runs that made the parameters")

        # preset levels
        if len(self.levels) != 3:
            raise ParameterError(f"levels must hold v_lo, v_mid and v_hi, not {self.levels!r}")
        self.levels = tuple(_number(v, "level", 0.0, self.vdd) for v in self.levels)
        if not self.levels[0] < self.levels[1] < self.levels[2]:
            raise ParameterError(f"levels {self.levels} are not rising")

        # band frequencies at the three levels
        if len(self.bands) != BANDS:
            raise ParameterError(f"{len(self.bands)} bands given, not {BANDS}")
        bands = []
        for index, row in enumerate(self.bands):
            if len(row) != 3:
                raise ParameterError(f"band {index} must hold three frequencies, not {row!r}")
            row = tuple(_number(f, f"band {index} frequency", 1e8, 2e10) for f in row)
            if not row[0] < row[1] < row[2]:
                raise ParameterError(f"band {index} frequencies {row} do not rise with vtune")
            bands.append(row)
        self.bands = bands

        # pump currents by code
        for name in ("pump_up", "pump_down"):
            values = getattr(self, name)
            if len(values) != CODES:
                raise ParameterError(f"{name} holds {len(values)} currents, not {CODES}")
            setattr(self, name, [_number(i, name, 1e-6, 2e-3) for i in values])

        # filter and delays
        self.r1 = _number(self.r1, "r1", 0.0)
        self.c1 = _number(self.c1, "c1", 0.0)
        self.c2 = _number(self.c2, "c2", 0.0)
        self.divider_delay = _number(self.divider_delay, "divider_delay", 0.0, 1e-9)
        self.reset_delay = _number(self.reset_delay, "reset_delay", 0.0, 1e-9)

    def frequency(self, band, vtune):
        """Band frequency at vtune, from the parabola through the three levels."""
        (x0, x1, x2), (f0, f1, f2) = self.levels, self.bands[band]
        return (f0 * (vtune - x1) * (vtune - x2) / ((x0 - x1) * (x0 - x2))
                + f1 * (vtune - x0) * (vtune - x2) / ((x1 - x0) * (x1 - x2))
                + f2 * (vtune - x0) * (vtune - x1) / ((x2 - x0) * (x2 - x1)))

    def gain(self, band, vtune):
        """Slope of the band's parabola at vtune, in Hz/V."""
        (x0, x1, x2), (f0, f1, f2) = self.levels, self.bands[band]
        return (f0 * (2 * vtune - x1 - x2) / ((x0 - x1) * (x0 - x2))
                + f1 * (2 * vtune - x0 - x2) / ((x1 - x0) * (x1 - x2))
                + f2 * (2 * vtune - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return ModelParams(**data)
    except TypeError as error:
        raise ParameterError(f"{path}: {error}") from None


def dumps(params):
    def values(row):
        return "[" + ", ".join(f"{v:.6g}" for v in row) + "]"

    lines = [
        f'corner = "{params.corner}"',
        f"vdd = {params.vdd:.6g}",
        f'run = "{params.run}"',
        f"levels = {values(params.levels)}",
        "bands = [",
        *[f"    {values(row)}," for row in params.bands],
        "]",
        f"pump_up = {values(params.pump_up)}",
        f"pump_down = {values(params.pump_down)}",
        f"r1 = {params.r1:.6g}",
        f"c1 = {params.c1:.6g}",
        f"c2 = {params.c2:.6g}",
        f"divider_delay = {params.divider_delay:.6g}",
        f"reset_delay = {params.reset_delay:.6g}",
    ]
    if params.notes:
        lines.append("[notes]")
        lines.extend(f'{key} = "{value}"' for key, value in params.notes.items())
    return "\n".join(lines) + "\n"
