"""Every code of the filter under mismatch, from the model and the block parameters of runs/sweep.toml.

    python3 -m jamb_biquad.sweep NOMINAL_RUNS MISMATCH_RUNS TABLE SUMMARY [Q2_RUNS]

NOMINAL_RUNS holds model_parameters and q2_codes at each corner without mismatch, MISMATCH_RUNS
model_parameters over the samples, and q2 over the same samples where it was run (in Q2_RUNS
where given). Each draw is a
normal vector with the samples' mean and covariance, so the parameters of one block keep their
correlation with those of the others and with the same block at the other codes.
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
CONFIDENCE_Z = 1.959964    # two-sided 95 %
F0_CODES = range(16)
Q_CODES = range(8)
CORNERS = ("tt", "ss_cold", "ff_hot")


def _samples(folder, corner, name):
    """{sample number: path} of the files of that name in the bench folder's runs of one corner."""
    return dict(sorted((int(path.parent.name.rsplit("_", 1)[1]), path)
                       for path in Path(folder).glob(f"{corner}_sample_*/{name}")))


def numbered_records(out, corner):
    """{sample number: parameter record} over the samples of one corner."""
    return {number: json.loads(path.read_text())
            for number, path in _samples(Path(out) / "spec" / "model_parameters", corner, "parameters.json").items()}


def records(out, corner):
    """The parameter records of one corner: one without mismatch, or one for each sample."""
    base = Path(out) / "spec" / "model_parameters"
    found = [json.loads(path.read_text()) for path in sorted(base.glob(f"{corner}/parameters.json"))]
    found += list(numbered_records(out, corner).values())
    if not found:
        raise MeasurementError(f"{base} holds no parameters.json at {corner}")
    return found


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


def _columns(samples):
    columns = {}
    for record in samples:
        for path, value in _flatten(record):
            columns.setdefault(path, []).append(value)
    if any(len(values) != len(samples) for values in columns.values()):
        raise MeasurementError("the samples do not all hold the same parameters")
    return columns


def spread(samples):
    """{path: (mean, sigma)} over the samples' numeric parameters."""
    return {path: (float(np.mean(values)), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0)
            for path, values in _columns(samples).items()}


def draws(samples, count, seed):
    """Records drawn from the normal spread with the samples' mean and covariance: each draw is the
    mean plus a random combination of the samples' deviations."""
    if len(samples) < 2:
        raise MeasurementError("drawing a spread needs two samples or more")
    columns = _columns(samples)
    paths = sorted(columns)
    values = np.array([columns[path] for path in paths]).T
    mean = values.mean(axis=0)
    deviations = (values - mean) / math.sqrt(len(samples) - 1)
    rng = np.random.default_rng(seed)
    for row in mean + rng.standard_normal((count, len(samples))) @ deviations:
        yield _unflatten(zip(paths, row))


def sigma_factors(samples):
    """Bounds of the true sigma over a sigma read from this many samples, 95 % two-sided
    (chi-square quantiles by the Wilson-Hilferty approximation)."""
    if samples < 3:
        raise MeasurementError("a sigma interval needs three samples or more")
    freedom = samples - 1

    def chi_square(z):
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    return math.sqrt(freedom / chi_square(CONFIDENCE_Z)), math.sqrt(freedom / chi_square(-CONFIDENCE_Z))


def yield_pct(quality, window=WINDOW):
    """Share of the draws (first axis) inside the window, in %."""
    quality = np.asarray(quality)
    return 100 * np.mean((quality >= window[0]) & (quality <= window[1]), axis=0)


def yield_interval(quality, factors, window=WINDOW, steps=9):
    """Least and greatest yield with the draws' spread about their mean scaled over factors."""
    quality = np.asarray(quality)
    mean = quality.mean(axis=0)
    scaled = [yield_pct(mean + k * (quality - mean), window) for k in np.linspace(*factors, steps)]
    return np.min(scaled, axis=0), np.max(scaled, axis=0)


def vdgas(record, f0_code, q_code, named):
    """The two VDGAs of one code from one record: its drawn VDGAs at the 10 MHz code and the nearer
    bound Q code (Q = 1 at and below it, Q = 2 above), moved to the code by the same record's cells,
    each by its gm at the code over its gm at the measured code."""
    q1, q2, f3 = str(named["q1"]), str(named["q2"]), str(named["f0_10mhz"])
    f0, q = str(f0_code), str(q_code)
    measured = q2 if q_code > named["q1"] else q1
    cells = record["cells"]
    parameters = {}
    for k, a, b, c in ((1, "a1", "h1", "l1"), (2, "a2", "l2", "h2")):
        base = dict(record["vdga"][measured][str(k)])
        gm_ratio = cells[a][f0] / cells[a][f3]
        base["gm_a"] *= gm_ratio
        # cell A's own pole follows its gm, so its phase at f0 holds over the f0 codes
        base["tau_a"] /= gm_ratio
        base["tau_an"] /= gm_ratio
        base["gm_b"] *= cells[b][q] / cells[b][measured]
        base["g_w"] *= cells[c][q] / cells[c][measured]

        # the extra units' loads on w, between the Q = 1 and Q = 2 codes by the H cell's gm
        h = "h1" if k == 1 else "h2"
        low, high = record["vdga"][q1][str(k)]["c_w"], record["vdga"][q2][str(k)]["c_w"]
        extra = (cells[h][q] - cells[h][q1]) / (cells[h][q2] - cells[h][q1])
        base["c_w"] = low + max(extra, 0.0) * (high - low)
        base["c"] = record["capacitor"]
        parameters[k] = base

    # the BP drive's source in series with C1, as in the benches
    parameters[1]["r"] += named["source_ohm"]
    return blocks.loaded(parameters)


