import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.synthetic import write_wrdata
from measure.waves import WaveformError, read_wrdata, require_span, window_mean

CASES = Path(__file__).parent / "cases" / "waveforms"


def test_reads_columns_by_position(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "two.txt"
    write_wrdata(path, time, 2 * time, -3 * time, names=["v(a) -i(v1)", "v(b)"])
    wave = read_wrdata(path, 2)
    assert wave.width == 2
    assert np.allclose(wave.time, time)
    assert np.allclose(wave.column(0), 2 * time)
    assert np.allclose(wave.column(1), -3 * time)


def test_header_names_with_spaces_do_not_set_width():
    wave = read_wrdata(CASES / "repeated_time.txt", 2)
    assert wave.width == 2


def test_repeated_time_keeps_first_point():
    wave = read_wrdata(CASES / "repeated_time.txt", 2)
    assert np.allclose(wave.time, [0, 1e-12, 2e-12])
    assert np.allclose(wave.column(0), [0, 1e-3, 2e-3])


def test_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(WaveformError, match="absent.txt: file not found"):
        read_wrdata(path)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("truncated.txt", "truncated"),
    ("short_row.txt", "line 4 has 2 columns, expected 3"),
    ("garbled.txt", "line 3 has non-numeric value '1.0000#000e-03'"),
    ("nan.txt", "line 3 column 2 is nan"),
    ("inf.txt", "line 3 column 3 is -inf"),
    ("backwards.txt", "time goes backwards at line 4"),
    ("no_header.txt", "wr_vecnames"),
    ("two_scales.txt", "wr_singlescale"),
    ("single_row.txt", "fewer than two distinct time points"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(WaveformError, match=message) as raised:
        read_wrdata(CASES / name, 1)
    assert name in str(raised.value)


def test_fewer_columns_than_needed():
    with pytest.raises(WaveformError, match="2 data columns after time, 3 needed"):
        read_wrdata(CASES / "repeated_time.txt", 3)


def test_column_out_of_range():
    wave = read_wrdata(CASES / "repeated_time.txt", 1)
    with pytest.raises(WaveformError, match="column 3 after time"):
        wave.column(2)


def test_require_span():
    time = np.linspace(0, 10e-9, 101)
    require_span(time, 0, 10e-9)
    with pytest.raises(WaveformError, match="data covers"):
        require_span(time, 5e-9, 11e-9)
    with pytest.raises(WaveformError, match="data covers"):
        require_span(time, -1e-9, 5e-9)
    with pytest.raises(WaveformError, match="empty window"):
        require_span(time, 5e-9, 5e-9)


def test_window_mean_weights_by_time():
    # Dense samples in the high half must not pull the mean up
    time = np.concatenate((np.linspace(0, 5e-9, 3), np.linspace(5.001e-9, 10e-9, 500)))
    value = np.where(time <= 5e-9, 1.0, 3.0)
    assert window_mean(time, value, 0, 10e-9) == pytest.approx(2.0, abs=2e-3)
    assert window_mean(time, value, 6e-9, 9e-9) == pytest.approx(3.0)


def test_reads_ngspice_output(tmp_path):
    deck = tmp_path / "wrdata.cir"
    deck.write_text("""wrdata format of this ngspice
v1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
c1 b 0 1p
vs b 0 0
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 12n
wrdata out.txt v(a) i(vs) v(a) -v(b)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    wave = read_wrdata(tmp_path / "out.txt", 2)

    # The trailing "-v(b)" is folded into the vector before it
    assert wave.width == 3
    assert wave.time[-1] == pytest.approx(12e-9)
    assert np.interp(2e-9, wave.time, wave.column(0)) == pytest.approx(1.0)
    assert np.allclose(wave.column(0), wave.column(1) * 1e3, atol=1e-9)
    assert np.allclose(wave.column(2), wave.column(0))
