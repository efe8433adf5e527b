#!/usr/bin/env python3
"""Write design/lines.spice, the feed-line sections and gate-finger resistance of pa_cell.

The geometry is read from layout/geometry.tcl, the numbers that layout/pa_core.tcl draws with.
Series resistance is the drawn squares times the kit's sheet resistance (a parameter
expression, so it follows the corner), inductance is Grover's formula for a flat bar, and
capacitance comes from a capacitance-only Magic extraction of the drawn feed metal alone, which
this script runs in a temporary folder.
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
quit -noprompt
"""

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


def finger(geometry):
    # Each finger is contacted at its bottom end, half of them through a poly bar from the
    # neighbouring contacts, since the layout replaces the generator's alternate top contacts;
    # one end gives rsh * w / (3 * l) a finger, about 3 % below the drawn resistance.
    width = geometry["cs_finger_width"]
    length = geometry["cs_length"]
    fingers = int(geometry["cs_fingers"])
    squares = width / length / 3 / fingers
    return "\n".join([
        f"* gate-finger resistance, {fingers} fingers {width:g} um by {length:g} um, "
        "each contacted at one end",
        ".subckt finger a b",
        f"r1 a b {{sw_rp1*{squares:.6g}}}",
        ".ends finger",
        "",
    ])


def build(geometry, capacitance):
    pitch = geometry["pitch"]
    spans = int(geometry["segments"]) - 1
    parts = [
        "* feed-line sections and gate-finger resistance of pa_cell",
        "* generated by design/lines.py from layout/geometry.tcl and a capacitance-only Magic",
        "* extraction of the feed metal that layout/pa_core.tcl draws",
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
    parts.append(finger(geometry))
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
