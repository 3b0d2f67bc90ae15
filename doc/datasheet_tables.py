#!/usr/bin/env python3
"""The datasheet's tables of rows and blocker figures, from one whole run of signoff.

Usage: python3 doc/datasheet_tables.py RUN --run-name NAME [--config CONFIG] [--into FILE]
Prints the tables as RST, or with --into replaces each between its markers in FILE.
"""

import argparse
import csv
import json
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


TABLES = {"rows": rows_table, "blocker": blocker_table, "model": model_table}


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
