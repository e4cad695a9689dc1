"""Read ngspice wrdata files and check waveform arrays."""

import math
import pathlib
import re

import numpy as np

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def load(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the header names ('time', 'v(dq)', ...).
    Raises ValueError naming the file and line for anything that cannot be read.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty file")
    header_line, names = numbered[0]
    if all(NUMBER.match(name) for name in names):
        raise ValueError(f"{path}:{header_line}: no header of vector names")
    if names[0] != "time":
        raise ValueError(f"{path}:{header_line}: first column is {names[0]!r}, not 'time'")
    if len(names) < 2:
        raise ValueError(f"{path}:{header_line}: header names no vector")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{header_line}: repeated vector name in header")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        row = []
        for field in fields:
            if field.lower().lstrip("+-") == "nan":
                raise ValueError(f"{path}:{number}: NaN")
            if not NUMBER.match(field):
                raise ValueError(f"{path}:{number}: cannot parse {field!r}")
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {field!r} is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{numbered[bad + 1][0]}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def check(t, *values):
    """Return t and values as float arrays after checking them as one waveform.

    Time must be finite and strictly increasing, every value array finite and
    of the same length, with at least two points.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("waveform needs at least two time points")
    if not np.all(np.isfinite(t)):
        raise ValueError("time contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise ValueError(f"waveform has {value.size} values for {t.size} time points")
        if not np.all(np.isfinite(value)):
            raise ValueError("waveform contains NaN or infinity")
        arrays.append(value)
    return (t, *arrays)


def finite(value, name):
    """Return value as a float, raising ValueError if it is not a finite number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number
