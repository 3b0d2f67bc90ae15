"""What each parasitic model of the top netlist moves, one run of sp, noise and loop a case.

Usage: python3 -m measure.parasitics options CASE
       python3 -m measure.parasitics table RUNS CSV
"""

import csv
import sys
from pathlib import Path

from .table import NETLISTS, MeasurementError, read_assignments, read_places

SCALES = ("pad_scale", "return_scale", "bond_scale", "esl_scale", "bias_line_scale", "gate_scale")
# shared_return of the sp, noise and loop benches bonds gnd_in to gnd ahead of one downbond
PARAMETERS = SCALES + ("shared_return",)
SHARED = ("pad_scale", "bond_scale", "esl_scale", "bias_line_scale", "gate_scale", "shared_return")

# name, models present, leaves
CASES = (
    ("none", (), "schematic"),
    ("pads", ("pad_scale",), "schematic"),
    ("returns", ("return_scale",), "schematic"),
    ("bond", ("bond_scale",), "schematic"),
    ("esl", ("esl_scale",), "schematic"),
    ("bias_lines", ("bias_line_scale",), "schematic"),
    ("gate", ("gate_scale",), "schematic"),
    ("all", SCALES, "schematic"),
    ("shared_return", SHARED, "schematic"),
    ("all_extracted", SCALES, "extracted"),
)

# bench, figure, heading of the printed table
FIGURES = (
    ("sp", "s21_peak_ghz", "S21 peak (GHz)"),
    ("sp", "s11_dip_ghz", "S11 dip (GHz)"),
    ("sp", "s21_2g44_db", "S21 at 2.44 GHz (dB)"),
    ("sp", "s12_max_db", "S12 in band (dB)"),
    ("noise", "nf_db", "NF at 2.44 GHz (dB)"),
    ("sp", "k_min", "Least K, 0.1 to 10 GHz"),
    ("loop", "supply_z_band_max_ohm", "Greatest supply Z in band (ohm)"),
)


def case_scales(models):
    return {name: (1 if name in models else 0) for name in PARAMETERS}


def options(name):
    """The arguments of signoff sim that set up one case."""
    for case, models, leaves in CASES:
        if case == name:
            arguments = [f"--at {scale}={value}" for scale, value in case_scales(models).items()]
            if leaves == "schematic":
                arguments.append("--schematic")
            return " ".join(arguments)
    raise MeasurementError(f"no case {name}, the cases are {', '.join(case for case, _, _ in CASES)}")


def parse_place(where):
    """Corner and parameters of a place such as 'tt bond_scale=0.0 pad_scale=1.0'."""
    corner, *settings = where.split()
    parameters = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MeasurementError(f"can't read the setting '{setting}' of '{where}'") from None
    return corner, parameters


def read_case(runs, case, models, leaves):
    """One row of the table from the run folder RUNS/CASE."""
    folder = Path(runs) / case / "spec"
    places = read_places(folder / "values.csv")
    if len(places) != 1:
        raise MeasurementError(f"{folder}: {len(places)} places, expected one: {', '.join(places)}")
    (where, netlist), = places.items()
    corner, parameters = parse_place(where)
    expected = {name: float(value) for name, value in case_scales(models).items()}
    if corner != "tt" or parameters != expected:
        raise MeasurementError(f"{folder}: ran at '{where}', case {case} needs tt with {expected}")
    if NETLISTS[netlist] != leaves:
        raise MeasurementError(f"{folder}: ran on the {NETLISTS[netlist]} leaves, case {case} needs {leaves}")

    row = {"case": case, "netlist": leaves, "run": str(Path(runs) / case)}
    row.update(expected)
    logs = {}
    for bench, figure, _ in FIGURES:
        if bench not in logs:
            runs_of_bench = sorted((folder / bench).glob("*/post.log"))
            if len(runs_of_bench) != 1:
                raise MeasurementError(f"{folder / bench}: {len(runs_of_bench)} post logs, expected one")
            logs[bench] = read_assignments(runs_of_bench[0])
        if figure not in logs[bench]:
            raise MeasurementError(f"{folder / bench}: post log has no {figure}")
        row[figure] = logs[bench][figure]
    return row


def read_cases(runs):
    return [read_case(runs, case, models, leaves) for case, models, leaves in CASES]


def columns():
    return ["case", "netlist", "run", *PARAMETERS, *(figure for _, figure, _ in FIGURES)]


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns())
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" if isinstance(row[name], float) else row[name]
                             for name in columns()])


def markdown(rows):
    headings = ["Case", "Leaves", *(heading for _, _, heading in FIGURES)]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for row in rows:
        figures = [f"{row[figure]:.4g}" for _, figure, _ in FIGURES]
        lines.append("| " + " | ".join([row["case"], row["netlist"], *figures]) + " |")
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "options":
            print(options(argv[2]))
            return 0
        if len(argv) == 4 and argv[1] == "table":
            rows = read_cases(argv[2])
            write_csv(rows, argv[3])
            print(markdown(rows))
            print(f"\nwrote {argv[3]}")
            return 0
    except MeasurementError as error:
        print(f"measure.parasitics: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m measure.parasitics options CASE | table RUNS CSV", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
