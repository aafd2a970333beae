import numpy as np
import pytest

from measure.pulse import (bursts, clock_min_width, enabled_windows, mean_current, peak_vce,
                           period_figures, rising_edges, spike_figures, supply_power, wake_figures)
from measure.synthetic import burst, burst_train, gaussian_spike, square, time_grid
from measure.waves import WaveformError

PERIOD = 20e-9
SIGMA = 0.15e-9


def dense_pp(amplitude):
    offset = np.linspace(-2e-9, 2e-9, 400001)
    value = burst(offset, 0.0, amplitude, SIGMA)
    return value.max() - value.min()


# trigger edges

def test_rising_edges_of_square():
    time = time_grid(100e-9, 2e-12)
    trigger = square(time, 3e-9, PERIOD, 0.1, 1.3)
    edges = rising_edges(time, trigger)
    assert np.allclose(edges, 3e-9 + PERIOD * np.arange(5), atol=1e-15)


def test_rising_edges_ignore_falling_and_use_level():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9)
    assert np.allclose(rising_edges(time, ramp), [2.5e-9])
    assert np.allclose(rising_edges(time, ramp, level=0.2), [1e-9])


def test_rising_edges_hysteresis_rejects_ringing():
    time = np.linspace(0, 10e-9, 10001)
    value = np.clip((time - 2e-9) / 1e-9, 0, 1)
    dip = (time > 2.6e-9) & (time < 2.7e-9)
    value[dip] = 0.48
    assert len(rising_edges(time, value)) == 1
    assert len(rising_edges(time, value, hysteresis=0.0)) == 2


# bursts

def test_bursts_find_start_end_and_pp():
    time = time_grid(60e-9, 1e-12)
    amplitudes = [0.05, 0.03, 0.08]
    value = burst_train(time, 10e-9, PERIOD, amplitudes, SIGMA)
    threshold = 0.25 * 0.04
    found = bursts(time, value, threshold)
    assert len(found) == 3
    for index, (item, amplitude) in enumerate(zip(found, amplitudes)):
        center = 10e-9 + index * PERIOD
        half_width = SIGMA * np.sqrt(2 * np.log(amplitude / threshold))
        assert item.pp == pytest.approx(dense_pp(amplitude), rel=2e-3)
        assert item.start == pytest.approx(center - half_width, abs=0.09e-9)
        assert item.end == pytest.approx(center + half_width, abs=0.09e-9)
        assert item.start < center < item.end


def test_bursts_merge_within_gap():
    time = time_grid(40e-9, 1e-12)
    value = burst(time, 10e-9, 0.05) + burst(time, 10.8e-9, 0.05) + burst(time, 20e-9, 0.05)
    assert len(bursts(time, value, 0.01)) == 2
    assert len(bursts(time, value, 0.01, gap=0.2e-9)) == 3


def test_bursts_use_rest_level():
    time = time_grid(40e-9, 1e-12)
    value = 0.2 + burst(time, 10e-9, 0.05)
    found = bursts(time, value, 0.01)
    assert len(found) == 1
    assert found[0].pp == pytest.approx(dense_pp(0.05), rel=2e-3)


def test_bursts_window_must_be_covered():
    time = time_grid(40e-9, 1e-12)
    with pytest.raises(WaveformError, match="data covers"):
        bursts(time, np.zeros_like(time), 0.01, 10e-9, 50e-9)


# periods

def train(amplitudes, first_pulse=2e-9):
    count = len(amplitudes)
    time = time_grid((count + 0.5) * PERIOD, 1.5e-12)
    trigger = square(time, 1e-9, PERIOD)
    out = burst_train(time, 1e-9 + first_pulse, PERIOD, amplitudes, SIGMA)
    return time, out, rising_edges(time, trigger)


@pytest.mark.parametrize("amplitudes", [
    [0.05, 0.05, 0.035, 0.05, 0.05, 0.05],
    [0.05, 0.05, 0.05, 0.05, 0.05, 0.035],
    [0.05, 0.05, 0.05, 0.05, 0.035, 0.05],
])
def test_amplitude_is_smallest_period(amplitudes):
    time, out, edges = train(amplitudes)
    periods = period_figures(time, out, edges, 4)
    assert len(periods.pp) == 4
    assert periods.amplitude == pytest.approx(dense_pp(0.035), rel=2e-3)
    assert periods.count_error == 0


