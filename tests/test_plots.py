import importlib.util
import shutil

import matplotlib.image
import PIL.Image
import pytest

from conftest import CASES, ROOT
from test_modes import WINDOWS as MODES_WINDOWS
from test_modes import write_modes

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CELLS = "* The cells of bench sp\n* lna_stage1, extracted by the project\n* lna_stage1\n.subckt lna_stage1 a b\n.ends\n"


def check_picture(path):
    assert path.is_file()
    assert path.stat().st_size < 100_000
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (600, 400)


def fake_run(folder, bench, source, names):
    """A run folder holding one deck's output at every corner, as signoff lays it out."""
    for corner in CORNERS:
        target = folder / "spec" / bench / corner
        target.mkdir(parents=True)
        for name in names:
            shutil.copy(source / name, target / name)
        (target / "cells.spice").write_text(CELLS)


def test_sp_and_nf_plots_from_a_run(run_case, tmp_path):
    attenuator = run_case("attenuator_sp.sp")
    run = tmp_path / "run"
    fake_run(run, "sp", attenuator, ["sp_wide.txt", "sp_band.txt"])
    noise = run_case("attenuator_noise.sp")
    fake_run(run, "noise", noise, ["noise.txt"])
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--run-name", "a test run", "--out", str(out), "sp", "nf"]) == 0
    for name in ("s21", "s11", "s22", "nf"):
        check_picture(out / f"{name}.png")


def test_a_plot_fails_when_a_corner_is_missing(run_case, tmp_path, capsys):
    attenuator = run_case("attenuator_sp.sp")
    run = tmp_path / "run"
    fake_run(run, "sp", attenuator, ["sp_wide.txt", "sp_band.txt"])
    shutil.rmtree(run / "spec" / "sp" / "ff_hot")
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--run-name", "a test run", "--out", str(out), "sp"]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not out.exists()


def test_a_plot_fails_without_its_run(tmp_path, capsys):
    assert plots.main(["--out", str(tmp_path), "compression"]) == 1
    assert "--run" in capsys.readouterr().err
    assert plots.main(["--run", str(tmp_path), "--run-name", "none", "--out", str(tmp_path), "blocker"]) == 1
    assert "no such run folder" in capsys.readouterr().err


def two_tone_inputs(tmp_path):
    model = tmp_path / "model" / "cascade_spectrum.txt"
    transistors = tmp_path / "two_tone" / "spectrum.txt"
    for path in (model, transistors):
        path.parent.mkdir()
        shutil.copy(CASES / "two_tone_spectrum.txt", path)
    (transistors.parent / "cells.spice").write_text(CELLS)
    return ["--model-spectrum", str(model), "--model-name", "a model run", "--model-netlist", "extracted layout",
            "--transistor-spectrum", str(transistors), "--transistor-name", "a transistor run"]


def test_two_tone_plot(tmp_path):
    out = tmp_path / "plots"
    assert plots.main(two_tone_inputs(tmp_path) + ["--out", str(out), "two-tone"]) == 0
    check_picture(out / "two_tone.png")


@pytest.mark.parametrize("change", ["no model file", "no transistor netlist", "no model name", "garbled"])
def test_two_tone_plot_fails_plainly(tmp_path, capsys, change):
    options = two_tone_inputs(tmp_path)
    if change == "no model file":
        (tmp_path / "model" / "cascade_spectrum.txt").unlink()
    elif change == "no transistor netlist":
        (tmp_path / "two_tone" / "cells.spice").unlink()
    elif change == "no model name":
        index = options.index("--model-name")
        del options[index:index + 2]
    else:
        (tmp_path / "two_tone" / "spectrum.txt").write_text("frequency_hz output_dbm\n2.44e9 -20\n2.45e9 y\n")
    out = tmp_path / "plots"
    assert plots.main(options + ["--out", str(out), "two-tone"]) == 1
    assert capsys.readouterr().err.startswith("doc/plots.py: ")
    assert not (out / "two_tone.png").exists()


