import csv
import shutil

import numpy as np
import pytest

from measure import parasitics
from measure.table import MeasurementError, read_table

from conftest import CASES

SIGNOFF_NETLIST = {"schematic": "schematic", "extracted": "configured"}


def known_rows():
    with (CASES / "parasitics_known.csv").open() as handle:
        return list(csv.DictReader(handle))


def write_runs(runs, rows):
    """Run folders as signoff sim leaves them, with the figures of each row."""
    for row in rows:
        where = "tt " + " ".join(f"{name}={float(row[name])}" for name in sorted(parasitics.PARAMETERS))
        spec = runs / row["case"] / "spec"
        spec.mkdir(parents=True)
        netlist = SIGNOFF_NETLIST[row["netlist"]]
        (spec / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            f"s21,{where},15.0,dB,{netlist}\n"
            f"supply_z,{where},{row['supply_z_band_max_ohm']},ohm,{netlist}\n")
        logs = {
            "sp": ["s21_min_db = 15.0", f"s21_peak_ghz = {row['s21_peak_ghz']}",
                   f"s11_dip_ghz = {row['s11_dip_ghz']}", f"s21_2g44_db = {row['s21_2g44_db']}",
                   f"s12_max_db = {row['s12_max_db']}",
                   f"k_min = {row['k_min']}"],
            "noise": [f"nf_db = {row['nf_db']}", "noise_share_rsrc_pct = 55"],
            "loop": [f"supply_z_band_max_ohm = {row['supply_z_band_max_ohm']}", "loop_gain = 0.009"],
        }
        folder = where.replace(" ", "_").replace("=", "_")
        for bench, lines in logs.items():
            (spec / bench / folder).mkdir(parents=True)
            (spec / bench / folder / "post.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    write_runs(folder, known_rows())
    return folder


def post_log(runs, case, bench):
    logs = list((runs / case / "spec" / bench).glob("*/post.log"))
    assert len(logs) == 1
    return logs[0]


def test_known_runs_give_known_rows(runs, tmp_path, capsys):
    table = tmp_path / "out" / "parasitics.csv"
    assert parasitics.main(["parasitics", "table", str(runs), str(table)]) == 0
    with table.open() as handle:
        written = list(csv.DictReader(handle))
    known = known_rows()
    assert [row["case"] for row in written] == [row["case"] for row in known]
    for got, expected in zip(written, known):
        assert got["run"] == str(runs / expected["case"])
        assert got["netlist"] == expected["netlist"]
        for name in parasitics.PARAMETERS:
            assert got[name] == expected[name]
        for _, figure, _ in parasitics.FIGURES:
            assert float(got[figure]) == pytest.approx(float(expected[figure]), rel=1e-9)

    text = capsys.readouterr().out
    assert "| returns | schematic | 2.483 | 2.633 | 15.53 | -80.1 | 2.463 | 403 | 3e-06 |" in text
    assert "| gate | schematic | 2.479 | 2.579 | 16.71 | -81.3 | 2.547 | 1150 | 6e-06 |" in text
    assert "| all_extracted | extracted | 2.368 | 2.428 | 15.18 | -75.4 | 2.608 | 192.5 | 0.1928 |" in text


def test_header_names_every_figure_once():
    columns = parasitics.columns()
    assert len(columns) == len(set(columns))
    assert columns[:3] == ["case", "netlist", "run"]
    assert [row["case"] for row in known_rows()] == [case for case, _, _ in parasitics.CASES]


def test_options_set_every_scale():
    assert parasitics.options("none") == (
        "--at pad_scale=0 --at return_scale=0 --at bond_scale=0 --at esl_scale=0 --at bias_line_scale=0"
        " --at gate_scale=0 --at shared_return=0 --schematic")
    assert parasitics.options("bond") == (
        "--at pad_scale=0 --at return_scale=0 --at bond_scale=1 --at esl_scale=0 --at bias_line_scale=0"
        " --at gate_scale=0 --at shared_return=0 --schematic")
    assert parasitics.options("gate") == (
        "--at pad_scale=0 --at return_scale=0 --at bond_scale=0 --at esl_scale=0 --at bias_line_scale=0"
        " --at gate_scale=1 --at shared_return=0 --schematic")
    assert parasitics.options("shared_return") == (
        "--at pad_scale=1 --at return_scale=0 --at bond_scale=1 --at esl_scale=1 --at bias_line_scale=1"
        " --at gate_scale=1 --at shared_return=1 --schematic")
    assert parasitics.options("all_extracted") == (
        "--at pad_scale=1 --at return_scale=1 --at bond_scale=1 --at esl_scale=1 --at bias_line_scale=1"
        " --at gate_scale=1 --at shared_return=0")
    with pytest.raises(MeasurementError):
        parasitics.options("pad")


def test_gate_model_is_in_every_case_that_holds_all_models():
    present = {case: parasitics.case_scales(models)["gate_scale"] for case, models, _ in parasitics.CASES}
    assert present == {"none": 0, "pads": 0, "returns": 0, "bond": 0, "esl": 0, "bias_lines": 0, "gate": 1,
                       "all": 1, "shared_return": 1, "all_extracted": 1}


def gate_off(runs):
    path = runs / "gate" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gate_scale=1.0", "gate_scale=0.0"))


def drop_case(runs):
    shutil.rmtree(runs / "esl")


def drop_figure(runs):
    log = post_log(runs, "bond", "sp")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "s21_2g44_db" not in line) + "\n")


