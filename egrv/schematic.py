"""Read device sizes from a hand-written cell schematic."""

import re
from dataclasses import dataclass
from pathlib import Path

# SPICE reads a bare number as metres
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}


class SchematicError(ValueError):
    """A schematic that cannot be read."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple
    devices: dict

    def __getitem__(self, name):
        return self.devices[name]


def _length_um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([un]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read length {text!r}")
    value = round(float(match.group(1)) * SCALE[match.group(2)], 4)
    if value <= 0:
        raise SchematicError(f"{where}: length {text!r} is not positive")
    return value


def _count(params, name, where):
    text = params.get(name, "1")
    if not re.fullmatch(r"\d+", text):
        raise SchematicError(f"{where}: cannot read {name} {text!r}")
    if int(text) < 1:
        raise SchematicError(f"{where}: {name} {text!r} is not positive")
    return int(text)


def read_schematic(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic missing: {path}")
    cell = cell or path.stem
    lines, ports, devices, inside = path.read_text().splitlines(), None, {}, False

    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            missing = [name for name in ("w", "l") if name not in params]
            if missing:
                raise SchematicError(f"{where}: {words[0]} has no {' and no '.join(f'{name}=' for name in missing)}; "
                                     "a device needs four nodes, a model, w and l")
            if len(fields) != 5:
                raise SchematicError(f"{where}: a device needs four nodes, a model, w and l")
            drain, gate, source, bulk, model = fields
            devices[words[0]] = Device(words[0], drain, gate, source, bulk, model,
                                       _length_um(params["w"], where), _length_um(params["l"], where),
                                       _count(params, "ng", where), _count(params, "m", where))
        elif inside:
            raise SchematicError(f"{where}: unexpected line {line.strip()!r}")

    if ports is None:
        raise SchematicError(f"{path}: no .subckt {cell}")
    if not devices:
        raise SchematicError(f"{path}: {cell} has no devices")
    return Schematic(cell, ports, devices)
