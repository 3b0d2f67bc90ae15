import math

import pytest

from measure import spread
from measure.table import MeasurementError

from conftest import CASES


def test_known_spread_uses_n_minus_1():
    # 9, 11, 9, 11, 9, 11, 9, 11, 9, 13: mean 10.2, squared deviations add up to 17.6
    corners, unit, netlist = spread.corner_spreads(CASES / "values_known.csv", "power_mismatch", 10)
    figures = corners["tt"]
    assert list(corners) == ["tt"]
    assert (unit, netlist) == ("mW", "schematic")
    assert figures["mean"] == pytest.approx(10.2, abs=1e-12)
    assert figures["sigma"] == pytest.approx(math.sqrt(17.6 / 9), abs=1e-12)
    assert figures["sigma"] != pytest.approx(math.sqrt(17.6 / 10), rel=0.01)
    assert figures["mean_3sigma"] == pytest.approx(10.2 + 3 * math.sqrt(17.6 / 9), abs=1e-12)
    assert figures["greatest"] == 13
    assert figures["greatest_sample"] == 10


def test_greatest_in_either_order():
    values = [10.0, 9.0, 9.5, 10.5, 9.0, 10.0, 9.0, 10.0, 9.0, 12.0]
    assert spread.spread(values)["greatest"] == 12.0
    assert spread.spread(values[::-1])["greatest"] == 12.0


def test_command_prints_figures(capsys):
    assert spread.main(["spread", str(CASES / "values_known.csv"), "power_mismatch", "10"]) == 0
    text = capsys.readouterr().out
    assert "mean            10.2 mW" in text
    assert "mean + 3 sigma  14.4 mW" in text
    assert "greatest        13 mW (sample 10)" in text


@pytest.mark.parametrize("name, row, expected", [
    ("values_known.csv", "s21_mismatch", None),
    ("values_known.csv", "power_mismatch", 60),
    ("values_short_line.csv", "power_mismatch", None),
    ("values_not_a_number.csv", "power_mismatch", None),
    ("values_gap.csv", "power_mismatch", None),
    ("values_few.csv", "power_mismatch", None),
    ("no_such_file.csv", "power_mismatch", None),
])
def test_bad_input_fails(name, row, expected, capsys):
    with pytest.raises(MeasurementError):
        spread.corner_spreads(CASES / name, row, expected)
    arguments = ["spread", str(CASES / name), row] + ([str(expected)] if expected else [])
    assert spread.main(arguments) == 1
    assert "measure.spread:" in capsys.readouterr().err


def test_too_few_samples():
    with pytest.raises(MeasurementError, match="need at least 10"):
        spread.spread([10.2] * 9)
