"""LP, BP and HP of a modes run: plot_modes.py RUN_FOLDER OUT.png CORNER"""

import sys

import numpy as np

import plotting
from jamb_biquad import runs


def main(out, target, corner):
    run = runs.folder(out, "modes", corner)
    figure, axis = plotting.figure()
    for name, label in (("lp.txt", "LP (in1)"), ("bp.txt", "BP (in2)"), ("hp.txt", "HP (in3)")):
        frequency, output = runs.ac(run / name)
        axis.semilogx(frequency, 20 * np.log10(np.abs(output)), label=label)
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(-60, 10)
    title = f"modes bench at {corner}, extracted VDGAs, 10 MHz and Q = 1 codes"
    plotting.save(figure, axis, ("frequency (Hz)", "out / source (dB)"), title, target)


if __name__ == "__main__":
    main(*sys.argv[1:])
