"""Two-tone record of the model's polynomial and its IIP3."""

import numpy as np
from numpy.polynomial import polynomial

from measure import rf
from measure.spectrum import F1, F2, SOURCE_OHMS, check_slopes, read_two_tone
from measure.table import MeasurementError

RECORD_S = 1e-6
HIGHEST_ORDER = 9


def sample_count(duration=RECORD_S, highest=F2, order=HIGHEST_ORDER):
    """Least power of two that puts every product up to `order` below Nyquist."""
    least = 2 * order * highest * duration
    return int(2 ** np.ceil(np.log2(least + 1)))


def aliases_onto_lines(samples, duration, f1, f2, order=HIGHEST_ORDER):
    """Products m f1 + n f2 (|m| + |n| <= order) that fold onto a read line from elsewhere."""
    lines = {round(f * duration) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
    if max(lines) >= samples // 2:
        return [(1, 0), (0, 1)]
    folded = []
    for m in range(-order, order + 1):
        for n in range(-order + abs(m), order - abs(m) + 1):
            true_bin = round(abs(m * f1 + n * f2) * duration)
            alias = true_bin % samples
            alias = min(alias, samples - alias)
            if alias in lines and alias != true_bin:
                folded.append((m, n))
    return folded


def polynomial_record(coefficients, input_dbm, f1=F1, f2=F2, duration=RECORD_S, source_ohms=SOURCE_OHMS):
    """Two equal tones of input_dbm available power each, through a memoryless polynomial."""
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.size - 1 > HIGHEST_ORDER:
        raise MeasurementError(f"two-tone: order {coefficients.size - 1} is above {HIGHEST_ORDER}")
    samples = sample_count(duration, f2)
    if aliases_onto_lines(samples, duration, f1, f2):
        raise MeasurementError(f"two-tone: {samples} samples fold a product onto a read line")
    time = np.arange(samples) * (duration / samples)
    amplitude = rf.emf_from_dbm(input_dbm, source_ohms)
    emf = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    return time, emf, polynomial.polyval(emf, coefficients)


def polynomial_iip3(coefficients, input_dbm, step_db=1.0, f1=F1, f2=F2):
    """IIP3 of a polynomial read at input_dbm per tone, checked against a level step_db higher."""
    lower = read_two_tone(*polynomial_record(coefficients, input_dbm, f1, f2), f1, f2)
    upper = read_two_tone(*polynomial_record(coefficients, input_dbm + step_db, f1, f2), f1, f2)
    return check_slopes(lower, upper)
