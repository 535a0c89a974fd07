"""The model bench: block simulations at one corner, the model's parameters, and its figures.

    python3 -m jamb_biquad.blocks model        f0, Q and noise of the model against the filter
    python3 -m jamb_biquad.blocks parameters   block parameters of every code, for the code sweep

Both run in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and exit
non-zero when a simulation or a reading fails.
"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, model, noise, response, spicelog, tables
from . import commands as command_bench

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
REFERENCE_HZ = 1e7
Z_NODES = {1: "xv1.xvdga.z", 2: "xv2.xvdga.z"}
CONTROL_HEAD = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"


def source_ohm():
    """The drive's source impedance of benches/drive_ac.inc, in series with C1 in the BP runs."""
    text = (ROOT / "benches" / "drive_ac.inc").read_text()
    found = re.search(r"^\.param\s+source_ohm\s*=\s*([\d.]+)\s*$", text, re.M)
    if not found:
        raise MeasurementError("benches/drive_ac.inc has no .param source_ohm")
    return float(found.group(1))


def codes():
    """The named codes of benches/codes.inc."""
    text = (ROOT / "benches" / "codes.inc").read_text()
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", text, re.M))
    try:
        return {name: int(found[name]) for name in ("f0_top", "f0_bottom", "f0_10mhz", "q1", "q2")}
    except KeyError as missing:
        raise MeasurementError(f"benches/codes.inc has no .param {missing}") from None


def deck(name, control, environment):
    text = (DECKS / f"{name}.sp").read_text()
    for mark, value in (("@HEADER@", environment["SIGNOFF_HEADER"]),
                        ("@NETLIST@", environment["SIGNOFF_NETLIST"]), ("@ROOT@", str(ROOT))):
        text = text.replace(mark, value)
    if "LEAD_TRIM" in environment:
        text += f"\n.param lead_trim = {environment['LEAD_TRIM']}\n"
    return text + "\n" + CONTROL_HEAD + control + ".endc\n.end\n"


def with_trim(folder, environment):
    """The environment with the trim that the q2 bench's search finds at 27 C and 3.3 V."""
    from . import trim

    floor = Path(folder) / "floor_header.spice"
    floor.write_text(trim.floor_header(Path(environment["SIGNOFF_HEADER"]).read_text()))
    _, code = trim.search(folder, floor, Path(environment["SIGNOFF_NETLIST"]))
    return {**environment, "LEAD_TRIM": str(code)}, code


def simulate(folder, name, text):
    """Run one deck with ngspice in folder; a failed run or an operating point that is not a DC solution raises."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped on {path.name} with exit {result.returncode}, see {log.name}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise MeasurementError(f"{path.name}: ngspice says '{errors[0].strip()}'")
    fallback = spicelog.fallback_lines(log.read_text())
    if fallback:
        raise MeasurementError(f"{path.name}: the operating point is not a DC solution ('{fallback[0]}')")


def _table(folder, name, least_rows=2):
    columns = tables.read(Path(folder) / name, least_rows)
    return tables.scale(columns), columns


def _at(frequency, values, where):
    index = int(np.argmin(np.abs(np.log(frequency / where))))
    if abs(math.log(frequency[index] / where)) > 1e-6:
        raise MeasurementError(f"the sweep has no point at {where:.4g} Hz")
    return values[index]


def dc_lines(name, nodes):
    """Control lines that write each node's operating point against vcm, in mV, as 'node = value'."""
    lines = []
    for k, (label, vector) in enumerate(nodes.items()):
        lines += [f"let level = 1000 * ({vector} - v(vcm))", f"echo \"{label} = $&level\" {'>' if k == 0 else '>>'} {name}"]
    return lines


def dc_levels(folder, name):
    """{node: mV from vcm} of a file written by dc_lines."""
    path = Path(folder) / name
    levels = tables.read_figures(path)
    if not levels or not all(math.isfinite(value) for value in levels.values()):
        raise MeasurementError(f"{path} holds no finite levels")
    return levels


# block simulations

