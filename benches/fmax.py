#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from squall_meas import (MeasurementError, NetlistError, fmax_extrapolated,  # noqa: E402
                         mason_u, read_plot, y_parameters)
from spice_run import BenchError, check_log, environment, run_ngspice  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
LINES = ROOT / "design" / "lines.spice"

CELL = "pa_core_cs"
DEVICE = "sky130_fd_pr__nfet_01v8"
# the kit wraps each nfet_01v8 in a subcircuit around this one model instance
INNER_DEVICE = "msky130_fd_pr__nfet_01v8"
SEGMENTS = 16

# one small-signal bias for array and unit alike, near the segments' class-AB gate bias, and
# the thin drains near VDD less the cascode threshold
GATE_BIAS = 0.8
DRAIN_BIAS = 0.9

SWEEP = "dec 20 0.1g 200g"
TAP_CURRENT = 1e-3


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def segment_devices(text, cell=CELL, segments=SEGMENTS):
    """Fingers of every segment device of cell, as (instance, drain first, model and parameters).

    A segment device is a kit nfet_01v8 with gate G<k>, one diffusion on D<k>, the other on
    S<k> and the bulk on VSUB. An extracted layout gives one device a finger, with drain and
    source in either order. Every segment must have the same fingers, because the unit cell stands
    for each of them.
    """
    body = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            if body is not None:
                raise NetlistError(f"subcircuit {cell} is defined twice")
            body = []
            continue
        if body is not None and keyword == ".ends":
            break
        if body is not None:
            body.append(tokens)
    else:
        if body is None:
            raise NetlistError(f"the netlist has no subcircuit {cell}")
        raise NetlistError(f"subcircuit {cell} has no .ends")

    found = {}
    for tokens in body:
        if not tokens[0].lower().startswith("x") or len(tokens) < 6:
            continue
        drain, gate, source, bulk = (token.lower() for token in tokens[1:5])
        if tokens[5].lower() != DEVICE or bulk != "vsub":
            continue
        match = re.fullmatch(r"g(\d+)", gate)
        if not match:
            continue
        tap, return_tap = f"d{match.group(1)}", f"s{match.group(1)}"
        if (drain, source) == (tap, return_tap):
            drain_first = True
        elif (drain, source) == (return_tap, tap):
            drain_first = False
        else:
            continue
        found.setdefault(int(match.group(1)), []).append(
            (tokens[0], drain_first, " ".join(tokens[5:])))

    missing = [index for index in range(1, segments + 1) if index not in found]
    if missing:
        raise NetlistError(
            f"{cell} has no {DEVICE} segment device on "
            + ", ".join(f"G{index}/D{index}/S{index}" for index in missing))
    extra = sorted(set(found) - set(range(1, segments + 1)))
    if extra:
        raise NetlistError(f"{cell} has segment devices beyond {segments}: G{extra[0]}")

    def signature(fingers):
        return sorted(model.lower() for _, _, model in fingers)

    reference = signature(found[1])
    for index in range(2, segments + 1):
        if signature(found[index]) != reference:
            raise NetlistError(f"segment {index} of {cell} differs from segment 1")
    return [found[index] for index in range(1, segments + 1)]


def split_gates(text, cell=CELL, segments=SEGMENTS):
    """The cell's subcircuit with each segment device's gate moved onto port F<k>.

    The extraction joins the gate's metal and its poly into one net G<k>, so its wiring
    capacitance would sit behind the whole gate path. In the drawing that metal lies ahead of
    the poly contacts and fingers, so the bench puts the contacts and fingers (gate_fingers)
    between G<k>, which keeps every extracted capacitor, and the devices on F<k>.
    """
    devices = {name.lower() for fingers in segment_devices(text, cell, segments)
               for name, _, _ in fingers}
    body, inside, header = [], False, None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = True
            header = tokens
            continue
        if inside and keyword == ".ends":
            break
        if inside:
            if keyword in devices:
                tokens[2] = "f" + re.fullmatch(r"g(\d+)", tokens[2].lower()).group(1)
            body.append(" ".join(tokens))
    ports = header[2:] + [f"F{k}" for k in range(1, segments + 1)]
    return "\n".join([f".subckt {cell}_split " + " ".join(ports)] + body
                     + [f".ends {cell}_split", ""])


def effective_resistance(source_voltage, tap_voltages, tap_current):
    """Resistance of a feed seen by equal taps, from the DC tap voltages.

    Each tap draws tap_current out of the feed, here pushed in by a DC source so that the
    tap voltages rise above the source. The mean rise over the total current equals the
    loss in the feed over the total current squared.
    """
    taps = np.asarray(tap_voltages, dtype=float)
    if taps.ndim != 1 or len(taps) == 0:
        raise MeasurementError("no tap voltages")
    if not (np.all(np.isfinite(taps)) and np.isfinite(source_voltage)):
        raise MeasurementError("tap or source voltage is NaN or infinite")
    if not (np.isfinite(tap_current) and tap_current > 0):
        raise MeasurementError(f"tap current must be positive, got {tap_current!r}")
    rise = taps - source_voltage
    if np.any(rise < 0):
        raise MeasurementError(
            f"tap {int(np.argmin(rise)) + 1} sits {-rise.min():.3g} V below the feed source; "
            "the injected current has the wrong sign")
    return float(np.mean(rise) / (len(taps) * tap_current))


