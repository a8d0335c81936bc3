#!/usr/bin/env python3
"""Tests of the datasheet plot scripts on small run folders written here.

Known worst points in both orders, a known overshoot, and missing or garbled inputs, which must
stop a script with a message and no picture.
"""

import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
sys.path.insert(0, str(DOC))

import plot_load_step  # noqa: E402
import plot_run  # noqa: E402

CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.6 V, -40 C, res high, cap high"}
misses = []


def check(ok, message):
    print(("ok   " if ok else "MISS ") + message)
    if not ok:
        misses.append(message)


def write_run(out, bench, name, corner, parameters, log, files=None, deck=(), extracted=True):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    lines = [f"* run at {CONDITIONS[corner]}", ".param vdd=1.8"]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    (folder / "run.sp").write_text("\n".join(lines + list(deck)) + "\n")
    (folder / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in log.items()))
    core = plot_run.EXTRACTED_CORE if extracted else "* ldo_core"
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{core}\n")
    for file, data in (files or {}).items():
        (folder / file).write_text(data if isinstance(data, str) else
                                   "\n".join(" ".join(f"{x:.10e}" for x in row) for row in data) + "\n")
    return folder


def run_script(script, *arguments):
    ran = subprocess.run([sys.executable, str(DOC / script), *map(str, arguments)], capture_output=True, text=True)
    return ran.returncode, ran.stdout, ran.stderr


def expect_failure(label, script, output, *arguments, reason=""):
    output.unlink(missing_ok=True)
    code, _, error = run_script(script, output, *arguments)
    check(code != 0 and script in error and reason in error and not output.exists(),
          f"{label}: exit {code}, message {error.strip()[:90]!r}, picture written {output.exists()}")


def test_worst():
    for values in ([3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]):
        check(plot_run.worst(values, key=float) == 1.0, f"least of {values}")
        check(plot_run.worst(values, key=float, largest=True) == 3.0, f"largest of {values}")
    pairs = [("a", 1.0), ("b", 1.0)]
    check(plot_run.worst(pairs, key=lambda pair: pair[1])[0] == "a", "first of two equal values")


def test_deviation():
    time = np.linspace(0, 10e-6, 1001)
    bump = 1.2 + 0.010 * np.exp(-((time - 4e-6) / 1e-6) ** 2) * (time > 2e-6)
    dip = 1.2 - 0.030 * np.exp(-((time - 4e-6) / 1e-6) ** 2) * (time > 2e-6)
    rise, fall = plot_load_step.deviation(time, bump, 2e-6)
    check(abs(rise - 0.010) < 1e-6 and abs(fall) < 1e-3, f"overshoot of a 10 mV bump: rise {rise:.6f}, fall {fall:.6f}")
    rise, fall = plot_load_step.deviation(time, dip, 2e-6)
    check(abs(fall - 0.030) < 1e-6 and abs(rise) < 1e-3, f"undershoot of a 30 mV dip: rise {rise:.6f}, fall {fall:.6f}")
    try:
        plot_load_step.deviation(time, bump, 20e-6)
        check(False, "an edge outside the waveform is refused")
    except plot_run.InputError:
        check(True, "an edge outside the waveform is refused")


def margin_tree(root, margins):
    out = root / "loop"
    for (corner, load, esr), value in margins.items():
        write_run(out, "loop_load", f"{corner}_esr_{esr}_iload_{load}_test_0.0", corner,
                  {"esr": esr, "iload": load, "test": 0}, {"pm_deg": value, "crossings": 1})
    return out