def run_cells(folder, environment, f0_codes, q_codes, with_noise):
    named = codes()
    lines = ["save i(va1) i(va2) i(vh1) i(vl1) i(vh2) i(vl2) v(out)"]
    for code in f0_codes:
        lines += [f"alterparam f0_code = {code}", f"alterparam q_code = {named['q1']}", "reset",
                  "ac dec 5 100k 10meg", f"wrdata gm_f0_{code}.txt i(va1) i(va2)"]
    for code in q_codes:
        lines += [f"alterparam f0_code = {named['f0_10mhz']}", f"alterparam q_code = {code}", "reset",
                  "ac dec 5 100k 10meg", f"wrdata gm_q_{code}.txt i(vh1) i(vl1) i(vh2) i(vl2)"]
    if with_noise:
        lines += [f"alterparam f0_code = {named['f0_10mhz']}", f"alterparam q_code = {named['q1']}", "reset"]
        for cell, node in (("a", "na1"), ("b", "nh1"), ("c", "nl1"), ("buffer", "out")):
            source = "vbuf" if cell == "buffer" else "vdp"
            lines += [f"noise v({node}) {source} dec 10 100k 100meg", "setplot previous",
                      f"wrdata noise_{cell}.txt onoise_spectrum"]
        lines += ["alter vbuf ac = 1", "alter vdp ac = 0", "alter vdn ac = 0", "ac dec 10 100k 100meg",
                  "wrdata buffer_gain.txt v(out)"]
    simulate(folder, "cells", deck("cells", "\n".join(lines) + "\n", environment))


def _tag(q_code, f0_code):
    return f"q{q_code}" if f0_code == codes()["f0_10mhz"] else f"q{q_code}_f{f0_code}"


def run_vdga(folder, environment, q_code, f0_code=None):
    f0_code = codes()["f0_10mhz"] if f0_code is None else f0_code
    tag = _tag(q_code, f0_code)
    z1, z2 = (f"v({Z_NODES[k]})" for k in (1, 2))
    lines = [f"save {z1} v(w1) {z2} v(w2) v(vcm) i(vp1) i(vn1) i(vp2) i(vn2)",
             f"alterparam f0_code = {f0_code}", f"alterparam q_code = {q_code}", "reset", "op"]
    lines += dc_lines(f"dc_{tag}.txt", {"z1": z1, "z2": z2, "w1": "v(w1)", "w2": "v(w2)"})
    runs = (("iz1", f"{z1} v(w1)"), ("iw1", "v(w1)"), ("vp1", f"{z1} i(vp1)"), ("vn1", f"{z1} i(vn1)"),
            ("iz2", f"{z2} v(w2)"), ("iw2", "v(w2)"), ("vp2", f"{z2} i(vp2)"), ("vn2", f"{z2} i(vn2)"))
    previous = None
    for source, vectors in runs:
        if previous:
            lines.append(f"alter {previous} ac = 0")
        lines += [f"alter {source} ac = 1", "ac dec 10 100k 100meg", f"wrdata {source}_{tag}.txt {vectors}"]
        previous = source
    simulate(folder, f"vdga_{tag}", deck("vdga", "\n".join(lines) + "\n", environment))


