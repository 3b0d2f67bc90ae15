"""Readers for the run folders that signoff leaves, for the datasheet and its plots."""

import re
import tomllib
from pathlib import Path

import numpy as np

from .table import MeasurementError, read_table, read_values

ROOT = Path(__file__).resolve().parents[1]

_SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by ")


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    return folder


def netlist_source(folder):
    """'extracted layout' or 'schematic', from the cells.spice that signoff wrote into
    one bench's run folder. A run with some leaves of each kind names them."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, so the netlist is unknown")
    cells, extracted = [], set()
    for line in path.read_text().splitlines():
        match = _SUBCIRCUIT.match(line)
        if match:
            cells.append(match.group(1).lower())
        match = _EXTRACTED.match(line)
        if match:
            extracted.add(match.group(1).lower())
    if not cells:
        raise MeasurementError(f"{path}: no subcircuit")
    unknown = extracted - set(cells)
    if unknown:
        raise MeasurementError(f"{path}: {', '.join(sorted(unknown))} marked extracted but not defined")
    if extracted == set(cells):
        return "extracted layout"
    if not extracted:
        return "schematic"
    drawn = ", ".join(cell for cell in cells if cell in extracted)
    plain = ", ".join(cell for cell in cells if cell not in extracted)
    return f"extracted layout of {drawn}, schematic of {plain}"


def run_source(run, bench, corners):
    """The netlist source of one bench over several corners, which must agree."""
    sources = {netlist_source(bench_folder(run, bench, corner)) for corner in corners}
    if len(sources) != 1:
        raise MeasurementError(f"{run}: bench {bench} ran on different netlists: {'; '.join(sorted(sources))}")
    return sources.pop()


def read_config(path, root=ROOT):
    """A signoff configuration with its included files, as one dict of corners, rows and
    benches. Paths are taken from the project's root, as signoff takes them."""
    path = Path(root) / path
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "bench": []}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = read_config(name, root)
        for key in merged:
            merged[key].extend(part[key])
    for key in merged:
        merged[key].extend(config.get(key, []))
    if not merged["corner"]:
        raise MeasurementError(f"{path}: no corners")
    return merged


def read_spectrum(path):
    """Frequency (Hz) and output power (dBm) of each bin of a two-tone spectrum."""
    table = read_table(path, ("frequency_hz", "output_dbm"), real=True)
    extra = sorted(set(table) - {"frequency_hz", "output_dbm"})
    if extra:
        raise MeasurementError(f"{path}: unexpected columns {', '.join(extra)}")
    frequency = table["frequency_hz"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies must be positive and rise")
    return frequency, table["output_dbm"]
