import importlib.util
import json

import pytest

from measure.table import MeasurementError

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CONFIG = str(CASES / "tables.toml")
EXTRACTED = "* The cells\n* lna_stage1, extracted by the project\n* lna_stage1\n.subckt lna_stage1 a b\n.ends\n"
SCHEMATIC = "* The cells\n* lna_stage1\n.subckt lna_stage1 a b\n.ends\n"

VALUES = """row,where,value,unit,netlist
s21,tt,14.78,dB,configured
s21,ss_hot,13.91,dB,configured
s21,ff_cold,16.21,dB,configured
power_mismatch,tt sample 1,10.9,mW,configured
power_mismatch,tt sample 2,11.36,mW,configured
power_mismatch,tt sample 3,10.6,mW,configured
ripple,tt,0.6133,dB,configured
"""

REPORT = {
    "verdict": "OPEN",
    "checks": {"spec": {
        "items": [{"name": "s21", "status": "pass"}, {"name": "power_mismatch", "status": "pass"},
                  {"name": "iip3", "status": "fail", "pending": "no model yet"}],
        "notes": ["stretch row ripple, met: 0.6133 dB (at most 1) at tt"],
    }},
}


def blocker_log(stress_device="m4_ds", stress=1.88, other="m2_ds", other_value=1.80):
    return (f"stress_v = {stress}\nrecovery_db = 0.0002\ngain_before_db = 16.5\ngain_after_db = 16.5\n"
            f"tone_dbm = -40\nburst_dbm = -0.0004\n{stress_device}_peak_v = {stress}\n"
            f"{other}_peak_v = {other_value}\n")


def make_run(folder, values=VALUES, report=REPORT, cells=EXTRACTED):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report))
    places = {"sp": ["tt", "ss_hot", "ff_cold"], "tran": ["tt_sample_1", "tt_sample_2", "tt_sample_3"],
              "blocker": ["tt", "ss_hot", "ff_cold"]}
    for bench, corners in places.items():
        for corner in corners:
            target = folder / "spec" / bench / corner
            target.mkdir(parents=True)
            (target / "cells.spice").write_text(cells)
            if bench == "blocker":
                (target / "post.log").write_text(blocker_log())
    return folder


def table_lines(text):
    """The cells of a list-table, a list of strings for each line of the table."""
    lines, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            lines.append(current)
        elif line.startswith("     -"):
            current.append(line[7:])
    return {cells[0]: cells for cells in lines}


def test_rows_table_on_a_known_run(tmp_path):
    run = make_run(tmp_path / "run")
    config = tables.read_config(CONFIG)
    text = tables.rows_table(run, "a test run", config)
    assert "a test run (SIGNOFF OPEN)" in text
    rows = table_lines(text)
    assert rows["s21"] == ["s21", "S21, least in band", "at least 11 dB", "dB", "13.91", "14.78", "16.21",
                           "3 corners", "extracted layout", "met"]
    assert rows["power_mismatch"][4:10] == ["10.6", "", "11.36", "3 mismatch samples at tt", "extracted layout",
                                            "met"]
    assert rows["iip3"][4:] == ["", "", "", "", "model", "pending"]
    assert rows["ripple"][2] == "at most 1 dB (stretch)"
    assert rows["ripple"][-1] == "met (stretch)"


def test_rows_table_least_and_greatest_in_either_order(tmp_path):
    lines = VALUES.splitlines()
    reordered = "\n".join([lines[0]] + lines[1:][::-1]) + "\n"
    run = make_run(tmp_path / "run", values=reordered)
    rows = table_lines(tables.rows_table(run, "a test run", tables.read_config(CONFIG)))
    assert rows["s21"][4:7] == ["13.91", "14.78", "16.21"]
    assert rows["power_mismatch"][4:7] == ["10.6", "", "11.36"]


def test_rows_table_names_a_schematic_run(tmp_path):
    run = make_run(tmp_path / "run", cells=SCHEMATIC)
    rows = table_lines(tables.rows_table(run, "a test run", tables.read_config(CONFIG)))
    assert rows["s21"][8] == "schematic"


@pytest.mark.parametrize("change", ["no report", "row not reported", "met without a value", "garbled values"])
def test_rows_table_refuses_a_broken_run(tmp_path, change):
    report = json.loads(json.dumps(REPORT))
    values = VALUES
    if change == "row not reported":
        report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    elif change == "met without a value":
        report["checks"]["spec"]["items"][2] = {"name": "iip3", "status": "pass"}
    elif change == "garbled values":
        values = VALUES.replace("13.91", "13.9x")
    run = make_run(tmp_path / "run", values=values, report=report)
    if change == "no report":
        (run / "report.json").unlink()
    with pytest.raises(MeasurementError):
        tables.rows_table(run, "a test run", tables.read_config(CONFIG))


@pytest.mark.parametrize("first, second", [(("m4_ds", 1.88), ("m2_ds", 1.80)), (("m2_ds", 1.80), ("m4_ds", 1.88))])
def test_blocker_table_names_the_worst_terminal_in_either_order(tmp_path, first, second):
    run = make_run(tmp_path / "run")
    log = blocker_log(first[0], first[1], second[0], second[1]).replace("stress_v = 1.8\n", "stress_v = 1.88\n")
    (run / "spec" / "blocker" / "ss_hot" / "post.log").write_text(log)
    rows = table_lines(tables.blocker_table(run, "a test run", tables.read_config(CONFIG)))
    assert rows["ss_hot"][3] == "M4 drain-source"
    assert rows["tt"][1:3] == ["0.0", "1.88"]


