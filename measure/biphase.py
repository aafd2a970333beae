"""Figures at the balanced port: polarity pattern, p1 and p0, random-data spectrum, strays."""

from dataclasses import dataclass

import numpy as np

from .pulse import BURST_FRACTION, DEFAULT_GAP, FLAT_VOLTS, bursts, peak_to_peak, rising_edges
from .spectrum import FLOOR_DBM
from .waves import WaveformError, clip, require_span

R_DIFF = 100.0
R_CM = 25.0

# A pattern's last period may be cut short by the end of the run
SHORTEST_LAST_PERIOD = 12e-9

STRAY_FRACTION = 0.05


def falling_edges(time, value):
    """Interpolated times where value falls through the middle of its swing."""
    low, high = float(np.min(value)), float(np.max(value))
    return rising_edges(time, -value, -0.5 * (low + high))


def edge_polarity(edges, trig_time, trig, data_time, data):
    """Polarity each rising trigger edge should fire: data at the last falling edge before it.

    Both data and the trigger are read at the middle of their swings. An
    edge with no falling edge before it gets -1.
    """
    low, high = float(np.min(data)), float(np.max(data))
    if not high - low > FLAT_VOLTS:
        raise WaveformError("data is flat, the pattern holds only one polarity")
    level = 0.5 * (low + high)
    falls = falling_edges(trig_time, trig)

    polarity = np.full(len(edges), -1)
    for index, edge in enumerate(edges):
        before = falls[falls < edge]
        if len(before) == 0:
            continue
        sample = before[-1]
        if not data_time[0] <= sample <= data_time[-1]:
            raise WaveformError(f"data does not cover the falling trigger edge at {sample:.6g} s")
        polarity[index] = int(np.interp(sample, data_time, data) > level)
    return polarity


def first_zero(polarity, settled):
    """Index of the first edge that expects polarity 0, which ends the specification's train."""
    zeros = np.flatnonzero(polarity == 0)
    if len(zeros) == 0:
        raise WaveformError("no rising trigger edge expects polarity 0 (data never low at a "
                            "falling edge)")
    end = int(zeros[0])
    ones = int(np.sum(polarity[:end] == 1))
    if ones < settled + 1:
        raise WaveformError(f"{settled} settled periods need {settled + 1} trigger edges "
                            f"expecting polarity 1 before the first expecting 0, found {ones}")
    return end


def settled_pulse(time, value, start, period, step):
    """One period [start, start + period) on a uniform grid of spacing step."""
    count = int(round(period / step))
    if count < 2:
        raise WaveformError(f"settled pulse: step {step:.6g} s leaves fewer than two samples")
    require_span(time, start, start + period, "settled pulse")
    return np.interp(start + np.arange(count) * step, time, value)


