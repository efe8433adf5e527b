#!/usr/bin/env python3
"""rf_sp over a wide band: the same deck with only its AC sweep moved, and where mu turns."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rf_sp  # noqa: E402
from spice_run import environment, run_ngspice  # noqa: E402
from squall_meas import MeasurementError, mu, read_plot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rf_sp.sp"
SWEEP = "ac dec 100 10meg 60g"
RUNS = 2

AC_LINE = re.compile(r"^ac[ \t]+dec([ \t]+\S+){3}[ \t]*$", re.IGNORECASE | re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def with_kit(text, header, netlist, root=ROOT):
    """A bench deck that runs outside its folder: includes made absolute, kit and cells added."""
    def absolute(match):
        path = Path(match.group(1))
        return f".include {path if path.is_absolute() else root / path}"

    text = INCLUDE_LINE.sub(absolute, text)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def wide_deck(text, header, netlist, sweep=SWEEP, root=ROOT):
    """rf_sp's deck with only its AC sweeps replaced."""
    found = AC_LINE.findall(text)
    if len(found) != RUNS:
        raise MeasurementError(f"the rf_sp deck has {len(found)} AC sweeps, expected {RUNS}")
    return with_kit(AC_LINE.sub(sweep, text), header, netlist, root)


def turns(f, values):
    """Local minima of values over f, inner points only, as (frequency, value) rising in f.

    A flat bottom counts once, at its first point.
    """
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.shape != values.shape or len(f) < 3:
        raise MeasurementError("turns need at least three points of equal length")
    if not np.all(np.isfinite(values)) or np.any(np.diff(f) <= 0):
        raise MeasurementError("values must be finite and frequencies rising")
    found = []
    index = 1
    while index < len(values) - 1:
        if values[index] < values[index - 1]:
            end = index
            while end < len(values) - 1 and values[end + 1] == values[index]:
                end += 1
            if end < len(values) - 1 and values[end + 1] > values[index]:
                found.append((float(f[index]), float(values[index])))
            index = end + 1
        else:
            index += 1
    return found


def figures(f, s):
    values = mu(s)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("mu is NaN or infinite at some frequency")
    least = int(np.argmin(values))
    result = {"mu_min": float(values[least]), "mu_min_ghz": f[least] / 1e9,
              "mu_min_at_edge": int(least in (0, len(f) - 1))}
    minima = turns(f, values)
    result["mu_turns"] = len(minima)
    for number, (frequency, value) in enumerate(minima, start=1):
        result[f"mu_turn{number}_ghz"] = frequency / 1e9
        result[f"mu_turn{number}"] = value
    return result


def main():
    try:
        folder, header, netlist = environment()
        deck = wide_deck(DECK.read_text(), header, netlist)
        outputs = [f"rf_sp_port{port}.raw" for port in (1, 2)]
        run_ngspice(folder, "rf_sp_wide", deck, outputs)
        f, s = rf_sp.s_parameters([read_plot(folder / name, "ac") for name in outputs])
        result = figures(f, s)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"rf_sp_wide: {error}", file=sys.stderr)
        return 1
    print(f"sweep_start_ghz = {f[0] / 1e9:.4g}")
    print(f"sweep_stop_ghz = {f[-1] / 1e9:.4g}")
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
