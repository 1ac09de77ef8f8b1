"""Every npn13G2 of a netlist, with its terminals named as ngspice names them from the top."""

import re
from dataclasses import dataclass

DEVICE = "npn13g2"


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Transistor:
    path: str
    collector: str
    base: str
    emitter: str

    @property
    def current_vector(self):
        return f"@q.{self.path}.qnpn13g2[ic]"


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s[;$].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subcircuits(text):
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), [port.lower() for port in ports], [])
            found[current.name] = current
        elif first == ".ends":
            current = None
        elif current is not None and first.startswith("x"):
            nodes = [word.lower() for word in re.split(r"\s+(?=\S+\s*=)", line, maxsplit=1)[0].split()[1:]]
            if len(nodes) < 2:
                raise NetlistError(f"instance without a subcircuit: {line}")
            current.instances.append((first, nodes[:-1], nodes[-1]))
    return found


def transistors(subcircuits, cell, path, nets):
    """Walk down from an instance of cell at path, whose ports connect to nets."""
    cell = cell.lower()
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    definition = subcircuits[cell]
    if len(nets) != len(definition.ports):
        raise NetlistError(f"{path} has {len(nets)} nodes, {cell} has {len(definition.ports)} ports")
    local = dict(zip(definition.ports, nets))

    def name(node):
        if node in ("0", "gnd"):
            return "0"
        return local.get(node, f"{path}.{node}")

    for instance, nodes, master in definition.instances:
        where = f"{path}.{instance}"
        if master == DEVICE:
            if len(nodes) < 3:
                raise NetlistError(f"{where} has fewer than three terminals")
            yield Transistor(where, name(nodes[0]), name(nodes[1]), name(nodes[2]))
        elif master in subcircuits:
            yield from transistors(subcircuits, master, where, [name(node) for node in nodes])


def base_nets(subcircuits):
    """{subcircuit: [local base nets]} for the subcircuits that hold npn13G2 devices."""
    found = {}
    for definition in subcircuits.values():
        for _, nodes, master in definition.instances:
            if master == DEVICE and len(nodes) >= 2 and nodes[1] not in found.setdefault(definition.name, []):
                found[definition.name].append(nodes[1])
    return {name: nets for name, nets in found.items() if nets}


def from_files(paths, cell, path, nets):
    text = "\n".join(open(one, encoding="utf-8").read() for one in paths)
    found = list(transistors(read_subcircuits(text), cell, path, [net.lower() for net in nets]))
    if not found:
        raise NetlistError(f"no {DEVICE} under {cell}")
    return found


