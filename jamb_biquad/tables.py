"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read(path, least_rows=2):
    """Return {name: column}. A complex vector's two columns come back as one complex column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least_rows + 1:
        raise MeasurementError(f"{path} holds fewer than {least_rows} rows of data")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row is not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not have the {len(header)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name, path=""):
    if name not in columns:
        raise MeasurementError(f"{path or 'the table'} has no column {name} (it has {', '.join(columns)})")
    return columns[name]


def scale(columns):
    """The first column (frequency or time), checked to rise."""
    first = next(iter(columns.values()))
    values = np.real(first)
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("the scale column does not rise")
    return values



def read_figures(path):
    """{name: value} of a file of 'name = number' lines, as ngspice's print and echo write them.

    Blank lines are passed over; a missing file, a line of another form or a value that is not a
    number fails. Whether a value must be finite, or which names must be there, is the caller's."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip().isidentifier():
            raise MeasurementError(f"{path.name}: unreadable line '{line.strip()}', not 'name = number'")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path.name}: {name.strip()} is not a number") from None
    return figures
