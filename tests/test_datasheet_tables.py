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

MODE_ROWS = ("off_current", "bypass_power", "turn_on", "mode_switch_time", "mode_switch_stress", "bypass_s21",
             "bypass_s21_high", "bypass_s11", "bypass_icp1", "bypass_iip3", "bypass_stress")

REPORT = {
    "verdict": "OPEN",
    "checks": {"spec": {
        "items": [{"name": "s21", "status": "pass"}, {"name": "power_mismatch", "status": "pass"},
                  {"name": "iip3", "status": "fail", "pending": "no model yet"}]
        + [{"name": name, "status": "fail", "pending": "not run"} for name in MODE_ROWS],
        "notes": ["stretch row ripple, met: 0.6133 dB (at most 1) at tt"],
    }},
}


def blocker_log(stress_device="m4_ds", stress=1.88, other="m2_ds", other_value=1.80):
    return (f"stress_v = {stress}\nrecovery_db = 0.0002\ngain_before_db = 16.5\ngain_after_db = 16.5\n"
            f"tone_dbm = -40\nburst_dbm = -0.0004\n{stress_device}_peak_v = {stress}\n"
            f"{other}_peak_v = {other_value}\n")


MODES_LOG = """off_current_ua = 0.697837
turn_on_us = 0.652459
mode_switch_us = 0.652459
to_bypass_us = 0.0393443
to_high_gain_us = 0.652459
gain_high_db = 14.4373
gain_bypass_db = -4.34985
gain_back_db = 14.4373
high_gain_power_mw = 10.9082
bypass_power_mw = 0.024552
iref_held_v = 0.0193128
held_current_ua = 101.016
"""


def mode_stress_log(first=("bias_mhc1_gb", 1.62), second=("bypass_mpi2_ds", 1.95)):
    peaks = {"m1_gd": 1.2, "shunt_gs": 1.5, first[0]: first[1], second[0]: second[1]}
    return (f"note: the greatest pair is {max(peaks, key=peaks.get)}\nstress_v = {max(peaks.values())}\n"
            + "".join(f"{name}_peak_v = {value}\n" for name, value in peaks.items()))


BYPASS_SP_LOG = """s21_min_db = -6.88325
s21_max_db = -5.59327
s11_max_db = -14.3733
"""

BYPASS_LOG = """note: iip3_dbm left out: two-tone: IM3 rises 4.90 dB per dB, not 3
gain_small_db = -6.05228
icp1_dbm = 17.166
icp1_above_sweep = 0
stress_v = 1.68155
stress_worst_gateshunt_gd_v = 1.68155
im3_slope = 4.90474
fundamental_slope = 0.911476
gateshunt_gd_peak_v = 1.68155
series1_gs_peak_v = 1.57286
"""

LOGS = {"blocker": blocker_log(), "modes": MODES_LOG, "mode_stress": mode_stress_log(), "bypass": BYPASS_LOG,
        "bypass_sp": BYPASS_SP_LOG}


def make_run(folder, values=VALUES, report=REPORT, cells=EXTRACTED):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report))
    corners = ["tt", "ss_hot", "ff_cold"]
    places = {"sp": corners, "tran": ["tt_sample_1", "tt_sample_2", "tt_sample_3"], "blocker": corners,
              "modes": corners, "mode_stress": corners, "bypass": corners, "bypass_sp": corners}
    for bench, corners in places.items():
        for corner in corners:
            target = folder / "spec" / bench / corner
            target.mkdir(parents=True)
            (target / "cells.spice").write_text(cells)
            if bench in LOGS:
                (target / "post.log").write_text(LOGS[bench])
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
                    ".. table blocker begins\n.. table blocker ends\n\n.. table model begins\n.. table model ends\n"
                    "\n.. table modes begins\n\nGenerated.\n\n.. table modes ends\n"
                    "\n.. table bypass begins\n\nGenerated.\n\n.. table bypass ends\n")
    assert tables.main([str(run), "--run-name", "a test run", "--config", CONFIG, "--into", str(page)]) == 0
    text = page.read_text()
    assert "stale text" not in text and "Generated." not in text
    assert text.startswith("Title\n=====\n\n.. table rows begins\n\n.. list-table:: Rows")
    assert "\nText.\n" in text and "Blocker bench" in text and "Bench model" in text
    assert "Mode benches" in text and "Bypass bench" in text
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


def met_report(*pending):
    """A report in which the mode and bypass rows are met, except those named pending."""
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][:3] + [
        {"name": name, "status": "fail", "pending": "open"} if name in pending else {"name": name, "status": "pass"}
        for name in MODE_ROWS]
    return report


def test_modes_table_on_a_known_run(tmp_path):
    run = make_run(tmp_path / "run", report=met_report())
    text = tables.modes_table(run, "a test run", tables.read_config(CONFIG))
    assert "Mode benches, a test run (extracted layout)" in text
    rows = table_lines(text)
    assert list(rows) == ["Corner", "tt", "ss_hot", "ff_cold"]
    assert rows["ss_hot"] == ["ss_hot", "0.6978", "0.02455", "0.6525", "0.03934", "0.6525", "14.44", "-4.35",
                              "14.44", "19.31", "1.95", "lna_bypass XMPI2 drain-source"]


@pytest.mark.parametrize("first, second", [(("bias_mhc1_gb", 1.62), ("bypass_mpi2_ds", 1.95)),
                                           (("bias_mhc1_gb", 1.95), ("bypass_mpi2_ds", 1.62))])
