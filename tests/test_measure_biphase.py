import re

import numpy as np
import pytest

from measure.__main__ import main
from measure.biphase import (disabled_windows, edge_polarity, polarity_errors, random_data_bands,
                             settled_pulse, stray_pulses)
from measure.spectrum import (UWB_MASK, density_dbm_per_mhz, density_margin, line_spectrum,
                              mask_margin)
from measure.synthetic import (burst, burst_line_dbm, burst_train, data_pattern, square, time_grid,
                               write_wrdata)
from measure.waves import WaveformError

PERIOD = 20e-9
EDGE = 2.125e-9
DELAY = 1.5e-9
BAND = 1e6
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Edges 0 and 1 are blanked by the wake, so the first pulse leaves at edge 2
# (42 ns), and with two settled periods the train is edges 2 to 4.
BITS = [1, 1, 1, 1, 0, 0, 1]
FIRST_FIRED = 2


def unit_pp():
    offset = np.linspace(-2e-9, 2e-9, 400001)
    value = burst(offset, 0.0, 1.0)
    return value.max() - value.min()


def line_watts(freq, amplitude, load):
    """Line power of a train of one burst of the given amplitude a period."""
    return 1e-3 * 10 ** (burst_line_dbm(freq, amplitude, PERIOD, load=load) / 10)


def expected_bands(centres, p1, p0, c1=None, c0=None):
    """Band power in watts for pulses that are multiples of one burst: p1 * g, p0 * g and so on."""
    mean, half = 0.5 * (p1 + p0), 0.5 * (p1 - p0)
    watts = line_watts(centres, half, 100.0) * PERIOD * BAND
    lines = np.round(centres / BAND - 0.5).astype(int)
    holds_line = (lines % 50 == 0) & (lines > 0)
    freq = lines[holds_line] * BAND
    watts[holds_line] += line_watts(freq, mean, 100.0)
    if c1 is not None:
        watts[holds_line] += 0.01 * line_watts(freq, 0.5 * (c1 + c0), 25.0)
    return watts


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def uwb_margin(centres, watts):
    inside = (centres >= UWB_MASK[1]) & (centres <= UWB_MASK[2])
    return float(np.min(UWB_MASK[0] - dbm(watts[inside])))


# random-data spectrum in closed form

def uniform_pulses(amplitudes, step):
    time = np.arange(int(round(PERIOD / step))) * step
    return [burst(time, DELAY, amplitude) for amplitude in amplitudes]


@pytest.mark.parametrize("p1, p0", [(0.05, -0.04), (0.04, -0.05), (0.05, -0.05), (0.05, 0.01)])
def test_random_data_bands_match_closed_form(p1, p0):
    step = PERIOD / 2 ** 14
    pulses = uniform_pulses([p1, p0], step)
    centres, found = random_data_bands(*pulses, PERIOD, step)
    assert centres[0] == pytest.approx(0.5e6)
    assert np.allclose(np.diff(centres), BAND)
    assert centres[-1] < 0.5 / step

    inside = (centres > 2e9) & (centres < 11e9)
    expected = dbm(expected_bands(centres[inside], p1, p0))
    strong = expected > expected.max() - 40
    assert np.max(np.abs(found[inside][strong] - expected[strong])) < 0.01
    assert density_margin(centres, found, *UWB_MASK) == pytest.approx(
        uwb_margin(centres[inside], expected_bands(centres[inside], p1, p0)), abs=0.01)


@pytest.mark.parametrize("c1, c0", [(0.03, 0.02), (0.02, 0.03), (0.03, -0.01)])
def test_common_mode_lines_twenty_db_down_into_25_ohm(c1, c0):
    step = PERIOD / 2 ** 14
    p1, p0, cm1, cm0 = uniform_pulses([0.05, -0.05, c1, c0], step)
    centres, found = random_data_bands(p1, p0, PERIOD, step, cm1, cm0)
    inside = (centres > 2e9) & (centres < 11e9)
    expected = dbm(expected_bands(centres[inside], 0.05, -0.05, c1, c0))
    strong = expected > expected.max() - 40
    assert np.max(np.abs(found[inside][strong] - expected[strong])) < 0.01

    _, weaker = random_data_bands(p1, p0, PERIOD, step, cm1, cm0, cm_rejection_db=30.0)
    assert np.all(weaker <= found + 1e-9)


