"""The q2 bench: the trim set at 27 C and 3.3 V as a test floor sets it, then Q at the corner.

    python3 -m jamb_biquad.trim          Q at the 10 MHz and top f0 codes, in1 at each DC level
    python3 -m jamb_biquad.trim codes    Q at the Q = 2 code over the 16 f0 codes, in1 at vcm

Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, once for each corner
and sample, and exits non-zero when a simulation or a reading fails.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import CircuitFailure, MeasurementError, response, tables
from . import commands as command_bench
from .blocks import codes, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "q2" / "filter.sp"
TARGET_Q = 2.0
TRIM_CODES = (0, 15)
FIRST_CODES = (3, 11)
IN1_OFFSETS_MV = (-20, 0, 20)
FLOOR = {"temp": 27, "vdd": 3.3, "vlogic": 1.8}
SWEEP = "ac dec 80 1meg 200meg"
CONTROL_HEAD = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(out) v(vcm) v(xdut.w2)\n"


def floor_header(text):
    """The corner's header at the test floor: same models, passives and seed, 27 C, 3.3 V and 1.8 V logic."""
    patterns = {"temp": r"(?m)^\.temp\s+\S+\s*$",
                "vdd": r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$",
                "vlogic": r"(?m)^\.param\s+vlogic\s*=\s*\S+\s*$"}
    for name, pattern in patterns.items():
        if len(re.findall(pattern, text)) != 1:
            raise MeasurementError(f"the corner's header does not set {name} exactly once")
        line = f".temp {FLOOR['temp']}" if name == "temp" else f".param {name}={FLOOR[name]}"
        text = re.sub(pattern, line, text)
    return text


def trim_bracket(first, second, target=TARGET_Q, span=TRIM_CODES):
    """The two neighbouring codes around the one that gives target, from (code, Q) at two codes.

    The triode lead adds phase in proportion to R, and R in proportion to the servo's reference, which
    the code steps evenly, so 1/Q is close to linear in the code."""
    (code1, q1), (code2, q2) = first, second
    if code1 == code2 or not all(math.isfinite(q) and q > 0 for q in (q1, q2)):
        raise MeasurementError("the trim search needs a positive Q at two different codes")
    slope = (1 / q2 - 1 / q1) / (code2 - code1)
    if slope <= 0:
        raise CircuitFailure(f"Q does not fall as the trim rises ({q1:.4g} at {code1}, {q2:.4g} at {code2})")
    code = code1 + (1 / target - 1 / q1) / slope
    low = min(max(math.floor(code), span[0]), span[1] - 1)
    return low, low + 1


def nearest(measured, target=TARGET_Q):
    """The code of {code: Q} whose Q lies nearest target; the lower code where two are as near."""
    if not measured:
        raise MeasurementError("no trim code was measured")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target))


