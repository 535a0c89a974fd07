"""BP Q over the Q codes of a sweep run against the code table's targets: plot_q.py RUN_FOLDER OUT.png CORNER..."""

import sys

import numpy as np

import plotting
from jamb_biquad import runs

CODES = np.arange(8)


def main(out, target, *corners):
    figure, axis = plotting.figure()
    for corner in corners:
        _, q = runs.bandpass(runs.folder(out, "sweep", corner), [f"bp_q{code}.txt" for code in CODES])
        axis.semilogy(CODES, q, marker="o", markersize=3, label=corner)
    axis.semilogy(CODES, 2 ** ((CODES - 3) / 4), "k--", marker="x", label="target 2^((q - 3)/4)")
    plotting.log_ticks(axis.yaxis, [0.5, 0.6, 0.7, 0.85, 1, 1.2, 1.4, 1.7, 2])
    title = f"sweep bench, extracted VDGAs, 10 MHz code, corners {', '.join(corners)}"
    plotting.save(figure, axis, ("Q code", "BP Q"), title, target)


if __name__ == "__main__":
    main(*sys.argv[1:])
