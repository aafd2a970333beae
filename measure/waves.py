"""Reader for ngspice wrdata files and time-window helpers."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or a measurement on it is unusable."""


@dataclass
class Waveform:
    path: str
    names: list
    time: np.ndarray
    data: np.ndarray

    @property
    def width(self):
        return self.data.shape[1]

    def column(self, index):
        if index >= self.width:
            raise WaveformError(f"{self.path}: column {index + 1} after time requested, "
                                f"file has {self.width}")
        return self.data[:, index]


def read_wrdata(path, columns=1):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Columns are taken by position. `columns` is the number of data columns
    (after time) the caller needs; more are allowed.
    """
    path = Path(path)
    name = str(path)
    if not path.is_file():
        raise WaveformError(f"{name}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{name}: cannot read ({error})") from error
    if not text.strip():
        raise WaveformError(f"{name}: file is empty")

    # Every row written by wrdata ends with a newline, so a missing one
    # means the writer stopped part way through a row.
    if not text.endswith("\n"):
        raise WaveformError(f"{name}: last line has no newline, file looks truncated")

    lines = text.splitlines()
    header = lines[0].split()
    rows = [(number, line.split()) for number, line in enumerate(lines[1:], start=2)
            if line.strip()]
    if _numeric(header):
        raise WaveformError(f"{name}: line 1 holds numbers, not vector names "
                            "(set wr_vecnames before wrdata)")
    if not rows:
        raise WaveformError(f"{name}: header but no data rows")

    # Names of expressions may contain spaces, so the width comes from the
    # first data row and never from the header.
    width = len(rows[0][1])
    for number, tokens in rows:
        if len(tokens) != width:
            raise WaveformError(f"{name}: line {number} has {len(tokens)} columns, "
                                f"expected {width} (truncated or garbled file)")
    if width < 1 + columns:
        raise WaveformError(f"{name}: {width - 1} data columns after time, "
                            f"{columns} needed")

    try:
        values = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        number, token = _first_bad_token(rows)
        raise WaveformError(f"{name}: line {number} has non-numeric value {token!r}") from None
    if not np.all(np.isfinite(values)):
        row, col = np.argwhere(~np.isfinite(values))[0]
        raise WaveformError(f"{name}: line {rows[row][0]} column {col + 1} "
                            f"is {rows[row][1][col]}")

    time = values[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 1
        raise WaveformError(f"{name}: time goes backwards at line {rows[row][0]} "
                            f"({time[row - 1]:.6g} s then {time[row]:.6g} s)")

    # Repeated time points, keep the first
    keep = np.concatenate(([True], step > 0))
    values = values[keep]
    if len(values) < 2:
        raise WaveformError(f"{name}: fewer than two distinct time points")

    # A scale column repeated among the data means wr_singlescale was not set
    if len(values) > 2:
        for col in range(1, width):
            if np.array_equal(values[:, col], values[:, 0]):
                raise WaveformError(f"{name}: column {col + 1} repeats the time column "
                                    "(set wr_singlescale before wrdata)")

    return Waveform(name, header, values[:, 0].copy(), values[:, 1:].copy())


def _numeric(tokens):
    try:
        [float(token) for token in tokens]
    except ValueError:
        return False
    return bool(tokens)


def _first_bad_token(rows):
    for number, tokens in rows:
        for token in tokens:
            try:
                float(token)
            except ValueError:
                return number, token
    return rows[0][0], ""


def require_span(time, start, stop, what="window"):
    """Fail unless samples cover [start, stop]."""
    if not stop > start:
        raise WaveformError(f"{what}: empty window {start:.6g} s to {stop:.6g} s")
    tolerance = 1e-6 * (stop - start)
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise WaveformError(f"{what}: needs {start:.6g} s to {stop:.6g} s, "
                            f"data covers {time[0]:.6g} s to {time[-1]:.6g} s")


def clip(time, value, start, stop):
    """Samples inside [start, stop] with interpolated end points added."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return t, v


def window_mean(time, value, start, stop, what="mean"):
    """Time-weighted mean over [start, stop]."""
    require_span(time, start, stop, what)
    t, v = clip(time, value, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))
