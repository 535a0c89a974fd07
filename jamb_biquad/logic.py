"""Figures of the code register's logic bench, read from vvp's output.

    python3 -m jamb_biquad.logic RUN_FOLDER
"""

import shutil
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
# the package first, since Icarus resolves a package only once it has been read
RTL = ("rtl/biquad_codes_pkg.sv", "rtl/biquad_qdecode.sv", "rtl/biquad_ctrl.sv")
BENCH = "tests/logic/biquad_ctrl_tb.sv"
CODE_LINES = "tests/logic/code_lines.sp"
TABLE = "code_lines.txt"
FIGURES = ("checks", "failures", "unknown_outputs")
TAIL = 12


def summary(text):
    """The bench's counts, each printed exactly once as 'name = count'."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            continue
        if name in found:
            raise MeasurementError(f"'{name}' is printed twice")
        if not value.strip().isdigit():
            raise MeasurementError(f"'{line.strip()}' is not 'name = count'")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"no summary line for {', '.join(missing)}")
    if found["checks"] == 0:
        raise MeasurementError("the bench made no check")
    return found


def step(what, command, folder, log):
    if shutil.which(command[0]) is None:
        raise MeasurementError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-TAIL:])
        raise MeasurementError(f"{what} failed with exit status {result.returncode}:\n{tail}")
    return result.stdout


def run_bench(folder, root=ROOT):
    folder = Path(folder).resolve()
    root = Path(root).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / TABLE
    table.unlink(missing_ok=True)

    # decode table as ngspice reads benches/codes.inc
    step("ngspice on the code table", ["ngspice", "-b", str(root / CODE_LINES)], folder, "code_lines.log")
    if not table.is_file():
        raise MeasurementError(f"ngspice wrote no {table}")

    executable = folder / "biquad_ctrl_tb.vvp"
    sources = [str(root / path) for path in RTL + (BENCH,)]
    step("iverilog", ["iverilog", "-g2012", "-o", str(executable), *sources], folder, "iverilog.log")
    output = step("vvp", ["vvp", "-n", str(executable), f"+codes={TABLE}"], folder, "vvp.log")
    return summary(output)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        figures = run_bench(argv[0])
    except MeasurementError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
