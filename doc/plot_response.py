#!/usr/bin/env python3
"""Draws doc/plots/response.png, the transresistance of the filter bench at each corner.

    python3 doc/plot_response.py BUILD_SIGNOFF_FOLDER COMMIT

BUILD_SIGNOFF_FOLDER is the build/signoff/midlad folder of a whole run, which holds the linear passband sweep
spec/filter/CORNER/ac_pass.txt and the stopband sweep ac_stop.txt.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main():
    if len(sys.argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    folder, commit = sys.argv[1], sys.argv[2]
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        pieces = [np.loadtxt(os.path.join(folder, "spec", "filter", corner, name))
                  for name in ("ac_pass.txt", "ac_stop.txt")]
        freq, rt = measure.joined_sweeps(*((piece[:, 0], piece[:, 1]) for piece in pieces))
        freq, gain = freq / 1e6, 20 * np.log10(rt / 1e3)
        full.semilogx(freq, gain, label=corner)
        zoom.plot(freq, gain - np.interp(0.1, freq, gain), label=corner)
    full.set_xlabel("frequency (MHz)")
    full.set_ylabel("transresistance (dB kOhm)")
    full.set_ylim(-70, 20)
    full.set_xlim(0.05, 100)
    full.axvline(8.0, color="grey", linewidth=0.5)
    zoom.set_xlabel("frequency (MHz)")
    zoom.set_ylabel("gain from 100 kHz (dB)")
    zoom.set_xlim(0, 7)
    zoom.set_ylim(-1.5, 0.5)
    zoom.axhspan(-0.3, 0.3, color="0.9")
    zoom.axvline(5.0, color="grey", linewidth=0.5)
    for axes in (full, zoom):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("filter bench after trim, schematic with S2 extracted, CI run of commit %s" % commit, fontsize=9)
    figure.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "plots", "response.png")
    figure.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
