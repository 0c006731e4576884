"""Transistors of one block in a SPICE netlist, found by their terminals.

An extracted netlist numbers its devices afresh (X0, X1, ...), so a bench cannot name a device of
the schematic. It can find it by the nets on its terminals instead, which both netlists share.
Net names are compared without case, because extraction lowers the names of inner nets.
"""

import dataclasses
import re

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    def nets(self):
        return {self.drain.lower(), self.gate.lower(), self.source.lower(), self.bulk.lower()}


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """Ports and body lines of one subcircuit, which must be defined exactly once."""
    found = []
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if body is not None:
                raise ValueError(f"subcircuit {cell} is nested in itself")
            body = []
            ports = words[2:]
        elif keyword == ".ends" and body is not None:
            found.append((ports, body))
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    if len(found) != 1:
        raise ValueError(f"subcircuit {cell} is defined {len(found)} times")
    return found[0]


def transistors(text, cell):
    """Every kit MOS instance in a subcircuit, in netlist order."""
    _, body = subcircuit(text, cell)
    devices = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) < 2 or not MOS_MODEL.match(nodes[-1]):
            continue
        if len(nodes) != 5:
            raise ValueError(f"MOS instance with {len(nodes) - 1} terminals: {line}")
        devices.append(Mos(words[0], *nodes))
    if not devices:
        raise ValueError(f"no MOS devices in subcircuit {cell}")
    return devices


def dummies(devices, net):
    """Devices with every terminal on one net."""
    return [d for d in devices if d.nets() == {net.lower()}]


def pair_fingers(devices, inputs, tail):
    """Input pair fingers: gate on one of the inputs, source or drain on the tail, not a dummy."""
    names = {n.lower() for n in inputs}
    tail = tail.lower()
    return [d for d in devices
            if d.gate.lower() in names and tail in (d.drain.lower(), d.source.lower()) and d.nets() != {tail}]


def probe(instance, device):
    """ngspice's name of the model device inside a kit MOS subcircuit instance."""
    return f"@m.{instance}.{device.name}.m{device.model}".lower()
