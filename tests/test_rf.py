import numpy as np
import pytest

from measure import rf
from measure.table import MeasurementError, read_table


def test_rollett_of_series_resistor():
    # 50 ohm in series between 50 ohm ports: S11 = 1/3, S21 = 2/3, K = 1, |Delta| = 1/3
    k, delta = rf.rollett(1 / 3, 2 / 3, 2 / 3, 1 / 3)
    assert k == pytest.approx(1.0, abs=1e-12)
    assert delta == pytest.approx(1 / 3, abs=1e-12)


def test_rollett_of_matched_attenuator_from_ngspice(run_case):
    folder = run_case("attenuator_sp.sp")
    band = read_table(folder / "sp_band.txt", ("frequency", "s_2_1"))
    a = float(np.abs(band["s_2_1"]).mean())
    figures = rf.stability_figures(*(read_table(folder / "sp_wide.txt")[name]
                                     for name in ("frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    assert figures["k_min"] == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-3)
    assert figures["k_min"] == pytest.approx(2.116, abs=0.01)
    assert figures["delta_max"] == pytest.approx(a ** 2, rel=1e-3)


def test_rollett_flags_a_potentially_unstable_device():
    # unilateral device with |S11| > 1 must give K below 1
    k, _ = rf.rollett(1.2, 0.01, 3.0, 0.5)
    assert k < 1


def test_rollett_refuses_zero_feedback_product():
    with pytest.raises(MeasurementError):
        rf.rollett(0.1, 0.0, 2.0, 0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_band_figures_pick_worst_in_either_order(reverse):
    frequency = np.linspace(2.39e9, 2.49e9, 11)
    gain = np.array([30, 12.0, 14, 15, 16, 17, 16, 15, 14, 13.5, 40])
    match = np.array([0, -20.0, -18, -16, -14, -12, -9.5, -15, -16, -17, 0])
    if reverse:
        gain, match = gain[::-1], match[::-1]
    figures = rf.band_figures(frequency, 10 ** (match / 20), 10 ** (gain / 20), 10 ** (-gain / 20))
    # the out-of-band end points are ignored
    low = 12.0
    assert figures["s21_min_db"] == pytest.approx(low)
    assert figures["s21_max_db"] == pytest.approx(17)
    assert figures["s11_max_db"] == pytest.approx(-9.5)
    assert figures["ripple_db"] == pytest.approx(17 - low)
    assert figures["s12_max_db"] == pytest.approx(-low)


@pytest.mark.parametrize("reverse", [False, True])
def test_stability_picks_least_k_in_either_order(reverse):
    frequency = np.array([0.1e9, 1e9, 5e9, 10e9])
    s11 = np.array([0.9, 0.2, 0.2, 0.2])
    s21 = np.array([1.0, 1.0, 1.0, 1.0])
    s12 = np.array([0.05, 0.05, 0.05, 0.05])
    s22 = np.array([0.2, 0.2, 0.2, 0.95])
    if reverse:
        s11, s22 = s22[::-1], s11[::-1]
    k, delta = rf.rollett(s11, s12, s21, s22)
    figures = rf.stability_figures(frequency, s11, s12, s21, s22)
    assert figures["k_min"] == pytest.approx(k.min())
    assert figures["k_min_ghz"] == pytest.approx(0.1 if reverse else 10.0)
    assert figures["delta_max"] == pytest.approx(delta.max())


def test_short_sweeps_fail():
    frequency = np.linspace(2.41e9, 2.48e9, 5)
    ones = np.ones(5)
    with pytest.raises(MeasurementError):
        rf.band_figures(frequency, ones * 0.1, ones, ones * 0.01)
    with pytest.raises(MeasurementError):
        rf.stability_figures(np.linspace(0.2e9, 10e9, 5), ones * 0.1, ones * 0.01, ones, ones * 0.1)


def test_noise_figure_of_attenuator_at_85C_from_290K_source(run_case):
    from measure.post import noise_figures

    folder = run_case("attenuator_noise.sp")
    figures = noise_figures(folder)
    # available gain of the pad into 50 ohm is (2 * 0.2506)^2; F = 1 + (L - 1) T / T0
    loss = 1 / (2 * 0.25060) ** 2
    expected = 10 * np.log10(1 + (loss - 1) * 358.15 / 290)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.02)
    assert figures["noise_share_rsrc_pct"] == pytest.approx(100 / (1 + (loss - 1) * 358.15 / 290), abs=0.2)


def test_noise_figure_formula():
    assert rf.noise_figure_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        rf.noise_figure_db(1.0, 2.0)
    with pytest.raises(MeasurementError):
        rf.noise_figure_db(1.0, 0.0)


def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 10e-9, 4000))
    time = np.concatenate(([0.0], time, [10e-9]))
    f = 2.44e9
    signal = 0.9 + 0.3 * np.sin(2 * np.pi * f * time + 0.4) + 0.1 * np.sin(2 * np.pi * 3 * f * time)
    assert rf.tone_amplitude(time, signal, f, 2e-9, 10e-9) == pytest.approx(0.3, rel=2e-3)
    assert rf.tone_amplitude(time, signal, 3 * f, 2e-9, 10e-9) == pytest.approx(0.1, rel=5e-2)
    with pytest.raises(MeasurementError):
        rf.tone_amplitude(time, signal, f, 2e-9, 12e-9)


def test_window_mean_and_peak_to_peak():
    time = np.linspace(0, 1e-6, 1001)
    signal = 2.0 + 0.001 * np.sin(2 * np.pi * 10e6 * time)
    assert rf.window_mean(time, signal, 0.5e-6, 0.9e-6) == pytest.approx(2.0, abs=1e-6)
    assert rf.window_peak_to_peak(time, signal, 0.5e-6, 0.9e-6) == pytest.approx(0.002, rel=1e-3)
    with pytest.raises(MeasurementError):
        rf.window_mean(time, signal, 0.5e-6, 2e-6)


def test_power_conversions():
    assert rf.dbm_from_emf(rf.emf_from_dbm(-17.0)) == pytest.approx(-17.0)
    # 0 dBm available from 50 ohm is 0.632 V peak open circuit
    assert rf.emf_from_dbm(0.0) == pytest.approx(0.6325, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_in_either_order(reverse):
    power = np.arange(-40.0, -9.0, 1.0)
    gain = 17 - np.maximum(0, power + 20) * 0.5
    if reverse:
        power, gain = power[::-1], gain[::-1]
    assert rf.compression_point(power, gain) == pytest.approx(-18.0, abs=1e-9)


def test_compression_point_with_expansion_first():
    power = np.array([-40, -30, -25, -20, -15, -10.0])
    gain = np.array([15.0, 15.2, 15.5, 14.8, 13.0, 10.0])
    # the reference is the gain at the lowest power; 14 dB lies between -20 and -15 dBm
    assert rf.compression_point(power, gain) == pytest.approx(-20 + 5 * 0.8 / 1.8, abs=1e-9)


def test_compression_point_fails_without_compression_or_with_bad_input():
    with pytest.raises(MeasurementError):
        rf.compression_point([-40, -30, -20], [15, 15, 14.5])
    with pytest.raises(MeasurementError):
        rf.compression_point([-40, -30, -30], [15, 14, 10])
    with pytest.raises(MeasurementError):
        rf.compression_point([-40], [15])


def test_tian_loop_gain_from_ngspice(run_case):
    folder = run_case("loop_known.sp")
    voltage = read_table(folder / "loop_voltage.txt", ("frequency", "forward", "return"))
    current = read_table(folder / "loop_current.txt", ("probe",))
    gain = rf.tian_loop_gain(voltage["forward"], voltage["return"], current["probe"])
    frequency = np.real(voltage["frequency"])
    expected = 10e-3 / (1 / 1e3 + 1 / 1e3 + 2j * np.pi * frequency * 100e-12)
    assert np.allclose(gain, expected, rtol=1e-4)
    # 5 at low frequency: a swapped sign or a single injection would miss it
    assert abs(gain[0]) == pytest.approx(4.77, abs=0.01)


def resonance(frequency, centre, q=3.0):
    return 1.0 / (1.0 + 1j * q * (frequency / centre - centre / frequency))


@pytest.mark.parametrize("centre", [2.31e9, 2.44e9, 2.57e9])
def test_centre_frequency_of_a_peak_and_a_dip(centre):
    frequency = np.logspace(np.log10(0.1e9), np.log10(10e9), 201)
    peak = rf.db20(resonance(frequency, centre))
    assert rf.centre_frequency(frequency, peak) == pytest.approx(centre, rel=0.004)
    dip = rf.db20(1.0 - 0.95 * resonance(frequency, centre, q=6.0))
    assert rf.centre_frequency(frequency, dip, dip=True) == pytest.approx(centre, rel=0.004)
    assert rf.centre_frequency(frequency[::-1], peak[::-1]) == pytest.approx(centre, rel=0.004)


def test_centre_frequency_refuses_an_edge_or_a_short_sweep():
    frequency = np.logspace(np.log10(0.1e9), np.log10(10e9), 201)
    with pytest.raises(MeasurementError):
        rf.centre_frequency(frequency, rf.db20(resonance(frequency, 0.5e9)))
    with pytest.raises(MeasurementError):
        rf.centre_frequency(frequency[frequency < 3e9], rf.db20(resonance(frequency[frequency < 3e9], 2.44e9)))


@pytest.mark.parametrize("reverse", [False, True])
def test_sample_at_takes_the_point_itself(reverse):
    frequency = np.linspace(2.40e9, 2.48e9, 41)
    values = 1.0 + (frequency - 2.40e9) / 1e9 * (1 - 2j)
    if reverse:
        frequency, values = frequency[::-1], values[::-1]
    assert rf.sample_at(frequency, values, 2.44e9) == pytest.approx(1.04 - 0.08j, abs=1e-12)
    assert rf.sample_at(frequency, values, 2.40e9) == pytest.approx(1.0, abs=1e-12)


def test_sample_at_refuses_a_sweep_that_misses_the_point():
    frequency = np.linspace(2.40e9, 2.48e9, 40)
    with pytest.raises(MeasurementError):
        rf.sample_at(frequency, np.ones(40), 2.44e9)
    with pytest.raises(MeasurementError):
        rf.sample_at(frequency, np.ones(40), 2.50e9)