def test_amplitude_ignores_unsettled_periods():
    time, out, edges = train([0.01, 0.05, 0.05, 0.05, 0.05, 0.05])
    assert period_figures(time, out, edges, 4).amplitude == pytest.approx(dense_pp(0.05),
                                                                          rel=2e-3)


def test_count_error_missing_and_extra_pulses():
    time, out, edges = train([0.05, 0.05, 0.05, 0.0, 0.05, 0.05])
    periods = period_figures(time, out, edges, 4)
    assert list(periods.counts) == [1, 0, 1, 1]
    assert periods.count_error == 1

    out = out + burst(time, edges[-2] + 12e-9, 0.05) + burst(time, edges[-3] + 9e-9, 0.02)
    periods = period_figures(time, out, edges, 4)
    assert list(periods.counts) == [1, 0, 2, 2]
    assert periods.count_error == 3


def test_pulse_across_first_edge_belongs_to_earlier_period():
    time, out, edges = train([0.05] * 6, first_pulse=-0.4e-9)
    periods = period_figures(time, out, edges[:-1], 4)
    assert list(periods.counts) == [1, 1, 1, 1]


def test_too_few_edges_for_settled_periods():
    time, out, edges = train([0.05] * 3)
    with pytest.raises(WaveformError, match="4 settled periods need 5 trigger edges, found 4"):
        period_figures(time, out, edges, 4)


# wake

