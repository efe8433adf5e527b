"""Thin-oxide stress over every instance of a kit device in a flattened netlist.

Node names follow ngspice 45: a node inside subcircuits is the chain of
instance names and the local name, joined by dots and lower case
(xdut.xc.a_27_47#), a port takes its parent's node, 0 and gnd are ground at
every level, and .global nodes keep their own name.
"""

import os
from dataclasses import dataclass, field

import numpy as np

from .errors import MeasurementError, MissingVectorError, NetlistError

THIN_NFET = "sky130_fd_pr__nfet_01v8"
KIT_PRIMITIVE_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    d: str
    g: str
    s: str
    b: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: dict
    instances: list = field(default_factory=list)
    origin: str = ""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    letter: str
    origin: str


@dataclass
class Netlist:
    top: list
    subcircuits: dict
    global_nodes: set


@dataclass(frozen=True)
class StressPeaks:
    vds: dict
    vgd: dict
    worst_vds: tuple
    worst_vgd: tuple


def read_netlist(path, model_root=None):
    """Instances and subcircuits of a netlist and its project includes.

    The first line of path is its title, as in ngspice. Includes and
    libraries under model_root ($PDK_ROOT when not given) are not read, so
    the kit's devices stay leaves. An X instance of an undefined subcircuit
    is an error unless its name is the kit's (sky130_fd_pr__*), because it
    could hide devices.
    """
    if model_root is None:
        model_root = os.environ.get("PDK_ROOT")
        if not model_root:
            raise NetlistError("model_root was not given and PDK_ROOT is not set")
    model_root = os.path.realpath(model_root)

    netlist = Netlist(top=[], subcircuits={}, global_nodes=set())
    current = None
    for origin, text in _statements(os.fspath(path), model_root, []):
        tokens = _tokens(text, origin)
        first = tokens[0].lower()

        if first == ".subckt":
            if current is not None:
                raise NetlistError(f"{origin}: nested .subckt definitions are not supported")
            current = _subcircuit(tokens, origin)
            if current.name in netlist.subcircuits:
                raise NetlistError(f"{origin}: subcircuit {current.name} is defined twice")
            continue
        if first == ".ends":
            if current is None:
                raise NetlistError(f"{origin}: .ends without .subckt")
            netlist.subcircuits[current.name] = current
            current = None
            continue
        if first == ".global":
            netlist.global_nodes.update(token.lower() for token in tokens[1:])
            continue
        if first.startswith("."):
            continue

        instance = _instance(tokens, origin)
        if instance is not None:
            (current.instances if current is not None else netlist.top).append(instance)

    if current is not None:
        raise NetlistError(f"{current.origin}: .subckt {current.name} has no .ends")
    return netlist


def find_devices(netlist, device=THIN_NFET, model_root=None):
    """Every instance of a kit device, flattened, with its node names in the raw file.

    device is one name or a collection of names (for example both thin-oxide
    nfets of the standard cells, sky130_fd_pr__nfet_01v8 and
    sky130_fd_pr__special_nfet_01v8).
    """
    if not isinstance(netlist, Netlist):
        netlist = read_netlist(netlist, model_root)
    names = {device} if isinstance(device, str) else set(device)
    names = {name.lower() for name in names}
    if not names:
        raise NetlistError("no device name given")
    for name in sorted(names):
        if name in netlist.subcircuits:
            raise NetlistError(
                f"{name} is defined as a subcircuit in the netlist "
                f"({netlist.subcircuits[name].origin}); a kit model file was read, "
                "so check model_root")
    found = []
    _flatten(netlist, netlist.top, "", {}, names, found, [])
    return found


def peaks(devices, vectors, mask):
    """Peak |Vds| and |Vgd| of each device over the masked samples, and the worst of each.

    vectors maps raw-file names (v(node)) to arrays, as a rawfile.Plot does.
    mask selects the samples of the window, for example the step at P1dB.
    """
    devices = list(devices)
    if not devices:
        raise MeasurementError("no devices given")
    lookup = vectors.vectors if hasattr(vectors, "vectors") else vectors
    lookup = {name.lower(): value for name, value in lookup.items()}
    mask = np.asarray(mask)
    if mask.dtype != bool or mask.ndim != 1:
        raise MeasurementError("mask must be a one-dimensional boolean array")
    if not mask.any():
        raise MeasurementError("the mask selects no samples")

    def voltage(node, device):
        if node == "0":
            return np.zeros(np.count_nonzero(mask))
        name = f"v({node})"
        if name not in lookup:
            raise MissingVectorError(
                f"node {node} of {device.path} ({name}) is not in the vectors; save it")
        array = np.asarray(lookup[name])
        if np.iscomplexobj(array):
            raise MeasurementError(f"{name} is complex; pass a transient plot")
        if array.shape != mask.shape:
            raise MeasurementError(
                f"{name} has {array.shape[0]} samples and the mask {mask.shape[0]}")
        return array[mask]

    vds, vgd = {}, {}
    for device in devices:
        drain = voltage(device.d, device)
        gate = voltage(device.g, device)
        source = voltage(device.s, device)
        vds[device.path] = float(np.max(np.abs(drain - source)))
        vgd[device.path] = float(np.max(np.abs(gate - drain)))

    worst_vds = max(vds.items(), key=lambda item: item[1])
    worst_vgd = max(vgd.items(), key=lambda item: item[1])
    return StressPeaks(vds=vds, vgd=vgd, worst_vds=worst_vds, worst_vgd=worst_vgd)


