"""IIP3 read from a two-tone spectrum, of the model's polynomial or of any record."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

from measure import rf
from measure.table import MeasurementError

F1 = 2.439e9
F2 = 2.441e9
RECORD_S = 1e-6
HIGHEST_ORDER = 9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# Slopes a reading must show between two levels 1 dB apart
IM3_SLOPE_SLACK = 0.3
FUNDAMENTAL_SLOPE_SLACK = 0.1
# IM3 must stand this far above the bins between the products
LEAST_IM3_ABOVE_FLOOR_DB = 20.0


@dataclass(frozen=True)
class Reading:
    """One two-tone level: powers per tone, IIP3 of each IM3 side and the worse one."""

    input_dbm: float
    fundamental_dbm: tuple
    im3_dbm: tuple
    iip3_sides_dbm: tuple

    @property
    def iip3_dbm(self):
        return min(self.iip3_sides_dbm)


def output_dbm(amplitude, load_ohms=LOAD_OHMS):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * load_ohms) / 1e-3)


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


def spectrum(time, signal):
    """Single-sided peak amplitudes of a uniformly sampled record, and its bin width."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise MeasurementError("two-tone: time and signal must be matching records of 16 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("two-tone: NaN or infinite samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("two-tone: the record is not uniformly sampled")
    duration = time.size * step.mean()
    amplitude = 2 * np.abs(np.fft.rfft(signal)) / time.size
    return amplitude, 1 / duration


def line(amplitude, resolution, frequency):
    index = frequency / resolution
    if abs(index - round(index)) > 1e-3:
        raise MeasurementError(f"two-tone: {frequency:.6g} Hz is not on a bin, the record holds no whole cycles")
    index = int(round(index))
    if index >= amplitude.size:
        raise MeasurementError(f"two-tone: {frequency:.6g} Hz is above Nyquist")
    return float(amplitude[index])


def read_two_tone(time, emf, output, f1=F1, f2=F2, source_ohms=SOURCE_OHMS, load_ohms=LOAD_OHMS):
    """One level of a coherent two-tone record: source EMF and output at equal tones f1 < f2."""
    if not 0 < f1 < f2:
        raise MeasurementError("two-tone: need 0 < f1 < f2")
    source, resolution = spectrum(time, emf)
    out, _ = spectrum(time, output)
    spacing = f2 - f1
    if spacing / resolution < 2 - 1e-6:
        raise MeasurementError("two-tone: the record is too short to resolve the space between products")

    tones = [line(source, resolution, f) for f in (f1, f2)]
    if min(tones) <= 0 or abs(20 * np.log10(tones[1] / tones[0])) > 0.1:
        raise MeasurementError("two-tone: the two source tones are not equal")
    input_dbm = [rf.dbm_from_emf(tone, source_ohms) for tone in tones]

    fundamental = [line(out, resolution, f) for f in (f1, f2)]
    im3 = [line(out, resolution, f) for f in (2 * f1 - f2, 2 * f2 - f1)]
    midway = [line(out, resolution, f1 + (k + 0.5) * spacing) for k in range(-3, 3)]
    floor = max(max(midway), 1e-300)
    if min(im3) <= floor * 10 ** (LEAST_IM3_ABOVE_FLOOR_DB / 20):
        raise MeasurementError("two-tone: an IM3 line is not clear of the spectrum's floor")

    fundamental_dbm = [float(output_dbm(a, load_ohms)) for a in fundamental]
    im3_dbm = [float(output_dbm(a, load_ohms)) for a in im3]
    sides = [p + (f - i) / 2 for p, f, i in zip(input_dbm, fundamental_dbm, im3_dbm)]
    return Reading(input_dbm=float(np.mean(input_dbm)), fundamental_dbm=tuple(fundamental_dbm),
                   im3_dbm=tuple(im3_dbm), iip3_sides_dbm=tuple(float(s) for s in sides))


def check_slopes(lower, upper):
    """Refuse two readings whose IM3 does not rise about 3 dB per dB, or fundamental 1 dB per dB."""
    step = upper.input_dbm - lower.input_dbm
    if not 0.5 <= step <= 2:
        raise MeasurementError(f"two-tone: levels {step:.2f} dB apart, need about 1 dB")
    for side in (0, 1):
        fundamental = (upper.fundamental_dbm[side] - lower.fundamental_dbm[side]) / step
        im3 = (upper.im3_dbm[side] - lower.im3_dbm[side]) / step
        if abs(fundamental - 1) > FUNDAMENTAL_SLOPE_SLACK:
            raise MeasurementError(f"two-tone: fundamental rises {fundamental:.2f} dB per dB")
        if abs(im3 - 3) > IM3_SLOPE_SLACK:
            raise MeasurementError(f"two-tone: IM3 rises {im3:.2f} dB per dB, not 3")
    return lower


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


def spectrum_lines(time, output, low, high, load_ohms=LOAD_OHMS, floor_dbm=-250.0):
    """Frequency and output power of every bin from low to high, for the datasheet's plot.

    Bins of an exact polynomial between its products hold rounding noise near zero, so
    they are written at floor_dbm rather than as minus infinity.
    """
    amplitude, resolution = spectrum(time, output)
    first, last = int(np.ceil(low / resolution)), int(np.floor(high / resolution))
    frequency = np.arange(first, last + 1) * resolution
    with np.errstate(divide="ignore"):
        power = output_dbm(amplitude[first:last + 1], load_ohms)
    return frequency, np.maximum(power, floor_dbm)


def write_spectrum(path, time, output, load_ohms=LOAD_OHMS):
    """Write the bins within six tone spacings of the tones as 'frequency_hz output_dbm' lines."""
    spacing = F2 - F1
    frequency, power = spectrum_lines(time, output, F1 - 6 * spacing, F2 + 6 * spacing, load_ohms)
    np.savetxt(path, np.column_stack((frequency, power)), fmt=("%.9e", "%.4f"),
               header="frequency_hz output_dbm", comments="")
