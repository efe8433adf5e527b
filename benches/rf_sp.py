#!/usr/bin/env python3
"""Gain, S11 and the least stability factor mu of rf_sp's two AC runs."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from squall_meas import MeasurementError, mu_min, read_plot  # noqa: E402

F0 = 2.4e9


def s_parameters(plots):
    """S of a two-port driven in turn from each 50 ohm port with a 1 V source emf."""
    first, second = plots
    f = np.real(first[first.scale])
    if not np.allclose(f, np.real(second[second.scale])):
        raise MeasurementError("the two AC runs have different frequencies")
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * first["v(rfin)"] - 1
    s[:, 1, 0] = 2 * first["v(rfout)"]
    s[:, 0, 1] = 2 * second["v(rfin)"]
    s[:, 1, 1] = 2 * second["v(rfout)"] - 1
    return f, s


def at(f, values, frequency):
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep")
    return np.interp(np.log(frequency), np.log(f), values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f, s = s_parameters([read_plot(folder / f"rf_sp_port{port}.raw", "ac") for port in (1, 2)])
        gain = at(f, 20 * np.log10(np.abs(s[:, 1, 0])), F0)
        s11 = at(f, 20 * np.log10(np.abs(s[:, 0, 0])), F0)
        s22 = at(f, 20 * np.log10(np.abs(s[:, 1, 1])), F0)
        least, where = mu_min(f, s)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"rf_sp: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain:.5g}")
    print(f"s11_db = {s11:.5g}")
    print(f"s22_db = {s22:.5g}")
    print(f"mu_min = {least:.5g}")
    print(f"mu_min_ghz = {where / 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
