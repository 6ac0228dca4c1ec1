"""Flattens the project's SPICE subcircuits to the kit devices and their nodes."""

import dataclasses
import re
from pathlib import Path

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (name, nodes, master)


@dataclasses.dataclass(frozen=True)
class Device:
    path: str      # hierarchical instance name, as ngspice prints it
    model: str     # kit device name
    nodes: tuple   # flat node names of its terminals, in the kit's order


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[$;].*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line comes first: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(paths, top=None):
    """Subcircuits by lower-case name, from SPICE files.

    With top, the instances outside any subcircuit form one more, of that name and no ports.
    """
    found = {}
    outside = Subcircuit(top.lower(), [], []) if top else None
    for path in paths:
        current = None
        for line in _logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
                ports = [word for word in words[2:] if "=" not in word]
                current = Subcircuit(words[1].lower(), [port.lower() for port in ports], [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends with no .subckt")
                found[current.name] = current
                current = None
            elif head[0] == "x" and (current is not None or outside is not None):
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise NetlistError(f"{path}: instance with no master: {line!r}")
                (current or outside).instances.append((words[0].lower(), [node.lower() for node in nodes[:-1]],
                                                       nodes[-1].lower()))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} is never closed")
    if outside is not None:
        found[outside.name] = outside
    return found


def flatten(subcircuits, top, instance, connections):
    """Every kit device under one instance of top, with flat node names.

    connections maps top's ports to the nodes they meet at the level above.
    """
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    cell = subcircuits[top]
    if len(connections) != len(cell.ports):
        raise NetlistError(f"{instance}: {len(connections)} nodes for the {len(cell.ports)} ports of {top}")
    names = dict(zip(cell.ports, connections))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return names.get(name, f"{instance}.{name}" if instance else name)

    devices = []
    for name, nodes, master in cell.instances:
        flat = tuple(node(one) for one in nodes)
        path = f"{instance}.{name}" if instance else name
        if KIT_DEVICE.fullmatch(master):
            devices.append(Device(path, master, flat))
        elif master in subcircuits:
            devices += flatten(subcircuits, master, path, list(flat))
        else:
            raise NetlistError(f"{instance}.{name}: no subcircuit {master}")
    return devices
