import numpy as np
import pytest

from measure import post, rf
from measure.table import MeasurementError

from test_post import garble, write_table

TONE = 2.44e9
PAIR = (2.42e9, 2.46e9)
A1, A3 = 0.25, -0.025


def cubic_iip3_dbm(a1=A1, a3=A3):
    return rf.dbm_from_emf(np.sqrt(4 / 3 * abs(a1 / a3)))


def write_band(folder, rising=True):
    """S21 straight in dB from -8 to -6 dB across the band (or back), S11 at most -11 dB."""
    frequency = np.linspace(2.40e9, 2.48e9, 41)
    s21_db = np.linspace(-8.0, -6.0, 41)
    s11_db = -11.0 - 3 * ((frequency - 2.46e9) / 0.08e9) ** 2
    if not rising:
        s21_db, s11_db = s21_db[::-1], s11_db[::-1]
    s21 = 10 ** (s21_db / 20) * np.exp(0.3j)
    s11 = 10 ** (s11_db / 20) * np.exp(-1j)
    columns = [frequency]
    for value in (s11, s21, s21, s11):
        columns += [value.real, value.imag]
    names = ["frequency"] + [name for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for _ in range(2)]
    write_table(folder / "bypass_sp_band.txt", names, np.column_stack(columns))
    write_table(folder / "bypass_sp_wide.txt", names, np.column_stack(columns))


def write_tone_sp(folder, s21_db=-7.0, frequencies=(2.43e9, TONE, 2.45e9)):
    """S21 of s21_db at the tone, 0.5 dB lower and higher at the points either side."""
    frequency = np.array(frequencies)
    s21 = 10 ** ((s21_db + (frequency - TONE) / 20e6) / 20) * np.exp(0.4j)
    write_table(folder / "bypass_tone_sp.txt", ["frequency", "S_2_1", "S_2_1"],
                np.column_stack([frequency, s21.real, s21.imag]))


def write_sweep(folder, peaks=None, drop=(), held_dbm=10.0, first_db=0.0):
    """Steps of 1 dB from -10 to +14 dBm with the gain falling 0.5 dB per dB above +10 dBm,
    so that ICP1 is +12 dBm. The +10 dBm step is held 60 ns from 270 ns.

    peaks maps a device to the peak of a sine added to its drain on the held step, and
    first_db moves the gain of the first step alone.
    """
    powers = list(np.arange(-10.0, 15.0))
    devices = post.BYPASS_DEVICES
    names = ["env", "emf", "out"] + [f"{d}_{t}" for d in devices for t in "dgs"]
    names += [f"{d}_b" for d in post.BYPASS_OFF]
    columns = {name: [] for name in names}
    # sixteen points a cycle on one grid, so the sampled sines reach their peaks exactly
    points = 16 * TONE
    starts, time = [], []
    first = 0
    for power in powers:
        length = 150e-9 if power == -10 else 60e-9 if power == 10 else 10e-9
        last = first + int(round(length * points))
        local = np.arange(first, last) / points
        starts.append(first / points)
        first = last
        level = held_dbm if power == 10 else power
        carrier = np.sin(2 * np.pi * TONE * local)
        emf = rf.emf_from_dbm(level) * carrier
        offset = first_db if power == -10 else 0.0
        out = emf / 2 * 10 ** ((-7.0 + offset - 0.5 * max(0.0, level - 10)) / 20)
        time.extend(local)
        columns["env"].extend(np.full(local.size, rf.emf_from_dbm(level)))
        columns["emf"].extend(emf)
        columns["out"].extend(out)
        for number, device in enumerate(devices):
            extra = (peaks or {}).get(device, 0.0) * carrier if power == 10 else 0.0
            columns[f"{device}_d"].extend(0.5 + 0.01 * number + extra + out)
            columns[f"{device}_g"].extend(np.full(local.size, 1.0))
            columns[f"{device}_s"].extend(np.zeros(local.size))
        for device in post.BYPASS_OFF:
            columns[f"{device}_b"].extend(np.full(local.size, -0.2))
    for name in drop:
        del columns[name]
    write_table(folder / "bypass_sweep.txt", ["time"] + list(columns),
                np.column_stack([time] + [columns[name] for name in columns]))
    held = starts[powers.index(10.0)]
    return held, starts[powers.index(10.0) + 1]


def write_pair(path, dbm, coefficients=(0.0, A1, 0.0, A3)):
    time = np.arange(40001) * 2e-12
    emf = rf.emf_from_dbm(dbm) * (np.sin(2 * np.pi * PAIR[0] * time) + np.sin(2 * np.pi * PAIR[1] * time))
    out = np.polynomial.polynomial.polyval(emf, coefficients)
    np.savetxt(path, np.column_stack([time, out, emf]), fmt="%.10e", header="time out source", comments="")