def garble_post_log(runs):
    log = post_log(runs, "pads", "noise")
    log.write_text("nf_db = 2.2x\n")


def note_in_post_log(runs):
    log = post_log(runs, "all", "sp")
    log.write_text(log.read_text() + "note: s21_peak_ghz left out\n")


def garble_values(runs):
    path = runs / "none" / "spec" / "values.csv"
    path.write_text(path.read_text() + "s11,tt,-12\n")


def wrong_scales(runs):
    path = runs / "pads" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("pad_scale=1.0", "pad_scale=0.0"))


def wrong_leaves(runs):
    path = runs / "all_extracted" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("configured", "schematic"))


def wrong_corner(runs):
    path = runs / "returns" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",tt ", ",ff_hot "))


def two_runs(runs):
    log = post_log(runs, "returns", "loop")
    copy = log.parent.parent / "tt_other"
    copy.mkdir()
    shutil.copy(log, copy / "post.log")


def no_post_log(runs):
    post_log(runs, "bias_lines", "loop").unlink()


@pytest.mark.parametrize("spoil", [drop_case, drop_figure, garble_post_log, note_in_post_log, garble_values,
                                   wrong_scales, gate_off, wrong_leaves, wrong_corner, two_runs, no_post_log])
def test_spoilt_runs_fail(runs, tmp_path, spoil, capsys):
    spoil(runs)
    table = tmp_path / "parasitics.csv"
    with pytest.raises(MeasurementError):
        parasitics.read_cases(runs)
    assert parasitics.main(["parasitics", "table", str(runs), str(table)]) == 1
    assert "measure.parasitics:" in capsys.readouterr().err
    assert not table.exists()



def gate_ohms(ends, rise=0.0):
    """Hand values of the two gate models in tests/cases/parasitics_scaled.sp, rise degrees above 27 C."""
    poly = 48.2 * (5 / 3 + 0.35 if ends == 1 else 5 / 12 + 0.35 / 2) / 0.15 / 64
    contacts = 145.28 / (165 * ends)
    return (poly * (1 + 8.916e-4 * rise + 8.443e-7 * rise ** 2)
            + contacts * (1 + 1.249e-3 * rise - 6.647e-6 * rise ** 2))


def divider_voltages(scale, frequency):
    """Hand values for tests/cases/parasitics_scaled.sp: 1 V behind 50 ohm into each model."""
    omega = 2j * np.pi * frequency
    if scale == 0:
        through = np.full_like(omega, 0.5)
        return {"v(bare)": through, "v(pad)": np.ones_like(omega), "v(bond_b)": through,
                "v(return_b)": through, "v(line_b)": through, "v(esl_b)": through,
                "v(gate1_b)": through, "v(gate2_b)": through}

    def series(impedance):
        return 50 / (100 + impedance)

    pad = 10 + 1 / (omega * 100e-15)
    far = 1 / (1 / 50 + omega * 15e-15)
    line = 20 + omega * 1e-9
    near = 1 / (1 / (line + far) + omega * 15e-15)
    return {
        "v(bare)": np.full_like(omega, 0.5),
        "v(pad)": pad / (50 + pad),
        "v(bond_b)": series(0.3 + omega * 1e-9),
        "v(return_b)": series(0.2 + omega * 0.3e-9),
        "v(line_b)": near / (50 + near) * far / (line + far),
        "v(esl_b)": series(omega * 50e-12),
        "v(gate1_b)": series(gate_ohms(1)) * np.ones_like(omega),
        "v(gate2_b)": series(gate_ohms(2)) * np.ones_like(omega),
    }


def test_gate_model_hand_values():
    # M1 as drawn, 64 fingers of 5 um contacted at one end through 165 licons
    assert gate_ohms(1) == pytest.approx(11.006, abs=0.001)
    assert gate_ohms(2) == pytest.approx(3.411, abs=0.001)


def test_parasitic_models_at_scale_0_and_1(run_case):
    folder = run_case("parasitics_scaled.sp")
    for scale in (0, 1):
        table = read_table(folder / f"scaled_{scale}.txt")
        assert table["frequency"][0] == 1 and table["frequency"][-1] == pytest.approx(10e9)
        for vector, expected in divider_voltages(scale, table["frequency"]).items():
            # a removed resistor is held at 1 uohm, which is 1e-8 of the 50 ohm divider
            assert table[vector] == pytest.approx(expected, rel=1e-7, abs=1e-12), (scale, vector)


def test_gate_model_follows_the_temperature(run_case):
    folder = run_case("parasitics_scaled.sp")
    table = read_table(folder / "scaled_1_hot.txt")
    for vector, ends in (("v(gate1_b)", 1), ("v(gate2_b)", 2)):
        hot = 50 / (100 + gate_ohms(ends, rise=58))
        assert table[vector] == pytest.approx(np.full(table[vector].shape, hot), rel=1e-6), vector
        assert np.all(np.real(table[vector]) < 50 / (100 + gate_ohms(ends)))
