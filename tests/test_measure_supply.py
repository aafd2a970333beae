import numpy as np
import pytest

from measure.benches import repetition_rate, supply_bench
from measure.synthetic import burst_train, square, time_grid, write_wrdata
from measure.waves import WaveformError

PERIOD = 20e-9
LEVELS = [(0.0, 1.275), (105e-9, 1.2), (185e-9, 1.35)]


def supply_level(time, levels=LEVELS):
    value = np.full_like(time, levels[0][1])
    for start, level in levels[1:]:
        value[time >= start] = level
    return value


def write_supply_run(folder, amplitudes, levels=LEVELS, stop=265e-9):
    """A pulse 3 ns after each edge at 2 + k 20 ns, amplitudes one a period."""
    time = time_grid(stop, 2e-12)
    write_wrdata(folder / "out.txt", time, burst_train(time, 5e-9, PERIOD, amplitudes))
    write_wrdata(folder / "trig.txt", time, square(time, 2e-9, PERIOD, 0.0, 1.2))
    write_wrdata(folder / "supply.txt", time, supply_level(time, levels))


def plateau_amplitudes(low, middle, high):
    """Period k starts at 2 + 20 k ns: periods 0 to 4 at 1.275 V, 5 to 8 at 1.2 V, 9 to 12 at 1.35 V."""
    return [middle] * 5 + [low] * 4 + [high] * 4


def pp(amplitude):
    offset = np.linspace(-2e-9, 2e-9, 400001)
    value = burst_train(offset, 0.0, 1.0, [amplitude])
    return value.max() - value.min()


@pytest.mark.parametrize("low, high", [(0.045, 0.052), (0.049, 0.058)])
def test_spread_takes_larger_side(tmp_path, low, high):
    write_supply_run(tmp_path, plateau_amplitudes(low, 0.05, high))
    found = supply_bench(tmp_path)
    assert found["amp_1v2_mv"] == pytest.approx(pp(low) * 1e3, rel=2e-3)
    assert found["amp_1v275_mv"] == pytest.approx(pp(0.05) * 1e3, rel=2e-3)
    assert found["amp_1v35_mv"] == pytest.approx(pp(high) * 1e3, rel=2e-3)
    expected = max(abs(low - 0.05), abs(high - 0.05)) / 0.05 * 100
    assert found["amp_spread_pct"] == pytest.approx(expected, rel=1e-2)


def test_flat_supply_is_no_spread(tmp_path):
    write_supply_run(tmp_path, plateau_amplitudes(0.05, 0.05, 0.05))
    assert supply_bench(tmp_path)["amp_spread_pct"] < 0.2


def test_reference_is_the_middle_level(tmp_path):
    # a train that doubles at 1.2 V is 100 % off, not 50 %
    write_supply_run(tmp_path, plateau_amplitudes(0.1, 0.05, 0.05))
    assert supply_bench(tmp_path)["amp_spread_pct"] == pytest.approx(100, rel=1e-2)


def test_missing_level_fails(tmp_path):
    write_supply_run(tmp_path, plateau_amplitudes(0.05, 0.05, 0.05), levels=[(0.0, 1.275), (105e-9, 1.2)])
    with pytest.raises(WaveformError, match="1.35 V"):
        supply_bench(tmp_path)


def test_short_plateau_fails(tmp_path):
    levels = [(0.0, 1.275), (105e-9, 1.2), (120e-9, 1.25), (185e-9, 1.35)]
    write_supply_run(tmp_path, plateau_amplitudes(0.05, 0.05, 0.05), levels=levels)
    with pytest.raises(WaveformError, match="1.2 V plateau"):
        supply_bench(tmp_path)


def test_missing_file_fails(tmp_path):
    write_supply_run(tmp_path, plateau_amplitudes(0.05, 0.05, 0.05))
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(WaveformError):
        supply_bench(tmp_path)


def test_repetition_rate():
    assert repetition_rate([2e-9, 22e-9, 42e-9, 62e-9]) == pytest.approx(50e6)
    assert repetition_rate([0.0, 40e-9]) == pytest.approx(25e6)
    with pytest.raises(WaveformError):
        repetition_rate([2e-9])
