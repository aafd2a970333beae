import numpy as np
import pytest

from measure.spectrum import (GPS_MASK, UWB_MASK, Lines, Shaper, line_spectrum, mask_margin,
                              pulse_edges, shaped_pulse, ten_db_edges)
from measure.synthetic import burst_line_dbm, burst_train, gaussian_spike, time_grid
from measure.waves import WaveformError

PERIOD = 20e-9


def train_lines(amplitude=0.05, sigma=0.15e-9, carrier=6e9):
    time = time_grid(3 * PERIOD, 1e-12)
    out = burst_train(time, 4e-9, PERIOD, [amplitude] * 3, sigma, carrier)
    return line_spectrum(time, out, 1e-9 + PERIOD, PERIOD)


def analytic_edges(amplitude=0.05, sigma=0.15e-9, carrier=6e9):
    freq = np.arange(1, 4000) / PERIOD
    return ten_db_edges(freq, burst_line_dbm(freq, amplitude, PERIOD, sigma, carrier))


def test_lines_match_gaussian_burst():
    lines = train_lines()
    assert lines.freq[0] == pytest.approx(50e6)
    assert np.allclose(np.diff(lines.freq), 50e6)
    expected = burst_line_dbm(lines.freq, 0.05, PERIOD)
    strong = expected > expected.max() - 40
    assert np.max(np.abs(lines.dbm[strong] - expected[strong])) < 0.05
    assert lines.freq[np.argmax(lines.dbm)] == pytest.approx(6e9)


def test_line_power_scales_with_amplitude_squared():
    assert np.max(train_lines(0.1).dbm) - np.max(train_lines(0.05).dbm) == pytest.approx(6.02,
                                                                                         abs=0.01)


def test_ten_db_edges_of_train():
    lines = train_lines()
    low, high = ten_db_edges(lines.freq, lines.dbm)
    assert (low, high) == pytest.approx(analytic_edges(), abs=1e3)
    assert low == pytest.approx(4.4e9)
    assert high == pytest.approx(7.6e9)


def test_ten_db_edges_of_wider_band():
    lines = train_lines(sigma=0.08e-9, carrier=7e9)
    low, high = ten_db_edges(lines.freq, lines.dbm)
    assert (low, high) == pytest.approx(analytic_edges(sigma=0.08e-9, carrier=7e9), abs=1e3)
    assert high - low > 5e9


def test_ten_db_edges_pick_lowest_and_highest():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    assert ten_db_edges(freq, np.array([-30, -45, -35, -38, -50])) == (1e9, 4e9)
    assert ten_db_edges(freq, np.array([-50, -38, -35, -45, -30])) == (2e9, 5e9)


def test_mask_margin_on_train():
    lines = train_lines()
    peak = np.max(burst_line_dbm(lines.freq, 0.05, PERIOD))
    assert mask_margin(lines, *UWB_MASK) == pytest.approx(-41.3 - peak, abs=0.02)


def test_gps_margin_on_low_carrier():
    lines = train_lines(sigma=0.3e-9, carrier=2e9)
    gps = (lines.freq >= 0.96e9) & (lines.freq <= 1.61e9)
    worst = np.max(burst_line_dbm(lines.freq[gps], 0.05, PERIOD, 0.3e-9, 2e9))
    assert mask_margin(lines, *GPS_MASK) == pytest.approx(-75.3 - worst, abs=0.02)
    assert mask_margin(lines, *GPS_MASK) < 0


def test_mask_margin_takes_worst_line_in_band_only():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    lines = Lines(freq, np.array([-10.0, -45.0, -50.0, -60.0, -20.0]))
    assert mask_margin(lines, -41.3, 1.5e9, 4e9) == pytest.approx(3.7)
    lines = Lines(freq, np.array([-10.0, -60.0, -50.0, -45.0, -20.0]))
    assert mask_margin(lines, -41.3, 1.5e9, 4e9) == pytest.approx(3.7)
    with pytest.raises(WaveformError, match="no line between 4.5 GHz and 4.9 GHz"):
        mask_margin(lines, -41.3, 4.5e9, 4.9e9)


def test_line_spectrum_needs_whole_period():
    time = time_grid(30e-9, 1e-12)
    with pytest.raises(WaveformError, match="data covers"):
        line_spectrum(time, np.zeros_like(time), 15e-9, PERIOD)


def shaper_edges(fwhm, shaper=Shaper()):
    freq = np.linspace(1e6, 60e9, 600001)
    s = 2j * np.pi * freq
    lc = shaper.inductance * shaper.capacitance
    response = shaper.r_out * (s * s * lc + s * shaper.r_load * shaper.capacitance) / (
        s * s * lc + s * (shaper.r_out + shaper.r_load) * shaper.capacitance + 1)
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    level = 20 * np.log10(np.abs(response) * np.exp(-2 * (np.pi * sigma * freq) ** 2))
    return ten_db_edges(freq, level)


@pytest.mark.parametrize("fwhm", [40e-12, 70e-12])
def test_shaper_edges_match_analytic(fwhm):
    time = time_grid(5e-9, 0.5e-12)
    current = 0.5e-3 + gaussian_spike(time, 1.3e-9, 9.5e-3, fwhm)
    grid, out = shaped_pulse(time, current, 0.8e-9, 3.8e-9)
    low, high = pulse_edges(grid, out)
    expected_low, expected_high = shaper_edges(fwhm)
    assert low == pytest.approx(expected_low, abs=20e6)
    assert high == pytest.approx(expected_high, abs=20e6)


def test_shaper_parameters_move_the_band():
    time = time_grid(5e-9, 0.5e-12)
    current = gaussian_spike(time, 1.3e-9, 9.5e-3, 40e-12)
    shaper = Shaper(inductance=1.9e-9)
    low, high = pulse_edges(*shaped_pulse(time, current, 0.8e-9, 3.8e-9, shaper))
    expected_low, expected_high = shaper_edges(40e-12, shaper)
    assert low == pytest.approx(expected_low, abs=20e6)
    assert high == pytest.approx(expected_high, abs=20e6)


def test_pulse_edges_need_uniform_samples():
    time = time_grid(1e-9, 1e-12)
    with pytest.raises(WaveformError, match="uniform"):
        pulse_edges(time, np.ones_like(time))
