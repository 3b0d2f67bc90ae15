#!/usr/bin/env python3
"""The datasheet's tables of rows and bench figures, from one whole run of signoff.

Usage: python3 doc/datasheet_tables.py RUN --run-name NAME [--config CONFIG] [--into FILE]
Prints the tables as RST, or with --into replaces each between its markers in FILE.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.runs import bench_folder, netlist_source, read_config, read_values  # noqa: E402
from measure.table import MeasurementError, read_assignments  # noqa: E402

_SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
_STRETCH = re.compile(r"^stretch row (\S+), (met|missed)")


def fmt(value):
    return f"{value:.4g}"


def decibels(value):
    text = f"{value:.1f}"
    return "0.0" if text == "-0.0" else text


def escaped(text):
    """Text with RST's inline markup characters escaped, such as the bars of |Delta|."""
    return re.sub(r"([\\|*`])", r"\\\1", str(text))


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {escaped(title)}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise MeasurementError(f"table {title}: a line of {len(row)} cells under {len(header)} headings")
        lines.append(f"   * - {escaped(row[0])}")
        lines.extend(f"     - {escaped(cell)}" for cell in row[1:])
    return "\n".join(line.rstrip() for line in lines) + "\n"


def folder_of(where):
    match = _SAMPLE.match(where)
    return f"{match.group(1)}_sample_{match.group(2)}" if match else where


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, so the run's verdict is unknown")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
    except (ValueError, KeyError) as error:
        raise MeasurementError(f"{path}: can't read the spec check ({error})") from None
    status = {}
    for item in spec.get("items", []):
        if item.get("status") == "pass":
            status[item["name"]] = "met"
        elif item.get("pending"):
            status[item["name"]] = "pending"
        else:
            status[item["name"]] = "missed"
    for note in spec.get("notes", []):
        match = _STRETCH.match(note)
        if match:
            status[match.group(1)] = f"{match.group(2)} (stretch)"
    return report.get("verdict", "unknown"), status


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {fmt(spec['min'])}{unit}")
    if "max" in spec:
        parts.append(f"at most {fmt(spec['max'])}{unit}")
    if not parts:
        raise MeasurementError(f"row {spec['name']} has no limit")
    return " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def row_source(run, spec, places):
    bench = spec["figure"].split(".")[0]
    sources = {netlist_source(bench_folder(run, bench, folder_of(where))) for where in places}
    if len(sources) != 1:
        raise MeasurementError(f"row {spec['name']}: its values come from different netlists")
    source = sources.pop()
    return f"model of the {source}" if bench == "model" else source


def rows_table(run, run_name, config):
    verdict, status = read_report(run)
    values = {}
    for row, where, value, _, _ in read_values(Path(run) / "spec" / "values.csv"):
        values.setdefault(row, {})[where] = value

    lines = []
    for spec in config["spec"]:
        name = spec["name"]
        if name not in status:
            raise MeasurementError(f"row {name}: not in the run's report")
        found = values.get(name, {})
        if not found:
            if status[name] in ("met", "met (stretch)"):
                raise MeasurementError(f"row {name}: met in the report but has no value")
            lines.append([name, spec.get("about", ""), limit_text(spec), spec.get("unit", ""), "", "", "", "",
                          "model" if spec["figure"].startswith("model.") else "", status[name]])
            continue
        samples = [where for where in found if _SAMPLE.match(where)]
        if samples:
            over = f"{len(samples)} mismatch samples at {_SAMPLE.match(samples[0]).group(1)}"
            typical = ""
            figures = [found[where] for where in samples]
        else:
            every = [corner["name"] for corner in config["corner"]]
            over = f"{len(found)} corners" if sorted(found) == sorted(every) else ", ".join(found)
            typical = fmt(found["tt"]) if "tt" in found else ""
            figures = list(found.values())
        lines.append([name, spec.get("about", ""), limit_text(spec), spec.get("unit", ""), fmt(min(figures)), typical,
                      fmt(max(figures)), over, row_source(run, spec, samples or found), status[name]])

    title = f"Rows of the specification and the project, {run_name} (SIGNOFF {verdict})"
    header = ["Row", "Figure", "Limit", "Unit", "Least", "Typical (tt)", "Greatest", "Over", "From", "Status"]
    return list_table(title, header, lines, widths=[8, 24, 11, 5, 8, 8, 8, 10, 10, 8])


TERMINALS = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source", "gb": "gate-bulk"}