def wake_case(amplitudes, enable_at=100e-9):
    time = time_grid(300e-9, 1e-12)
    trigger = square(time, 5e-9, PERIOD)
    enable = np.where(((time > 20e-9) & (time < 40e-9)) | (time > enable_at), 1.2, 0.0)
    out = burst(time, 27e-9, 0.05)
    first = 5e-9 + PERIOD * np.ceil((enable_at + 40e-9 - 5e-9) / PERIOD) + 2e-9
    count = int((300e-9 - first) // PERIOD) + 1
    steady = [0.05] * (count - len(amplitudes))
    out += burst_train(time, first, PERIOD, list(amplitudes) + steady, SIGMA)
    return time, out, enable, trigger, first


def expected_wake(time, out, enable_at):
    settled = dense_pp(0.05)
    after = time > enable_at
    return time[after][np.argmax(np.abs(out[after]) > 0.25 * settled / 2)] - enable_at


@pytest.mark.parametrize("amplitudes, error", [
    ([0.04, 0.0475], 20.0),
    ([0.0475, 0.04], 20.0),
    ([0.055, 0.045, 0.05], 10.0),
])
def test_wake_time_and_worst_pulse(amplitudes, error):
    time, out, enable, trigger, first = wake_case(amplitudes)
    wake = wake_figures(time, out, enable, trigger)
    assert wake.enable == pytest.approx(100e-9, abs=1e-12)
    assert wake.settled_pp == pytest.approx(dense_pp(0.05), rel=2e-3)
    assert wake.bursts[0].start < first
    assert wake.wake_time == pytest.approx(expected_wake(time, out, 100e-9), abs=3e-12)
    assert wake.pulse_error_pct == pytest.approx(error, abs=0.3)


def test_wake_without_burst_after_enable():
    time, out, enable, trigger, _ = wake_case([])
    out[time > 90e-9] = 0.0
    out += burst(time, 287e-9, 0.05)
    with pytest.raises(WaveformError, match="last whole period is flat"):
        wake_figures(time, out, enable, trigger)

    out = burst(time, 27e-9, 0.05) + burst(time, 267e-9, 0.05) + burst(time, 299.5e-9, 0.05)
    enable = np.where(time > 280e-9, 1.2, 0.0)
    with pytest.raises(WaveformError, match="no burst after the enable edge"):
        wake_figures(time, out, enable, trigger)


# spike

def test_spike_width_peak_and_hold():
    time = time_grid(4e-9, 0.5e-12)
    current = 0.5e-3 + gaussian_spike(time, 1.3e-9, 9.5e-3, 40e-12)
    spike = spike_figures(time, current, 0.8e-9, 3.8e-9)
    assert spike.baseline == pytest.approx(0.5e-3)
    assert spike.fwhm == pytest.approx(40e-12, abs=0.2e-12)
    assert spike.peak == pytest.approx(10e-3, rel=1e-4)
    assert spike.hold == pytest.approx(0.5e-3)


def test_spike_with_held_current():
    time = time_grid(4e-9, 0.5e-12)
    step = 1.5e-3 / (1 + np.exp(-(time - 1.35e-9) / 20e-12))
    current = 0.5e-3 + step + gaussian_spike(time, 1.3e-9, 9.5e-3, 40e-12)
    spike = spike_figures(time, current, 0.8e-9, 3.8e-9)
    assert spike.hold == pytest.approx(2e-3, rel=1e-4)
    assert spike.peak == pytest.approx(0.5e-3 + 9.5e-3 + 1.5e-3 / (1 + np.exp(2.5)), rel=2e-3)
    assert 40e-12 < spike.fwhm < 50e-12


def test_spike_failures():
    time = time_grid(4e-9, 0.5e-12)
    current = 0.5e-3 - gaussian_spike(time, 1.3e-9, 9.5e-3, 40e-12)
    with pytest.raises(WaveformError, match="sign"):
        spike_figures(time, current, 0.8e-9, 3.8e-9)
    with pytest.raises(WaveformError, match="half height"):
        spike_figures(time, 0.5e-3 + gaussian_spike(time, 1.3e-9, 9.5e-3, 40e-12),
                      0.8e-9, 1.3e-9 + 10e-12)
    with pytest.raises(WaveformError, match="data covers"):
        spike_figures(time, current, 2e-9, 5e-9)


# VCE, power, current

@pytest.mark.parametrize("column", [0, 1, 2])
def test_peak_vce_over_every_column(column):
    time = np.linspace(0, 10e-9, 1001)
    data = np.column_stack([0.9 + 0.2 * np.sin(time * 1e9 + shift) for shift in range(3)])
    data[500, column] = 1.45
    assert peak_vce(data) == pytest.approx(1.45)


def test_supply_power_of_square_current():
    time = time_grid(100e-9, 5e-12)
    voltage = np.full_like(time, 1.2)
    current = square(time, 0.0, PERIOD, 0.0, -2e-3, edge=20e-12)
    assert supply_power(time, voltage, current, 20e-9, 100e-9) == pytest.approx(1.2e-3, rel=1e-3)
    assert mean_current(time, current, 20e-9, 100e-9) == pytest.approx(-1e-3, rel=1e-3)
    assert mean_current(time, current, 20e-9, 30e-9) == pytest.approx(-2e-3, rel=2e-3)
    with pytest.raises(WaveformError, match="data covers"):
        supply_power(time, voltage, current, 20e-9, 120e-9)


def test_flat_settled_periods_fail():
    time, out, edges = train([0.05, 0.05, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(WaveformError, match="flat"):
        period_figures(time, out, edges, 4)


# clock widths while enabled

def test_clock_width_needs_a_whole_high_or_low():
    time = time_grid(100e-9, 5e-12)
    clock = square(time, 5e-9, 20e-9)
    assert clock_min_width(time, clock, [(0.0, 100e-9)]) == pytest.approx(10e-9, abs=1e-11)
    with pytest.raises(WaveformError, match="no whole high or low"):
        clock_min_width(time, clock, [(6e-9, 16e-9)])
    with pytest.raises(WaveformError, match="flat"):
        clock_min_width(time, np.zeros_like(time), [(0.0, 100e-9)])


def test_enabled_windows_end_with_the_data():
    time = time_grid(100e-9, 5e-12)
    enable = np.where(((time > 20e-9) & (time < 40e-9)) | (time > 60e-9), 1.2, 0.0)
    windows = enabled_windows(time, enable)
    assert len(windows) == 2
    assert windows[0] == pytest.approx((20e-9, 40e-9), abs=1e-11)
    assert windows[1] == pytest.approx((60e-9, 100e-9), abs=1e-11)
