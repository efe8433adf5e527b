#!/usr/bin/env python3
"""Peak thin-oxide stress of every block over the whole bench's search from reset."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pa_comp  # noqa: E402
import whole  # noqa: E402
from spice_run import BenchError, environment, run_ngspice  # noqa: E402
from squall_meas import (MeasurementError, StressPeaks, average, error_db,  # noqa: E402
                         find_devices, peaks, read_plot, target_dbm, tgt_volts)

LIMIT_V = 1.98

# block of each device by instance path, first match
BLOCKS = (
    ("drv", "xdut.xdrv."),
    ("seg_sw", "xdut.xpa.xsw"),
    ("pa_core", "xdut.xpa.xcore."),
    ("bias", "xdut.xbias."),
    ("det", "xdut.xdet."),
    ("cmp", "xdut.xcmp."),
    ("buf_en", "xdut.xbuf_en"),
    ("buf_clk", "xdut.xbuf_clk."),
    ("buf_cmp", "xdut.xbuf_cmp."),
)


def block_of(path):
    lowered = path.lower()
    for block, prefix in BLOCKS:
        if lowered.startswith(prefix):
            return block
    raise MeasurementError(f"{path} lies in no known block")


def is_rf_path(path):
    return path.lower().startswith(pa_comp.RF_PATH)


def worst_by_block(peaks_by_device):
    """Device and peak of the largest value in each block; every block must hold a device."""
    worst = {}
    for path, value in peaks_by_device.items():
        block = block_of(path)
        if block not in worst or value > worst[block][1]:
            worst[block] = (path, value)
    empty = [block for block, _ in BLOCKS if block not in worst]
    if empty:
        raise MeasurementError(f"no device found in {', '.join(empty)}")
    return worst


def worst_apart(peaks_by_device):
    """Worst (device, peak) of the RF path and of the rail-held rest."""
    rf = {path: value for path, value in peaks_by_device.items() if is_rf_path(path)}
    rail = {path: value for path, value in peaks_by_device.items() if not is_rf_path(path)}
    if not rf or not rail:
        raise MeasurementError("the devices do not include both the RF path and the rest")
    return (max(rf.items(), key=lambda item: item[1]),
            max(rail.items(), key=lambda item: item[1]))


def node_saves(devices):
    nodes = {node for device in devices for node in (device.d, device.g, device.s)}
    nodes.discard("0")
    return [f"v({node})" for node in sorted(nodes)]


def with_saves(deck, extra):
    """The deck with more vectors on its one save line."""
    lines = deck.split("\n")
    found = [index for index, line in enumerate(lines) if line.lower().startswith("save ")]
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} save lines, not one")
    present = set(lines[found[0]].lower().split()[1:])
    lines[found[0]] += "".join(f" {name}" for name in extra if name.lower() not in present)
    return "\n".join(lines)


def deck_devices(folder, deck):
    """Thin-oxide nfets of a deck, read from a copy of it in the run folder."""
    path = folder / "devices.sp"
    path.write_text(deck)
    devices = find_devices(path, pa_comp.THIN_NFETS)
    if not devices:
        raise MeasurementError("the deck holds no thin-oxide nfet")
    return devices


def trace(device, kind, plot):
    """|Vds| or |Vgd| of one device over the whole run."""
    def voltage(node):
        return 0.0 if node == "0" else np.asarray(plot[f"v({node})"])

    if kind == "vds":
        return np.abs(voltage(device.d) - voltage(device.s))
    if kind == "vgd":
        return np.abs(voltage(device.g) - voltage(device.d))
    raise MeasurementError(f"unknown stress kind {kind!r}")


def longest_above(t, x, level):
    """Longest stretch of time over which x stays above level, crossings interpolated."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2:
        raise MeasurementError("time and values must be one-dimensional and of equal length")
    above = x > level
    if not above.any():
        return 0.0
    change = np.diff(above.astype(int))
    rises = list(np.flatnonzero(change == 1) + 1)
    falls = list(np.flatnonzero(change == -1) + 1)

    def crossing(index):
        t0, t1, x0, x1 = t[index - 1], t[index], x[index - 1], x[index]
        return t0 + (level - x0) / (x1 - x0) * (t1 - t0)

    starts = ([t[0]] if above[0] else []) + [crossing(index) for index in rises]
    stops = [crossing(index) for index in falls] + ([t[-1]] if above[-1] else [])
    return max(stop - start for start, stop in zip(starts, stops))


def search_window(t, done):
    """Samples from reset release to the end of the settle window after done."""
    stop = done + whole.SETTLE
    if t[-1] < stop:
        raise MeasurementError(f"the run stops at {t[-1]:.4g} s, before done plus the settle "
                               f"window ({stop:.4g} s)")
    if done <= whole.RESET_RELEASE:
        raise MeasurementError("done rose before reset was released")
    return (t >= whole.RESET_RELEASE) & (t <= stop)


@dataclass(frozen=True)
class SearchStress:
    peaks: StressPeaks
    blocks: dict
    rf: dict
    rail: dict
    times: dict
    excursion: tuple


