import numpy as np
import pytest

from measure import post, rf
from measure.table import MeasurementError

F1, F2 = 2.439e9, 2.441e9
A1, A3 = 5.0, -40.0


def write_level(path, dbm, coefficients=(0.0, A1, 0.0, A3), jitter=0.0):
    step = 1e-6 / 65536
    time = np.arange(int(1.05e-6 / step)) * step
    time = time + jitter * step * np.random.default_rng(1).uniform(-1, 1, time.size)
    emf = rf.emf_from_dbm(dbm) * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    out = np.polynomial.polynomial.polyval(emf, coefficients)
    np.savetxt(path, np.column_stack([time, out, emf]), fmt="%.10e", header="time out source", comments="")


def cubic_iip3_dbm(a1=A1, a3=A3):
    return rf.dbm_from_emf(np.sqrt(4 / 3 * abs(a1 / a3)))


def test_two_tone_recovers_a_known_intercept(tmp_path):
    write_level(tmp_path / "two_tone_low.txt", -40)
    write_level(tmp_path / "two_tone_high.txt", -39)
    figures = post.two_tone_figures(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.05)
    assert figures["tone_dbm"] == pytest.approx(-40, abs=0.01)
    assert figures["gain_db"] == pytest.approx(rf.db20(2 * A1), abs=0.05)
    assert (tmp_path / "spectrum.txt").read_text().startswith("frequency_hz output_dbm\n")


def test_two_tone_refuses_swapped_levels(tmp_path):
    write_level(tmp_path / "two_tone_low.txt", -39)
    write_level(tmp_path / "two_tone_high.txt", -40)
    with pytest.raises(MeasurementError):
        post.two_tone_figures(tmp_path)


def test_two_tone_refuses_a_fifth_order_slope(tmp_path):
    coefficients = (0.0, A1, 0.0, -1.0, 0.0, 2500.0)
    write_level(tmp_path / "two_tone_low.txt", -30, coefficients)
    write_level(tmp_path / "two_tone_high.txt", -29, coefficients)
    with pytest.raises(MeasurementError, match="IM3 rises"):
        post.two_tone_figures(tmp_path)


def test_two_tone_refuses_a_record_off_one_time_step(tmp_path):
    write_level(tmp_path / "two_tone_low.txt", -40, jitter=0.2)
    write_level(tmp_path / "two_tone_high.txt", -39)
    with pytest.raises(MeasurementError, match="linearized"):
        post.two_tone_figures(tmp_path)


def test_two_tone_fails_without_its_second_level(tmp_path):
    write_level(tmp_path / "two_tone_low.txt", -40)
    with pytest.raises(MeasurementError, match="no such file"):
        post.two_tone_figures(tmp_path)
