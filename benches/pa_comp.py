#!/usr/bin/env python3
"""Figures of pa_comp from its raw file: P1dB, drain efficiency, supply power and stress."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stepped_input as plan  # noqa: E402
from squall_meas import (MeasurementError, available_dbm, average, compression_point,  # noqa: E402
                         drain_efficiency, find_devices, peaks, phasor, power_dbm, read_plot)

SETTLE_CYCLES = 4

# The enable and clock buffers hold rail nodes, so their thin nfets sit at VDD by
# construction and the peak carries microvolts of residual ripple. Stress figures are
# printed to 1 mV, the resolution that the transient's reltol of 1e-3 gives at 2 V;
# the unrounded peaks are printed beside them.
STRESS_RESOLUTION_V = 1e-3
LOAD_OHMS = 50.0
# every thin-oxide nfet: the segment bias passes are low-vt
THIN_NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
DRAIN_FEED = "i(l.xdut.xpa.xdc.l1)"
DRAIN_NODE = "v(xdut.dout)"
ENABLES = [f"v(xdut.enb{k})" for k in range(16)]


# Buffers and the idle comparator hold rail nodes by construction, so the datasheet's margins
# are also taken over the RF path alone: the driver and the power cell with its switches.
RF_PATH = ("xdut.xdrv.", "xdut.xpa.")


def worst_within(peaks_by_device, prefixes=RF_PATH):
    """Device and peak of the largest value among devices under the given paths."""
    kept = {path: value for path, value in peaks_by_device.items()
            if path.lower().startswith(prefixes)}
    if not kept:
        raise MeasurementError(f"no device lies under {', '.join(prefixes)}")
    return max(kept.items(), key=lambda item: item[1])


def step_windows():
    period = 1 / plan.F0
    for k in range(plan.STEPS):
        start = plan.START + k * plan.CYCLES * period
        yield start, start + SETTLE_CYCLES * period, start + plan.CYCLES * period


def measure(folder, vdd):
    plot = read_plot(folder / "pa_comp.raw", "tran")
    t = plot[plot.scale]
    source, output = plot["v(src)"], plot["v(rfout)"]
    if t[-1] < plan.START + plan.STEPS * plan.CYCLES / plan.F0 - 2e-12:
        raise MeasurementError(f"the transient stops at {t[-1]:.4g} s, before the last step ends")

    pin, pout = [], []
    for _, settled, stop in step_windows():
        pin.append(available_dbm(abs(phasor(t, source, plan.F0, settled, stop)), LOAD_OHMS))
        pout.append(power_dbm(abs(phasor(t, output, plan.F0, settled, stop)), LOAD_OHMS))
    compression = compression_point(pin, pout)
    start, settled, stop = list(step_windows())[compression.index]

    # drain feed at the step that reaches 1 dB of compression
    vd, idrain = plot[DRAIN_NODE], plot[DRAIN_FEED]
    efficiency = drain_efficiency(phasor(t, vd, plan.F0, settled, stop),
                                  phasor(t, idrain, plan.F0, settled, stop),
                                  average(t, vd, settled, stop), -average(t, idrain, settled, stop))
    supply = -average(t, plot["i(vdd)"], settled, stop) * vdd

    # every thin-oxide nfet over the whole step
    devices = find_devices(folder / "run.sp", THIN_NFETS)
    window = (t >= start) & (t <= stop)
    stress = peaks(devices, plot, window)
    ripple = max(np.ptp(plot[name][(t >= settled) & (t <= stop)]) for name in ENABLES)

    return {
        "p1db_dbm": compression.p1db_out_dbm,
        "p1db_in_dbm": compression.p1db_in_dbm,
        "gain_ss_db": compression.gain_db,
        "de_pct": efficiency,
        "psupply_mw": supply * 1e3,
        "vdrain_dc_v": average(t, vd, settled, stop),
        "vds_max_v": round(stress.worst_vds[1] / STRESS_RESOLUTION_V) * STRESS_RESOLUTION_V,
        "vgd_max_v": round(stress.worst_vgd[1] / STRESS_RESOLUTION_V) * STRESS_RESOLUTION_V,
        "vds_peak_unrounded_v": stress.worst_vds[1],
        "vgd_peak_unrounded_v": stress.worst_vgd[1],
        "vds_max_rf_v": worst_within(stress.vds)[1],
        "vgd_max_rf_v": worst_within(stress.vgd)[1],
        "enable_ripple_mv": ripple * 1e3,
        "devices": len(devices),
    }, stress


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        print("pa_comp: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        figures, stress = measure(folder, vdd)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"pa_comp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    print(f"worst_vds_device: {stress.worst_vds[0]}")
    print(f"worst_vgd_device: {stress.worst_vgd[0]}")
    print(f"worst_vds_rf_device: {worst_within(stress.vds)[0]}")
    print(f"worst_vgd_rf_device: {worst_within(stress.vgd)[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
