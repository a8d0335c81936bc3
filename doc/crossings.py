#!/usr/bin/env python3
"""Corner configurations for `make crossings`, and doc/crossings.rst from its runs."""

import datetime
import json
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

FIRST_CUT = "8136658"


def corner(process, temp, vdd, passives):
    heat = "" if process == "tt" else ("_cold" if temp < 0 else "_hot")
    supply = f"{vdd:g}".replace(".", "v")
    return {"name": f"{process}{heat}_{supply}_{passives}", "process": process,
            "temp": temp, "vdd": vdd, "passives": passives}


CROSSINGS = [
    # slow and cold, both supplies
    corner("ss", -40, 1.6, "high"),
    corner("ss", -40, 1.8, "high"),
    corner("ss", -40, 1.98, "high"),

    # fast and hot, both supplies
    corner("ff", 85, 1.6, "low"),
    corner("ff", 85, 1.98, "low"),

    # skewed process at both temperature ends
    corner("sf", -40, 1.6, "typ"),
    corner("sf", -40, 1.98, "typ"),
    corner("sf", 85, 1.6, "typ"),
    corner("sf", 85, 1.98, "typ"),
    corner("fs", -40, 1.6, "typ"),
    corner("fs", -40, 1.98, "typ"),
    corner("fs", 85, 1.6, "typ"),
    corner("fs", 85, 1.98, "typ"),
    corner("fs", 85, 1.6, "high"),
    corner("fs", 85, 1.98, "high"),
    corner("fs", 85, 1.6, "low"),
    corner("fs", 85, 1.98, "low"),

    # passives against transistors
    corner("tt", 27, 1.8, "high"),
    corner("tt", 27, 1.8, "low"),
    corner("ff", -40, 1.98, "high"),
    corner("ff", 85, 1.98, "high"),
    corner("ss", -40, 1.6, "low"),
    corner("ss", 85, 1.6, "low"),
]

FS_HOT = [c for c in CROSSINGS if c["process"] == "fs" and c["temp"] == 85 and c["passives"] != "typ"]

SETS = {"all": CROSSINGS, "fs_hot": FS_HOT}


# configuration and run stamp

def write_config(corners, include, path):
    lines = [f'include = "{include}"', ""]
    for c in corners:
        lines += ["[[corner]]", f'name = "{c["name"]}"', f'process = "{c["process"]}"',
                  f"vdd = {c['vdd']}", f"temp = {c['temp']}"]
        if c["passives"] != "typ":
            lines += [f'res = "{c["passives"]}"', f'cap = "{c["passives"]}"']
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()


def write_stamp(path):
    stamp = {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": git("rev-parse", "--short", "HEAD"),
        "circuits_commit": git("log", "-1", "--format=%h", "--", "circuits", "benches"),
        "first_cut": git("rev-parse", "--short", FIRST_CUT),
        "changed": git("status", "--porcelain", "--", "circuits", "benches", "signoff").splitlines(),
        "command": "make crossings",
    }
    Path(path).write_text(json.dumps(stamp, indent=1) + "\n")


