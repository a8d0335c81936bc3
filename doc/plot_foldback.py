#!/usr/bin/env python3
"""Plot VOUT against output current through the current limit and its foldback, from the limit bench.

usage: plot_foldback.py OUTPUT.png RUN.txt LIMIT_OUT CORNER[,CORNER...]

Each corner's limit is marked where the bench reads it (limit_ma, at VOUT 1.1 V), and its fold
(fold_ma) is the current with VOUT forced to ground.
"""

import sys

import matplotlib
import numpy as np

import plot_run
from plot_run import InputError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# window of the current limit at VOUT 1.1 V
LIMIT_LEAST_MA = 45
LIMIT_MOST_MA = 75
LIMIT_VOUT = 1.1
# largest gap between the printed limit and the curve
LIMIT_AGREEMENT_MA = 1.0


def read_sweeps(out, corners):
    runs = plot_run.read_runs(out, "limit", corners)
    sweeps = []
    for corner in corners:
        run = plot_run.pick(runs, corner)
        path = run.folder / "limit.txt"
        data = run.table("limit.txt", 4)

        # wrdata writes the swept source and each vector: vforce vout vforce ipass
        # the source may hold its first level for a while, so it must only never rise
        if np.any(np.diff(data[:, 0]) > 0) or data[-1, 0] >= data[0, 0]:
            raise InputError(f"the sweep in {path} does not fall")
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise InputError(f"the two sweep columns of {path} disagree")
        vout, current = data[:, 1], 1e3 * data[:, 3]
        # VOUT sits 0.1 ohm times the current above the source, so only its overall fall is checked
        if vout[-1] >= vout[0]:
            raise InputError(f"VOUT in {path} does not fall with the sweep")
        if not vout.min() <= LIMIT_VOUT <= vout.max():
            raise InputError(f"{path} does not reach VOUT {LIMIT_VOUT:g} V")

        limit_ma = run.figure("limit_ma")
        fold_ma = run.figure("fold_ma")
        curve_ma = np.interp(LIMIT_VOUT, vout[::-1], current[::-1])
        if abs(limit_ma - curve_ma) > LIMIT_AGREEMENT_MA:
            raise InputError(f"{run.folder}: limit_ma {limit_ma:g} mA, but the curve reads {curve_ma:.2f} mA "
                             f"at VOUT {LIMIT_VOUT:g} V")
        sweeps.append((run, vout, current, limit_ma, fold_ma))
    return sweeps, plot_run.netlist_note(runs)


def main(argv):
    output, stamp, out, corners = plot_run.corner_arguments(argv, __doc__)
    try:
        footer = plot_run.read_stamp(stamp)
        sweeps, note = read_sweeps(out, corners)
        least_fold = plot_run.worst(sweeps, key=lambda sweep: sweep[4])
        least_limit = plot_run.worst(sweeps, key=lambda sweep: sweep[3])
        most_limit = plot_run.worst(sweeps, key=lambda sweep: sweep[3], largest=True)
    except InputError as error:
        plot_run.fail(str(error))

    figure, axes = plt.subplots(figsize=plot_run.FIGURE_SIZE)
    for index, (run, vout, current, limit_ma, fold_ma) in enumerate(sweeps):
        color = f"C{index}"
        axes.plot(current, vout, color=color, label=f"{run.corner}, limit {limit_ma:.1f} mA, fold {fold_ma:.1f} mA")
        axes.plot(limit_ma, LIMIT_VOUT, "o", color=color, markerfacecolor="none")
    axes.axvspan(LIMIT_LEAST_MA, LIMIT_MOST_MA, color="grey", alpha=0.12,
                 label=f"limit window, {LIMIT_LEAST_MA} to {LIMIT_MOST_MA} mA")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label=f"limit at VOUT {LIMIT_VOUT:g} V")

    right = max(LIMIT_MOST_MA, max(current.max() for _, _, current, _, _ in sweeps))
    axes.set_xlim(0, 1.1 * right)
    axes.set_ylim(0, max(vout.max() for _, vout, _, _, _ in sweeps) + 0.05)
    axes.set_xlabel("output current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Current limit and foldback, VOUT forced down to ground", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    plot_run.save(figure, output, f"{footer}, {note}")

    for run, _, _, limit_ma, fold_ma in sweeps:
        print(f"foldback at {run.corner}: limit {limit_ma:.1f} mA at VOUT {LIMIT_VOUT:g} V, "
              f"fold {fold_ma:.1f} mA at 0 V")
    print(f"foldback: least fold {least_fold[4]:.1f} mA at {least_fold[0].corner}, limit from "
          f"{least_limit[3]:.1f} mA at {least_limit[0].corner} to {most_limit[3]:.1f} mA at {most_limit[0].corner}")


if __name__ == "__main__":
    main(sys.argv)
