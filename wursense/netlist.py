"""SPICE subcircuits read, flattened to devices and matched by terminal nets."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")

# kit devices are called as subcircuits, each holding one element named after it
PRIMITIVE_PREFIX = "sky130_fd_pr__"

GROUND_NETS = {"0", "GND", "GND!"}


class NetlistError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an optional scale suffix, or None for an expression."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    ref: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """A transistor of a flattened cell, with nets named from the top cell."""
    path: tuple
    ref: str
    nets: tuple
    params: dict
    called: bool

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def bulk(self):
        return self.nets[3]

    @property
    def polarity(self):
        if "nfet" in self.ref or "nmos" in self.ref:
            return "n"
        if "pfet" in self.ref or "pmos" in self.ref:
            return "p"
        return "?"

    def channel(self):
        return frozenset((self.drain, self.source))

    def spice_name(self, top_instance):
        """The flattened ngspice name, as used in @name[param]."""
        parts = [top_instance.lower(), *self.path]
        if self.called:
            parts.append("m" + self.ref)
        return "m." + ".".join(parts)

    def size(self):
        values = []
        for key, default in (("w", None), ("l", None), ("nf", 1.0), ("m", 1.0), ("mult", 1.0)):
            text = self.params.get(key)
            if text is None:
                if default is None:
                    raise NetlistError(f"device {'.'.join(self.path)} has no {key}")
                values.append(f"{default:.6g}")
                continue
            value = parse_value(text)
            values.append(f"{value:.6g}" if value is not None else text.lower())
        return tuple(values)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def split_params(tokens):
    words, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(token)
    return words, params


def read_subcircuits(text, origin="netlist"):
    """Every .subckt of a SPICE text, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{origin}: .subckt {tokens[1]} inside {current.name}")
            words, _ = split_params(token for token in tokens[1:] if token.lower() != "params:")
            if not words:
                raise NetlistError(f"{origin}: .subckt with no name")
            current = Subcircuit(words[0].lower(), [port.upper() for port in words[1:]])
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{origin}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is None or card.startswith("."):
            continue
        elif card[0] == "x":
            words, params = split_params(tokens[1:])
            if len(words) < 2:
                raise NetlistError(f"{origin}: instance {tokens[0]} has no subcircuit")
            current.instances.append(Instance(tokens[0].lower(), [n.upper() for n in words[:-1]],
                                              words[-1].lower(), params))
        elif card[0] == "m":
            words, params = split_params(tokens[1:])
            if len(words) != 5:
                raise NetlistError(f"{origin}: transistor {tokens[0]} needs four nets and a model")
            current.instances.append(Instance(tokens[0].lower(), [n.upper() for n in words[:4]],
                                              words[4].lower(), params))
    if current is not None:
        raise NetlistError(f"{origin}: .subckt {current.name} has no .ends")
    return subcircuits


def capacitors(text, name):
    """(name, node, node, value) of every capacitor of one .subckt, value as written."""
    found, inside = [], False
    for line in logical_lines(text):
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == name.lower()
        elif card == ".ends":
            inside = False
        elif inside and card[0] == "c":
            if len(tokens) < 4:
                raise NetlistError(f"capacitor {tokens[0]} of {name} needs two nodes and a value")
            found.append((tokens[0].upper(), tokens[1].upper(), tokens[2].upper(), " ".join(tokens[3:])))
    return found


def subcircuit_text(text, name):
    """The lines of one .subckt of a library file, such as a cell of the kit."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise NetlistError(f"subcircuit {name} is not in the library")


def read_files(paths):
    library = {}
    for path in paths:
        library.update(read_subcircuits(Path(path).read_text(), str(path)))
    return library


def canonical_net(name):
    """Hierarchy separators as underscores, so XSA0.SAOUTB and XSA0_SAOUTB agree."""
    return re.sub(r"[./:|]", "_", name.upper())


def flatten(library, top):
    """The transistors of cell top, each net named by a port of top or its path below it."""
    if top.lower() not in library:
        raise NetlistError(f"subcircuit {top} is not defined")
    devices = []

    def walk(cell, path, netmap, stack):
        if cell.name in stack:
            raise NetlistError(f"subcircuit {cell.name} instantiates itself")

        def net(local):
            if local in GROUND_NETS:
                return "0"
            if local in netmap:
                return netmap[local]
            return canonical_net("_".join([*path, local]))

        for instance in cell.instances:
            nets = [net(node) for node in instance.nodes]
            child = library.get(instance.ref)
            if instance.name[0] == "x" and child is not None:
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{'.'.join([*path, instance.name])}: {len(nets)} nets "
                                       f"for the {len(child.ports)} ports of {child.name}")
                walk(child, [*path, instance.name.upper()], dict(zip(child.ports, nets)),
                     stack | {cell.name})
                continue
            if instance.name[0] == "x" and not instance.ref.startswith(PRIMITIVE_PREFIX):
                raise NetlistError(f"subcircuit {instance.ref} of {'.'.join([*path, instance.name])} "
                                   "is not defined")
            if len(nets) != 4 or (instance.name[0] == "x" and "fet" not in instance.ref):
                continue
            devices.append(Device(tuple(p.lower() for p in path) + (instance.name,), instance.ref,
                                  tuple(nets), instance.params, instance.name[0] == "x"))

    cell = library[top.lower()]
    walk(cell, [], {port: port for port in cell.ports}, frozenset())
    return devices


def twin_key(device):
    return (device.ref, device.gate, device.channel(), device.bulk, device.size())


def match_twins(reference, other):
    """Pairs of devices with equal model, size and terminal nets, drain and source either way.

    Parallel fingers share a key and are paired in netlist order. Returns the pairs and the
    devices of each side that found no twin.
    """
    groups = {}
    for device in reference:
        groups.setdefault(twin_key(device), []).append(device)
    pairs, other_only = [], []
    for device in other:
        candidates = groups.get(twin_key(device))
        if candidates:
            pairs.append((candidates.pop(0), device))
        else:
            other_only.append(device)
    reference_only = [device for group in groups.values() for device in group]
    return pairs, reference_only, other_only


def gate_of_driver(devices, output):
    """The one net that gates the transistors driving output."""
    gates = {device.gate for device in devices if output in device.channel()}
    if len(gates) != 1:
        raise NetlistError(f"net {output} is driven from gates {sorted(gates) or 'none'}, not one net")
    return gates.pop()


def fingers(devices, polarity, drain, gate):
    """Transistors of one polarity with drain (or source) on drain and gate on gate."""
    return [device for device in devices
            if device.polarity == polarity and device.gate == gate and drain in device.channel()]
