"""Kit devices of a netlist (npn13G2, rppd), with their terminals named as ngspice names them from the top."""

import re
from dataclasses import dataclass

DEVICE = "npn13g2"
RESISTOR = "rppd"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")
WIDTHS = (0.1e-6, 1e-3)
# the ports of the top subcircuit algshuntvga, as the benches connect them
TOP_NETS = "inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0".split()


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

    @property
    def base_current_vector(self):
        return f"@q.{self.path}.qnpn13g2[ib]"


@dataclass
class Resistor:
    path: str
    width: float

    @property
    def current_vector(self):
        # the kit's rppd is a subcircuit around one r3_cmc device, nr1, whose ibody is per unit of m
        return f"@n.{self.path}.nr1[ibody]"


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (2u, 1.5e-6, 3meg)."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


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
            parts = re.split(r"\s+(?=\S+\s*=)", line, maxsplit=1)
            nodes = [word.lower() for word in parts[0].split()[1:]]
            if len(nodes) < 2:
                raise NetlistError(f"instance without a subcircuit: {line}")
            parameters = {key.lower(): value for key, value in PARAMETER.findall(parts[1])} if len(parts) > 1 else {}
            current.instances.append((first, nodes[:-1], nodes[-1], parameters))
    return found


def _scope(subcircuits, cell, path, nets):
    """Definition of cell and a function naming its local nodes from the top."""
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

    return definition, name


def leaves(subcircuits, cell, path, nets):
    """(path, master, nodes named from the top, parameters) of every instance of a cell not in the netlist."""
    definition, name = _scope(subcircuits, cell, path, nets)
    for instance, nodes, master, parameters in definition.instances:
        where = f"{path}.{instance}"
        if master in subcircuits:
            yield from leaves(subcircuits, master, where, [name(node) for node in nodes])
        else:
            yield where, master, [name(node) for node in nodes], parameters


def transistors(subcircuits, cell, path, nets):
    """Walk down from an instance of cell at path, whose ports connect to nets."""
    for where, master, nodes, _ in leaves(subcircuits, cell, path, nets):
        if master == DEVICE:
            if len(nodes) < 3:
                raise NetlistError(f"{where} has fewer than three terminals")
            yield Transistor(where, *nodes[:3])


def resistors(subcircuits, cell, path, nets):
    """Every rppd below an instance of cell at path, with its drawn width in metres."""
    for where, master, _, parameters in leaves(subcircuits, cell, path, nets):
        if master == RESISTOR:
            if "w" not in parameters:
                raise NetlistError(f"{where} has no w")
            width = spice_number(parameters["w"].strip("'{}"))
            # a width outside this range is a unit slip (a scale option, um without its suffix)
            if not WIDTHS[0] <= width <= WIDTHS[1]:
                raise NetlistError(f"{where} has w={parameters['w']}, outside {WIDTHS[0]:g} to {WIDTHS[1]:g} m")
            yield Resistor(where, width)


def net_name(subcircuits, cell, path, nets, inner, node):
    """Name from the top of node inside the instance at inner, which lies below path."""
    if inner != path and not inner.startswith(path + "."):
        raise NetlistError(f"{inner} is not below {path}")
    definition, name = _scope(subcircuits, cell, path, nets)
    where = path
    for instance in [part for part in inner[len(path):].split(".") if part]:
        found = [entry for entry in definition.instances if entry[0] == instance]
        if not found or found[0][2] not in subcircuits:
            raise NetlistError(f"no subcircuit instance {instance} under {where}")
        _, nodes, master, _ = found[0]
        where = f"{where}.{instance}"
        definition, name = _scope(subcircuits, master, where, [name(one) for one in nodes])
    if node.lower() not in definition.ports and not any(node.lower() in entry[1] for entry in definition.instances):
        raise NetlistError(f"no node {node} in {definition.name}")
    return name(node.lower())


def base_nets(subcircuits):
    """{subcircuit: [local base nets]} for the subcircuits that hold npn13G2 devices."""
    found = {}
    for definition in subcircuits.values():
        for _, nodes, master, _ in definition.instances:
            if master == DEVICE and len(nodes) >= 2 and nodes[1] not in found.setdefault(definition.name, []):
                found[definition.name].append(nodes[1])
    return {name: nets for name, nets in found.items() if nets}


def read_files(paths):
    return read_subcircuits("\n".join(open(one, encoding="utf-8").read() for one in paths))


def from_files(paths, cell, path, nets):
    found = list(transistors(read_files(paths), cell, path, [net.lower() for net in nets]))
    if not found:
        raise NetlistError(f"no {DEVICE} under {cell}")
    return found
