"""Line spectrum of a periodic train, mask margins and the shaper pulse spectrum."""

from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, require_span

LOAD_OHMS = 50.0
MIN_POINTS = 2 ** 14

# dBm floor for empty lines, to keep logs finite
FLOOR_DBM = -300.0

UWB_MASK = (-41.3, 3.1e9, 10.6e9)
GPS_MASK = (-75.3, 0.96e9, 1.61e9)


@dataclass
class Lines:
    freq: np.ndarray
    dbm: np.ndarray


def line_spectrum(time, value, start, period, points=MIN_POINTS, load=LOAD_OHMS):
    """Lines k >= 1 of one whole period [start, start + period).

    The period is resampled on a uniform grid with linear interpolation and
    each line's power is that of a sinusoid of amplitude 2|c_k| into load.
    """
    require_span(time, start, start + period, "line spectrum")
    inside = np.count_nonzero((time >= start) & (time < start + period))
    count = max(points, MIN_POINTS, 1 << int(np.ceil(np.log2(max(inside, 2)))))
    grid = start + np.arange(count) * (period / count)
    coefficients = np.fft.rfft(np.interp(grid, time, value)) / count

    k = np.arange(1, count // 2)
    watts = 2 * np.abs(coefficients[k]) ** 2 / load
    dbm = 10 * np.log10(np.maximum(watts, 1e-3 * 10 ** (FLOOR_DBM / 10)) / 1e-3)
    return Lines(k / period, dbm)


def ten_db_edges(freq, level_db):
    """Lowest and highest frequency within 10 dB of the strongest point."""
    level_db = np.asarray(level_db)
    if len(level_db) == 0:
        raise WaveformError("10-dB edges: empty spectrum")
    near = np.flatnonzero(level_db >= np.max(level_db) - 10)
    return float(freq[near[0]]), float(freq[near[-1]])


def mask_margin(lines, limit_dbm, low, high):
    """Smallest limit minus line power over lines in [low, high]."""
    band = (lines.freq >= low) & (lines.freq <= high)
    if not np.any(band):
        raise WaveformError(f"mask margin: no line between {low / 1e9:.6g} GHz "
                            f"and {high / 1e9:.6g} GHz")
    return float(np.min(limit_dbm - lines.dbm[band]))


def density_dbm_per_mhz(time, value, start, stop, step=5e-12, load=LOAD_OHMS, bandwidth=1e6):
    """Power in each whole 1 MHz band of a record [start, stop), in dBm.

    The record is resampled on a uniform grid and each FFT bin above DC is
    taken as a sinusoid of amplitude 2|c_k| into load, as for line_spectrum.
    """
    require_span(time, start, stop, "power density")
    count = int(round((stop - start) / step))
    if count < 2:
        raise WaveformError("power density: record shorter than two samples")
    grid = start + np.arange(count) * step
    coefficients = np.fft.rfft(np.interp(grid, time, value)) / count
    freq = np.arange(len(coefficients)) / (count * step)
    watts = 2 * np.abs(coefficients) ** 2 / load
    watts[0] = 0.0

    band = np.floor(freq / bandwidth).astype(int)
    whole = int(band[-1])
    if whole < 1 or (stop - start) * bandwidth < 5:
        raise WaveformError("power density: record too short for 1 MHz bands")
    power = np.bincount(band, weights=watts)[:whole]
    centres = (np.arange(whole) + 0.5) * bandwidth
    dbm = 10 * np.log10(np.maximum(power, 1e-3 * 10 ** (FLOOR_DBM / 10)) / 1e-3)
    return centres, dbm


def density_margin(freq, dbm, limit_dbm, low, high):
    """Smallest limit minus band power over bands centred in [low, high]."""
    inside = (freq >= low) & (freq <= high)
    if not np.any(inside):
        raise WaveformError(f"density margin: no band between {low / 1e9:.6g} GHz "
                            f"and {high / 1e9:.6g} GHz")
    return float(np.min(limit_dbm - dbm[inside]))


@dataclass
class Shaper:
    inductance: float = 4.9e-9
    capacitance: float = 132e-15
    r_load: float = 18.5
    r_out: float = 50.0

    def system(self):
        # scipy.signal takes about a second to import, so we load it only
        # for the benches that need the shaper
        from scipy import signal

        lc = self.inductance * self.capacitance
        numerator = [self.r_out * lc, self.r_out * self.r_load * self.capacitance, 0.0]
        denominator = [lc, (self.r_out + self.r_load) * self.capacitance, 1.0]
        return signal.lti(numerator, denominator)


def shaped_pulse(time, current, start, stop, shaper=None, step=0.25e-12):
    """Output voltage of the shaper driven by current - current(start) on [start, stop]."""
    shaper = shaper or Shaper()
    require_span(time, start, stop, "shaper")
    count = int(np.ceil((stop - start) / step)) + 1
    grid = np.linspace(start, stop, count)
    drive = np.interp(grid, time, current) - np.interp(start, time, current)
    _, out, _ = shaper.system().output(drive, grid - start)
    return grid, out


def pulse_edges(time, value, resolution=10e6):
    """10-dB edges of the continuous spectrum of one uniformly sampled pulse."""
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise WaveformError("pulse spectrum: samples must be uniform")
    count = 1 << int(np.ceil(np.log2(max(len(value), 1 / (step * resolution)))))
    magnitude = np.abs(np.fft.rfft(value, count))
    if not np.max(magnitude) > 0:
        raise WaveformError("pulse spectrum: pulse is zero")
    freq = np.fft.rfftfreq(count, step)
    return ten_db_edges(freq, 20 * np.log10(np.maximum(magnitude, 1e-300)))
