#!/usr/bin/env python3
"""Plot VOUT and GATE over the load step from the load_step bench's wrdata file.

usage: plot_load_step.py OUTPUT.png load_step.txt
"""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    output, path = argv[1], argv[2]

    # wrdata writes time and value for each vector: t vout t gate
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise SystemExit(f"plot_load_step.py: expected rows of four columns in {path}, got shape {data.shape}")
    time_us = 1e6 * data[:, 0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.plot(time_us, data[:, 1])
    top.set_ylabel("VOUT (V)")
    top.set_title("Load step 100 uA to 20 mA in 1 us, tt, ESR 0")
    bottom.plot(time_us, data[:, 3])
    bottom.set_ylabel("GATE (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
