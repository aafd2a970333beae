"""Time-domain figures: trigger edges, bursts, periods, wake, spike, power."""

from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, clip, require_span, window_mean

DEFAULT_GAP = 1e-9
BURST_FRACTION = 0.25

# A settled period below this peak-to-peak holds no pulse to measure against
FLAT_VOLTS = 1e-6


def rising_edges(time, value, level=None, hysteresis=None):
    """Interpolated times where value rises through level.

    After an edge the signal must drop below level - hysteresis before the
    next edge counts, so ringing within the hysteresis gives one edge. Defaults are
    the middle of the swing and 5 % of the swing.
    """
    low, high = float(np.min(value)), float(np.max(value))
    if level is None:
        level = 0.5 * (low + high)
    if hysteresis is None:
        hysteresis = 0.05 * (high - low)

    index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    armed = np.flatnonzero(value < level - hysteresis)
    edges = []
    last = -1
    for i in index:
        first_armed = np.searchsorted(armed, last, side="right")
        if first_armed < len(armed) and armed[first_armed] <= i:
            fraction = (level - value[i]) / (value[i + 1] - value[i])
            edges.append(time[i] + fraction * (time[i + 1] - time[i]))
            last = i
    return np.array(edges)


def crossings(time, value, level):
    """Interpolated times where value crosses level, either way."""
    above = value >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def enabled_windows(time, enable):
    """[rise, fall] of each high stretch of enable; the last may run to the end of the data."""
    low, high = float(np.min(enable)), float(np.max(enable))
    if not high - low > FLAT_VOLTS:
        raise WaveformError("enable: flat, no enabled stretch")
    level = 0.5 * (low + high)
    rises = rising_edges(time, enable, level)
    falls = rising_edges(time, -enable, -level)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if len(later) else float(time[-1])))
    if not windows:
        raise WaveformError("enable: never rises")
    return windows


