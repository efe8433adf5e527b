"""Reader for ngspice raw files, binary and ascii, real and complex.

Vector names as ngspice 45 writes them (seen with `write` in a .control
block and with `ngspice -b -r`), after this reader lowers their case:

| Quantity | Name in the raw file |
|---|---|
| node voltage | v(out) |
| node inside subcircuits | v(xdut.x1.net1), instance names joined by dots, x kept |
| kit cell node with # | v(xdut.xc.a_27_47#) |
| top-level voltage source current | i(vdd), vdd#branch inside ngspice |
| voltage source inside a subcircuit | i(v.xdut.vsense), v.xdut.vsense#branch inside ngspice |
| device quantity saved as @rsrc[i] | i(@rsrc[i]) |
| vector made with let | its bare name, type notype |
| vector written as tran1.v(out) | v(tran1.v(out)) |
| scale | time, frequency, v(v-sweep) for dc |

Ground (0, and gnd, which ngspice maps to 0 at every level) has no vector,
and a subcircuit port has none of its own (it is its parent's node). Node
names keep the # of the kit's standard cells. A vector written twice
appears twice. Note that `save xdut.vsense#branch` saves nothing without a
warning, because the source's own name is v.xdut.vsense.
`ngspice -b -r` pads the point count with spaces, and writes one plot per
analysis.
"""

import os
from dataclasses import dataclass, field

import numpy as np

from .errors import MissingVectorError, RawFileError

HEADER_KEYS = {"title", "date", "command", "plotname", "flags",
               "no. variables", "no. points"}


@dataclass
class Plot:
    name: str
    title: str
    scale: str
    is_complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.strip().lower()
        if key not in self.vectors:
            names = sorted(self.vectors)
            shown = ", ".join(names[:20])
            if len(names) > 20:
                shown += f" and {len(names) - 20} more"
            raise MissingVectorError(
                f"vector {name!r} is not in plot {self.name!r}; it holds {shown}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.strip().lower() in self.vectors

    def node(self, name):
        """Voltage of a node given by its plain name (xdut.x1.net1)."""
        return self[f"v({name})"]


def read_raw(path):
    """Every plot of an ngspice raw file, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data:
        raise RawFileError(f"{path}: empty file")
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: unknown format (no 'Title:' line at the start)")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def read_plot(path, name=None):
    """The one plot of a file, or the plot whose name starts with `name`."""
    plots = read_raw(path)
    if name is None:
        if len(plots) != 1:
            names = ", ".join(plot.name for plot in plots)
            raise RawFileError(f"{path}: holds {len(plots)} plots ({names}); name one")
        return plots[0]
    matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(matches) != 1:
        names = ", ".join(plot.name for plot in plots)
        raise RawFileError(
            f"{path}: {len(matches)} plots match {name!r} (plots: {names})")
    return matches[0]


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated in the header")
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header (not ascii)") from None
    return line.rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    while True:
        line, position = _read_line(data, position, path)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    plot_name = header["plotname"]
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled counts in plot {plot_name!r}") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: bad counts in plot {plot_name!r}")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")
    if set(flags) - {"real", "complex", "padded", "unpadded"}:
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")

    names = []
    for index in range(count):
        line, position = _read_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())

    line, position = _read_line(data, position, path)
    kind = line.strip()
    if kind == "Binary:":
        values, position = _binary_values(data, position, count, points, is_complex, path)
    elif kind == "Values:":
        values, position = _ascii_values(data, position, count, points, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    vectors = {}
    for index, name in enumerate(names):
        column = values[:, index].copy()
        if name in vectors:
            if not np.array_equal(vectors[name], column, equal_nan=True):
                raise RawFileError(
                    f"{path}: vector {name!r} appears twice with different values")
            continue
        vectors[name] = column

    plot = Plot(name=plot_name, title=header.get("title", ""), scale=names[0],
                is_complex=is_complex, vectors=vectors)
    return plot, position


def _binary_values(data, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = count * points * width
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: truncated, {points} points of {count} vectors need {size} bytes "
            f"and {len(data) - position} remain")
    raw = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = (raw[0::2] + 1j * raw[1::2]).reshape(points, count)
    else:
        values = raw.reshape(points, count)
    position += size
    rest = data[position:].lstrip(b" \t\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: garbled, unexpected bytes after the last point")
    return values, position


def _ascii_values(data, position, count, points, is_complex, path):
    wanted = points * (count + 1)
    tokens = []
    while len(tokens) < wanted:
        if position >= len(data):
            raise RawFileError(
                f"{path}: truncated, {points} points of {count} vectors expected and "
                f"{len(tokens) // (count + 1)} found")
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end]
        if line.startswith(b"Title:"):
            raise RawFileError(
                f"{path}: truncated, a new plot starts after "
                f"{len(tokens) // (count + 1)} of {points} points")
        tokens.extend(line.split())
        position = end + 1
    if len(tokens) != wanted:
        raise RawFileError(f"{path}: garbled, extra values after the last point")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    for row, index in enumerate(table[:, 0]):
        if index != str(row).encode():
            raise RawFileError(f"{path}: garbled point index {index!r} at point {row}")
    try:
        if is_complex:
            values = np.array([[_complex(item) for item in line] for line in table[:, 1:]],
                              dtype=complex)
        else:
            values = table[:, 1:].astype(float)
    except (ValueError, TypeError):
        raise RawFileError(f"{path}: garbled number in the values") from None
    return values.reshape(points, count), position


def _complex(item):
    real, comma, imaginary = item.partition(b",")
    if not comma:
        raise ValueError("no imaginary part")
    return complex(float(real), float(imaginary))
