"""Runs left by `signoff sim CONFIG BENCH --out FOLDER`, one folder a bench and corner."""

from pathlib import Path

import numpy as np

from . import MeasurementError, response, tables


def folder(out, bench, corner, log="run.log"):
    """FOLDER/spec/BENCH/CORNER, which must hold the run's log (run.log of a deck, command.log of a command)."""
    path = Path(out) / "spec" / bench / corner
    if not (path / log).is_file():
        raise MeasurementError(f"{out} holds no {bench} run at {corner} ({path / log} is missing)")
    return path


def ac(path, node="v(out)"):
    columns = tables.read(path)
    return tables.scale(columns), tables.column(columns, node, path)


def bandpass(run, names):
    """Arrays of f0 and Q of the band-pass tables of one run, in the order named."""
    figures = [response.bandpass(*ac(Path(run) / name)) for name in names]
    return tuple(np.array(values) for values in zip(*figures))