def test_modes_table_names_the_worst_pair_in_either_order(tmp_path, first, second):
    run = make_run(tmp_path / "run", report=met_report())
    (run / "spec" / "mode_stress" / "tt" / "post.log").write_text(mode_stress_log(first, second))
    rows = table_lines(tables.modes_table(run, "a test run", tables.read_config(CONFIG)))
    expected = "lna_bias XMHC1 gate-bulk" if first[1] > second[1] else "lna_bypass XMPI2 drain-source"
    assert rows["tt"][10:] == ["1.95", expected]


def test_bypass_table_on_a_known_run(tmp_path):
    run = make_run(tmp_path / "run", report=met_report("bypass_iip3"))
    log = BYPASS_LOG.replace("icp1_above_sweep = 0", "icp1_above_sweep = 1") + "iip3_dbm = 10.98\n"
    (run / "spec" / "bypass" / "ff_cold" / "post.log").write_text(log)
    text = tables.bypass_table(run, "a test run", tables.read_config(CONFIG))
    assert "Bypass bench, a test run (extracted layout)" in text
    rows = table_lines(text)
    assert rows["tt"] == ["tt", "-6.883", "-5.593", "-14.37", "17.17", "pending", "4.90", "0.91", "1.682",
                          "stage-1 gate shunt gate-drain"]
    assert rows["ff_cold"][4:6] == ["above 17.17", "10.98"]


def test_a_missing_figure_fails_unless_its_row_is_pending(tmp_path):
    run = make_run(tmp_path / "run", report=met_report())
    with pytest.raises(MeasurementError, match="at tt: .* no iip3_dbm"):
        tables.bypass_table(run, "a test run", tables.read_config(CONFIG))
    log = MODES_LOG.replace("turn_on_us = 0.652459\n", "")
    (run / "spec" / "modes" / "ss_hot" / "post.log").write_text(log)
    with pytest.raises(MeasurementError, match="turn_on_us"):
        tables.modes_table(run, "a test run", tables.read_config(CONFIG))


def test_a_failed_post_reads_pending_only_where_its_rows_are(tmp_path):
    run = make_run(tmp_path / "run", report=met_report("off_current", "bypass_power", "turn_on"))
    (run / "spec" / "modes" / "ff_cold" / "post.log").write_text(
        "measure.post modes: the gain has not settled within 0.5 dB by 4.5e-06 s\n")
    with pytest.raises(MeasurementError, match="has not settled"):
        tables.modes_table(run, "a test run", tables.read_config(CONFIG))
    (run / "report.json").write_text(json.dumps(met_report("off_current", "bypass_power", "turn_on",
                                                           "mode_switch_time")))
    rows = table_lines(tables.modes_table(run, "a test run", tables.read_config(CONFIG)))
    assert rows["ff_cold"][1:10] == ["pending"] * 9
    assert rows["ff_cold"][10] == "1.95"


@pytest.mark.parametrize("change", ["garbled", "no log", "stress not the peak", "unknown device", "two worst"])
def test_corner_tables_refuse_a_broken_log(tmp_path, change):
    run = make_run(tmp_path / "run", report=met_report("bypass_iip3"))
    stress = run / "spec" / "mode_stress" / "ss_hot" / "post.log"
    bypass = run / "spec" / "bypass" / "ss_hot" / "post.log"
    make = tables.bypass_table
    if change == "garbled":
        bypass.write_text(BYPASS_LOG.replace("icp1_dbm = 17.166", "icp1_dbm = 17.1x"))
    elif change == "no log":
        bypass.unlink()
    elif change == "two worst":
        bypass.write_text(BYPASS_LOG + "stress_worst_series1_gs_v = 1.68155\n")
    else:
        make = tables.modes_table
        if change == "stress not the peak":
            stress.write_text(mode_stress_log().replace("stress_v = 1.95", "stress_v = 1.9"))
        else:
            stress.write_text(mode_stress_log(second=("bypass_ds", 1.95)))
    with pytest.raises(MeasurementError):
        make(run, "a test run", tables.read_config(CONFIG))


def test_a_garbled_log_fails_even_when_its_rows_are_pending(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "bypass" / "tt" / "post.log").write_text(BYPASS_LOG + "Traceback (most recent call last):\n")
    with pytest.raises(MeasurementError, match="not a figure"):
        tables.bypass_table(run, "a test run", tables.read_config(CONFIG))


def test_corner_tables_need_their_rows_in_the_configuration(tmp_path):
    run = make_run(tmp_path / "run", report=met_report())
    config = tables.read_config(CONFIG)
    config["spec"] = [spec for spec in config["spec"] if spec["name"] != "mode_switch_stress"]
    with pytest.raises(MeasurementError, match="mode_switch_stress"):
        tables.modes_table(run, "a test run", config)


@pytest.mark.parametrize("name, expected", [("m4_ds", "M4 drain-source"), ("clamp2_gb", "stage-2 clamp gate-bulk"),
                                            ("c1_gs", "stage-1 clamp gate-source"),
                                            ("midshunt_gd", "lna_bypass XMS3 gate-drain"),
                                            ("bias_mc0_1_gs", "lna_bias XMC0_1 gate-source")])
def test_terminal_names(name, expected):
    assert tables.terminal_name(name) == expected


@pytest.mark.parametrize("name", ["m5_ds", "m4_dg", "stage_mx_ds", "bias_ds"])
def test_terminal_names_refuse_an_unknown_device_or_pair(name):
    with pytest.raises(MeasurementError):
        tables.terminal_name(name)
