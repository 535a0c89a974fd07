"""The ag_cascodes bench: vds - vdsat of cell A's cascodes in the filter and in ag_cell_a alone.

    python3 -m jamb_biquad.cascodes

Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, prints the margins
in mV, and exits non-zero when a simulation or a reading fails.
"""

import math
import re
import sys
from pathlib import Path

from . import MeasurementError, tables
from . import commands as command_bench
from .blocks import ROOT, simulate

DECK = ROOT / "benches" / "blocks" / "ag_cascodes.sp"
CONTROL_HEAD = ".control\nset num_threads=1\n"

# gate and channel nets of each cascode of cell A in the drawn VDGA
ROLES = {
    "mn5": ("nfet", "xa_spa", {"xa_dn1", "vdd"}),
    "mn6": ("nfet", "xa_spa", {"xa_dn2", "z"}),
    "mp5": ("pfet", "xa_snb", {"xa_dp1", "vss"}),
    "mp6": ("pfet", "xa_snb", {"xa_dp2", "z"}),
}
SHIFTS = (("lo", -0.15), ("mid", 0.0), ("hi", 0.15))


def _vdga_lines(text):
    body = re.search(r"^\.subckt\s+vdga\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError("the netlist has no vdga subcircuit")
    joined = re.sub(r"\n\+", " ", body.group(0))
    return [line.split() for line in joined.splitlines()[1:] if line.strip() and not line.startswith("*")]


def cascodes(text):
    """Instance path inside vdga and kind of each cascode of cell A, drawn or schematic."""
    lines = _vdga_lines(text)
    for words in lines:
        if words[0].lower() == "xa" and words[-1].lower() in ("ag_cell", "ag_cell_a"):
            return {role: (f"xa.x{role}", kind) for role, (kind, _, _) in ROLES.items()}
    found = {}
    for role, (kind, gate, channel) in ROLES.items():
        hits = [words for words in lines if len(words) >= 6 and words[0].lower().startswith("x")
                and f"{kind}_g5v0d10v5" in words[5] and words[2] == gate and {words[1], words[3]} == channel]
        if len(hits) != 1:
            raise MeasurementError(f"the vdga subcircuit has {len(hits)} devices in the place of cell A's {role}")
        found[role] = (hits[0][0].lower(), kind)
    return found


def _margin(path, kind):
    device = f"@m.{path}.msky130_fd_pr__{kind}_g5v0d10v5"
    return f"1000 * (abs({device}[vds]) - abs({device}[vdsat]))"


def control(filter_devices):
    lines = ["op"]
    for vdga in (1, 2):
        for role, (path, kind) in filter_devices.items():
            name = f"a{vdga}_{role}_mv"
            lines += [f"let {name} = {_margin(f'xdut.xv{vdga}.{path}', kind)}",
                      f'echo "{name} = $&{name}" >> margins.txt']
        lines += [f"let z{vdga}_mv = 1000 * (v(xdut.xv{vdga}.z) - v(vcm))",
                  f'echo "z{vdga}_mv = $&z{vdga}_mv" >> margins.txt']
    for tag, shift in SHIFTS:
        lines += [f"alter vshift dc = {shift}", "op"]
        for role, (kind, _, _) in ROLES.items():
            name = f"cell_a_{role}_{tag}_mv"
            lines += [f"let {name} = {_margin(f'xcella.x{role}', kind)}",
                      f'echo "{name} = $&{name}" >> margins.txt']
    return "\n".join(lines) + "\n"


def expected():
    names = [f"a{vdga}_{role}_mv" for vdga in (1, 2) for role in ROLES] + ["z1_mv", "z2_mv"]
    return names + [f"cell_a_{role}_{tag}_mv" for tag, _ in SHIFTS for role in ROLES]


def read_margins(path):
    """The printed margins, every one of them present and finite, with the least of each group."""
    path = Path(path)
    values = tables.read_figures(path)
    figures = {}
    for name in expected():
        if name not in values or not math.isfinite(values[name]):
            raise MeasurementError(f"{path.name} has no finite {name}")
        figures[name] = values[name]
    figures["filter_least_mv"] = min(figures[f"a{vdga}_{role}_mv"] for vdga in (1, 2) for role in ROLES)
    figures["cell_a_least_mv"] = min(figures[f"cell_a_{role}_{tag}_mv"] for tag, _ in SHIFTS for role in ROLES)
    return figures


def run(folder, environment):
    netlist = Path(environment["SIGNOFF_NETLIST"])
    text = DECK.read_text()
    for mark, value in (("@HEADER@", environment["SIGNOFF_HEADER"]), ("@NETLIST@", str(netlist)),
                        ("@ROOT@", str(ROOT))):
        text = text.replace(mark, value)
    (Path(folder) / "margins.txt").unlink(missing_ok=True)
    simulate(folder, "ag_cascodes", text + "\n" + CONTROL_HEAD + control(cascodes(netlist.read_text())) + ".endc\n.end\n")
    return read_margins(Path(folder) / "margins.txt")


def main():
    return command_bench.run("ag_cascodes", run)

if __name__ == "__main__":
    sys.exit(main())
