"""Spectrum of the BP output of a thd run, harmonics labelled: plot_thd.py RUN_FOLDER OUT.png CORNER"""

import sys

import numpy as np

import plotting
from jamb_biquad import distortion, runs, tables
from jamb_biquad.__main__ import THD_FLOOR_V

# the window of the thd figure
PERIODS = 5
HARMONICS = 10


def main(out, target, corner):
    run = runs.folder(out, "thd", corner)
    tone = float(tables.column(tables.read(run / "tone.txt", least_rows=1), "tone")[0])
    columns = tables.read(run / "tran.txt")
    time, output = tables.scale(columns), tables.column(columns, "v(out)")
    frequency, amplitude = distortion.spectrum(time, output, tone, PERIODS)
    total, second, third = distortion.thd_pct(time, output, tone, PERIODS, floor=THD_FLOOR_V)
    bins = np.arange(1, HARMONICS * PERIODS + 1)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[PERIODS])

    figure, axis = plotting.figure()
    axis.vlines(frequency[bins] / 1e6, -120, level[bins], linewidth=1.5)
    for harmonic in range(2, HARMONICS + 1):
        at = harmonic * PERIODS
        axis.annotate(f"H{harmonic}", (frequency[at] / 1e6, level[at]), xytext=(0, 3),
                      textcoords="offset points", ha="center", fontsize=8)
    summary = (f"THD {total:.2f} %\nHD2 {second:.2f} % ({20 * np.log10(second / 100):.1f} dBc)\n"
               f"HD3 {third:.2f} % ({20 * np.log10(third / 100):.1f} dBc)\n10 MHz and Q = 1 codes")
    axis.text(0.97, 0.95, summary, transform=axis.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.set_ylim(-120, 10)
    title = f"thd bench at {corner}, extracted VDGAs, BP, 50 mV peak at {tone / 1e6:.2f} MHz"
    plotting.save(figure, axis, ("frequency (MHz)", "out relative to the tone (dBc)"), title, target)


if __name__ == "__main__":
    main(*sys.argv[1:])