# reading the runs

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def si(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_runs(folder, corners):
    """Every run under one signoff --out folder, with its corner, conditions and figures."""
    folder = Path(folder)
    printed = Path(f"{folder}.out")
    said = printed.read_text(errors="replace") if printed.exists() else ""
    names = sorted((c["name"] for c in corners), key=len, reverse=True)
    runs = []
    for log in sorted(folder.glob("spec/*/*/run.log")):
        bench, label = log.parent.parent.name, log.parent.name
        name = next((n for n in names if label == n or label.startswith(n + "_")), None)
        if name is None:
            continue
        words = label[len(name):].strip("_").split("_")
        conditions = dict(zip(words[0::2], words[1::2])) if words != [""] else {}
        sample = conditions.pop("sample", None)

        # signoff names a voided run's log in what it prints, and such a run has no figures
        void = f"spec/{bench}/{label}/run.log" in said
        runs.append({"bench": bench, "corner": name, "sample": sample,
                     "conditions": {k: si(v) for k, v in conditions.items()},
                     "figures": {} if void else figures(log)})
    return runs


def netlist_kinds(folders):
    """Each cell's netlist, as signoff headed it: schematic or extracted."""
    kinds = {}
    for folder in folders:
        for netlist in Path(folder).glob("netlists/*.spice"):
            cell = netlist.name.split(".")[0]
            with open(netlist) as handle:
                header = handle.readline()
            kind = "extracted layout" if "extracted" in header else "schematic"
            kinds.setdefault(kind, set()).add(cell)
    return kinds


def select(runs, bench, corner_name, **conditions):
    return [run for run in runs if run["bench"] == bench and run["corner"] == corner_name
            and all(abs(run["conditions"].get(k, 0.0) - v) <= 1e-12 for k, v in conditions.items())]


def pick(runs, bench, corner_name, figure, **conditions):
    return [run["figures"].get(figure) for run in select(runs, bench, corner_name, **conditions)]


# judging against the specification's limits

class Cell:
    """One or more values of a figure; a run with no value, or none at all, fails."""

    def __init__(self, values, low=None, high=None, magnitude=False, digits=3):
        self.values = values
        self.missing = not values or any(v is None for v in values)
        self.digits = digits
        judged = [abs(v) if magnitude else v for v in values if v is not None]
        self.failed = self.missing or any(
            (low is not None and v < low) or (high is not None and v > high) for v in judged)

    def shown(self, span=False):
        if self.missing:
            return "no value"
        if span:
            return f"{min(self.values):.{self.digits}g} to {max(self.values):.{self.digits}g}"
        return f"{self.values[0]:.{self.digits}g}"

    def text(self, span=False):
        return f"**FAIL** {self.shown(span)}" if self.failed else self.shown(span)


@dataclass
class Column:
    header: str
    bench: str
    figure: str
    meaning: str
    conditions: dict = field(default_factory=dict)
    low: float = None
    high: float = None
    magnitude: bool = False
    half_vin: bool = False
    digits: int = 3

    def limit(self):
        if self.half_vin:
            return "at least VIN/2"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"magnitude at most {self.high:g}" if self.magnitude else f"at most {self.high:g}"
        return "none"

    def cell(self, runs, c):
        low = c["vdd"] / 2 if self.half_vin else self.low
        values = pick(runs, self.bench, c["name"], self.figure, **self.conditions)
        return Cell(values, low, self.high, self.magnitude, self.digits)


COLUMNS = [
    Column("iref (uA)", "bias_startup", "iref_ua", "beta-multiplier current after the 1 ms VIN ramp",
           low=0.5),
    Column("BIAS_OK (V)", "bias_startup", "bias_ok_v", "BIAS_OK at the end of the ramp", half_vin=True),
    Column("VOUT 100u (V)", "loop", "vout_v", "operating point, normal mode, 100 uA",
           {"iload": 100e-6, "esr": 0, "test": 0}, 1.17, 1.23, digits=4),
    Column("VOUT 20m (V)", "loop", "vout_v", "operating point, normal mode, 20 mA",
           {"iload": 20e-3, "esr": 0, "test": 0}, 1.17, 1.23, digits=4),
]
for mode, test in (("PM", 0), ("PM test", 1)):
    for load, words, iload in (("100u", "100 uA", 100e-6), ("20m", "20 mA", 20e-3)):
        for esr in (0, 0.3):
            COLUMNS.append(Column(
                f"{mode} {load} {esr:g} ohm (deg)", "loop", "pm_deg",
                f"phase margin, {'offset test' if test else 'normal mode'}, {words}, ESR {esr:g} ohm",
                {"iload": iload, "esr": esr, "test": test}, low=45))
COLUMNS += [
    Column("Undershoot 0 ohm (mV)", "load_step", "undershoot_mv", "100 uA to 20 mA step, ESR 0",
           {"esr": 0}, high=60),
    Column("Undershoot 0.3 ohm (mV)", "load_step", "undershoot_mv", "100 uA to 20 mA step, ESR 0.3 ohm",
           {"esr": 0.3}, high=60),
    Column("Dropout (mV)", "dropout", "dropout_mv", "VIN minus VOUT at 20 mA where VOUT is 2% low",
           high=300),
    Column("VOUT 1m (V)", "mismatch", "vout_v", "normal mode, 1 mA", {"iload": 1e-3}, 1.17, 1.23,
           digits=4),
    Column("Offset test 1m (mV)", "mismatch", "test_offset_mv", "VOUT minus VREF in offset test, 1 mA",
           {"iload": 1e-3}, high=6, magnitude=True),
    Column("Offset test 0 (mV)", "mismatch", "test_offset_mv", "VOUT minus VREF in offset test, no load",
           {"iload": 0}, high=6, magnitude=True),
    Column("Start-up peak 100u (V)", "startup", "vout_peak_v", "highest VOUT over the 10 us and 1 ms VIN ramps, 100 uA",
           {"iload": 100e-6}, 1.17, 1.23, digits=4),
    Column("Start-up peak 20m (V)", "startup", "vout_peak_v", "highest VOUT over the 10 us and 1 ms VIN ramps, 20 mA",
           {"iload": 20e-3}, 1.17, 1.23, digits=4),
    Column("Limit 1.1 V (mA)", "limit", "limit_ma", "pass current with VOUT forced to 1.1 V", low=45, high=75),
    Column("Fold 0 V (mA)", "limit", "fold_ma", "pass current with VOUT forced to 0 V", low=25),
    Column("Ground (uA)", "quiescent", "ignd_ua", "ground current at 100 uA, normal mode"),
    Column("Quiescent test (uA)", "quiescent", "iq_test_ua", "supply current in quiescent test"),
]

GROUPS = ("blocks", "loop", "switches", "startup", "limit")

PM_LOADS = {0: [100e-6, 300e-6, 1e-3, 3e-3, 10e-3, 20e-3], 1: [100e-6, 1e-3, 20e-3]}


# document

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def load_text(amps):
    return f"{amps * 1e3:g}m" if amps >= 1e-3 else f"{amps * 1e6:g}u"


def crossings_section(root, stamp, lines):
    runs = []
    for group in GROUPS:
        runs += read_runs(root / "head" / group, CROSSINGS)
    kinds = netlist_kinds([root / "head" / group for group in GROUPS])
    if kinds:
        source = " and ".join(f"{', '.join(sorted(cells))} from {'its' if len(cells) == 1 else 'their'} {kind}{'' if len(cells) == 1 else 's'}"
                              for kind, cells in sorted(kinds.items()))
    else:
        source = "**unknown** (no netlist was found)"

    lines += heading("Crossing corners", "=")
    lines += [
        "Vismil's five locked corners tie each process corner to one end of the other",
        "ranges: ss runs at 1.6 V with passives high, and ff at 1.98 V with passives low.",
        "The specification allows every other pairing of VIN from 1.6 V to 1.98 V,",
        "-40 C to 85 C and the passives, so we run each block's shortest bench once at",
        "the crossings below. They are slow and cold at both supplies, fast and hot at",
        "both supplies, the kit's sf and fs corners at both temperature ends, and the",
        "passives against the transistors. A figure outside the specification's limit,",
        "and a run that gave no value, is marked **FAIL**.",
        "",
        f"Every figure on this commit comes from {source}, with no mismatch except where",
        "a table gives samples.",
        "",
    ]

    lines += heading("Run", "-")
    changed = stamp.get("changed")
    if changed is None:
        tree = "**unknown**"
    else:
        tree = "as committed" if not changed else "**modified**: " + ", ".join(changed)
    lines += list_table(["Item", "Value"], [
        ["Date", stamp.get("date", "**unknown**")],
        ["Commit", f"{stamp.get('commit', '**unknown**')} (circuits and benches last changed in "
                   f"{stamp.get('circuits_commit', '**unknown**')})"],
        ["Circuits, benches and configurations", tree],
        ["Command", f"``{stamp.get('command', 'make crossings')}``, which runs ``signoff sim -j 3``"],
    ])

    lines += heading("Corners", "-")
    passives = {"typ": "typical", "high": "high", "low": "low"}
    lines += list_table(["Corner", "Process", "VIN (V)", "Temperature (C)", "Passives"],
                        [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", passives[c["passives"]]]
                         for c in CROSSINGS])

    lines += heading("Figures", "-")
    lines += [
        "Each column is one figure of one bench, at the load and ESR that its name gives.",
        "The offset-test readings are judged by magnitude. BIAS_OK must end above half of",
        "VIN, so that the controller reads it as high. The dropout bench sweeps VIN",
        "itself, so the corner's supply does not change its figure. The specification",
        "gives the ground current a limit at the typical corner only and the",
        "quiescent-test current none, so those two columns fail only when a run gave no",
        "value.",
        "",
    ]
    lines += list_table(["Column", "Bench", "Figure", "Limit"],
                        [[col.header, col.bench, f"``{col.figure}``, {col.meaning}", col.limit()]
                         for col in COLUMNS], widths=[20, 12, 48, 20])

    lines += heading("Results", "-")
    failures = []
    rows = []
    for c in CROSSINGS:
        row = [c["name"]]
        for col in COLUMNS:
            cell = col.cell(runs, c)
            row.append(cell.text())
            if cell.failed:
                failures.append(f"{c['name']}: {col.header} is {cell.shown()}, limit {col.limit()}")
        rows.append(row)
    lines += list_table(["Corner"] + [col.header for col in COLUMNS], rows)

    if failures:
        lines += ["These figures miss the specification's limit or gave no value:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["No figure missed its limit, and every run gave a value.", ""]
    return failures


def bulk_section(root, stamp, lines):
    commits = [("first cut", stamp.get("first_cut", FIRST_CUT), root / "before"),
               ("current circuit", stamp.get("commit", "**unknown**"), root / "head")]
    lines += heading("Input pair bulk at fs and 85 C", "-")
    lines += [
        "The first cut tied the input pair's bulk to the tail. At fs and 85 C the lvt",
        "threshold is at its lowest, so the tail sat low and the X-side devices left",
        "saturation at full load (Design review of the Vismil plan, Review of the first",
        "circuit, finding 9). The pair's bulk now sits on VIN, where body effect lifts the",
        "tail. The four fs corners at 85 C with passives high and low were run on the",
        f"first cut ({commits[0][1]}) and on the commit named under Run ({commits[1][1]}).",
        "VOUT is given as the least and greatest of 30 mismatch samples, drawn with",
        "signoff's fixed seeds, and each margin is the lesser of the two ESRs at that load.",
        "VOUT at 20 mA is held to the same window as at 1 mA.",
        "",
    ]
    header = ["Corner", "Commit", "Undershoot 0 ohm (mV)", "Undershoot 0.3 ohm (mV)",
              "VOUT 1m (V)", "VOUT 20m (V)"]
    header += [f"PM {load_text(i)} (deg)" for i in PM_LOADS[0]]
    header += [f"PM test {load_text(i)} (deg)" for i in PM_LOADS[1]]
    rows = []
    failures = {label: [] for label, _, _ in commits}
    for c in FS_HOT:
        for label, commit, folder in commits:
            runs = read_runs(folder / "fs_hot_dynamics", FS_HOT) + read_runs(folder / "fs_hot_mismatch", FS_HOT)
            steps = [Cell(pick(runs, "load_step", c["name"], "undershoot_mv", esr=esr), high=60)
                     for esr in (0, 0.3)]
            spans = []
            for iload in (1e-3, 20e-3):
                values = [run["figures"].get("vout_v")
                          for run in select(runs, "mismatch", c["name"], iload=iload) if run["sample"]]
                if len(values) != 30:
                    values.append(None)
                spans.append(Cell(values, 1.17, 1.23, digits=4))
            margins = []
            for test in (0, 1):
                for iload in PM_LOADS[test]:
                    values = []
                    for esr in (0, 0.3):
                        found = pick(runs, "loop", c["name"], "pm_deg", iload=iload, esr=esr, test=test)
                        values += found or [None]
                    margins.append(Cell([None] if None in values else [min(values)], low=45))

            row = [c["name"], f"{label} ({commit})"]
            row += [cell.text() for cell in steps] + [cell.text(span=True) for cell in spans]
            row += [cell.text() for cell in margins]
            rows.append(row)
            for name, cell, span in zip(header[2:], steps + spans + margins,
                                        [False] * 2 + [True] * 2 + [False] * len(margins)):
                if cell.failed:
                    failures[label].append(f"{c['name']}: {name} is {cell.shown(span)}")
    lines += list_table(header, rows)

    for label, commit, _ in commits:
        if failures[label]:
            lines += [f"On the {label} ({commit}) these figures miss their limit or gave no value:", ""]
            lines += [f"- {failure}" for failure in failures[label]] + [""]
        else:
            lines += [f"On the {label} ({commit}) every figure meets its limit.", ""]
    return failures["current circuit"]


def report(root, out):
    root = Path(root)
    stamp_file = root / "run.json"
    stamp = json.loads(stamp_file.read_text()) if stamp_file.exists() else {}
    lines = [".. Generated by doc/crossings.py from the runs of ``make crossings``.",
             "   Rerun the target, or the script's report step, rather than editing this file.", ""]
    failures = crossings_section(root, stamp, lines)
    failures += bulk_section(root, stamp, lines)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
    return failures


def main(argv):
    if len(argv) == 3 and argv[1] == "names":
        print(",".join(c["name"] for c in SETS[argv[2]]))
    elif len(argv) == 5 and argv[1] == "config":
        write_config(SETS[argv[2]], argv[3], argv[4])
    elif len(argv) == 3 and argv[1] == "stamp":
        write_stamp(argv[2])
    elif len(argv) == 4 and argv[1] == "report":
        failures = report(argv[2], argv[3])
        print(f"{argv[3]}: {len(failures)} failing figures on this commit")
        for failure in failures:
            print("  " + failure)
        return 1 if failures else 0
    else:
        print("usage: crossings.py names SET | config SET INCLUDE OUT.toml | stamp OUT.json"
              " | report RUNS OUT.rst", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