def gate_feed():
    # centre fed: connector, half sections to g8 and g9, full sections outward
    lines = ["xgc gin gcentre 0 gate_conn", "xgh8 gcentre g8 0 gate_half",
             "xgh9 gcentre g9 0 gate_half"]
    lines += [f"xgd{k} g{k + 1} g{k} 0 gate_dist" for k in range(7, 0, -1)]
    lines += [f"xgd{k} g{k} g{k + 1} 0 gate_dist" for k in range(9, 16)]
    return lines


def drain_feed():
    lines = ["xdc dcentre dout 0 drain_conn", "xdh8 t8 dcentre 0 drain_half",
             "xdh9 t9 dcentre 0 drain_half"]
    lines += [f"xdd{k} t{k} t{k + 1} 0 drain_dist" for k in range(7, 0, -1)]
    lines += [f"xdd{k} t{k + 1} t{k} 0 drain_dist" for k in range(9, 16)]
    lines += [f"xdt{k} d{k} t{k} drain_tap" for k in range(1, SEGMENTS + 1)]
    return lines


def return_strap():
    lines = [f"xst{k} s{k} r{k} source_tap" for k in range(1, SEGMENTS + 1)]
    lines += ["xre1 r1 0 0 return_end", f"xre{SEGMENTS} r{SEGMENTS} 0 0 return_end"]
    lines += [f"xrd{k} r{k} r{k + 1} 0 return_dist" for k in range(1, SEGMENTS)]
    return lines


def array_circuit():
    paths = [f"xgp{k} g{k} p{k} gate_pad" for k in range(1, SEGMENTS + 1)]
    paths += [f"xgf{k} p{k} f{k} gate_fingers" for k in range(1, SEGMENTS + 1)]
    gates = " ".join(f"p{k}" for k in range(1, SEGMENTS + 1))
    drains = " ".join(f"d{k}" for k in range(1, SEGMENTS + 1))
    sources = " ".join(f"s{k}" for k in range(1, SEGMENTS + 1))
    fingers = " ".join(f"f{k}" for k in range(1, SEGMENTS + 1))
    return (["* gate feed"] + gate_feed() + ["", "* drain feed"] + drain_feed()
            + ["", "* return strap"] + return_strap()
            + ["", "* gate paths"] + paths
            + ["", "* segments", f"xcore {gates}", f"+ {drains}", f"+ {sources} 0",
               f"+ {fingers} {CELL}_split"])


def unit_circuit(fingers):
    # one segment with its own gate path, drain pad and source path
    lines = ["xgp gin w gate_pad", "xgf w p gate_fingers", "xdt d dout drain_tap",
             "xst s 0 source_tap"]
    for name, drain_first, model in fingers:
        lines.append(f"{name} d p s 0 {model}" if drain_first else f"{name} s p d 0 {model}")
    return lines


def twoport_deck(title, includes, circuit, name, device_paths):
    ids = [f"let id{k} = @m.{path}.{INNER_DEVICE}[id]" for k, path in enumerate(device_paths, 1)]
    saved = " ".join(f"id{k}" for k in range(1, len(device_paths) + 1))
    return "\n".join(
        [f"* {title}"] + [f".include {path}" for path in includes] + [""]
        + ["* ports", f"vgate gin 0 dc {GATE_BIAS} ac 1", f"vdrain dout 0 dc {DRAIN_BIAS} ac 0", ""]
        + circuit + [
            "",
            ".control",
            "set num_threads=1",
            "op",
            *ids,
            f"write {name}_bias.raw vdrain#branch {saved}",
            f"ac {SWEEP}",
            f"write {name}_port1.raw i(vgate) i(vdrain)",
            "alter vgate acmag=0",
            "alter vdrain acmag=1",
            f"ac {SWEEP}",
            f"write {name}_port2.raw i(vgate) i(vdrain)",
            ".endc",
            ".end",
            ""])


def feed_deck(includes):
    sources = [f"i{k} 0 g{k} {TAP_CURRENT:g}" for k in range(1, SEGMENTS + 1)]
    taps = " ".join(f"v(g{k})" for k in range(1, SEGMENTS + 1))
    return "\n".join(
        ["* gate feed and finger resistance at dc"] + [f".include {path}" for path in includes]
        + ["", "vgin gin 0 0"] + gate_feed() + sources
        + ["", "vfinger fa 0 0", f"ifinger 0 fb {TAP_CURRENT:g}", "xgp fb fa gate_path", "",
           ".control", "set num_threads=1", "op",
           f"write feed.raw v(gin) v(gcentre) {taps} v(fb)", ".endc", ".end", ""])


