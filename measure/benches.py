"""Figures of each bench, computed from the files the deck wrote."""

from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .biphase import (R_DIFF, STRAY_FRACTION, disabled_windows, edge_polarity, first_zero,
                      polarity_errors, pulse_pair, random_data_bands, settled_pulse, stray_pulses)
from .pulse import (FLAT_VOLTS, clock_min_width, enabled_windows, mean_current, peak_to_peak,
                    peak_vce, period_figures, rising_edges, settled_edges, spike_figures,
                    supply_plateaus, supply_power, wake_figures)
from .spectrum import (GPS_MASK, UWB_MASK, Shaper, density_margin, line_spectrum, mask_margin,
                       pulse_edges, shaped_pulse, ten_db_edges)
from .waves import WaveformError, read_wrdata, require_span, window_mean


@contextmanager
def _about(label):
    try:
        yield
    except WaveformError as error:
        raise WaveformError(f"{label}: {error}") from None


def _trigger_edges(trig):
    with _about(trig.path):
        return rising_edges(trig.time, trig.column(0))


def _train_figures(out, trig, edges, settled):
    """Amplitude, band and masks of the settled train ending at edges[-1], and its periods."""
    with _about(trig.path):
        settled_edges(edges, settled)
    with _about(out.path):
        periods = period_figures(out.time, out.column(0), edges, settled)
        start, stop = periods.edges[-2], periods.edges[-1]
        lines = line_spectrum(out.time, out.column(0), start, stop - start)
        low, high = ten_db_edges(lines.freq, lines.dbm)
        uwb = mask_margin(lines, *UWB_MASK)
        gps = mask_margin(lines, *GPS_MASK)

    amplitude_mv = periods.amplitude * 1e3
    return periods, {
        "amp_pp_mv": amplitude_mv,
        "bw10_ghz": (high - low) / 1e9,
        "f10_low_ghz": low / 1e9,
        "f10_high_ghz": high / 1e9,
        "mask_margin_db": uwb,
        "gps_margin_db": gps,
        "count_error": periods.count_error,
    }


def _on_grid(wave, other):
    """other's first column on wave's time points; both must span the same run."""
    with _about(other.path):
        require_span(other.time, wave.time[0], wave.time[-1], f"the span of {wave.path}")
    return np.interp(wave.time, other.time, other.column(0))


def train_bench(folder, settled=4):
    """The specification's figures at out over the settled train at data 1, from out, trig and data.

    It reads no more than the periods up to the first edge that expects
    polarity 0, so it serves a pulse bench stopped just after that edge.
    """
    folder = Path(folder)
    out = read_wrdata(folder / "out.txt", 1)
    trig = read_wrdata(folder / "trig.txt", 1)
    data = read_wrdata(folder / "data.txt", 1)
    edges = _trigger_edges(trig)
    with _about(f"{trig.path} and {data.path}"):
        polarity = edge_polarity(edges, trig.time, trig.column(0), data.time, data.column(0))
        end = first_zero(polarity, settled)
    return _train_figures(out, trig, edges[:end + 1], settled)[1]


def pulse_bench(folder, settled=4, amp_min_mv=70.0):
    folder = Path(folder)
    out = read_wrdata(folder / "out.txt", 1)
    outb = read_wrdata(folder / "outb.txt", 1)
    trig = read_wrdata(folder / "trig.txt", 1)
    data = read_wrdata(folder / "data.txt", 1)
    supply = read_wrdata(folder / "supply.txt", 2)
    vce = read_wrdata(folder / "vce.txt", 1)

    # The specification's train is the settled periods ending at the first
    # edge that expects polarity 0, so every period in it fired side A.
    edges = _trigger_edges(trig)
    with _about(f"{trig.path} and {data.path}"):
        polarity = edge_polarity(edges, trig.time, trig.column(0), data.time, data.column(0))
        end = first_zero(polarity, settled)
    periods, figures = _train_figures(out, trig, edges[:end + 1], settled)
    with _about(supply.path):
        power = supply_power(supply.time, supply.column(0), supply.column(1),
                             periods.edges[0], periods.edges[-1])

    balanced = _balanced_figures(out, outb, edges, polarity, end, settled, periods)
    return {
        "amp_pp_mv": figures["amp_pp_mv"],
        "amp_ok": int(figures["amp_pp_mv"] >= amp_min_mv),
        "bw10_ghz": figures["bw10_ghz"],
        "f10_low_ghz": figures["f10_low_ghz"],
        "f10_high_ghz": figures["f10_high_ghz"],
        "mask_margin_db": figures["mask_margin_db"],
        "gps_margin_db": figures["gps_margin_db"],
        "vce_peak_v": peak_vce(vce.data),
        "count_error": figures["count_error"],
        "power_mw": power * 1e3,
        "energy_pj": power / repetition_rate(periods.edges) * 1e12,
        **balanced,
    }