def blocker_table(run, run_name, config):
    lines = []
    sources = set()
    for corner in [corner["name"] for corner in config["corner"]]:
        folder = bench_folder(run, "blocker", corner)
        figures = read_assignments(folder / "post.log")
        missing = [name for name in ("stress_v", "recovery_db", "gain_before_db", "burst_dbm") if name not in figures]
        if missing:
            raise MeasurementError(f"{folder}/post.log: no {', '.join(missing)}")
        peaks = {name[:-len("_peak_v")]: value for name, value in figures.items() if name.endswith("_peak_v")}
        if not peaks:
            raise MeasurementError(f"{folder}/post.log: no terminal peaks")
        worst = max(peaks, key=peaks.get)
        device, pair = worst.split("_")
        sources.add(netlist_source(folder))
        lines.append([corner, decibels(figures["burst_dbm"]), fmt(figures["stress_v"]),
                      f"{device.upper()} {TERMINALS[pair]}", fmt(figures["gain_before_db"]),
                      fmt(figures["recovery_db"])])
    if len(sources) != 1:
        raise MeasurementError(f"{run}: the blocker bench ran on different netlists")
    title = f"Blocker bench, {run_name} ({sources.pop()})"
    header = ["Corner", "Burst (dBm)", "Stress (V)", "Where", "Gain before (dB)", "Gain change after 2 us (dB)"]
    return list_table(title, header, lines)


MODEL_FIGURES = ("iip3_dbm", "gain_db", "transistor_gain_db", "gain_error_db", "nf_db", "stage1_one_db_dbm",
                 "stage1_fit_low_dbm", "stage2_one_db_v", "stage2_fit_low_v")


def model_table(run, run_name, config):
    lines = []
    sources = set()
    for corner in [corner["name"] for corner in config["corner"]]:
        folder = bench_folder(run, "model", corner)
        figures = read_assignments(folder / "model_figures.txt")
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise MeasurementError(f"{folder}/model_figures.txt: no {', '.join(missing)}")
        sources.add(netlist_source(folder))
        lines.append([corner, fmt(figures["iip3_dbm"]), fmt(figures["gain_db"]), fmt(figures["transistor_gain_db"]),
                      fmt(figures["gain_error_db"]), fmt(figures["nf_db"]),
                      f"{figures['stage1_fit_low_dbm']:.1f} to {figures['stage1_one_db_dbm']:.1f}",
                      f"{1e3 * figures['stage2_fit_low_v']:.0f} to {1e3 * figures['stage2_one_db_v']:.0f}"])
    if len(sources) != 1:
        raise MeasurementError(f"{run}: the model bench ran on different netlists")
    title = f"Bench model, {run_name} (model of the {sources.pop()})"
    header = ["Corner", "IIP3 (dBm)", "Model S21 at 2.44 GHz (dB)", "Transistor S21 at 2.44 GHz (dB)",
              "Gain error (dB)", "Model NF (dB)", "Stage 1 fit, source (dBm)", "Stage 2 fit, in2 (mV peak)"]
    return list_table(title, header, lines)


_NOTE = re.compile(r"^note: ")
_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
_POST_FAILED = re.compile(r"^measure\.post \w+: ")


def post_figures(folder):
    """The figures in one bench's post.log, or none with the reason where the post failed.

    Every other line must be a note, so a garbled log fails.
    """
    path = Path(folder) / "post.log"
    if not path.is_file():
        return {}, f"{path}: no such file"
    figures, failure = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or _NOTE.match(line):
            continue
        if _POST_FAILED.match(line):
            failure = f"{path}: {line}"
            continue
        match = _FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: not a figure: {line[:60]}")
        figures[match.group(1)] = value
    if failure and figures:
        raise MeasurementError(f"{failure}, after printing figures")
    if not figures and not failure:
        failure = f"{path}: no figures"
    return figures, failure


LEAVES = {"bias": "lna_bias", "bypass": "lna_bypass"}
DEVICES = {"m1": "M1", "m2": "M2", "m3": "M3", "m4": "M4", "c1": "stage-1 clamp", "clamp1": "stage-1 clamp",
           "c2": "stage-2 clamp", "clamp2": "stage-2 clamp", "shunt": "stage-1 gate shunt",
           "gateshunt": "stage-1 gate shunt", "series1": "lna_bypass XMS1", "series2": "lna_bypass XMS2",
           "midshunt": "lna_bypass XMS3"}


def terminal_name(name):
    """A terminal pair such as bias_mhc1_gb or m4_ds, as the datasheet names it."""
    device, _, pair = name.rpartition("_")
    leaf, _, instance = device.partition("_")
    if device in DEVICES and pair in TERMINALS:
        return f"{DEVICES[device]} {TERMINALS[pair]}"
    if leaf in LEAVES and instance and pair in TERMINALS:
        return f"{LEAVES[leaf]} X{instance.upper()} {TERMINALS[pair]}"
    raise MeasurementError(f"no device and pair in '{name}'")


