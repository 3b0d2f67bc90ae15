"""IIP3 read from the spectrum of a coherent two-tone record."""

from dataclasses import dataclass

import numpy as np

from . import rf
from .table import MeasurementError

# The amplifier's tones
F1 = 2.439e9
F2 = 2.441e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# Slopes a reading must show between two levels 1 dB apart
IM3_SLOPE_SLACK = 0.3
FUNDAMENTAL_SLOPE_SLACK = 0.1
# IM3 must stand this far above the bins between the products
LEAST_IM3_ABOVE_FLOOR_DB = 20.0
# The spectrum file holds this many tone spacings either side of the tones
SPECTRUM_SPACINGS = 6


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


def slopes(lower, upper):
    """Rise per dB of the fundamentals and of IM3 from lower to upper, each side in turn."""
    step = upper.input_dbm - lower.input_dbm
    if not 0.5 <= step <= 2:
        raise MeasurementError(f"two-tone: levels {step:.2f} dB apart, need about 1 dB")
    fundamental = tuple((u - l) / step for u, l in zip(upper.fundamental_dbm, lower.fundamental_dbm))
    im3 = tuple((u - l) / step for u, l in zip(upper.im3_dbm, lower.im3_dbm))
    return fundamental, im3


def check_slopes(lower, upper):
    """Refuse two readings whose IM3 does not rise about 3 dB per dB, or fundamental 1 dB per dB."""
    fundamental, im3 = slopes(lower, upper)
    for side in (0, 1):
        if abs(fundamental[side] - 1) > FUNDAMENTAL_SLOPE_SLACK:
            raise MeasurementError(f"two-tone: fundamental rises {fundamental[side]:.2f} dB per dB")
        if abs(im3[side] - 3) > IM3_SLOPE_SLACK:
            raise MeasurementError(f"two-tone: IM3 rises {im3[side]:.2f} dB per dB, not 3")
    return lower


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


def write_spectrum(path, time, output, f1=F1, f2=F2, load_ohms=LOAD_OHMS):
    """Write the bins near the tones as 'frequency_hz output_dbm' lines."""
    spacing = f2 - f1
    frequency, power = spectrum_lines(time, output, f1 - SPECTRUM_SPACINGS * spacing,
                                      f2 + SPECTRUM_SPACINGS * spacing, load_ohms)
    np.savetxt(path, np.column_stack((frequency, power)), fmt=("%.9e", "%.4f"),
               header="frequency_hz output_dbm", comments="")
