#!/usr/bin/env python3
"""Build the vismil_ctrl testbench with Icarus, run it and print its figures."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"
SOURCES = [ROOT / "rtl" / "vismil_ctrl.sv", ROOT / "tests" / "logic" / "vismil_ctrl_tb.sv"]
FIGURES = ("failures", "unknown_outputs")


def fail(message, log=None):
    print(f"run.py: {message}", file=sys.stderr)
    if log:
        print(f"run.py: see {log}", file=sys.stderr)
    sys.exit(1)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "vismil_ctrl_tb.vvp"
    log = BUILD / "vismil_ctrl_tb.log"
    image.unlink(missing_ok=True)

    # compile
    command = ["iverilog", "-g2012", "-Wall", "-s", "vismil_ctrl_tb", "-o", str(image), *map(str, SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        fail(f"iverilog failed with exit code {compiled.returncode}", log)

    # simulate
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=BUILD)
    with log.open("a") as file:
        file.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        fail(f"vvp failed with exit code {ran.returncode}", log)

    # figures
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", ran.stdout)
        if len(found) != 1:
            fail(f"the testbench printed {len(found)} lines for {name}, not one", log)
        values[name] = int(found[0])
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