def greatest_peak(figures, where):
    """The terminal pair whose peak is the bench's stress_v."""
    peaks = {name[:-len("_peak_v")]: value for name, value in figures.items() if name.endswith("_peak_v")}
    if not peaks:
        raise MeasurementError(f"{where}: no terminal peaks")
    worst = max(peaks, key=peaks.get)
    if not math.isclose(peaks[worst], figures.get("stress_v", math.nan), rel_tol=1e-5):
        raise MeasurementError(f"{where}: stress_v is not the greatest of the terminal peaks")
    return terminal_name(worst)


def named_worst(figures, where):
    """The pair that the bypass post names in stress_worst_PAIR_v."""
    named = [name for name in figures if name.startswith("stress_worst_") and name.endswith("_v")]
    if len(named) != 1:
        raise MeasurementError(f"{where}: {len(named)} stress_worst lines, expected one")
    if not math.isclose(figures[named[0]], figures.get("stress_v", math.nan), rel_tol=1e-5):
        raise MeasurementError(f"{where}: {named[0]} is not stress_v")
    return terminal_name(named[0][len("stress_worst_"):-len("_v")])


def icp1_text(figures, where):
    if "icp1_dbm" not in figures or figures.get("icp1_above_sweep") not in (0, 1):
        raise MeasurementError(f"{where}: no icp1_dbm and icp1_above_sweep")
    return f"above {fmt(figures['icp1_dbm'])}" if figures["icp1_above_sweep"] else fmt(figures["icp1_dbm"])


# heading, bench, figure (or a reader of the bench's figures), the row that judges or
# goes with it, and its format
MODE_COLUMNS = (
    ("Off current (uA)", "modes", "off_current_ua", "off_current", fmt),
    ("Bypass power (mW)", "modes", "bypass_power_mw", "bypass_power", fmt),
    ("Turn-on (us)", "modes", "turn_on_us", "turn_on", fmt),
    ("Into bypass (us)", "modes", "to_bypass_us", "mode_switch_time", fmt),
    ("Back to high gain (us)", "modes", "to_high_gain_us", "mode_switch_time", fmt),
    ("Gain, high gain (dB)", "modes", "gain_high_db", "turn_on", fmt),
    ("Gain, bypass (dB)", "modes", "gain_bypass_db", "mode_switch_time", fmt),
    ("Gain, high gain again (dB)", "modes", "gain_back_db", "mode_switch_time", fmt),
    ("iref held, reference on (mV)", "modes", "iref_held_v", "off_current", lambda value: fmt(1e3 * value)),
    ("Stress (V)", "mode_stress", "stress_v", "mode_switch_stress", fmt),
    ("Where", "mode_stress", greatest_peak, "mode_switch_stress", None),
)
BYPASS_COLUMNS = (
    ("S21 least (dB)", "bypass_sp", "s21_min_db", "bypass_s21", fmt),
    ("S21 greatest (dB)", "bypass_sp", "s21_max_db", "bypass_s21_high", fmt),
    ("S11 greatest (dB)", "bypass_sp", "s11_max_db", "bypass_s11", fmt),
    ("ICP1 (dBm)", "bypass", icp1_text, "bypass_icp1", None),
    ("IIP3 (dBm)", "bypass", "iip3_dbm", "bypass_iip3", fmt),
    ("IM3 slope (dB/dB)", "bypass", "im3_slope", "bypass_iip3", lambda value: f"{value:.2f}"),
    ("Tone slope (dB/dB)", "bypass", "fundamental_slope", "bypass_iip3", lambda value: f"{value:.2f}"),
    ("Stress at +10 dBm (V)", "bypass", "stress_v", "bypass_stress", fmt),
    ("Where", "bypass", named_worst, "bypass_stress", None),
)


