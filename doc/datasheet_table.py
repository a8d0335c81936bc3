#!/usr/bin/env python3
"""Write the datasheet's electrical characteristics from one sign-off run of signoff/vismil.toml.

usage: datasheet_table.py OUTPUT.rst RUN_FOLDER "RUN NAME"
"""

import csv
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
from spread import CORNERS, SpreadError, read_model  # noqa: E402

EXTRACTED = "extracted core"
MODEL = "model"

# parameter, conditions, row of values.csv, unit, scale, digits, typical, source
ROWS = [
    ("Output voltage", "1 mA, 30 mismatch samples a corner", "vout_accuracy", "V", 1, 4, "mean", EXTRACTED),
    ("Output voltage, whole circuit with controller", "1 mA, each normal-mode window",
     "function_corners", "V", 1, 4, "mean", EXTRACTED),
    ("Output voltage after a VIN ramp from 0 V", "100 uA and 20 mA, trst_n open", "startup", "V", 1, 4,
     "mean", EXTRACTED),
    ("Error amplifier offset, sigma", "1 mA, 50 samples at tt", "offset_sigma", "mV", 1, 3, "mean", EXTRACTED),
    ("Offset-test reading against the offset", "1 mA, 50 samples at tt, absolute", "offset_match", "mV", 1, 3,
     "mean", EXTRACTED),
    ("VOUT minus VREF in offset test", "1 mA, nominal circuit, absolute", "test_mode", "mV", 1, 3, "mean",
     EXTRACTED),
    ("Line regulation", "VIN 1.6 V to 1.98 V, 10 mA", "line_regulation", "mV", 1, 3, "mean", EXTRACTED),
    ("Dropout voltage", "20 mA, VOUT 2% below its value at VIN 1.8 V", "dropout", "mV", 1, 0, "mean",
     EXTRACTED),
    ("Ground current", "100 uA load", "ground_current", "uA", 1, 1, "mean", EXTRACTED),
    ("Supply current in quiescent test", "1 mA load, read within 45 us of entry, VOUT above 1.15 V",
     "quiescent_test_entry", "uA", 1, 1, "mean", EXTRACTED),
    ("Phase margin, normal mode", "100 uA to 20 mA, ESR 0 and 0.3 ohm", "phase_margin", "deg", 1, 1, "least",
     EXTRACTED),
    ("Phase margin, offset test", "100 uA, 1 mA and 20 mA, ESR 0 and 0.3 ohm", "phase_margin_test_mode", "deg",
     1, 1, "least", EXTRACTED),
    ("Undershoot", "100 uA to 20 mA in 1 us, ESR 0 and 0.3 ohm", "undershoot", "mV", 1, 1, "greatest",
     EXTRACTED),
    ("Output noise", "10 Hz to 100 kHz, 20 mA, reference excluded", "output_noise", "uVrms", 1, 1, "mean",
     EXTRACTED),
    ("Bias current", "after a slow VIN ramp from 0 V", "bias_startup", "uA", 1, 2, "mean", EXTRACTED),
    ("Peak output voltage at start-up", "10 us and 1 ms VIN ramps, 100 uA and 20 mA", "startup_peak", "V", 1, 4,
     "greatest", EXTRACTED),
    ("Output voltage after start-up", "20 mA constant-current load", "startup_constant_current", "V", 1, 4,
     "mean", EXTRACTED),
    ("Phase margin at 0.47 uF and 2.2 uF", "100 uA and 20 mA, ESR 0 and 0.3 ohm",
     "phase_margin_output_capacitance", "deg", 1, 1, "least", EXTRACTED),
    ("Current limit", "VOUT forced to 1.1 V", "limit_current", "mA", 1, 1, "mean", EXTRACTED),
    ("Short-circuit current, settled", "0.1 ohm for 200 us", "short_settled_current", "mA", 1, 1, "mean",
     EXTRACTED),
    ("Thermal shutdown", "VIN 1.6 V and 1.98 V, rising temperature", "thermal_trip", "C", 1, 1, "mean",
     EXTRACTED),
    ("Thermal hysteresis", "VIN 1.6 V and 1.98 V", "thermal_hysteresis", "C", 1, 1, "mean", EXTRACTED),
    ("Model yield of the 1.17 V to 1.23 V window", "1 mA", "model_yield", "%", 1, 2, "mean", MODEL),
    ("Model against transistors, largest DC error", "100 uA, 1 mA and 20 mA", "model_agreement", "mV", 1, 4,
     "greatest", MODEL),
]