# Samples per period of p1 and p0 for the random-data spectrum
PULSE_POINTS = 2 ** 14


def _balanced_figures(out, outb, edges, polarity, end, settled, periods):
    """Figures at the balanced port: amplitudes, balance, common mode, spectra, polarity."""
    period = 1 / repetition_rate(periods.edges)
    start1 = periods.edges[-2]
    pairs = np.flatnonzero((polarity[1:] == 0) & (polarity[:-1] == 0)) + 1
    if len(pairs) == 0:
        raise WaveformError(f"{out.path}: no period expecting polarity 0 after another 0, "
                            "so no settled p0")
    start0 = edges[pairs[0]]

    time, value = out.time, out.column(0)
    other = _on_grid(out, outb)
    label = f"{out.path} - {outb.path}"
    with _about(label):
        pair = pulse_pair(time, value, other, start1, start0, period)
        differential, common = value - other, 0.5 * (value + other)
        lines = line_spectrum(time, differential, start1, period, load=R_DIFF)
        unmodulated = mask_margin(lines, *UWB_MASK)

        step = period / PULSE_POINTS
        pulses = [settled_pulse(time, wave, start, period, step)
                  for wave in (differential, common) for start in (start1, start0)]
        freq, dbm = random_data_bands(pulses[0], pulses[1], period, step, pulses[2], pulses[3])
        random_data = density_margin(freq, dbm, *UWB_MASK)

    first = end - settled
    with _about(outb.path):
        outb_pp = peak_to_peak(outb.time, outb.column(0), start0, start0 + period)
        if not outb_pp > FLAT_VOLTS:
            raise WaveformError("flat in the settled polarity 0 period")
    with _about(label):
        judged = polarity_errors(time, value, other, edges[first:], polarity[first:],
                                 float(np.max(periods.pp)), outb_pp, period)

    return {
        "diff_amp_min_mv": pair.minimum * 1e3,
        "diff_amp_1_mv": pair.a1 * 1e3,
        "diff_amp_0_mv": pair.a0 * 1e3,
        "balance_pct": pair.balance_pct,
        "cm_ratio_db": 20 * np.log10(pair.cm_ratio),
        "unmod_diff_margin_db": unmodulated,
        "bpsk_margin_db": random_data,
        "bpsk_gain_db": random_data - unmodulated,
        "polarity_errors": judged.errors,
        "pattern_periods": judged.periods,
    }


def repetition_rate(edges):
    """Mean trigger rate over the given rising edges."""
    edges = np.asarray(edges)
    if len(edges) < 2:
        raise WaveformError("repetition rate: fewer than two trigger edges")
    return (len(edges) - 1) / float(edges[-1] - edges[0])


def supply_bench(folder, levels=(1.2, 1.275, 1.35), reference=1.275):
    """Amplitude of the last whole period on each vcc plateau, and its spread about the reference."""
    folder = Path(folder)
    out = read_wrdata(folder / "out.txt", 1)
    trig = read_wrdata(folder / "trig.txt", 1)
    supply = read_wrdata(folder / "supply.txt", 1)
    with _about(trig.path):
        edges = rising_edges(trig.time, trig.column(0))
    with _about(supply.path):
        spans = supply_plateaus(supply.time, supply.column(0), levels)

    amplitude = {}
    for level, (start, stop) in spans.items():
        inside = edges[(edges >= start) & (edges <= stop)]
        with _about(f"{out.path} (vcc {level:g} V)"):
            if len(inside) < 2:
                raise WaveformError(f"no whole trigger period on the {level:g} V plateau")
            amplitude[level] = peak_to_peak(out.time, out.column(0), inside[-2], inside[-1])
            if not amplitude[level] > FLAT_VOLTS:
                raise WaveformError(f"flat period on the {level:g} V plateau")

    middle = amplitude[reference]
    spread = max(abs(value - middle) / middle * 100 for level, value in amplitude.items()
                 if level != reference)
    figures = {f"amp_{str(level).replace('.', 'v')}_mv": value * 1e3 for level, value in amplitude.items()}
    figures["amp_spread_pct"] = spread
    return figures