def capacitor_lines(netlist):
    """The floating capacitor of the drawn VDGA: its MIM units and the wiring between its plates."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+vdga\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError(f"{netlist} has no vdga subcircuit")
    lines = []
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and {words[1], words[2]} == {"top", "cap"}:
            lines.append(line)
    if not any("cap_mim" in line for line in lines):
        raise MeasurementError(f"{netlist}: the vdga subcircuit has no MIM unit between top and cap")
    return lines


def run_capacitor(folder, environment):
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    text = ("model capacitor: the floating capacitor of the drawn VDGA at the corner\n" + header + "\n"
            + "\n".join(capacitor_lines(environment["SIGNOFF_NETLIST"]))
            + "\nvtop top 0 dc 0 ac 1\nvcap cap 0 0\n" + CONTROL_HEAD
            + "ac lin 1 1meg 1meg\nwrdata capacitor.txt i(vcap)\n.endc\n.end\n")
    simulate(folder, "capacitor", text)
    frequency, columns = _table(folder, "capacitor.txt", least_rows=1)
    current = tables.column(columns, "i(vcap)")
    return float(abs(np.imag(current[0])) / (2 * math.pi * frequency[0]))


def run_filter(folder, environment):
    named = codes()
    nodes = {"z1": "v(xdut.xv1.z)", "z2": "v(xdut.xv2.z)", "w1": "v(xdut.w1)", "w2": "v(xdut.w2)"}
    lines = [f"save v(out) v(vcm) {' '.join(nodes.values())}", "op"] + dc_lines("dc_filter.txt", nodes)
    for q in (named["q1"], named["q2"]):
        lines += [f"alterparam q_code = {q}", "reset", "ac dec 100 1meg 100meg", f"wrdata filter_bp_q{q}.txt v(out)"]
    lines += [f"alterparam q_code = {named['q1']}", "alterparam drive1 = 1", "alterparam drive2 = 0", "reset",
              "noise v(out) vin1 dec 20 100k 100meg", "setplot previous", "wrdata filter_noise.txt onoise_spectrum"]
    simulate(folder, "filter", deck("filter", "\n".join(lines) + "\n", environment))


# parameters from the block tables

def _gm(folder, name, column):
    frequency, columns = _table(folder, name)
    values = tables.column(columns, column)
    low, high = _at(frequency, values, 1e5), _at(frequency, values, REFERENCE_HZ)
    return abs(np.real(low)), float(-np.angle(high / low))


def cell_gms(folder, f0_codes, q_codes):
    gm = {"a1": {}, "a2": {}, "h1": {}, "l1": {}, "h2": {}, "l2": {}}
    phase = {}
    for code in f0_codes:
        for cell, column in (("a1", "i(va1)"), ("a2", "i(va2)")):
            gm[cell][code], phase[(cell, code)] = _gm(folder, f"gm_f0_{code}.txt", column)
    for code in q_codes:
        for cell in ("h1", "l1", "h2", "l2"):
            gm[cell][code], phase[(cell, code)] = _gm(folder, f"gm_q_{code}.txt", f"i(v{cell})")
    return gm, phase


def vdga_parameters(folder, q_code, capacitor, f0_code=None, reference_hz=REFERENCE_HZ, lead_ohm=None):
    """Model parameters of both VDGAs at one code, from the injections into the drawn VDGAs; the
    phases and the reactive parts are read at reference_hz, near the code's f0. The triode lead's
    R is fitted from Yz unless lead_ohm gives it."""
    f0_code = codes()["f0_10mhz"] if f0_code is None else f0_code
    tag, omega = _tag(q_code, f0_code), 2 * math.pi * reference_hz
    result = {}
    for k in (1, 2):
        z = f"v({Z_NODES[k]})"
        frequency, columns = _table(folder, f"iz{k}_{tag}.txt")
        vz, vw = tables.column(columns, z), tables.column(columns, f"v(w{k})")
        y_z, beta = 1 / vz, vw / vz
        _, columns = _table(folder, f"iw{k}_{tag}.txt")
        y_w = 1 / tables.column(columns, f"v(w{k})")
        _, columns = _table(folder, f"vp{k}_{tag}.txt")
        gm_a = tables.column(columns, z) * y_z
        c_p = -np.imag(tables.column(columns, f"i(vp{k})")) / (2 * math.pi * frequency)
        _, columns = _table(folder, f"vn{k}_{tag}.txt")
        gm_an = -tables.column(columns, z) * y_z
        c_n = -np.imag(tables.column(columns, f"i(vn{k})")) / (2 * math.pi * frequency)

        low, high = (lambda values: _at(frequency, values, 1e5)), (lambda values: _at(frequency, values, reference_hz))
        g_z = float(np.real(low(y_z)))
        # Re Yz - g_z = w^2 C^2 R / (1 + (w C R)^2) at the reference, solved for the smaller R
        excess = float(np.real(high(y_z))) - g_z
        if lead_ohm is None:
            r = 0.0
            for _ in range(20):
                r = excess / (omega * capacitor) ** 2 * (1 + (omega * capacitor * r) ** 2)
        else:
            r = float(lead_ohm)
        cap_branch = omega * capacitor / (1 + (omega * capacitor * r) ** 2)
        c_z = (float(np.imag(high(y_z))) - cap_branch) / omega
        g_w = float(np.real(low(y_w)))
        c_w = float(np.imag(high(y_w))) / omega
        gm_b_ref = high(beta) * high(y_w)
        phases = {"cell A from p": -np.angle(high(gm_a)), "cell A from n": -np.angle(high(gm_an)),
                  "cell B": -np.angle(gm_b_ref)}
        for name, phase in phases.items():
            # a path's own phase is a few degrees; half a turn is a sign slip, a quarter a broken path
            if abs(phase) > math.pi / 4:
                raise MeasurementError(f"VDGA{k}: {name} turns by {math.degrees(phase):.0f} deg at {reference_hz:.3g} Hz")
        result[k] = {
            "gm_a": float(abs(np.real(low(gm_a)))),
            "tau_a": model.delay_from_phase(float(phases["cell A from p"]), omega),
            "tau_an": model.delay_from_phase(float(phases["cell A from n"]), omega),
            "g_z": g_z, "c_z": c_z, "r": r, "c": capacitor,
            "gm_b": float(abs(np.real(low(beta) * low(y_w)))), "tau_b": model.delay_from_phase(float(phases["cell B"]), omega),
            "g_w": g_w, "c_w": c_w,
            "c_in_p": float(high(c_p)), "c_in_n": float(high(c_n)),
        }
    return result


def loaded(parameters):
    """The two VDGAs as the filter joins them: w1 carries cell A2's p input, w2 cell A1's n input
    and cell A2's own n input, which the fixture holds on sources."""
    first, second = dict(parameters[1]), dict(parameters[2])
    first["c_w"] += second["c_in_p"]
    second["c_w"] += first["c_in_n"] + second["c_in_n"]
    return [model.Vdga(gm_a=p["gm_a"], c=p["c"], c_z=p["c_z"], g_z=p["g_z"], r=p["r"], gm_b=p["gm_b"],
                       g_w=p["g_w"], c_w=p["c_w"],
                       tau_a=p["tau_a"], tau_an=p["tau_an"], tau_b=p["tau_b"])
            for p in (first, second)]