def test_phase_margin(root, stamp):
    output = root / "margin.png"
    base = {}
    for corner in ("tt", "ss_cold"):
        for load in ("0", "100u", "1m", "20m"):
            for esr in ("0", "0.3"):
                base[(corner, load, esr)] = 70.0
    cases = [
        ({("tt", "0", "0"): 30.0, ("ss_cold", "1m", "0.3"): 50.0}, "least 50.0 deg at ss_cold, 1 mA, ESR 0.3 ohm",
         "least 30.0 deg at tt, 0 A, ESR 0 ohm"),
        ({("ss_cold", "0", "0.3"): 30.0, ("tt", "1m", "0"): 50.0}, "least 50.0 deg at tt, 1 mA, ESR 0 ohm",
         "least 30.0 deg at ss_cold, 0 A, ESR 0.3 ohm"),
    ]
    for number, (changes, inside, overall) in enumerate(cases):
        folder = root / f"margin{number}"
        out = margin_tree(folder, {**base, **changes})
        output.unlink(missing_ok=True)
        code, text, error = run_script("plot_phase_margin.py", output, stamp, out, "tt,ss_cold")
        check(code == 0 and inside in text and overall in text and output.exists(),
              f"phase margin case {number}: {text.strip() or error.strip()}")

    # a missing point, a log without the figure, a garbled deck, a bad stamp
    out = margin_tree(root / "margin_missing", {key: 70.0 for key in base if key != ("tt", "1m", "0.3")})
    expect_failure("phase margin with a point missing", "plot_phase_margin.py", output, stamp, out, "tt,ss_cold")
    out = margin_tree(root / "margin_nofigure", base)
    (out / "spec" / "loop_load" / "tt_esr_0_iload_20m_test_0.0" / "run.log").write_text("crossings = 0\n")
    expect_failure("phase margin with no pm_deg", "plot_phase_margin.py", output, stamp, out, "tt,ss_cold")
    out = margin_tree(root / "margin_deck", base)
    (out / "spec" / "loop_load" / "tt_esr_0_iload_20m_test_0.0" / "run.sp").write_text("garbage\n")
    expect_failure("phase margin with a garbled deck", "plot_phase_margin.py", output, stamp, out, "tt,ss_cold")
    out = margin_tree(root / "margin_stamp", base)
    expect_failure("phase margin without a stamp", "plot_phase_margin.py", output, root / "none.txt", out, "tt,ss_cold")
    bad = root / "bad_stamp.txt"
    bad.write_text("command = make plots\n")
    expect_failure("phase margin with a stamp lacking its commit", "plot_phase_margin.py", output, bad, out,
                   "tt,ss_cold")


