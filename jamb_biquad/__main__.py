"""Figures of the benches, printed as 'name = value' for the sign-off tool.

    python3 -m jamb_biquad BENCH RUN_FOLDER
"""

import contextlib
import sys
from pathlib import Path

import numpy as np

from . import CircuitFailure, MeasurementError, distortion, loop, noise, response, spicelog, tables, transient

# why figures are missing where the circuit, not the input, failed
missing = []


@contextlib.contextmanager
def figures_of(what):
    """Leave out a group of figures whose circuit did not behave, and say why; any other error stops."""
    try:
        yield
    except CircuitFailure as failure:
        missing.append(f"no {what}: {failure}")


def _ac(folder, name, node="v(out)"):
    path = Path(folder) / name
    columns = tables.read(path)
    return tables.scale(columns), tables.column(columns, node, path)


def _bandpass(folder, name):
    return response.bandpass(*_ac(folder, name))


def tune(folder):
    figures = {}
    with figures_of("f0 at the top code"):
        top, figures["q_top"] = _bandpass(folder, "bp_top.txt")
        figures["f0_top_mhz"] = top / 1e6
    with figures_of("f0 at the bottom code"):
        low, _ = _bandpass(folder, "bp_low.txt")
        figures["f0_low_mhz"] = low / 1e6
    if "f0_top_mhz" in figures and "f0_low_mhz" in figures:
        figures["f0_ratio"] = figures["f0_top_mhz"] / figures["f0_low_mhz"]
    return figures


def sweep(folder):
    figures, f0s = {}, []
    with figures_of("f0 sweep"):
        for code in range(16):
            f0, _ = _bandpass(folder, f"bp_code{code}.txt")
            f0s.append(f0)
            figures[f"f0_code{code}_mhz"] = f0 / 1e6
        figures["f0_step_min_pct"] = response.least_step_pct(f0s)
    for code in range(8):
        with figures_of(f"Q at Q code {code}"):
            figures[f"q_at_q{code}"] = _bandpass(folder, f"bp_q{code}.txt")[1]
    return figures


def q2(folder):
    figures = {}
    columns = tables.read(Path(folder) / "bp.txt")
    frequency = tables.scale(columns)
    out, vcm, w2 = (tables.column(columns, name) for name in ("v(out)", "v(vcm)", "v(xdut.w2)"))
    with figures_of("Q at the 10 MHz code"):
        f0, figures["q"] = response.bandpass(frequency, out)
        at = int(np.argmin(np.abs(frequency - f0)))
        figures |= {"f0_mhz": f0 / 1e6, "vcm_ripple_pct": abs(vcm[at]) / abs(w2[at]) * 100}
    with figures_of("Q at the top code"):
        top, figures["q_top"] = _bandpass(folder, "bp_top.txt")
        figures["f0_top_mhz"] = top / 1e6
    return figures


def modes(folder):
    frequency, lowpass = _ac(folder, "lp.txt")
    _, bandpass = _ac(folder, "bp.txt")
    _, highpass = _ac(folder, "hp.txt")
    fit = response.fit_modes(frequency, lowpass, bandpass, highpass)
    return {"fit_error_db": fit["error_db"], "fit_f0_mhz": fit["f0"] / 1e6, "fit_q": fit["q"],
            **dict(zip(("lp_error_db", "bp_error_db", "hp_error_db"), fit["errors_db"])),
            **dict(zip(("lp_gain", "bp_gain", "hp_gain"), fit["gains"]))}


# a fifth of the bench's 50 mV drive: below it the filter did not pass the tone, and the
# harmonics would be read against noise and feedthrough
THD_FLOOR_V = 10e-3


def thd(folder):
    figures = {}
    tone = tables.read(Path(folder) / "tone.txt", least_rows=1)
    frequency = float(tables.column(tone, "tone")[0])
    sweep = _ac(folder, "ac.txt")
    columns = tables.read(Path(folder) / "tran.txt")
    with figures_of("THD"):
        peak = response.peak_sample(*sweep)
        # the deck echoes the tone to six digits, so it must only be nearer the peak than any other sample
        nearest = sweep[0][np.argmin(np.abs(np.log(sweep[0] / frequency)))]
        if nearest != peak:
            raise MeasurementError(f"the tone ({frequency:.6g} Hz) is not the peak of the .ac record ({peak:.6g} Hz)")
        total, second, third = distortion.thd_pct(tables.scale(columns), tables.column(columns, "v(out)"), frequency,
                                                   periods=5, floor=THD_FLOOR_V)
        figures = {"thd_pct": total, "hd2_pct": second, "hd3_pct": third, "tone_mhz": frequency / 1e6}
    return figures


def step(folder):
    columns = tables.read(Path(folder) / "step.txt")
    setting = tables.read(Path(folder) / "stepinfo.txt", least_rows=1)
    start = float(tables.column(setting, "start")[0])
    size = float(tables.column(setting, "size")[0])
    ratio = transient.decay_ratio(tables.scale(columns), tables.column(columns, "v(out)"), start, size)
    return {"decay_ratio": ratio}


LEVEL_TOLERANCE = 10e-3


