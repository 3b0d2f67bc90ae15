"""Readers for the text that the ngspice benches write."""

import csv
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench output that can't give a figure."""


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff calls the extracted leaves "configured", the netlists that the configuration names
NETLISTS = {"schematic": "schematic", "configured": "extracted"}


def read_table(path, required=(), real=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, imaginary) and
    comes back as one complex array. Names are returned in lower case.
    With real=True every vector is real, and a name written twice must repeat
    its column, as the scale does when a deck writes 'all'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")

    columns = real_columns(path, names, data) if real else complex_columns(names, data)

    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {', '.join(missing)}")
    return columns


def complex_columns(names, data):
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def real_columns(path, names, data):
    columns = {}
    for index, name in enumerate(names):
        if name in columns and not np.array_equal(columns[name], data[:, index]):
            raise MeasurementError(f"{path}: two different columns named {name}")
        columns[name] = data[:, index]
    return columns


_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.\[\]#:()-]*)\s*=\s*(\S+)\s*$")


def read_assignments(path):
    """Read 'name = value' lines, such as ngspice's print of single-point vectors.

    Every non-blank line must be an assignment with a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = _ASSIGNMENT.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {match.group(2)}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_values(path):
    """Lines of a run's spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {text[:40]}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {value} is not finite")
        values.append((row, where, value, unit, netlist))
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_places(path):
    """The places and netlists that a run's spec/values.csv names, as {where: netlist}."""
    places = {}
    for _, where, _, _, netlist in read_values(path):
        if netlist not in NETLISTS:
            raise MeasurementError(f"{path}: unknown netlist '{netlist}' at {where}")
        if places.setdefault(where, netlist) != netlist:
            raise MeasurementError(f"{path}: {where} mixes netlists")
    return places