def corner_table(run, config, columns):
    """One line a corner of figures from the benches' post logs.

    A figure that a corner's log lacks reads "pending" where the report holds its row
    pending, and fails otherwise.
    """
    _, status = read_report(run)
    rows = {spec["name"]: spec for spec in config["spec"]}
    for _, bench, _, row, _ in columns:
        if row not in rows or not rows[row]["figure"].startswith(f"{bench}."):
            raise MeasurementError(f"no row {row} of bench {bench} in the configuration")
    lines, sources = [], set()
    for corner in [corner["name"] for corner in config["corner"]]:
        logs = {}
        for bench in dict.fromkeys(bench for _, bench, _, _, _ in columns):
            folder = bench_folder(run, bench, corner)
            sources.add(netlist_source(folder))
            logs[bench] = (f"{folder}/post.log", *post_figures(folder))
        line = [corner]
        for heading, bench, figure, row, form in columns:
            where, figures, failure = logs[bench]
            try:
                if failure:
                    raise MeasurementError(failure)
                if callable(figure):
                    cell = figure(figures, where)
                elif figure in figures:
                    cell = form(figures[figure])
                else:
                    raise MeasurementError(f"{where}: no {figure}")
            except MeasurementError as error:
                if status.get(row) != "pending":
                    raise MeasurementError(f"{heading} at {corner}: {error}") from None
                cell = "pending"
            line.append(cell)
        lines.append(line)
    if len(sources) != 1:
        raise MeasurementError(f"{run}: the benches ran on different netlists: {'; '.join(sorted(sources))}")
    return [heading for heading, *_ in columns], lines, sources.pop()


def modes_table(run, run_name, config):
    header, lines, source = corner_table(run, config, MODE_COLUMNS)
    return list_table(f"Mode benches, {run_name} ({source})", ["Corner"] + header, lines)


def bypass_table(run, run_name, config):
    header, lines, source = corner_table(run, config, BYPASS_COLUMNS)
    return list_table(f"Bypass bench, {run_name} ({source})", ["Corner"] + header, lines)


CASE_NAMES = {"none": "none", "pads": "pads", "returns": "ground returns", "bond": "supply bond",
              "esl": "bypass ESL", "bias_lines": "bias lines", "gate": "gate poly", "all": "all",
              "shared_return": "all, gnd_in on the core's downbond", "all_extracted": "all, extracted leaves"}
CASE_FIGURES = ("s21_peak_ghz", "s11_dip_ghz", "s21_2g44_db", "s12_max_db", "nf_db", "k_min",
                "supply_z_band_max_ohm")


def parasitic_table(path, run_name):
    """The table of make parasitics, from the CSV that it writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if [row.get("case") for row in rows] != list(CASE_NAMES):
        raise MeasurementError(f"{path}: the cases are not {', '.join(CASE_NAMES)}")
    lines = []
    for row in rows:
        try:
            figures = [float(row[name]) for name in CASE_FIGURES]
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: case {row['case']} lacks a figure") from None
        supply = "ideal supply" if row["bond_scale"] == "0" else f"{figures[6]:.3f}"
        lines.append([CASE_NAMES[row["case"]], row["netlist"], f"{figures[0]:.3f}", f"{figures[1]:.3f}",
                      f"{figures[2]:.2f}", f"{figures[3]:.1f}", f"{figures[4]:.2f}", f"{figures[5]:.0f}", supply])
    title = f"What each parasitic model moved at tt, {run_name}"
    header = ["Parasitic models present", "Leaves", "S21 peak (GHz)", "S11 dip (GHz)", "S21 at 2.44 GHz (dB)",
              "S12 in band (dB)", "NF (dB)", "Least K", "Greatest abs(Z) vdd_core to gnd in band (ohm)"]
    return list_table(title, header, lines)


TABLES = {"rows": rows_table, "blocker": blocker_table, "model": model_table, "modes": modes_table,
          "bypass": bypass_table}


def replace_between(text, key, table, path):
    begin, end = f".. table {key} begins", f".. table {key} ends"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise MeasurementError(f"{path}: needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{table}\n{end}{tail}"


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet_tables.py")
    parser.add_argument("run", type=Path, help="a whole run folder of signoff, such as build/signoff/lna")
    parser.add_argument("--run-name", required=True, help="what made that run, for the titles")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--into", type=Path, help="an RST file with the tables' markers")
    parser.add_argument("--parasitics", type=Path, help="the CSV of make parasitics, for its table")
    parser.add_argument("--parasitics-name", default="make parasitics", help="what made that CSV")
    options = parser.parse_args(argv)
    try:
        config = read_config(options.config)
        tables = {key: make(options.run, options.run_name, config) for key, make in TABLES.items()}
        if options.parasitics:
            tables["parasitics"] = parasitic_table(options.parasitics, options.parasitics_name)
        if options.into:
            text = options.into.read_text()
            for key, table in tables.items():
                text = replace_between(text, key, table, options.into)
            options.into.write_text(text)
        else:
            print("\n".join(tables.values()), end="")
    except (MeasurementError, OSError) as error:
        print(f"doc/datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
