"""BP f0 over the f0 codes of a sweep run: plot_f0.py RUN_FOLDER OUT.png CORNER..."""

import sys

import plotting
from jamb_biquad import runs

CODES = range(16)
ROW_MHZ = 20


def main(out, target, *corners):
    figure, axis = plotting.figure()
    for corner in corners:
        f0, _ = runs.bandpass(runs.folder(out, "sweep", corner), [f"bp_code{code}.txt" for code in CODES])
        axis.semilogy(CODES, f0 / 1e6, marker="o", markersize=3, label=corner)
    axis.hlines(ROW_MHZ, CODES[-1] - 0.4, CODES[-1] + 0.4, colors="black", linewidth=2)
    axis.annotate(f"row: at least {ROW_MHZ} MHz at the top code", (CODES[-1] + 0.4, ROW_MHZ), xytext=(0, -14),
                  textcoords="offset points", ha="right", va="top", fontsize=8)
    plotting.log_ticks(axis.yaxis, [2, 3, 5, 10, 20, 30, 50])
    axis.set_xticks(CODES)
    title = f"sweep bench, extracted VDGAs, Q = 1 code, corners {', '.join(corners)}"
    plotting.save(figure, axis, ("f0 code", "BP f0 (MHz)"), title, target)


if __name__ == "__main__":
    main(*sys.argv[1:])
