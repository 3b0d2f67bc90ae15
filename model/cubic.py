"""Memoryless cubic of one stage, fitted to its single-tone sweep."""

from dataclasses import dataclass

import numpy as np

from measure import rf
from measure.table import MeasurementError, read_table

# The fit ends at the stage's own 1 dB point and starts this far below it.
FIT_SPAN_DB = 20.0
LEAST_SWEEP_POINTS = 8
LEAST_FIT_POINTS = 5


@dataclass(frozen=True)
class Cubic:
    """y = a1 x + a3 x^3."""

    a1: float
    a3: float

    @property
    def coefficients(self):
        return np.array([0.0, self.a1, 0.0, self.a3])

    def fundamental(self, amplitude):
        """Output fundamental for x = amplitude cos(wt)."""
        amplitude = np.asarray(amplitude, dtype=float)
        return self.a1 * amplitude + 0.75 * self.a3 * amplitude ** 3


@dataclass(frozen=True)
class Fit:
    cubic: Cubic
    one_db: float
    low: float
    high: float
    points: int


def check_sweep(input_peak, output_peak):
    """Both amplitudes as float arrays, or MeasurementError for a sweep no fit can use."""
    try:
        x = np.asarray(input_peak, dtype=float)
        y = np.asarray(output_peak, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("sweep: amplitudes are not numbers") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("sweep: input and output differ in length")
    if x.size < LEAST_SWEEP_POINTS:
        raise MeasurementError(f"sweep: {x.size} points, need {LEAST_SWEEP_POINTS} or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("sweep: NaN or infinite amplitudes")
    if np.any(x <= 0) or np.any(y <= 0):
        raise MeasurementError("sweep: amplitudes must be positive")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("sweep: input amplitude does not rise at every step")
    return x, y


def read_sweep(path):
    """Input and output peak amplitudes from a sweep file (columns input_peak_v output_peak_v)."""
    table = read_table(path, ("input_peak_v", "output_peak_v"))
    return check_sweep(table["input_peak_v"], table["output_peak_v"])


def one_db_point(input_peak, output_peak):
    """Input amplitude where output/input has fallen 1 dB below its value at the lowest level."""
    x, y = check_sweep(input_peak, output_peak)
    level_db = 20 * np.log10(x)
    gain_db = 20 * np.log10(y / x)
    return 10 ** (rf.compression_point(level_db, gain_db) / 20)


def fit_cubic(input_peak, output_peak, span_db=FIT_SPAN_DB):
    """Least-squares cubic over span_db up to the stage's own 1 dB point."""
    x, y = check_sweep(input_peak, output_peak)
    one_db = one_db_point(x, y)
    low = one_db * 10 ** (-span_db / 20)
    if x[0] > low * (1 + 1e-9):
        raise MeasurementError(
            f"sweep starts {20 * np.log10(one_db / x[0]):.1f} dB below its 1 dB point, "
            f"the fit needs {span_db:.0f} dB")

    inside = (x >= low * (1 - 1e-9)) & (x <= one_db)
    if np.count_nonzero(inside) < LEAST_FIT_POINTS:
        raise MeasurementError(f"sweep: {np.count_nonzero(inside)} points in the fit range")

    # Fit in units of the 1 dB point, so both columns are of order one.
    u = x[inside] / one_db
    design = np.column_stack((u, 0.75 * u ** 3))
    (c1, c3), *_ = np.linalg.lstsq(design, y[inside], rcond=None)
    cubic = Cubic(a1=float(c1 / one_db), a3=float(c3 / one_db ** 3))
    return Fit(cubic=cubic, one_db=float(one_db), low=float(low), high=float(one_db),
               points=int(np.count_nonzero(inside)))
