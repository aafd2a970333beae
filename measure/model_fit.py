"""Model parameters from block waveforms: the shaper's ring and the coil's loss."""

from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, clip, require_span

LOAD_OHMS = 50.0

# The model's spike is u^2 exp(-u) / 2 with u = t / tau: three equal poles
# and a differentiator. Its FWHM is 3.3947 tau and its peak 2 exp(-2).
FWHM_PER_TAU = 3.3947
SPIKE_TOP = 2 * np.exp(-2)


def model_spike(time, fwhm):
    """The model's spike of unit height starting at time zero."""
    u = np.maximum(np.asarray(time), 0.0) / (fwhm / FWHM_PER_TAU)
    return u * u * np.exp(-u) / 2 / SPIKE_TOP


@dataclass
class Ring:
    freq: float      # Hz, damped
    decay: float     # 1/s, envelope exp(-decay t)

    @property
    def q(self):
        omega = 2 * np.pi * self.freq
        return np.hypot(omega, self.decay) / (2 * self.decay)


def ring_figures(time, value, start, stop, cycles=3):
    """Damped frequency and decay rate of a free ring in [start, stop].

    The frequency comes from the zero crossings that span the first whole
    cycles, the decay from a straight-line fit of the log of each half
    cycle's extremum against its time.
    """
    require_span(time, start, stop, "ring")
    t, v = clip(time, value, start, stop)
    sign = np.signbit(v)
    index = np.flatnonzero(sign[:-1] != sign[1:])
    crossings = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    if len(crossings) < 2 * cycles + 1:
        raise WaveformError(f"ring: {len(crossings)} zero crossings, {2 * cycles + 1} needed")
    freq = cycles / (crossings[2 * cycles] - crossings[0])

    peaks = []
    for a, b in zip(crossings[:2 * cycles], crossings[1:2 * cycles + 1]):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 3:
            raise WaveformError("ring: too few samples in a half cycle")
        k = np.argmax(np.abs(v[inside]))
        peaks.append((t[inside][k], abs(v[inside][k])))
    times, heights = np.array(peaks).T
    if np.any(heights <= 0):
        raise WaveformError("ring: a half cycle has no extremum")
    slope = np.polyfit(times, np.log(heights), 1)[0]
    if not slope < 0:
        raise WaveformError("ring: the envelope does not decay")
    return Ring(float(freq), float(-slope))


def shaper_poles(l_coil, r_coil, c_series, c_node, r_tap, c_tap, r_load=LOAD_OHMS):
    """Natural frequencies of the collector node: coil to the tap, which is
    r_tap to the supply with c_tap to ground, node capacitance to ground, and
    the series capacitor into the load.

    The node's admittance is Dc/Nc + s c_node + s c_series/(1 + s c_series r_load)
    with Nc/Dc = r_coil + s l_coil + r_tap/(1 + s r_tap c_tap), so its
    numerator over Nc (1 + s c_series r_load) vanishes at the poles.
    """
    tap = [r_tap * c_tap, 1.0]
    coil = np.polyadd(np.polymul([l_coil, r_coil], tap), [r_tap])
    load = [c_series * r_load, 1.0]
    numerator = np.polyadd(np.polyadd(np.polymul(tap, load),
                                      np.polymul([c_node, 0.0], np.polymul(coil, load))),
                           np.polymul([c_series, 0.0], coil))
    return np.roots(numerator)


def ring_pole(poles):
    """The complex pole in the upper half plane."""
    upper = [p for p in poles if p.imag > 0]
    if len(upper) != 1:
        raise WaveformError(f"shaper: {len(upper)} complex pole pairs, one expected")
    return upper[0]


@dataclass
class ShaperFit:
    c_series: float
    r_coil: float


