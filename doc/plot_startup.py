#!/usr/bin/env python3
"""Plot VOUT, TIE and OFF over the start-up bench's fast and slow VIN ramps, one run for each load.

usage: plot_startup.py [--bench NAME] OUTPUT.png RUN.txt STARTUP_OUT CORNER [SCHEMATIC_OUT]

The bench is startup unless NAME is given (startup_cc runs the same deck into a constant-current
load). The optional SCHEMATIC_OUT holds the same runs on the other netlist of the core, whose VOUT
is drawn dashed.
"""

import sys

import matplotlib
import numpy as np

import plot_run
from plot_run import InputError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RAMP = r"vsup_{0} {0}_sup 0 pwl\(0 0 (\S+) \{{vdd\}}\)"
SIGNALS = ["vout", "tie", "off"]
# the fast panel shows this many ramp times
FAST_SPAN = 5


def read_runs(out, bench, corner):
    runs = plot_run.read_runs(out, bench, [corner])
    waves = []
    for run in sorted(runs, key=lambda run: run.parameter("iload")):
        data = run.table("startup.txt", 12)

        # wrdata writes time and value for each vector, fast regulator first
        time = data[:, 0]
        if np.any(np.diff(time) <= 0) or not all(np.array_equal(time, data[:, k]) for k in range(2, 12, 2)):
            raise InputError(f"the time columns of {run.folder / 'startup.txt'} disagree or do not rise")
        ramps = {}
        for index, name in enumerate(["fast", "slow"]):
            signals = {signal: data[:, 1 + 6 * index + 2 * k] for k, signal in enumerate(SIGNALS)}
            ramps[name] = (plot_run.spice_number(run.line(RAMP.format(name))[0]), signals)
        if time[-1] < ramps["slow"][0]:
            raise InputError(f"{run.folder / 'startup.txt'} ends before the slow ramp does")
        waves.append((run, time, ramps))
    return waves, plot_run.netlist_note(runs)


def constant_current(run):
    # a deck without the parameter predates the electronic load, so its load is resistive
    return run.parameters.get("constant", 0) != 0


def load_label(run):
    load = plot_run.amps_label(run.parameter("iload"))
    return f"{load} constant current" if constant_current(run) else load


def arguments(argv):
    words = argv[1:]
    bench = "startup"
    if "--bench" in words:
        at = words.index("--bench")
        if at + 1 == len(words):
            raise SystemExit(__doc__)
        bench = words[at + 1]
        del words[at:at + 2]
    if len(words) not in (4, 5):
        raise SystemExit(__doc__)
    return bench, words


def printed(run, name, count):
    values = run.figures.get(name, [])
    if len(values) != count:
        raise InputError(f"{run.folder / 'run.log'} prints {name} {len(values)} times, not {count}")
    return values


def main(argv):
    bench, words = arguments(argv)
    output, stamp, out, corner = words[:4]
    try:
        footer = plot_run.read_stamp(stamp)
        waves, note = read_runs(out, bench, corner)
        other, other_note = read_runs(words[4], bench, corner) if len(words) == 5 else ([], None)
        if other_note == note:
            raise InputError("both folders simulated the same netlist of the core")
        if [run.parameter("iload") for run, _, _ in other] not in ([], [run.parameter("iload") for run, _, _ in waves]):
            raise InputError("the two netlists ran at different loads")
        lines = []
        for run, _, _ in waves + other:
            load = load_label(run)
            peaks, tie, off = (printed(run, name, 2) for name in ("vout_peak_v", "tie_max_v", "off_max_v"))
            kind = note if any(run is entry[0] for entry in waves) else other_note
            lines.append(f"{kind}, {load}: VOUT peaks at {peaks[0]:.4f} V (fast ramp) and {peaks[1]:.4f} V (slow ramp), "
                         f"fast_rise_us {run.figure('fast_rise_us'):.1f}, "
                         f"TIE up to {max(tie):.3f} V and OFF up to {max(off):.3f} V over the run")
    except InputError as error:
        plot_run.fail(str(error))

    figure, panels = plt.subplots(1, 2, sharey=True, figsize=plot_run.FIGURE_SIZE)
    vdd = waves[0][0].parameter("vdd")
    shared = {1: "", 2: ", both loads"}.get(len(waves), ", all loads")
    for axes, name in zip(panels, ["fast", "slow"]):
        ramp = waves[0][2][name][0]
        scale, unit = (1e6, "us") if ramp < 100e-6 else (1e3, "ms")
        for index, (run, time, ramps) in enumerate(waves):
            load = load_label(run)
            axes.plot(scale * time, ramps[name][1]["vout"], color=f"C{index}",
                      label=f"VOUT, {load}" + (f", {note}" if other else ""))
        for index, (run, time, ramps) in enumerate(other):
            load = load_label(run)
            axes.plot(scale * time, ramps[name][1]["vout"], "--", color=f"C{index}", linewidth=0.9,
                      label=f"VOUT, {load}, {other_note}")
        for index, (run, time, ramps) in enumerate(waves):
            signals = ramps[name][1]
            axes.plot(scale * time, signals["tie"], "--", color="C2", linewidth=0.8,
                      label=f"TIE{shared}" if index == 0 else None)
            axes.plot(scale * time, signals["off"], ":", color="C3", linewidth=1.2,
                      label=f"OFF{shared}" if index == 0 else None)
        if name == "fast":
            axes.set_xlim(0, scale * FAST_SPAN * ramp)
        else:
            axes.set_xlim(0, scale * waves[0][1][-1])
        axes.set_title(f"VIN 0 to {vdd:g} V in {scale * ramp:g} {unit}", fontsize=10)
        axes.set_xlabel(f"time ({unit})")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[1].legend(fontsize=7, loc="center right")
    into = " into a constant-current load" if all(constant_current(run) for run, _, _ in waves) else ""
    figure.suptitle(f"Start-up{into} with trst_n open, {waves[0][0].conditions}", fontsize=10)
    plot_run.save(figure, output, footer if other else f"{footer}, {note}")
    print(f"start-up at {corner}: " + "; ".join(lines))


if __name__ == "__main__":
    main(sys.argv)
