import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.__main__ import main
from measure.benches import pulse_bench, train_bench
from measure.spectrum import GPS_MASK, UWB_MASK
from measure.waves import WaveformError
from measure.synthetic import (burst, burst_line_dbm, burst_train, data_pattern, gaussian_spike,
                               square, time_grid, write_wrdata)

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 20e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$")


VCE_LEVELS = (0.8, 0.9, 1.0)


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def run(capsys, monkeypatch):
    """Run the CLI in this process, which saves the interpreter start of a subprocess."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def invoke(bench, folder, *options, env_dir=False):
        if env_dir:
            monkeypatch.setenv("SIGNOFF_DIR", str(folder))
            arguments = [bench, *options]
        else:
            arguments = [bench, *options, "--dir", str(folder)]
        returncode = main(arguments)
        captured = capsys.readouterr()
        return Result(returncode, captured.out, captured.err)

    return invoke


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def first_over(center, amplitude):
    """Nanoseconds from the enable edge at 60 ns to the first sample over 25 % of the settled peak."""
    time = np.linspace(center - 1e-9, center, 1000001)
    over = np.abs(burst(time, center, amplitude)) > 0.25 * dense_pp(0.05) / 2
    return (time[np.argmax(over)] - 60e-9) * 1e9


def dense_pp(amplitude):
    offset = np.linspace(-2e-9, 2e-9, 400001)
    value = burst(offset, 0.0, amplitude)
    return value.max() - value.min()


def write_pulse_run(folder, amplitudes, vce_peak_column=0):
    """Side A fires at the edges 1 + k 20 ns with the given amplitudes, then side B twice and
    side A once, so the train ends at the first edge after the amplitudes."""
    bits = [1] * len(amplitudes) + [0, 0, 1]
    out_amplitudes = list(amplitudes) + [0.0, 0.0, 0.05]
    outb_amplitudes = [0.0] * len(amplitudes) + [0.05, 0.05, 0.0]
    time = time_grid((len(bits) - 1) * PERIOD + 14e-9, 2e-12)
    write_wrdata(folder / "out.txt", time, burst_train(time, 3e-9, PERIOD, out_amplitudes))
    write_wrdata(folder / "outb.txt", time, burst_train(time, 3e-9, PERIOD, outb_amplitudes))
    write_wrdata(folder / "trig.txt", time, square(time, 1e-9, PERIOD, 0.0, 1.2))
    write_wrdata(folder / "data.txt", time, data_pattern(time, 1e-9, PERIOD, bits, 5e-9))
    current = square(time, 0.0, PERIOD, 0.0, -4e-3, edge=20e-12) - 1e-3
    write_wrdata(folder / "supply.txt", time, np.full_like(time, 1.25), current)
    vce = [level + 0.02 * np.sin(2e9 * time) for level in VCE_LEVELS]
    vce[vce_peak_column] = vce[vce_peak_column] + 0.5 * np.exp(-((time - 50e-9) / 1e-9) ** 2)
    write_wrdata(folder / "vce.txt", time, *vce)


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    write_pulse_run(folder, [0.05, 0.05, 0.05, 0.04, 0.05, 0.06])
    return folder


def test_pulse_figures(run, pulse_run):
    found = figures(run("pulse", pulse_run))
    assert list(found) == ["amp_pp_mv", "amp_ok", "bw10_ghz", "f10_low_ghz", "f10_high_ghz",
                           "mask_margin_db", "gps_margin_db", "vce_peak_v", "count_error",
                           "power_mw", "energy_pj", "diff_amp_min_mv", "diff_amp_1_mv",
                           "diff_amp_0_mv", "balance_pct", "cm_ratio_db", "unmod_diff_margin_db",
                           "bpsk_margin_db", "bpsk_gain_db", "polarity_errors", "pattern_periods"]
    freq = np.arange(1, 8000) / PERIOD
    lines = burst_line_dbm(freq, 0.06, PERIOD)
    assert found["amp_pp_mv"] == pytest.approx(dense_pp(0.04) * 1e3, rel=2e-3)
    assert found["amp_ok"] == 1
    assert found["f10_low_ghz"] == pytest.approx(4.4)
    assert found["f10_high_ghz"] == pytest.approx(7.6)
    assert found["bw10_ghz"] == pytest.approx(3.2)
    uwb = (freq >= UWB_MASK[1]) & (freq <= UWB_MASK[2])
    assert found["mask_margin_db"] == pytest.approx(UWB_MASK[0] - lines[uwb].max(), abs=0.02)
    gps = (freq >= GPS_MASK[1]) & (freq <= GPS_MASK[2])
    assert found["gps_margin_db"] == pytest.approx(GPS_MASK[0] - lines[gps].max(), abs=0.5)
    assert found["vce_peak_v"] == pytest.approx(1.29, abs=2e-3)
    assert found["count_error"] == 0
    assert found["power_mw"] == pytest.approx(1.25 * 3.0, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(1.25 * 3.0e-3 * PERIOD * 1e12, rel=1e-3)


def test_pulse_options(run, pulse_run):
    found = figures(run("pulse", pulse_run, "--settled", "2", "--amp-min-mv", "100"))
    assert found["amp_pp_mv"] == pytest.approx(dense_pp(0.05) * 1e3, rel=2e-3)
    assert found["amp_ok"] == 0


def stopped_copy(source, target, stop):
    """The run's out, trig and data files cut at stop, as from a shorter tran."""
    for name in ("out.txt", "trig.txt", "data.txt"):
        header, *rows = (source / name).read_text().splitlines()
        kept = [row for row in rows if float(row.split()[0]) <= stop]
        (target / name).write_text("\n".join([header, *kept]) + "\n")


def test_train_of_a_stopped_pulse_run(pulse_run, tmp_path):
    """The model bench stops the macro's pulse bench 2 ns after the first edge that expects
    polarity 0; the train's figures from that run equal the full run's."""
    full = pulse_bench(pulse_run, settled=4)
    stopped_copy(pulse_run, tmp_path, 1e-9 + 6 * PERIOD + 2e-9)
    train = train_bench(tmp_path, settled=4)
    assert list(train) == ["amp_pp_mv", "bw10_ghz", "f10_low_ghz", "f10_high_ghz",
                           "mask_margin_db", "gps_margin_db", "count_error"]
    for name, value in train.items():
        assert value == pytest.approx(full[name], rel=1e-9, abs=1e-12), name
    assert train["amp_pp_mv"] == pytest.approx(dense_pp(0.04) * 1e3, rel=2e-3)


def test_train_stopped_before_a_zero_fails(pulse_run, tmp_path):
    stopped_copy(pulse_run, tmp_path, 1e-9 + 5 * PERIOD + 2e-9)
    with pytest.raises(WaveformError, match="data is flat|expects polarity 0"):
        train_bench(tmp_path, settled=4)


TRAIN_FILES = ("out.txt", "trig.txt", "data.txt")
TRAIN_STOP = 1e-9 + 6 * PERIOD + 2e-9


def test_train_figures(run, pulse_run, tmp_path):
    """A run stopped 2 ns after the first edge that expects polarity 0 gives the pulse
    bench's own train figures."""
    full = figures(run("pulse", pulse_run, "--settled", "2"))
    stopped_copy(pulse_run, tmp_path, TRAIN_STOP)
    found = figures(run("train", tmp_path, "--settled", "2"))
    assert list(found) == ["amp_pp_mv", "bw10_ghz", "f10_low_ghz", "f10_high_ghz",
                           "mask_margin_db", "gps_margin_db", "count_error"]
    for name, value in found.items():
        assert value == pytest.approx(full[name], rel=1e-5, abs=1e-9), name
    assert found["amp_pp_mv"] == pytest.approx(dense_pp(0.05) * 1e3, rel=2e-3)
    assert found["count_error"] == 0

    # the default of four settled periods takes in the low pulse
    found = figures(run("train", tmp_path, env_dir=True))
    assert found["amp_pp_mv"] == pytest.approx(dense_pp(0.04) * 1e3, rel=2e-3)


@pytest.mark.parametrize("missing", TRAIN_FILES)
def test_train_missing_file_fails(run, pulse_run, tmp_path, missing):
    stopped_copy(pulse_run, tmp_path, TRAIN_STOP)
    (tmp_path / missing).unlink()
    result = run("train", tmp_path, "--settled", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing}: file not found" in result.stderr


@pytest.mark.parametrize("name", TRAIN_FILES)
def test_train_truncated_file_fails(run, pulse_run, tmp_path, name):
    stopped_copy(pulse_run, tmp_path, TRAIN_STOP)
    text = (tmp_path / name).read_text()
    (tmp_path / name).write_text(text[:len(text) // 2])
    result = run("train", tmp_path, "--settled", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr and "truncated" in result.stderr


def test_train_stopped_before_a_zero_fails(run, pulse_run, tmp_path):
    stopped_copy(pulse_run, tmp_path, TRAIN_STOP - PERIOD)
    result = run("train", tmp_path, "--settled", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "data.txt" in result.stderr


@pytest.mark.parametrize("column", [0, 2])
def test_pulse_missing_pulse_and_vce_column(run, tmp_path, column):
    write_pulse_run(tmp_path, [0.05, 0.05, 0.05, 0.0, 0.05, 0.05], vce_peak_column=column)
    found = figures(run("pulse", tmp_path, env_dir=True))
    assert found["count_error"] == 1
    assert found["amp_ok"] == 0
    assert found["vce_peak_v"] == pytest.approx(VCE_LEVELS[column] + 0.49, abs=2e-3)


SPLIT = 200e-9


def wake_case(amplitudes, offset):
    time = time_grid(200e-9, 2e-12)
    trigger = square(time, 5e-9, PERIOD)
    enable = np.where(((time > 20e-9) & (time < 40e-9)) | (time > 60e-9), 1.2, 0.0)
    steady = [0.05] * (5 - len(amplitudes))
    out = burst(time, 27e-9, 0.05) + burst_train(time, 107e-9, PERIOD, amplitudes + steady)
    return time + offset, out, enable, trigger


def write_wake_run(folder, cases, vce_peaks, runt=None):
    """cases: {"c3": amplitudes, "c1": amplitudes}; c3 first, c1 from SPLIT on.

    sq_cmos follows the trigger while enabled, and runt=(start, width) adds a high there.
    """
    parts = [wake_case(cases["c3"], 0.0), wake_case(cases["c1"], SPLIT)]
    first = parts[0][0] < SPLIT
    columns = [np.concatenate([parts[0][k][first], parts[1][k]]) for k in range(4)]
    write_wrdata(folder / "wake.txt", *columns)
    write_wrdata(folder / "outb.txt", columns[0], np.zeros_like(columns[0]))
    time, enable, trigger = columns[0], columns[2], columns[3]
    clock = np.where(enable > 0.6, trigger, 0.0)
    if runt:
        clock = np.where((time > runt[0]) & (time < runt[0] + runt[1]), 1.2, clock)
    write_wrdata(folder / "sq.txt", time, clock)
    coarse = np.linspace(0, 2 * SPLIT, 401)
    write_wrdata(folder / "vce.txt", coarse, np.where(coarse < SPLIT, vce_peaks[0], 0.9),
                 np.where(coarse < SPLIT, 0.9, vce_peaks[1]))


@pytest.mark.parametrize("worse", ["c3", "c1"])
def test_wake_takes_worse_case(run, tmp_path, worse):
    better = "c1" if worse == "c3" else "c3"
    cases = {worse: [0.0, 0.04, 0.045], better: [0.045]}
    peaks = (1.2, 1.1) if worse == "c3" else (1.1, 1.2)
    write_wake_run(tmp_path, cases, peaks)
    found = figures(run("wake", tmp_path, "--split", "200"))
    assert list(found) == ["wake_ns", "pulse_error_pct", "wake_c3_ns", "wake_c1_ns",
                           "pulse_error_c3_pct", "pulse_error_c1_pct", "vce_peak_v", "clock_min_ns",
                           "stray_pulses"]
    assert found[f"wake_{worse}_ns"] == pytest.approx(first_over(127e-9, 0.04), abs=5e-3)
    assert found[f"wake_{better}_ns"] == pytest.approx(first_over(107e-9, 0.045), abs=5e-3)
    assert found[f"pulse_error_{worse}_pct"] == pytest.approx(20, abs=0.3)
    assert found[f"pulse_error_{better}_pct"] == pytest.approx(10, abs=0.3)
    assert found["wake_ns"] == found[f"wake_{worse}_ns"]
    assert found["pulse_error_pct"] == found[f"pulse_error_{worse}_pct"]
    assert found["vce_peak_v"] == pytest.approx(1.2)
    assert found["clock_min_ns"] == pytest.approx(10, abs=0.01)
    assert found["stray_pulses"] == 0


@pytest.mark.parametrize("runt, width_ns", [((220.5e-9, 0.12e-9), 0.12), ((262e-9, 0.4e-9), 0.4),
                                            ((50e-9, 0.2e-9), 10.0)])
def test_wake_short_clock_pulse(run, tmp_path, runt, width_ns):
    """A high of sq_cmos just after en (c3 of the second case) or in the middle of a
    low is caught; one while en is low (c3 sleep, 40 to 60 ns) is not a clock."""
    write_wake_run(tmp_path, {"c3": [0.045], "c1": [0.045]}, (1.0, 1.0), runt)
    found = figures(run("wake", tmp_path, "--split", "200"))
    assert found["clock_min_ns"] == pytest.approx(width_ns, abs=0.01)


def test_wake_needs_clock(run, tmp_path):
    write_wake_run(tmp_path, {"c3": [0.045], "c1": [0.045]}, (1.0, 1.0))
    (tmp_path / "sq.txt").unlink()
    result = run("wake", tmp_path, "--split", "200")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sq.txt" in result.stderr


def test_wake_needs_split(run, tmp_path):
    write_wake_run(tmp_path, {"c3": [0.045], "c1": [0.045]}, (1.0, 1.0))
    with pytest.raises(SystemExit):
        run("wake", tmp_path)
    result = run("wake", tmp_path, "--split", "900")
    assert result.returncode != 0 and "split" in result.stderr


def test_sleep_current(run, tmp_path):
    time = time_grid(100e-9, 5e-12)
    macro = square(time, 0.0, 10e-9, -1e-6, -3e-6, edge=20e-12)
    macro[time < 50e-9] = -1e-3
    logic = np.full_like(time, -0.25e-6)
    write_wrdata(tmp_path / "sleep.txt", time, macro, logic)
    found = figures(run("sleep", tmp_path))
    assert list(found) == ["idd_ua", "logic_leak_ua", "macro_idd_ua"]
    assert found["macro_idd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert found["logic_leak_ua"] == pytest.approx(0.25, rel=1e-6)
    assert found["idd_ua"] == pytest.approx(2.25, rel=1e-3)

    found = figures(run("sleep", tmp_path, "--window", "60"))
    assert found["macro_idd_ua"] > 100
    result = run("sleep", tmp_path, "--window", "200")
    assert result.returncode != 0
    assert "sleep.txt" in result.stderr


def write_sine_run(folder, amplitudes):
    time = time_grid((len(amplitudes) + 0.3) * PERIOD, 2e-12)
    trigger = 0.6 + 0.1 * np.sin(2 * np.pi * (time - 1e-9) / PERIOD) + 0.08 * np.exp(-time / 5e-9)
    write_wrdata(folder / "trig.txt", time, trigger)
    write_wrdata(folder / "out.txt", time, burst_train(time, 3e-9, PERIOD, amplitudes))


def test_sine_trigger(run, tmp_path):
    write_sine_run(tmp_path, [0.05, 0.05, 0.045, 0.05, 0.05, 0.05])
    found = figures(run("sine", tmp_path))
    assert list(found) == ["amp_pp_mv", "count_error"]
    assert found["amp_pp_mv"] == pytest.approx(dense_pp(0.045) * 1e3, rel=2e-3)
    assert found["count_error"] == 0

    write_sine_run(tmp_path, [0.05, 0.05, 0.05, 0.05, 0.0, 0.05])
    found = figures(run("sine", tmp_path, "--settled", "3"))
    assert found["count_error"] == 1


def test_sine_that_never_fires(run, tmp_path):
    write_sine_run(tmp_path, [0.0] * 6)
    found = figures(run("sine", tmp_path, "--settled", "2"))
    assert found["amp_pp_mv"] < 1e-3
    assert found["count_error"] == 2


def test_spike_figures(run, tmp_path):
    time = time_grid(6e-9, 0.5e-12)
    drive = np.clip((time - 1e-9) / 50e-12, 0, 1) * 1.2
    current = 0.2e-3 + gaussian_spike(time, 1.3e-9, 8e-3, 40e-12)
    current += 1.8e-3 / (1 + np.exp(-(time - 1.6e-9) / 30e-12))
    write_wrdata(tmp_path / "spike.txt", time, current, drive)
    # side B's spike 20 ns later and 10 % lower above the same baseline
    write_wrdata(tmp_path / "spike_b.txt", time + 20e-9,
                 0.2e-3 + gaussian_spike(time, 1.3e-9, 7.2e-3, 40e-12), drive)
    found = figures(run("spike", tmp_path, "--side-b"))
    assert list(found) == ["spike_fwhm_ps", "spike_peak_ma", "spike_hold_ma", "f10_low_ghz",
                           "f10_high_ghz", "spike_peak_b_ma", "spike_balance_pct"]
    assert found["spike_fwhm_ps"] == pytest.approx(40, abs=0.5)
    assert found["spike_peak_ma"] == pytest.approx(8.2, rel=1e-3)
    assert found["spike_hold_ma"] == pytest.approx(2.0, rel=1e-4)
    assert 2 < found["f10_low_ghz"] < found["f10_high_ghz"] < 20
    assert found["spike_peak_b_ma"] == pytest.approx(7.4, rel=1e-3)
    assert found["spike_balance_pct"] == pytest.approx(0.8 / 7.8 * 100, rel=2e-3)

    # one side alone, as the spike mirror's own bench gives it
    one = figures(run("spike", tmp_path))
    assert list(one) == ["spike_fwhm_ps", "spike_peak_ma", "spike_hold_ma", "f10_low_ghz", "f10_high_ghz"]
    assert one["spike_peak_ma"] == found["spike_peak_ma"]

    # A window ending before the held current has settled reads lower
    short = figures(run("spike", tmp_path, "--window-ns", "0.7"))
    assert short["spike_hold_ma"] == pytest.approx(0.2 + 1.8 / (1 + np.exp(2.5)), rel=1e-3)


def test_spike_without_side_b_fails(run, tmp_path):
    time = time_grid(6e-9, 0.5e-12)
    drive = np.clip((time - 1e-9) / 50e-12, 0, 1) * 1.2
    write_wrdata(tmp_path / "spike.txt", time, 0.2e-3 + gaussian_spike(time, 1.3e-9, 8e-3, 40e-12), drive)
    result = run("spike", tmp_path, "--side-b")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spike_b.txt: file not found" in result.stderr


PULSE_FILES = ("out.txt", "outb.txt", "trig.txt", "data.txt", "supply.txt", "vce.txt")


@pytest.mark.parametrize("missing", PULSE_FILES)
def test_missing_file_fails(run, pulse_run, tmp_path, missing):
    for name in PULSE_FILES:
        if name != missing:
            (tmp_path / name).write_bytes((pulse_run / name).read_bytes())
    result = run("pulse", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing}: file not found" in result.stderr


def test_truncated_file_fails(run, pulse_run, tmp_path):
    for name in PULSE_FILES:
        (tmp_path / name).write_bytes((pulse_run / name).read_bytes())
    text = (tmp_path / "supply.txt").read_text()
    (tmp_path / "supply.txt").write_text(text[:len(text) // 2])
    result = run("pulse", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "supply.txt" in result.stderr and "truncated" in result.stderr


def test_short_run_fails(run, tmp_path):
    write_pulse_run(tmp_path, [0.05, 0.05, 0.05])
    result = run("pulse", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "trig.txt" in result.stderr and "need 5 trigger edges" in result.stderr


def test_no_burst_after_enable_fails(run, tmp_path):
    write_wake_run(tmp_path, {"c3": [0.045], "c1": [0.045]}, (1.0, 1.0))
    wave = np.loadtxt(tmp_path / "wake.txt", skiprows=1)
    late = wave[:, 0] >= SPLIT
    wave[late, 1] = burst(wave[late, 0], SPLIT + 167e-9, 0.05)
    wave[late, 2] = np.where(wave[late, 0] > SPLIT + 190e-9, 1.2, 0.0)
    write_wrdata(tmp_path / "wake.txt", wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3])
    result = run("wake", tmp_path, "--split", "200")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "(c1)" in result.stderr and "no burst" in result.stderr


def test_entry_point_reads_signoff_dir(pulse_run):
    env = dict(os.environ, SIGNOFF_DIR=str(pulse_run))
    result = subprocess.run([sys.executable, "-m", "measure", "pulse"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    found = figures(result)
    assert found["count_error"] == 0
    assert found["amp_pp_mv"] == pytest.approx(dense_pp(0.04) * 1e3, rel=2e-3)


def test_no_folder_fails():
    result = subprocess.run([sys.executable, "-m", "measure", "sleep"], cwd=ROOT,
                            env={key: value for key, value in os.environ.items()
                                 if key != "SIGNOFF_DIR"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
