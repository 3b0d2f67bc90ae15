"""Figures of the mode benches: a tone's gain settling after a pin edge, currents, and stress."""

import sys

import numpy as np

from . import rf
from .table import MeasurementError, read_assignments, read_table

# A pin edge counts at half the supply, and must come within this long of its nominal time
EDGE_SLACK_S = 20e-9
# A segment shorter than its row's limit could not time a slower change, so it fails
TURN_ON_LIMIT_S = 3e-6
MODE_SWITCH_LIMIT_S = 2e-6
# The gain is tracked over windows of whole cycles
TRACK_CYCLES = 8


def pin_edge(time, pin, nominal, high, slack=EDGE_SLACK_S):
    """Time at which a pin crosses high / 2 within slack of its nominal edge.

    The direction comes from the pin's level just before the edge.
    """
    time = np.asarray(time, dtype=float)
    pin = np.asarray(pin, dtype=float)
    level = high / 2
    inside = np.flatnonzero((time >= nominal - slack) & (time <= nominal + slack))
    if inside.size < 2:
        raise MeasurementError(f"the waveform has no points around the edge at {nominal:.4g} s")
    values = pin[inside] - level
    crossings = np.flatnonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)
    if crossings.size == 0:
        raise MeasurementError(f"the pin does not cross {level:.3g} V within {slack:.3g} s of {nominal:.4g} s")
    k = inside[crossings[0]]
    fraction = (level - pin[k]) / (pin[k + 1] - pin[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def gain_track(time, emf, out, frequency, start, stop, cycles=TRACK_CYCLES):
    """Tone gain (dB, 2 out / emf) over consecutive windows of whole cycles from start to stop.

    Returns the end time of each window and its gain.
    """
    span = cycles / frequency
    count = int(np.floor((stop - start) / span + 1e-9))
    if count < 1:
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s holds no window of {cycles} cycles")
    time = np.asarray(time, dtype=float)
    ends, gains = [], []
    for k in range(count):
        low, high = start + k * span, start + (k + 1) * span
        # one point either side of the window, so that each reading sees a short slice
        first = max(int(np.searchsorted(time, low)) - 1, 0)
        last = int(np.searchsorted(time, high)) + 1
        piece = slice(first, last)
        source = rf.tone_amplitude(time[piece], emf[piece], frequency, low, high)
        if not source > 0:
            raise MeasurementError(f"no tone at the source from {low:.4g} s")
        gains.append(float(rf.db20(2 * rf.tone_amplitude(time[piece], out[piece], frequency, low, high) / source)))
        ends.append(high)
    return np.array(ends), np.array(gains)


def settled_gain(time, emf, out, frequency, event, stop, final_span, tolerance_db=0.5):
    """Final gain of a segment and the time from its edge until the gain stays within
    tolerance_db of it.

    The final gain is taken over the segment's last final_span. The gain is read over
    whole-cycle windows from the edge, and the time is the end of the last window
    outside the tolerance, less the edge (0 if none is). A segment whose last windows
    are still outside has not settled, and fails.
    """
    if not stop - final_span > event:
        raise MeasurementError("the final window starts before the edge")
    source = rf.tone_amplitude(time, emf, frequency, stop - final_span, stop)
    final = float(rf.db20(2 * rf.tone_amplitude(time, out, frequency, stop - final_span, stop) / source))
    ends, gains = gain_track(time, emf, out, frequency, event, stop)
    outside = np.flatnonzero(np.abs(gains - final) > tolerance_db)
    if outside.size and ends[outside[-1]] > stop - final_span:
        raise MeasurementError(f"the gain has not settled within {tolerance_db} dB by {stop:.4g} s")
    settle = float(ends[outside[-1]] - event) if outside.size else 0.0
    return final, settle


MODES_WINDOWS = ("off_start", "en_rise", "bypass_rise", "bypass_fall", "en_fall",
                 "held_start", "held_stop", "final_span", "tone_freq")


def modes_figures(folder):
    windows = read_assignments(folder / "modes_windows.txt")
    missing = [name for name in MODES_WINDOWS if name not in windows]
    if missing:
        raise MeasurementError(f"modes_windows.txt: no {', '.join(missing)}")
    order = [windows[name] for name in ("off_start", "en_rise", "bypass_rise", "bypass_fall", "en_fall",
                                        "held_start", "held_stop")]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise MeasurementError("modes_windows.txt: the edges and windows are out of order")
    for start, stop, limit in (("en_rise", "bypass_rise", TURN_ON_LIMIT_S),
                               ("bypass_rise", "bypass_fall", MODE_SWITCH_LIMIT_S),
                               ("bypass_fall", "en_fall", MODE_SWITCH_LIMIT_S)):
        if windows[stop] - windows[start] < limit + windows["final_span"]:
            raise MeasurementError(f"modes_windows.txt: {start} to {stop} is shorter than {1e6 * limit:g} us "
                                   "and the final window")

    wave = read_table(folder / "modes.txt", ("time", "emf", "out", "idd", "vdd", "ref", "en", "bypass"))
    time = wave["time"]
    supply = float(np.max(wave["vdd"]))
    frequency = windows["tone_freq"]
    final_span = windows["final_span"]

    en_rise = pin_edge(time, wave["en"], windows["en_rise"], supply)
    bypass_rise = pin_edge(time, wave["bypass"], windows["bypass_rise"], supply)
    bypass_fall = pin_edge(time, wave["bypass"], windows["bypass_fall"], supply)
    en_fall = pin_edge(time, wave["en"], windows["en_fall"], supply)

    def segment(event, stop):
        return settled_gain(time, wave["emf"], wave["out"], frequency, event, stop, final_span)

    # A segment is timed from its edge's crossing and ends where the next edge starts
    gain_on, turn_on = segment(en_rise, windows["bypass_rise"])
    gain_bypass, to_bypass = segment(bypass_rise, windows["bypass_fall"])
    gain_back, to_high_gain = segment(bypass_fall, windows["en_fall"])

    def power(start, stop):
        return rf.window_mean(time, wave["vdd"] * wave["idd"], start, stop)

    return {
        "off_current_ua": 1e6 * rf.window_mean(time, wave["idd"], windows["off_start"], windows["en_rise"]),
        "turn_on_us": 1e6 * turn_on,
        "mode_switch_us": 1e6 * max(to_bypass, to_high_gain),
        "to_bypass_us": 1e6 * to_bypass,
        "to_high_gain_us": 1e6 * to_high_gain,
        "gain_high_db": gain_on,
        "gain_bypass_db": gain_bypass,
        "gain_back_db": gain_back,
        "high_gain_power_mw": 1e3 * power(windows["bypass_rise"] - 0.5e-6, windows["bypass_rise"]),
        "bypass_power_mw": 1e3 * power(windows["bypass_fall"] - 0.5e-6, windows["bypass_fall"]),
        "iref_held_v": rf.window_mean(time, wave["ref"], windows["held_start"], windows["held_stop"]),
        "held_current_ua": 1e6 * rf.window_mean(time, wave["idd"], windows["held_start"], windows["held_stop"]),
    }


PAIRS = ("gs", "gd", "ds", "gb")


def stress_figures(path, devices):
    """Greatest terminal pair over the devices that a deck printed as DEVICE_PAIR_peak lines.

    Every listed device must have every pair, so a device left out of the deck fails.
    """
    peaks = read_assignments(path)
    missing = [f"{device}_{pair}_peak" for device in devices for pair in PAIRS
               if f"{device}_{pair}_peak" not in peaks]
    if missing:
        raise MeasurementError(f"{path.name}: no {', '.join(missing[:6])}")
    judged = {f"{device}_{pair}": peaks[f"{device}_{pair}_peak"] for device in devices for pair in PAIRS}
    worst = max(judged, key=judged.get)
    figures = {"stress_v": judged[worst]}
    figures.update({f"{name}_peak_v": value for name, value in judged.items()})
    return figures, worst


# Devices that the mode_stress deck must report: the RF devices of the stages and every
# device of the bias and bypass leaves
MODE_DEVICES = (
    "m1", "m2", "m3", "m4", "clamp1", "clamp2", "shunt", "bias_mrc1", "bias_mrc2", "bias_mrc3",
    "bias_mie", "bias_mib", "bias_men", "bias_mep", "bias_mke", "bias_mkb", "bias_mbn",
    "bias_mbp", "bias_msn1", "bias_msn2", "bias_msp1", "bias_msp2", "bias_mrn", "bias_mrp",
    "bias_man1", "bias_man2", "bias_map1", "bias_map2", "bias_min", "bias_mip", "bias_mwn",
    "bias_mwp", "bias_mgn1", "bias_mgn2", "bias_mgp1", "bias_mgp2", "bias_mqn1", "bias_mqn2",
    "bias_mqp1", "bias_mqp2", "bias_myn", "bias_myp", "bias_mdn", "bias_mdp", "bias_mhead",
    "bias_mfollow", "bias_mtn", "bias_mtp", "bias_mhp", "bias_mhd", "bias_miref", "bias_mpoff",
    "bias_mfc1", "bias_mfc2", "bias_mfoot", "bias_mbias2", "bias_mc0_0", "bias_mc0_1",
    "bias_mr1_0", "bias_mr1_1", "bias_mv2", "bias_mv1", "bias_msw1", "bias_msw2", "bias_mref",
    "bias_mcp", "bias_mcb", "bias_mp1", "bias_mp2", "bias_mp3", "bias_mr3", "bypass_mie", "bypass_mib", "bypass_mke", "bypass_mkb", "bypass_mne",
    "bypass_mpe", "bypass_mnb", "bypass_mpb", "bypass_mnt1", "bypass_mnt2", "bypass_mpt1",
    "bypass_mpt2", "bypass_mni1", "bypass_mni2", "bypass_mpi1", "bypass_mpi2", "bypass_ms1",
    "bypass_ms2", "bypass_ms3",
)


def mode_stress_figures(folder):
    figures, worst = stress_figures(folder / "mode_stress.txt", MODE_DEVICES)
    print(f"note: the greatest pair is {worst}", file=sys.stderr)
    return figures
