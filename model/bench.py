#!/usr/bin/env python3
"""Vismil accuracy model at one corner: block simulations, then the model against the whole circuit."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from netlist import divider_legs, kit_constants, matched_devices, read_subcircuits, resistor_units  # noqa: E402
from vismil_model import (VREF, Amplifier, Divider, ModelError, PassDevice, Regulator,  # noqa: E402
                          largest_error, offset_sigma, output_noise, ratio_sigma, vout_sigma,
                          window_yield)

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
LOADS = {"100u": 100e-6, "1m": 1e-3, "20m": 20e-3}
LINE_SUPPLIES = (1.6, 1.98)
LINE_LOAD = 10e-3
DIVIDER_VOUT = 1.2
SENSE_RATIO = 1e-2

# ngspice keeps going after some failures, so its log is searched as well as its exit code
FAILURE = re.compile(r"^\s*error|error:|aborted|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown subckt|can't find|failed", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def write_deck(name, tag, params, env, probes=()):
    """The deck with the corner's header, the cells and the run's parameters after its title."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    deck += [f".param {key}={value!r}" for key, value in params.items()]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        deck.append(line)
        if line.strip() == "* device probes":
            deck.extend(probes)
    path = pathlib.Path(env["SIGNOFF_DIR"]) / f"{name}_{tag}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run(name, tag, params, env, probes=()):
    """Run one deck in the run folder and return the figures that it echoed."""
    deck = write_deck(name, tag, params, env, probes)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        raise SimulationError(f"{deck.name}: exit {status}, " + "; ".join(failures[:3]))
    return read_figures(text)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure: {line.strip()}") from None
    return figures


def figure(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise SimulationError(f"{source} printed no {name}")
    return figures[name]


def read_table(path, points):
    """Two columns from wrdata, sweep and value, with at least the given number of rows."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
        table = np.array([[float(value) for value in row] for row in rows])
    except (OSError, ValueError) as failure:
        raise SimulationError(f"{path}: {failure}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < points or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: expected {points} or more rows of two numbers")
    return table[:, 0], table[:, 1]


def supply_tag(vin):
    return f"{vin:.2f}".replace(".", "v")


def regulator_at(vin, divider, lim, env):
    tag = supply_tag(vin)
    run("amplifier", tag, {"supply": vin, "lim": lim}, env)
    fb, gate = read_table(pathlib.Path(env["SIGNOFF_DIR"]) / "amplifier.txt", 100)
    os.rename(pathlib.Path(env["SIGNOFF_DIR"]) / "amplifier.txt",
              pathlib.Path(env["SIGNOFF_DIR"]) / f"amplifier_{tag}.txt")
    run("pass", tag, {"supply": vin}, env)
    gate_sweep, current = read_table(pathlib.Path(env["SIGNOFF_DIR"]) / "pass.txt", 100)
    os.rename(pathlib.Path(env["SIGNOFF_DIR"]) / "pass.txt",
              pathlib.Path(env["SIGNOFF_DIR"]) / f"pass_{tag}.txt")

    # the pass sweep reaches VIN, where the device is off and its current is leakage
    useful = current > 1e-7
    return Regulator(Amplifier(fb, gate), PassDevice(gate_sweep[useful], current[useful]), divider)


def probe_lines(devices):
    lines = []
    for device in devices:
        vector = "gm_" + device.name.lower()
        lines.append(f"let {vector} = @m.xcore.{device.name.lower()}.m{device.model}[gm]")
        lines.append(f'echo "{vector} = ${"&"}{vector}"')
    return lines


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    constants = kit_constants(header, lambda path: pathlib.Path(path).read_text())
    cells = read_subcircuits(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    for cell in ("ldo_core", "ldo_divider"):
        if cell not in cells:
            raise SimulationError(f"the netlist has no {cell}")
    reference, feedback, mirror_in, mirror_out = matched_devices(cells["ldo_core"])
    upper, lower = divider_legs(cells["ldo_divider"])

    # divider
    figures = run("divider", "dc", {}, env)
    current = figure(figures, "current", "divider")
    divider = Divider(figure(figures, "ratio", "divider"), DIVIDER_VOUT / current)

    # LIM at rest: the limit's driver leaves a few tens of nA on X, which the amplifier must
    # overcome, so its sweeps hold LIM where the limit block puts it at 1 mA
    figures = run("limit", "rest", {"supply": vdd, "sense": SENSE_RATIO * LOADS["1m"]}, env)
    lim = figure(figures, "lim_v", "limit")
    lim_current = figure(figures, "lim_na", "limit")

    # amplifier and pass device at the corner's supply and at both ends of the line
    regulators = {vin: regulator_at(vin, divider, lim, env) for vin in sorted({vdd, *LINE_SUPPLIES})}
    regulator = regulators[vdd]
    model = {key: regulator.vout(load) for key, load in LOADS.items()}

    # whole circuit on transistors
    figures = run("circuit", "dc", {}, env)
    circuit = {key: figure(figures, f"vout_{key}", "circuit") for key in LOADS}
    error, worst_load = largest_error(model, circuit)

    # operating points for gm and noise
    devices = reference + feedback + mirror_in + mirror_out
    points = {"fb_1m": VREF + regulator.systematic_offset(LOADS["1m"]),
              "fb_20m": VREF + regulator.systematic_offset(LOADS["20m"])}
    figures = run("amplifier_point", supply_tag(vdd), {"supply": vdd, "lim": lim, **points}, env,
                  probe_lines(devices))
    for device in devices:
        device.gm = figure(figures, "gm_" + device.name.lower(), "amplifier_point")
    gate_1m = regulator.gate_at(LOADS["1m"], model["1m"])
    if abs(figure(figures, "gate_1m", "amplifier_point") - gate_1m) > 0.05:
        raise SimulationError("the amplifier's operating point missed its 1 mA gate voltage")

    # spread and yield at 1 mA
    sigma_offset = offset_sigma(reference, feedback, mirror_in, mirror_out, constants)
    unit = divider.resistance / (len(upper) + len(lower))
    sigma_ratio = ratio_sigma(resistor_units(upper, unit), resistor_units(lower, unit),
                              constants["res_high_po"], constants["res_head"])
    sigma_vout = vout_sigma(model["1m"], divider.ratio, sigma_offset, sigma_ratio)
    yield_pct = window_yield(model["1m"], sigma_vout)

    line = regulators[LINE_SUPPLIES[1]].vout(LINE_LOAD) - regulators[LINE_SUPPLIES[0]].vout(LINE_LOAD)
    noise = output_noise(figure(figures, "input_noise_v", "amplifier_point"), divider, temp)

    results = {
        "dc_error_mv": 1e3 * error,
        "dc_error_load_ma": 1e3 * LOADS[worst_load],
        "yield_pct": yield_pct,
        "vout_v": model["1m"],
        "vout_sigma_mv": 1e3 * sigma_vout,
        "offset_sigma_mv": 1e3 * sigma_offset,
        "ratio_sigma_pct": 100 * sigma_ratio,
        "systematic_offset_mv": 1e3 * regulator.systematic_offset(LOADS["1m"]),
        "gain_db": 20 * math.log10(regulator.amplifier.gain(gate_1m)),
        "divider_ratio": divider.ratio,
        "load_regulation_mv": 1e3 * (model["100u"] - model["20m"]),
        "line_regulation_mv": 1e3 * abs(line),
        "noise_uvrms": 1e6 * noise,
        "lim_rest_na": lim_current,
    }
    for key in LOADS:
        results[f"model_vout_{key}_v"] = model[key]
        results[f"circuit_vout_{key}_v"] = circuit[key]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ModelError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