def clock_min_width(time, clock, windows):
    """Shortest high or low of a logic clock, between two mid-swing crossings
    that both lie inside one of the windows (start, stop)."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if not high - low > FLAT_VOLTS:
        raise WaveformError("clock: flat, no high or low to measure")
    found = crossings(time, clock, 0.5 * (low + high))
    widths = []
    for start, stop in windows:
        widths += list(np.diff(found[(found > start) & (found < stop)]))
    if not widths:
        raise WaveformError("clock: no whole high or low inside an enabled stretch")
    return float(min(widths))


@dataclass
class Burst:
    start: float
    end: float
    pp: float


def bursts(time, value, threshold, start=None, stop=None, gap=DEFAULT_GAP, baseline=None):
    """Bursts in [start, stop] where |value - baseline| exceeds threshold.

    Samples over the threshold closer than gap belong to one burst. A burst's
    peak-to-peak is taken over the burst widened by gap on both sides and
    clipped to the window. The baseline defaults to the median in the window,
    which is the rest level when pulses fill a small part of it.
    """
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    require_span(time, start, stop, "bursts")
    if not threshold > 0:
        raise WaveformError(f"bursts: threshold must be positive, got {threshold:.6g}")

    t, v = clip(time, value, start, stop)
    if baseline is None:
        baseline = float(np.median(v))
    over = np.flatnonzero(np.abs(v - baseline) > threshold)
    if len(over) == 0:
        return []

    breaks = np.flatnonzero(np.diff(t[over]) >= gap)
    firsts = np.concatenate(([0], breaks + 1))
    lasts = np.concatenate((breaks, [len(over) - 1]))
    found = []
    for first, last in zip(firsts, lasts):
        burst_start, burst_end = t[over[first]], t[over[last]]
        span = (t >= burst_start - gap) & (t <= burst_end + gap)
        found.append(Burst(float(burst_start), float(burst_end),
                           float(np.max(v[span]) - np.min(v[span]))))
    return found


def peak_to_peak(time, value, start, stop):
    require_span(time, start, stop, "peak-to-peak")
    _, v = clip(time, value, start, stop)
    return float(np.max(v) - np.min(v))


@dataclass
class Periods:
    edges: np.ndarray
    pp: np.ndarray
    counts: np.ndarray

    @property
    def amplitude(self):
        return float(np.min(self.pp))

    @property
    def count_error(self):
        return int(np.sum(self.counts != 1))


def settled_edges(edges, settled):
    """The last settled + 1 trigger edges, bounding settled whole periods."""
    if settled < 1:
        raise WaveformError(f"settled periods must be at least 1, got {settled}")
    if len(edges) < settled + 1:
        raise WaveformError(f"{settled} settled periods need {settled + 1} trigger edges, "
                            f"found {len(edges)}")
    return np.asarray(edges[-settled - 1:])


def period_figures(time, value, edges, settled, gap=DEFAULT_GAP):
    """Peak-to-peak and burst count of each of the last settled periods.

    The burst threshold is 25 % of the settled peak, taken as half the
    largest peak-to-peak, so one period with a missing pulse does not lower
    it for the others.
    """
    bounds = settled_edges(edges, settled)
    pp = np.array([peak_to_peak(time, value, a, b) for a, b in zip(bounds[:-1], bounds[1:])])
    if not np.max(pp) > FLAT_VOLTS:
        raise WaveformError("settled periods are flat, no pulse to count")
    threshold = BURST_FRACTION * 0.5 * np.max(pp)

    # Each burst belongs to the period it starts in. The search begins one
    # period early so that a burst running across the first edge is seen
    # whole and left to the period before.
    lead = max(time[0], bounds[0] - (bounds[1] - bounds[0]))
    found = bursts(time, value, threshold, lead, bounds[-1], gap)
    starts = np.array([burst.start for burst in found])
    counts = np.array([int(np.sum((starts >= a) & (starts < b))) if len(starts) else 0
                       for a, b in zip(bounds[:-1], bounds[1:])])
    return Periods(bounds, pp, counts)


@dataclass
class Wake:
    enable: float
    settled_pp: float
    bursts: list

    @property
    def wake_time(self):
        return self.bursts[0].start - self.enable

    @property
    def pulse_error_pct(self):
        return max(abs(burst.pp - self.settled_pp) / self.settled_pp * 100
                   for burst in self.bursts)


def wake_figures(time, out, enable, trigger, gap=DEFAULT_GAP):
    """Wake from the last rising edge of enable to the first burst after it."""
    enable_edges = rising_edges(time, enable)
    if len(enable_edges) == 0:
        raise WaveformError("wake: enable never rises")
    enable_edge = float(enable_edges[-1])

    trigger_edges = rising_edges(time, trigger)
    if len(trigger_edges) < 2:
        raise WaveformError("wake: fewer than two trigger edges, no whole period")
    settled_pp = peak_to_peak(time, out, trigger_edges[-2], trigger_edges[-1])
    if not settled_pp > FLAT_VOLTS:
        raise WaveformError("wake: last whole period is flat")

    threshold = BURST_FRACTION * 0.5 * settled_pp
    found = bursts(time, out, threshold, enable_edge, time[-1], gap)

    # A burst running into the end of the data is cut short, so its
    # peak-to-peak says nothing about the pulse and it is left out.
    found = [burst for burst in found if burst.end < time[-1] - gap]
    if not found:
        raise WaveformError(f"wake: no burst after the enable edge at {enable_edge:.6g} s")
    return Wake(enable_edge, settled_pp, found)


@dataclass
class Spike:
    start: float
    stop: float
    baseline: float
    peak: float
    fwhm: float
    hold: float


def spike_figures(time, current, start, stop):
    """Width and peak of a current spike in [start, stop] and the held end value.

    The baseline is the current at start. The half level lies halfway from
    the baseline to the peak, and the width runs between the interpolated
    crossings on either side of the peak.
    """
    require_span(time, start, stop, "spike")
    t, i = clip(time, current, start, stop)
    baseline = float(i[0])
    top = int(np.argmax(i))
    peak = float(i[top])
    if not peak > baseline:
        raise WaveformError("spike: current never rises above its value at the window "
                            "start (check the sign of the current)")

    half = baseline + 0.5 * (peak - baseline)
    below_before = np.flatnonzero(i[:top] < half)
    below_after = np.flatnonzero(i[top:] < half)
    if len(below_before) == 0 or len(below_after) == 0:
        raise WaveformError("spike: current does not fall below half height on both sides "
                            "of the peak inside the window")
    a = below_before[-1]
    rise = t[a] + (half - i[a]) / (i[a + 1] - i[a]) * (t[a + 1] - t[a])
    b = top + below_after[0]
    fall = t[b - 1] + (half - i[b - 1]) / (i[b] - i[b - 1]) * (t[b] - t[b - 1])
    return Spike(start, stop, baseline, peak, float(fall - rise), float(i[-1]))


def peak_vce(data):
    """Largest value over every column and sample."""
    data = np.asarray(data)
    if data.size == 0:
        raise WaveformError("peak VCE: no samples")
    return float(np.max(data))


def supply_power(time, voltage, current, start, stop):
    """Mean delivered power over [start, stop], source current negative when delivering."""
    return window_mean(time, -voltage * current, start, stop, "supply power")


def supply_plateaus(time, voltage, levels, tolerance=2e-3):
    """[start, stop] of the longest stretch at each supply level, within tolerance volts."""
    spans = {}
    for level in levels:
        near = np.abs(voltage - level) <= tolerance
        if not np.any(near):
            raise WaveformError(f"supply never sits at {level:g} V")
        index = np.flatnonzero(near)
        breaks = np.flatnonzero(np.diff(index) > 1)
        firsts = np.concatenate(([0], breaks + 1))
        lasts = np.concatenate((breaks, [len(index) - 1]))
        longest = int(np.argmax(time[index[lasts]] - time[index[firsts]]))
        spans[level] = (float(time[index[firsts[longest]]]), float(time[index[lasts[longest]]]))
    return spans


def mean_current(time, current, start, stop):
    return window_mean(time, current, start, stop, "mean current")