def startup(folder):
    columns = tables.read(Path(folder) / "startup.txt")
    time = tables.scale(columns)
    levels = tables.read(Path(folder) / "operating_point.txt", least_rows=1)
    figures = {}
    away = {}
    for name, node in (("out", "v(out)"), ("z2", "v(xdut.xv2.z)")):
        final = transient.final_level(time, tables.column(columns, node), 1e-6)
        away[name] = final - float(tables.column(levels, node)[0])
        figures[f"{name}_from_op_mv"] = away[name] * 1e3
    z2 = tables.column(columns, "v(xdut.xv2.z)")
    moving = transient.still_moving(time, z2, 1e-6)
    figures["z2_tail_mv"] = moving * 1e3

    with figures_of("settling time"):
        if moving > 2e-3:
            raise CircuitFailure(f"z2 still moves {moving * 1e3:.3g} mV over the last microsecond")
        for name, distance in away.items():
            if abs(distance) > LEVEL_TOLERANCE:
                raise CircuitFailure(f"{name} ends {distance * 1e3:.4g} mV away from the operating point of the "
                                     "same codes, so the start latched elsewhere")
        settle = transient.settle_time(time, tables.column(columns, "v(out)"), band=20e-3, window=1e-6, quiet=2e-3)
        figures["settle_us"] = settle * 1e6
    return figures


def noise_bench(folder):
    folder = Path(folder)
    columns = tables.read(folder / "noise.txt")
    density = np.real(tables.column(columns, "onoise_spectrum"))
    total = noise.rms(tables.scale(columns), density, 1e5, 1e8)
    listing = folder / "noise_terms.txt"
    if not listing.is_file():
        raise MeasurementError(f"{listing} is missing")
    terms = noise.device_terms(listing.read_text(errors="replace"))
    bad = noise.bad_terms(terms)
    if bad:
        raise MeasurementError(f"{len(bad)} device noise terms are negative or not a number, first {bad[0]}")
    return {"lp_noise_uvrms": total * 1e6, "noise_terms": len(terms)}


def ccva_loop(folder):
    figures, margins = {}, {}
    for probe in (1, 2):
        with figures_of(f"loop gain of VDGA{probe}'s CCVA"):
            frequency, driver_voltage = _ac(folder, f"voltage{probe}.txt", f"v(xdut.w{probe})")
            _, load_voltage = _ac(folder, f"voltage{probe}.txt", f"v(xdut.wf{probe})")
            _, driver_current = _ac(folder, f"current{probe}.txt", f"i(vprobe{probe})")
            gain = loop.loop_gain(driver_voltage, load_voltage, driver_current)
            margins[probe], crossing = loop.phase_margin(frequency, gain)
            figures[f"phase_margin_vdga{probe}_deg"] = margins[probe]
            figures[f"unity_gain_vdga{probe}_mhz"] = crossing / 1e6
    # the row takes the worse loop, and has no figure unless both were measured
    if len(margins) == 2:
        figures["phase_margin_deg"] = min(margins.values())
    return figures


def servo_loop(folder):
    with figures_of("loop gain of the servo"):
        frequency, driver_voltage = _ac(folder, "voltage.txt", "v(xdut.gls)")
        _, load_voltage = _ac(folder, "voltage.txt", "v(xdut.glsr)")
        _, driver_current = _ac(folder, "current.txt", "i(vprobe)")
        margin, crossing = loop.phase_margin(frequency, loop.loop_gain(driver_voltage, load_voltage, driver_current))
        return {"phase_margin_deg": margin, "unity_gain_khz": crossing / 1e3}


CAPACITOR = 4e-12


def ccva_w(folder):
    figures, lag = {}, {}
    for code in ("q1", "q2"):
        for node in ("w1", "w2"):
            frequency, impedance = _ac(folder, f"{node}_{code}.txt", f"v({node})")
            conductance, pole, capacitance = response.node_pole(frequency, impedance)
            figures[f"gm_{node}_{code}_ms"] = conductance * 1e3
            figures[f"cw_{node}_{code}_ff"] = capacitance * 1e15
            figures[f"fw_{node}_{code}_mhz"] = pole / 1e6
            lag[node, code] = capacitance / conductance
        # two equal leads cancel the sum of both w-node lags: 2 R C = sum of C_w / gmC
        figures[f"lead_{code}_ohm"] = (lag["w1", code] + lag["w2", code]) / (2 * CAPACITOR)
    return figures


def ccva_range(folder):
    path = Path(folder) / "range.txt"
    columns = tables.read(path)
    z, w, vcm = (np.real(tables.column(columns, name, path)) for name in ("v(z)", "v(w1)", "v(vcm)"))
    below, above = response.linear_range(z, w, float(np.mean(vcm)))
    return {"w_below_mv": below * 1e3, "w_above_mv": above * 1e3, "w_range_mv": min(below, above) * 1e3}


def printed(folder):
    """Figures that the deck wrote to figures.txt rather than printed, so they pass the log's check first."""
    path = Path(folder) / "figures.txt"
    figures = tables.read_figures(path)
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise MeasurementError(f"{path}: {bad[0]} is not a finite number")
    if not figures:
        raise MeasurementError(f"{path} holds no figure")
    return figures


BENCHES = {"tune": tune, "sweep": sweep, "q2": q2, "modes": modes, "thd": thd, "step": step,
           "startup": startup, "noise": noise_bench, "ccva_loop": ccva_loop, "servo_loop": servo_loop, "ccva_w": ccva_w,
           "ccva_range": ccva_range, "printed": printed}


def main(argv):
    if len(argv) != 2 or argv[0] not in BENCHES:
        print(f"usage: python3 -m jamb_biquad {{{','.join(BENCHES)}}} RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        with figures_of("figures of this bench"):
            figures = {}
            spicelog.check_operating_point(argv[1])
            figures = BENCHES[argv[0]](argv[1])
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for line in missing:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
