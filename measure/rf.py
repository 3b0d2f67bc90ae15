"""RF figures of merit from S-parameters, noise densities and waveforms."""

import numpy as np

from .table import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def db20(x):
    return 20.0 * np.log10(np.abs(x))


def rollett(s11, s12, s21, s22):
    """Rollett stability factor K and |Delta| of a two-port, point by point."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12 * S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def require_span(frequency, low, high, what):
    """Fail unless the sweep covers low to high (1 ppm slack for rounding)."""
    if frequency.min() > low * (1 + 1e-6) or frequency.max() < high * (1 - 1e-6):
        raise MeasurementError(
            f"{what}: sweep covers {frequency.min():.4g} to {frequency.max():.4g} Hz, "
            f"needs {low:.4g} to {high:.4g} Hz")


def band_figures(frequency, s11, s21, s12, low=2.40e9, high=2.48e9):
    """Least and greatest in-band S21, worst S11 and S12, and the S21 ripple."""
    require_span(frequency, low, high, "band")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    gain = db20(s21[inside])
    return {
        "s21_min_db": float(gain.min()),
        "s21_max_db": float(gain.max()),
        "s11_max_db": float(db20(s11[inside]).max()),
        "s12_max_db": float(db20(s12[inside]).max()),
        "ripple_db": float(gain.max() - gain.min()),
    }


def sample_at(frequency, values, at):
    """The value of a sweep at one of its own points, within 1 ppm of `at`.

    A sweep without such a point fails rather than being interpolated.
    """
    frequency = np.real(np.asarray(frequency))
    nearest = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[nearest] - at) > 1e-6 * at:
        raise MeasurementError(f"no point at {at:.6g} Hz, the nearest is {frequency[nearest]:.6g} Hz")
    return np.asarray(values)[nearest]


def centre_frequency(frequency, magnitude_db, low=1.0e9, high=5.0e9, dip=False):
    """Frequency of the peak (or dip) of a response between low and high, from a
    parabola through the three points around it on a log-frequency axis."""
    require_span(frequency, low, high, "centre")
    order = np.argsort(frequency)
    frequency, magnitude_db = frequency[order], magnitude_db[order]
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    values = -magnitude_db if dip else magnitude_db
    best = inside[int(np.argmax(values[inside]))]
    if best in (inside[0], inside[-1]):
        raise MeasurementError(f"centre: the extreme sits at the edge of {low:.3g} to {high:.3g} Hz")
    x = np.log(frequency[best - 1:best + 2])
    y = values[best - 1:best + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        raise MeasurementError("centre: the response has no peak there")
    return float(np.exp(x[1] - b / (2 * a)))


def stability_figures(frequency, s11, s12, s21, s22, low=0.1e9, high=10e9):
    """Least K and greatest |Delta| from low to high."""
    require_span(frequency, low, high, "stability")
    k, delta = rollett(s11, s12, s21, s22)
    worst = int(np.argmin(k))
    return {
        "k_min": float(k[worst]),
        "k_min_ghz": float(frequency[worst] / 1e9),
        "delta_max": float(delta.max()),
    }


def noise_figure_db(total_density, source_density):
    """Noise figure from output noise densities (V/sqrt(Hz)).

    The source resistor must sit at 290 K in the simulation and the load must
    be noiseless, so the ratio of powers is the noise factor.
    """
    if not source_density > 0:
        raise MeasurementError("the source resistor gives no output noise")
    if total_density < source_density:
        raise MeasurementError("total output noise is below the source's part")
    return float(10 * np.log10((total_density / source_density) ** 2))


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of one tone over whole cycles between start and stop.

    Works on ngspice's uneven time steps by integrating with the trapezoid rule.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    cycles = np.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise MeasurementError("the window holds less than one cycle")
    end = start + cycles / frequency
    if time[0] > start or time[-1] < end * (1 - 1e-12):
        raise MeasurementError(f"the waveform does not cover {start:.4g} to {end:.4g} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, signal)
    phasor = np.trapezoid(values * np.exp(-2j * np.pi * frequency * grid), grid)
    return float(2 * np.abs(phasor) / (end - start))


def window_mean(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def window_peak_to_peak(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the window")
    return float(np.ptp(np.asarray(signal, dtype=float)[inside]))


def dbm_from_emf(emf_peak, source_ohms=50.0):
    """Available power of a source, in dBm, from its open-circuit peak voltage."""
    return float(10 * np.log10(emf_peak ** 2 / (8 * source_ohms) / 1e-3))


def emf_from_dbm(power_dbm, source_ohms=50.0):
    return float(np.sqrt(8 * source_ohms * 1e-3 * 10 ** (power_dbm / 10)))


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below its small-signal value.

    The small-signal gain is the one at the lowest input power. Points may come
    in any order. Fails if the gain never falls that far.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 2 or input_dbm.size != gain_db.size:
        raise MeasurementError("a compression sweep needs two or more matching points")
    order = np.argsort(input_dbm)
    power, gain = input_dbm[order], gain_db[order]
    if np.any(np.diff(power) == 0):
        raise MeasurementError("the compression sweep repeats an input power")
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"gain fell {gain[0] - gain.min():.2f} dB at most, not {drop_db} dB, up to {power[-1]:.1f} dBm")
    index = int(below[0])
    if index == 0:
        raise MeasurementError("the first point is already compressed")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))


def tian_loop_gain(v_forward, v_return, probe_current):
    """Loop gain by Tian's double injection at one break.

    v_forward and v_return are the voltages on either side of the break with a
    unit series voltage injected; probe_current is the current that flows from
    the return side into the forward side with a unit current injected into the
    forward side. T is positive for negative feedback.
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    tv = -np.asarray(v_return, dtype=complex) / v_forward
    probe = np.asarray(probe_current, dtype=complex)
    ti = -probe / (1 + probe)
    return (tv * ti - 1) / (tv + ti + 2)