def code_grid(record, named):
    """(f0, Q, rightmost pole) from the loop's poles at every f0 and Q code."""
    f0 = np.zeros((16, 8))
    quality = np.zeros((16, 8))
    rightmost = -math.inf
    for i in F0_CODES:
        for j in Q_CODES:
            v1, v2 = vdgas(record, i, j, named)
            f0[i, j], quality[i, j], pole = model.dominant(v1, v2)
            rightmost = max(rightmost, pole)
    return f0, quality, rightmost


def transistor_q(out, corner, named):
    """BP f0 and Q of the q2_codes bench over the 16 f0 codes."""
    run = runs.folder(out, "q2_codes", corner, "command.log")
    return runs.bandpass(run, [f"bp_code{code}.txt" for code in F0_CODES])


def transistor_samples(out, corner):
    """{sample number: Q} of the q2 bench at the 10 MHz code with in1 at vcm, empty where q2 was not run."""
    return {number: response.bandpass(*runs.ac(path.parent / "q10_0.txt"))[1]
            for number, path in _samples(Path(out) / "spec" / "q2", corner, "command.log").items()}


def corner_summary(nominal_out, mismatch_out, corner, named, q2_out=None):
    nominal = records(nominal_out, corner)[0]
    samples = records(mismatch_out, corner)
    q2, f3 = named["q2"], named["f0_10mhz"]

    # the model beside the transistors at the Q = 2 code, no mismatch, read from BP as the bench does
    model_q2 = [model.bandpass_f0_q(*vdgas(nominal, code, q2, named))[1] for code in F0_CODES]
    _, transistors_q2 = transistor_q(nominal_out, corner, named)

    grids = [code_grid(record, named) for record in draws(samples, DRAWS, SEED)]
    f0 = np.array([grid[0] for grid in grids])
    quality = np.array([grid[1] for grid in grids])
    rightmost = max(grid[2] for grid in grids)
    q2_draws = quality[:, :, q2]
    factors = sigma_factors(len(samples))
    low, high = yield_interval(q2_draws, factors)

    # the same draws with their mean moved to the transistors' Q without mismatch
    moved = q2_draws - q2_draws.mean(axis=0) + transistors_q2
    moved_low, moved_high = yield_interval(moved, factors)

    # each sample with its own parameters, beside the transistors' samples of the same seeds where q2 ran
    per_sample = {number: model.dominant(*vdgas(record, f3, q2, named))[1]
                  for number, record in numbered_records(mismatch_out, corner).items()}
    transistors = transistor_samples(q2_out or mismatch_out, corner)
    pairs = sorted(set(per_sample) & set(transistors))
    difference = [per_sample[number] - transistors[number] for number in pairs]
    per_sample, transistors = list(per_sample.values()), list(transistors.values())
    return {
        "corner": corner, "samples": len(samples), "draws": DRAWS, "seed": SEED,
        "f0_mhz": (f0.mean(axis=0) / 1e6).tolist(), "f0_sigma_pct": (100 * f0.std(axis=0) / f0.mean(axis=0)).tolist(),
        "q": quality.mean(axis=0).tolist(), "q_sigma_pct": (100 * quality.std(axis=0) / quality.mean(axis=0)).tolist(),
        "q2_min": q2_draws.min(axis=0).tolist(), "q2_max": q2_draws.max(axis=0).tolist(),
        "q2_sigma": q2_draws.std(axis=0).tolist(),
        "outside": np.sum((q2_draws < WINDOW[0]) | (q2_draws > WINDOW[1]), axis=0).tolist(),
        "yield_pct": yield_pct(q2_draws).tolist(),
        "yield_low_pct": low.tolist(), "yield_high_pct": high.tolist(),
        "yield_moved_pct": yield_pct(moved).tolist(),
        "yield_moved_low_pct": moved_low.tolist(), "yield_moved_high_pct": moved_high.tolist(),
        "sigma_factors": list(factors),
        "rightmost_pole_per_us": rightmost * 1e-6,
        "model_q2_nominal": model_q2, "transistors_q2_nominal": transistors_q2.tolist(),
        "per_sample_q2_mean": float(np.mean(per_sample)), "per_sample_q2_sigma": float(np.std(per_sample, ddof=1)),
        "transistor_samples": len(transistors),
        "transistor_q2_mean": float(np.mean(transistors)) if transistors else None,
        "transistor_q2_sigma": float(np.std(transistors, ddof=1)) if len(transistors) > 1 else None,
        "pairs": len(pairs), "difference_mean": float(np.mean(difference)) if pairs else None,
        "difference_sigma": float(np.std(difference, ddof=1)) if len(pairs) > 1 else None,
    }


