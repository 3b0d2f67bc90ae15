"""Stages in series: gain, Friis noise factor and the polynomial of the chain."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

from measure.table import MeasurementError

from .cubic import Cubic


@dataclass(frozen=True)
class Stage:
    name: str
    gain: complex
    noise_factor: float
    available_gain: float | None
    cubic: Cubic

    def __post_init__(self):
        if not np.isfinite(self.noise_factor) or self.noise_factor < 1:
            raise MeasurementError(f"{self.name}: noise factor {self.noise_factor} is below 1")
        if self.available_gain is not None and not (np.isfinite(self.available_gain) and self.available_gain > 0):
            raise MeasurementError(f"{self.name}: available gain {self.available_gain} is not positive")


def friis(noise_factors, available_gains):
    """F = F1 + (F2 - 1) / GA1 + (F3 - 1) / (GA1 GA2) + ..."""
    total = noise_factors[0]
    gain = 1.0
    for factor, previous in zip(noise_factors[1:], available_gains[:-1]):
        if previous is None:
            raise MeasurementError("Friis needs the available gain of every stage but the last")
        gain *= previous
        total += (factor - 1) / gain
    return float(total)


def compose(outer, inner):
    """Coefficients (lowest power first) of outer(inner(x))."""
    result = np.zeros(1)
    power = np.ones(1)
    for coefficient in outer:
        result = polynomial.polyadd(result, coefficient * power)
        power = polynomial.polymul(power, inner)
    return polynomial.polytrim(result)


@dataclass(frozen=True)
class Cascade:
    stages: tuple

    @property
    def gain(self):
        return complex(np.prod([stage.gain for stage in self.stages]))

    @property
    def noise_factor(self):
        return friis([stage.noise_factor for stage in self.stages],
                     [stage.available_gain for stage in self.stages])

    @property
    def polynomial(self):
        chain = np.array([0.0, 1.0])
        for stage in self.stages:
            chain = compose(stage.cubic.coefficients, chain)
        return chain
