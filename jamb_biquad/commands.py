"""Entry point of the command benches, which signoff runs once for each corner and sample."""

import math
import os
import sys

from . import MeasurementError


def run(label, compute):
    """Print compute(folder, environment)'s figures as 'name = value'; 1 when a simulation or reading fails."""
    environment = dict(os.environ)
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not environment.get(name):
                raise MeasurementError(f"{name} is not set")
        figures = compute(environment["SIGNOFF_DIR"], environment)
    except MeasurementError as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{label} failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
