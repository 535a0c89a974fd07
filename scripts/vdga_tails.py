"""The vdga_tails bench: the tail and reference currents of every Arbel-Goldminz unit of the drawn VDGA.

    python3 scripts/vdga_tails.py

Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which may be the
capacitance-only extraction or one with wire resistance, and prints each device's drain current in
uA and the spread of each unit's tails. Devices are found by their nets; with wire resistance a net
is split into pieces NET__*, and every finger on the pieces of the same nets is summed.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from jamb_biquad import MeasurementError, tables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "vdga_tails.sp"

# net prefix and bias port of each unit
UNITS = {"a": ("xa", "iba"), "b": ("xccva_xb", "ibb"), "bx": ("xccva_xbx", "ibbx"),
         "c": ("xccva_xc", "ibc"), "cx": ("xccva_xcx", "ibcx")}

# kind, drain, gate and source of each device, in the unit's own net names
ROLES = {
    "mp7": ("pfet", "xr", "vpb", "vdd"),
    "mp8": ("pfet", "spa", "vpb", "vdd"),
    "mp9": ("pfet", "spb", "vpb", "vdd"),
    "mn7": ("nfet", "ib", "ib", "vss"),
    "mn8": ("nfet", "sna", "ib", "vss"),
    "mn9": ("nfet", "snb", "ib", "vss"),
    "mn10": ("nfet", "vpb", "ib", "vss"),
}
TAILS = ("mp8", "mp9", "mn8", "mn9")


class TailsError(Exception):
    pass


def net(unit, name):
    prefix, bias = UNITS[unit]
    if name in ("vdd", "vss"):
        return name
    if name == "ib":
        return bias
    return f"{prefix}_{name}"


def base(name):
    return name.split("__")[0].lower()


def vdga_devices(text):
    """Each MOS line of the vdga subcircuit as (name, drain, gate, source, kind), nets by their base name."""
    body = re.search(r"^\.subckt\s+vdga\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise TailsError("the netlist has no vdga subcircuit")
    devices = []
    for line in re.sub(r"\n\+", " ", body.group(0)).splitlines()[1:]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and "fet_g5v0d10v5" in words[5]:
            kind = "pfet" if "pfet" in words[5] else "nfet"
            devices.append((words[0].lower(), base(words[1]), base(words[2]), base(words[3]), kind))
    return devices


def find(text):
    """The instances that make up each unit's device, every unit and role present."""
    devices = vdga_devices(text)
    found = {}
    for unit in UNITS:
        for role, (kind, drain, gate, source) in ROLES.items():
            channel = {net(unit, drain), net(unit, source)}
            hits = [name for name, d, g, s, k in devices
                    if k == kind and g == net(unit, gate) and {d, s} == channel]
            if not hits:
                raise TailsError(f"the vdga subcircuit has no device in the place of {unit}'s {role}")
            found[(unit, role)] = (hits, kind)
    return found


def control(found):
    lines = ["op"]
    for (unit, role), (names, kind) in found.items():
        terms = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__{kind}_g5v0d10v5[id]" for name in names)
        lines += [f"let {unit}_{role}_ua = 1e6 * abs({terms})", f'echo "{unit}_{role}_ua = $&{unit}_{role}_ua" >> tails.txt']
    return "\n".join(lines) + "\n"


def figures(path):
    """The printed currents, every one present and finite, with each unit's tail spread in percent."""
    path = Path(path)
    try:
        values = tables.read_figures(path)
    except MeasurementError as error:
        raise TailsError(str(error)) from None
    result = {}
    for unit in UNITS:
        for role in ROLES:
            name = f"{unit}_{role}_ua"
            if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
                raise TailsError(f"{path.name} has no positive {name}")
            result[name] = values[name]
        for side, (first, second) in (("p", ("mp8", "mp9")), ("n", ("mn8", "mn9"))):
            low, high = sorted((result[f"{unit}_{first}_ua"], result[f"{unit}_{second}_ua"]))
            result[f"{unit}_{side}_split_pct"] = 100.0 * (high - low) / low
    return result


def run(folder, environment):
    netlist = Path(environment["SIGNOFF_NETLIST"])
    text = DECK.read_text()
    for mark, value in (("@HEADER@", environment["SIGNOFF_HEADER"]), ("@NETLIST@", str(netlist)),
                        ("@ROOT@", str(ROOT))):
        text = text.replace(mark, value)
    folder = Path(folder)
    (folder / "tails.txt").unlink(missing_ok=True)
    deck = folder / "vdga_tails.sp"
    deck.write_text(text + "\n.control\nset num_threads=1\n" + control(find(netlist.read_text())) + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "vdga_tails.log").write_text(log)
    if result.returncode != 0:
        raise TailsError(f"ngspice stopped with exit {result.returncode}, see vdga_tails.log")
    stops = [line for line in log.splitlines()
             if re.match(r"\s*error", line, re.I) or "Transient op started" in line]
    if stops:
        raise TailsError(f"ngspice says '{stops[0].strip()}'")
    return figures(folder / "tails.txt")


def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise TailsError(f"{name} is not set")
        result = run(os.environ["SIGNOFF_DIR"], os.environ)
    except TailsError as error:
        print(f"vdga_tails failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
