"""Spread of one row's mismatch samples, read from a run's spec/values.csv.

Usage: python3 -m measure.spread VALUES_CSV ROW [SAMPLES]
Sigma is the sample standard deviation (n - 1), as signoff prints it. Given SAMPLES,
every corner must hold exactly that many samples, numbered 1 to SAMPLES.
"""

import math
import re
import sys

from .table import MeasurementError, read_values

LEAST_SAMPLES = 10

_SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
_NOMINAL = re.compile(r"^\S+$")


def read_samples(path, row):
    """Return {corner: {sample: value}} and the unit for one row's mismatch samples.

    Lines of the row without a sample number are the nominal runs and are left out.
    """
    samples = {}
    units = set()
    netlists = set()
    for name, where, value, unit, netlist in read_values(path):
        if name != row:
            continue

        match = _SAMPLE.match(where)
        if not match:
            if _NOMINAL.match(where):
                continue
            raise MeasurementError(f"{path}: can't read the place '{where}' of row {row}")
        corner, sample = match.group(1), int(match.group(2))
        if sample in samples.setdefault(corner, {}):
            raise MeasurementError(f"{path}: {corner} sample {sample} of row {row} appears twice")
        samples[corner][sample] = value
        units.add(unit)
        netlists.add(netlist)

    if not samples:
        raise MeasurementError(f"{path}: no mismatch samples of row {row}")
    if len(units) > 1 or len(netlists) > 1:
        raise MeasurementError(f"{path}: row {row} mixes units {sorted(units)} or netlists {sorted(netlists)}")
    return samples, units.pop(), netlists.pop()


def spread(values):
    """Mean, sample sigma (n - 1), mean + 3 sigma and greatest of a list of values."""
    if len(values) < LEAST_SAMPLES:
        raise MeasurementError(f"{len(values)} samples, need at least {LEAST_SAMPLES}")
    count = len(values)
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return {"mean": mean, "sigma": sigma, "mean_3sigma": mean + 3 * sigma, "greatest": max(values)}


def corner_spreads(path, row, expected=None):
    samples, unit, netlist = read_samples(path, row)
    result = {}
    for corner, by_number in samples.items():
        numbers = sorted(by_number)
        if numbers != list(range(1, len(numbers) + 1)):
            raise MeasurementError(f"{path}: {corner} samples of {row} are not numbered 1 to {len(numbers)}")
        if expected is not None and len(numbers) != expected:
            raise MeasurementError(f"{path}: {corner} has {len(numbers)} samples of {row}, expected {expected}")
        figures = spread([by_number[number] for number in numbers])
        figures["greatest_sample"] = max(numbers, key=lambda number: by_number[number])
        figures["count"] = len(numbers)
        result[corner] = figures
    return result, unit, netlist


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and not argv[3].isdigit()):
        print("usage: python3 -m measure.spread VALUES_CSV ROW [SAMPLES]", file=sys.stderr)
        return 2
    expected = int(argv[3]) if len(argv) == 4 else None
    try:
        corners, unit, netlist = corner_spreads(argv[1], argv[2], expected)
    except MeasurementError as error:
        print(f"measure.spread: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"{argv[2]} at {corner}, {figures['count']} mismatch samples, {netlist}")
        print(f"  mean            {figures['mean']:.4g} {unit}")
        print(f"  sigma (n - 1)   {figures['sigma']:.4g} {unit}")
        print(f"  mean + 3 sigma  {figures['mean_3sigma']:.4g} {unit}")
        print(f"  greatest        {figures['greatest']:.4g} {unit} (sample {figures['greatest_sample']})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