def synthetic_bypass(folder, rising=True, peaks=None, drop=(), held_dbm=10.0, levels=(-10.0, -9.0),
                     windows=None, coefficients=(0.0, A1, 0.0, A3), first_db=0.0, s21_db=-7.0):
    write_band(folder, rising)
    write_tone_sp(folder, s21_db)
    start, stop = write_sweep(folder, peaks, drop, held_dbm, first_db)
    write_pair(folder / "bypass_two_tone_low.txt", levels[0], coefficients)
    write_pair(folder / "bypass_two_tone_high.txt", levels[1], coefficients)
    values = {"tone_freq": TONE, "stress_start": start, "stress_stop": stop,
              "pair_low": PAIR[0], "pair_high": PAIR[1], "record": 50e-9}
    values.update(windows or {})
    (folder / "bypass_windows.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


@pytest.mark.parametrize("rising", [True, False])
def test_bypass_band_in_either_order(tmp_path, rising):
    write_band(tmp_path, rising=rising)
    figures = post.bypass_sp_figures(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(-8.0)
    assert figures["s21_max_db"] == pytest.approx(-6.0)
    assert figures["s11_max_db"] == pytest.approx(-11.0, abs=1e-6)


def test_bypass_compression_and_intercept(tmp_path):
    synthetic_bypass(tmp_path)
    figures = post.bypass_figures(tmp_path)
    assert figures["gain_small_db"] == pytest.approx(-7.0, abs=0.01)
    assert figures["s21_tone_db"] == pytest.approx(-7.0, abs=1e-6)
    assert figures["icp1_dbm"] == pytest.approx(12.0, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert figures["iip3_single_dbm"] == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["two_tone_dbm"] == pytest.approx(-10.0, abs=0.01)
    # each fundamental is a1 A + (9/4) a3 A^3 with both tones at A
    amplitude = rf.emf_from_dbm(-10.0)
    assert figures["two_tone_gain_db"] == pytest.approx(rf.db20(2 * (A1 + 9 / 4 * A3 * amplitude ** 2)), abs=0.01)
    assert figures["stress_dbm"] == pytest.approx(10.0, abs=0.01)
    assert (tmp_path / "bypass_spectrum.txt").read_text().startswith("frequency_hz output_dbm\n")


@pytest.mark.parametrize("first, second", [("series1", "m4"), ("m4", "series1")])
def test_bypass_stress_names_the_worst_pair_in_either_order(tmp_path, first, second):
    synthetic_bypass(tmp_path, peaks={first: 1.3, second: 0.9})
    figures = post.bypass_figures(tmp_path)
    # drain at about 0.5 V plus the sine, gate at 1 V, source at 0 V
    offset = 0.5 + 0.01 * post.BYPASS_DEVICES.index(first)
    swing = rf.emf_from_dbm(10.0) / 2 * 10 ** (-7 / 20)
    assert figures["stress_v"] == pytest.approx(offset + 1.3 + swing, abs=0.01)
    assert figures[f"stress_worst_{first}_ds_v"] == figures["stress_v"]
    assert figures[f"{first}_ds_peak_v"] > figures[f"{second}_ds_peak_v"]
    # the off devices' gate-bulk is judged, and no one else's
    assert figures["midshunt_gb_peak_v"] == pytest.approx(1.2)
    assert "series1_gb_peak_v" not in figures


def test_bypass_stress_counts_only_the_held_step(tmp_path):
    synthetic_bypass(tmp_path)
    figures = post.bypass_figures(tmp_path)
    # out is largest on the +14 dBm step, after the held one
    held = 0.5 + 0.01 * post.BYPASS_DEVICES.index("midshunt") + rf.emf_from_dbm(10.0) / 2 * 10 ** (-7 / 20)
    assert figures["midshunt_ds_peak_v"] == pytest.approx(held, abs=0.01)


@pytest.mark.parametrize("change", [
    {"drop": ["series2_g"]},
    {"drop": ["gateshunt_d", "gateshunt_g", "gateshunt_s"]},
    {"drop": ["midshunt_b"]},
    {"held_dbm": 9.0},
    {"levels": (-9.0, -10.0)},
    {"levels": (-10.0, -7.0)},
    {"windows": {"stress_stop": 300e-9}},
    {"windows": {"pair_high": 2.45e9}},
])
def test_bypass_refuses_a_broken_run(tmp_path, change):
    synthetic_bypass(tmp_path, **change)
    with pytest.raises(MeasurementError):
        post.bypass_figures(tmp_path)


# The first step read 0.5 dB low when the switch gates were still charging
@pytest.mark.parametrize("change", [{"first_db": -0.5}, {"first_db": 0.2}, {"s21_db": -6.5}, {"s21_db": -7.2}])
def test_bypass_refuses_an_unsettled_reference(tmp_path, change):
    synthetic_bypass(tmp_path, **change)
    with pytest.raises(MeasurementError, match="no settled reference"):
        post.bypass_figures(tmp_path)


@pytest.mark.parametrize("change", [{"first_db": -0.05}, {"first_db": 0.05}, {"s21_db": -6.95}, {"s21_db": -7.05}])
def test_bypass_takes_a_reference_close_to_s21(tmp_path, change):
    synthetic_bypass(tmp_path, **change)
    figures = post.bypass_figures(tmp_path)
    assert figures["s21_tone_db"] == pytest.approx(change.get("s21_db", -7.0), abs=1e-6)
    assert figures["gain_small_db"] == pytest.approx(-7.0 + change.get("first_db", 0.0), abs=0.01)


def test_bypass_refuses_s21_without_a_point_at_the_tone(tmp_path):
    synthetic_bypass(tmp_path)
    write_tone_sp(tmp_path, frequencies=(2.42e9, 2.43e9, 2.45e9))
    with pytest.raises(MeasurementError, match="no point at 2.44e"):
        post.bypass_figures(tmp_path)


@pytest.mark.parametrize("name", ["bypass_sweep.txt", "bypass_two_tone_high.txt", "bypass_windows.txt",
                                  "bypass_tone_sp.txt"])
def test_bypass_refuses_a_missing_file(tmp_path, name):
    synthetic_bypass(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        post.bypass_figures(tmp_path)


@pytest.mark.parametrize("name", ["bypass_sp_band.txt", "bypass_sp_wide.txt"])
def test_bypass_sp_refuses_a_missing_file(tmp_path, name):
    write_band(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        post.bypass_sp_figures(tmp_path)


@pytest.mark.parametrize("name, line", [("bypass_sweep.txt", 900), ("bypass_two_tone_low.txt", 30000),
                                        ("bypass_tone_sp.txt", 2)])
def test_bypass_refuses_a_garbled_file(tmp_path, name, line):
    synthetic_bypass(tmp_path)
    garble(tmp_path / name, line)
    with pytest.raises(MeasurementError):
        post.bypass_figures(tmp_path)


def test_bypass_sp_refuses_a_garbled_band(tmp_path):
    write_band(tmp_path)
    garble(tmp_path / "bypass_sp_band.txt", 7)
    with pytest.raises(MeasurementError):
        post.bypass_sp_figures(tmp_path)


def test_bypass_leaves_out_iip3_when_im3_is_not_cubic(tmp_path, capsys):
    # IM3 of a fifth-order term rises 5 dB per dB
    synthetic_bypass(tmp_path, coefficients=(0.0, A1, 0.0, 0.0, 0.0, -0.02))
    figures = post.bypass_figures(tmp_path)
    assert "iip3_dbm" not in figures
    # the lower level's own intercept: IM3 5 dB per dB steeper leaves the higher one lower
    *fifth, _ = post.two_tone_pair(tmp_path, "bypass_two_tone", *PAIR, 50e-9, check=False)
    assert figures["iip3_single_dbm"] == pytest.approx(min(r.iip3_dbm for r in fifth), abs=1e-6)
    assert fifth[1].iip3_dbm < fifth[0].iip3_dbm
    assert figures["im3_slope"] == pytest.approx(5.0, abs=0.05)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["icp1_dbm"] == pytest.approx(12.0, abs=0.05)
    assert "iip3_dbm left out: two-tone: IM3 rises 5.0" in capsys.readouterr().err


def flatten_gain(path, gain_db):
    """Rewrite the output of a written sweep at one gain at every level."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    out, emf = names.index("out"), names.index("emf")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[out] = f"{float(fields[emf]) / 2 * 10 ** (gain_db / 20):.9e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")


def test_bypass_icp1_above_the_sweep_is_its_top(tmp_path, capsys):
    synthetic_bypass(tmp_path)
    flatten_gain(tmp_path / "bypass_sweep.txt", -7.0)
    figures = post.bypass_figures(tmp_path)
    assert figures["icp1_dbm"] == pytest.approx(14.0, abs=0.05)
    assert figures["icp1_above_sweep"] == 1
    assert "a lower bound" in capsys.readouterr().err
    synthetic_bypass(tmp_path)
    assert post.bypass_figures(tmp_path)["icp1_above_sweep"] == 0


def test_main_runs_the_bypass_post(tmp_path, capsys):
    synthetic_bypass(tmp_path)
    assert post.main(["post", "bypass", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["icp1_dbm"]) == pytest.approx(12.0, abs=0.05)
    assert post.main(["post", "bypass_sp", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["s21_min_db"]) == pytest.approx(-8.0)
