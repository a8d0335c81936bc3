#!/usr/bin/env python3
"""Plot C against gate-to-well bias of Cc from cc_cv bench logs.

usage: plot_cc_cv.py OUTPUT.png CORNER=run.log [CORNER=run.log ...]
"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def read_curve(path):
    """Rows after the 'bias_v c_pf' header, up to the first figure line."""
    lines = open(path).read().splitlines()
    if "bias_v c_pf" not in lines:
        raise SystemExit(f"plot_cc_cv.py: no 'bias_v c_pf' header in {path}")
    bias, capacitance = [], []
    for line in lines[lines.index("bias_v c_pf") + 1:]:
        if line.startswith("cc_min_pf"):
            break
        match = re.fullmatch(rf"\s*({NUMBER})\s+({NUMBER})\s*", line)
        if not match:
            raise SystemExit(f"plot_cc_cv.py: unreadable row {line!r} in {path}")
        bias.append(float(match[1]))
        capacitance.append(float(match[2]))
    if len(bias) < 2:
        raise SystemExit(f"plot_cc_cv.py: fewer than two rows in {path}")
    return bias, capacitance


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    output = argv[1]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for argument in argv[2:]:
        corner, _, path = argument.partition("=")
        bias, capacitance = read_curve(path)
        axes.plot(bias, capacitance, marker=".", label=corner)
    axes.set_xlabel("GATE minus well plate (V)")
    axes.set_ylabel("Cc (pF)")
    axes.set_title("Cc, pfet_01v8 accumulation mode, 240 um x 10 um")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
