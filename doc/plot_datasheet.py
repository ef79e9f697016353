#!/usr/bin/env python3
"""Draws doc/plots/thd_spectrum.png (the thd bench's 2 MHz, 100 uA case at tt) and doc/plots/wakeup.png (the
wakeup bench at each corner) from the run folders of a whole signoff run.

    python3 doc/plot_datasheet.py BUILD_SIGNOFF_FOLDER COMMIT
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
THD_SETTLE = 6e-6
THD_FREQ = 2e6
THD_PERIODS = 8
PD_HIGH = 4e-6
PD_LOW = 7e-6
HERE = os.path.dirname(os.path.abspath(__file__))


def spectrum(folder, commit):
    data = np.loadtxt(os.path.join(folder, "spec", "thd", "tt", "thd_pct.txt"))
    samples = 1024
    time = THD_SETTLE + np.arange(samples) * THD_PERIODS / THD_FREQ / samples
    vout = np.interp(time, data[:, 0], data[:, 1])
    amplitude = np.abs(np.fft.rfft(vout - vout.mean())) * 2 / samples
    freq = np.fft.rfftfreq(samples, time[1] - time[0])
    harmonics = np.arange(1, 10) * THD_PERIODS
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    level = 20 * np.log10(amplitude[harmonics] / amplitude[THD_PERIODS])
    axes.bar(freq[harmonics] / 1e6, level + 100, bottom=-100, width=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("harmonic from the fundamental (dB)")
    axes.set_ylim(-100, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title("vout, 2 MHz and 100 uA peak at tt, thd bench, CI run of commit %s" % commit, fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "plots", "thd_spectrum.png"), dpi=90)


def wakeup(folder, commit):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(folder, "spec", "wakeup", corner, "wake.txt"))
        axes.plot((data[:, 0] - PD_LOW) * 1e6, data[:, 1], label=corner, linewidth=0.8)
    axes.axvline(0.0, color="grey", linewidth=0.5)
    axes.set_xlim(-(PD_LOW - PD_HIGH) * 1e6 - 0.5, 4)
    axes.set_xlabel("time from pd falling (us)")
    axes.set_ylabel("vout (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("power-down and wake-up, wakeup bench, CI run of commit %s" % commit, fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "plots", "wakeup.png"), dpi=90)


def main():
    if len(sys.argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    spectrum(*sys.argv[1:])
    wakeup(*sys.argv[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
