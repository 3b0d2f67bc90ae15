import numpy as np
import pytest

from measure import post
from measure.table import MeasurementError, read_assignments, read_table


def garble(path, line):
    """Spoil one number of a written table."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "S_2_1", "S_2_1", "x"], [[1, 2, 3, 4], [2, 5, 6, 7]])
    table = read_table(path, ("frequency", "s_2_1", "x"))
    assert table["s_2_1"][1] == 5 + 6j
    assert table["x"][0] == 4


@pytest.mark.parametrize("text", [
    "frequency a\n1 2\n2 x\n",
    "frequency a\n1 2\n2 3 4\n",
    "frequency a\n1 2\n2 nan\n",
    "frequency a\n1 2\n",
    "",
])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


def test_read_table_real_collapses_a_repeated_scale(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "frequency", "a"], [[1, 1, 3], [2, 2, 4]])
    table = read_table(path, ("frequency", "a"), real=True)
    assert list(table) == ["frequency", "a"]
    assert table["frequency"].dtype == float
    assert list(table["frequency"]) == [1, 2]
    write_table(path, ["frequency", "frequency", "a"], [[1, 1, 3], [2, 5, 4]])
    with pytest.raises(MeasurementError):
        read_table(path, real=True)


def test_read_table_refuses_missing_file_or_vector(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.txt")
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "a"], [[1, 2], [2, 3]])
    with pytest.raises(MeasurementError):
        read_table(path, ("frequency", "b"))


def test_read_assignments(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("onoise_spectrum = 2.0e-9\nfrequency = 2.44e9\n\n")
    assert read_assignments(path)["onoise_spectrum"] == 2e-9
    path.write_text("onoise_spectrum = 2.0e-9\nwarning: something\n")
    with pytest.raises(MeasurementError):
        read_assignments(path)
    path.write_text("onoise_spectrum = nan\n")
    with pytest.raises(MeasurementError):
        read_assignments(path)


def test_device_labels():
    assert post.device_label("m.xlna.xamp.xs1.xm1.msky130_fd_pr__nfet_01v8") == "xs1.xm1"
    assert post.device_label("r.xlna.xamp.xmatch.xlg.r1") == "xmatch.xlg"
    assert post.device_label("rsrc") == "rsrc"
    assert post.device_label("r.xlna.xamp.xs2.xrs2_13.rbody") == "xs2.xrs2"
    assert post.device_label("m.xlna.xamp.xs1.xm2.msky130_fd_pr__nfet_01v8") == "xs1.xm2"


def test_plateaus():
    time = np.array([0, 1, 2, 3, 3.1, 4, 5, 6, 6.1, 7, 8.0])
    level = np.array([0, 0, 0, 0, 1, 1, 1, 1, 2, 2, 2.0])
    assert post.plateaus(time, level, least=1.5) == [(0, 3), (3.1, 6), (6.1, 8)]
    assert post.plateaus(time, level, least=2.5) == [(0, 3), (3.1, 6)]


def synthetic_p1db(folder, frequency=2.44e9, step=8e-9):
    powers = np.arange(-40.0, -9.0, 1.0)
    time, columns = [], {name: [] for name in ["env", "emf", "out"] +
                         [f"{d}_{t}" for d in post.DEVICES for t in "dgs"]}
    for index, power in enumerate(powers):
        emf = 10 ** (power / 20) * np.sqrt(8 * 50 * 1e-3)
        gain = 17 - max(0.0, power + 20) * 0.5
        local = index * step + np.linspace(0, step, 801)[:-1] + (1e-12 if index else 0)
        time.extend(local)
        columns["env"].extend([emf] * local.size)
        columns["emf"].extend(emf * np.sin(2 * np.pi * frequency * local))
        out = emf / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * frequency * local)
        columns["out"].extend(out)
        for number, device in enumerate(post.DEVICES, start=1):
            columns[f"{device}_d"].extend(1.0 + number * 0.1 + out)
            columns[f"{device}_g"].extend(np.full(local.size, 0.5))
            columns[f"{device}_s"].extend(np.zeros(local.size))
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    write_table(folder / "p1db.txt", names, rows)


def test_p1db_figures_on_a_known_compression(tmp_path):
    synthetic_p1db(tmp_path)
    figures = post.p1db_figures(tmp_path)
    assert figures["icp1_dbm"] == pytest.approx(-18.0, abs=0.05)
    assert figures["gain_small_db"] == pytest.approx(17.0, abs=0.05)
    # at -18 dBm the output swing is 0.0397 * 10^(16/20) / 2 peak
    swing = np.sqrt(8 * 50 * 1e-3) * 10 ** (-18 / 20) / 2 * 10 ** (16 / 20)
    assert figures["m1_vds_peak_v"] == pytest.approx(1.1 + swing, rel=0.02)
    assert figures["m4_vdg_peak_v"] == pytest.approx(1.4 + swing - 0.5, rel=0.02)


def test_compression_sweep_steps(tmp_path):
    synthetic_p1db(tmp_path)
    power, gain, _, steps = post.compression_sweep(tmp_path)
    assert len(steps) == power.size == gain.size == 31
    assert power == pytest.approx(np.arange(-40.0, -9.0, 1.0), abs=0.02)
    assert gain == pytest.approx(17 - np.maximum(0.0, power + 20) * 0.5, abs=0.02)


def test_p1db_figures_fail_on_missing_vector(tmp_path):
    synthetic_p1db(tmp_path)
    path = tmp_path / "p1db.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("m3_g", "m3_x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        post.p1db_figures(tmp_path)


def synthetic_tran(folder, idle_stop=1.5e-6):
    time = np.concatenate((np.linspace(0, 1.5e-6, 30001), np.linspace(1.5e-6, 1.56e-6, 12001)[1:]))
    vdd = np.minimum(time / 20e-9, 1) * 1.8
    idd = np.where(time > 50e-9, 5.8e-3, 0.0)
    emf = np.where(time > 1.52e-6, 0.0063 * np.sin(2 * np.pi * 2.44e9 * time), 0.0)
    out = 1e-6 * np.sin(2 * np.pi * 7e6 * time) + 3.5 * emf
    ref = np.full(time.size, 0.75)
    write_table(folder / "tran.txt", ["time", "out", "idd", "vdd", "ref", "emf"],
                np.column_stack([time, out, idd, vdd, ref, emf]))
    (folder / "tran_windows.txt").write_text(
        f"idle_start = 0.5e-6\nidle_stop = {idle_stop}\ntone_start = 1.54e-6\n"
        "tone_stop = 1.56e-6\ntone_freq = 2.44e9\n")


def test_tran_figures(tmp_path):
    synthetic_tran(tmp_path)
    figures = post.tran_figures(tmp_path)
    assert figures["power_mw"] == pytest.approx(1.8 * 5.8, rel=1e-3)
    assert figures["quiet_mv"] == pytest.approx(0.002, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(7.0), abs=0.01)
    assert figures["tone_dbm"] == pytest.approx(-40.0, abs=0.05)
    assert figures["iref_pin_v"] == pytest.approx(0.75)


def test_tran_figures_refuse_a_short_idle_window(tmp_path):
    synthetic_tran(tmp_path, idle_stop=1.3e-6)
    with pytest.raises(MeasurementError):
        post.tran_figures(tmp_path)


def test_main_fails_on_missing_output(tmp_path, capsys):
    assert post.main(["post", "sp", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert post.main(["post", "nobench", str(tmp_path)]) == 2


def test_main_prints_figures(run_case, capsys):
    folder = run_case("attenuator_sp.sp")
    assert post.main(["post", "sp", str(folder)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["s21_min_db"]) == pytest.approx(-6.0, abs=0.01)
    assert float(lines["k_min"]) == pytest.approx(2.116, abs=0.01)
    assert float(lines["s21_2g44_db"]) == pytest.approx(-6.0, abs=0.01)


def drop_columns(path, prefix):
    lines = path.read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if not name.startswith(prefix)]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")


def test_noise_figures_refuse_sources_that_do_not_add_up(run_case):
    folder = run_case("attenuator_noise.sp")
    drop_columns(folder / "noise.txt", "onoise_r2")
    with pytest.raises(MeasurementError):
        post.noise_figures(folder)


def resonant_shunt_nf_db(frequency):
    """Noise figure of tests/cases/resonant_noise.sp: 25 ohm at 27 C in series with
    100 nH and 44 fF across the input, between a 290 K 50 ohm source and a noiseless
    50 ohm load."""
    omega = 2 * np.pi * frequency
    shunt = 25 + 1j * omega * 100e-9 + 1 / (1j * omega * 44e-15)
    node = shunt * 50 / (shunt + 50)
    from_source = node / (50 + node)
    from_shunt = 25 / (25 + shunt)
    return 10 * np.log10(1 + 300.15 * 25 * np.abs(from_shunt) ** 2 / (290 * 50 * np.abs(from_source) ** 2))


def test_noise_sweep_of_a_resonant_shunt(run_case):
    folder = run_case("resonant_noise.sp")
    frequency, nf = post.noise_sweep(folder)
    assert frequency.size == 91
    assert nf == pytest.approx(resonant_shunt_nf_db(frequency), abs=0.001)

    # the curve falls by about 0.5 dB a step here, so a neighbouring point would show
    figures = post.noise_figures(folder)
    assert figures["nf_db"] == pytest.approx(resonant_shunt_nf_db(2.44e9), abs=0.001)
    assert figures["nf_db"] == pytest.approx(1.478, abs=0.01)
    band = np.linspace(2.40e9, 2.48e9, 9)
    assert figures["nf_band_max_db"] == pytest.approx(resonant_shunt_nf_db(band).max(), abs=0.001)
    assert figures["noise_share_rsh_pct"] == pytest.approx(
        100 * (1 - 10 ** (-resonant_shunt_nf_db(2.44e9) / 10)), abs=0.01)


def synthetic_noise(folder, frequency, nf_db):
    """noise.txt as the bench writes it, the scale twice and the source resistor's
    part giving nf_db at each point."""
    source = np.full(frequency.size, 1e-9)
    total = source * 10 ** (np.asarray(nf_db) / 20)
    rest = np.sqrt(total ** 2 - source ** 2)
    write_table(folder / "noise.txt",
                ["frequency", "frequency", "onoise_rsrc", "onoise_rsrc_thermal", "onoise_r1",
                 "onoise_r1_thermal", "onoise_spectrum"],
                np.column_stack([frequency, frequency, source, source, rest, rest, total]))


@pytest.mark.parametrize("rising", [False, True])
def test_noise_band_worst_in_either_order(tmp_path, rising):
    frequency = np.linspace(2.0e9, 2.9e9, 91)
    nf = 2 + (frequency - 2.44e9) / 1e9
    # out-of-band points higher than any in band must be ignored
    nf[0] = nf[-1] = 9.0
    if not rising:
        nf = 4 - nf
        nf[0] = nf[-1] = 9.0
    synthetic_noise(tmp_path, frequency, nf)
    figures = post.noise_figures(tmp_path)
    assert figures["nf_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["nf_band_max_db"] == pytest.approx(2.04, abs=1e-6)


def test_noise_figures_refuse_a_sweep_without_the_centre(tmp_path):
    frequency = np.linspace(2.005e9, 2.895e9, 90)
    synthetic_noise(tmp_path, frequency, np.full(frequency.size, 3.0))
    with pytest.raises(MeasurementError, match="2.44 GHz"):
        post.noise_figures(tmp_path)


@pytest.mark.parametrize("frequency", [
    np.linspace(2.42e9, 2.9e9, 49),
    np.linspace(2.9e9, 2.0e9, 91),
])
def test_noise_figures_refuse_short_or_falling_sweeps(tmp_path, frequency):
    synthetic_noise(tmp_path, frequency, np.full(frequency.size, 3.0))
    with pytest.raises(MeasurementError):
        post.noise_figures(tmp_path)


def test_noise_figures_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError):
        post.noise_figures(tmp_path)
    frequency = np.linspace(2.0e9, 2.9e9, 91)
    synthetic_noise(tmp_path, frequency, np.full(frequency.size, 3.0))
    garble(tmp_path / "noise.txt", 45)
    with pytest.raises(MeasurementError):
        post.noise_figures(tmp_path)


def test_noise_figures_refuse_the_single_point_print(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency = 2.44e9\nonoise_spectrum = 2e-9\nonoise_rsrc = 1e-9\n")
    with pytest.raises(MeasurementError):
        post.noise_figures(tmp_path)


def synthetic_blocker(folder, gain_after=17.0, peaks=None, drop=None, windows=None):
    """A tone with a 60 ns burst, the output at a known gain before and after it.

    peaks maps a device to the peak of a sine added to its drain during the burst.
    """
    frequency = 2.44e9
    # sixteen points a cycle, so the sampled sine reaches its peaks exactly
    time = np.arange(int(2.2e-6 * frequency * 16) + 1) / (16 * frequency)
    burst = (time >= 100e-9) & (time < 162e-9)
    tone = np.sqrt(8 * 50 * 1e-3) * 10 ** (-40 / 20)
    level = np.where(burst, np.sqrt(8 * 50 * 1e-3), tone)
    carrier = np.sin(2 * np.pi * frequency * time)
    emf = level * carrier
    gain = np.where(time < 1e-6, 17.0, gain_after)
    out = emf / 2 * 10 ** (gain / 20)
    columns = {"emf": emf, "out": out}
    peaks = peaks or {}
    for device in ("m1", "m2", "m3", "m4", "c1"):
        extra = np.where(burst, peaks.get(device, 0.0) * carrier, 0.0)
        columns[f"{device}_d"] = 1.0 + extra
        columns[f"{device}_g"] = np.full(time.size, 0.5)
        columns[f"{device}_s"] = np.zeros(time.size)
    columns["c1_b"] = np.where(burst, -1.5 * carrier, 0.0)
    for name in drop or ():
        del columns[name]
    write_table(folder / "blocker.txt", ["time"] + list(columns),
                np.column_stack([time] + list(columns.values())))
    values = {"burst_start": 100e-9, "burst_stop": 162e-9, "before_start": 70e-9, "before_stop": 100e-9,
              "after_start": 2.162e-6, "after_stop": 2.192e-6, "tone_freq": frequency}
    values.update(windows or {})
    (folder / "blocker_windows.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_blocker_figures_on_known_peaks_and_gain(tmp_path):
    synthetic_blocker(tmp_path, gain_after=16.7, peaks={"m2": 0.9, "m4": 0.4})
    figures = post.blocker_figures(tmp_path)
    assert figures["gain_before_db"] == pytest.approx(17.0, abs=0.01)
    assert figures["recovery_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["burst_dbm"] == pytest.approx(0.0, abs=0.05)
    assert figures["tone_dbm"] == pytest.approx(-40.0, abs=0.05)
    # drain at 1 V plus the burst's sine, gate at 0.5 V, source at 0 V
    assert figures["m2_ds_peak_v"] == pytest.approx(1.9, abs=0.01)
    assert figures["m2_gd_peak_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["m1_ds_peak_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["m1_gs_peak_v"] == pytest.approx(0.5, abs=0.01)
    # only the clamp, which is off at bias, has its gate-bulk voltage judged
    assert figures["c1_gb_peak_v"] == pytest.approx(2.0, abs=0.01)
    assert "m1_gb_peak_v" not in figures
    assert figures["stress_v"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("first, second", [("m2", "m4"), ("m4", "m2")])
def test_blocker_stress_is_the_worst_device_in_either_order(tmp_path, first, second):
    synthetic_blocker(tmp_path, peaks={first: 1.2, second: 0.7})
    figures = post.blocker_figures(tmp_path)
    assert figures["stress_v"] == pytest.approx(2.2, abs=0.01)
    assert figures[f"{first}_ds_peak_v"] > figures[f"{second}_ds_peak_v"]
    _, wave, inside = post.read_blocker(tmp_path)
    assert post.worst_terminal(wave, inside) == (f"{first}_ds", pytest.approx(2.2, abs=0.01))
    swing = post.terminal_swings(wave)[f"{first}_ds"]
    assert swing[~inside] == pytest.approx(1.0)
    assert swing.max() == pytest.approx(2.2, abs=0.01)


@pytest.mark.parametrize("gain_after", [16.6, 17.4])
def test_blocker_recovery_counts_a_change_either_way(tmp_path, gain_after):
    synthetic_blocker(tmp_path, gain_after=gain_after)
    assert post.blocker_figures(tmp_path)["recovery_db"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("drop, windows", [
    (["m3_g"], None),
    (["m4_d", "m4_g", "m4_s"], None),
    (None, {"after_start": 1.0e-6, "after_stop": 1.03e-6}),
    (None, {"burst_stop": 130e-9}),
])
def test_blocker_figures_refuse_missing_terminals_and_bad_windows(tmp_path, drop, windows):
    synthetic_blocker(tmp_path, drop=drop, windows=windows)
    with pytest.raises(MeasurementError):
        post.blocker_figures(tmp_path)


def test_blocker_figures_refuse_a_garbled_file(tmp_path):
    synthetic_blocker(tmp_path)
    garble(tmp_path / "blocker.txt", 1000)
    with pytest.raises(MeasurementError):
        post.blocker_figures(tmp_path)
    (tmp_path / "blocker_windows.txt").unlink()
    with pytest.raises(MeasurementError):
        post.blocker_figures(tmp_path)


def test_loop_figures_on_a_known_loop_and_supply(run_case):
    folder = run_case("loop_supply_known.sp")
    figures = post.loop_figures(folder)
    # T = gm / (2 / 1k + j w 1 fF), greatest at the low band edge
    expected = 10e-3 / abs(2e-3 + 2j * np.pi * 2.40e9 * 1e-15)
    assert figures["loop_gain_band_max"] == pytest.approx(expected, rel=1e-3)
    # |0.2 + j w 10 pH|, greatest at the high band edge
    assert figures["supply_z_band_max_ohm"] == pytest.approx(abs(0.2 + 2j * np.pi * 2.48e9 * 10e-12), rel=1e-3)
    assert figures["supply_z_max_ghz"] == pytest.approx(10.0, abs=0.01)


def test_loop_figures_refuse_a_missing_supply_sweep(run_case):
    folder = run_case("loop_supply_known.sp")
    (folder / "supply.txt").unlink()
    with pytest.raises(MeasurementError):
        post.loop_figures(folder)


def test_loop_figures_refuse_a_supply_sweep_on_other_frequencies(run_case):
    folder = run_case("loop_supply_known.sp")
    path = folder / "supply.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(MeasurementError):
        post.loop_figures(folder)