def _flatten(netlist, instances, prefix, ports, names, found, stack):
    def node_name(node):
        node = node.lower()
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        if node in netlist.global_nodes or not prefix:
            return node
        return f"{prefix}.{node}"

    for instance in instances:
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        nodes = [node_name(node) for node in instance.nodes]

        if instance.cell in names:
            if len(nodes) != 4:
                raise NetlistError(
                    f"{instance.origin}: {path} has {len(nodes)} nodes, "
                    f"{instance.cell} needs d g s b")
            found.append(Device(path, instance.cell, *nodes))
            continue
        if instance.letter != "x":
            continue

        subcircuit = netlist.subcircuits.get(instance.cell)
        if subcircuit is None:
            if instance.cell.startswith(KIT_PRIMITIVE_PREFIX):
                continue
            raise NetlistError(
                f"{instance.origin}: subcircuit {instance.cell} of {path} is not defined")
        if len(subcircuit.ports) != len(nodes):
            raise NetlistError(
                f"{instance.origin}: {path} has {len(nodes)} nodes and {subcircuit.name} "
                f"has {len(subcircuit.ports)} ports")
        if subcircuit.name in stack:
            raise NetlistError(f"{instance.origin}: {subcircuit.name} instantiates itself")
        _flatten(netlist, subcircuit.instances, path, dict(zip(subcircuit.ports, nodes)),
                 names, found, stack + [subcircuit.name])


def _subcircuit(tokens, origin):
    if len(tokens) < 2 or "=" in tokens[1]:
        raise NetlistError(f"{origin}: .subckt without a name")
    ports, parameters = [], {}
    for token in tokens[2:]:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, _, value = token.partition("=")
            if not key:
                raise NetlistError(f"{origin}: parameter without a name: {token}")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{origin}: port {token} after the parameters")
        else:
            ports.append(token.lower())
    return Subcircuit(tokens[1].lower(), ports, parameters, origin=origin)


def _instance(tokens, origin):
    name = tokens[0].lower()
    letter = name[0]
    if not letter.isalpha():
        raise NetlistError(f"{origin}: unparsable line starting {tokens[0]!r}")
    positional = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        positional.append(token.lower())

    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"{origin}: instance {name} needs nodes and a subcircuit")
        return Instance(name, tuple(positional[:-1]), positional[-1], "x", origin)
    if letter == "m":
        if len(positional) < 5:
            raise NetlistError(f"{origin}: MOS {name} needs d g s b and a model")
        return Instance(name, tuple(positional[:4]), positional[4], "m", origin)
    return None


def _statements(path, model_root, stack):
    """Logical lines of a file with includes expanded, as (origin, text)."""
    real = os.path.realpath(path)
    if real in stack:
        raise NetlistError(f"{path}: included from itself")
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text netlist") from None

    logical = []
    for number, line in enumerate(lines, start=1):
        if not stack and number == 1:
            continue  # title line
        text = _strip_comment(line, f"{path}:{number}")
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            origin, previous = logical[-1]
            logical[-1] = (origin, previous + " " + text.lstrip()[1:])
            continue
        logical.append((f"{path}:{number}", text.strip()))

    in_control = False
    for origin, text in logical:
        word = text.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            return
        if word in (".include", ".inc", ".lib"):
            target = _include_target(text, origin, word)
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if _under(target, model_root):
                continue
            if word == ".lib":
                raise NetlistError(f"{origin}: .lib outside the model root is not supported")
            yield from _statements(target, model_root, stack + [real])
            continue
        yield origin, text
    if in_control:
        raise NetlistError(f"{path}: .control has no .endc")


def _include_target(text, origin, word):
    parts = text.split(None, 1)
    if len(parts) < 2:
        raise NetlistError(f"{origin}: {word} without a file")
    target = parts[1].strip()
    if word == ".lib":
        target = target.rsplit(None, 1)[0] if len(target.split()) > 1 else target
    if target[:1] in "'\"":
        if len(target) < 2 or target[-1] != target[0]:
            raise NetlistError(f"{origin}: unbalanced quotes in {word}")
        target = target[1:-1]
    return os.path.expandvars(target)


def _under(path, root):
    real = os.path.realpath(path)
    return real == root or real.startswith(root.rstrip(os.sep) + os.sep)


def _strip_comment(line, origin):
    if line.lstrip().startswith("*"):
        return ""
    quote = None
    depth = 0
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char in "$;" and depth == 0 and (index == 0 or line[index - 1] in " \t"):
            return line[:index]
    return line


def _tokens(text, origin):
    tokens = []
    current = []
    quote = None
    depth = 0
    for char in text:
        if quote:
            current.append(char)
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current.append(char)
        elif char in "{(":
            depth += 1
            current.append(char)
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{origin}: unbalanced {char!r}")
            current.append(char)
        elif char.isspace() and depth == 0:
            if current:
                tokens.append("".join(current))
                current = []
        else:
            current.append(char)
    if quote or depth:
        raise NetlistError(f"{origin}: unbalanced quotes or brackets")
    if current:
        tokens.append("".join(current))

    # join "w = 1" and "w =1" into one parameter token
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined
