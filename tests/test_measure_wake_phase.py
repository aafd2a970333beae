import re

import numpy as np
import pytest

from measure.__main__ import main
from measure.synthetic import burst, burst_train, square, time_grid, write_wrdata

PERIOD = 20e-9
ENABLE = 10.1e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wake(folder, first_pulse, amplitudes, power_up_edge=True):
    """en at 10.1 ns, trig rising at 2 ns + k 20 ns, pulses from first_pulse on."""
    time = time_grid(150e-9, 2e-12)
    trigger = square(time, 2e-9, PERIOD)
    enable = np.where(time > ENABLE, 1.2, 0.0)
    steady = [0.05] * (8 - len(amplitudes))
    out = burst_train(time, first_pulse, PERIOD, amplitudes + steady)
    write_wrdata(folder / "wake.txt", time, out, enable, trigger)

    # sq_cmos follows trig from 12 ns, with a short power-up pulse before it
    clock = np.where(time > 12e-9, trigger, 0.0)
    if power_up_edge:
        clock = np.where((time > 15e-9) & (time < 17e-9), 1.2, clock)
    write_wrdata(folder / "sq.txt", time, clock)


def measured(folder):
    return main(["wake-phase", "--dir", str(folder)])


def figures(capsys, folder):
    assert measured(folder) == 0, capsys.readouterr().err
    found = {}
    for line in capsys.readouterr().out.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("power_up_edge, clock_edge", [(True, 4), (False, 3)])
def test_wake_phase_counts_edges(capsys, tmp_path, power_up_edge, clock_edge):
    write_wake(tmp_path, 62.2e-9, [0.045], power_up_edge)
    found = figures(capsys, tmp_path)
    assert list(found) == ["wake_ns", "pulse_error_pct", "first_edge", "first_clock_edge", "clock_min_ns"]
    assert 51.5 < found["wake_ns"] < 52.1
    assert found["pulse_error_pct"] == pytest.approx(10, abs=0.3)
    assert found["first_edge"] == 3
    assert found["first_clock_edge"] == clock_edge
    # the power-up pulse is 2 ns high, and the low after it lasts until the edge at 22 ns
    assert found["clock_min_ns"] == pytest.approx(2.0 if power_up_edge else 10.0, abs=0.01)


def test_wake_phase_without_pulse_fails(capsys, tmp_path):
    write_wake(tmp_path, 62.2e-9, [0.0] * 8)
    assert measured(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flat" in captured.err


def test_wake_phase_burst_between_edges_fails(capsys, tmp_path):
    write_wake(tmp_path, 62.2e-9, [0.05])
    wave = np.loadtxt(tmp_path / "wake.txt", skiprows=1)
    wave[:, 1] += burst(wave[:, 0], 32e-9, 0.05)
    write_wrdata(tmp_path / "wake.txt", *wave.T)
    assert measured(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "from every rising edge of trig" in captured.err
