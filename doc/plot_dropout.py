#!/usr/bin/env python3
"""Plot VOUT against VIN through dropout from the dropout bench's VIN ramps.

usage: plot_dropout.py OUTPUT.png RUN.txt DROPOUT_OUT CORNER[,CORNER...]

Each corner's dropout point is drawn where the bench found it (vin_drop, and VOUT 2% below its
level at 1.8 V). The line at the foot of the accuracy window is read from the vout_accuracy row
of the specification's limits file.
"""

import sys

import matplotlib
import numpy as np

import plot_run
from plot_run import InputError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_sweeps(out, corners):
    runs = plot_run.read_runs(out, "dropout", corners)
    sweeps = []
    for corner in corners:
        run = plot_run.pick(runs, corner)
        data = run.table("dropout.txt", 4)

        # wrdata writes time and each vector: time vin time vout
        vin, vout = data[:, 1], data[:, 3]
        if np.any(np.diff(data[:, 0]) <= 0) or not np.array_equal(data[:, 0], data[:, 2]):
            raise InputError(f"the time columns of {run.folder / 'dropout.txt'} disagree or do not rise")
        if np.any(np.diff(vin) > 1e-6) or vin[-1] >= vin[0]:
            raise InputError(f"VIN in {run.folder / 'dropout.txt'} does not fall")
        vin_drop = run.figure("vin_drop")
        dropout_mv = run.figure("dropout_mv")
        if not vin.min() <= vin_drop <= vin.max():
            raise InputError(f"{run.folder}: vin_drop {vin_drop:g} V lies outside the sweep")
        sweeps.append((run, vin, vout, vin_drop, dropout_mv))
    return sweeps, plot_run.netlist_note(runs)


def main(argv):
    output, stamp, out, corners = plot_run.corner_arguments(argv, __doc__)
    try:
        footer = plot_run.read_stamp(stamp)
        sweeps, note = read_sweeps(out, corners)
        floor = float(plot_run.spec_row("vout_accuracy")["min"])
        least_vin = plot_run.least_supply()
        load = {run.parameter("iload") for run, *_ in sweeps}
        if len(load) != 1:
            raise InputError("the corners ran at different loads")
        worst = plot_run.worst(sweeps, key=lambda sweep: sweep[4], largest=True)
    except InputError as error:
        plot_run.fail(str(error))

    figure, axes = plt.subplots(figsize=plot_run.FIGURE_SIZE)
    for index, (run, vin, vout, vin_drop, dropout_mv) in enumerate(sweeps):
        color = f"C{index}"
        axes.plot(vin, vout, color=color, label=f"{run.corner}, dropout {dropout_mv:.0f} mV")
        axes.plot(vin_drop, vin_drop - dropout_mv / 1e3, "o", color=color, markerfacecolor="none")
    axes.axhline(floor, color="red", linewidth=1, label=f"{floor:g} V, foot of the accuracy window")
    axes.axvspan(min(vin.min() for _, vin, _, _, _ in sweeps), least_vin, color="grey", alpha=0.12,
                 label="below the specified VIN")

    # Deep in dropout the bench's ideal 20 mA sink drags VOUT far below ground, so the view
    # stops a little below the window.
    top = max(vout.max() for _, _, vout, _, _ in sweeps)
    axes.set_ylim(floor - 4 * (top - floor), top + 0.01)
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="dropout point")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"VOUT through dropout at {plot_run.amps_label(load.pop())}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.set_xlim(min(vin.min() for _, vin, _, _, _ in sweeps), max(vin.max() for _, vin, _, _, _ in sweeps))
    axes.legend(fontsize=7, loc="lower right")
    plot_run.save(figure, output, f"{footer}, {note}")

    run, _, _, vin_drop, dropout_mv = worst
    print(f"dropout: largest {dropout_mv:.1f} mV at {run.corner}, where VIN is {vin_drop:.4f} V")


if __name__ == "__main__":
    main(sys.argv)