def test_balanced_pair_gains_the_line_spacing():
    step = PERIOD / 2 ** 14
    p1, p0 = uniform_pulses([0.05, -0.05], step)
    centres, found = random_data_bands(p1, p0, PERIOD, step)
    lines = line_spectrum(np.arange(len(p1) + 1) * step, np.append(p1, p1[0]), 0.0, PERIOD,
                          load=100.0)
    gain = density_margin(centres, found, *UWB_MASK) - mask_margin(lines, *UWB_MASK)
    assert gain == pytest.approx(10 * np.log10(1 / (PERIOD * BAND)), abs=0.01)


def test_random_data_bands_agree_with_a_long_record():
    """A record of 1000 periods, half of each polarity in random order, read with the
    1 MHz band density that the model's long records use."""
    step = 5e-12
    p1, p0 = uniform_pulses([0.05, -0.03], step)
    bits = np.random.default_rng(13).permutation(np.arange(1000) % 2)
    record = np.where(bits[:, None] == 1, p1, p0).ravel()
    time = np.arange(len(record)) * step
    centres, measured = density_dbm_per_mhz(time, record, 0.0, time[-1] + step / 2, step,
                                            load=100.0)
    found_centres, found = random_data_bands(p1, p0, PERIOD, step)
    whole = min(len(centres), len(found))
    assert np.allclose(centres[:whole], found_centres[:whole])

    inside = (centres[:whole] >= UWB_MASK[1]) & (centres[:whole] <= UWB_MASK[2])
    holds_line = np.round(centres[:whole] / BAND - 0.5).astype(int) % 50 == 0
    ratio = 10 ** ((measured[:whole] - found[:whole]) / 10)
    for bands in (inside & holds_line, inside & ~holds_line):
        assert 10 * np.log10(np.mean(ratio[bands])) == pytest.approx(0.0, abs=0.1)


def test_random_data_bands_check_their_inputs():
    step = PERIOD / 2 ** 14
    p1, p0 = uniform_pulses([0.05, -0.05], step)
    with pytest.raises(WaveformError, match="equal-length"):
        random_data_bands(p1, p0[:-1], PERIOD, step)
    with pytest.raises(WaveformError, match="do not span"):
        random_data_bands(p1, p0, 1.1 * PERIOD, step)
    with pytest.raises(WaveformError, match="both c1 and c0"):
        random_data_bands(p1, p0, PERIOD, step, c1=p1)
    with pytest.raises(WaveformError, match="longer than 1 / bandwidth"):
        random_data_bands(p1, p0, PERIOD, step, bandwidth=100e6)


def test_settled_pulse_resamples_one_period():
    time = time_grid(60e-9, 2e-12)
    value = burst(time, 25e-9, 0.05)
    pulse = settled_pulse(time, value, 23.5e-9, PERIOD, 1e-12)
    assert len(pulse) == 20000
    assert pulse[1500] == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(WaveformError, match="data covers"):
        settled_pulse(time, value, 45e-9, PERIOD, 1e-12)


# expected polarity and polarity errors

@pytest.mark.parametrize("change", [5e-9, -5e-9])
def test_polarity_is_data_at_the_falling_edge_before(change):
    """Data changes in the high phase after the edge before (5 ns), or in the low phase after
    the falling edge that reads it (-5 ns), where data at the rising edge is the next bit."""
    time = time_grid(EDGE + 6 * PERIOD + 13e-9, 2e-12)
    trig = square(time, EDGE, PERIOD)
    data = data_pattern(time, EDGE, PERIOD, BITS, change)
    edges = EDGE + np.arange(7) * PERIOD
    assert list(edge_polarity(edges, time, trig, time, data)) == [-1] + BITS[1:]


def pattern_case(out_amplitudes, outb_amplitudes, extra=(), tail=13e-9):
    time = time_grid(EDGE + 6 * PERIOD + tail, 2e-12)
    out = burst_train(time, EDGE + DELAY, PERIOD, out_amplitudes)
    outb = burst_train(time, EDGE + DELAY, PERIOD, outb_amplitudes)
    for at, out_amplitude, outb_amplitude in extra:
        out += burst(time, at, out_amplitude)
        outb += burst(time, at, outb_amplitude)
    edges = EDGE + np.arange(FIRST_FIRED, 7) * PERIOD
    return time, out, outb, edges


