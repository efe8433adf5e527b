#!/usr/bin/env python3
"""Spread of the 16 segments' fundamental drain currents at the nominal drive."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from squall_meas import MeasurementError, phasor, read_plot, spread_pct  # noqa: E402

F0 = 2.4e9
SEGMENTS = 16
# pa_cell in the deck, and the drain pad section of each segment inside it
PA_PATH = "xdut.xpa"
# the last two windows of the run must agree within SETTLED_PCT
WINDOW_CYCLES = 24
SETTLED_PCT = 0.2


def drain_vectors(path=PA_PATH, segments=SEGMENTS):
    return [f"i(l.{path}.xdt{k}.l1)" for k in range(1, segments + 1)]


def drain_currents(plot, t0, t1, path=PA_PATH):
    t = plot[plot.scale]
    return [phasor(t, plot[name], F0, t0, t1) for name in drain_vectors(path)]


def measure(folder):
    plot = read_plot(Path(folder) / "core_spread.raw", "tran")
    end = plot[plot.scale][-1]
    window = WINDOW_CYCLES / F0
    last = np.abs(drain_currents(plot, end - window, end))
    before = np.abs(drain_currents(plot, end - 2 * window, end - window))
    if not np.all(last > 0):
        raise MeasurementError("a segment draws no fundamental current")
    drift = float(np.max(np.abs(last - before) / last) * 100)
    if drift > SETTLED_PCT:
        raise MeasurementError(f"a segment's current still moves by {drift:.3g} % between the "
                               f"last two windows of {WINDOW_CYCLES} cycles")
    return {
        "spread_pct": spread_pct(last),
        "segment_ma_mean": float(last.mean() * 1e3),
        "segment_ma_min": float(last.min() * 1e3),
        "segment_ma_max": float(last.max() * 1e3),
        "segment_min": int(np.argmin(last)) + 1,
        "segment_max": int(np.argmax(last)) + 1,
        "drift_pct": drift,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"core_spread: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
