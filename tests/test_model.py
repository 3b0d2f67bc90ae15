import numpy as np
import pytest

from measure import rf, spectrum
from measure.table import MeasurementError, read_table
from model import bench, twotone
from model.cascade import Cascade, Stage, compose, friis
from model.cubic import Cubic, fit_cubic, one_db_point, read_sweep

from conftest import CASES


def cubic_for_iip3(a1, iip3_dbm):
    """Cubic whose input intercept (available power per tone from 50 ohm) is iip3_dbm."""
    amplitude = rf.emf_from_dbm(iip3_dbm)
    return Cubic(a1, -4 * a1 / (3 * amplitude ** 2))


def closed_form_iip3_dbm(c1, c3):
    return rf.dbm_from_emf(np.sqrt(4 / 3 * abs(c1 / c3)))


# Cascade

def test_friis_of_two_stages():
    # 3 dB then 10 dB of noise figure behind 10 dB of available gain: F = 2 + (10 - 1) / 10
    assert friis([2.0, 10.0], [10.0, 1.0]) == pytest.approx(2.9)


def test_friis_of_three_stages():
    assert friis([1.5, 3.0, 11.0], [20.0, 0.5, 1.0]) == pytest.approx(1.5 + 2 / 20 + 10 / 10)


def test_compose_gives_the_polynomial_of_a_polynomial():
    a1, a3, b1, b3 = 5.0, -20.0, 0.5, -0.4
    z = compose([0, b1, 0, b3], [0, a1, 0, a3])
    expected = [0, b1 * a1, 0, b1 * a3 + b3 * a1 ** 3, 0, 3 * b3 * a1 ** 2 * a3,
                0, 3 * b3 * a1 * a3 ** 2, 0, b3 * a3 ** 3]
    assert z == pytest.approx(expected)
    x = np.linspace(-0.2, 0.2, 7)
    y = a1 * x + a3 * x ** 3
    assert np.polynomial.polynomial.polyval(x, z) == pytest.approx(b1 * y + b3 * y ** 3)


def unequal_stages():
    quiet = Stage("quiet", 4.0, 1.5, 8.0, Cubic(4.0, -10.0))
    lossy = Stage("lossy", 0.5j, 3.0, 0.25, Cubic(0.5, -0.2))
    return quiet, lossy


def test_unequal_stages_quiet_first():
    quiet, lossy = unequal_stages()
    chain = Cascade((quiet, lossy))
    assert chain.gain == pytest.approx(2.0j)
    assert chain.noise_factor == pytest.approx(1.5 + 2.0 / 8.0)
    assert chain.polynomial[3] == pytest.approx(0.5 * -10.0 + -0.2 * 4.0 ** 3)


def test_unequal_stages_lossy_first():
    quiet, lossy = unequal_stages()
    chain = Cascade((lossy, quiet))
    assert chain.gain == pytest.approx(2.0j)
    assert chain.noise_factor == pytest.approx(3.0 + 0.5 / 0.25)
    assert chain.polynomial[3] == pytest.approx(4.0 * -0.2 + -10.0 * 0.5 ** 3)


def test_friis_needs_every_available_gain_but_the_last():
    assert friis([2.0, 10.0], [10.0, None]) == pytest.approx(2.9)
    with pytest.raises(MeasurementError):
        friis([2.0, 10.0, 3.0], [10.0, None, None])


def test_stage_refuses_a_noise_factor_below_one():
    with pytest.raises(MeasurementError):
        Stage("s", 1.0, 0.9, 1.0, Cubic(1.0, -1.0))
    with pytest.raises(MeasurementError):
        Stage("s", 1.0, 1.2, -3.0, Cubic(1.0, -1.0))


# Two-tone reading

@pytest.mark.parametrize("iip3_dbm", [-10.0, -13.0, -4.0])
def test_two_tone_recovers_a_known_intercept(iip3_dbm):
    cubic = cubic_for_iip3(5.0, iip3_dbm)
    reading = twotone.polynomial_iip3(cubic.coefficients, -40.0)
    assert reading.iip3_dbm == pytest.approx(iip3_dbm, abs=0.1)
    assert reading.input_dbm == pytest.approx(-40.0, abs=1e-6)


def test_two_tone_of_a_cascade_agrees_with_its_third_order_term():
    chain = Cascade((Stage("one", 5.0, 1.5, 10.0, cubic_for_iip3(5.0, -4.0)),
                     Stage("two", 0.6, 4.0, 1.0, Cubic(0.6, -0.5))))
    c = chain.polynomial
    reading = twotone.polynomial_iip3(c, -40.0)
    assert reading.iip3_dbm == pytest.approx(closed_form_iip3_dbm(c[1], c[3]), abs=0.1)


