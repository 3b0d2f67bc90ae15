import re
from pathlib import Path

import numpy as np
import pytest

from measure import modes
from measure.table import MeasurementError

F = 2.44e9
STEP = 1 / F / 40


def ramp(time, at, low, high, edge=2e-9):
    return np.interp(time, [at, at + edge], [low, high], left=low, right=high)


def test_pin_edge_finds_rising_and_falling_crossings():
    time = np.arange(0, 100e-9, 0.1e-9)
    rising = ramp(time, 40e-9, 0.0, 1.8)
    falling = ramp(time, 40e-9, 1.8, 0.0)
    assert modes.pin_edge(time, rising, 40e-9, 1.8) == pytest.approx(41e-9, abs=1e-12)
    assert modes.pin_edge(time, falling, 40e-9, 1.8) == pytest.approx(41e-9, abs=1e-12)


def test_pin_edge_fails_without_an_edge_near_its_time():
    time = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        modes.pin_edge(time, np.zeros_like(time), 40e-9, 1.8)
    with pytest.raises(MeasurementError):
        modes.pin_edge(time, ramp(time, 80e-9, 0.0, 1.8), 40e-9, 1.8, slack=10e-9)


def tone(time, amplitude):
    return amplitude * np.sin(2 * np.pi * F * time)


def test_gain_track_reads_a_known_gain():
    time = np.arange(0, 50e-9, STEP)
    emf = tone(time, 0.02)
    # 2 out / emf = 10, so 20 dB
    ends, gains = modes.gain_track(time, emf, tone(time, 0.1), F, 5e-9, 45e-9)
    assert gains == pytest.approx(20.0, abs=0.01)
    assert np.all(np.diff(ends) > 0) and ends[-1] <= 45e-9


def settling(time, event, tau, start_gain, final_gain):
    """Output amplitude of a gain that moves exponentially (in linear terms) after event."""
    start, final = 10 ** (start_gain / 20), 10 ** (final_gain / 20)
    after = np.clip(time - event, 0, None)
    return (final + (start - final) * np.exp(-after / tau)) / 2


def settle_answer(tau, start_gain, final_gain, tolerance=0.5):
    start, final = 10 ** (start_gain / 20), 10 ** (final_gain / 20)
    limit = final * 10 ** ((tolerance if start > final else -tolerance) / 20)
    return tau * np.log((start - final) / (limit - final))


@pytest.mark.parametrize("start_gain, final_gain", [(-20.0, 15.0), (15.0, -6.0)])
def test_settled_gain_times_a_known_settling_either_way(start_gain, final_gain):
    time = np.arange(0, 1.21e-6, STEP)
    emf = tone(time, 0.01)
    out = settling(time, 100e-9, 100e-9, start_gain, final_gain) * emf
    final, settle = modes.settled_gain(time, emf, out, F, 100e-9, 1.2e-6, 100e-9)
    assert final == pytest.approx(final_gain, abs=0.01)
    # within one tracking window of the exact answer
    assert settle == pytest.approx(settle_answer(100e-9, start_gain, final_gain), abs=8 / F)


def test_settled_gain_is_zero_for_a_gain_that_never_moves():
    time = np.arange(0, 310e-9, STEP)
    emf = tone(time, 0.01)
    final, settle = modes.settled_gain(time, emf, 3 * emf, F, 50e-9, 300e-9, 100e-9)
    assert final == pytest.approx(20 * np.log10(6), abs=0.01)
    assert settle == 0.0


def test_settled_gain_fails_when_the_segment_ends_unsettled():
    time = np.arange(0, 410e-9, STEP)
    emf = tone(time, 0.01)
    out = settling(time, 50e-9, 1e-6, -20.0, 15.0) * emf
    with pytest.raises(MeasurementError):
        modes.settled_gain(time, emf, out, F, 50e-9, 400e-9, 100e-9)


WINDOWS = {"off_start": 0.3e-6, "en_rise": 0.5e-6, "bypass_rise": 3.65e-6, "bypass_fall": 5.8e-6,
           "en_fall": 7.95e-6, "held_start": 8.0e-6, "held_stop": 8.2e-6, "final_span": 100e-9,
           "tone_freq": F}


def write_modes(folder, windows=WINDOWS, supply=1.8):
    """A mode run whose gains step at the pin edges: off, 15 dB, -6 dB, 15 dB, off."""
    time = np.arange(0, windows["held_stop"] + 10e-9, 1 / F / 20)
    en = ramp(time, windows["en_rise"], 0, supply) - ramp(time, windows["en_fall"], 0, supply)
    bypass = ramp(time, windows["bypass_rise"], 0, supply) - ramp(time, windows["bypass_fall"], 0, supply)
    gain = np.full_like(time, -80.0)
    gain[(time > windows["en_rise"] + 2e-9) & (time <= windows["bypass_rise"])] = 15.0
    gain[(time > windows["bypass_rise"] + 2e-9) & (time <= windows["bypass_fall"])] = -6.0
    gain[(time > windows["bypass_fall"] + 2e-9) & (time <= windows["en_fall"])] = 15.0
    emf = tone(time, 0.0063)
    out = emf * 10 ** (gain / 20) / 2
    # 4 uA off, 6 mA in high gain, 50 uA in bypass, 104 uA with the reference left on
    idd = np.full_like(time, 4e-6)
    idd[(time > windows["en_rise"]) & (time <= windows["bypass_rise"])] = 6e-3
    idd[(time > windows["bypass_rise"]) & (time <= windows["bypass_fall"])] = 50e-6
    idd[(time > windows["bypass_fall"]) & (time <= windows["en_fall"])] = 6e-3
    idd[time > windows["en_fall"]] = 104e-6
    ref = np.where(time > windows["en_fall"], 0.004, 0.0)
    names = ["time", "emf", "out", "idd", "vdd", "ref", "en", "bypass"]
    columns = [time, emf, out, idd, np.full_like(time, supply), ref, en, bypass]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    (folder / "modes.txt").write_text("\n".join(lines) + "\n")
    (folder / "modes_windows.txt").write_text("".join(f"{k} = {v:.9e}\n" for k, v in windows.items()))


