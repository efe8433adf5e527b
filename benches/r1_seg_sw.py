#!/usr/bin/env python3
"""seg_sw alone, driven with the feed tap's swing at P1dB, loading one segment of pa_core."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pa_comp  # noqa: E402
from rf_sp_wide import with_kit  # noqa: E402
from spice_run import environment, run_ngspice  # noqa: E402
from squall_meas import (MeasurementError, NetlistError, available_dbm, average,  # noqa: E402
                         compression_point, find_devices, peak, peaks, phasor, power_dbm,
                         read_netlist, read_plot)

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.4e9
TAP = "v(xdut.xpa.g8)"
FEED = "v(xdut.vbfeed)"
SMALL_TAP_V = 0.01
MINIMUM_TAP_V = 1e-6

# The segment gate takes its bias through a kit resistor and a small switch, and under a large
# swing that switch pumps the gate's DC upward for hundreds of nanoseconds. The run is long for
# that reason, and the drift of the gate's DC over the last 100 ns is printed to show how far
# it is from settled.
STEP = 5e-12
STOP = 1.2e-6
RAMP = 5e-9
WINDOW = 12 / F0
DRIFT_GAP = 100e-9


def tap_swing(plot):
    """Output P1dB of a pa_comp run and the tap's fundamental and DC at the step that reaches it."""
    t = plot[plot.scale]
    windows = list(pa_comp.step_windows())
    pin, pout = [], []
    for _, settled, stop in windows:
        pin.append(available_dbm(abs(phasor(t, plot["v(src)"], F0, settled, stop)),
                                 pa_comp.LOAD_OHMS))
        pout.append(power_dbm(abs(phasor(t, plot["v(rfout)"], F0, settled, stop)),
                              pa_comp.LOAD_OHMS))
    compression = compression_point(pin, pout)
    _, settled, stop = windows[compression.index]
    return {"p1db_dbm": compression.p1db_out_dbm,
            "tap_amp_v": abs(phasor(t, plot[TAP], F0, settled, stop)),
            "tap_dc_v": average(t, plot[TAP], settled, stop),
            "vbfeed_v": average(t, plot[FEED], settled, stop)}


def core_instance(ports):
    """pa_core with its first segment's gate on node gate, every other gate off, drains at VDD."""
    nodes = []
    for port in ports:
        name = port.upper()
        if name == "G1":
            nodes.append("gate")
        elif re.fullmatch(r"G\d+", name) or name == "VSS":
            nodes.append("0")
        elif re.fullmatch(r"D\d+", name) or name == "VCAS":
            nodes.append("vdd")
        else:
            raise NetlistError(f"pa_core has a port {port} that this run cannot connect")
    if "gate" not in nodes:
        raise NetlistError("pa_core has no port G1")
    return "xcore " + " ".join(nodes) + " pa_core"


def segment_deck(title, header, netlist, core, tap_volts, enabled, saves=()):
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'design' / 'lines.spice'}", "",
             "* supply, reference and the bias cell",
             "vdd vdd 0 {vdd}",
             "iref vdd iref 20u",
             "xbias iref vbdrv vbfeed vbpa vdd 0 bias", "",
             "* enable through the logic's buffer",
             f"ven en_in 0 {'{vdd}' if enabled else 0}",
             "xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2", "",
             "* tap at the feed's DC level with the swing ramped in",
             f"btap in 0 v = v(vbfeed) + {tap_volts:.6g} * min(time / {RAMP:g}, 1)"
             f" * sin({2 * 3.141592653589793 * F0:.10g} * time)", "",
             "xsw in out en vbpa vdd 0 seg_sw",
             "xfinger out gate finger",
             core, "",
             ".control",
             "set filetype=binary",
             *(["save " + " ".join(saves)] if saves else []),
             f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
             "write segment.raw",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def series_switch(devices):
    """The thin nfet of seg_sw whose channel touches the tap."""
    found = [device for device in devices
             if device.path.startswith("xsw.") and "in" in (device.d, device.s)]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} thin nfets of seg_sw touch its IN, expected one")
    return found[0]


def gate_figures(t, tap, gate, stop=None):
    """Tap and gate fundamentals and the gate's DC over the last window, and the DC drift."""
    stop = t[-1] if stop is None else stop
    start = stop - WINDOW
    tap_amp = abs(phasor(t, tap, F0, start, stop))
    if not tap_amp > MINIMUM_TAP_V:
        raise MeasurementError("the tap carries no swing")
    gate_amp = abs(phasor(t, gate, F0, start, stop))
    dc = average(t, gate, start, stop)
    earlier = average(t, gate, start - DRIFT_GAP, stop - DRIFT_GAP)
    return {"tap_amp_v": tap_amp, "gate_amp_v": gate_amp, "ratio": gate_amp / tap_amp,
            "gate_dc_v": dc, "gate_drift_mv": 1e3 * (dc - earlier)}


