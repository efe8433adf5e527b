#!/usr/bin/env python3
"""Write design/lines.spice, the feed, return and tap sections of pa_cell.

The geometry is read from layout/geometry.tcl, the numbers that layout/pa_core.tcl draws with.
Series resistance is the drawn squares times the kit's sheet resistance (a parameter
expression, so it follows the corner) plus the drawn contacts and via cuts at Magic's
resistance for each, inductance is Grover's formula for a flat bar, and capacitance comes from
a capacitance-only Magic extraction of the drawn feed and return metal alone, which this script
runs in a temporary folder.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GEOMETRY = ROOT / "layout" / "geometry.tcl"
LAYOUT_SCRIPT = ROOT / "layout" / "pa_core.tcl"
SWITCH_SCRIPT = ROOT / "layout" / "seg_sw.tcl"

LINES = {
    # name: (cell, metal, sheet parameter, thickness um)
    "gate": ("pa_gate_feed", "m3", "sw_sky130_fd_pr__res_generic_m3_rs", 0.845),
    "drain": ("pa_drain_feed", "m4", "sw_sky130_fd_pr__res_generic_m4_rs", 0.845),
}

# Each feed cell has its origin on the line's centreline, with the gate connector below the
# line and the drain connector above it. The second extraction erases the connector there.
EXTRACT = """\
gds read pa_feed.gds
foreach {cell layer bottom top} {
    pa_gate_feed m3 -10000 %(gate_edge)s
    pa_drain_feed m4 %(drain_edge)s 10000
} {
    load $cell
    extract all
    ext2spice cthresh 0
    ext2spice -o ${cell}_full.spice
    box values -10000um ${bottom}um 10000um ${top}um
    erase $layer
    extract all
    ext2spice -o ${cell}_line.spice
}
load pa_return
extract all
ext2spice cthresh 0
ext2spice -o pa_return.spice
quit -noprompt
"""

# the kit's resistance parameters of one cut, which follow the corner
CUT_OHMS = {"licon": "sw_rcp1", "mcon": "sw_rcl1", "via1": "sw_rcvia", "via2": "sw_rcvia2",
            "via3": "sw_rcvia3", "via4": "sw_rcvia4"}
SHEETS = {metal: f"sw_sky130_fd_pr__res_generic_m{metal}_rs" for metal in range(1, 6)}
# metal thickness in um, for the inductance of a bar
THICKNESS = {1: 0.36, 2: 0.36, 3: 0.845, 4: 0.845, 5: 1.26}
# height of each metal's middle above the substrate in the kit's stack, in um, for the
# inductance of a via stack
HEIGHT = {1: 1.56, 2: 2.19, 3: 3.21, 4: 4.44, 5: 6.0}

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class LinesError(Exception):
    pass


def read_geometry(path=GEOMETRY):
    """The plain "set name number" lines of the layout's geometry file."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"set\s+(\w+)\s+(-?[0-9.]+)", line)
        if not match:
            raise LinesError(f"{path}:{number}: not a plain number: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def magic(script, folder, environment):
    command = shutil.which("magic")
    if command is None:
        raise LinesError("magic is not on PATH; the feed capacitance needs its extraction")
    rcfile = Path(environment.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LinesError(f"no Magic startup file at {rcfile}; set PDK_ROOT")
    result = subprocess.run([command, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0:
        raise LinesError(f"magic {script} exited with {result.returncode}:\n{result.stderr[-2000:]}")


def total_capacitance(path):
    """Sum of every capacitor in an ext2spice netlist, in farad."""
    total = 0.0
    found = 0
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", tokens[3]) if len(tokens) > 3 else None
        if not match:
            raise LinesError(f"{path}: unreadable capacitor line {line!r}")
        total += float(match.group(1)) * UNITS.get(match.group(2), 1.0)
        found += 1
    if found == 0 or not total > 0:
        raise LinesError(f"{path} holds no capacitance")
    return total


def extract_feeds(geometry):
    """Capacitance of each feed line and of its connector, from the drawn metal."""
    with tempfile.TemporaryDirectory(prefix="lines_") as folder:
        environment = dict(os.environ, LAYOUT_OUT=folder)
        magic(SWITCH_SCRIPT, ROOT, environment)
        magic(LAYOUT_SCRIPT, ROOT, environment)
        script = Path(folder) / "extract.tcl"
        script.write_text(EXTRACT % {
            "gate_edge": f"{-geometry['gate_feed_width'] / 2:g}",
            "drain_edge": f"{geometry['drain_feed_width'] / 2:g}",
        })
        magic(script, folder, environment)
        result = {}
        for kind, (cell, *_) in LINES.items():
            full = total_capacitance(Path(folder) / f"{cell}_full.spice")
            line = total_capacitance(Path(folder) / f"{cell}_line.spice")
            if not full > line:
                raise LinesError(f"{cell}: the connector adds no capacitance ({full} F, {line} F)")
            result[kind] = {"line": line, "conn": full - line}
        result["return"] = total_capacitance(Path(folder) / "pa_return.spice")
        return result


def bar_inductance(length, width, thickness):
    """Partial self-inductance of a flat bar in henry (Grover), dimensions in um."""
    l_cm, wt_cm = length * 1e-4, (width + thickness) * 1e-4
    nh = 2 * l_cm * (math.log(2 * l_cm / wt_cm) + 0.5 + 0.2235 * wt_cm / l_cm)
    return nh * 1e-9


def section(name, kind, length, width, capacitance, source):
    _, metal, sheet, thickness = LINES[kind]
    squares = length / width
    inductance = bar_inductance(length, width, thickness)
    half_c = capacitance / 2
    return "\n".join([
        f"* {kind} feed on {metal}, {length:g} um long, {width:g} um wide; C {source}",
        f".subckt {name} a b vss",
        f"r1 a m {{{sheet}*{squares:.6g}}}",
        f"l1 m b {inductance:.4g}",
        f"c1 a vss {half_c:.4g}",
        f"c2 b vss {half_c:.4g}",
        f".ends {name}",
        "",
    ])


def resistance(parts):
    """Parameter expression of a series of cut arrays and metal runs.

    parts holds ("cut", kind, count) and ("metal", number, squares) entries.
    """
    terms = []
    for part in parts:
        if part[0] == "cut":
            _, kind, count = part
            if not count >= 1:
                raise LinesError(f"{kind}: {count} cuts")
            terms.append(f"{CUT_OHMS[kind]}/{count:g}")
        else:
            _, metal, squares = part
            if not squares > 0:
                raise LinesError(f"met{metal}: {squares} squares")
            terms.append(f"{SHEETS[metal]}*{squares:.6g}")
    return "+".join(terms)


def tap(name, comment, parts, inductance):
    return "\n".join([
        f"* {comment}",
        f".subckt {name} a b",
        f"r1 a m {{{resistance(parts)}}}",
        f"l1 m b {inductance:.4g}",
        f".ends {name}",
        "",
    ])


def gate_path(geometry):
    # Each finger is contacted at both ends, so its distributed resistance is a twelfth of the
    # finger's; the contacts, the met1 spine and the pad's vias add in series.
    width = geometry["cs_finger_width"]
    length = geometry["cs_length"]
    fingers = int(geometry["cs_fingers"])
    ends = int(geometry["gate_bar_ends"])
    if ends != 2:
        raise LinesError(f"the gate model takes fingers contacted at both ends, not {ends}")
    finger_squares = width / length / 12 / fingers
    stack = geometry["gate_stack_height"]
    parts = [("cut", "via2", int(geometry["gate_pad_via2_rows"])),
             ("cut", "via1", int(geometry["gate_pad_via1_rows"])),
             ("metal", 1, stack / geometry["gate_spine_width"]),
             ("cut", "mcon", ends * int(geometry["gate_mcon_per_bar"])),
             ("cut", "licon", ends * int(geometry["gate_licon_per_bar"]))]
    expression = resistance(parts) + f"+sw_rp1*{finger_squares:.6g}"
    inductance = bar_inductance(stack, geometry["gate_spine_width"], THICKNESS[1])
    # the same path in two parts, the metal (pad vias and spine) and the contacts and poly
    # fingers behind it, for a bench that puts the gate metal's extracted capacitance between
    pad = resistance(parts[:3])
    fingers_only = resistance(parts[3:]) + f"+sw_rp1*{finger_squares:.6g}"
    return "\n".join([
        f"* gate path of a segment: pad vias, {stack:g} um met1 spine, contacts and "
        f"{fingers} fingers {width:g} um by {length:g} um contacted at both ends",
        ".subckt gate_path a b",
        f"r1 a m {{{expression}}}",
        f"l1 m b {inductance:.4g}",
        ".ends gate_path",
        "",
        "* the pad vias and met1 spine of the gate path alone",
        ".subckt gate_pad a b",
        f"r1 a m {{{pad}}}",
        f"l1 m b {inductance:.4g}",
        ".ends gate_pad",
        "",
        "* the contacts and poly fingers of the gate path alone",
        ".subckt gate_fingers a b",
        f"r1 a b {{{fingers_only}}}",
        ".ends gate_fingers",
        "",
    ])


def source_tap(geometry):
    # via1 cuts of every source diffusion in parallel, then the stack to the return strap
    via1 = int(geometry["source_diffusions"] * geometry["source_via1_per_diffusion"])
    parts = [("cut", "via1", via1)]
    for level in (2, 3, 4):
        parts.append(("cut", f"via{level}", int(geometry[f"source_via{level}_columns"]
                                                 * geometry[f"source_via{level}_rows"])))
    inductance = bar_inductance(HEIGHT[5] - HEIGHT[2], geometry["source_pad_width"], 0)
    return tap("source_tap", f"source path of a segment, {via1} via1 cuts up to the return "
               "strap", parts, inductance)


def drain_tap(geometry):
    cuts = int(geometry["drain_pad_via3_columns"] * geometry["drain_pad_via3_rows"])
    inductance = bar_inductance(HEIGHT[4] - HEIGHT[3], geometry["drain_column_width"], 0)
    return tap("drain_tap", f"drain pad of a segment, {cuts} via3 cuts to the drain feed",
               [("cut", "via3", cuts)], inductance)


def return_sections(geometry, capacitance):
    """The return strap from each tap to the next and from the end taps to the end pins."""
    metal = int(geometry["return_metal"])
    width = geometry["return_width"]
    total = geometry["return_length"]
    pitch = geometry["pitch"]
    spans = int(geometry["segments"]) - 1
    if int(geometry["return_pins"]) != 2:
        raise LinesError("the return model takes one pin at each end of the strap")
    # taps lie at the segments' centres, the strap runs over the dummies too
    end = (total - spans * pitch) / 2 - geometry["return_pin_length"] / 2
    if not end > 0:
        raise LinesError(f"the return strap ends {end} um from its last tap")
    per_um = capacitance / total
    parts = []
    for name, length, source in (("return_end", end, "from the last tap to the pin's centre"),
                                 ("return_dist", pitch, "between neighbouring taps")):
        squares = length / width
        parts.append("\n".join([
            f"* return strap on met{metal}, {length:g} um long, {width:g} um wide, {source}; "
            f"C by length of the extracted strap ({capacitance * 1e15:.4g} fF)",
            f".subckt {name} a b vss",
            f"r1 a m {{{SHEETS[metal]}*{squares:.6g}}}",
            f"l1 m b {bar_inductance(length, width, THICKNESS[metal]):.4g}",
            f"c1 a vss {per_um * length / 2:.4g}",
            f"c2 b vss {per_um * length / 2:.4g}",
            f".ends {name}",
            "",
        ]))
    return parts


def build(geometry, capacitance):
    pitch = geometry["pitch"]
    spans = int(geometry["segments"]) - 1
    parts = [
        "* feed, return and tap sections of pa_cell",
        "* generated by design/lines.py from layout/geometry.tcl and a capacitance-only Magic",
        "* extraction of the feed and return metal that layout/pa_core.tcl draws",
        "",
    ]
    for kind in LINES:
        width = geometry[f"{kind}_feed_width"]
        line = capacitance[kind]["line"]
        # the line's capacitance, overhangs included, shared evenly over the spans between taps
        per_span = line / spans
        parts.append(section(f"{kind}_conn", kind, geometry[f"{kind}_conn_length"],
                             geometry[f"{kind}_conn_width"], capacitance[kind]["conn"],
                             "extracted, connector alone"))
        parts.append(section(f"{kind}_half", kind, pitch / 2, width, per_span / 2,
                             f"half of one span of the extracted line ({line * 1e15:.4g} fF)"))
        parts.append(section(f"{kind}_dist", kind, pitch, width, per_span,
                             f"one of {spans} spans of the extracted line"))
    parts += return_sections(geometry, capacitance["return"])
    parts += [gate_path(geometry), source_tap(geometry), drain_tap(geometry)]
    return "\n".join(parts)


def main(path):
    try:
        geometry = read_geometry()
        text = build(geometry, extract_feeds(geometry))
    except (LinesError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"lines: {error}", file=sys.stderr)
        return 1
    Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "design/lines.spice"))
