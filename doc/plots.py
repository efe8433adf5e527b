#!/usr/bin/env python3
"""Datasheet curves of squall-drive, drawn from the raw files of the benches (power cell extracted)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pa_comp  # noqa: E402
import rf_sp  # noqa: E402
import whole  # noqa: E402
from squall_meas import (MeasurementError, available_dbm, compression_point, phasor,  # noqa: E402
                         power_dbm, read_plot)

CORNER = "tt"
SIZE_INCHES = (6.4, 4.2)
DPI = 100
SWEEP_HZ = (0.1e9, 20e9)
SEARCH_WINDOW = 10e-9
SEARCH_HOP = 1e-9
SEARCH_RANGE_DB = 40
LOGIC_SUPPLY = 1.8


def caption(bench):
    return f"power cell extracted, other cells schematic, corner {CORNER}, bench {bench}"


def load(path, analysis):
    plot = read_plot(path, analysis)

    # the signoff header names the corner in the title, so a raw file from another
    # corner is refused rather than captioned as tt
    named = re.search(r"\brun at (\w+)", plot.title)
    if named and named.group(1).lower() != CORNER:
        raise MeasurementError(f"{path}: simulated at {named.group(1)}, not at {CORNER}")
    return plot


def new_figure():
    figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axis.grid(True, color="0.85")
    return figure, axis


def save(figure, path, bench):
    # caption drawn and kept as the PNG description
    text = caption(bench)
    figure.text(0.01, 0.015, text, fontsize=8, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": text})
    plt.close(figure)


def joint_legend(*axes, **options):
    handles, labels = [], []
    for axis in axes:
        more_handles, more_labels = axis.get_legend_handles_labels()
        handles += more_handles
        labels += more_labels
    axes[0].legend(handles, labels, **options)


def pout_pin(raw, out):
    plot = load(raw, "tran")
    t = plot[plot.scale]
    source, output = plot["v(src)"], plot["v(rfout)"]
    f0, load_ohms = pa_comp.plan.F0, pa_comp.LOAD_OHMS

    pin, pout = [], []
    for _, settled, stop in pa_comp.step_windows():
        pin.append(available_dbm(abs(phasor(t, source, f0, settled, stop)), load_ohms))
        pout.append(power_dbm(abs(phasor(t, output, f0, settled, stop)), load_ohms))
    pin, pout = np.array(pin), np.array(pout)
    compression = compression_point(pin, pout)

    figure, (power_axis, gain_axis) = plt.subplots(
        2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI, gridspec_kw={"height_ratios": (3, 2)})
    for axis in (power_axis, gain_axis):
        axis.grid(True, color="0.85")
    power_axis.plot(pin, pout, "o-", color="C0", markersize=3)
    gain_axis.plot(pin, pout - pin, "o-", color="C1", markersize=3)

    # 1 dB compression point
    x, y = compression.p1db_in_dbm, compression.p1db_out_dbm
    for axis in (power_axis, gain_axis):
        axis.axvline(x, color="0.5", linestyle=":", linewidth=1)
    gain_axis.axhline(compression.gain_db - 1, color="0.5", linestyle=":", linewidth=1)
    power_axis.plot(x, y, "D", color="k", markersize=5)
    gain_axis.plot(x, compression.gain_db - 1, "D", color="k", markersize=5)
    power_axis.annotate(f"P1dB {y:.1f} dBm\nat {x:.1f} dBm in", (x, y), xytext=(0, -48),
                        textcoords="offset points", ha="center", fontsize=9,
                        arrowprops={"arrowstyle": "-", "color": "0.4"})

    power_axis.set_ylabel("output power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_xlabel("available input power (dBm)")
    save(figure, out / "pout_pin.png", "pa_comp")


def sparams(first, second, out):
    f, s = rf_sp.s_parameters([load(first, "ac"), load(second, "ac")])
    low, high = SWEEP_HZ
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the sweep runs from {f[0] / 1e9:.3g} to {f[-1] / 1e9:.3g} GHz "
                               f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    ghz = f[inside] / 1e9

    figure, axis = new_figure()
    axis.semilogx(ghz, 20 * np.log10(np.abs(s[inside, 1, 0])), color="C0", label="|S21|")
    axis.semilogx(ghz, 20 * np.log10(np.abs(s[inside, 0, 0])), color="C3", label="|S11|")
    axis.axvline(rf_sp.F0 / 1e9, color="0.5", linestyle=":", linewidth=1)
    axis.grid(True, which="minor", color="0.93")
    axis.set_xlim(low / 1e9, high / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.legend(loc="best", fontsize=9)
    save(figure, out / "sparams.png", "rf_sp")


def code_trace(plot):
    done = plot["v(done)"]
    bits = [plot[f"v(code{k})"] for k in (3, 2, 1, 0)]

    # the supply is taken as the peak of done, and never below the nominal 1.8 V,
    # so that a run in which done never rises still gets a sensible threshold
    supply = max(float(np.max(done)), LOGIC_SUPPLY)
    code = np.zeros(len(done), dtype=int)
    for weight, bit in zip((8, 4, 2, 1), bits):
        code += weight * (bit > supply / 2)
    return code


def search(raw, out, target):
    plot = load(raw, "tran")
    t = plot[plot.scale]
    rfout = plot["v(rfout)"]
    code = code_trace(plot)

    # sliding windows of 24 rf periods
    if t[-1] - t[0] < SEARCH_WINDOW:
        raise MeasurementError(f"the run lasts {(t[-1] - t[0]) * 1e9:.3g} ns, "
                               f"less than one window of {SEARCH_WINDOW * 1e9:g} ns")
    starts = t[0] + SEARCH_HOP * np.arange(int((t[-1] - t[0] - SEARCH_WINDOW) / SEARCH_HOP) + 1)
    power = [power_dbm(abs(phasor(t, rfout, whole.F0, start, start + SEARCH_WINDOW)),
                       whole.LOAD_OHMS) for start in starts]
    centres = (starts + SEARCH_WINDOW / 2) * 1e9

    # code only where it changes, to keep the trace short
    changes = np.concatenate(([0], np.flatnonzero(np.diff(code)) + 1, [len(code) - 1]))

    figure, power_axis = new_figure()
    code_axis = power_axis.twinx()
    power_axis.plot(centres, power, color="C0", label="output power")
    if target is not None:
        power_axis.axhline(target, color="C2", linestyle="--", linewidth=1,
                           label=f"target {target:.1f} dBm")
    code_axis.step(t[changes] * 1e9, code[changes], where="post", color="C1", label="code")

    # the first windows fall in the start-up from reset, tens of dB below the search,
    # so the axis is cut at SEARCH_RANGE_DB below the peak to keep the steps readable
    power_axis.set_ylim(bottom=max(min(power), max(power) - SEARCH_RANGE_DB) - 2)
    code_axis.set_ylim(-0.5, 15.5)
    code_axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    power_axis.set_xlim(t[0] * 1e9, t[-1] * 1e9)
    power_axis.set_xlabel("time (ns)")
    power_axis.set_ylabel(f"output power, {SEARCH_WINDOW * 1e9:g} ns window (dBm)", color="C0")
    code_axis.set_ylabel("code", color="C1")
    joint_legend(power_axis, code_axis, loc="lower right", fontsize=9)
    save(figure, out / "search.png", "whole")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pa-comp", type=Path, help="pa_comp.raw, stepped-input transient")
    parser.add_argument("--rf-sp-port1", type=Path, help="rf_sp_port1.raw, AC from port 1")
    parser.add_argument("--rf-sp-port2", type=Path, help="rf_sp_port2.raw, AC from port 2")
    parser.add_argument("--whole", type=Path, help="whole.raw, transient of the search")
    parser.add_argument("--target-dbm", type=float, help="target level drawn on the search plot")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    options = parser.parse_args()

    if (options.rf_sp_port1 is None) != (options.rf_sp_port2 is None):
        parser.error("--rf-sp-port1 and --rf-sp-port2 must be given together")
    if options.target_dbm is not None and options.whole is None:
        parser.error("--target-dbm needs --whole")
    if not (options.pa_comp or options.rf_sp_port1 or options.whole):
        parser.error("no input given, so there is nothing to plot")
    return options


def main():
    options = arguments()
    inputs = {"--pa-comp": options.pa_comp, "--rf-sp-port1": options.rf_sp_port1,
              "--rf-sp-port2": options.rf_sp_port2, "--whole": options.whole}

    # every input is checked before the first plot, so that a wrong path does not
    # wait behind the reading of a large raw file
    for flag, path in inputs.items():
        if path is not None and not path.is_file():
            print(f"plots: {flag} {path}: no such file", file=sys.stderr)
            return 1

    jobs = []
    if options.pa_comp:
        jobs.append(("pa_comp", lambda: pout_pin(options.pa_comp, options.out)))
    if options.rf_sp_port1:
        jobs.append(("rf_sp", lambda: sparams(options.rf_sp_port1, options.rf_sp_port2,
                                              options.out)))
    if options.whole:
        jobs.append(("whole", lambda: search(options.whole, options.out, options.target_dbm)))

    options.out.mkdir(parents=True, exist_ok=True)
    for bench, job in jobs:
        try:
            job()
        except (MeasurementError, OSError) as error:
            print(f"plots: {bench}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