def noise_sources(folder, temperature):
    spectra = {}
    for cell in ("a", "b", "c", "buffer"):
        frequency, columns = _table(folder, f"noise_{cell}.txt")
        spectra[cell] = np.real(tables.column(columns, "onoise_spectrum"))
    gain_frequency, columns = _table(folder, "buffer_gain.txt")
    gain = abs(_at(gain_frequency, tables.column(columns, "v(out)"), 1e5))
    return model.Noise(frequency=frequency, cell_a=spectra["a"], cell_b=spectra["b"], cell_c=spectra["c"],
                       buffer=spectra["buffer"], buffer_gain=gain, temperature=temperature + 273.15)


# the two commands

def model_figures(folder, environment):
    named = codes()
    environment, trim_code = with_trim(folder, environment)
    run_cells(folder, environment, [], [], with_noise=True)
    capacitor = run_capacitor(folder, environment)
    run_filter(folder, environment)
    figures = {"c_pf": capacitor * 1e12, "trim_code": trim_code}
    for label, q in (("q1", named["q1"]), ("q2", named["q2"])):
        run_vdga(folder, environment, q)
        v1, v2 = loaded(vdga_parameters(folder, q, capacitor))
        f0, quality = model.bandpass_f0_q(model.Vdga(**{**v1.__dict__, "r": v1.r + source_ohm()}), v2)
        frequency, columns = _table(folder, f"filter_bp_q{q}.txt")
        f0_transistors, q_transistors = response.bandpass(frequency, tables.column(columns, "v(out)"))
        _, _, rightmost = model.dominant(v1, v2)
        figures |= {f"f0_model_{label}_mhz": f0 / 1e6, f"f0_transistors_{label}_mhz": f0_transistors / 1e6,
                    f"f0_error_{label}_pct": 100 * (f0 / f0_transistors - 1),
                    f"q_model_{label}": quality, f"q_transistors_{label}": q_transistors,
                    f"q_error_{label}_pct": 100 * (quality / q_transistors - 1),
                    f"rightmost_pole_{label}_per_us": rightmost * 1e-6}
        if label == "q1":
            fixture, whole = dc_levels(folder, f"dc_{_tag(q, named['f0_10mhz'])}.txt"), dc_levels(folder, "dc_filter.txt")
            figures |= {f"{node}_mv": fixture[node] for node in ("z1", "z2")}
            figures |= {f"{node}_filter_mv": whole[node] for node in ("z1", "z2")}
            figures |= {"gm_a1_ms": v1.gm_a * 1e3, "c_z1_ff": v1.c_z * 1e15, "c_w1_ff": v1.c_w * 1e15,
                        "c_w2_ff": v2.c_w * 1e15, "r_z1_kohm": 1e-3 / v1.g_z, "r_w1_kohm": 1e-3 / v1.g_w,
                        "r_lead1_ohm": v1.r, "phase_a1_deg": math.degrees(math.atan(2 * math.pi * REFERENCE_HZ * v1.tau_a)),
                        "phase_an1_deg": math.degrees(math.atan(2 * math.pi * REFERENCE_HZ * v1.tau_an)),
                        "phase_b1_deg": math.degrees(math.atan(2 * math.pi * REFERENCE_HZ * v1.tau_b))}
            sources = noise_sources(folder, float(environment.get("SIGNOFF_TEMP", "27")))
            grid = np.geomspace(1e5, 1e8, 301)
            figures["noise_model_uv"] = model.noise_rms(grid, model.output_noise(grid, v1, v2, sources)) * 1e6
            frequency, columns = _table(folder, "filter_noise.txt")
            measured = noise.rms(frequency, np.real(tables.column(columns, "onoise_spectrum")), 1e5, 1e8)
            figures["noise_transistors_uv"] = measured * 1e6
            figures["noise_error_pct"] = 100 * (figures["noise_model_uv"] / figures["noise_transistors_uv"] - 1)
    figures["f0_error_pct"] = max(abs(figures["f0_error_q1_pct"]), abs(figures["f0_error_q2_pct"]))
    return figures