def search_stress(devices, plot, mask):
    """Peaks by device, block and path over the window, peak times and the longest excursion."""
    t = plot[plot.scale]
    stress = peaks(devices, plot, mask)
    blocks = {"vds": worst_by_block(stress.vds), "vgd": worst_by_block(stress.vgd)}
    rf_vds, rail_vds = worst_apart(stress.vds)
    rf_vgd, rail_vgd = worst_apart(stress.vgd)

    named = {device.path: device for device in devices}
    wanted = {(kind, path) for kind in blocks for path, _ in blocks[kind].values()}
    times = {}
    for kind, path in wanted:
        x = trace(named[path], kind, plot)
        times[kind, path] = float(t[np.argmax(np.where(mask, x, -np.inf))])

    # Rail-held devices sit microvolts above VDD, which is 1.98 V at ff, so the excursion is
    # counted from one resolution step above the limit.
    level = LIMIT_V + pa_comp.STRESS_RESOLUTION_V
    excursion = (0.0, "", "none")
    for device in devices:
        for kind in ("vds", "vgd"):
            longest = longest_above(t, np.where(mask, trace(device, kind, plot), 0.0), level)
            if longest > excursion[0]:
                excursion = (longest, kind, device.path)
    return SearchStress(stress, blocks, {"vds": rf_vds, "vgd": rf_vgd},
                        {"vds": rail_vds, "vgd": rail_vgd}, times, excursion)


def run_search(folder, header, netlist, cosim, vdd):
    # top level with every segment enabled, as whole runs it
    run_ngspice(folder, "top", whole.top_deck(header, netlist), ["whole.raw"])
    (folder / "whole.raw").rename(folder / "top.raw")
    plot = read_plot(folder / "top.raw", "tran")
    top = whole.output_dbm(plot)
    earlier = whole.output_dbm(plot, 1)
    if abs(top - earlier) > whole.TOP_AGREE_DB:
        raise MeasurementError(f"the top level moved {top - earlier:.3f} dB between its last "
                               "two windows")

    # search with every thin-oxide node saved
    tgt = tgt_volts(top - whole.BACKOFF_DB, whole.K_TAP, whole.TGTREF,
                    offset_db=whole.TRIP_OFFSET_DB)
    stop = whole.DONE_EXPECTED + whole.SETTLE + whole.WINDOW
    deck = whole.search_deck(header, netlist, cosim, tgt, stop)
    devices = deck_devices(folder, deck)
    run_ngspice(folder, "search", with_saves(deck, node_saves(devices)), ["whole.raw"])
    plot = read_plot(folder / "whole.raw", "tran")

    done = whole.done_time(plot, vdd)
    t = plot[plot.scale]
    pin_tgt = average(t, plot["v(tgt)"], done - whole.WINDOW, done)
    target = target_dbm(pin_tgt, whole.K_TAP, whole.TGTREF, offset_db=whole.TRIP_OFFSET_DB)
    pout = whole.output_dbm(plot)
    figures = {
        "top_dbm": top,
        "code": whole.read_code(plot, t[-1], vdd),
        "done_ns": (done - whole.START_EDGE) * 1e9,
        "pout_dbm": pout,
        "target_dbm": target,
        "err_db": error_db(pout, target),
        "window_start_ns": whole.RESET_RELEASE * 1e9,
        "window_stop_ns": (done + whole.SETTLE) * 1e9,
        "devices": len(devices),
    }
    return figures, search_stress(devices, plot, search_window(t, done))


def main():
    try:
        folder, header, netlist, vdd = environment("SIGNOFF_VDD")
        vdd = float(vdd)
        cosim = whole.cosim_copy(folder)
        figures, result = run_search(folder, header, netlist, cosim, vdd)
    except (MeasurementError, OSError) as problem:
        print(f"whole_stress: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    stress = result.peaks
    for path in stress.vds:
        print(f"device {path}: vds {stress.vds[path]:.6f} V, vgd {stress.vgd[path]:.6f} V")
    for block, _ in BLOCKS:
        for kind in ("vds", "vgd"):
            path, value = result.blocks[kind][block]
            print(f"{block}_{kind}_max_v = {value:.6f}")
            print(f"{block}_worst_{kind}_device: {path} at {result.times[kind, path] * 1e9:.2f} ns")
    for kind in ("vds", "vgd"):
        for group, worst in (("rf", result.rf), ("rail", result.rail)):
            print(f"{kind}_max_{group}_v = {worst[kind][1]:.6f}")
            print(f"{kind}_max_{group}_device: {worst[kind][0]}")
    print(f"worst_vds_v = {stress.worst_vds[1]:.6f}")
    print(f"worst_vds_device: {stress.worst_vds[0]}")
    print(f"worst_vgd_v = {stress.worst_vgd[1]:.6f}")
    print(f"worst_vgd_device: {stress.worst_vgd[0]}")
    rf = max(result.rf["vds"][1], result.rf["vgd"][1])
    rail = max(result.rail["vds"][1], result.rail["vgd"][1])
    print(f"margin_rf_mv = {(LIMIT_V - rf) * 1e3:.4g}")
    print(f"margin_all_mv = {(LIMIT_V - max(rf, rail)) * 1e3:.4g}")
    print(f"rail_above_vdd_mv = {(rail - vdd) * 1e3:.4g}")
    longest, kind, path = result.excursion
    print(f"longest_over_limit_ps = {longest * 1e12:.4g}")
    print(f"longest_over_limit_device: {path} {kind}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