def model_pulse_bench(folder, settled=4):
    """The pulse bench's train figures for the model, single-ended with data at 1: the last
    settled periods of out.txt, with no supply, VCE, outb or data to read."""
    folder = Path(folder)
    out = read_wrdata(folder / "out.txt", 1)
    trig = read_wrdata(folder / "trig.txt", 1)
    return _train_figures(out, trig, _trigger_edges(trig), settled)[1]


def wake_bench(folder, split_ns, tail_ns=None):
    """Two wake cases in one run, code 3 before split_ns and code 1 from it to tail_ns (or the
    end), and the pulses that start at either output while en is low."""
    folder = Path(folder)
    wave = read_wrdata(folder / "wake.txt", 3)
    outb = read_wrdata(folder / "outb.txt", 1)
    vce = read_wrdata(folder / "vce.txt", 1)
    clock = read_wrdata(folder / "sq.txt", 1)
    split = split_ns * 1e-9
    if not wave.time[0] < split < wave.time[-1]:
        raise WaveformError(f"{wave.path}: split at {split_ns:g} ns is outside the run")
    segments = {"c3": wave.time < split, "c1": wave.time >= split}
    if tail_ns is not None:
        tail = tail_ns * 1e-9
        if not split < tail < wave.time[-1]:
            raise WaveformError(f"{wave.path}: tail at {tail_ns:g} ns is not between the split "
                                "and the end of the run")
        segments["c1"] &= wave.time < tail

    cases = {}
    for case, inside in segments.items():
        with _about(f"{wave.path} ({case})"):
            cases[case] = wake_figures(wave.time[inside], wave.column(0)[inside],
                                       wave.column(1)[inside], wave.column(2)[inside])

    with _about(wave.path):
        windows = enabled_windows(wave.time, wave.column(1))
        low_windows = disabled_windows(wave.time, wave.column(1))
    with _about(clock.path):
        clock_min = clock_min_width(clock.time, clock.column(0), windows)
    threshold = STRAY_FRACTION * max(figures.settled_pp for figures in cases.values())
    with _about(f"{wave.path} and {outb.path}"):
        strays = stray_pulses(low_windows, [(wave.time, wave.column(0)),
                                            (outb.time, outb.column(0))], threshold)

    wake_ns = {case: figures.wake_time * 1e9 for case, figures in cases.items()}
    error_pct = {case: figures.pulse_error_pct for case, figures in cases.items()}
    return {
        "wake_ns": max(wake_ns.values()),
        "pulse_error_pct": max(error_pct.values()),
        "wake_c3_ns": wake_ns["c3"],
        "wake_c1_ns": wake_ns["c1"],
        "pulse_error_c3_pct": error_pct["c3"],
        "pulse_error_c1_pct": error_pct["c1"],
        "vce_peak_v": peak_vce(vce.data),
        "clock_min_ns": clock_min * 1e9,
        "stray_pulses": strays,
    }


# The first burst leaves within this time of the edge that fired it
FIRING_WINDOW = 2e-9


def firing_edge(edges, enable, start, label):
    """1-based count of the edges after enable up to the one nearest start."""
    after = edges[edges > enable]
    if len(after) == 0:
        raise WaveformError(f"no rising edge of {label} after the enable edge")
    nearest = int(np.argmin(np.abs(after - start)))
    if abs(after[nearest] - start) > FIRING_WINDOW:
        raise WaveformError(f"the first burst at {start * 1e9:.3f} ns is more than "
                            f"{FIRING_WINDOW * 1e9:g} ns from every rising edge of {label}")
    return nearest + 1