def furthest(values, target=TARGET_Q):
    """The value furthest from target."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("Q is missing at an in1 level")
    return max(values, key=lambda value: abs(value - target))


def deck(header, netlist, trim, control):
    text = DECK.read_text()
    if not re.search(r"(?im)^\.subckt\s+vdga\b", Path(netlist).read_text()):
        raise MeasurementError("the netlist has no vdga")
    for mark, value in (("@HEADER@", str(header)), ("@NETLIST@", str(netlist)), ("@ROOT@", str(ROOT)),
                        ("@TRIM@", str(trim))):
        text = text.replace(mark, value)
    return text + "\n" + CONTROL_HEAD + control + ".endc\n.end\n"


def bandpass(folder, name):
    columns = tables.read(Path(folder) / name)
    frequency = tables.scale(columns)
    return frequency, columns, response.bandpass(frequency, tables.column(columns, "v(out)", name))


def search(folder, header, netlist):
    """Q at the top f0 and Q = 2 codes at the test floor for each code tried, and the code chosen."""
    named = codes()
    measured = {}

    def run(name, trims):
        lines = [f"alterparam f0_code = {named['f0_top']}", f"alterparam q_code = {named['q2']}"]
        for trim in trims:
            lines += [f"alterparam lead_trim = {trim}", "reset", SWEEP, f"wrdata {name}_{trim}.txt v(out)"]
        simulate(folder, name, deck(header, netlist, trims[0], "\n".join(lines) + "\n"))
        for trim in trims:
            measured[trim] = bandpass(folder, f"{name}_{trim}.txt")[2][1]

    run("floor_first", FIRST_CODES)
    bracket = [code for code in trim_bracket(*((code, measured[code]) for code in FIRST_CODES)) if code not in measured]
    if bracket:
        run("floor_bracket", bracket)
    return measured, nearest(measured)


def measure(folder, header, netlist, trim):
    """Q at the 10 MHz and top f0 codes at the corner, with in1 at each DC level, the trim held."""
    named = codes()
    lines = [f"alterparam q_code = {named['q2']}"]
    for offset in IN1_OFFSETS_MV:
        for tag, code in (("q10", named["f0_10mhz"]), ("qtop", named["f0_top"])):
            lines += [f"alterparam in1_offset = {offset / 1e3}", f"alterparam f0_code = {code}", "reset", SWEEP,
                      f"wrdata {tag}_{offset}.txt v(out) v(vcm) v(xdut.w2)"]
    simulate(folder, "corner", deck(header, netlist, trim, "\n".join(lines) + "\n"))

    figures = {}
    for tag, name in (("q10", "q"), ("qtop", "q_top")):
        qs = {}
        for offset in IN1_OFFSETS_MV:
            frequency, columns, (f0, qs[offset]) = bandpass(folder, f"{tag}_{offset}.txt")
            if offset == 0:
                at = int(np.argmin(np.abs(frequency - f0)))
                prefix = "f0_mhz" if tag == "q10" else "f0_top_mhz"
                figures[prefix] = f0 / 1e6
                if tag == "q10":
                    vcm, w2 = (tables.column(columns, node) for node in ("v(vcm)", "v(xdut.w2)"))
                    figures["vcm_ripple_pct"] = abs(vcm[at]) / abs(w2[at]) * 100
        for offset, q in qs.items():
            figures[f"{name}_in1_{'m' if offset < 0 else 'p' if offset > 0 else ''}{abs(offset)}mv"] = q
        figures[name] = furthest(qs.values())
    return figures


def over_codes(folder, header, netlist, trim, codes_count=16):
    """Q at the Q = 2 code and each f0 code at the corner, the trim held, and the widest miss of 2."""
    named = codes()
    lines = [f"alterparam q_code = {named['q2']}"]
    for code in range(codes_count):
        lines += [f"alterparam f0_code = {code}", "reset", SWEEP, f"wrdata bp_code{code}.txt v(out)"]
    simulate(folder, "codes", deck(header, netlist, trim, "\n".join(lines) + "\n"))
    figures = {}
    for code in range(codes_count):
        f0, figures[f"q_f0_code{code}"] = bandpass(folder, f"bp_code{code}.txt")[2]
        figures[f"f0_code{code}_mhz"] = f0 / 1e6
    worst = furthest(figures[f"q_f0_code{code}"] for code in range(codes_count))
    figures["q_codes_worst_pct"] = 100 * (worst / TARGET_Q - 1)
    return figures


def trimmed(folder, environment):
    folder = Path(folder)
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    floor = folder / "floor_header.spice"
    floor.write_text(floor_header(header.read_text()))
    measured, trim = search(folder, floor, netlist)
    return header, netlist, trim, {"trim_code": trim, "q_trim": measured[trim], "trim_runs": len(measured)}


def q2_figures(folder, environment):
    header, netlist, trim, figures = trimmed(folder, environment)
    return figures | measure(folder, header, netlist, trim)


def codes_figures(folder, environment):
    header, netlist, trim, figures = trimmed(folder, environment)
    return figures | over_codes(folder, header, netlist, trim)


def main(argv):
    commands = {(): q2_figures, ("codes",): codes_figures}
    if tuple(argv) not in commands:
        print("usage: python3 -m jamb_biquad.trim [codes]", file=sys.stderr)
        return 2
    return command_bench.run("q2 bench", commands[tuple(argv)])

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
