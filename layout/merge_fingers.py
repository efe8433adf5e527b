#!/usr/bin/env python3
"""Join the fingers of each extracted device into one multi-finger device.

Magic extracts a drawn device as one kit device a finger. ngspice evaluates each of them,
which makes the whole-circuit runs about five times slower than with the schematic's
multi-finger devices. Fingers in parallel (same model, length, finger width, gate and bulk,
and the same two diffusion nets in either order) become one device with the total width, nf
set to the finger count and the junction areas and perimeters summed. Capacitors, kit resistors
and MIM capacitors are kept as extracted. The subcircuit takes the cell's own name.
"""
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")
PASSIVE = re.compile(r"^X\S+(\s+\S+){2,3}\s+sky130_fd_pr__(res|cap)_\S+\s")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([mupnf]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(text, cell):
    lines = text.splitlines()
    header, devices, rest = [], {}, []
    subckt = None
    in_header = False
    for line in lines:
        if line.startswith(".subckt"):
            subckt = line.split()[1]
            header.append(f".subckt {cell}" + line[len(".subckt") + 1 + len(subckt):])
            in_header = True
            continue
        if in_header and line.startswith("+"):
            header.append(line)
            continue
        in_header = False
        match = DEVICE.match(line)
        if match is None:
            if line.startswith("X") and not PASSIVE.match(line):
                raise MergeError(f"cannot read the device line {line!r}")
            rest.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = match.groups()
        values = dict(PARAMETER.findall(parameters))
        missing = [key for key in ("w", "l", *SUMMED) if key not in values]
        if missing:
            raise MergeError(f"{name} has no {', '.join(missing)}")
        key = (model, values["w"], values["l"], gate, bulk, tuple(sorted((drain, source))))
        # each group's diffusions are written in name order, so that equal segments read alike
        group = devices.setdefault(key, {"name": name, "ends": key[-1], "count": 0,
                                         **{field: 0.0 for field in SUMMED}})
        group["count"] += 1
        # a finger drawn the other way round has its drain and source areas exchanged
        if (drain, source) != group["ends"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for field in SUMMED:
            group[field] += number(values[field])
    if subckt is None:
        raise MergeError("no .subckt in the extraction")
    if not devices:
        raise MergeError("no kit device in the extraction")

    body = []
    for (model, width, length, gate, bulk, _), group in devices.items():
        drain, source = group["ends"]
        count = group["count"]
        # the kit's models take sizes in um and areas in um2, as the schematics give them
        areas = " ".join(f"{field}={group[field] * (1e12 if field.startswith('a') else 1e6):.6g}"
                         for field in SUMMED)
        body.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                    f"w={number(width) * count * 1e6:.6g} l={number(length) * 1e6:.6g} "
                    f"nf={count} {areas}")
    text_out = [f"* {cell}, extracted by Magic from the drawn layout with its fingers joined",
                "* written by layout/merge_fingers.py"]
    return "\n".join(text_out + header + body + [line for line in rest if not line.startswith("*")]) + "\n"


def main(source, target, cell):
    Path(target).write_text(merge(Path(source).read_text(), cell))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py FINGERS.spice OUT.spice CELL")
    try:
        main(*sys.argv[1:])
    except (MergeError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
