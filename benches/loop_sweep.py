#!/usr/bin/env python3
"""Run the loop bench from no load to full load and write its phase-margin table.

usage: loop_sweep.py OUTPUT.md
"""

import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "loop_sweep"
CONFIG = BUILD / "corners.toml"

# tt and ff_cold are the specification's corners; fs_hot is added here because the kit's fs
# corner gives the lvt input pair its lowest threshold.
CORNERS = ["tt", "ff_cold", "fs_hot"]
EXTRA_CORNER = """
[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.6
temp = 85
res = "high"
cap = "high"
"""
LOADS = ["0", "10u", "20u", "50u", "100u", "1m", "20m"]
ESRS = ["0", "0.3"]
MODES = ["0", "1"]
TARGET_DEG = 45.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    raise SystemExit(f"loop_sweep.py: {message}")


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        fail(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def load_label(amps):
    if amps == 0:
        return "0"
    if amps >= 1e-3:
        return f"{amps * 1e3:g} mA"
    return f"{amps * 1e6:g} uA"


def write_config():
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(
        '# written by benches/loop_sweep.py\ninclude = "signoff/vismil.toml"\n'
        + EXTRA_CORNER
        + '\n[[bench]]\nname = "loop_sweep"\ndeck = "benches/loop.sp"\n'
    )


def simulate(corner):
    out = BUILD / corner
    command = [
        "signoff", "sim", str(CONFIG.relative_to(ROOT)), "loop_sweep",
        "--corner", corner, "--samples", "0", "-j", "2", "--out", str(out.relative_to(ROOT)),
        "--at", "iload=" + ",".join(LOADS),
        "--at", "esr=" + ",".join(ESRS),
        "--at", "test=" + ",".join(MODES),
    ]
    print(" ".join(command), flush=True)
    # A point where the loop gain never reaches one prints no pm_deg, which voids that run
    # and makes the exit code non-zero, so every point is checked on its own below.
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(ran.stdout + ran.stderr, end="", flush=True)
    netlists = re.search(r"(?m)^Not a sign-off\. (.+?); runs in ", ran.stdout)
    if not netlists:
        fail(f"{corner}: signoff did not say which netlists it simulated")
    return out / "spec" / "loop_sweep", netlists[1]


def read_point(folder):
    deck = (folder / "run.sp").read_text()
    conditions = deck.splitlines()[0].removeprefix("* run at ").strip()
    parameters = {}
    for name in ("iload", "esr", "test"):
        found = re.search(rf"(?m)^\.param {name}=(\S+)\s*$", deck)
        if not found:
            fail(f"no {name} parameter in {folder / 'run.sp'}")
        parameters[name] = spice_number(found[1])
    log = folder / "run.log"
    figures = {}
    if log.exists():
        for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log.read_text()):
            figures[name] = float(value)
    return conditions, (parameters["iload"], parameters["esr"], parameters["test"]), figures


def collect(corner, runs):
    points = {}
    conditions = None
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        text, key, figures = read_point(folder)
        conditions = text
        if "pm_deg" in figures:
            points[key] = figures["pm_deg"]
        elif figures.get("crossings") == 0 and figures.get("dc_gain_db", 0.0) < 0:
            points[key] = ("below one", figures["dc_gain_db"])
        else:
            fail(f"no phase margin and no reason for it in {folder / 'run.log'}")
    expected = {(spice_number(i), spice_number(e), spice_number(t)) for i in LOADS for e in ESRS for t in MODES}
    missing = expected - set(points)
    if missing:
        fail(f"{corner}: {len(missing)} of {len(expected)} points did not run, for example {sorted(missing)[0]}")
    return conditions, points


def margin(value):
    return value if isinstance(value, float) else float("-inf")


def least_load(points):
    """Least external load from which every heavier swept load keeps the target margin in normal
    mode at both ESR values, interpolated linearly in load below the first such point."""
    loads = sorted(spice_number(load) for load in LOADS)
    worst = [min(margin(points[(load, spice_number(esr), 0.0)]) for esr in ESRS) for load in loads]
    first = len(loads)
    while first > 0 and worst[first - 1] >= TARGET_DEG:
        first -= 1
    if first == len(loads):
        return None
    if first == 0:
        return 0.0
    low, high = loads[first - 1], loads[first]
    if worst[first - 1] == float("-inf"):
        return high
    share = (TARGET_DEG - worst[first - 1]) / (worst[first] - worst[first - 1])
    return low + share * (high - low)


def cell(value):
    if isinstance(value, float):
        return f"{value:.1f}"
    return f"none, loop gain {value[1]:.0f} dB at DC"


def commit(output):
    """HEAD, marked as modified when a tracked file other than the output differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        fail("git could not name the commit")
    mine = output.resolve()
    changed = [line[3:] for line in status.stdout.splitlines() if (ROOT / line[3:]).resolve() != mine]
    return head.stdout.strip() + ("-modified" if changed else "")


def table(results, run_commit, netlists):
    lines = [
        "# Phase margin from no load to full load",
        "",
        "Generated by benches/loop_sweep.py (`make loop-sweep`) from the loop bench.",
        "Edit the script, not this file.",
        f"Run on {datetime.date.today().isoformat()} at commit {run_commit}.",
        f"The {netlists.removeprefix('Schematic of ')} netlists are schematics, and every other block",
        "is extracted from its layout.",
        "",
        "The load is the external load alone. The divider draws another 10 uA from VOUT in normal mode",
        "and 5 uA in offset test.",
        f"The least load for {TARGET_DEG:.0f} degrees in normal mode is the worse of the two ESR values,",
        "interpolated linearly between the two swept loads around it, and every heavier swept load",
        "keeps the margin.",
        "",
        "| Corner | Conditions | Least load, normal mode |",
        "|---|---|---|",
    ]
    for corner, (conditions, points) in results.items():
        least = least_load(points)
        text = "not reached" if least is None else ("0 (no load)" if least == 0 else f"{least * 1e6:.0f} uA")
        lines.append(f"| {corner} | {conditions} | {text} |")
    for corner, (conditions, points) in results.items():
        lines += [
            "",
            f"## {corner} ({conditions})",
            "",
            "| External load | Normal, ESR 0 | Normal, ESR 0.3 ohm | Offset test, ESR 0 | Offset test, ESR 0.3 ohm |",
            "|---|---|---|---|---|",
        ]
        for load in sorted(spice_number(load) for load in LOADS):
            row = [cell(points[(load, spice_number(esr), spice_number(mode))]) for mode in MODES for esr in ESRS]
            lines.append(f"| {load_label(load)} | " + " | ".join(row) + " |")
    lines += ["", "Phase margin in degrees. A point whose loop gain never reaches one has no margin."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    output = pathlib.Path(argv[1])
    run_commit = commit(output)
    write_config()
    results = {}
    netlists = set()
    for corner in CORNERS:
        runs, used = simulate(corner)
        netlists.add(used)
        results[corner] = collect(corner, runs)
    if len(netlists) != 1:
        fail(f"the corners ran on different netlists: {sorted(netlists)}")
    output.write_text(table(results, run_commit, netlists.pop()))
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
