#!/usr/bin/env python3
"""Datasheet plots, written from the run folders that signoff leaves.

Usage: python3 doc/plots.py --run RUN --run-name NAME [options] PLOT ...
PLOT is sp, nf, compression, blocker, two-tone, bypass or modes. Every plot asked for
must find its input, or the script stops with an error.
"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import modes, post, rf  # noqa: E402
from measure.runs import bench_folder, netlist_source, read_config, read_spectrum, run_source  # noqa: E402
from measure.table import MeasurementError, read_assignments, read_table  # noqa: E402

BAND = (2.40, 2.48)
CENTRE = 2.44
ZOOM = (2.2, 2.7)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange"}
SIZE = (6, 4)
DPI = 100


CAPTION_WIDTH = 120


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, path, title, caption, source):
    figure.suptitle(title, fontsize=10)
    lines = textwrap.wrap(caption, CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04 * len(lines), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py (matplotlib)",
                                            "Source": source, "Description": caption})
    plt.close(figure)
    print(f"wrote {path}")


def caption_line(netlist, run_name):
    return f"{netlist[0].upper()}{netlist[1:]}, {run_name}. Written by doc/plots.py."


def limit_of(config, row):
    for spec in config["spec"]:
        if spec["name"] == row:
            return spec.get("min", spec.get("max"))
    raise MeasurementError(f"no row {row} in the configuration")


def shade_band(axis):
    axis.axvspan(*BAND, color="tab:green", alpha=0.12, lw=0)


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


# S-parameters

# name, vector, label, rows whose limits are drawn
SP_TRACES = (
    ("s21", "s_2_1", "S21", ("s21",)),
    ("s11", "s_1_1", "S11", ("s11",)),
    ("s22", "s_2_2", "S22", ()),
)
BYPASS_TRACES = (
    ("bypass_s21", "s_2_1", "S21 in bypass", ("bypass_s21", "bypass_s21_high")),
    ("bypass_s11", "s_1_1", "S11 in bypass", ("bypass_s11",)),
)


def read_sweeps(run, bench, prefix, corners):
    """The wide sweep of each corner, and the same joined in order to the band sweep."""
    sweeps = {}
    for corner in corners:
        folder = bench_folder(run, bench, corner)
        wide = read_table(folder / f"{prefix}_wide.txt", post.SP_VECTORS)
        band = read_table(folder / f"{prefix}_band.txt", post.SP_VECTORS)
        rf.require_span(np.real(wide["frequency"]), 0.1e9, 10e9, f"{folder}/{prefix}_wide.txt")
        # the zoom joins the band sweep's fine points to the wide sweep's
        frequency = np.concatenate((np.real(wide["frequency"]), np.real(band["frequency"])))
        order = np.argsort(frequency, kind="stable")
        sweeps[corner] = (wide, {name: np.concatenate((wide[name], band[name]))[order]
                                 for name in post.SP_VECTORS})
    return sweeps


def sparameter_plots(run, run_name, config, out, bench, prefix, traces):
    corners = corner_names(config)
    caption = caption_line(run_source(run, bench, corners), run_name)
    sweeps = read_sweeps(run, bench, prefix, corners)
    for name, vector, label, rows in traces:
        limits = [limit_of(config, row) for row in rows]
        figure, (whole, zoom) = new_figure(1, 2)
        for corner, (wide, joined) in sweeps.items():
            colour = COLOURS.get(corner)
            whole.semilogx(np.real(wide["frequency"]) / 1e9, rf.db20(wide[vector]), color=colour, lw=1,
                           label=corner)
            frequency = np.real(joined["frequency"]) / 1e9
            inside = (frequency >= ZOOM[0]) & (frequency <= ZOOM[1])
            zoom.plot(frequency[inside], rf.db20(joined[vector][inside]), color=colour, lw=1)
        for axis in (whole, zoom):
            shade_band(axis)
            axis.grid(True, which="both", lw=0.3)
            axis.set_xlabel("Frequency (GHz)")
        for number, limit in enumerate(limits):
            zoom.hlines(limit, *BAND, colors="tab:green", linestyles="--", lw=1.2,
                        label="limit" if number == 0 else None)
        if limits:
            zoom.legend(fontsize=7, loc="best")
        whole.set_xlim(0.1, 10)
        zoom.set_xlim(*ZOOM)
        whole.set_ylabel(f"{label} (dB)")
        whole.legend(fontsize=7, loc="best")
        finish(figure, out / f"{name}.png",
               f"{label}, 0.1 to 10 GHz and 2.2 to 2.7 GHz (band shaded), five corners", caption, str(run))


def sp_plots(run, run_name, config, out):
    sparameter_plots(run, run_name, config, out, "sp", "sp", SP_TRACES)


def bypass_plots(run, run_name, config, out):
    sparameter_plots(run, run_name, config, out, "bypass_sp", "bypass_sp", BYPASS_TRACES)


# Noise figure

def nf_plot(run, run_name, config, out):
    corners = corner_names(config)
    caption = caption_line(run_source(run, "noise", corners), run_name)
    figure, axis = new_figure()
    for corner in corners:
        folder = bench_folder(run, "noise", corner)
        frequency, nf = post.noise_sweep(folder)
        at = post.noise_figures(folder)["nf_db"]
        axis.plot(frequency / 1e9, nf, color=COLOURS.get(corner), lw=1,
                  label=f"{corner}, {at:.2f} dB at {CENTRE} GHz")
        axis.plot([CENTRE], [at], "o", color=COLOURS.get(corner), ms=3)
    shade_band(axis)
    axis.hlines(limit_of(config, "nf"), *BAND, colors="tab:green", linestyles="--", lw=1.2,
                label="limit, at 2.44 GHz")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="best")
    finish(figure, out / "nf.png", "Noise figure from a 290 K source, five corners", caption, str(run))


# Compression

def compression_plot(run, run_name, config, out):
    corners = corner_names(config)
    caption = caption_line(run_source(run, "p1db", corners), run_name)
    figure, axis = new_figure()
    for corner in corners:
        power, gain, _, _ = post.compression_sweep(bench_folder(run, "p1db", corner))
        order = np.argsort(power)
        icp1 = rf.compression_point(power, gain)
        colour = COLOURS.get(corner)
        axis.plot(power[order], gain[order], ".-", color=colour, lw=1, ms=3,
                  label=f"{corner}, ICP1 {icp1:.1f} dBm")
        axis.plot([icp1], [gain[order][0] - 1], "o", mfc="none", color=colour, ms=7)
    axis.axvline(limit_of(config, "icp1"), color="tab:green", ls="--", lw=1.2, label="limit")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Gain at 2.44 GHz (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="lower left")
    finish(figure, out / "compression.png", "Gain against input power, 1 dB points circled", caption,
           str(run))


# Blocker

TERMINALS = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source", "gb": "gate-bulk"}


def blocker_plot(run, run_name, config, out, corner):
    folder = bench_folder(run, "blocker", corner)
    caption = caption_line(netlist_source(folder), run_name)
    windows, wave, inside = post.read_blocker(folder)
    worst, peak = post.worst_terminal(wave, inside)
    swing = post.terminal_swings(wave)[worst]
    device, pair = worst.split("_")
    limit = limit_of(config, "blocker_stress")
    time = wave["time"] * 1e6

    # Two time spans, because the 30 ns window of the gain after the burst sits 2 us
    # after it and would vanish on one axis.
    spans = {
        "burst": (windows["before_start"] - 20e-9, windows["burst_stop"] + 40e-9),
        "after": (windows["after_start"] - 20e-9, windows["after_stop"]),
    }
    figure, axes = new_figure(2, 2, sharex="col", gridspec_kw={"width_ratios": [3, 2]})
    for column, (start, stop) in enumerate(spans.values()):
        shown = (wave["time"] >= start) & (wave["time"] <= stop)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time[shown], wave["out"][shown], color="black", lw=0.5)
        bottom.plot(time[shown], swing[shown], color="tab:red", lw=0.5)
        bottom.axhline(limit, color="tab:green", ls="--", lw=1)
        if swing[shown].min() < -limit / 2:
            bottom.axhline(-limit, color="tab:green", ls="--", lw=1)
        for axis in (top, bottom):
            axis.axvspan(windows["burst_start"] * 1e6, windows["burst_stop"] * 1e6, color="tab:red",
                         alpha=0.12, lw=0)
            for edge in ("before", "after"):
                axis.axvspan(windows[f"{edge}_start"] * 1e6, windows[f"{edge}_stop"] * 1e6, color="tab:blue",
                             alpha=0.15, lw=0)
            axis.grid(True, lw=0.3)
            axis.set_xlim(start * 1e6, stop * 1e6)
            axis.tick_params(labelsize=7)
        bottom.set_xlabel("Time (us)", fontsize=8)
    axes[0][0].set_ylabel("rf_out (V)", fontsize=8)
    axes[1][0].set_ylabel(f"{device.upper()} {TERMINALS[pair]} (V)", fontsize=8)
    axes[0][0].set_title("gain before (blue), burst (red)", fontsize=8)
    axes[0][1].set_title("gain after (blue)", fontsize=8)
    axes[1][0].text(0.02, 0.8, f"greatest {peak:.3f} V, limit {limit} V", transform=axes[1][0].transAxes,
                    fontsize=7)
    finish(figure, out / "blocker.png", f"0 dBm burst at 2.44 GHz and the gain windows, {corner}", caption,
           str(folder))


# Mode changes

# window of the nominal edge, pin, label
MODE_EDGES = (
    ("en_rise", "en", "en rises"),
    ("bypass_rise", "bypass", "bypass rises"),
    ("bypass_fall", "bypass", "bypass falls"),
    ("en_fall", "en", "en falls"),
)
MODE_NAMES = ("off", "high gain", "bypass", "high gain", "off")


def mode_segments(folder):
    """The modes bench cut at its pin edges into the five modes that it passes through.

    Returns the edge crossings, the tone's level, each mode's tracking windows with the
    gain and mean supply current over each, and the three settled gains and times.
    """
    windows = read_assignments(folder / "modes_windows.txt")
    missing = [name for name in modes.MODES_WINDOWS if name not in windows]
    if missing:
        raise MeasurementError(f"{folder}/modes_windows.txt: no {', '.join(missing)}")
    wave = read_table(folder / "modes.txt", ("time", "emf", "out", "idd", "vdd", "en", "bypass"))
    time, emf, out = wave["time"], wave["emf"], wave["out"]
    supply = float(np.max(wave["vdd"]))
    frequency = windows["tone_freq"]

    edges = [modes.pin_edge(time, wave[pin], windows[name], supply) for name, pin, _ in MODE_EDGES]
    starts = [windows["off_start"]] + edges
    stops = [windows[name] for name, _, _ in MODE_EDGES] + [windows["held_stop"]]

    # mean current over each window from the running charge
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave["idd"][1:] + wave["idd"][:-1]) / 2)))
    span = modes.TRACK_CYCLES / frequency
    segments = []
    for start, stop in zip(starts, stops):
        ends, gains = modes.gain_track(time, emf, out, frequency, start, stop)
        current = (np.interp(ends, time, charge) - np.interp(ends - span, time, charge)) / span
        segments.append((ends, gains, current))

    settled = [modes.settled_gain(time, emf, out, frequency, start, stop, windows["final_span"])
               for start, stop in zip(starts[1:4], stops[1:4])]
    level = rf.dbm_from_emf(rf.tone_amplitude(time, emf, frequency, windows["off_start"], windows["en_rise"]))
    return edges, level, segments, settled


def modes_plot(run, run_name, config, out, corner):
    folder = bench_folder(run, "modes", corner)
    caption = caption_line(netlist_source(folder), run_name)
    edges, level, segments, settled = mode_segments(folder)

    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for (ends, gains, current), name in zip(segments, MODE_NAMES):
        top.plot(ends * 1e6, gains, color="black", lw=0.8)
        # a window that returns charge to the supply has no place on the log axis
        bottom.plot(ends * 1e6, np.where(current > 0, current, np.nan) * 1e3, color="tab:red", lw=0.8)
        top.text(0.5 * (ends[0] + ends[-1]) * 1e6, 1.01, name, transform=top.get_xaxis_transform(),
                 ha="center", va="bottom", fontsize=7)
    for edge, (_, _, label) in zip(edges, MODE_EDGES):
        for axis in (top, bottom):
            axis.axvline(edge * 1e6, color="tab:blue", ls=":", lw=1)
        bottom.text(edge * 1e6, 0.03, f" {label}", transform=bottom.get_xaxis_transform(), rotation=90,
                    ha="right", va="bottom", fontsize=6, color="tab:blue")
    for edge, (final, settle) in zip(edges[:3], settled):
        top.plot([(edge + settle) * 1e6], [final], "o", mfc="none", color="tab:green", ms=6)
        top.annotate(f"{1e6 * settle:.2f} us", ((edge + settle) * 1e6, final), xytext=(4, -10),
                     textcoords="offset points", fontsize=7, color="tab:green")
    top.set_ylabel("Tone gain (dB)", fontsize=8)
    bottom.set_yscale("log")
    bottom.set_ylabel("Supply current (mA)", fontsize=8)
    bottom.set_xlabel("Time (us)", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=7)
    finish(figure, out / "modes.png",
           f"Gain of a {level:.0f} dBm tone and supply current through the modes, settling circled, {corner}",
           caption, str(folder))


# Two-tone spectra

def two_tone_plot(model, transistors, out):
    """model and transistors are (path, netlist source, run name) of each spectrum."""
    spectra = [(read_spectrum(path), source, name) for path, source, name in (model, transistors)]
    figure, axes = new_figure(1, 2, sharey=True)
    floor = min(power.min() for (_, power), _, _ in spectra) - 10
    titles = ("Model, from the {}", "Transistors, {}")
    for axis, ((frequency, power), source, name), title in zip(axes, spectra, titles):
        axis.vlines(frequency / 1e9, floor, power, color="tab:blue", lw=1.2)
        axis.plot(frequency / 1e9, power, "o", color="tab:blue", ms=3)
        axis.set_title(title.format(source), fontsize=8)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, lw=0.3)
        axis.set_ylim(bottom=floor)
        axis.ticklabel_format(axis="x", useOffset=False)
        axis.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(4))
    axes[0].set_ylabel("Output power (dBm)")
    caption = f"Model: {model[2]}. Transistors: {transistors[2]}. Written by doc/plots.py."
    finish(figure, out / "two_tone.png", "Two-tone output spectrum", caption,
           f"{model[0]}, {transistors[0]}")


def spectrum_source(path, given):
    """The netlist behind a spectrum, given or read from the cells.spice beside it."""
    if given:
        return given
    return netlist_source(Path(path).parent)


def optional_path(text):
    return Path(text) if text else None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("plots", nargs="+", choices=["sp", "nf", "compression", "blocker", "two-tone", "bypass",
                                                        "modes"])
    parser.add_argument("--run", type=Path, help="a run folder of signoff, holding spec/BENCH/CORNER")
    parser.add_argument("--run-name", help="what made that run, for the captions")
    parser.add_argument("--noise-run", type=Path, help="the run folder of the noise bench (default: --run)")
    parser.add_argument("--noise-run-name", help="default: --run-name")
    parser.add_argument("--blocker-corner", default="ff_cold")
    parser.add_argument("--modes-corner", default="tt")
    parser.add_argument("--model-spectrum", type=optional_path)
    parser.add_argument("--model-name", help="what made the model's spectrum")
    parser.add_argument("--model-netlist", help="the netlist the model was fitted to, where no cells.spice "
                                                "lies beside its spectrum")
    parser.add_argument("--transistor-spectrum", type=optional_path)
    parser.add_argument("--transistor-name", help="what made the transistor spectrum")
    parser.add_argument("--transistor-netlist")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    try:
        config = read_config(options.config)
        for plot in options.plots:
            if plot == "two-tone":
                needed = ("model_spectrum", "model_name", "transistor_spectrum", "transistor_name")
                missing = [f"--{name.replace('_', '-')}" for name in needed if not getattr(options, name)]
                if missing:
                    raise MeasurementError(f"two-tone needs {', '.join(missing)}")
                two_tone_plot(
                    (options.model_spectrum, spectrum_source(options.model_spectrum, options.model_netlist),
                     options.model_name),
                    (options.transistor_spectrum,
                     spectrum_source(options.transistor_spectrum, options.transistor_netlist),
                     options.transistor_name),
                    options.out)
                continue

            run, name = options.run, options.run_name
            if plot == "nf":
                run, name = options.noise_run or run, options.noise_run_name or name
            if not run or not name:
                raise MeasurementError(f"{plot} needs a run folder and its name (--run, --run-name)")
            if plot == "sp":
                sp_plots(run, name, config, options.out)
            elif plot == "nf":
                nf_plot(run, name, config, options.out)
            elif plot == "compression":
                compression_plot(run, name, config, options.out)
            elif plot == "bypass":
                bypass_plots(run, name, config, options.out)
            elif plot == "modes":
                modes_plot(run, name, config, options.out, options.modes_corner)
            else:
                blocker_plot(run, name, config, options.out, options.blocker_corner)
    except MeasurementError as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
