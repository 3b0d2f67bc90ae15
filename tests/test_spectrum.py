import numpy as np
import pytest

from measure import rf, spectrum
from measure.table import MeasurementError, read_table


def lines_record(lower_im3, upper_im3, samples=4096, duration=1e-6, f1=100e6, f2=102e6, dbm=-30.0):
    """Coherent record of given lines, as a transistor run would give after resampling."""
    time = np.arange(samples) * (duration / samples)
    emf_amplitude = rf.emf_from_dbm(dbm)
    emf = emf_amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    output = (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time)
              + lower_im3 * np.cos(2 * np.pi * (2 * f1 - f2) * time)
              + upper_im3 * np.cos(2 * np.pi * (2 * f2 - f1) * time))
    return time, emf, output, f1, f2


@pytest.mark.parametrize("lower, upper", [(0.01, 0.02), (0.02, 0.01)])
def test_two_tone_record_takes_the_worse_side(lower, upper):
    time, emf, output, f1, f2 = lines_record(lower, upper)
    reading = spectrum.read_two_tone(time, emf, output, f1, f2)
    # fundamental 1 V peak, worse IM3 0.02 V peak: 34 dB apart, so IIP3 = -30 + 17
    assert reading.iip3_dbm == pytest.approx(-30.0 + 20 * np.log10(1 / 0.02) / 2, abs=1e-6)
    assert max(reading.iip3_sides_dbm) == pytest.approx(-30.0 + 20 * np.log10(1 / 0.01) / 2, abs=1e-6)


def test_two_tone_record_at_wide_tones():
    # 40 MHz apart in a 50 ns record, as the bypass bench runs them
    time, emf, output, f1, f2 = lines_record(0.01, 0.01, samples=25000, duration=50e-9, f1=2.42e9, f2=2.46e9)
    reading = spectrum.read_two_tone(time, emf, output, f1, f2)
    assert reading.iip3_dbm == pytest.approx(-30.0 + 20, abs=1e-6)
    assert reading.fundamental_dbm == pytest.approx((10.0, 10.0), abs=1e-6)


def test_two_tone_record_must_be_uniform():
    time, emf, output, f1, f2 = lines_record(0.01, 0.01)
    time = time.copy()
    time[100] += 0.3 * (time[1] - time[0])
    with pytest.raises(MeasurementError, match="uniformly"):
        spectrum.read_two_tone(time, emf, output, f1, f2)


def test_two_tone_record_must_hold_whole_cycles():
    time, emf, output, _, _ = lines_record(0.01, 0.01)
    with pytest.raises(MeasurementError, match="whole cycles"):
        spectrum.read_two_tone(time, emf, output, 100.5e6, 102.5e6)


def test_two_tone_record_must_resolve_the_spacing():
    time, emf, output, f1, f2 = lines_record(0.01, 0.01, duration=0.5e-6, f1=100e6, f2=102e6)
    with pytest.raises(MeasurementError, match="too short"):
        spectrum.read_two_tone(time, emf, output, f1, f2)


def test_two_tone_record_refuses_nan():
    time, emf, output, f1, f2 = lines_record(0.01, 0.01)
    output[7] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.read_two_tone(time, emf, output, f1, f2)


def reading(input_dbm, fundamental_dbm, im3_dbm):
    return spectrum.Reading(input_dbm, tuple(fundamental_dbm), tuple(im3_dbm), (0.0, 0.0))


def test_slopes_of_two_levels():
    lower = reading(-2.0, (-9.0, -8.0), (-40.0, -41.0))
    upper = reading(-1.0, (-8.1, -7.0), (-36.8, -38.0))
    fundamental, im3 = spectrum.slopes(lower, upper)
    assert fundamental == pytest.approx((0.9, 1.0))
    assert im3 == pytest.approx((3.2, 3.0))
    assert spectrum.check_slopes(lower, upper) is lower


@pytest.mark.parametrize("side", [0, 1])
def test_check_slopes_refuses_either_side(side):
    lower = reading(-2.0, (-9.0, -8.0), (-40.0, -41.0))
    im3 = [-37.0, -38.0]
    im3[side] -= 0.5
    with pytest.raises(MeasurementError, match="IM3 rises"):
        spectrum.check_slopes(lower, reading(-1.0, (-8.0, -7.0), im3))
    fundamental = [-8.0, -7.0]
    fundamental[side] -= 0.2
    with pytest.raises(MeasurementError, match="fundamental rises"):
        spectrum.check_slopes(lower, reading(-1.0, fundamental, (-37.0, -38.0)))


@pytest.mark.parametrize("step", [0.3, 3.0, -1.0])
def test_slopes_need_levels_about_1_db_apart(step):
    lower = reading(-2.0, (-9.0, -8.0), (-40.0, -41.0))
    with pytest.raises(MeasurementError, match="apart"):
        spectrum.slopes(lower, reading(-2.0 + step, (-8.0, -7.0), (-37.0, -38.0)))


def test_spectrum_file_spans_the_given_tones(tmp_path):
    time, _, output, f1, f2 = lines_record(0.01, 0.02, samples=25000, duration=50e-9, f1=2.42e9, f2=2.46e9)
    spectrum.write_spectrum(tmp_path / "s.txt", time, output, f1, f2)
    table = read_table(tmp_path / "s.txt", ("frequency_hz", "output_dbm"))
    frequency = table["frequency_hz"]
    # six spacings of 40 MHz either side, on the 20 MHz bins of a 50 ns record
    assert frequency[0] == pytest.approx(2.18e9)
    assert frequency[-1] == pytest.approx(2.70e9)
    assert np.diff(frequency) == pytest.approx(20e6)
    power = dict(zip(np.round(frequency / 1e7).astype(int), table["output_dbm"]))
    assert power[242] == pytest.approx(10.0, abs=1e-3)
    assert power[250] == pytest.approx(10.0 + 20 * np.log10(0.02), abs=1e-3)
    assert power[244] == -250.0
