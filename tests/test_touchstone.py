import numpy as np
import pytest
import skrf

from measure import touchstone
from measure.table import MeasurementError

COLUMNS = ["frequency"] + [name for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for _ in range(2)]


def known_two_port(frequency):
    """An amplifier-like two-port with four unlike parameters, so a swap shows."""
    delay = np.exp(-2j * np.pi * frequency * 0.2e-9)
    return {
        "S_1_1": 0.1 + 0.2j * frequency / 10e9,
        "S_2_1": 5.0 * delay,
        "S_1_2": 0.01j * delay,
        "S_2_2": np.full(frequency.size, -0.3 + 0.05j),
    }


def write_sweep(path, frequency, parameters):
    lines = [" ".join(COLUMNS)]
    for index, value in enumerate(frequency):
        fields = [f"{value:.10e}"]
        for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2"):
            fields += [f"{parameters[name][index].real:.10e}", f"{parameters[name][index].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def write_run(runs, corners, netlist="configured"):
    (runs / "spec").mkdir(parents=True)
    (runs / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"s21,{corner},15.0,dB,{netlist}\n" for corner in corners))
    frequency = np.logspace(8, 10, 201)
    for corner in corners:
        (runs / "spec" / "sp" / corner).mkdir(parents=True)
        write_sweep(runs / "spec" / "sp" / corner / "sp_wide.txt", frequency, known_two_port(frequency))
    return frequency


def test_known_two_port_reads_back(tmp_path):
    runs = tmp_path / "runs"
    frequency = write_run(runs, ["tt", "ff_hot"])
    written = touchstone.convert(runs, tmp_path / "out", ["tt", "ff_hot"])
    assert [path.name for path in written] == ["lna_tt.s2p", "lna_ff_hot.s2p"]

    network = skrf.Network(str(tmp_path / "out" / "lna_ff_hot.s2p"))
    known = known_two_port(frequency)
    assert network.f == pytest.approx(frequency, rel=1e-9)
    assert network.z0 == pytest.approx(np.full((201, 2), 50.0))
    assert network.s[:, 0, 0] == pytest.approx(known["S_1_1"], abs=1e-9)
    assert network.s[:, 1, 0] == pytest.approx(known["S_2_1"], abs=1e-9)
    assert network.s[:, 0, 1] == pytest.approx(known["S_1_2"], abs=1e-9)
    assert network.s[:, 1, 1] == pytest.approx(known["S_2_2"], abs=1e-9)
    assert network.s_db[100, 1, 0] == pytest.approx(20 * np.log10(5.0), abs=1e-6)
    text = (tmp_path / "out" / "lna_ff_hot.s2p").read_text()
    assert "LNA at ff_hot on the extracted leaves" in text


def test_ngspice_attenuator_reads_back(run_case, tmp_path):
    folder = run_case("attenuator_sp.sp")
    runs = tmp_path / "runs"
    (runs / "spec" / "sp" / "tt").mkdir(parents=True)
    (runs / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns21,tt,-6.0,dB,schematic\n")
    (folder / "sp_wide.txt").rename(runs / "spec" / "sp" / "tt" / "sp_wide.txt")
    path, = touchstone.convert(runs, tmp_path / "out", ["tt"])
    network = skrf.Network(str(path))
    assert network.s_db[:, 1, 0] == pytest.approx(np.full(network.f.size, -6.0), abs=0.01)
    assert network.s_db[:, 0, 1] == pytest.approx(np.full(network.f.size, -6.0), abs=0.01)
    assert np.abs(network.s[:, 0, 0]).max() < 0.01
    assert "on the schematic leaves" in path.read_text()


def garble(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def shorten(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")


def drop_column(path):
    lines = [" ".join(line.split()[:-2]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def reverse(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")


def empty(path):
    path.write_text("")


@pytest.mark.parametrize("spoil", [garble, shorten, drop_column, reverse, empty])
def test_spoilt_sweep_fails(tmp_path, spoil, capsys):
    runs = tmp_path / "runs"
    write_run(runs, ["tt"])
    spoil(runs / "spec" / "sp" / "tt" / "sp_wide.txt")
    with pytest.raises(MeasurementError):
        touchstone.convert(runs, tmp_path / "out", ["tt"])
    assert touchstone.main(["touchstone", str(runs), str(tmp_path / "out"), "tt"]) == 1
    assert "measure.touchstone:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "lna_tt.s2p").exists()


def test_missing_corner_or_run_fails(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, ["tt"])
    with pytest.raises(MeasurementError, match="no run at ss_hot"):
        touchstone.convert(runs, tmp_path / "out", ["tt", "ss_hot"])
    (runs / "spec" / "sp" / "tt" / "sp_wide.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        touchstone.convert(runs, tmp_path / "out", ["tt"])
    (runs / "spec" / "values.csv").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        touchstone.convert(runs, tmp_path / "out", ["tt"])