NORMAL = ([0, 0, 0.05, 0.05, 0.0, 0.0, 0.05], [0, 0, 0.0, 0.0, 0.05, 0.05, 0.0])


@pytest.mark.parametrize("out_amplitudes, outb_amplitudes, extra, errors", [
    (NORMAL[0], NORMAL[1], [], 0),
    # side A fires in place of side B: missing on outb, wrong on out
    ([0, 0, 0.05, 0.05, 0.05, 0.0, 0.05], [0, 0, 0.0, 0.0, 0.0, 0.05, 0.0], [], 2),
    # missing pulse on out in the last period
    ([0, 0, 0.05, 0.05, 0.0, 0.0, 0.0], NORMAL[1], [], 1),
    # runt on out
    ([0, 0, 0.05, 0.05, 0.0, 0.0, 0.02], NORMAL[1], [], 1),
    # runt on outb
    (NORMAL[0], [0, 0, 0.0, 0.0, 0.05, 0.02, 0.0], [], 1),
    # double on outb, part pulse on out beside a pulse on outb
    (NORMAL[0], NORMAL[1], [(EDGE + 4 * PERIOD + 9e-9, 0.0, 0.05)], 1),
    (NORMAL[0], NORMAL[1], [(EDGE + 5 * PERIOD + DELAY, 0.02, 0.0)], 1),
    # a ring running into the next period is left to the period it started in
    (NORMAL[0], NORMAL[1], [(EDGE + 3 * PERIOD - 0.2e-9, 0.05, 0.0)], 1),
])
def test_polarity_errors(out_amplitudes, outb_amplitudes, extra, errors):
    time, out, outb, edges = pattern_case(out_amplitudes, outb_amplitudes, extra)
    pp = 0.05 * unit_pp()
    judged = polarity_errors(time, out, outb, edges, BITS[FIRST_FIRED:], pp, pp, PERIOD)
    assert judged.periods == 5
    assert judged.errors == errors


def test_short_last_period_is_not_judged():
    time, out, outb, edges = pattern_case(*NORMAL, tail=11e-9)
    pp = 0.05 * unit_pp()
    judged = polarity_errors(time, out, outb, edges, BITS[FIRST_FIRED:], pp, pp, PERIOD)
    assert judged.periods == 4
    assert judged.errors == 0


# the pulse bench at the balanced port

