"""The layout primitives, drawn on one small cell, pass DRC and match their schematic, and gate contacts are joined in metal."""

import os
import pathlib
import re
import shutil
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
    assert devices.count("sky130_fd_pr__nfet_01v8") == 16          # twelve fingers and four shorted dummies
    assert devices.count("sky130_fd_pr__pfet_01v8_lvt") == 2
    assert devices.count("sky130_fd_pr__nfet_01v8_lvt") == 2
    assert devices.count("sky130_fd_pr__cap_mim_m3_1") == 1
    lengths = sorted(float(value) for value in re.findall(r"res_high_po\S* .*?l=([\d.]+)", netlist))
    assert lengths == [3.95, 4.0, 5.0]


def poly_contacts(gds):
    return subprocess.run([PYTHON, "tests/cases/poly_contacts.py", str(gds)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_gate_heads_reach_their_bar_through_metal(drawn):
    result = poly_contacts(drawn)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "16 contacted poly regions" in result.stdout


def test_unstrapped_heads_are_found(tmp_path):
    (tmp_path / "tests/cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/primitives_cell.py", tmp_path / "tests/cases")
    (tmp_path / "layout").symlink_to(ROOT / "layout")
    subprocess.run(["git", "apply", str(ROOT / "tests/faults/unstrapped_heads.patch")], cwd=tmp_path, check=True)
    subprocess.run([PYTHON, "tests/cases/primitives_cell.py", "open.gds"], cwd=tmp_path, check=True)
    result = poly_contacts(tmp_path / "open.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 joined only through poly" in result.stdout


@pytest.mark.parametrize("cell", ["lna_stage1", "lna_stage2"])
def test_stage_gates_are_strapped_in_metal(cell):
    subprocess.run([PYTHON, "layout/build.py", "build/test/gds", cell], cwd=ROOT, check=True, capture_output=True)
    result = poly_contacts(ROOT / f"build/test/gds/{cell}.gds")
    assert result.returncode == 0, result.stdout + result.stderr


def test_primitives_are_drc_clean(drawn):
    result = run("run", CONFIG, "--only", "drc")
    assert "PASS  drc" in result.stdout, result.stdout + result.stderr


def test_leaf_corners_are_the_specification_corners():
    import tomllib
    locked = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["corner"]
    leaf = tomllib.loads((ROOT / "signoff/common/leaf.toml").read_text())["corner"]
    assert leaf == locked