def test_bypass_plots_from_a_run(run_case, tmp_path):
    attenuator = run_case("attenuator_sp.sp")
    for name in ("wide", "band"):
        shutil.copy(attenuator / f"sp_{name}.txt", attenuator / f"bypass_sp_{name}.txt")
    run = tmp_path / "run"
    fake_run(run, "bypass_sp", attenuator, ["bypass_sp_wide.txt", "bypass_sp_band.txt"])
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--run-name", "a test run", "--out", str(out), "bypass"]) == 0
    for name in ("bypass_s21", "bypass_s11"):
        check_picture(out / f"{name}.png")
        assert PIL.Image.open(out / f"{name}.png").info["Description"].startswith("Extracted layout, a test run.")


@pytest.mark.parametrize("change", ["no band sweep", "garbled", "short sweep"])
def test_bypass_plots_fail_plainly(run_case, tmp_path, capsys, change):
    attenuator = run_case("attenuator_sp.sp")
    for name in ("wide", "band"):
        shutil.copy(attenuator / f"sp_{name}.txt", attenuator / f"bypass_sp_{name}.txt")
    run = tmp_path / "run"
    fake_run(run, "bypass_sp", attenuator, ["bypass_sp_wide.txt", "bypass_sp_band.txt"])
    folder = run / "spec" / "bypass_sp" / "ss_cold"
    lines = (folder / "bypass_sp_wide.txt").read_text().splitlines()
    if change == "no band sweep":
        (folder / "bypass_sp_band.txt").unlink()
    elif change == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
        (folder / "bypass_sp_wide.txt").write_text("\n".join(lines) + "\n")
    else:
        (folder / "bypass_sp_wide.txt").write_text("\n".join(lines[:20]) + "\n")
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--run-name", "a test run", "--out", str(out), "bypass"]) == 1
    assert "ss_cold" in capsys.readouterr().err
    assert not out.exists()


def modes_run(folder):
    target = folder / "spec" / "modes" / "tt"
    target.mkdir(parents=True)
    write_modes(target)
    (target / "cells.spice").write_text(CELLS)
    return target


def test_mode_segments_follow_the_known_modes(tmp_path):
    edges, level, segments, settled = plots.mode_segments(modes_run(tmp_path / "run"))
    nominal = [MODES_WINDOWS[name] for name in ("en_rise", "bypass_rise", "bypass_fall", "en_fall")]
    # the pins cross half the supply halfway up their 2 ns edges
    assert edges == pytest.approx([time + 1e-9 for time in nominal], abs=1e-12)
    assert level == pytest.approx(-40.0, abs=0.05)
    assert len(segments) == 5
    for (ends, gains, current), gain, idd in zip(segments, (-80, 15, -6, 15, -80),
                                                 (4e-6, 6e-3, 50e-6, 6e-3, 104e-6)):
        middle = slice(len(ends) // 4, 3 * len(ends) // 4)
        assert gains[middle] == pytest.approx(gain, abs=0.01)
        assert current[middle] == pytest.approx(idd, rel=1e-3)
    assert [final for final, _ in settled] == pytest.approx([15, -6, 15], abs=0.01)
    assert all(0 <= settle <= 2 * 8 / 2.44e9 for _, settle in settled)


def test_modes_plot_from_a_run(tmp_path):
    run = tmp_path / "run"
    modes_run(run)
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--run-name", "a test run", "--out", str(out), "modes"]) == 0
    check_picture(out / "modes.png")
    assert "a test run" in PIL.Image.open(out / "modes.png").info["Description"]


@pytest.mark.parametrize("change", ["no waveform", "garbled", "no window", "no edge", "no cells"])
def test_modes_plot_fails_plainly(tmp_path, capsys, change):
    run = tmp_path / "run"
    folder = modes_run(run)
    if change == "no waveform":
        (folder / "modes.txt").unlink()
    elif change == "garbled":
        lines = (folder / "modes.txt").read_text().splitlines()
        lines[200] = lines[200].replace("e", "x", 1)
        (folder / "modes.txt").write_text("\n".join(lines) + "\n")
    elif change == "no window":
        text = (folder / "modes_windows.txt").read_text()
        (folder / "modes_windows.txt").write_text(text.replace("final_span", "last_span"))
    elif change == "no edge":
        text = (folder / "modes_windows.txt").read_text()
        (folder / "modes_windows.txt").write_text(text.replace("bypass_rise = 3.65", "bypass_rise = 3.68"))
    else:
        (folder / "cells.spice").unlink()
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--run-name", "a test run", "--out", str(out), "modes"]) == 1
    assert capsys.readouterr().err.startswith("doc/plots.py: ")
    assert not (out / "modes.png").exists()
