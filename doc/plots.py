#!/usr/bin/env python3
"""Datasheet plots, written from the run folders that signoff leaves.

Usage: python3 doc/plots.py --run RUN --run-name NAME [options] PLOT ...
PLOT is sp, nf, compression, blocker or two-tone. Every plot asked for must find its
input, or the script stops with an error.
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

from measure import post, rf  # noqa: E402
from measure.runs import bench_folder, netlist_source, read_config, read_spectrum, run_source  # noqa: E402
from measure.table import MeasurementError, read_table  # noqa: E402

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

SP_TRACES = {
    "s21": ("s_2_1", "S21", "s21"),
    "s11": ("s_1_1", "S11", "s11"),
    "s22": ("s_2_2", "S22", None),
}


def sp_plots(run, run_name, config, out):
    corners = corner_names(config)
    caption = caption_line(run_source(run, "sp", corners), run_name)
    sweeps = {}
    for corner in corners:
        folder = bench_folder(run, "sp", corner)
        wide = read_table(folder / "sp_wide.txt", post.SP_VECTORS)
        band = read_table(folder / "sp_band.txt", post.SP_VECTORS)
        rf.require_span(np.real(wide["frequency"]), 0.1e9, 10e9, f"{folder}/sp_wide.txt")
        # the zoom joins the band sweep's fine points to the wide sweep's
        frequency = np.concatenate((np.real(wide["frequency"]), np.real(band["frequency"])))
        order = np.argsort(frequency, kind="stable")
        sweeps[corner] = (wide, {name: np.concatenate((wide[name], band[name]))[order]
                                 for name in post.SP_VECTORS})

    for name, (vector, label, row) in SP_TRACES.items():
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
        if row:
            zoom.hlines(limit_of(config, row), *BAND, colors="tab:green", linestyles="--", lw=1.2,
                        label="limit")
            zoom.legend(fontsize=7, loc="best")
        whole.set_xlim(0.1, 10)
        zoom.set_xlim(*ZOOM)
        whole.set_ylabel(f"{label} (dB)")
        whole.legend(fontsize=7, loc="best")
        finish(figure, out / f"{name}.png",
               f"{label}, 0.1 to 10 GHz and 2.2 to 2.7 GHz (band shaded), five corners", caption, str(run))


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
    parser.add_argument("plots", nargs="+", choices=["sp", "nf", "compression", "blocker", "two-tone"])
    parser.add_argument("--run", type=Path, help="a run folder of signoff, holding spec/BENCH/CORNER")
    parser.add_argument("--run-name", help="what made that run, for the captions")
    parser.add_argument("--noise-run", type=Path, help="the run folder of the noise bench (default: --run)")
    parser.add_argument("--noise-run-name", help="default: --run-name")
    parser.add_argument("--blocker-corner", default="ff_cold")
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
            else:
                blocker_plot(run, name, config, options.out, options.blocker_corner)
    except MeasurementError as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
