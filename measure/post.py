"""Print the figures of one LNA bench from the files its deck wrote.

Usage: python3 -m measure.post BENCH [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. Exits non-zero when a figure can't be made.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import modes, rf, spectrum
from .table import MeasurementError, read_assignments, read_table

SP_VECTORS = ("frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2")
DEVICES = ("m1", "m2", "m3", "m4")
# Devices judged in bypass: M1 to M4, the clamps, stage 1's gate shunt and the bypass
# switches. Those of BYPASS_OFF are off in bypass, so their gate-bulk voltage counts too.
BYPASS_DEVICES = DEVICES + ("c1", "c2", "gateshunt", "series1", "series2", "midshunt")
BYPASS_OFF = ("m1", "m3", "c1", "c2", "midshunt")


def sp_figures(folder):
    band = read_table(folder / "sp_band.txt", SP_VECTORS)
    wide = read_table(folder / "sp_wide.txt", SP_VECTORS)
    figures = rf.band_figures(band["frequency"], band["s_1_1"], band["s_2_1"], band["s_1_2"])
    figures["s21_2g44_db"] = float(rf.db20(rf.sample_at(band["frequency"], band["s_2_1"], 2.44e9)))
    merged = {name: np.concatenate((wide[name], band[name])) for name in SP_VECTORS}
    figures.update(rf.stability_figures(merged["frequency"], merged["s_1_1"], merged["s_1_2"],
                                        merged["s_2_1"], merged["s_2_2"]))

    # Centres are printed for the record and judged by no row, so a response without a
    # peak (an attenuator, a dead stage) leaves them out with a note rather than failing.
    frequency = wide["frequency"]
    for name, vector, dip in (("s21_peak_ghz", "s_2_1", False), ("s11_dip_ghz", "s_1_1", True),
                              ("s22_dip_ghz", "s_2_2", True)):
        try:
            figures[name] = rf.centre_frequency(frequency, rf.db20(wide[vector]), dip=dip) / 1e9
        except MeasurementError as error:
            print(f"note: {name} left out: {error}", file=sys.stderr)
    return figures


def device_label(name):
    """Group a noise source by its instance below the top, e.g. xs1.xm1.

    Repeated units named NAME_k (XRs2_0, XRs2_1, ...) count as one device.
    """
    parts = name.split(".")
    if len(parts) == 1:
        return name
    path = [part for part in parts[1:] if part not in ("xlna", "xamp")]
    if len(path) > 1:
        path = path[:-1]
    path[-1] = re.sub(r"_\d+$", "", path[-1])
    return ".".join(path)


def read_noise(folder):
    table = read_table(folder / "noise.txt", ("frequency", "onoise_spectrum", "onoise_rsrc"), real=True)
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise.txt: the frequencies do not rise")
    return table


def noise_figure_curve(table):
    return np.array([rf.noise_figure_db(total, source)
                     for total, source in zip(table["onoise_spectrum"], table["onoise_rsrc"])])


def noise_sweep(folder):
    """Frequency and noise figure (dB) at every point of the noise bench's sweep."""
    table = read_noise(folder)
    return table["frequency"], noise_figure_curve(table)


