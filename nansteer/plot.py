import sys
from pathlib import Path

import numpy as np

from nansteer.post import sfdr_record
from nansteer.spectrum import sfdr_dbc
from nansteer.stimulus import SFDR_BIN
from nansteer.timing import PERIOD


def spectrum(run, picture):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    samples = sfdr_record(Path(run))
    magnitude = np.abs(np.fft.rfft(samples))
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[SFDR_BIN])
    frequency = np.arange(magnitude.size) / (samples.size * PERIOD) / 1e6
    figure = sfdr_dbc(samples, SFDR_BIN)

    axes = pyplot.figure(figsize=(6, 3.2)).add_subplot()
    axes.vlines(frequency[1:], -120, decibels[1:], linewidth=1.5)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"128-point record, bin {SFDR_BIN}, SFDR {figure:.1f} dBc")
    axes.grid(alpha=0.3)
    pyplot.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    pyplot.savefig(picture, dpi=100)
    print(f"sfdr_dbc = {figure:.6g}")
    print(f"spectrum written to {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "spectrum":
        sys.exit("usage: python3 -m nansteer.plot spectrum RUN_FOLDER PICTURE.png")
    spectrum(sys.argv[2], sys.argv[3])
