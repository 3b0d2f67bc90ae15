"""The layout primitives, drawn on one small cell, pass DRC and match their schematic."""

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/primitives.toml"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


@pytest.fixture(scope="module")
def drawn():
    subprocess.run([PYTHON, "tests/cases/primitives_cell.py", "build/test/primitives.gds"], cwd=ROOT, check=True)
    return ROOT / "build/test/primitives.gds"


def run(*args):
    return subprocess.run(["signoff", *args], cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_primitives_match_schematic(drawn):
    result = run("extract", CONFIG, "primitives", "--to", "build/test/extracted")
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (ROOT / "build/test/extracted/primitives.spice").read_text()
    devices = re.findall(r"^X\S+ .*?(sky130_fd_pr__\w+)", netlist, re.M)
    assert devices.count("sky130_fd_pr__nfet_01v8") == 6           # four fingers and two shorted dummies
    assert devices.count("sky130_fd_pr__pfet_01v8_lvt") == 2
    assert devices.count("sky130_fd_pr__nfet_01v8_lvt") == 2
    assert devices.count("sky130_fd_pr__cap_mim_m3_1") == 1
    lengths = sorted(float(value) for value in re.findall(r"res_high_po\S* .*?l=([\d.]+)", netlist))
    assert lengths == [3.95, 5.0]


def test_primitives_are_drc_clean(drawn):
    result = run("run", CONFIG, "--only", "drc")
    assert "PASS  drc" in result.stdout, result.stdout + result.stderr


def test_leaf_corners_are_the_specification_corners():
    import tomllib
    locked = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["corner"]
    leaf = tomllib.loads((ROOT / "signoff/common/leaf.toml").read_text())["corner"]
    assert leaf == locked