def test_dropout(root, stamp):
    output = root / "dropout.png"
    time = np.linspace(0, 4e-3, 401)
    vin = np.linspace(1.8, 1.0, 401) - 0.001
    vout = np.minimum(1.197, vin - 0.1)
    table = np.column_stack([time, vin, time, vout])
    out = root / "dropout"
    for corner, dropout in (("tt", 140.0), ("ss_cold", 180.0)):
        write_run(out, "dropout", corner, corner, {"iload": "20m"},
                  {"vin_drop": 1.3, "dropout_mv": dropout}, {"dropout.txt": table})
    code, text, error = run_script("plot_dropout.py", output, stamp, out, "tt,ss_cold")
    check(code == 0 and "largest 180.0 mV at ss_cold" in text, f"dropout: {text.strip() or error.strip()}")
    rising = np.column_stack([time, vin[::-1], time, vout[::-1]])
    (out / "spec" / "dropout" / "tt" / "dropout.txt").write_text(
        "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rising) + "\n")
    expect_failure("dropout with VIN rising", "plot_dropout.py", output, stamp, out, "tt,ss_cold")
    (out / "spec" / "dropout" / "tt" / "dropout.txt").write_text("0 1.799 0\nnot numbers\n")
    expect_failure("dropout with a garbled ramp", "plot_dropout.py", output, stamp, out, "tt,ss_cold")


def fold_table(limit_ma, fold_ma, rows=121):
    """VOUT forced from 1.2 V to 0 V, the current rising to the limit at 1.1 V and folding back to ground."""
    vforce = np.linspace(1.2, 0, rows)
    current = np.where(vforce > 1.1, limit_ma * (1.2 - vforce) / 0.1, fold_ma + (limit_ma - fold_ma) * vforce / 1.1)
    return np.column_stack([vforce, vforce, vforce, 1e-3 * current])


def limit_tree(root, curves, logs=None):
    out = root / "limit"
    for corner, (limit_ma, fold_ma) in curves.items():
        log = (logs or {}).get(corner, {"limit_ma": limit_ma, "fold_ma": fold_ma})
        write_run(out, "limit", corner, corner, {}, log, {"limit.txt": fold_table(limit_ma, fold_ma)})
    return out


def test_foldback(root, stamp):
    output = root / "foldback.png"
    cases = [({"tt": (60.0, 25.0), "ss_cold": (70.0, 20.0)}, "least fold 20.0 mA at ss_cold",
              "limit from 60.0 mA at tt to 70.0 mA at ss_cold"),
             ({"tt": (70.0, 20.0), "ss_cold": (60.0, 25.0)}, "least fold 20.0 mA at tt",
              "limit from 60.0 mA at ss_cold to 70.0 mA at tt")]
    for number, (curves, fold, limits) in enumerate(cases):
        out = limit_tree(root / f"foldback{number}", curves)
        for corners in ("tt,ss_cold", "ss_cold,tt"):
            output.unlink(missing_ok=True)
            code, text, error = run_script("plot_foldback.py", output, stamp, out, corners)
            limit_ma, fold_ma = curves["tt"]
            known = f"foldback at tt: limit {limit_ma:.1f} mA at VOUT 1.1 V, fold {fold_ma:.1f} mA at 0 V"
            check(code == 0 and known in text and fold in text and limits in text and output.exists(),
                  f"foldback case {number}, corners {corners}: {text.strip() or error.strip()}")

    # a printed limit within 1 mA of the curve stands
    curves = {"tt": (60.0, 25.0), "ss_cold": (70.0, 20.0)}
    out = limit_tree(root / "foldback_near", curves, {"tt": {"limit_ma": 60.8, "fold_ma": 25.0}})
    output.unlink(missing_ok=True)
    code, text, error = run_script("plot_foldback.py", output, stamp, out, "tt,ss_cold")
    check(code == 0 and "limit 60.8 mA" in text,
          f"foldback with limit_ma 0.8 mA off the curve: {text.strip() or error.strip()}")

    # one broken input at a time, each in a tree of its own
    def broken(label, reason, change=None, logs=None, corners="tt,ss_cold"):
        folder = root / ("foldback_" + label.replace(" ", "_"))
        out = limit_tree(folder, curves, logs)
        if change:
            change(out / "spec" / "limit" / "tt" / "limit.txt")
        expect_failure(f"foldback with {label}", "plot_foldback.py", output, stamp, out, corners, reason=reason)

    def write(path, data):
        path.write_text("\n".join(" ".join(f"{x:.10e}" for x in row) for row in data) + "\n")

    table = fold_table(60.0, 25.0)
    broken("a corner's run missing", "0 runs at ff_hot", corners="tt,ss_cold,ff_hot")
    broken("no limit.txt", ": no /", lambda path: path.unlink())
    broken("limit.txt not numbers", "not a table of numbers",
           lambda path: path.write_text("1.2 1.2 1.2\nnot numbers\n"))
    broken("three columns", "rows of 4", lambda path: write(path, table[:, :3]))
    broken("too few rows", "rows of 4", lambda path: write(path, table[:5]))
    broken("a rising sweep", "does not fall", lambda path: write(path, table[::-1]))
    shifted = table.copy()
    shifted[:, 2] += 1e-3
    broken("sweep columns that disagree", "disagree", lambda path: write(path, shifted))
    broken("no limit_ma", "prints limit_ma 0 times", logs={"tt": {"fold_ma": 25.0}})
    broken("no fold_ma", "prints fold_ma 0 times", logs={"tt": {"limit_ma": 60.0}})
    broken("a garbled limit_ma", "prints limit_ma 0 times", logs={"tt": {"limit_ma": "6o.0", "fold_ma": 25.0}})
    broken("a garbled fold_ma", "prints fold_ma 0 times", logs={"tt": {"limit_ma": 60.0, "fold_ma": "2.5.0"}})
    broken("limit_ma 2 mA off the curve", "the curve reads 60.00 mA",
           logs={"tt": {"limit_ma": 62.0, "fold_ma": 25.0}})


def test_psrr(root, stamp):
    output = root / "psrr.png"
    frequency = 10 ** (1 + np.arange(121) / 20)
    dip = 60 - 30 * np.exp(-(np.log10(frequency) - 4) ** 2 / 0.1)
    for number, lower in enumerate(("ss_cold", "tt")):
        out = root / f"psrr{number}"
        for corner in ("tt", "ss_cold"):
            for load in ("100u", "20m"):
                rejection = dip + (0 if corner == lower else 5) + (0 if load == "100u" else 2)
                write_run(out, "psrr", f"{corner}_iload_{load}", corner, {"iload": load, "esr": 0},
                          {"psrr_1k_db": 60}, {"psrr.txt": np.column_stack([frequency, rejection])})
        code, text, error = run_script("plot_psrr.py", output, stamp, out, "tt,ss_cold")
        check(code == 0 and f"least 30.0 dB at 100 uA ({lower}, 10 kHz), 32.0 dB at 20 mA ({lower}, 10 kHz)" in text,
              f"psrr case {number}: {text.strip() or error.strip()}")
    (out / "spec" / "psrr" / "ss_cold_iload_20m" / "psrr.txt").write_text("10 60 0\n")
    expect_failure("psrr with a short spectrum", "plot_psrr.py", output, stamp, out, "tt,ss_cold")


def test_startup(root, stamp):
    output = root / "startup.png"
    time = np.linspace(0, 1.3e-3, 1301)
    vout = np.clip((time - 5e-6) * 1e5, 0, 1.2)
    control = np.zeros_like(time)
    columns = []
    for signal in (vout, control, control, vout, control, control):
        columns += [time, signal]
    deck = ["vsup_fast fast_sup 0 pwl(0 0 10u {vdd})", "vsup_slow slow_sup 0 pwl(0 0 1m {vdd})"]
    out = root / "startup"
    log = "".join(f"{name} = {value}\n" for name, value in (
        ("vout_peak_v", 1.21), ("vout_peak_v", 1.20), ("fast_rise_us", 16), ("tie_max_v", 0.2), ("tie_max_v", 0.1),
        ("off_max_v", 0.2), ("off_max_v", 0.1)))
    schematic = root / "startup_schematic"
    for load in ("100u", "20m"):
        folder = write_run(out, "startup", f"tt_iload_{load}", "tt", {"iload": load}, {},
                           {"startup.txt": np.column_stack(columns)}, deck)
        (folder / "run.log").write_text(log)
        folder = write_run(schematic, "startup", f"tt_iload_{load}", "tt", {"iload": load}, {},
                           {"startup.txt": np.column_stack(columns)}, deck, extracted=False)
        (folder / "run.log").write_text(log.replace("1.21", "1.22"))
    code, text, error = run_script("plot_startup.py", output, stamp, out, "tt")
    check(code == 0 and "VOUT peaks at 1.2100 V (fast ramp)" in text and output.exists(),
          f"start-up: {text.strip() or error.strip()}")

    # the schematic drawn dashed over the extraction, each read from its own folder
    code, text, error = run_script("plot_startup.py", output, stamp, out, "tt", schematic)
    check(code == 0 and "ldo_core extracted, 100 uA: VOUT peaks at 1.2100 V" in text
          and "ldo_core schematic, 20 mA: VOUT peaks at 1.2200 V" in text,
          f"start-up on both netlists: {text.strip() or error.strip()}")
    expect_failure("start-up with the same netlist twice", "plot_startup.py", output, stamp, out, "tt", out)

    # the same deck into a constant-current load, named by --bench
    constant = root / "startup_cc"
    folder = write_run(constant, "startup_cc", "tt_constant_1_iload_20m", "tt", {"constant": 1, "iload": "20m"}, {},
                       {"startup.txt": np.column_stack(columns)}, deck)
    (folder / "run.log").write_text(log)
    output.unlink(missing_ok=True)
    code, text, error = run_script("plot_startup.py", "--bench", "startup_cc", output, stamp, constant, "tt")
    check(code == 0 and "ldo_core extracted, 20 mA constant current: VOUT peaks at 1.2100 V" in text
          and "100 uA" not in text and output.exists(),
          f"start-up into a constant-current load: {text.strip() or error.strip()}")
    code, text, error = run_script("plot_startup.py", output, stamp, out, "tt", "--bench", "startup")
    check(code == 0 and "ldo_core extracted, 100 uA: VOUT peaks at 1.2100 V" in text and "constant" not in text,
          f"start-up with --bench startup last: {text.strip() or error.strip()}")
    expect_failure("start-up into a constant-current load from the resistive runs", "plot_startup.py", output,
                   "--bench", "startup_cc", stamp, out, "tt")
    expect_failure("start-up with --bench and no name", "plot_startup.py", output, stamp, out, "tt", "--bench")
    columns[2] = columns[2][::-1]
    (out / "spec" / "startup" / "tt_iload_20m" / "startup.txt").write_text(
        "\n".join(" ".join(f"{x:e}" for x in row) for row in np.column_stack(columns)) + "\n")
    expect_failure("start-up with time columns that disagree", "plot_startup.py", output, stamp, out, "tt")


def test_noise(root, stamp):
    output = root / "noise.png"
    frequency = 10 ** (1 + np.arange(81) / 20)
    out = root / "noise"
    for load in ("100u", "20m"):
        density = 1e-6 / np.sqrt(frequency)
        write_run(out, "noise", f"tt_iload_{load}", "tt", {"iload": load}, {"vn_uvrms": 30},
                  {"noise.txt": np.column_stack([frequency, density])})
    code, text, error = run_script("plot_noise.py", output, stamp, out, "tt")
    check(code == 0 and output.exists(), f"noise: {text.strip() or error.strip()}")
    data = np.column_stack([frequency, -1e-9 * np.ones_like(frequency)])
    (out / "spec" / "noise" / "tt_iload_20m" / "noise.txt").write_text(
        "\n".join(f"{a:e} {b:e}" for a, b in data) + "\n")
    expect_failure("noise with a negative density", "plot_noise.py", output, stamp, out, "tt")


def test_load_step(root, stamp):
    output = root / "step.png"
    time = np.linspace(0, 40e-6, 401)
    edge = ["iload vout 0 pwl(0 {ilight} 5u {ilight} 6u {iheavy})"]
    outs = []
    for bench, light, heavy, sign in (("load_step", "100u", "20m", -1), ("load_release", "20m", "100u", 1)):
        vout = 1.2 + sign * 0.02 * np.exp(-((time - 8e-6) / 2e-6) ** 2) * (time > 5e-6)
        out = root / bench
        write_run(out, bench, "tt_esr_0.0", "tt", {"esr": 0, "ilight": light, "iheavy": heavy},
                  {"undershoot_mv": 20.0 if sign < 0 else 0.0},
                  {"load_step.txt": np.column_stack([time, vout, time, vout])}, edge)
        outs.append(out)
    code, text, error = run_script("plot_load_step.py", output, stamp, *outs)
    check(code == 0 and "undershoot 20.0 mV" in text and "overshoot 20.0 mV" in text,
          f"load step: {text.strip() or error.strip()}")

    # the schematic with a larger swing, drawn dashed over the extraction
    schematic = []
    for bench, light, heavy, sign in (("load_step", "100u", "20m", -1), ("load_release", "20m", "100u", 1)):
        vout = 1.2 + sign * 0.03 * np.exp(-((time - 8e-6) / 2e-6) ** 2) * (time > 5e-6)
        out = root / f"{bench}_schematic"
        write_run(out, bench, "tt_esr_0.0", "tt", {"esr": 0, "ilight": light, "iheavy": heavy},
                  {"undershoot_mv": 30.0 if sign < 0 else 0.0},
                  {"load_step.txt": np.column_stack([time, vout, time, vout])}, edge, extracted=False)
        schematic.append(out)
    code, text, error = run_script("plot_load_step.py", output, stamp, *outs, *schematic)
    check(code == 0 and "ldo_core extracted: undershoot 20.0 mV" in text
          and "ldo_core schematic: undershoot 30.0 mV on the step up (bench figure), overshoot 30.0 mV" in text,
          f"load step on both netlists: {text.strip() or error.strip()}")
    expect_failure("load step with the same netlist twice", "plot_load_step.py", output, stamp, *outs, *outs)
    (outs[1] / "spec" / "load_release" / "tt_esr_0.0" / "load_step.txt").write_text(
        "\n".join(f"{t:e} 1.2 {t:e} 1.2" for t in time[::-1]) + "\n")
    expect_failure("load step with time running backwards", "plot_load_step.py", output, stamp, *outs)


OVERLOAD_RAMP = "vramp ramp 0 pwl(0 0 100u 0 101u 1 300u 1 301u 0)"


def overload_table(settled_ma, ripple_ma, peak_v, rows=501):
    """VOUT and the VIN current of a 200 us overload, its current swinging by ripple_ma, VOUT peaking after it."""
    time = np.linspace(0, 500e-6, rows)
    hold = (time >= 101e-6) & (time <= 300e-6)
    swing = np.where(np.arange(rows) % 2 == 0, 0.5, -0.5) * ripple_ma
    current = np.where(hold, settled_ma + swing, 1.0)
    vout = np.where(hold, 0.5, 1.2)
    vout[np.argmin(np.abs(time - 350e-6))] = peak_v
    return np.column_stack([time, vout, time, 1e-3 * current])


def overload_tree(root, curves, logs=None, deck=(OVERLOAD_RAMP,)):
    out = root / "overload"
    for rover, (settled_ma, ripple_ma, peak_v) in curves.items():
        log = (logs or {}).get(rover, {"isettled_ma": settled_ma, "ripple_ma": ripple_ma, "vout_peak_v": peak_v})
        write_run(out, "overload", f"tt_esr_0.0_rover_{rover:.1f}", "tt", {"esr": 0, "rover": rover}, log,
                  {"overload.txt": overload_table(settled_ma, ripple_ma, peak_v)}, deck)
    return out


def test_overload(root, stamp):
    output = root / "overload.png"
    for number, (ripples, peaks, worst) in enumerate((((0.2, 1.5), (1.215, 1.205), "most ripple 1.5 mA with 1 ohm, "
                                                       "highest release peak 1.2150 V with 18 ohm"),
                                                      ((1.5, 0.2), (1.205, 1.215), "most ripple 1.5 mA with 18 ohm, "
                                                       "highest release peak 1.2150 V with 1 ohm"))):
        curves = {18.0: (55.0, ripples[0], peaks[0]), 1.0: (45.0, ripples[1], peaks[1])}
        out = overload_tree(root / f"overload{number}", curves)
        output.unlink(missing_ok=True)
        code, text, error = run_script("plot_overload.py", output, stamp, out, "tt")
        known = f"overload at tt, 18 ohm: settled 55.0 mA, ripple {ripples[0]:.3g} mA, release peak {peaks[0]:.4f} V"
        check(code == 0 and known in text and worst in text and output.exists(),
              f"overload case {number}: {text.strip() or error.strip()}")

    curves = {18.0: (55.0, 0.2, 1.21), 1.0: (45.0, 1.5, 1.205)}

    def broken(label, reason, change=None, logs=None, deck=(OVERLOAD_RAMP,), extra=None):
        out = overload_tree(root / ("overload_" + label.replace(" ", "_")), curves, logs, deck)
        if change:
            change(out / "spec" / "overload" / "tt_esr_0.0_rover_18.0" / "overload.txt")
        if extra:
            extra(out)
        expect_failure(f"overload with {label}", "plot_overload.py", output, stamp, out, "tt", reason=reason)

    def write(path, data):
        path.write_text("\n".join(" ".join(f"{x:.10e}" for x in row) for row in data) + "\n")

    table = overload_table(55.0, 0.2, 1.21)
    broken("no overload.txt", ": no /", lambda path: path.unlink())
    broken("overload.txt not numbers", "not a table of numbers", lambda path: path.write_text("0 1.2\nx y\n"))
    broken("three columns", "rows of 4", lambda path: write(path, table[:, :3]))
    broken("time running backwards", "does not always rise", lambda path: write(path, table[::-1]))
    broken("a waveform ending in the hold", "ends before", lambda path: write(path, table[:250]))
    shifted = table.copy()
    shifted[:, 2] += 1e-6
    broken("time columns that disagree", "disagree", lambda path: write(path, shifted))
    broken("no isettled_ma", "prints isettled_ma 0 times", logs={18.0: {"ripple_ma": 0.2, "vout_peak_v": 1.21}})
    broken("a garbled vout_peak_v", "prints vout_peak_v 0 times",
           logs={18.0: {"isettled_ma": 55.0, "ripple_ma": 0.2, "vout_peak_v": "1.2.1"}})
    broken("isettled_ma 2 mA off the waveform", "the waveform averages",
           logs={18.0: {"isettled_ma": 57.0, "ripple_ma": 0.2, "vout_peak_v": 1.21}})
    broken("vout_peak_v 5 mV off the waveform", "the waveform peaks",
           logs={18.0: {"isettled_ma": 55.0, "ripple_ma": 0.2, "vout_peak_v": 1.215}})
    broken("no ramp in the deck", "0 lines like", deck=())
    broken("a ramp that stays on", "not off, on and off again", deck=("vramp ramp 0 pwl(0 0 100u 0 101u 1 300u 1 301u 1)",))
    broken("a ramp of four points", "not 5", deck=("vramp ramp 0 pwl(0 0 100u 0 101u 1 300u 1)",))
    broken("only runs with ESR 0.3", "no overload runs with ESR 0",
           extra=lambda out: [path.write_text(path.read_text().replace(".param esr=0", ".param esr=0.3"))
                              for path in (out / "spec" / "overload").glob("*/run.sp")])
    broken("two runs with one resistor", "share one resistor",
           extra=lambda out: [path.write_text(path.read_text().replace(".param rover=1.0", ".param rover=18.0"))
                              for path in (out / "spec" / "overload").glob("*/run.sp")])


def test_empty(root, stamp):
    empty = root / "empty"
    empty.mkdir()
    output = root / "empty.png"
    expect_failure("phase margin with no runs", "plot_phase_margin.py", output, stamp, empty, "tt")
    expect_failure("dropout with no runs", "plot_dropout.py", output, stamp, empty, "tt")
    expect_failure("psrr with no runs", "plot_psrr.py", output, stamp, empty, "tt")
    expect_failure("noise with no runs", "plot_noise.py", output, stamp, empty, "tt")
    expect_failure("start-up with no runs", "plot_startup.py", output, stamp, empty, "tt")
    expect_failure("foldback with no runs", "plot_foldback.py", output, stamp, empty, "tt")
    expect_failure("load step with no runs", "plot_load_step.py", output, stamp, empty, empty)
    expect_failure("overload with no runs", "plot_overload.py", output, stamp, empty, "tt")


def main():
    test_worst()
    test_deviation()
    with tempfile.TemporaryDirectory() as folder:
        root = pathlib.Path(folder)
        stamp = root / "run.txt"
        stamp.write_text("commit = abc1234\ncommand = make plots\n")
        test_phase_margin(root, stamp)
        test_dropout(root, stamp)
        test_foldback(root, stamp)
        test_psrr(root, stamp)
        test_noise(root, stamp)
        test_startup(root, stamp)
        test_load_step(root, stamp)
        test_overload(root, stamp)
        test_empty(root, stamp)
    print(f"plot tests: {'all passed' if not misses else f'{len(misses)} misses'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