def wake_phase_bench(folder):
    """One wake: its time, pulse error and the trigger and clock edges it fired on."""
    folder = Path(folder)
    wave = read_wrdata(folder / "wake.txt", 3)
    clock = read_wrdata(folder / "sq.txt", 1)

    with _about(wave.path):
        wake = wake_figures(wave.time, wave.column(0), wave.column(1), wave.column(2))
        start = wake.bursts[0].start
        trigger_edges = rising_edges(wave.time, wave.column(2))
        first_edge = firing_edge(trigger_edges, wake.enable, start, "trig")
    with _about(clock.path):
        clock_edges = rising_edges(clock.time, clock.column(0))
        first_clock_edge = firing_edge(clock_edges, wake.enable, start, "sq_cmos")
        clock_min = clock_min_width(clock.time, clock.column(0), [(wake.enable, clock.time[-1])])

    return {
        "wake_ns": wake.wake_time * 1e9,
        "pulse_error_pct": wake.pulse_error_pct,
        "first_edge": first_edge,
        "first_clock_edge": first_clock_edge,
        "clock_min_ns": clock_min * 1e9,
    }


def sleep_bench(folder, window_ns=40.0):
    wave = read_wrdata(Path(folder) / "sleep.txt", 2)
    stop = wave.time[-1]
    start = stop - window_ns * 1e-9
    with _about(wave.path):
        require_span(wave.time, start, stop, f"last {window_ns:g} ns")
        macro = -mean_current(wave.time, wave.column(0), start, stop)
        logic = -mean_current(wave.time, wave.column(1), start, stop)
    return {
        "idd_ua": (macro + logic) * 1e6,
        "logic_leak_ua": logic * 1e6,
        "macro_idd_ua": macro * 1e6,
    }


def sine_bench(folder, settled=4):
    folder = Path(folder)
    out = read_wrdata(folder / "out.txt", 1)
    trig = read_wrdata(folder / "trig.txt", 1)

    # The sine's mean over the whole run is pulled by the start-up
    # transient, so we find the edges once with it and then again with the
    # mean over the settled periods alone.
    with _about(trig.path):
        sine = trig.column(0)
        level = window_mean(trig.time, sine, trig.time[0], trig.time[-1])
        bounds = settled_edges(rising_edges(trig.time, sine, level), settled)
        level = window_mean(trig.time, sine, bounds[0], bounds[-1])
        edges = rising_edges(trig.time, sine, level)
        settled_edges(edges, settled)
    with _about(out.path):
        bounds = settled_edges(edges, settled)
        pp = [peak_to_peak(out.time, out.column(0), a, b) for a, b in zip(bounds[:-1], bounds[1:])]
        # A sine too small to fire the trigger leaves out flat, which is a
        # result here: every settled period then counts as missing its pulse.
        if max(pp) <= FLAT_VOLTS:
            return {"amp_pp_mv": min(pp) * 1e3, "count_error": settled}
        periods = period_figures(out.time, out.column(0), edges, settled)
    return {
        "amp_pp_mv": periods.amplitude * 1e3,
        "count_error": periods.count_error,
    }


def _side_spike(path, window_ns):
    """The spike of one side's output device from its current and its marker."""
    wave = read_wrdata(path, 2)
    with _about(wave.path):
        steps = rising_edges(wave.time, wave.column(1))
        if len(steps) == 0:
            raise WaveformError("marker never rises through its midpoint")
        start = steps[0] - 0.2e-9
        stop = start + window_ns * 1e-9
        return wave, start, stop, spike_figures(wave.time, wave.column(0), start, stop)


def spike_bench(folder, window_ns=3.0, shaper=None, side_b=False):
    """A side's spike and its band through the shaper, and with side_b side B's peak against it.

    spike.txt holds side A's collector current and the marker of its edge,
    spike_b.txt, which side_b requires, the same for side B at a later edge.
    """
    folder = Path(folder)
    wave, start, stop, spike = _side_spike(folder / "spike.txt", window_ns)
    with _about(wave.path):
        grid, out = shaped_pulse(wave.time, wave.column(0), start, stop, shaper or Shaper())
        low, high = pulse_edges(grid, out)
    figures = {
        "spike_fwhm_ps": spike.fwhm * 1e12,
        "spike_peak_ma": spike.peak * 1e3,
        "spike_hold_ma": spike.hold * 1e3,
        "f10_low_ghz": low / 1e9,
        "f10_high_ghz": high / 1e9,
    }
    if side_b:
        other = _side_spike(folder / "spike_b.txt", window_ns)[3]
        figures["spike_peak_b_ma"] = other.peak * 1e3
        figures["spike_balance_pct"] = abs(spike.peak - other.peak) / (0.5 * (spike.peak + other.peak)) * 100
    return figures