def test_modes_figures_from_a_known_run(tmp_path):
    write_modes(tmp_path)
    figures = modes.modes_figures(tmp_path)
    assert figures["off_current_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gain_high_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["gain_bypass_db"] == pytest.approx(-6.0, abs=0.01)
    assert figures["gain_back_db"] == pytest.approx(15.0, abs=0.01)
    # the gains step within one tracking window of each edge
    for name in ("turn_on_us", "to_bypass_us", "to_high_gain_us", "mode_switch_us"):
        assert 0 <= figures[name] <= 1e6 * 2 * 8 / F
    assert figures["high_gain_power_mw"] == pytest.approx(10.8, rel=1e-3)
    assert figures["bypass_power_mw"] == pytest.approx(0.09, rel=1e-3)
    assert figures["iref_held_v"] == pytest.approx(0.004, rel=1e-3)
    assert figures["held_current_ua"] == pytest.approx(104, rel=1e-3)


def test_modes_figures_take_the_slower_mode_switch(tmp_path):
    write_modes(tmp_path)
    text = (tmp_path / "modes.txt").read_text().splitlines()
    # slow the return to high gain: the first 300 ns after bypass falls stay at -6 dB
    names = text[0].split()
    rows = [[float(v) for v in line.split()] for line in text[1:]]
    fall = WINDOWS["bypass_fall"]
    for row in rows:
        if fall + 2e-9 < row[0] <= fall + 300e-9:
            row[names.index("out")] = row[names.index("emf")] * 10 ** (-6 / 20) / 2
    (tmp_path / "modes.txt").write_text(
        "\n".join([text[0]] + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n")
    figures = modes.modes_figures(tmp_path)
    assert figures["to_high_gain_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["mode_switch_us"] == figures["to_high_gain_us"]
    assert figures["to_bypass_us"] < 0.01


def test_modes_figures_refuse_windows_out_of_order(tmp_path):
    windows = dict(WINDOWS, bypass_rise=5.9e-6)
    write_modes(tmp_path, windows)
    with pytest.raises(MeasurementError, match="out of order"):
        modes.modes_figures(tmp_path)


@pytest.mark.parametrize("edge, at", [("bypass_rise", 3.4e-6), ("en_fall", 7.7e-6)])
def test_modes_figures_refuse_a_segment_shorter_than_its_limit(tmp_path, edge, at):
    write_modes(tmp_path, dict(WINDOWS, **{edge: at}))
    with pytest.raises(MeasurementError, match="shorter than"):
        modes.modes_figures(tmp_path)


@pytest.mark.parametrize("spoil", ["missing", "garbled", "no_window"])
def test_modes_figures_refuse_spoilt_files(tmp_path, spoil):
    write_modes(tmp_path)
    if spoil == "missing":
        (tmp_path / "modes.txt").unlink()
    elif spoil == "garbled":
        lines = (tmp_path / "modes.txt").read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        (tmp_path / "modes.txt").write_text("\n".join(lines) + "\n")
    else:
        text = (tmp_path / "modes_windows.txt").read_text()
        (tmp_path / "modes_windows.txt").write_text(text.replace("en_fall", "en_drop"))
    with pytest.raises(MeasurementError):
        modes.modes_figures(tmp_path)


def write_peaks(path, peaks):
    path.write_text("".join(f"{name}_peak = {value:.6e}\n" for name, value in peaks.items()))


@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_stress_takes_the_greatest_pair_in_either_order(tmp_path, first, second):
    peaks = {f"{device}_{pair}": 0.5 for device in ("m1", "switch") for pair in modes.PAIRS}
    peaks["m1_gd"] = first
    peaks["switch_gb"] = second
    write_peaks(tmp_path / "stress.txt", peaks)
    figures, worst = modes.stress_figures(tmp_path / "stress.txt", ("m1", "switch"))
    assert figures["stress_v"] == max(first, second)
    assert worst == ("m1_gd" if first > second else "switch_gb")


def test_stress_fails_for_a_device_left_out(tmp_path):
    peaks = {f"m1_{pair}": 0.5 for pair in modes.PAIRS}
    write_peaks(tmp_path / "stress.txt", peaks)
    with pytest.raises(MeasurementError):
        modes.stress_figures(tmp_path / "stress.txt", ("m1", "switch"))


ROOT = Path(__file__).resolve().parents[1]


def leaf_transistors(cell, prefix):
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    return {f"{prefix}_{line.split()[0][1:].lower()}" for line in text.splitlines() if line.startswith("XM")}


def test_mode_stress_deck_judges_every_switched_device():
    deck = (ROOT / "benches" / "mode_stress.sp").read_text()
    listed = [name for line in deck.splitlines() if line.startswith("set devices = (")
              for name in line.split("(", 1)[1].rsplit(")", 1)[0].split() if name != "$devices"]
    assert len(listed) == len(set(listed))
    assert set(listed) == set(modes.MODE_DEVICES)
    leaves = leaf_transistors("lna_bias", "bias") | leaf_transistors("lna_bypass", "bypass")
    assert len(leaves) > 40
    assert leaves <= set(listed), sorted(leaves - set(listed))
    terminals = set(re.findall(r"^let (\w+)_[dgsb] = ", deck, re.M))
    assert set(listed) <= terminals
