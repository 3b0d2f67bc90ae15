"""Touchstone files of the LNA from the sp bench's wide sweep, one a corner.

Usage: python3 -m measure.touchstone RUN_FOLDER OUT_FOLDER CORNER[,CORNER...]
RUN_FOLDER is the --out of one signoff sim of the sp bench at those corners.
"""

import sys
from pathlib import Path

import numpy as np
import skrf

from . import rf
from .table import NETLISTS, MeasurementError, read_places, read_table

VECTORS = ("frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2")
LOW, HIGH = 0.1e9, 10e9


def read_network(path, name):
    wide = read_table(path, VECTORS)
    frequency = np.real(wide["frequency"])
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    rf.require_span(frequency, LOW, HIGH, str(path))

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = wide["s_1_1"]
    s[:, 0, 1] = wide["s_1_2"]
    s[:, 1, 0] = wide["s_2_1"]
    s[:, 1, 1] = wide["s_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50, name=name)


def convert(runs, out, corners):
    """Write OUT/lna_CORNER.s2p for each corner and return the paths."""
    runs, out = Path(runs), Path(out)
    places = read_places(runs / "spec" / "values.csv")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        if corner not in places:
            raise MeasurementError(f"{runs}: no run at {corner}, only at {', '.join(places)}")
        source = runs / "spec" / "sp" / corner / "sp_wide.txt"
        network = read_network(source, f"lna_{corner}")
        network.comments = (f"2.4 GHz LNA at {corner} on the {NETLISTS[places[corner]]} leaves, "
                            f"50 ohm ports, from {source}")
        network.write_touchstone(filename=network.name, dir=out, skrf_comment=False)
        written.append(out / f"{network.name}.s2p")
    return written


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m measure.touchstone RUN_FOLDER OUT_FOLDER CORNER[,CORNER...]", file=sys.stderr)
        return 2
    try:
        for path in convert(argv[1], argv[2], argv[3].split(",")):
            print(f"wrote {path}")
    except MeasurementError as error:
        print(f"measure.touchstone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
