import numpy as np
import pytest

from measure import runs
from measure.table import MeasurementError

from conftest import CASES

EXTRACTED = """* The cells of bench sp
* lna_stage1, extracted by the project
* lna_stage1
.subckt lna_stage1 in out
.ends
* lna_bias, extracted by the project
* lna_bias
.subckt lna_bias iref vdd gnd
.ends
"""

SCHEMATIC = """* The cells of bench sp
* lna_stage1
.subckt lna_stage1 in out
.ends
* lna_bias
.subckt lna_bias iref vdd gnd
.ends
"""

MIXED = """* The cells of bench sp
* lna_stage1, extracted by the project
* lna_stage1
.subckt lna_stage1 in out
.ends
* lna_bias
.subckt lna_bias iref vdd gnd
.ends
"""


@pytest.mark.parametrize("text, source", [
    (EXTRACTED, "extracted layout"),
    (SCHEMATIC, "schematic"),
    (MIXED, "extracted layout of lna_stage1, schematic of lna_bias"),
])
def test_netlist_source(tmp_path, text, source):
    (tmp_path / "cells.spice").write_text(text)
    assert runs.netlist_source(tmp_path) == source


def test_netlist_source_refuses_missing_or_odd_files(tmp_path):
    with pytest.raises(MeasurementError):
        runs.netlist_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(MeasurementError):
        runs.netlist_source(tmp_path)
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace(".subckt lna_bias", ".subckt lna_other"))
    with pytest.raises(MeasurementError):
        runs.netlist_source(tmp_path)


def test_run_source_refuses_corners_on_different_netlists(tmp_path):
    for corner, text in (("tt", EXTRACTED), ("ss_hot", SCHEMATIC)):
        folder = tmp_path / "spec" / "sp" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    assert runs.run_source(tmp_path, "sp", ["tt"]) == "extracted layout"
    with pytest.raises(MeasurementError):
        runs.run_source(tmp_path, "sp", ["tt", "ss_hot"])
    with pytest.raises(MeasurementError):
        runs.run_source(tmp_path, "sp", ["tt", "ff_cold"])


def test_read_config_joins_the_included_limits():
    config = runs.read_config("signoff/lna.toml")
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    names = [spec["name"] for spec in config["spec"]]
    assert "s21" in names and "blocker_stress" in names
    assert "noise" in [bench["name"] for bench in config["bench"]]


def test_read_config_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        runs.read_config("signoff/none.toml")


def test_read_values():
    values = runs.read_values(CASES / "values_known.csv")
    assert values[0][:2] == ("power", "tt")
    assert all(isinstance(value, float) for _, _, value, _, _ in values)


@pytest.mark.parametrize("name", ["values_not_a_number.csv", "values_short_line.csv"])
def test_read_values_refuses_garbled_files(name):
    with pytest.raises(MeasurementError):
        runs.read_values(CASES / name)


def test_read_spectrum():
    frequency, power = runs.read_spectrum(CASES / "two_tone_spectrum.txt")
    assert frequency.size == power.size == 11
    assert frequency[4] == pytest.approx(2.439e9)
    assert power[6] == pytest.approx(-24.0)
    assert np.argmax(power) == 6


@pytest.mark.parametrize("text", [
    "frequency_hz output_dbm\n2.44e9 -20\n2.43e9 -30\n",
    "frequency_hz output_dbm\n2.43e9 -20\n2.43e9 -30\n",
    "frequency_hz output_dbm\n2.43e9 -20\n2.44e9 x\n",
    "frequency_hz power_dbm\n2.43e9 -20\n2.44e9 -30\n",
    "frequency_hz output_dbm phase\n2.43e9 -20 1\n2.44e9 -30 2\n",
    "frequency_hz output_dbm\n",
])
def test_read_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "cascade_spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        runs.read_spectrum(path)
    with pytest.raises(MeasurementError):
        runs.read_spectrum(tmp_path / "none.txt")