def noise_figures(folder, centre=2.44e9, low=2.40e9, high=2.48e9):
    table = read_noise(folder)
    frequency = table["frequency"]
    hits = np.flatnonzero(np.abs(frequency - centre) <= 1e-9 * centre)
    if hits.size != 1:
        raise MeasurementError(f"noise.txt: no point of the sweep at {centre / 1e9:g} GHz")
    at = int(hits[0])
    values = {name: float(column[at]) for name, column in table.items()}
    total = values["onoise_spectrum"]
    figures = {"nf_db": rf.noise_figure_db(total, values["onoise_rsrc"])}

    rf.require_span(frequency, low, high, "noise")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    figures["nf_band_max_db"] = float(noise_figure_curve(table)[inside].max())

    # ngspice names a source onoise_NAME (parts NAME_part) or onoise.NAME (parts NAME.part)
    sources = [name for name in values if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    totals = [name for name in sources
              if any(other.startswith(name + "_") or other.startswith(name + ".") for other in sources)]
    shares = {}
    for name in totals:
        label = device_label(name[len("onoise_"):])
        shares[label] = shares.get(label, 0.0) + values[name] ** 2 / total ** 2
    # The sources are uncorrelated, so their powers must add up to the total.
    if abs(sum(shares.values()) - 1) > 0.01:
        raise MeasurementError(f"noise.txt: the sources add up to {100 * sum(shares.values()):.1f} % of the total")
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= 1e-3:
            figures[f"noise_share_{label.replace('.', '_')}_pct"] = 100 * share
    return figures


def plateaus(time, level, least):
    """Spans of time over which level holds still, each at least `least` long."""
    flat = np.diff(level) == 0
    spans = []
    start = None
    for index, still in enumerate(flat):
        if still and start is None:
            start = index
        elif not still and start is not None:
            spans.append((start, index))
            start = None
    if start is not None:
        spans.append((start, len(flat)))
    return [(time[a], time[b]) for a, b in spans if time[b] - time[a] >= least]


def compression_sweep(folder, frequency=2.44e9, name="p1db.txt"):
    """Available input power (dBm) and gain (dB) at each step of a stepped single tone,
    with the waveform and each step's time window."""
    names = ["time", "env", "emf", "out"] + [f"{d}_{t}" for d in DEVICES for t in "dgs"]
    wave = read_table(folder / name, names)
    time = wave["time"]
    steps = plateaus(time, wave["env"], least=10 / frequency)
    if len(steps) < 3:
        raise MeasurementError(f"{name}: {len(steps)} input steps found, need three or more")

    power, gain = [], []
    for start, stop in steps:
        settled = start + 0.5 * (stop - start)
        emf = rf.tone_amplitude(time, wave["emf"], frequency, settled, stop)
        out = rf.tone_amplitude(time, wave["out"], frequency, settled, stop)
        power.append(rf.dbm_from_emf(emf))
        gain.append(float(rf.db20(2 * out / emf)))
    return np.array(power), np.array(gain), wave, steps


def p1db_figures(folder, frequency=2.44e9):
    power, gain, wave, windows = compression_sweep(folder, frequency)
    time = wave["time"]
    icp1 = rf.compression_point(power, gain)
    figures = {"icp1_dbm": icp1, "gain_small_db": float(gain[int(np.argmin(power))])}

    order = np.argsort(power)
    at = next(int(i) for i in order if power[i] >= icp1)
    start, stop = windows[at]
    inside = (time >= start) & (time <= stop)
    for device in DEVICES:
        drain = wave[f"{device}_d"][inside]
        figures[f"{device}_vds_peak_v"] = float(np.max(np.abs(drain - wave[f"{device}_s"][inside])))
        figures[f"{device}_vdg_peak_v"] = float(np.max(np.abs(drain - wave[f"{device}_g"][inside])))
    return figures


def read_windows(path, needed):
    """The 'name = value' times that a deck prints, failing if any is missing."""
    windows = read_assignments(path)
    missing = [name for name in needed if name not in windows]
    if missing:
        raise MeasurementError(f"{path.name}: no {', '.join(missing)}")
    return windows


def same_sweep(first, second, what):
    if first.shape != second.shape or not np.allclose(first, second):
        raise MeasurementError(f"{what} were swept over different frequencies")


def tran_figures(folder):
    windows = read_windows(folder / "tran_windows.txt",
                           ("idle_start", "idle_stop", "tone_start", "tone_stop", "tone_freq"))
    if not windows["idle_stop"] - windows["idle_start"] >= 1e-6 * (1 - 1e-9):
        raise MeasurementError("the idle window is shorter than 1 us")
    wave = read_table(folder / "tran.txt", ("time", "out", "idd", "vdd", "ref", "emf"))
    time = wave["time"]
    idle = (windows["idle_start"], windows["idle_stop"])
    tone = (windows["tone_start"], windows["tone_stop"])
    power = rf.window_mean(time, wave["vdd"] * wave["idd"], *idle)
    emf = rf.tone_amplitude(time, wave["emf"], windows["tone_freq"], *tone)
    out = rf.tone_amplitude(time, wave["out"], windows["tone_freq"], *tone)
    return {
        "power_mw": 1e3 * power,
        "quiet_mv": 1e3 * rf.window_peak_to_peak(time, wave["out"], *idle),
        "gain_db": float(rf.db20(2 * out / emf)),
        "tone_dbm": rf.dbm_from_emf(emf),
        "iref_pin_v": rf.window_mean(time, wave["ref"], *idle),
    }


def terminal_swings(wave, required=DEVICES):
    """Gate-source, gate-drain and drain-source voltage of each device against time.

    Devices are the column groups NAME_d, NAME_g, NAME_s, and every one in required
    must be there. Where a group also has NAME_b, the device is off at bias and its
    gate-bulk voltage counts as well. Keys are NAME_gs, NAME_gd, NAME_ds and NAME_gb.
    """
    devices = sorted({name[:-2] for name in wave if name[-2:] in ("_d", "_g", "_s", "_b")})
    missing = [device for device in required if device not in devices]
    if missing:
        raise MeasurementError(f"no terminals for {', '.join(missing)}")
    swings = {}
    for device in devices:
        terminals = {t: wave.get(f"{device}_{t}") for t in "dgsb"}
        if any(terminals[t] is None for t in "dgs"):
            raise MeasurementError(f"{device}: needs drain, gate and source columns")
        pairs = [("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s")]
        if terminals["b"] is not None:
            pairs.append(("gb", "g", "b"))
        for label, first, second in pairs:
            swings[f"{device}_{label}"] = terminals[first] - terminals[second]
    return swings


def terminal_peaks(wave, inside, required=DEVICES):
    """Greatest magnitude of each terminal voltage of terminal_swings over inside."""
    return {f"{name}_peak_v": float(np.max(np.abs(swing[inside])))
            for name, swing in terminal_swings(wave, required).items()}


def read_blocker(folder):
    """The blocker bench's windows and waveform, and the span over which stress is judged
    (from the start of the burst to the end of the run)."""
    windows = read_windows(folder / "blocker_windows.txt",
                           ("burst_start", "burst_stop", "before_start", "before_stop",
                            "after_start", "after_stop", "tone_freq"))
    burst = (windows["burst_start"], windows["burst_stop"])
    if not burst[1] - burst[0] >= 50e-9 * (1 - 1e-9):
        raise MeasurementError("the burst is shorter than 50 ns")
    if not windows["after_start"] - burst[1] >= 2e-6 * (1 - 1e-9):
        raise MeasurementError("the gain after the burst is taken less than 2 us after it ends")
    if not windows["before_stop"] <= burst[0]:
        raise MeasurementError("the gain before the burst is taken inside it")

    wave = read_table(folder / "blocker.txt", ("time", "emf", "out"))
    inside = wave["time"] >= burst[0]
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the waveform ends before the burst")
    return windows, wave, inside


def worst_terminal(wave, inside, required=DEVICES):
    """Name (such as m2_ds) and peak of the greatest terminal voltage over inside."""
    peaks = terminal_peaks(wave, inside, required)
    name = max(peaks, key=peaks.get)
    return name[:-len("_peak_v")], peaks[name]


def blocker_figures(folder):
    windows, wave, inside = read_blocker(folder)
    time = wave["time"]
    frequency = windows["tone_freq"]
    burst = (windows["burst_start"], windows["burst_stop"])

    def gain(start, stop):
        emf = rf.tone_amplitude(time, wave["emf"], frequency, start, stop)
        return float(rf.db20(2 * rf.tone_amplitude(time, wave["out"], frequency, start, stop) / emf)), emf

    before, tone = gain(windows["before_start"], windows["before_stop"])
    after, _ = gain(windows["after_start"], windows["after_stop"])
    quarter = (burst[1] - burst[0]) / 4
    level = rf.tone_amplitude(time, wave["emf"], frequency, burst[0] + quarter, burst[1] - quarter)

    peaks = terminal_peaks(wave, inside)
    figures = {
        "stress_v": max(peaks.values()),
        "recovery_db": abs(after - before),
        "gain_before_db": before,
        "gain_after_db": after,
        "tone_dbm": rf.dbm_from_emf(tone),
        "burst_dbm": rf.dbm_from_emf(level),
    }
    figures.update(peaks)
    return figures


def loop_figures(folder, low=2.40e9, high=2.48e9, centre=2.44e9):
    voltage = read_table(folder / "loop_voltage.txt", ("frequency", "forward", "return"))
    current = read_table(folder / "loop_current.txt", ("frequency", "probe"))
    same_sweep(voltage["frequency"], current["frequency"], "the two injections")
    frequency = np.real(voltage["frequency"])
    rf.require_span(frequency, low, high, "loop")
    gain = rf.tian_loop_gain(voltage["forward"], voltage["return"], current["probe"])
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    at = int(np.argmin(np.abs(frequency - centre)))

    # a unit test current, so the node voltage is the impedance
    supply = read_table(folder / "supply.txt", ("frequency", "impedance"))
    same_sweep(voltage["frequency"], supply["frequency"], "the supply impedance and the loop")
    impedance = np.abs(supply["impedance"])
    return {
        "supply_z_band_max_ohm": float(impedance[inside].max()),
        "supply_z_max_ohm": float(impedance.max()),
        "supply_z_max_ghz": float(frequency[int(np.argmax(impedance))] / 1e9),
        "loop_gain": float(np.abs(gain[at])),
        "loop_phase_deg": float(np.degrees(np.angle(gain[at]))),
        "loop_gain_band_max": float(np.abs(gain[inside]).max()),
        "loop_gain_max": float(np.abs(gain).max()),
        "loop_gain_max_ghz": float(frequency[int(np.argmax(np.abs(gain)))] / 1e9),
    }


TWO_TONE_RECORD_S = 1e-6
# wrdata prints ten digits, so a linearized time step reads uneven by up to about 1e-4
TWO_TONE_STEP_SLACK = 1e-3


def last_record(time, signals, duration=TWO_TONE_RECORD_S):
    """The last `duration` of a linearized transient on an exact time grid."""
    step = np.diff(time)
    if step.size < 16 or np.any(step <= 0):
        raise MeasurementError("two-tone: time does not rise")
    mean = (time[-1] - time[0]) / (time.size - 1)
    if np.ptp(step) > TWO_TONE_STEP_SLACK * mean:
        raise MeasurementError("two-tone: the record was not linearized onto one time step")
    count = int(round(duration / mean))
    if abs(duration / mean - count) > 0.01 or count >= time.size:
        raise MeasurementError(f"two-tone: the run holds no whole {duration:.3g} s record")
    grid = np.arange(count) * (duration / count)
    return grid, [signal[-count:] for signal in signals]


def two_tone_pair(folder, prefix, f1, f2, duration, check=True):
    """Readings of PREFIX_low.txt and PREFIX_high.txt, whose IM3 must rise 3 dB per dB
    unless check is False, and the lower level's record."""
    records = {}
    for level in ("low", "high"):
        wave = read_table(folder / f"{prefix}_{level}.txt", ("time", "out", "source"))
        records[level] = last_record(wave["time"], (wave["out"], wave["source"]), duration)
    low, high = (spectrum.read_two_tone(time, source, out, f1, f2)
                 for time, (out, source) in records.values())
    if check:
        spectrum.check_slopes(low, high)
    return low, high, records["low"]


def two_tone_figures(folder):
    low, high, (time, (out, _)) = two_tone_pair(folder, "two_tone", spectrum.F1, spectrum.F2, TWO_TONE_RECORD_S)
    spectrum.write_spectrum(folder / "spectrum.txt", time, out)
    _, im3 = spectrum.slopes(low, high)
    return {
        "iip3_dbm": low.iip3_dbm,
        "iip3_high_dbm": high.iip3_dbm,
        "tone_dbm": low.input_dbm,
        "gain_db": low.fundamental_dbm[0] - low.input_dbm,
        "im3_slope": min(im3),
        "im3_asymmetry_db": abs(low.im3_dbm[1] - low.im3_dbm[0]),
    }


# The bypass stress is judged on the held step of this level
BYPASS_STRESS_DBM = 10.0
BYPASS_STRESS_SLACK_DB = 0.2
# ICP1 is read against the first step, which must give the small-signal S21 at the tone
BYPASS_REFERENCE_SLACK_DB = 0.1


def bypass_sp_figures(folder, low=2.40e9, high=2.48e9):
    """S-parameters in bypass across the band."""
    band = read_table(folder / "bypass_sp_band.txt", SP_VECTORS)
    read_table(folder / "bypass_sp_wide.txt", SP_VECTORS)
    return rf.band_figures(band["frequency"], band["s_1_1"], band["s_2_1"], band["s_1_2"], low, high)


def bypass_figures(folder):
    """Compression, two-tone IIP3 and device stress in bypass."""
    windows = read_windows(folder / "bypass_windows.txt",
                           ("tone_freq", "stress_start", "stress_stop", "pair_low", "pair_high", "record"))
    figures = {}

    frequency = windows["tone_freq"]
    power, gain, wave, _ = compression_sweep(folder, frequency, "bypass_sweep.txt")
    small = float(gain[int(np.argmin(power))])
    figures["gain_small_db"] = small

    # A path still settling on the first step moves every later step's compression
    tone = read_table(folder / "bypass_tone_sp.txt", ("frequency", "s_2_1"))
    s21 = float(rf.db20(rf.sample_at(tone["frequency"], tone["s_2_1"], frequency)))
    figures["s21_tone_db"] = s21
    if abs(small - s21) > BYPASS_REFERENCE_SLACK_DB:
        raise MeasurementError(f"the first step reads {small:.2f} dB against S21 {s21:.2f} dB at the tone, "
                               f"more than {BYPASS_REFERENCE_SLACK_DB:g} dB apart, so ICP1 has no settled reference")

    # The clamp can hold the gain up to the top of the sweep. ICP1 then lies above it, and
    # the top step is printed as a lower bound, flagged and noted.
    if np.all(gain > small - 1.0):
        figures["icp1_dbm"] = float(power.max())
        figures["icp1_above_sweep"] = 1
        print(f"note: the gain fell {small - gain.min():.2f} dB at most up to {power.max():.1f} dBm, "
              "so icp1_dbm is the top of the sweep, a lower bound", file=sys.stderr)
    else:
        figures["icp1_dbm"] = rf.compression_point(power, gain)
        figures["icp1_above_sweep"] = 0

    # stress over the held step, which must be the +10 dBm one
    start, stop = windows["stress_start"], windows["stress_stop"]
    time = wave["time"]
    if not stop - start >= 50e-9 * (1 - 1e-9):
        raise MeasurementError("the held step is shorter than 50 ns")
    quarter = (stop - start) / 4
    level = rf.dbm_from_emf(rf.tone_amplitude(time, wave["emf"], frequency, start + quarter, stop - quarter))
    if abs(level - BYPASS_STRESS_DBM) > BYPASS_STRESS_SLACK_DB:
        raise MeasurementError(f"the held step is at {level:.2f} dBm, not {BYPASS_STRESS_DBM:g} dBm")
    missing = [device for device in BYPASS_OFF if f"{device}_b" not in wave]
    if missing:
        raise MeasurementError(f"bypass_sweep.txt: no bulk for {', '.join(missing)}, which are off")
    inside = (time >= start) & (time <= stop)
    peaks = terminal_peaks(wave, inside, BYPASS_DEVICES)
    worst, stress = worst_terminal(wave, inside, BYPASS_DEVICES)
    figures["stress_v"] = stress
    figures[f"stress_worst_{worst}_v"] = stress
    figures["stress_dbm"] = level

    # IM3 that does not rise 3 dB per dB gives no IIP3, but the other rows are still judged
    pair = (windows["pair_low"], windows["pair_high"])
    lower, upper, (record_time, (out, _)) = two_tone_pair(folder, "bypass_two_tone", *pair, windows["record"],
                                                          check=False)
    spectrum.write_spectrum(folder / "bypass_spectrum.txt", record_time, out, *pair)
    fundamental, im3 = spectrum.slopes(lower, upper)
    figures["two_tone_dbm"] = lower.input_dbm
    figures["two_tone_gain_db"] = lower.fundamental_dbm[0] - lower.input_dbm
    figures["im3_slope"] = max(im3, key=lambda slope: abs(slope - 3))
    figures["fundamental_slope"] = max(fundamental, key=lambda slope: abs(slope - 1))
    # Each level's own intercept, for the record: no row judges it, because it holds
    # only where IM3 rises 3 dB per dB
    figures["iip3_single_dbm"] = min(lower.iip3_dbm, upper.iip3_dbm)
    try:
        spectrum.check_slopes(lower, upper)
    except MeasurementError as error:
        print(f"note: iip3_dbm left out: {error}", file=sys.stderr)
    else:
        figures["iip3_dbm"] = lower.iip3_dbm
        figures["iip3_high_dbm"] = upper.iip3_dbm
    figures.update(peaks)
    return figures


BENCHES = {
    "sp": sp_figures,
    "noise": noise_figures,
    "p1db": p1db_figures,
    "tran": tran_figures,
    "loop": loop_figures,
    "blocker": blocker_figures,
    "two_tone": two_tone_figures,
    "modes": modes.modes_figures,
    "mode_stress": modes.mode_stress_figures,
    "bypass_sp": bypass_sp_figures,
    "bypass": bypass_figures,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasurementError as error:
        print(f"measure.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
