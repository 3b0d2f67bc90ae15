import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_case(tmp_path):
    """Run a deck from tests/cases in its own folder and return that folder."""

    def run(name):
        ngspice = shutil.which("ngspice")
        assert ngspice, "ngspice is not on PATH"
        result = subprocess.run([ngspice, "-b", str(CASES / name)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run