def test_blocker_table_refuses_a_missing_log(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "blocker" / "ff_cold" / "post.log").unlink()
    with pytest.raises(MeasurementError):
        tables.blocker_table(run, "a test run", tables.read_config(CONFIG))


def test_into_replaces_between_the_markers(tmp_path, capsys):
    run = model_run(tmp_path / "run")
    page = tmp_path / "page.rst"
    page.write_text("Title\n=====\n\n.. table rows begins\n\nstale text\n\n.. table rows ends\n\nText.\n\n"
                    ".. table blocker begins\n.. table blocker ends\n\n.. table model begins\n.. table model ends\n")
    assert tables.main([str(run), "--run-name", "a test run", "--config", CONFIG, "--into", str(page)]) == 0
    text = page.read_text()
    assert "stale text" not in text
    assert text.startswith("Title\n=====\n\n.. table rows begins\n\n.. list-table:: Rows")
    assert "\nText.\n" in text and "Blocker bench" in text and "Bench model" in text
    page.write_text("Title\n=====\n\n.. table rows begins\n")
    assert tables.main([str(run), "--run-name", "a test run", "--config", CONFIG, "--into", str(page)]) == 1
    assert "table rows ends" in capsys.readouterr().err


def test_markup_is_escaped():
    assert tables.escaped("Rollett |Delta|, greatest") == "Rollett \\|Delta\\|, greatest"
    assert tables.escaped("a*b `c`") == "a\\*b \\`c\\`"


def test_the_datasheet_parses():
    import docutils.core

    source = (ROOT / "doc" / "datasheet.rst").read_text()
    docutils.core.publish_doctree(source, source_path=str(ROOT / "doc" / "datasheet.rst"),
                                  settings_overrides={"halt_level": 2, "report_level": 5})


def test_rows_table_names_the_model_and_the_netlist_under_it(tmp_path):
    values = VALUES + "iip3,tt,-9.13,dBm,configured\niip3,ss_hot,-9.11,dBm,configured\niip3,ff_cold,-10.85,dBm,configured\n"
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"][2] = {"name": "iip3", "status": "pass"}
    run = make_run(tmp_path / "run", values=values, report=report)
    for corner in ("tt", "ss_hot", "ff_cold"):
        target = run / "spec" / "model" / corner
        target.mkdir(parents=True)
        (target / "cells.spice").write_text(EXTRACTED)
    rows = table_lines(tables.rows_table(run, "a test run", tables.read_config(CONFIG)))
    assert rows["iip3"][4:] == ["-10.85", "-9.13", "-9.11", "3 corners", "model of the extracted layout", "met"]


MODEL_LOG = ("iip3_dbm = -10.85\ngain_db = 16.65\ntransistor_gain_db = 16.69\ngain_error_db = 0.044\nnf_db = 1.82\n"
             "stage1_one_db_dbm = -14.3\nstage1_fit_low_dbm = -34.3\nstage2_one_db_v = 0.43\nstage2_fit_low_v = 0.043\n")


def model_run(folder, log=MODEL_LOG):
    run = make_run(folder)
    for corner in ("tt", "ss_hot", "ff_cold"):
        target = run / "spec" / "model" / corner
        target.mkdir(parents=True)
        (target / "cells.spice").write_text(EXTRACTED)
        (target / "model_figures.txt").write_text(log)
    return run


def test_model_table_on_a_known_run(tmp_path):
    text = tables.model_table(model_run(tmp_path / "run"), "a test run", tables.read_config(CONFIG))
    assert "model of the extracted layout" in text
    rows = table_lines(text)
    assert rows["ff_cold"] == ["ff_cold", "-10.85", "16.65", "16.69", "0.044", "1.82", "-34.3 to -14.3", "43 to 430"]


def test_model_table_fails_on_a_missing_figure(tmp_path):
    run = model_run(tmp_path / "run", log=MODEL_LOG.replace("nf_db = 1.82\n", ""))
    with pytest.raises(MeasurementError, match="nf_db"):
        tables.model_table(run, "a test run", tables.read_config(CONFIG))


def test_parasitic_table_from_a_known_csv():
    rows = table_lines(tables.parasitic_table(CASES / "parasitics_known.csv", "a test sweep"))
    assert rows["ground returns"] == ["ground returns", "schematic", "2.483", "2.633", "15.53", "-80.1", "2.46",
                                      "403", "ideal supply"]
    assert rows["all, extracted leaves"][2:] == ["2.368", "2.428", "15.18", "-75.4", "2.61", "192", "0.193"]
    assert rows["gate poly"][2:] == ["2.479", "2.579", "16.71", "-81.3", "2.55", "1150", "ideal supply"]


def test_parasitic_table_fails_on_a_missing_case(tmp_path):
    lines = (CASES / "parasitics_known.csv").read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("esl,")) + "\n")
    with pytest.raises(MeasurementError, match="cases"):
        tables.parasitic_table(short, "a test sweep")
