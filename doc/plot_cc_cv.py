#!/usr/bin/env python3
"""Plot C against gate-to-well bias of Cc from cc_cv bench logs, with the loop bench's bias marked.

usage: plot_cc_cv.py OUTPUT.png CORNER=cc_cv.log[,LOAD:loop.log ...] [CORNER=... ...]

LOAD is the loop bench's load as the bench took it (100u, 20m), and loop.log its log, from which
cc_bias_v is read. The commit and date of the run are printed under the plot.
"""

import datetime
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKERS = ["o", "s", "^", "D"]


def fail(message):
    raise SystemExit(f"plot_cc_cv.py: {message}")


def read_curve(path):
    """Rows after the 'bias_v c_pf' header, up to the first figure line."""
    lines = pathlib.Path(path).read_text().splitlines()
    if "bias_v c_pf" not in lines:
        fail(f"no 'bias_v c_pf' header in {path}")
    bias, capacitance = [], []
    for line in lines[lines.index("bias_v c_pf") + 1:]:
        if line.startswith("cc_min_pf"):
            break
        match = re.fullmatch(rf"\s*({NUMBER})\s+({NUMBER})\s*", line)
        if not match:
            fail(f"unreadable row {line!r} in {path}")
        bias.append(float(match[1]))
        capacitance.append(float(match[2]))
    if len(bias) < 2:
        fail(f"fewer than two rows in {path}")
    if any(later <= earlier for earlier, later in zip(bias, bias[1:])):
        fail(f"bias rows in {path} do not rise")
    return np.array(bias), np.array(capacitance)


def read_bias(path):
    found = re.findall(rf"(?m)^cc_bias_v = ({NUMBER})\s*$", pathlib.Path(path).read_text())
    if len(found) != 1:
        fail(f"{path} gives {len(found)} cc_bias_v lines, not one")
    return float(found[0])


def load_label(load):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([mu])", load)
    if not match:
        fail(f"load {load!r} is not a number with m or u")
    return f"{match[1]} {match[2]}A"


def parse(argument):
    corner, equals, rest = argument.partition("=")
    if not equals or not corner or not rest:
        fail(f"argument {argument!r} is not CORNER=log")
    curve, *loads = rest.split(",")
    marks = []
    for item in loads:
        load, colon, path = item.partition(":")
        if not colon:
            fail(f"load mark {item!r} is not LOAD:log")
        marks.append((load_label(load), read_bias(path)))
    return corner, read_curve(curve), marks


def run_name(output):
    return f"make cv at commit {commit(output)}, {datetime.date.today().isoformat()}"


def commit(output):
    """HEAD, marked as modified when a tracked file other than the output differs from it."""
    root = pathlib.Path(__file__).resolve().parents[1]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        fail("git could not name the commit")
    mine = pathlib.Path(output).resolve()
    changed = [line[3:] for line in status.stdout.splitlines() if (root / line[3:]).resolve() != mine]
    return head.stdout.strip() + ("-modified" if changed else "")


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    output = argv[1]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    loads_seen = {}
    for argument in argv[2:]:
        corner, (bias, capacitance), marks = parse(argument)
        line, = axes.plot(bias, capacitance, label=corner)
        for label, bias_v in marks:
            if not bias[0] <= bias_v <= bias[-1]:
                fail(f"{corner} bias {bias_v:.3f} V at {label} lies outside the curve")
            marker = loads_seen.setdefault(label, MARKERS[len(loads_seen) % len(MARKERS)])
            axes.plot(bias_v, np.interp(bias_v, bias, capacitance), marker=marker, color=line.get_color(),
                      markersize=7, markerfacecolor="none", linestyle="none")

    # load markers in the legend, drawn in grey
    for label, marker in loads_seen.items():
        axes.plot([], [], marker=marker, color="grey", markerfacecolor="none", linestyle="none",
                  label=f"bias at {label}")
    axes.set_xlabel("GATE minus well plate (V)")
    axes.set_ylabel("Cc (pF)")
    axes.set_title("Cc, pfet_01v8 accumulation mode, 240 um x 10 um", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, run_name(output), ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