def measure_twoport(folder, name):
    port1 = read_plot(Path(folder) / f"{name}_port1.raw")
    port2 = read_plot(Path(folder) / f"{name}_port2.raw")
    frequency = port1["frequency"].real
    if not np.array_equal(frequency, port2["frequency"].real):
        raise MeasurementError(f"{name}: the two AC runs have different frequencies")
    y = y_parameters(-port1["i(vgate)"], -port1["i(vdrain)"],
                     -port2["i(vgate)"], -port2["i(vdrain)"])
    try:
        return fmax_extrapolated(frequency, mason_u(y))
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None


def measure_bias(folder, name, groups):
    """Total drain current and the current of each segment, summed over its fingers.

    The kit model reports a finger's current as a magnitude, whichever diffusion is its drain.
    """
    plot = read_plot(Path(folder) / f"{name}_bias.raw")
    total = -float(plot["i(vdrain)"].real[0])
    ids, k = [], 1
    for group in groups:
        current = 0.0
        for _ in group:
            current += float(plot[f"id{k}"].real[0])
            k += 1
        ids.append(current)
    ids = np.array(ids)
    if not (np.isfinite(total) and total > 0 and np.all(ids > 0)):
        raise MeasurementError(f"{name}: no drain current at the bias point")
    return total, ids


def measure_feed(folder):
    plot = read_plot(Path(folder) / "feed.raw")
    source = float(plot.node("gin").real[0])
    centre = float(plot.node("gcentre").real[0])
    taps = [float(plot.node(f"g{k}").real[0]) for k in range(1, SEGMENTS + 1)]
    finger = float(plot.node("fb").real[0]) / TAP_CURRENT
    if not (np.isfinite(finger) and finger > 0):
        raise MeasurementError(f"finger resistance is {finger!r} ohm")
    return (effective_resistance(source, taps, TAP_CURRENT),
            effective_resistance(centre, taps, TAP_CURRENT), finger)


def measure(folder, header, netlist, lines=LINES):
    """fmax of the array and of the unit, the bias currents and the gate-feed resistance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, lines):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    devices = segment_devices(Path(netlist).read_text())
    kit, cells, feeds = (Path(path).resolve() for path in (header, netlist, lines))

    run_ngspice(folder, "feed", feed_deck([kit, feeds]), ["feed.raw"])
    split = folder / "array_core.spice"
    split.write_text(split_gates(Path(netlist).read_text()))
    run_ngspice(folder, "array",
                twoport_deck("fmax array", [kit, cells, split, feeds], array_circuit(), "array",
                             [f"xcore.{name.lower()}" for group in devices
                              for name, _, _ in group]),
                ["array_bias.raw", "array_port1.raw", "array_port2.raw"])
    run_ngspice(folder, "unit",
                twoport_deck("fmax unit", [kit, feeds], unit_circuit(devices[0]),
                             "unit", [name.lower() for name, _, _ in devices[0]]),
                ["unit_bias.raw", "unit_port1.raw", "unit_port2.raw"])

    feed, centre, finger = measure_feed(folder)
    array_total, array_ids = measure_bias(folder, "array", devices)
    unit_total, _ = measure_bias(folder, "unit", devices[:1])
    array = measure_twoport(folder, "array")
    unit = measure_twoport(folder, "unit")
    return {
        "array": array,
        "unit": unit,
        "ratio": array.fmax / unit.fmax,
        "array_id_mean": array_total / SEGMENTS,
        "array_id_min": float(array_ids.min()),
        "array_id_max": float(array_ids.max()),
        "unit_id": unit_total,
        "feed_r": feed,
        "feed_centre_r": centre,
        "finger_r": finger,
    }


def figures(result):
    per_segment = result["finger_r"] / SEGMENTS
    values = [
        ("fmax_array_ghz", result["array"].fmax / 1e9),
        ("fmax_unit_ghz", result["unit"].fmax / 1e9),
        ("ratio", result["ratio"]),
        ("array_band_low_ghz", result["array"].band[0] / 1e9),
        ("array_band_high_ghz", result["array"].band[1] / 1e9),
        ("unit_band_low_ghz", result["unit"].band[0] / 1e9),
        ("unit_band_high_ghz", result["unit"].band[1] / 1e9),
        ("array_id_segment_ma", result["array_id_mean"] * 1e3),
        ("array_id_min_ma", result["array_id_min"] * 1e3),
        ("array_id_max_ma", result["array_id_max"] * 1e3),
        ("unit_id_ma", result["unit_id"] * 1e3),
        ("finger_r_ohm", result["finger_r"]),
        ("gate_feed_r_ohm", result["feed_r"]),
        ("gate_feed_r_over_ru16", result["feed_r"] / per_segment),
        ("gate_centre_r_over_ru16", result["feed_centre_r"] / per_segment),
    ]
    for name, value in values:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return values


def main():
    try:
        folder, header, netlist = environment()
        result = measure(folder, header, netlist)
        values = figures(result)
    except MeasurementError as error:
        print(f"fmax: {error}", file=sys.stderr)
        return 1
    print(f"bias at both ports: gate {GATE_BIAS} V, drain {DRAIN_BIAS} V, "
          f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
