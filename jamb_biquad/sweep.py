"""Every code of the filter under mismatch, from the model and the block parameters of runs/sweep.toml.

    python3 -m jamb_biquad.sweep NOMINAL_RUNS MISMATCH_RUNS TABLE SUMMARY

NOMINAL_RUNS holds model_parameters and q2_codes at each corner without mismatch, MISMATCH_RUNS
model_parameters over the samples. Each draw takes every block parameter from a normal spread
with the mean and sigma of the samples, independently of the others; cell A's offset, which
moves the CCVAs off their centres, is not a parameter, so its share of Q's spread is missing.
"""

import json
import math
import multiprocessing
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, blocks, model, response, runs

DRAWS = 1000
SEED = 7
WINDOW = (1.7, 2.3)
F0_CODES = range(16)
Q_CODES = range(8)
CORNERS = ("tt", "ss_cold", "ff_hot")


def records(out, corner):
    """The parameter records of one corner: one without mismatch, or one for each sample."""
    base = Path(out) / "spec" / "model_parameters"
    samples = base.glob(f"{corner}_sample_*/parameters.json")
    found = sorted(base.glob(f"{corner}/parameters.json")) + sorted(samples, key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not found:
        raise MeasurementError(f"{base} holds no parameters.json at {corner}")
    return [json.loads(path.read_text()) for path in found]


def _flatten(record, prefix=()):
    if isinstance(record, dict):
        for key, value in record.items():
            yield from _flatten(value, prefix + (key,))
    elif isinstance(record, (int, float)) and not isinstance(record, bool):
        yield prefix, float(record)


def _unflatten(pairs):
    record = {}
    for path, value in pairs:
        place = record
        for key in path[:-1]:
            place = place.setdefault(key, {})
        place[path[-1]] = value
    return record


def spread(samples):
    """{path: (mean, sigma)} over the samples' numeric parameters."""
    columns = {}
    for record in samples:
        for path, value in _flatten(record):
            columns.setdefault(path, []).append(value)
    if any(len(values) != len(samples) for values in columns.values()):
        raise MeasurementError("the samples do not all hold the same parameters")
    return {path: (float(np.mean(values)), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0)
            for path, values in columns.items()}


def draws(stats, count, seed):
    rng = np.random.default_rng(seed)
    paths = sorted(stats)
    means = np.array([stats[path][0] for path in paths])
    sigmas = np.array([stats[path][1] for path in paths])
    for values in means + sigmas * rng.standard_normal((count, len(paths))):
        yield _unflatten(zip(paths, values))


def vdgas(record, mean, f0_code, q_code, named):
    """The two VDGAs of one code: the drawn VDGAs at the 10 MHz code and the nearer bound Q code
    (Q = 1 at and below it, Q = 2 above), moved to the code by the cells' gm against their code
    current (drawn) over its mean at the measured code."""
    q1, q2, f3 = str(named["q1"]), str(named["q2"]), str(named["f0_10mhz"])
    f0, q = str(f0_code), str(q_code)
    measured = q2 if q_code > named["q1"] else q1
    cells, mean_cells = record["cells"], mean["cells"]
    parameters = {}
    for k, a, b, c in ((1, "a1", "h1", "l1"), (2, "a2", "l2", "h2")):
        base, reference = dict(record["vdga"][measured][str(k)]), mean["vdga"][measured][str(k)]
        gm_ratio = cells[a][f0] / mean_cells[a][f3]
        base["gm_a"] = reference["gm_a"] * gm_ratio
        # cell A's own pole follows its gm, so its phase at f0 holds over the f0 codes
        base["tau_a"] /= gm_ratio
        base["tau_an"] /= gm_ratio
        base["gm_b"] = reference["gm_b"] * cells[b][q] / mean_cells[b][measured]
        base["g_w"] = reference["g_w"] * cells[c][q] / mean_cells[c][measured]
        # the extra units' loads on w, between the Q = 1 and Q = 2 codes by the H cell's gm
        h = "h1" if k == 1 else "h2"
        low, high = record["vdga"][q1][str(k)]["c_w"], record["vdga"][q2][str(k)]["c_w"]
        extra = (mean_cells[h][q] - mean_cells[h][q1]) / (mean_cells[h][q2] - mean_cells[h][q1])
        base["c_w"] = low + max(extra, 0.0) * (high - low)
        base["c"] = record["capacitor"]
        parameters[k] = base
    # the BP drive's source in series with C1, as in the benches
    parameters[1]["r"] += named["source_ohm"]
    return blocks.loaded(parameters)


def code_grid(record, mean, named):
    """(f0, Q, rightmost pole) from the loop's poles at every f0 and Q code."""
    f0 = np.zeros((16, 8))
    quality = np.zeros((16, 8))
    rightmost = -math.inf
    for i in F0_CODES:
        for j in Q_CODES:
            v1, v2 = vdgas(record, mean, i, j, named)
            f0[i, j], quality[i, j], pole = model.dominant(v1, v2)
            rightmost = max(rightmost, pole)
    return f0, quality, rightmost


def transistor_q(out, corner, named):
    """BP f0 and Q of the q2_codes bench over the 16 f0 codes."""
    run = runs.folder(out, "q2_codes", corner)
    return runs.bandpass(run, [f"bp_code{code}.txt" for code in F0_CODES])


def corner_summary(nominal_out, mismatch_out, corner, named):
    nominal = records(nominal_out, corner)[0]
    samples = records(mismatch_out, corner)
    stats = spread(samples)
    mean = _unflatten((path, value[0]) for path, value in stats.items())

    # the model beside the transistors at the Q = 2 code, no mismatch, read from BP as the bench does
    model_q2 = [model.bandpass_f0_q(*vdgas(nominal, nominal, code, named["q2"], named))[1] for code in F0_CODES]
    _, transistors_q2 = transistor_q(nominal_out, corner, named)

    grids = [code_grid(record, mean, named) for record in draws(stats, DRAWS, SEED)]
    f0 = np.array([grid[0] for grid in grids])
    quality = np.array([grid[1] for grid in grids])
    rightmost = max(grid[2] for grid in grids)
    q2 = quality[:, :, named["q2"]]
    inside = (q2 >= WINDOW[0]) & (q2 <= WINDOW[1])

    # each sample with its own parameters, which keeps their correlations
    per_sample = [model.dominant(*vdgas(record, mean, named["f0_10mhz"], named["q2"], named))[1] for record in samples]
    return {
        "corner": corner, "samples": len(samples), "draws": DRAWS, "seed": SEED,
        "f0_mhz": (f0.mean(axis=0) / 1e6).tolist(), "f0_sigma_pct": (100 * f0.std(axis=0) / f0.mean(axis=0)).tolist(),
        "q": quality.mean(axis=0).tolist(), "q_sigma_pct": (100 * quality.std(axis=0) / quality.mean(axis=0)).tolist(),
        "q2_min": q2.min(axis=0).tolist(), "q2_max": q2.max(axis=0).tolist(),
        "yield_pct": (100 * inside.mean(axis=0)).tolist(),
        "rightmost_pole_per_us": rightmost * 1e-6,
        "model_q2_nominal": model_q2, "transistors_q2_nominal": transistors_q2.tolist(),
        "per_sample_q2_mean": float(np.mean(per_sample)), "per_sample_q2_sigma": float(np.std(per_sample, ddof=1)),
    }


def table(summaries, named, command):
    lines = [f"Code sweep of the model under mismatch, made by: {command}",
             f"Model figures from the loop's poles with the BP drive's {named['source_ohm']:g} Ohm in series with C1, block",
             f"parameters from runs/sweep.toml (extracted VDGAs, other blocks schematic). {DRAWS} draws at each corner, seed {SEED}, each block parameter drawn alone from",
             "the spread of its samples. Cell A's offset is not a parameter and is not drawn (design review R26).", ""]
    for summary in summaries:
        corner = summary["corner"]
        lines += [f"corner {corner}: {summary['samples']} samples, rightmost loop pole over all codes and draws "
                  f"{summary['rightmost_pole_per_us']:.3g} /us", "",
                  "f0 code  f0 MHz (sigma %)   Q mean (sigma %) at Q codes 0 to 7"]
        for code in F0_CODES:
            cells = "  ".join(f"{summary['q'][code][q]:.3f} ({summary['q_sigma_pct'][code][q]:.1f})" for q in Q_CODES)
            lines.append(f"{code:7d}  {summary['f0_mhz'][code][named['q1']]:6.2f} ({summary['f0_sigma_pct'][code][named['q1']]:.2f})   {cells}")
        lines += ["", f"Q = 2 code: yield in {WINDOW[0]} to {WINDOW[1]}, extremes of the draws, model and transistors without mismatch",
                  "f0 code  yield %   Q min   Q max   model   transistors   model error %"]
        for code in F0_CODES:
            error = 100 * (summary["model_q2_nominal"][code] / summary["transistors_q2_nominal"][code] - 1)
            lines.append(f"{code:7d}  {summary['yield_pct'][code]:6.1f}  {summary['q2_min'][code]:6.3f}  "
                         f"{summary['q2_max'][code]:6.3f}  {summary['model_q2_nominal'][code]:6.3f}  "
                         f"{summary['transistors_q2_nominal'][code]:11.3f}  {error:+8.1f}")
        lines += ["", f"Q at the Q = 2 and 10 MHz codes over the {summary['samples']} samples, each with its own parameters: "
                  f"mean {summary['per_sample_q2_mean']:.3f}, sigma {summary['per_sample_q2_sigma']:.4f}", ""]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m jamb_biquad.sweep NOMINAL_RUNS MISMATCH_RUNS TABLE SUMMARY", file=sys.stderr)
        return 2
    nominal_out, mismatch_out, table_path, summary_path = argv
    named = blocks.codes() | {"source_ohm": blocks.source_ohm()}
    try:
        # one process for each corner, three of the machine's cores
        with multiprocessing.Pool(len(CORNERS)) as pool:
            summaries = pool.starmap(corner_summary, [(nominal_out, mismatch_out, corner, named) for corner in CORNERS])
    except MeasurementError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    command = "make sweep"
    Path(table_path).write_text(table(summaries, named, command))
    Path(summary_path).write_text(json.dumps(summaries, indent=1))
    print(Path(table_path).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