class Run:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def run(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def invoke(bench, folder, *options):
        returncode = main([bench, *options, "--dir", str(folder)])
        captured = capsys.readouterr()
        return Run(returncode, captured.out, captured.err)

    return invoke


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def write_pulse_run(folder, a1=0.05, a0=0.045, cross1=0.0, cross0=0.0, bits=BITS, change=5e-9,
                    changed=None):
    """Side A puts a1 on out and cross1 on outb, side B a0 on outb and cross0 on out;
    changed maps an edge to its own (out, outb) amplitudes."""
    time = time_grid(EDGE + (len(bits) - 1) * PERIOD + 13e-9, 2e-12)
    out_amplitudes = [0.0] * FIRST_FIRED
    outb_amplitudes = [0.0] * FIRST_FIRED
    for edge, bit in enumerate(bits[FIRST_FIRED:], start=FIRST_FIRED):
        pair = (changed or {}).get(edge, (a1, cross1) if bit else (cross0, a0))
        out_amplitudes.append(pair[0])
        outb_amplitudes.append(pair[1])
    first = EDGE + DELAY
    write_wrdata(folder / "out.txt", time, burst_train(time, first, PERIOD, out_amplitudes))
    write_wrdata(folder / "outb.txt", time, burst_train(time, first, PERIOD, outb_amplitudes))
    write_wrdata(folder / "trig.txt", time, square(time, EDGE, PERIOD))
    write_wrdata(folder / "data.txt", time, data_pattern(time, EDGE, PERIOD, bits, change))
    write_wrdata(folder / "supply.txt", time, np.full_like(time, 1.2), np.full_like(time, -1e-3))
    write_wrdata(folder / "vce.txt", time, np.full_like(time, 0.9))


@pytest.mark.parametrize("a1, a0, cross1, cross0", [
    (0.05, 0.045, 0.0, 0.0),
    (0.045, 0.05, 0.0, 0.0),
    (0.05, 0.045, 0.005, 0.0),
    (0.05, 0.045, 0.0, 0.005),
])
def test_balanced_port_figures(run, tmp_path, a1, a0, cross1, cross0):
    write_pulse_run(tmp_path, a1, a0, cross1, cross0)
    found = figures(run("pulse", tmp_path, "--settled", "2"))
    d1, d0 = a1 - cross1, cross0 - a0
    c1, c0 = 0.5 * (a1 + cross1), 0.5 * (a0 + cross0)

    # the specification's figures come from out alone over 42 to 82 ns
    assert found["amp_pp_mv"] == pytest.approx(a1 * unit_pp() * 1e3, rel=2e-3)
    assert found["count_error"] == 0
    assert found["power_mw"] == pytest.approx(1.2, rel=1e-6)

    amp1, amp0 = abs(d1) * unit_pp(), abs(d0) * unit_pp()
    assert found["diff_amp_1_mv"] == pytest.approx(amp1 * 1e3, rel=2e-3)
    assert found["diff_amp_0_mv"] == pytest.approx(amp0 * 1e3, rel=2e-3)
    assert found["diff_amp_min_mv"] == pytest.approx(min(amp1, amp0) * 1e3, rel=2e-3)
    balance = abs(amp1 - amp0) / (0.5 * (amp1 + amp0)) * 100
    assert found["balance_pct"] == pytest.approx(balance, abs=0.05)
    ratio = max(abs(c1 / d1), abs(c0 / d0))
    assert found["cm_ratio_db"] == pytest.approx(20 * np.log10(ratio), abs=0.02)

    freq = np.arange(1, 1000) / PERIOD
    inside = (freq >= UWB_MASK[1]) & (freq <= UWB_MASK[2])
    unmodulated = UWB_MASK[0] - np.max(burst_line_dbm(freq[inside], d1, PERIOD, load=100.0))
    assert found["unmod_diff_margin_db"] == pytest.approx(unmodulated, abs=0.02)
    centres = (np.arange(3000, 11000) + 0.5) * BAND
    random_data = uwb_margin(centres, expected_bands(centres, d1, d0, c1, c0))
    assert found["bpsk_margin_db"] == pytest.approx(random_data, abs=0.03)
    assert found["bpsk_gain_db"] == pytest.approx(random_data - unmodulated, abs=0.05)

    assert found["polarity_errors"] == 0
    assert found["pattern_periods"] == 5


def test_data_read_after_the_falling_edge(run, tmp_path):
    write_pulse_run(tmp_path, change=-5e-9)
    found = figures(run("pulse", tmp_path, "--settled", "2"))
    assert found["polarity_errors"] == 0
    assert found["diff_amp_0_mv"] == pytest.approx(0.045 * unit_pp() * 1e3, rel=2e-3)


def test_p1_and_p0_periods(run, tmp_path):
    """p1 is the train's last period (62 ns), p0 the second of the two zeros (102 ns)."""
    changed = {2: (0.055, 0.0), 4: (0.0, 0.05), 6: (0.06, 0.0)}
    write_pulse_run(tmp_path, 0.05, 0.045, changed=changed)
    found = figures(run("pulse", tmp_path, "--settled", "2"))
    assert found["amp_pp_mv"] == pytest.approx(0.05 * unit_pp() * 1e3, rel=2e-3)
    assert found["diff_amp_1_mv"] == pytest.approx(0.05 * unit_pp() * 1e3, rel=2e-3)
    assert found["diff_amp_0_mv"] == pytest.approx(0.045 * unit_pp() * 1e3, rel=2e-3)
    assert found["polarity_errors"] == 0


def test_train_ends_at_first_expected_zero(run, tmp_path):
    bits = [1, 1, 1, 1, 1, 0, 0, 1]
    write_pulse_run(tmp_path, bits=bits)
    found = figures(run("pulse", tmp_path, "--settled", "3"))
    assert found["amp_pp_mv"] == pytest.approx(0.05 * unit_pp() * 1e3, rel=2e-3)
    assert found["pattern_periods"] == 6
    assert found["polarity_errors"] == 0


@pytest.mark.parametrize("bits, message", [
    ([1] * 7, "data is flat"),
    ([0, 1, 1, 1, 1, 1, 1], "no rising trigger edge expects polarity 0"),
    ([1, 1, 1, 0, 0, 1, 1], "need 3 trigger edges expecting polarity 1"),
    ([1, 1, 1, 1, 0, 1, 1], "no period expecting polarity 0 after another 0"),
])
def test_unusable_pattern_fails(run, tmp_path, bits, message):
    write_pulse_run(tmp_path, bits=bits)
    result = run("pulse", tmp_path, "--settled", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("a1, a0, message", [(0.05, 0.0, "flat"), (0.0, 0.05, "flat")])
def test_flat_output_fails(run, tmp_path, a1, a0, message):
    write_pulse_run(tmp_path, a1, a0)
    result = run("pulse", tmp_path, "--settled", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("name", ["outb.txt", "data.txt"])
def test_garbled_line_fails(run, tmp_path, name):
    write_pulse_run(tmp_path)
    lines = (tmp_path / name).read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e", "#", 1)
    (tmp_path / name).write_text("".join(lines))
    result = run("pulse", tmp_path, "--settled", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr and "non-numeric" in result.stderr


# stray pulses while en is low

SPLIT = 200e-9
TAIL = 400e-9


def write_wake_run(folder, stray_out, stray_outb):
    """Two wakes as the wake bench has them, then en falls twice just after a pulse at
    447 ns (out) and 487 ns (outb), whose rings run across the fall."""
    time = time_grid(560e-9, 2e-12)
    trigger = square(time, 5e-9, PERIOD)
    enable = np.zeros_like(time)
    for rise, fall in ((20e-9, 40e-9), (60e-9, 200e-9), (220e-9, 240e-9), (260e-9, 447.1e-9),
                       (470e-9, 487.1e-9)):
        enable[(time > rise) & (time < fall)] = 1.2
    out = (burst(time, 27e-9, 0.05) + burst_train(time, 107e-9, PERIOD, [0.05] * 5)
           + burst(time, 227e-9, 0.05) + burst_train(time, 307e-9, PERIOD, [0.05] * 5)
           + burst_train(time, 407e-9, PERIOD, [0.05] * 3))
    outb = burst(time, 487e-9, 0.05)
    if stray_out:
        out += burst(time, 455e-9, 0.02)
    if stray_outb:
        outb += burst(time, 495e-9, 0.02)
    write_wrdata(folder / "wake.txt", time, out, enable, trigger)
    write_wrdata(folder / "outb.txt", time, outb)
    write_wrdata(folder / "sq.txt", time, np.where(enable > 0.6, trigger, 0.0))
    write_wrdata(folder / "vce.txt", time, np.full_like(time, 0.9))


@pytest.mark.parametrize("stray_out, stray_outb, count", [
    (False, False, 0), (True, False, 1), (False, True, 1), (True, True, 2)])
def test_stray_pulses(run, tmp_path, stray_out, stray_outb, count):
    write_wake_run(tmp_path, stray_out, stray_outb)
    found = figures(run("wake", tmp_path, "--split", "200", "--tail", "400"))
    assert found["stray_pulses"] == count
    assert found["pulse_error_pct"] == pytest.approx(0, abs=0.3)
    assert 46 < found["wake_c3_ns"] < 47
    assert found["wake_c1_ns"] == pytest.approx(found["wake_c3_ns"], abs=0.01)


def test_ring_across_the_fall_is_no_stray():
    time = time_grid(100e-9, 2e-12)
    enable = np.where((time > 10e-9) & (time < 50.1e-9), 1.2, 0.0)
    windows = disabled_windows(time, enable)
    assert windows == [pytest.approx((50.1e-9, 100e-9), abs=3e-12)]
    across = burst(time, 50e-9, 0.05)
    after = burst(time, 50.5e-9, 0.05)
    threshold = 0.05 * 0.05 * unit_pp()
    assert stray_pulses(windows, [(time, across)], threshold) == 0
    assert stray_pulses(windows, [(time, after)], threshold) == 1
    assert stray_pulses(windows, [(time, across), (time, after + burst(time, 70e-9, 0.01))],
                        threshold) == 2


def test_wake_needs_outb_and_tail_inside_the_run(run, tmp_path):
    write_wake_run(tmp_path, False, False)

    # without the tail, c1 runs to the end, where en rose last at 470 ns with no pulse after
    result = run("wake", tmp_path, "--split", "200")
    assert result.returncode != 0 and "(c1)" in result.stderr

    result = run("wake", tmp_path, "--split", "200", "--tail", "600")
    assert result.returncode != 0 and "tail" in result.stderr
    (tmp_path / "outb.txt").unlink()
    result = run("wake", tmp_path, "--split", "200", "--tail", "400")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outb.txt: file not found" in result.stderr
