from dataclasses import dataclass, field
from pathlib import Path

CAP = "cap_cmim"


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    nodes: set = field(default_factory=set)


def read_with_includes(path, depth=0):
    """A SPICE file's text with every .include replaced by the file that it names."""
    path = Path(path)
    if depth > 8:
        raise NetlistError(f"{path}: includes nested too deeply")
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            target = Path(words[1].strip().strip("'\""))
            lines.append(read_with_includes(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def instance_pins(tokens):
    """Nodes and subcircuit of an x line: the words before the first parameter."""
    words = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        words.append(token)
    if len(words) < 2:
        raise NetlistError(f"instance {tokens[0]} names no subcircuit")
    return words[:-1], words[-1]


def parse(texts):
    """Subcircuits of the given SPICE texts by name; a name defined twice is an error."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {tokens[1]} inside {current.name}")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                if tokens[1] in subcircuits:
                    raise NetlistError(f"subcircuit {tokens[1]} defined twice")
                current = Subcircuit(tokens[1], ports, nodes=set(ports))
                subcircuits[tokens[1]] = current
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                current = None
            elif current is None or tokens[0].startswith("."):
                continue
            elif tokens[0].startswith("x"):
                pins, kind = instance_pins(tokens)
                current.instances.append((tokens[0], pins, kind))
                current.nodes.update(pins)
            elif tokens[0][0] in "rclvidbefgh":
                current.nodes.update(tokens[1:3])
            elif tokens[0][0] in "mq":
                current.nodes.update(tokens[1:5])
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


class Hierarchy:
    """Node names as ngspice gives them in a deck whose top level holds the given instances."""

    def __init__(self, subcircuits, top_lines):
        self.subcircuits = subcircuits
        self.nodes = set()
        self.caps = []
        for line in logical_lines("\n".join(top_lines)):
            tokens = line.split()
            if tokens[0].startswith("x"):
                pins, kind = instance_pins(tokens)
                self.nodes.update(pins)
                self._enter(tokens[0], pins, kind)

    def _enter(self, path, pins, kind):
        if kind == CAP:
            if len(pins) != 2:
                raise NetlistError(f"{path}: a cap_cmim has two pins")
            self.caps.append((path, pins[0]))
            return
        subcircuit = self.subcircuits.get(kind)
        if subcircuit is None:
            return
        if len(pins) != len(subcircuit.ports):
            raise NetlistError(f"{path}: {len(pins)} pins for the {len(subcircuit.ports)} ports of {kind}")
        names = dict(zip(subcircuit.ports, pins))
        # node 0 is the global ground inside every subcircuit
        for node in subcircuit.nodes - set(subcircuit.ports) - {"0"}:
            names[node] = f"{path}.{node}"
            self.nodes.add(names[node])
        names["0"] = "0"
        for name, child_pins, child_kind in subcircuit.instances:
            self._enter(f"{path}.{name}", [names.get(pin, pin) for pin in child_pins], child_kind)

    def node(self, path):
        """The simulated name of a node given by its hierarchical path, which in a flat
        extracted child joins the child's instance and the node with '_' (x1.n becomes x1_n)."""
        path = path.lower()
        if path in self.nodes:
            return path
        parts = path.split(".")
        for split in range(len(parts) - 1, 0, -1):
            candidate = ".".join(parts[:split]) + "." + "_".join(parts[split:])
            if candidate in self.nodes:
                return candidate
        raise NetlistError(f"no node {path} in the simulated netlist")

    def cap_inner_nodes(self, node):
        """Inner node of every cap_cmim whose first plate is on node; the kit holds the charge
        there, behind 55 mohm."""
        return [f"{path}.1" for path, plus in self.caps if plus == node]


def deck_hierarchy(files, top_lines):
    return Hierarchy(parse([read_with_includes(path) for path in files]), top_lines)


def input_gates(texts, name, inputs, load_name):
    """A subcircuit load_name with the ports of name that holds only the transistors of name whose
    gate is one of inputs, with the capacitors on the nets that those transistors drive.

    A bench uses it where a block's input capacitance matters and its inside does not.
    """
    inputs = [pin.lower() for pin in inputs]
    lines = []
    current = None
    found = False
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                current = tokens[1]
                if current == name:
                    if found:
                        raise NetlistError(f"subcircuit {name} defined twice")
                    found = True
                    ports = [token for token in tokens[2:] if "=" not in token]
                    missing = [pin for pin in inputs if pin not in ports]
                    if missing:
                        raise NetlistError(f"{name} has no port {missing[0]}")
            elif tokens[0] == ".ends":
                current = None
            elif current == name:
                lines.append(tokens)
    if not found:
        raise NetlistError(f"no subcircuit {name}")

    gates = []
    driven = set()
    for tokens in lines:
        if tokens[0].startswith("x") and len(tokens) > 5 and tokens[5].startswith("sg13_"):
            drain, gate, source, _ = tokens[1:5]
            if gate in inputs:
                gates.append(" ".join(tokens))
                driven.update({drain, source} - set(ports))
    if not gates:
        raise NetlistError(f"no transistor of {name} is gated by {', '.join(inputs)}")
    wires = [" ".join(tokens) for tokens in lines
             if tokens[0].startswith("c") and (set(tokens[1:3]) & (driven | set(inputs)))]
    return [f".subckt {load_name} {' '.join(ports)}", *gates, *wires, f".ends {load_name}"]
