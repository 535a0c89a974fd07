"""What ngspice's log tells of the run: whether its operating point is a DC solution."""

from pathlib import Path

from . import CircuitFailure, MeasurementError

# ngspice 45 prints these on stderr once gmin and source stepping have failed and it falls back
# to the end of a short transient, which need not be a DC solution
FALLBACK = ("source stepping failed", "Transient op started", "Transient op failed",
            "operating point could not be simulated")


def fallback_lines(text):
    marks = [mark.lower() for mark in FALLBACK]
    return [line.strip() for line in text.splitlines() if any(mark in line.lower() for mark in marks)]


def check_operating_point(folder):
    """Raise CircuitFailure where the run's operating point fell back to a transient one."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = fallback_lines(path.read_text(errors="replace"))
    if lines:
        raise CircuitFailure(f"the operating point is not a DC solution, ngspice says '{lines[0]}'")