def table(summaries, named, command):
    lines = [f"Code sweep of the model under mismatch, made by: {command}",
             f"Model figures from the loop's poles with the BP drive's {named['source_ohm']:g} Ohm in series with C1, block",
             "parameters from runs/sweep.toml (extracted VDGAs, other blocks schematic). Each record's drawn VDGAs",
             "are moved to the other codes by the same record's cells.",
             f"{DRAWS} draws at each corner, seed {SEED}, from the normal spread with the samples' mean and covariance.", ""]
    for summary in summaries:
        corner, samples = summary["corner"], summary["samples"]
        low, high = summary["sigma_factors"]
        lines += [f"corner {corner}: {samples} samples, rightmost loop pole over all codes and draws "
                  f"{summary['rightmost_pole_per_us']:.3g} /us", "",
                  "f0 code  f0 MHz (sigma %)   Q mean (sigma %) at Q codes 0 to 7"]
        for code in F0_CODES:
            cells = "  ".join(f"{summary['q'][code][q]:.3f} ({summary['q_sigma_pct'][code][q]:.1f})" for q in Q_CODES)
            lines.append(f"{code:7d}  {summary['f0_mhz'][code][named['q1']]:6.2f} ({summary['f0_sigma_pct'][code][named['q1']]:.2f})   {cells}")
        lines += ["",
                  f"Q = 2 code: the model's yield in {WINDOW[0]} to {WINDOW[1]} and the draws outside it, the yield's range for",
                  f"a true sigma of x{low:.2f} to x{high:.2f} the {samples} samples' sigma (95 %), the model's yield with the draws'",
                  "mean moved to the transistors' Q (moved), the draws' extremes, model and transistors without mismatch",
                  "f0 code  outside  yield %  range %        moved %  range %        Q min   Q max   model   transistors   model error %"]
        for code in F0_CODES:
            error = 100 * (summary["model_q2_nominal"][code] / summary["transistors_q2_nominal"][code] - 1)
            lines.append(f"{code:7d}  {summary['outside'][code]:7d}  {summary['yield_pct'][code]:7.1f}  "
                         f"{summary['yield_low_pct'][code]:5.1f} to {summary['yield_high_pct'][code]:5.1f}  "
                         f"{summary['yield_moved_pct'][code]:7.1f}  "
                         f"{summary['yield_moved_low_pct'][code]:5.1f} to {summary['yield_moved_high_pct'][code]:5.1f}  "
                         f"{summary['q2_min'][code]:6.3f}  {summary['q2_max'][code]:6.3f}  "
                         f"{summary['model_q2_nominal'][code]:6.3f}  {summary['transistors_q2_nominal'][code]:11.3f}  {error:+8.1f}")
        f3 = named["f0_10mhz"]
        lines += ["", f"Q at the Q = 2 and 10 MHz codes: over the draws mean {summary['q'][f3][named['q2']]:.3f}, "
                  f"sigma {summary['q2_sigma'][f3]:.4f}; over the {samples} samples, each with its own parameters, "
                  f"mean {summary['per_sample_q2_mean']:.3f}, sigma {summary['per_sample_q2_sigma']:.4f}"]
        if summary["transistor_q2_sigma"] is None:
            lines.append("transistors: q2 was not run over the samples")
        else:
            lines.append(f"transistors (q2, {summary['transistor_samples']} samples): mean "
                         f"{summary['transistor_q2_mean']:.3f}, sigma {summary['transistor_q2_sigma']:.4f}")
        if summary["difference_sigma"] is not None:
            lines.append(f"model less transistors over the {summary['pairs']} samples of the same seeds: "
                         f"mean {summary['difference_mean']:+.4f}, sigma {summary['difference_sigma']:.4f}")
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python3 -m jamb_biquad.sweep NOMINAL_RUNS MISMATCH_RUNS TABLE SUMMARY [Q2_RUNS]", file=sys.stderr)
        return 2
    nominal_out, mismatch_out, table_path, summary_path = argv[:4]
    q2_out = argv[4] if len(argv) == 5 else None
    named = blocks.codes() | {"source_ohm": blocks.source_ohm()}
    try:
        # one process for each corner, three of the machine's cores
        with multiprocessing.Pool(len(CORNERS)) as pool:
            summaries = pool.starmap(corner_summary, [(nominal_out, mismatch_out, corner, named, q2_out) for corner in CORNERS])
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