def test_two_tone_refuses_a_fifth_order_spectrum():
    # IM3 of a pure fifth-order term rises 5 dB per dB
    with pytest.raises(MeasurementError, match="IM3 rises"):
        twotone.polynomial_iip3([0, 1.0, 0, 0, 0, -100.0], -20.0)


def test_two_tone_refuses_a_linear_stage():
    with pytest.raises(MeasurementError, match="floor"):
        twotone.polynomial_iip3([0, 3.0], -40.0)


def test_two_tone_refuses_a_compressed_level():
    # 5 dB below the intercept the fundamental no longer rises 1 dB per dB
    with pytest.raises(MeasurementError):
        twotone.polynomial_iip3(cubic_for_iip3(5.0, -10.0).coefficients, -15.0)


def test_sample_count_leaves_no_alias_on_the_lines():
    samples = twotone.sample_count()
    assert samples == 65536
    assert twotone.aliases_onto_lines(samples, 1e-6, spectrum.F1, spectrum.F2) == []
    # At 9.76 GHz the third harmonic of f2 folds onto 2 f1 - f2 (9760 - 7323 = 2437 bins)
    assert (0, 3) in twotone.aliases_onto_lines(9760, 1e-6, spectrum.F1, spectrum.F2)
    # Lines above Nyquist can't be read at all
    assert twotone.aliases_onto_lines(4096, 1e-6, spectrum.F1, spectrum.F2)


# Cubic fit

def test_fit_recovers_a_known_cubic():
    fit = fit_cubic(*read_sweep(CASES / "sweep_cubic.txt"))
    assert fit.cubic.a1 == pytest.approx(5.0, rel=1e-6)
    assert fit.cubic.a3 == pytest.approx(-20.0, rel=1e-5)
    assert fit.low == pytest.approx(fit.high / 10)


def test_one_db_point_of_a_known_cubic():
    # a1 + (3/4) a3 x^2 = a1 10^(-1/20) at x = 0.19039 V for a1 = 5, a3 = -20
    x, y = read_sweep(CASES / "sweep_cubic.txt")
    assert one_db_point(x, y) == pytest.approx(0.19039, rel=0.01)


def test_fit_stops_at_the_one_db_point():
    # Past the 1 dB point this sweep clips hard; a fit that ran past it would not give a3 = -20
    fit = fit_cubic(*read_sweep(CASES / "sweep_clipped.txt"))
    assert fit.cubic.a1 == pytest.approx(5.0, rel=1e-6)
    assert fit.cubic.a3 == pytest.approx(-20.0, rel=1e-5)
    x, y = read_sweep(CASES / "sweep_clipped.txt")
    whole = np.linalg.lstsq(np.column_stack((x, 0.75 * x ** 3)), y, rcond=None)[0]
    assert abs(whole[1] / -20.0 - 1) > 0.2


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short.txt", "sweep_non_monotonic.txt",
                                  "sweep_linear.txt", "no_such_sweep.txt"])
def test_fit_refuses_a_bad_sweep(name):
    with pytest.raises(MeasurementError):
        fit_cubic(*read_sweep(CASES / name))


def test_fit_refuses_nan_amplitudes():
    x, y = read_sweep(CASES / "sweep_cubic.txt")
    y = y.copy()
    y[3] = np.nan
    with pytest.raises(MeasurementError):
        fit_cubic(x, y)


def test_fit_refuses_a_sweep_that_starts_too_high():
    x, y = read_sweep(CASES / "sweep_cubic.txt")
    with pytest.raises(MeasurementError, match="below its 1 dB point"):
        fit_cubic(x[12:], y[12:])


# Bench's readers and runner

def test_ac_point_at_the_centre_frequency():
    d1, emf = bench.ac_point(CASES / "model_ac_known.txt", ("d1", "emf"))
    assert d1 == 3 - 4j
    assert emf == 1


@pytest.mark.parametrize("name", ["model_ac_garbled.txt", "model_ac_off_frequency.txt", "no_such_ac.txt"])
def test_ac_point_refuses_a_bad_file(name):
    with pytest.raises(MeasurementError):
        bench.ac_point(CASES / name, ("d1", "emf"))


def test_noise_factor_from_densities():
    # total 5 nV, source 4 nV: F = 25 / 16
    assert bench.noise_factor(CASES / "model_noise_known.txt", "rsrc") == pytest.approx(25 / 16)


