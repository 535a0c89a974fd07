"""LP output noise density of a noise run: plot_noise.py RUN_FOLDER OUT.png CORNER"""

import sys

import numpy as np

import plotting
from jamb_biquad import noise, runs, tables


def main(out, target, corner):
    columns = tables.read(runs.folder(out, "noise", corner) / "noise.txt")
    frequency = tables.scale(columns)
    density = np.real(tables.column(columns, "onoise_spectrum"))
    total = noise.rms(frequency, density, 1e5, 1e8)

    figure, axis = plotting.figure()
    axis.loglog(frequency, density * 1e9)
    axis.set_xlim(1e5, 1e8)
    plotting.log_ticks(axis.yaxis, [5, 10, 20, 30, 50, 100])
    title = f"noise bench at {corner}, extracted VDGAs, LP, 10 MHz and Q = 1 codes, {total * 1e6:.0f} uV rms"
    plotting.save(figure, axis, ("frequency (Hz)", "output noise (nV/rtHz)"), title, target)


if __name__ == "__main__":
    main(*sys.argv[1:])
