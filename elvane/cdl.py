"""Reads the devices of a cell from its CDL schematic."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def size(self, key):
        """A length parameter in micrometres."""
        if key not in self.params:
            raise SchematicError(f"{self.name}: no parameter {key}")
        return to_microns(self.params[key], f"{self.name} {key}")


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict

    def device(self, name):
        if name not in self.devices:
            raise SchematicError(f"{self.name}: no device {name}")
        return self.devices[name]


_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def to_microns(text, what="value"):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{what}: cannot read length {text!r}")
    number, suffix = match.groups()
    if suffix == "":
        # a bare number is metres in SPICE
        return float(number) * 1e6
    return float(number) * _SCALE[suffix]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise SchematicError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def parse(text):
    """Every subcircuit in a CDL text, by name."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{current.name}: .SUBCKT inside a subcircuit")
            if len(words) < 2:
                raise SchematicError(".SUBCKT without a name")
            current = Subcircuit(words[1], words[2:], {})
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(".ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            raise SchematicError(f"statement outside a subcircuit: {line}")
        elif keyword[0] in "xrdcm":
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    if not key or not value:
                        raise SchematicError(f"cannot read parameter {word!r} in: {line}")
                    params[key.lower()] = value
            if len(positional) < 2:
                raise SchematicError(f"device without nodes and model: {line}")
            device = Device(words[0], positional[:-1], positional[-1], params)
            if device.name in current.devices:
                raise SchematicError(f"{current.name}: device {device.name} twice")
            current.devices[device.name] = device
        else:
            raise SchematicError(f"cannot read line: {line}")
    if current is not None:
        raise SchematicError(f"{current.name}: no .ENDS")
    return subcircuits


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} is missing")
    subcircuits = parse(path.read_text())
    if cell not in subcircuits:
        raise SchematicError(f"{path} has no subcircuit {cell}")
    return subcircuits[cell]