def switch_devices(folder, header, netlist, core):
    """Thin nfets of seg_sw in this run, and the nodes to save for them."""
    probe = folder / "segment_probe.sp"
    probe.write_text(segment_deck("r1_seg_sw: probe", header, netlist, core, 0, True))
    devices = [device for device in find_devices(probe) if device.path.startswith("xsw.")]
    if not devices:
        raise NetlistError("seg_sw holds no thin nfet")
    nodes = {"in", "out", "gate", "vbpa", "vbfeed"}
    for device in devices:
        nodes.update(node for node in (device.d, device.g, device.s, device.b) if node != "0")
    return devices, [f"v({node})" for node in sorted(nodes)]


def run_state(folder, header, netlist, core, name, tap_volts, enabled):
    devices, saves = switch_devices(folder, header, netlist, core)
    deck = segment_deck(f"r1_seg_sw: {name}", header, netlist, core, tap_volts, enabled, saves)
    run_ngspice(folder, name, deck, ["segment.raw"])
    raw = folder / f"{name}.raw"
    (folder / "segment.raw").rename(raw)
    plot = read_plot(raw, "tran")
    t = plot[plot.scale]
    figures = gate_figures(t, plot["v(in)"], plot["v(out)"])
    stop = t[-1]
    figures["gate_peak_mv"] = 1e3 * peak(t, plot["v(gate)"], stop - WINDOW, stop)
    figures["vbpa_v"] = average(t, plot["v(vbpa)"], stop - WINDOW, stop)
    figures["vbfeed_v"] = average(t, plot["v(vbfeed)"], stop - WINDOW, stop)

    switch = series_switch(devices)
    window = (t >= stop - WINDOW) & (t <= stop)
    stress = peaks(devices, plot, window)
    gate_side = plot[f"v({switch.g})"][window]
    figures["switch_vds_v"] = stress.vds[switch.path]
    figures["switch_vgd_v"] = stress.vgd[switch.path]
    figures["switch_vgs_v"] = float(max(abs(gate_side - plot[f"v({switch.s})"][window])))
    figures["seg_sw_vds_max_v"] = stress.worst_vds[1]
    figures["seg_sw_vgd_max_v"] = stress.worst_vgd[1]
    return figures, switch, stress


def main():
    try:
        folder, header, netlist = environment()
        pa_deck = with_kit((ROOT / "benches" / "pa_comp.sp").read_text(), header, netlist)
        run_ngspice(folder, "pa_comp", pa_deck, ["pa_comp.raw"])
        swing = tap_swing(read_plot(folder / "pa_comp.raw", "tran"))

        probe = folder / "cells_probe.sp"
        probe.write_text(f"cells\n.include {netlist}\n")
        cells = read_netlist(probe)
        if "pa_core" not in cells.subcircuits:
            raise NetlistError("the cell netlist has no pa_core")
        core = core_instance(cells.subcircuits["pa_core"].ports)

        small, _, _ = run_state(folder, header, netlist, core, "small", SMALL_TAP_V, True)
        large, switch, stress = run_state(folder, header, netlist, core, "p1db",
                                          swing["tap_amp_v"], True)
        off, _, _ = run_state(folder, header, netlist, core, "off", swing["tap_amp_v"], False)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"r1_seg_sw: {error}", file=sys.stderr)
        return 1

    print(f"p1db_dbm = {swing['p1db_dbm']:.5g}")
    print(f"tap_amp_p1db_v = {swing['tap_amp_v']:.5g}")
    print(f"tap_dc_p1db_v = {swing['tap_dc_v']:.5g}")
    print(f"vbfeed_pa_comp_v = {swing['vbfeed_v']:.5g}")
    print(f"vbfeed_v = {large['vbfeed_v']:.5g}")
    print(f"vbpa_v = {large['vbpa_v']:.5g}")
    print(f"ratio_small = {small['ratio']:.5g}")
    print(f"ratio_p1db = {large['ratio']:.5g}")
    print(f"ratio_drop_pct = {100 * (1 - large['ratio'] / small['ratio']):.4g}")
    print(f"gate_dc_small_v = {small['gate_dc_v']:.5g}")
    print(f"gate_dc_p1db_v = {large['gate_dc_v']:.5g}")
    print(f"gate_drift_small_mv = {small['gate_drift_mv']:.4g}")
    print(f"gate_drift_p1db_mv = {large['gate_drift_mv']:.4g}")
    print(f"switch_vds_v = {large['switch_vds_v']:.4g}")
    print(f"switch_vgd_v = {large['switch_vgd_v']:.4g}")
    print(f"switch_vgs_v = {large['switch_vgs_v']:.4g}")
    print(f"seg_sw_vds_max_v = {large['seg_sw_vds_max_v']:.4g}")
    print(f"seg_sw_vgd_max_v = {large['seg_sw_vgd_max_v']:.4g}")
    print(f"off_gate_rf_mv = {1e3 * off['gate_amp_v']:.4g}")
    print(f"off_gate_peak_mv = {off['gate_peak_mv']:.4g}")
    print(f"off_switch_vds_v = {off['switch_vds_v']:.4g}")
    print(f"off_switch_vgd_v = {off['switch_vgd_v']:.4g}")
    print(f"series_switch: {switch.path}")
    print(f"seg_sw_worst_vds_device: {stress.worst_vds[0]}")
    print(f"seg_sw_worst_vgd_device: {stress.worst_vgd[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
