"""Synthetic waveforms with known figures, for the tests and for trying the benches."""

import numpy as np


def time_grid(stop, step=1e-12, jitter=0.3):
    """Grid from 0 to stop whose steps alternate between step*(1 -/+ jitter), like a simulator's."""
    pair = np.array([1 - jitter, 1 + jitter]) * step
    count = int(np.ceil(stop / step)) + 2
    time = np.concatenate(([0.0], np.cumsum(np.resize(pair, count))))
    time = time[time < stop]
    return np.append(time, stop)


def burst(time, center, amplitude, sigma=0.15e-9, carrier=6e9):
    """Gaussian-enveloped cosine burst."""
    offset = time - center
    return amplitude * np.cos(2 * np.pi * carrier * offset) * np.exp(-0.5 * (offset / sigma) ** 2)


def burst_train(time, first, period, amplitudes, sigma=0.15e-9, carrier=6e9):
    value = np.zeros_like(time)
    for index, amplitude in enumerate(amplitudes):
        center = first + index * period
        near = np.abs(time - center) < 12 * sigma
        value[near] += burst(time[near], center, amplitude, sigma, carrier)
    return value


def burst_line_dbm(freq, amplitude, period, sigma=0.15e-9, carrier=6e9, load=50.0):
    """Line power in dBm of a train of bursts, one per period, into load."""
    envelope = sigma * np.sqrt(2 * np.pi)
    spectrum = 0.5 * amplitude * envelope * (
        np.exp(-2 * (np.pi * sigma * (freq - carrier)) ** 2)
        + np.exp(-2 * (np.pi * sigma * (freq + carrier)) ** 2))
    watts = 2 * (spectrum / period) ** 2 / load
    return 10 * np.log10(np.maximum(watts, 1e-300) / 1e-3)


def square(time, first, period, low=0.0, high=1.2, edge=50e-12):
    """Trapezoid wave rising through its middle at first + n*period, 50 % duty."""
    phase = np.mod(time - first + 0.5 * edge, period)
    half = 0.5 * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - half) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def data_pattern(time, first, period, bits, change, low=0.0, high=1.2):
    """Data pin holding bits[k] from first + (k - 1) * period + change to one period later,
    so the falling trigger edge ahead of the rising edge first + k * period reads bits[k]."""
    index = np.floor((time - first - change) / period).astype(int) + 1
    levels = np.where(np.asarray(bits) > 0, high, low)
    return levels[np.clip(index, 0, len(bits) - 1)]


def gaussian_spike(time, center, peak, fwhm):
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    return peak * np.exp(-0.5 * ((time - center) / sigma) ** 2)


def write_wrdata(path, time, *columns, names=None):
    """Write columns as wrdata does with wr_singlescale and wr_vecnames."""
    names = names or [f"v{index}" for index in range(1, len(columns) + 1)]
    table = np.column_stack([time, *columns])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in ["time", *names]) + "\n")
        np.savetxt(stream, table, fmt="% .8e", delimiter=" ")
