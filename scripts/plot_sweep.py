"""Model against transistors at the Q = 2 code over the f0 codes, from the sweep's summary: plot_sweep.py SUMMARY.json OUT.png"""

import json
import sys

import numpy as np

import plotting

WINDOW = (1.7, 2.3)
BUDGET = (2 * 0.93, 2 * 1.07)


def main(source, target):
    summaries = json.loads(open(source).read())
    figure, axis = plotting.figure()
    codes = np.arange(16)
    for summary, colour in zip(summaries, ("C0", "C1", "C2")):
        corner = summary["corner"]
        low, high = np.array(summary["q2_min"]), np.array(summary["q2_max"])
        axis.fill_between(codes, low, high, color=colour, alpha=0.15, linewidth=0)
        axis.plot(codes, summary["model_q2_nominal"], color=colour, label=f"model, {corner}")
        axis.plot(codes, summary["transistors_q2_nominal"], "o", color=colour, markersize=3,
                  label=f"transistors, {corner}")
    for level in WINDOW:
        axis.axhline(level, color="k", linestyle="--", linewidth=0.8)
    for level in BUDGET:
        axis.axhline(level, color="k", linestyle=":", linewidth=0.8)
    axis.set_xticks(codes[::3])
    draws = summaries[0]["draws"]
    title = (f"make sweep: Q at the Q = 2 code, extracted VDGAs, trimmed at 27 C\n"
             f"bands: {draws} draws of the model; dashed: the row; dotted: +-7 %")
    plotting.save(figure, axis, ("f0 code", "BP Q"), title, target)


if __name__ == "__main__":
    main(*sys.argv[1:])
