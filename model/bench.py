"""Command bench of the LNA model, run by signoff from the project's root at each corner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

from measure import rf, spectrum
from measure.table import MeasurementError, read_assignments, read_table

from . import twotone
from .cascade import Cascade, Stage
from .cubic import FIT_SPAN_DB, fit_cubic

FREQUENCY = 2.44e9
SOURCE_OHMS = 50.0
DECKS = Path(__file__).resolve().parent / "decks"

# Stepped single tones, as in the p1db bench
STEP_S = 10e-9
RAMP_S = 0.1e-9
STAGE1_DBM = np.arange(-40.0, 0.5, 1.0)
STAGE2_BOTTOM_V = 0.01
STAGE2_TOP_V = 1.0
STAGE2_STEP_DB = 1.0
STAGE2_MARGIN_DB = 2.0

# Two tones per level, available power from the source
TWO_TONE_DBM = -40.0

AC_TIMEOUT_S = 300
TRAN_TIMEOUT_S = 1200

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILED_LOG = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix|not available", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice run that failed or left no usable output."""


class Simulator:
    def __init__(self, root, folder, header, netlist, decks=DECKS):
        self.folder = Path(folder)
        self.decks = Path(decks)
        self.fields = {"header": header, "netlist": netlist,
                       "top": str(Path(root) / "spice" / "lna_top.spice")}
        for path in (header, netlist, self.fields["top"]):
            if not Path(path).is_file():
                raise SimulationError(f"{path}: no such file")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.seconds = {}

    def run(self, name, outputs, timeout, **fields):
        """Write decks/NAME.sp filled in, run it, and fail unless it left every output."""
        text = Template((self.decks / f"{name}.sp").read_text()).substitute(self.fields, **fields)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        start = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        self.seconds[name] = time.monotonic() - start

        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        failed = [line for line in log.splitlines() if FAILED_LOG.search(line)]
        if failed:
            raise SimulationError(f"{name}: {failed[0].strip()[:100]}")
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise SimulationError(f"{name}: wrote no {', '.join(missing)}")
        return self.folder


# Readers of the decks' output