def parameter_record(folder, environment):
    """Every block parameter that the code sweep needs, written to parameters.json."""
    named = codes()
    environment, trim_code = with_trim(folder, environment)
    run_cells(folder, environment, range(16), range(8), with_noise=False)
    capacitor = run_capacitor(folder, environment)
    gm, phase = cell_gms(folder, range(16), range(8))
    record = {"corner": environment.get("SIGNOFF_CORNER"), "seed": environment.get("SIGNOFF_SEED"), "trim_code": trim_code,
              "capacitor": capacitor, "cells": {cell: {str(k): v for k, v in values.items()} for cell, values in gm.items()},
              "vdga": {}, "dc_mv": {}}
    for q in (named["q1"], named["q2"]):
        run_vdga(folder, environment, q)
        record["vdga"][str(q)] = vdga_parameters(folder, q, capacitor)
        record["dc_mv"][str(q)] = dc_levels(folder, f"dc_{_tag(q, named['f0_10mhz'])}.txt")
    (Path(folder) / "parameters.json").write_text(json.dumps(record, indent=1))
    return {"gm_a1_code15_ms": gm["a1"][15] * 1e3, "gm_h1_q7_ms": gm["h1"][7] * 1e3}


def main(argv):
    commands = {"model": model_figures, "parameters": parameter_record}
    if len(argv) != 1 or argv[0] not in commands:
        print(f"usage: python3 -m jamb_biquad.blocks {{{','.join(commands)}}}", file=sys.stderr)
        return 2
    return command_bench.run("model bench", commands[argv[0]])

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