@pytest.mark.parametrize("name", ["model_noise_no_source.txt", "model_ac_garbled.txt", "no_such_noise.txt"])
def test_noise_factor_refuses_a_bad_file(name):
    with pytest.raises(MeasurementError):
        bench.noise_factor(CASES / name, "rsrc")


def test_stepped_amplitudes_of_a_known_tone(tmp_path):
    time = np.arange(0, 20e-9, 8e-12)
    levels = np.where(time < 10e-9, 0.1, 0.2)
    tone = np.sin(2 * np.pi * 2.44e9 * time)
    path = tmp_path / "tone.txt"
    np.savetxt(path, np.column_stack((time, levels * tone, -3 * levels * tone)),
               header="time emf d1", comments="")
    amplitudes = bench.stepped_amplitudes(path, ("emf", "d1"), 2)
    assert amplitudes["emf"] == pytest.approx([0.1, 0.2], rel=1e-3)
    assert amplitudes["d1"] == pytest.approx([0.3, 0.6], rel=1e-3)


def test_stepped_amplitudes_refuse_a_short_wave():
    with pytest.raises(MeasurementError):
        bench.stepped_amplitudes(CASES / "model_tone_truncated.txt", ("emf", "d1"), 2)


def test_source_impedance_picks_l_or_c():
    omega = 2 * np.pi * bench.FREQUENCY
    resistance, element = bench.source_impedance(100 - 20j)
    assert float(resistance) == pytest.approx(100)
    assert element.startswith("Czout") and float(element.split()[-1]) == pytest.approx(1 / (20 * omega), rel=1e-5)
    _, element = bench.source_impedance(100 + 20j)
    assert element.startswith("Lzout") and float(element.split()[-1]) == pytest.approx(20 / omega, rel=1e-5)
    with pytest.raises(MeasurementError):
        bench.source_impedance(-5 + 20j)


def test_envelope_holds_each_level_for_one_step():
    lines = bench.envelope([1.0, 2.0, 3.0]).splitlines()
    assert lines[0].split()[1:] == ["0", "1.000000e+00"]
    assert [float(v) for v in lines[2].split()[1:]] == pytest.approx([20e-9, 2.0, 20.1e-9, 3.0])
    assert [float(v) for v in lines[-1].split()[1:]] == pytest.approx([30e-9, 3.0])


@pytest.fixture
def simulator(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    return bench.Simulator(bench.Path(__file__).resolve().parents[1], tmp_path, header, header, decks=CASES)


def test_simulator_runs_a_clean_deck(simulator):
    folder = simulator.run("model_deck_good", ["out.txt"], 60)
    assert (folder / "out.txt").is_file()
    assert (folder / ".spiceinit").read_text().count("ngbehavior=hsa") == 1


def test_simulator_fails_on_an_error_line(simulator):
    with pytest.raises(bench.SimulationError):
        simulator.run("model_deck_error", ["out.txt"], 60)


def test_simulator_fails_on_a_missing_output(simulator):
    with pytest.raises(bench.SimulationError, match="wrote no"):
        simulator.run("model_deck_silent", ["out.txt"], 60)


def test_spectrum_file_holds_the_tones_and_im3(tmp_path):
    cubic = cubic_for_iip3(2.0, -10.0)
    chain = Cascade((Stage("one", 2.0, 1.5, 10.0, cubic),))
    bench.write_spectrum(tmp_path / "cascade_spectrum.txt", chain)
    table = read_table(tmp_path / "cascade_spectrum.txt", ("frequency_hz", "output_dbm"))
    power = dict(zip(np.round(table["frequency_hz"] / 1e6).astype(int), table["output_dbm"]))
    # -40 dBm available is 6.3 mV peak of EMF, times 2 gives 12.6 mV into 50 ohm: -28 dBm
    assert power[2439] == pytest.approx(-40 + 20 * np.log10(2) + 10 * np.log10(4), abs=0.05)
    # IM3 sits 2 (IIP3 - Pin) = 60 dB under the tones
    assert power[2439] - power[2437] == pytest.approx(60, abs=0.1)
    assert power[2440] <= -200


def test_sweep_file_reads_back(tmp_path):
    x, y = read_sweep(CASES / "sweep_cubic.txt")
    fit = fit_cubic(x, y)
    bench.write_sweep(tmp_path / "stage_sweep.txt", x, y, fit)
    table = read_table(tmp_path / "stage_sweep.txt", ("input_peak_v", "output_peak_v", "cubic_peak_v", "in_fit"))
    assert table["input_peak_v"] == pytest.approx(x)
    assert table["cubic_peak_v"] == pytest.approx(fit.cubic.fundamental(x), rel=1e-5)
    assert int(table["in_fit"].sum()) == fit.points
