import re
from dataclasses import dataclass

from measure import MeasureError

KIT_PREFIX = "sky130_fd_pr__"
# the well and deep n-well junction cards of xschem/pump_wells.sch
JUNCTION_PREFIX = "pump_"

# terminal names of the kit devices, in netlist order
TERMINALS = {
    "nfet_g5v0d10v5": ("d", "g", "s", "b"),
    "pfet_g5v0d10v5": ("d", "g", "s", "b"),
    "nfet_01v8": ("d", "g", "s", "b"),
    "pfet_01v8": ("d", "g", "s", "b"),
    "cap_mim_m3_1": ("c0", "c1"),
    "cap_mim_m3_2": ("c0", "c1"),
    "res_high_po": ("r0", "r1", "b"),
    "model__parasitic__diode_pw2dn": ("a", "c"),
    "model__parasitic__diode_ps2dn": ("a", "c"),
}


@dataclass
class Device:
    path: str
    model: str
    nodes: dict


QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")
SPACED_EQUALS = re.compile(r"\s*=\s*")


def logical_lines(text):
    """Netlist lines with continuations joined, comments dropped and quoted
    expressions reduced to one token."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [SPACED_EQUALS.sub("=", QUOTED.sub("expr", line)) for line in lines]


def read_subcircuits(*texts):
    """Subcircuit bodies by lower-case name: (ports, element lines)."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = (words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and not keyword.startswith("."):
                current[2].append(words)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} is not closed")
    return subcircuits


def instance_parts(words):
    """Nodes and the subcircuit or model name of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"cannot read instance {words[0]}")
    return [word.lower() for word in plain[:-1]], plain[-1].lower()


def flatten(subcircuits, top, path, connections):
    """Every kit device and plain capacitor under subcircuit top, with its
    terminals on flattened node names."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    ports, elements = subcircuits[top]
    devices = []

    def node_name(node):
        if node == "0":
            return "0"
        if node in connections:
            return connections[node]
        return f"{path}.{node}"

    for words in elements:
        name = words[0].lower()
        if name.startswith("x"):
            nodes, target = instance_parts(words)
            if target.startswith(KIT_PREFIX):
                model = target[len(KIT_PREFIX):]
                if model not in TERMINALS:
                    raise MeasureError(f"{path}.{name}: no ratings known for {model}")
                terminals = TERMINALS[model]
                if len(nodes) != len(terminals):
                    raise MeasureError(f"{path}.{name}: {model} needs {len(terminals)} nodes")
                mapped = {terminal: node_name(node) for terminal, node in zip(terminals, nodes)}
                devices.append(Device(f"{path}.{name}", model, mapped))
            else:
                inner_ports = subcircuits.get(target, (None,))[0]
                if inner_ports is None:
                    raise MeasureError(f"{path}.{name}: no subcircuit {target}")
                if len(inner_ports) != len(nodes):
                    raise MeasureError(f"{path}.{name}: {target} has {len(inner_ports)} ports")
                inner = dict(zip(inner_ports, (node_name(node) for node in nodes)))
                devices.extend(flatten(subcircuits, target, f"{path}.{name}", inner))
        elif name.startswith("c"):
            devices.append(Device(f"{path}.{name}", "capacitor", {"p": node_name(words[1].lower()), "n": node_name(words[2].lower())}))
        elif name.startswith("d"):
            # a well junction card of the project's own, rated as a junction
            nodes = [word.lower() for word in words[1:3]]
            model = words[3].lower() if len(words) > 3 else ""
            if not model.startswith(JUNCTION_PREFIX):
                raise MeasureError(f"{path}.{name}: no ratings known for diode {model}")
            devices.append(Device(f"{path}.{name}", "junction", {"a": node_name(nodes[0]), "c": node_name(nodes[1])}))
        elif name.startswith(("r", "v", "i", "b", "e", "g", "l", "d", "m")):
            raise MeasureError(f"{path}.{name}: an element the ratings do not cover")
    return devices