def fit_shaper(ring, l_coil, c_node, r_tap, c_tap, r_load=LOAD_OHMS, guess=(132e-15, 18.5)):
    """Series capacitance and coil loss that put the ring pole at the measured one.

    The capacitor moves with the corner and the coil's loss stands for every
    loss of the tank, so these two are fitted; the coil, the node's own
    capacitance and the tap's feed are held.
    """
    from scipy.optimize import least_squares

    target = complex(-ring.decay, 2 * np.pi * ring.freq)
    scale = np.array([1e-15, 1.0])

    def error(x):
        c_series, r_coil = x * scale
        try:
            pole = ring_pole(shaper_poles(l_coil, r_coil, c_series, c_node, r_tap, c_tap, r_load))
        except WaveformError:
            return [1e3, 1e3]
        return [(pole.real - target.real) / abs(target), (pole.imag - target.imag) / abs(target)]

    found = least_squares(error, np.array(guess) / scale,
                          bounds=([1.0, 0.0], [1000.0, 1000.0]), xtol=1e-12, ftol=1e-12)
    if not found.success or np.max(np.abs(found.fun)) > 1e-4:
        raise WaveformError(f"shaper fit: no series capacitance and coil loss give a ring at "
                            f"{ring.freq / 1e9:.4g} GHz with decay {ring.decay:.4g}/s")
    c_series, r_coil = found.x * scale
    return ShaperFit(float(c_series), float(r_coil))


def shaper_out(time, current, l_coil, r_coil, c_series, c_node, r_tap, c_tap, r_load=LOAD_OHMS,
               record=40e-9):
    """Load voltage of the shaper network for a current pulled from the collector node.

    time must be uniform. The drive is padded with zeros to record, long
    enough for the ring to die, so the transform does not wrap round.
    """
    time = np.asarray(time)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise WaveformError("shaper response: samples must be uniform")
    count = max(len(time), int(np.ceil(record / step)))
    freq = np.fft.rfftfreq(count, step)
    s = 2j * np.pi * freq
    s[0] = 1e-9j
    tap = r_tap / (1 + s * r_tap * c_tap)
    load = s * c_series / (1 + s * c_series * r_load)
    node = -np.fft.rfft(current, count) / (s * c_node + 1 / (r_coil + s * l_coil + tap) + load)
    return np.fft.irfft(node * load * r_load, count)[:len(time)]


@dataclass
class NodeFit:
    c_node: float
    shaper: ShaperFit


def fit_node(ring, fwhm, peak, target_pp, l_coil, r_tap, c_tap, r_load=LOAD_OHMS,
             low=1e-15, high=120e-15, step=0.25e-12, length=4e-9):
    """Node capacitance whose shaper, refitted to the ring, gives the model's spike target_pp at the load.

    The ring fixes two of the shaper's elements for any node capacitance, and
    the output's size for the measured spike fixes the third.
    """
    from scipy.optimize import brentq

    time = np.arange(int(round(length / step))) * step
    drive = peak * model_spike(time, fwhm)

    def excess(c_node):
        shaper = fit_shaper(ring, l_coil, c_node, r_tap, c_tap, r_load)
        out = shaper_out(time, drive, l_coil, shaper.r_coil, shaper.c_series, c_node, r_tap, c_tap, r_load)
        return float(np.max(out) - np.min(out)) - target_pp

    # Low node capacitances can leave no positive loss for a high-Q ring, so
    # the root is bracketed on a grid of the capacitances that fit.
    grid = np.linspace(low, high, 120)
    found = []
    for c_node in grid:
        try:
            found.append((c_node, excess(c_node)))
        except WaveformError:
            continue
    pairs = [(a, b) for a, b in zip(found[:-1], found[1:]) if a[1] * b[1] <= 0]
    if not pairs:
        raise WaveformError(f"node fit: no node capacitance from {low * 1e15:g} to {high * 1e15:g} fF gives "
                            f"{target_pp * 1e3:.4g} mV for a {fwhm * 1e12:.4g} ps spike of {peak * 1e3:.4g} mA")
    (left, _), (right, _) = pairs[0]
    c_node = brentq(excess, left, right, xtol=1e-18) if left != right else left
    return NodeFit(float(c_node), fit_shaper(ring, l_coil, c_node, r_tap, c_tap, r_load))

