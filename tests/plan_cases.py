"""Shared steps of the cell plan tests: schematic copies, drawn layouts and their gates."""

import re
from pathlib import Path

import klayout.db as db

from egrv.cells import CELLS
from egrv.layout.columns import load_template
from egrv.schematic import read_schematic

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = load_template()


def source(cell):
    return ROOT / "schematics" / f"{cell}.spice"


def copied(tmp_path, cell, change):
    """The cell's schematic with each device line passed through change(name, line); None drops it."""
    lines = []
    for line in source(cell).read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.startswith("X"):
            line = change(name, line)
            if line is None:
                continue
        lines.append(line)
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def with_width(width, names):
    return lambda name, line: re.sub(r"w=[0-9.]+u", f"w={width}u", line) if name in names else line


def drawn(folder, cell, schematic_path=None):
    """(layout, top cell) of the cell drawn from its schematic, or from a copy of it."""
    plan, _ = CELLS[cell]
    folder.mkdir(parents=True, exist_ok=True)
    path = plan.draw(read_schematic(schematic_path or source(cell), cell)).write(folder / f"{cell}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*TEMPLATE["layers"][name]))).merged()


def gate_widths(layout, top):
    """Width of every drawn gate in nm: the height of GatPoly over Activ, as all gates are vertical."""
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    return sorted(gate.bbox().height() for gate in gates.each())


# Switch-level view of a schematic

def reaches(devices, levels, node, rail, conducting):
    """Whether node reaches rail through the devices whose gate level turns them on."""
    found, todo = {node}, [node]
    while todo:
        here = todo.pop()
        if here in ("VDD", "VSS"):
            continue
        for device in devices:
            if here in (device.drain, device.source) and conducting(levels[device.gate]):
                there = device.source if here == device.drain else device.drain
                if there not in found:
                    found.add(there)
                    todo.append(there)
    return rail in found


def driven(schematic, levels, node):
    """Level that the networks drive on node, which exactly one of them must pull."""
    devices = schematic.devices.values()
    n = [device for device in devices if device.model == "sg13_lv_nmos"]
    p = [device for device in devices if device.model == "sg13_lv_pmos"]
    down = reaches(n, levels, node, "VSS", lambda level: level == 1)
    up = reaches(p, levels, node, "VDD", lambda level: level == 0)
    assert down != up, (node, levels)
    return int(up)
