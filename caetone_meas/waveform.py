# ============================================================================
# waveform.py    Reader for ngspice wrdata waveform files
# ============================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SCALES = ("time", "frequency")
NOT_FINITE = {"nan", "+nan", "-nan", "inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}


class MeasurementError(ValueError):
    pass


class WaveformError(MeasurementError):
    pass


@dataclass
class Waveform:
    path: Path
    time: np.ndarray
    columns: dict = field(default_factory=dict)

    @property
    def names(self):
        return list(self.columns)

    def __getitem__(self, name):
        return self.columns[_find_column(self.columns, name, self.path)]

    def vector(self, selector):
        text = str(selector).strip()
        if not text.isdigit():
            return self[text]
        number = int(text)
        if not 1 <= number <= len(self.columns):
            raise WaveformError(
                f"{self.path}: no vector {number}, the file holds {len(self.columns)}")
        return list(self.columns.values())[number - 1]


# ---------------------------------------------------------------- checks
def _find_column(columns, name, path):
    if name in columns:
        return name
    for existing in columns:
        if existing.lower() == name.lower():
            return existing
    available = " ".join(columns) or "none"
    raise WaveformError(f"{path}: no column {name!r} (columns: {available})")


def check_signal(time, values):
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise WaveformError(f"time has {t.size} samples but the signal has {v.size}")
    if t.size < 2:
        raise WaveformError(f"signal has {t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("time or signal holds a NaN or infinite value")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformError(f"time is not strictly increasing at sample {index} (t = {t[index]:.9g} s)")
    return t, v


def _parse_token(token, path, line_number):
    if NUMBER.fullmatch(token):
        return float(token)
    if token.lower() in NOT_FINITE:
        raise WaveformError(f"{path}:{line_number}: value {token!r} is not finite")
    raise WaveformError(f"{path}:{line_number}: {token!r} is not a number")


# ---------------------------------------------------------------- reader
def _is_data_row(tokens):
    return all(NUMBER.fullmatch(token) or token.lower() in NOT_FINITE for token in tokens)


def _pair_names(names):
    scale = names[0].lower()
    return len(names) % 2 == 0 and all(name.lower() == scale for name in names[0::2])


def read_waveform(path, signals=None):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise WaveformError(f"{path}: file is empty")

    # Leading '#' lines are skipped because the project's own test cases
    # carry a provenance line there. ngspice never writes one.
    lines = text.splitlines()
    position = 0
    while position < len(lines) and (not lines[position].strip() or lines[position].lstrip().startswith("#")):
        position += 1
    if position == len(lines):
        raise WaveformError(f"{path}: no header line, only comments")

    # Header or bare pairs
    first = lines[position].split()
    if _is_data_row(first):
        paired = True
        names = None
        width = len(first)
        body_start = position
    else:
        names = first
        header_line = position + 1
        if names[0].lower() not in SCALES:
            raise WaveformError(f"{path}:{header_line}: header must begin with 'time' or 'frequency'")
        paired = _pair_names(names)
        vector_names = names[1::2] if paired else names[1:]
        if len(set(name.lower() for name in vector_names)) != len(vector_names):
            raise WaveformError(f"{path}:{header_line}: repeated vector names")
        if not paired and any(name.lower() == names[0].lower() for name in vector_names):
            raise WaveformError(f"{path}:{header_line}: '{names[0]}' appears inside the header")
        width = len(names)
        body_start = position + 1
    if paired and width % 2:
        raise WaveformError(
            f"{path}:{body_start + 1}: {width} columns, but a file without a single scale "
            f"holds (time, value) pairs")

    body = lines[body_start:]
    while body and not body[-1].strip():
        body.pop()
    if not body:
        raise WaveformError(f"{path}: header only, no data rows")

    rows = []
    for offset, line in enumerate(body):
        line_number = body_start + 1 + offset
        tokens = line.split()
        if not tokens:
            raise WaveformError(f"{path}:{line_number}: blank line inside the data")
        if len(tokens) != width:
            raise WaveformError(
                f"{path}:{line_number}: {len(tokens)} values in a row of {width} columns")
        rows.append([_parse_token(token, path, line_number) for token in tokens])

    data = np.array(rows, dtype=float)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformError(
            f"{path}:{body_start + 1 + row}: time {time[row]:.9g} s does not increase "
            f"past {time[row - 1]:.9g} s")

    # Vectors
    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], time):
                row = int(np.flatnonzero(data[:, column] != time)[0])
                raise WaveformError(
                    f"{path}:{body_start + 1 + row}: vector {column // 2 + 1} has its own "
                    f"time scale")
        labels = names[1::2] if names else [f"vector{index}" for index in range(1, width // 2 + 1)]
        columns = {label: data[:, column] for label, column in zip(labels, range(1, width, 2))}
    else:
        columns = {name: data[:, index] for index, name in enumerate(names[1:], start=1)}

    for name in signals or []:
        _find_column(columns, name, path)
    return Waveform(path=path, time=time, columns=columns)
