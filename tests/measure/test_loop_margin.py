#!/usr/bin/env python3
"""Known-answer tests of the margin measurements in benches/loop.sp and benches/limit_loop.sp.

Each measurement (the deck's .control section) is run on ideal loops whose
margins are known in closed form, and on a broken deck that must not give one.
"""

import pathlib
import re
import sys

import numpy as np

from control_case import run_control

BENCHES = {
    "benches/loop.sp": pathlib.Path("tests/cases/loop_margin"),
    "benches/limit_loop.sp": pathlib.Path("tests/cases/limit_loop_margin"),
}

# the interpolation between 20 points a decade is good to about a degree, or a fraction of a dB
TOLERANCE_DEG = 2.0
TOLERANCE_DB = 0.5
TOLERANCE_FREQUENCY = 0.05

# Rc and Cc of the limit loop's cases put the Miller zero here
MILLER_ZERO_HZ = 100e3


def pole(f, fp):
    return 1 / (1 + 1j * f / fp)


def bandpass(f, f0, q):
    s = 1j * f / f0
    return (s / q) / (1 + s / q + s * s)


# loop gains of the case circuits, with the 1k into 100k divider at the injection point
DIVIDER = 100e3 / 101e3
LOOPS = {
    "two_pole": lambda f: 1000 * pole(f, 100) * pole(f, 300e3) * DIVIDER,
    "three_pole": lambda f: 1000 * pole(f, 100) * pole(f, 300e3) * pole(f, 3e6) * DIVIDER,
    "notch": lambda f: 1000 * pole(f, 100) * pole(f, 300e3) * (1 - 0.9 * bandpass(f, 40e3, 1)) * DIVIDER,
    "resonance": lambda f: (1000 * pole(f, 100) * pole(f, 1e6) - 3 * bandpass(f, 500e3, 5)) * DIVIDER,
}


def expected(loop):
    """Margins of a loop from 0.1 Hz to 1 GHz, phase unwrapped from DC.

    Phase margin is the worst over every unity crossing. Gain margin is the least change of
    gain, up or down, at any crossing of -180 degrees (mod 360); with no such crossing it is
    the loss at 1 GHz. The regain is the highest gain on a climb of 1 dB or more after the gain
    first falls through one, or the loss at 1 GHz where it never climbs.
    """
    f = np.logspace(-1, 9, 2_000_001)
    t = loop(f)
    magnitude = np.abs(t)
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.floor((phase[0] + 180) / 360)

    crossing = np.nonzero((magnitude[:-1] - 1) * (magnitude[1:] - 1) <= 0)[0]
    margins = 180 + phase[crossing]
    worst = int(np.argmin(margins))

    turn = np.floor((phase + 180) / 360)
    flips = np.nonzero(turn[1:] != turn[:-1])[0]
    if len(flips):
        least = flips[int(np.argmin(np.abs(gain_db[flips])))]
        gm, fg = abs(gain_db[least]), f[least]
    else:
        gm, fg = -gain_db[-1], f[-1]

    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    after = gain_db[falls[0] + 1:]
    climbing = after - np.minimum.accumulate(after) >= 1
    regain = float(max(gain_db[-1], np.max(after[climbing], initial=-np.inf)))
    return dict(pm=margins[worst], fc=f[crossing[worst]], crossings=len(crossing), gm=gm, fg=fg, regain=regain)


FIGURES = r"(?m)^(pm_deg|fc_khz|crossings|gm_db|fg_mhz|regain_db|miller_zero_khz) = (-?[0-9.eE+-]+)\s*$"


def measure(bench, case):
    stdout, errors, _ = run_control(bench, BENCHES[bench] / f"{case}.cir")
    return dict(re.findall(FIGURES, stdout)), errors


def check(bench, case, loop):
    """The misses of one case, after printing its figures beside the expected ones."""
    want = expected(loop)
    figures, errors = measure(bench, case)
    if errors or "pm_deg" not in figures or "gm_db" not in figures:
        return [f"{bench} {case}: no margin measured ({errors[:1]})"]
    pm = float(figures["pm_deg"])
    fc = 1e3 * float(figures["fc_khz"])
    gm = float(figures["gm_db"])
    fg = 1e6 * float(figures["fg_mhz"])
    regain = float(figures["regain_db"])
    print(f"{bench} {case}: pm_deg {pm:.2f} (expected {want['pm']:.2f}), fc {fc / 1e3:.2f} kHz "
          f"(expected {want['fc'] / 1e3:.2f}), crossings {figures['crossings']} (expected {want['crossings']}), "
          f"gm_db {gm:.2f} (expected {want['gm']:.2f}) at {fg / 1e6:.3f} MHz (expected {want['fg'] / 1e6:.3f}), "
          f"regain_db {regain:.2f} (expected {want['regain']:.2f})")

    misses = []
    if abs(pm - want["pm"]) > TOLERANCE_DEG or abs(fc / want["fc"] - 1) > TOLERANCE_FREQUENCY:
        misses.append(f"{bench} {case}: measured {pm:.2f} deg at {fc / 1e3:.2f} kHz, "
                      f"expected {want['pm']:.2f} at {want['fc'] / 1e3:.2f}")
    if int(float(figures["crossings"])) != want["crossings"]:
        misses.append(f"{bench} {case}: {figures['crossings']} crossings, expected {want['crossings']}")
    if abs(gm - want["gm"]) > TOLERANCE_DB or abs(fg / want["fg"] - 1) > TOLERANCE_FREQUENCY:
        misses.append(f"{bench} {case}: gain margin {gm:.2f} dB at {fg / 1e6:.3f} MHz, "
                      f"expected {want['gm']:.2f} at {want['fg'] / 1e6:.3f}")
    if abs(regain - want["regain"]) > TOLERANCE_DB:
        misses.append(f"{bench} {case}: regain {regain:.2f} dB, expected {want['regain']:.2f}")
    if "miller_zero_khz" in figures:
        zero = 1e3 * float(figures["miller_zero_khz"])
        if abs(zero / MILLER_ZERO_HZ - 1) > TOLERANCE_FREQUENCY:
            misses.append(f"{bench} {case}: Miller zero at {zero / 1e3:.2f} kHz, expected {MILLER_ZERO_HZ / 1e3:.2f}")
    elif bench == "benches/limit_loop.sp":
        misses.append(f"{bench} {case}: no Miller zero printed")
    return misses


def main():
    misses = []
    count = 0
    for bench in BENCHES:
        for case, loop in LOOPS.items():
            misses += check(bench, case, loop)
            count += 1

        # a deck with no current injection must give no margin
        figures, errors = measure(bench, "no_current_injection")
        count += 1
        print(f"{bench} no_current_injection: {len(errors)} ngspice errors, "
              f"pm_deg {figures.get('pm_deg', 'not printed')}, gm_db {figures.get('gm_db', 'not printed')}")
        for name in ("pm_deg", "gm_db"):
            if name in figures:
                misses.append(f"{bench} no_current_injection: printed {name} = {figures[name]} from a broken deck")
        if not errors:
            misses.append(f"{bench} no_current_injection: ngspice reported no error")

    for miss in misses:
        print(f"MISS {miss}")
    print(f"loop margin tests: {count - len(misses)} of {count} passed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