def _add_lines(watts, pulse, period, bandwidth, load, scale=1.0):
    """Lines k >= 1 of a train of pulse, each put whole in its band."""
    count = len(pulse)
    coefficients = np.fft.rfft(pulse) / count
    k = np.arange(1, count // 2)
    # A line a hair under a band edge, from the rounding of the period, goes
    # to the band above it, as it would for the exact period.
    band = np.floor(k / period / bandwidth + 1e-3).astype(int)
    inside = band < len(watts)
    np.add.at(watts, band[inside], scale * 2 * np.abs(coefficients[k[inside]]) ** 2 / load)


def random_data_bands(p1, p0, period, step, c1=None, c0=None, bandwidth=1e6, r_diff=R_DIFF,
                      r_cm=R_CM, cm_rejection_db=20.0):
    """Power in each band [n, n + 1) * bandwidth of a train of independent, equiprobable polarities.

    p1 and p0 are one period of the differential pulse of each polarity, from
    the trigger edge, sampled every step; c1 and c0 the common mode. A band
    holds the lines of the mean pulse (p1 + p0) / 2, the continuous part
    2 |Q(f)|^2 / period * bandwidth of q = (p1 - p0) / 2 at the band centre,
    and the lines of the mean common mode into r_cm, cm_rejection_db down.
    Returns the band centres and the band power in dBm.
    """
    p1, p0 = np.asarray(p1, dtype=float), np.asarray(p0, dtype=float)
    if p1.shape != p0.shape or p1.ndim != 1:
        raise WaveformError("random-data bands: p1 and p0 must be equal-length 1-D arrays")
    if (c1 is None) != (c0 is None):
        raise WaveformError("random-data bands: give both c1 and c0, or neither")
    count = len(p1)
    if abs(count * step - period) > 0.5 * step:
        raise WaveformError(f"random-data bands: {count} samples of {step:.6g} s do not "
                            f"span the period {period:.6g} s")
    padded = int(round(1 / (bandwidth * step)))
    if padded < count:
        raise WaveformError("random-data bands: period longer than 1 / bandwidth")
    whole = int(np.floor(0.5 / step / bandwidth))
    if whole < 1:
        raise WaveformError("random-data bands: step too coarse for one whole band")

    watts = np.zeros(whole)
    _add_lines(watts, 0.5 * (p1 + p0), period, bandwidth, r_diff)

    # Continuous part at the band centres: the transform is shifted by half
    # a bin, so bin j of the padded FFT sits at (j + 0.5) * bandwidth.
    half = 0.5 * (p1 - p0)
    shift = np.exp(-1j * np.pi * np.arange(count) / padded)
    spectrum = step * np.fft.fft(half * shift, padded)[:whole]
    watts += 2 * np.abs(spectrum) ** 2 / period * bandwidth / r_diff

    if c1 is not None:
        c1, c0 = np.asarray(c1, dtype=float), np.asarray(c0, dtype=float)
        if c1.shape != p1.shape or c0.shape != p1.shape:
            raise WaveformError("random-data bands: c1 and c0 must match p1 in length")
        _add_lines(watts, 0.5 * (c1 + c0), period, bandwidth, r_cm, 10 ** (-cm_rejection_db / 10))

    centres = (np.arange(whole) + 0.5) * bandwidth
    dbm = 10 * np.log10(np.maximum(watts, 1e-3 * 10 ** (FLOOR_DBM / 10)) / 1e-3)
    return centres, dbm


@dataclass
class Pair:
    """Differential peak-to-peak of each polarity and the worse common-mode ratio."""
    a1: float
    a0: float
    cm_ratio: float

    @property
    def minimum(self):
        return min(self.a1, self.a0)

    @property
    def balance_pct(self):
        return abs(self.a1 - self.a0) / (0.5 * (self.a1 + self.a0)) * 100


def pulse_pair(time, out, outb, start1, start0, period):
    """Peak-to-peak of out - outb over [start1, +period) and [start0, +period)."""
    differential = out - outb
    common = 0.5 * (out + outb)
    a1 = peak_to_peak(time, differential, start1, start1 + period)
    a0 = peak_to_peak(time, differential, start0, start0 + period)
    for name, value in (("polarity 1", a1), ("polarity 0", a0)):
        if not value > FLAT_VOLTS:
            raise WaveformError(f"out - outb is flat in the {name} period")
    ratio = max(peak_to_peak(time, common, start1, start1 + period) / a1,
                peak_to_peak(time, common, start0, start0 + period) / a0)
    return Pair(a1, a0, ratio)


@dataclass
class Judged:
    periods: int
    errors: int


def polarity_errors(time, out, outb, edges, polarity, out_pp, outb_pp, period, gap=DEFAULT_GAP):
    """Missing, double, runt and wrong-side bursts over the periods from edges[0] on.

    Period k runs from edges[k] to the next edge; the last runs to edges[-1]
    + period or the end of the data, and is judged only if that leaves
    SHORTEST_LAST_PERIOD. Each side's burst threshold is 25 % of half its
    settled peak-to-peak, and a burst under half of it is a runt.
    """
    edges = np.asarray(edges, dtype=float)
    bounds = list(edges)
    last_stop = min(edges[-1] + period, time[-1])
    if last_stop - edges[-1] >= SHORTEST_LAST_PERIOD:
        bounds.append(last_stop)
    if len(bounds) < 2:
        raise WaveformError("polarity errors: no period to judge")
    expected = np.asarray(polarity)[:len(bounds) - 1]
    if np.any(expected < 0):
        raise WaveformError("polarity errors: a judged edge has no falling edge before it")

    lead = max(time[0], bounds[0] - period)
    sides = []
    for value, settled in ((out, out_pp), (outb, outb_pp)):
        found = bursts(time, value, BURST_FRACTION * 0.5 * settled, lead, bounds[-1], gap)
        sides.append((found, settled))

    errors = 0
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        for side, (found, settled) in enumerate(sides):
            inside = [burst for burst in found if start <= burst.start < stop]
            fires = (side == 0) == (expected[index] == 1)
            if not fires:
                errors += len(inside)
                continue
            errors += 1 if not inside else len(inside) - 1
            errors += sum(1 for burst in inside if burst.pp < 0.5 * settled)
    return Judged(len(bounds) - 1, errors)


def disabled_windows(time, enable):
    """[fall, next rise] of each low stretch of enable that follows a high; the last may run
    to the end of the data."""
    low, high = float(np.min(enable)), float(np.max(enable))
    if not high - low > FLAT_VOLTS:
        raise WaveformError("enable: flat, it never falls")
    level = 0.5 * (low + high)
    rises = rising_edges(time, enable, level)
    falls = rising_edges(time, -enable, -level)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((float(fall), float(later[0]) if len(later) else float(time[-1])))
    return windows


def stray_pulses(windows, outputs, threshold, lead=10e-9, gap=DEFAULT_GAP):
    """Bursts that start inside a window (fall, rise) of enable low, summed over the outputs.

    outputs holds (time, value) pairs. The rest level is the median over the
    window. The search starts lead before the fall so that a ring running
    across the fall is seen whole, starting before it, and is not counted.
    """
    if not threshold > 0:
        raise WaveformError(f"stray pulses: threshold must be positive, got {threshold:.6g}")
    count = 0
    for fall, rise in windows:
        for time, value in outputs:
            require_span(time, fall, rise, "stray pulses")
            _, quiet = clip(time, value, fall, rise)
            found = bursts(time, value, threshold, max(time[0], fall - lead), rise, gap,
                           baseline=float(np.median(quiet)))
            count += sum(1 for burst in found if burst.start > fall)
    return count