def ac_point(path, names, frequency=FREQUENCY):
    """Complex values of the named vectors at one frequency of a short AC sweep."""
    table = read_table(path, ("frequency",) + tuple(names))
    index = int(np.argmin(np.abs(table["frequency"] - frequency)))
    if abs(table["frequency"][index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{Path(path).name}: no point at {frequency:.6g} Hz")
    return [complex(table[name][index]) for name in names]


def noise_factor(path, source):
    """Noise factor against a 290 K source resistor, from ngspice's print of the noise plot."""
    values = read_assignments(path)
    for name in ("onoise_spectrum", f"onoise_{source}"):
        if name not in values:
            raise MeasurementError(f"{Path(path).name}: no {name}")
    return 10 ** (rf.noise_figure_db(values["onoise_spectrum"], values[f"onoise_{source}"]) / 10)


def stepped_amplitudes(path, names, steps, step_s=STEP_S, frequency=FREQUENCY):
    """Tone amplitude of each named vector over the settled second half of every step."""
    wave = read_table(path, ("time",) + tuple(names))
    time_s = wave["time"]
    amplitudes = {name: [] for name in names}
    for step in range(steps):
        start, stop = (step + 0.5) * step_s, (step + 1) * step_s
        for name in names:
            amplitudes[name].append(rf.tone_amplitude(time_s, wave[name], frequency, start, stop))
    return {name: np.array(values) for name, values in amplitudes.items()}


# Deck pieces

def envelope(levels, step_s=STEP_S, ramp_s=RAMP_S):
    """PWL continuation lines holding each level for one step."""
    lines = [f"+ 0 {levels[0]:.6e}"]
    for step in range(1, len(levels)):
        edge = step * step_s
        lines.append(f"+ {edge:.6e} {levels[step - 1]:.6e} {edge + ramp_s:.6e} {levels[step]:.6e}")
    lines.append(f"+ {len(levels) * step_s:.6e} {levels[-1]:.6e}")
    return "\n".join(lines)


def source_impedance(impedance, frequency=FREQUENCY):
    """Series resistance and the reactive element (zmid to in2) that give impedance at frequency."""
    if not impedance.real > 0:
        raise MeasurementError(f"stage 1's output resistance is {impedance.real:.4g} ohm")
    omega = 2 * np.pi * frequency
    if impedance.imag >= 0:
        element = f"Lzout zmid in2 {max(impedance.imag, 1e-3) / omega:.6e}"
    else:
        element = f"Czout zmid in2 {-1 / (omega * impedance.imag):.6e}"
    return f"{impedance.real:.6e}", element


# Bench

def block_figures(simulator):
    """Gains, noise, stage 1's output impedance and both sweeps at the corner."""
    folder = simulator.folder

    simulator.run("stage1_open", ["stage1_open_emf.txt", "stage1_open_current.txt"], AC_TIMEOUT_S)
    open_d1, open_emf = ac_point(folder / "stage1_open_emf.txt", ("d1", "emf"))
    (zout,) = ac_point(folder / "stage1_open_current.txt", ("d1",))
    open_gain = open_d1 / open_emf

    simulator.run("amplifier_ac", ["amplifier_ac.txt", "amplifier_noise.txt"], AC_TIMEOUT_S)
    d1, out, emf = ac_point(folder / "amplifier_ac.txt", ("d1", "out", "emf"))
    f1 = noise_factor(folder / "amplifier_noise.txt", "rsrc")

    resistance, reactance = source_impedance(zout)
    simulator.run("stage2_ac", ["stage2_ac.txt", "stage2_noise.txt"], AC_TIMEOUT_S,
                  resistance=resistance, reactance=reactance)
    in2, out2, emf2 = ac_point(folder / "stage2_ac.txt", ("in2", "out", "emf"))
    f2 = noise_factor(folder / "stage2_noise.txt", "rsrc2")

    levels1 = np.array([rf.emf_from_dbm(p) for p in STAGE1_DBM])
    simulator.run("amplifier_sweep", ["amplifier_tone.txt"], TRAN_TIMEOUT_S,
                  envelope=envelope(levels1), stop=f"{len(levels1) * STEP_S:.6e}")
    sweep1 = stepped_amplitudes(folder / "amplifier_tone.txt", ("emf", "d1", "out"), len(levels1))

    # Stage 2's levels cover every d1 amplitude of stage 1's sweep, start low enough for
    # its own fit even when it compresses early, and go well past its compression. The
    # targets come from the small-signal drive and in2 falls short of them as stage 2's
    # input compresses, so both ends get a margin.
    drive = abs(in2 / emf2)
    lowest = min(STAGE2_BOTTOM_V, sweep1["d1"].min()) * 10 ** (-STAGE2_MARGIN_DB / 20)
    highest = max(STAGE2_TOP_V, sweep1["d1"].max()) * 10 ** (STAGE2_MARGIN_DB / 20)
    count = int(np.ceil(20 * np.log10(highest / lowest) / STAGE2_STEP_DB)) + 1
    targets = lowest * 10 ** (np.arange(count) * STAGE2_STEP_DB / 20)
    levels2 = targets / drive
    simulator.run("stage2_sweep", ["stage2_tone.txt"], TRAN_TIMEOUT_S, resistance=resistance,
                  reactance=reactance, envelope=envelope(levels2), stop=f"{len(levels2) * STEP_S:.6e}")
    sweep2 = stepped_amplitudes(folder / "stage2_tone.txt", ("emf", "in2", "out"), len(levels2))
    if sweep2["in2"].min() > sweep1["d1"].min() or sweep2["in2"].max() < sweep1["d1"].max():
        raise MeasurementError(
            f"stage 2's sweep covers {sweep2['in2'].min():.4g} to {sweep2['in2'].max():.4g} V at in2, "
            f"stage 1's reaches {sweep1['d1'].min():.4g} to {sweep1['d1'].max():.4g} V at d1")

    return {
        "g1": d1 / emf, "s21": 2 * out / emf, "f1": f1, "zout": zout, "open_gain": open_gain,
        "g2": out2 / in2, "f2": f2, "sweep1": sweep1, "sweep2": sweep2,
    }


def build_cascade(blocks):
    """The two stages and their fits from the block simulations."""
    fit1 = fit_cubic(blocks["sweep1"]["emf"], blocks["sweep1"]["d1"])
    fit2 = fit_cubic(blocks["sweep2"]["in2"], blocks["sweep2"]["out"])
    available1 = abs(blocks["open_gain"]) ** 2 * SOURCE_OHMS / blocks["zout"].real
    stage1 = Stage("stage1", blocks["g1"], blocks["f1"], available1, fit1.cubic)
    stage2 = Stage("stage2", blocks["g2"], blocks["f2"], None, fit2.cubic)
    return Cascade((stage1, stage2)), (fit1, fit2)


def write_sweep(path, input_peak, output_peak, fit):
    inside = (input_peak >= fit.low * (1 - 1e-9)) & (input_peak <= fit.high)
    rows = np.column_stack((input_peak, output_peak, fit.cubic.fundamental(input_peak), inside))
    np.savetxt(path, rows, fmt=("%.6e", "%.6e", "%.6e", "%d"),
               header="input_peak_v output_peak_v cubic_peak_v in_fit", comments="")


def write_spectrum(path, cascade):
    time_s, _, output = twotone.polynomial_record(cascade.polynomial, TWO_TONE_DBM)
    spectrum.write_spectrum(path, time_s, output)


def figures(blocks, cascade, fits, reading):
    stage1, stage2 = cascade.stages
    fit1, fit2 = fits
    model_gain = float(rf.db20(2 * cascade.gain))
    transistor_gain = float(rf.db20(blocks["s21"]))
    values = {
        "iip3_dbm": reading.iip3_dbm,
        "gain_db": model_gain,
        "transistor_gain_db": transistor_gain,
        "gain_error_db": abs(model_gain - transistor_gain),
        "nf_db": 10 * np.log10(cascade.noise_factor),
        "iip3_level_dbm": reading.input_dbm,
        "im3_dbc": max(reading.im3_dbm) - min(reading.fundamental_dbm),
        "stage1_gain_db": float(rf.db20(stage1.gain)),
        "stage1_noise_factor": stage1.noise_factor,
        "stage1_available_gain_db": 10 * np.log10(stage1.available_gain),
        "stage1_zout_real_ohm": blocks["zout"].real,
        "stage1_zout_imag_ohm": blocks["zout"].imag,
        "stage1_a1": stage1.cubic.a1,
        "stage1_a3": stage1.cubic.a3,
        "stage1_one_db_dbm": rf.dbm_from_emf(fit1.one_db),
        "stage1_fit_low_dbm": rf.dbm_from_emf(fit1.low),
        "stage1_fit_high_dbm": rf.dbm_from_emf(fit1.high),
        "stage1_fit_points": fit1.points,
        "stage2_gain_db": float(rf.db20(stage2.gain)),
        "stage2_noise_factor": stage2.noise_factor,
        "stage2_a1": stage2.cubic.a1,
        "stage2_a3": stage2.cubic.a3,
        "stage2_one_db_v": fit2.one_db,
        "stage2_fit_low_v": fit2.low,
        "stage2_fit_high_v": fit2.high,
        "stage2_fit_points": fit2.points,
        "fit_span_db": FIT_SPAN_DB,
    }
    sweep1 = blocks["sweep1"]
    power = [rf.dbm_from_emf(e) for e in sweep1["emf"]]
    values["transistor_icp1_dbm"] = rf.compression_point(power, rf.db20(2 * sweep1["out"] / sweep1["emf"]))
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        simulator = Simulator(Path.cwd(), folder, header, netlist)
        blocks = block_figures(simulator)
        cascade, fits = build_cascade(blocks)
        reading = twotone.polynomial_iip3(cascade.polynomial, TWO_TONE_DBM)
        write_sweep(folder / "stage1_sweep.txt", blocks["sweep1"]["emf"], blocks["sweep1"]["d1"], fits[0])
        write_sweep(folder / "stage2_sweep.txt", blocks["sweep2"]["in2"], blocks["sweep2"]["out"], fits[1])
        write_spectrum(folder / "cascade_spectrum.txt", cascade)
        values = figures(blocks, cascade, fits, reading)
    except (SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, seconds in simulator.seconds.items():
        print(f"note: {name} took {seconds:.1f} s", file=sys.stderr)
    print(f"note: the bench took {time.monotonic() - start:.1f} s", file=sys.stderr)
    lines = [f"{name} = {value:.6g}" for name, value in values.items()]
    (folder / "model_figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
