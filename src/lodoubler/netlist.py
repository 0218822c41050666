# ==============================================================================
# netlist.py      HBT terminal nodes of a flattened hierarchy
# ==============================================================================
import re
from pathlib import Path

from .measure import MeasureError


def read_subcircuits(paths):
    """{name: (ports, instance lines)} of every .subckt in the files."""
    found = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        lines = []
        for line in text.splitlines():
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = (words[1].lower(), ports, [])
            elif head == ".ends" and current:
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current and head.startswith("x"):
                current[2].append(words)
    return found


def instance_nodes(words):
    """Nodes and subcircuit name of an X line."""
    plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
    return [w.lower() for w in plain[:-1]], plain[-1].lower()


def device_terminals(subcircuits, top, top_nodes, device, prefix="xdut"):
    """Hierarchical names of the terminals of every instance of device under top."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(name, mapping, path):
        ports, instances = subcircuits[name]
        for words in instances:
            nodes, kind = instance_nodes(words)
            names = [mapping.get(node, node if node.endswith("!") or node == "0" else f"{path}.{node}") for node in nodes]
            if kind == device.lower():
                found.append((f"{path}.{words[0].lower()}", names))
            elif kind in subcircuits:
                inner_ports = subcircuits[kind][0]
                if len(inner_ports) != len(names):
                    raise MeasureError(f"{words[0]} gives {len(names)} nodes to {kind}, which has {len(inner_ports)} ports")
                walk(kind, dict(zip(inner_ports, names)), f"{path}.{words[0].lower()}")

    ports = subcircuits[top][0]
    if len(ports) != len(top_nodes):
        raise MeasureError(f"{top} has {len(ports)} ports, not {len(top_nodes)}")
    walk(top, dict(zip(ports, [n.lower() for n in top_nodes])), prefix)
    return found


def is_ground(node):
    return re.fullmatch(r"0|gnd!?", node) is not None
