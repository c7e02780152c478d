"""Decks that run eg_c2rst_1 again from its extracted netlist, for the tests of its Liberty."""

from pathlib import Path

import pytest

from egrv.char.characterise import CharError, netlist_ports
from egrv.char.run import extract
from egrv.views.specify import SpecifyError, read_library

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELL = "eg_c2rst_1"
LOAD_CELL = "sg13g2_inv_1"
LIBERTIES = {"typ": ROOT / "lib" / "egrv_typ_1p20V_27C.lib", "slow": ROOT / "lib" / "egrv_slow_1p08V_125C.lib"}

# inputs ramp linearly over their 20% to 80% slew divided by 0.6
RAMP_PER_SLEW = 1 / 0.6


def extracted_ports():
    """{cell: port order} of the extracted cell and kit inverter, as signoff extracts them."""
    missing = [cell for cell in (CELL, LOAD_CELL) if not (EXTRACTED / f"{cell}.spice").is_file()]
    try:
        if missing:
            extract(ROOT, missing)
        return {cell: netlist_ports(EXTRACTED / f"{cell}.spice", cell) for cell in (CELL, LOAD_CELL)}
    except CharError as error:
        pytest.fail(f"no extracted netlist: {error}")


def cell_group(path):
    """The cell group of eg_c2rst_1 in a Liberty file."""
    try:
        library = read_library(path)
    except SpecifyError as error:
        pytest.fail(str(error))
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == CELL]
    if len(cells) != 1:
        pytest.fail(f"{path} holds {len(cells)} cells {CELL}")
    return cells[0]


def pin_group(path, name):
    pins = [pin for pin in cell_group(path).get_groups("pin") if str(pin.args[0]).strip('"') == name]
    if len(pins) != 1:
        pytest.fail(f"{path}: {CELL} has {len(pins)} pins {name}")
    return pins[0]


def ramp(start, level_from, level_to, length):
    return [(start, level_from), (start + length, level_to)]


def source(name, node, points):
    flat = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return f"v{name} {node} 0 pwl(0 {points[0][1]:.6g} {flat})"


def instance(tag, nets, ports):
    """A subcircuit line with its nets given by port name."""
    cell = CELL if "RESET_B" in nets else LOAD_CELL
    return f"x{tag} {' '.join(nets[port.upper()] for port in ports[cell])} {cell}"


def header(title, corner, inverters=False):
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f'.include "{EXTRACTED / f"{CELL}.spice"}"']
    if inverters:
        lines.append(f'.include "{EXTRACTED / f"{LOAD_CELL}.spice"}"')
    return lines + [f"vvdd vdd 0 {corner.vdd:g}"]
