#!/usr/bin/env python3
"""Write benches/pa_comp_input.spice, the envelope of pa_comp's stepped 2.4 GHz input."""
import math
import sys
from pathlib import Path

F0 = 2.4e9
FIRST_DBM = -36
STEPS = 35
CYCLES = 10
START = 10e-9
EDGE = 1e-12


def emf_peak(dbm):
    """Peak EMF of a 50 ohm source that makes dbm available."""
    return 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


def levels():
    """Available input power of each step, in dBm."""
    return [FIRST_DBM + k for k in range(STEPS)]


def envelope(steps_dbm=None, cycles=CYCLES, start=START):
    """(time, emf peak) corners of a staircase of available power from a 50 ohm source.

    steps_dbm defaults to pa_comp's own levels.
    """
    step = cycles / F0
    points = [(0.0, 0.0)]
    for k, dbm in enumerate(levels() if steps_dbm is None else steps_dbm):
        emf = emf_peak(dbm)
        t = start + k * step
        points += [(t, emf), (t + step - EDGE, emf)]
    return points


def main(path):
    points = envelope()
    body = "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in points)
    stop = START + STEPS * CYCLES / F0
    Path(path).write_text(
        "* stepped input envelope, written by benches/stepped_input.py\n"
        f"* {STEPS} steps of 1 dB from {FIRST_DBM} dBm available, {CYCLES} cycles each from {START * 1e9:g} ns\n"
        f".param rf_stop = {stop:.6e}\n"
        f"venv env 0 pwl(\n{body} )\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/pa_comp_input.spice")
