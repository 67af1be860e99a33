import re
from dataclasses import dataclass, field
from pathlib import Path

# inner node of a kit subcircuit that the netlists do not define: the cap_cmim's series resistor
# leaves its charge on node 1, behind the plate
KIT_INNER = {"cap_cmim": "1"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
SIZE_TOLERANCE = 0.01


class NodeError(LookupError):
    pass


def plate(parameters):
    try:
        return sorted(spice_number(parameters[key]) for key in ("w", "l"))
    except KeyError:
        raise NodeError(f"a device without w and l: {parameters}") from None


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)

    def has_net(self, net):
        return net in self.nets or net in self.ports


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Netlist:
    """Subcircuits of the netlist files that a deck includes, for names of nodes inside them."""

    def __init__(self, texts):
        self.subcircuits = {}
        for text in texts:
            self._read(text)

    @classmethod
    def from_files(cls, paths):
        texts, seen = [], set()

        def load(path):
            path = Path(path).resolve()
            if path in seen:
                return
            seen.add(path)
            if not path.is_file():
                raise NodeError(f"netlist {path} not found")
            text = path.read_text(errors="replace")
            texts.append(text)
            for line in logical_lines(text):
                if line.lower().startswith(".include"):
                    load((path.parent / line.split(None, 1)[1].strip().strip("'\"")))

        for path in paths:
            load(path)
        return cls(texts)

    def _read(self, text):
        current = None
        for line in logical_lines(text):
            tokens = line.lower().split()
            keyword = tokens[0]
            if keyword == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = Subcircuit(tokens[1], ports)
                if current.name in self.subcircuits:
                    raise NodeError(f"subcircuit {current.name} defined twice")
                self.subcircuits[current.name] = current
            elif keyword == ".ends":
                current = None
            elif current is None or keyword.startswith("."):
                continue
            elif keyword.startswith("x"):
                words = [token for token in tokens[1:] if "=" not in token]
                parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                instance = Instance(keyword, words[:-1], words[-1], parameters)
                current.instances[keyword] = instance
                current.nets.update(instance.nodes)
            elif keyword[0] in "rclvidbgefh" and len(tokens) >= 3:
                current.nets.update(tokens[1:3])

    def defines(self, cell):
        return cell.lower() in self.subcircuits

    def subcircuit(self, cell):
        try:
            return self.subcircuits[cell.lower()]
        except KeyError:
            raise NodeError(f"no subcircuit {cell} in the netlist") from None

    def node(self, cell, path, schematic=None):
        """Name, inside an instance of cell, of the node that the schematic calls path (xtia.pg,
        xtia.xc1.1).

        A hierarchical netlist keeps the path. In a flat extraction a net x1/n is named x1_n, and
        a kit device's inner node is found through the device of the same kind, terminals and
        size in schematic, the hierarchical netlist that the extraction was matched against.
        """
        parts = path.lower().split(".")
        subcircuit = self.subcircuit(cell)
        if len(parts) == 1:
            if subcircuit.has_net(parts[0]):
                return parts[0]
            raise NodeError(f"no node {path} in {cell}")
        head, rest = parts[0], parts[1:]
        instance = subcircuit.instances.get(head)
        if instance is not None:
            if instance.cell in self.subcircuits:
                return f"{head}." + self.node(instance.cell, ".".join(rest))
            if rest == [KIT_INNER.get(instance.cell)]:
                return path.lower()
            raise NodeError(f"no node {path} in {cell}: {head} is a {instance.cell}")
        flat = "_".join(parts)
        if subcircuit.has_net(flat):
            return flat
        if schematic is not None and parts[-1] == KIT_INNER.get(self._schematic_device(schematic, cell, parts[:-1])[0]):
            return f"{self._flat_device(schematic, cell, parts[:-1])}.{parts[-1]}"
        raise NodeError(f"no node {path} in {cell}, neither as {path} nor as {flat}")

    @staticmethod
    def _schematic_device(schematic, cell, parts):
        """Kind, flat terminals and parameters of the device at parts in the schematic's cell."""
        subcircuit = schematic.subcircuit(cell)
        prefix, mapping = [], {}
        for index, name in enumerate(parts):
            instance = subcircuit.instances.get(name)
            if instance is None:
                raise NodeError(f"no device {'.'.join(parts)} in the schematic of {cell}")
            if index == len(parts) - 1:
                nodes = [mapping.get(node, "_".join(prefix + [node])) if prefix else node
                         for node in instance.nodes]
                return instance.cell, nodes, instance.parameters
            child = schematic.subcircuit(instance.cell)
            outer = [mapping.get(node, "_".join(prefix + [node])) if prefix else node for node in instance.nodes]
            mapping = dict(zip(child.ports, outer))
            prefix.append(name)
            subcircuit = child
        raise NodeError(f"no device path in {cell}")

    def _flat_device(self, schematic, cell, parts):
        kind, nodes, parameters = self._schematic_device(schematic, cell, parts)
        # the extraction may name a plate's sides the other way round
        wanted = plate(parameters)
        found = [instance.name for instance in self.subcircuit(cell).instances.values()
                 if instance.cell == kind and instance.nodes == nodes
                 and all(abs(size / goal - 1) <= SIZE_TOLERANCE for size, goal in zip(plate(instance.parameters), wanted))]
        if len(found) != 1:
            raise NodeError(f"{len(found)} devices in {cell} match {'.'.join(parts)} ({kind} "
                            f"{' '.join(nodes)}, {parameters})")
        return found[0]