# model figures, read from the model bench's log at each corner
MODEL_ROWS = [
    ("Output voltage, model", "1 mA", "vout_v", "V", 4),
    ("Output voltage spread, model", "1 mA, one sigma", "vout_sigma_mv", "mV", 2),
    ("Error amplifier offset spread, model", "kit matching on the drawn sizes", "offset_sigma_mv", "mV", 3),
    ("Error amplifier DC gain, model's block run", "FB to GATE at 1 mA", "gain_db", "dB", 1),
    ("Load regulation, model", "100 uA to 20 mA", "load_regulation_mv", "mV", 2),
    ("Line regulation, model", "VIN 1.6 V to 1.98 V, 10 mA", "line_regulation_mv", "mV", 2),
    ("Output noise, model", "10 Hz to 100 kHz, 20 mA, flat loop gain", "noise_uvrms", "uVrms", 1),
]


class TableError(ValueError):
    pass


def read_rows(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                corner = re.split(r"[ ,]", row["where"], maxsplit=1)[0]
                if corner not in CORNERS:
                    raise TableError(f"{path}: unknown corner in {row['where']!r}")
                values.setdefault(row["row"], []).append((corner, float(row["value"])))
    except (OSError, KeyError, TypeError, ValueError) as failure:
        raise TableError(f"{path}: {failure}") from None
    return values


def typical(values, how):
    if how == "least":
        return min(values)
    if how == "greatest":
        return max(values)
    return statistics.fmean(values)


def cell(value, digits):
    return f"{value:.{digits}f}"


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    output, folder, run = pathlib.Path(argv[1]), pathlib.Path(argv[2]), argv[3]
    try:
        values = read_rows(folder / "spec" / "values.csv")
        models = {c: read_model(folder / "spec" / "model" / c / "command.log") for c in CORNERS}
    except (TableError, SpreadError) as failure:
        raise SystemExit(f"datasheet_table.py: {failure}")

    lines = [
        ".. Generated by doc/datasheet_table.py from " + run + ". Do not edit.",
        "",
        ".. list-table:: Over tt, ss_cold, ss_hot, ff_cold and ff_hot, from " + run,
        "   :header-rows: 1",
        "   :widths: 30 30 10 10 10 8 12",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]

    def add(parameter, conditions, low, typ, high, unit, source):
        lines.extend([f"   * - {parameter}", f"     - {conditions}", f"     - {low}", f"     - {typ}",
                      f"     - {high}", f"     - {unit}", f"     - {source}"])

    for parameter, conditions, row, unit, scale, digits, how, source in ROWS:
        if row not in values:
            raise SystemExit(f"datasheet_table.py: the run has no values of row {row}")
        every = [scale * v for _, v in values[row]]
        at_tt = [scale * v for c, v in values[row] if c == "tt"]
        if not at_tt:
            raise SystemExit(f"datasheet_table.py: row {row} has no value at tt")
        if how != "mean":
            conditions += f", typ is the {how} at tt"
        if len(set(c for c, _ in values[row])) == 1 and "at tt" not in conditions:
            conditions += ", tt only"
        if len(every) == 1:
            add(parameter, conditions, "", cell(every[0], digits), "", unit, source)
            continue
        add(parameter, conditions, cell(min(every), digits), cell(typical(at_tt, how), digits),
            cell(max(every), digits), unit, source)

    for parameter, conditions, name, unit, digits in MODEL_ROWS:
        every = [models[c][name] for c in CORNERS if name in models[c]]
        if len(every) != len(CORNERS):
            raise SystemExit(f"datasheet_table.py: the model printed no {name} at some corner")
        add(parameter, conditions, cell(min(every), digits), cell(models["tt"][name], digits),
            cell(max(every), digits), unit, MODEL)

    # load regulation on transistors, from the model bench's whole-circuit run
    steps = {c: 1e3 * (models[c].get("circuit_vout_100u_v", float("nan")) - models[c].get("circuit_vout_20m_v",
                                                                                          float("nan")))
             for c in CORNERS}
    if not all(step == step for step in steps.values()):
        raise SystemExit("datasheet_table.py: the model bench printed no whole-circuit VOUT")
    add("Load regulation", "100 uA to 20 mA, DC", cell(min(steps.values()), 2), cell(steps["tt"], 2),
        cell(max(steps.values()), 2), "mV", EXTRACTED)

    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
