#!/usr/bin/env python3
"""Plot VOUT and the VIN current through a 200 us overload and its release, from the overload bench.

usage: plot_overload.py OUTPUT.png RUN.txt OVERLOAD_OUT CORNER

One curve per overload resistor at the corner. The settled current and the release peak that
the bench prints are checked against its waveform before anything is drawn.
"""

import sys

import matplotlib
import numpy as np

import plot_run
from plot_run import InputError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the window of the bench's figures: the last 50 us of the hold
SETTLED_SPAN = 50e-6
# largest gap between a printed figure and the waveform
CURRENT_AGREEMENT = 0.01
VOLTAGE_AGREEMENT = 1e-3


def overload_times(run):
    """Start of the overload, start of its release and end of the release edge, from the deck's ramp."""
    (points,) = run.line(r"vramp ramp 0 pwl\(([^)]*)\)")
    values = [plot_run.spice_number(value) for value in points.split()]
    if len(values) != 10:
        raise InputError(f"{run.folder / 'run.sp'}: the overload ramp has {len(values) // 2} points, not 5")
    times, levels = values[0::2], values[1::2]
    if levels != [0, 0, 1, 1, 0] or any(b <= a for a, b in zip(times, times[1:])):
        raise InputError(f"{run.folder / 'run.sp'}: the overload ramp is not off, on and off again")
    return times[1], times[3], times[4]


def read_overloads(out, corner):
    runs = [run for run in plot_run.read_runs(out, "overload", [corner]) if run.parameter("esr") == 0]
    if not runs:
        raise InputError(f"no overload runs with ESR 0 at {corner} in {out}")
    curves = []
    for run in runs:
        path = run.folder / "overload.txt"
        data = run.table("overload.txt", 4)
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise InputError(f"the two time columns of {path} disagree")
        time, vout, current = data[:, 0], data[:, 1], 1e3 * data[:, 3]
        if np.any(np.diff(time) <= 0):
            raise InputError(f"time in {path} does not always rise")
        start, release, released = overload_times(run)
        if time[-1] <= released:
            raise InputError(f"{path} ends before the overload is released")

        settled = (time >= release - SETTLED_SPAN) & (time <= release)
        after = time >= released
        settled_ma = run.figure("isettled_ma")
        ripple_ma = run.figure("ripple_ma")
        peak_v = run.figure("vout_peak_v")
        curve_ma = np.mean(current[settled])
        if abs(settled_ma - curve_ma) > CURRENT_AGREEMENT * max(abs(curve_ma), 1.0):
            raise InputError(f"{run.folder}: isettled_ma {settled_ma:g}, but the waveform averages {curve_ma:.3f} mA")
        if abs(peak_v - vout[after].max()) > VOLTAGE_AGREEMENT:
            raise InputError(f"{run.folder}: vout_peak_v {peak_v:g}, but the waveform peaks at {vout[after].max():.4f} V")
        curves.append((run.parameter("rover"), run, time, vout, current, settled_ma, ripple_ma, peak_v,
                       (start, release)))
    rovers = [curve[0] for curve in curves]
    if len(set(rovers)) != len(rovers):
        raise InputError(f"two overload runs at {corner} share one resistor")
    return sorted(curves, key=lambda curve: -curve[0]), plot_run.netlist_note(runs)


def main(argv):
    output, stamp, out, corners = plot_run.corner_arguments(argv, __doc__)
    if len(corners) != 1:
        raise SystemExit(__doc__)
    corner = corners[0]
    try:
        footer = plot_run.read_stamp(stamp)
        curves, note = read_overloads(out, corner)
        worst_ripple = plot_run.worst(curves, key=lambda curve: curve[6], largest=True)
        worst_peak = plot_run.worst(curves, key=lambda curve: curve[7], largest=True)
    except InputError as error:
        plot_run.fail(str(error))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for index, (rover, run, time, vout, current, settled_ma, _, _, (start, release)) in enumerate(curves):
        label = f"{rover:g} ohm, {settled_ma:.1f} mA settled"
        upper.plot(1e6 * time, vout, color=f"C{index}", label=label)
        lower.plot(1e6 * time, current, color=f"C{index}", label=label)
    for axes in (upper, lower):
        axes.axvspan(1e6 * start, 1e6 * release, color="grey", alpha=0.12)
        axes.grid(True, alpha=0.3)
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel("VIN current (mA)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"Overload for 200 us over a 1 mA load at {curves[0][1].conditions}, ESR 0", fontsize=10)
    upper.legend(fontsize=7, loc="lower right")
    plot_run.save(figure, output, f"{footer}, {note}")

    for rover, run, _, _, _, settled_ma, ripple_ma, peak_v, _ in curves:
        print(f"overload at {corner}, {rover:g} ohm: settled {settled_ma:.1f} mA, ripple {ripple_ma:.3g} mA, "
              f"release peak {peak_v:.4f} V")
    print(f"overload: most ripple {worst_ripple[6]:.3g} mA with {worst_ripple[0]:g} ohm, highest release peak "
          f"{worst_peak[7]:.4f} V with {worst_peak[0]:g} ohm")


if __name__ == "__main__":
    main(sys.argv)
