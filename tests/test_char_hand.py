"""Hand estimates from the extracted netlists against the typ Liberty: pin capacitance and internal energy."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from egrv.char.cells import LOGIC
from egrv.char.plan import plan_cell
from hand import Device, drawn_gate, junction, model_gate, number

# A band that a factor of two either way falls outside
LOW, HIGH = 0.65, 1.5

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "lib" / "egrv_typ_1p20V_27C.lib"
EXTRACTED = ROOT / "build" / "extracted"
SUPPLIES = ("VDD", "VSS")
CELLS = tuple(LOGIC)
PINS = [(cell, pin) for cell in CELLS for pin in LOGIC[cell].function.inputs]


def both_edges(cell):
    """Inputs from which Y has both a rise and a fall group; only these give a rise-plus-fall energy."""
    plan = plan_cell(cell, LOGIC[cell].function, LOGIC[cell].asynchronous)
    edges = {}
    for group in plan.timing:
        edges.setdefault(group.related, set()).update(group.ways)
    return [pin for pin in LOGIC[cell].function.inputs if edges.get(pin) == {0, 1}]


ENERGY_PINS = [(cell, pin) for cell in CELLS for pin in both_edges(cell)]

# The load's own energy must stay out of the table: growth with load below this share of C V squared.
GROWTH = 0.3


def needed(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make lib first")
    return path


# Extracted netlist

def read_netlist(cell):
    """Devices and wiring capacitors of an extracted netlist; any other line fails."""
    path = needed(EXTRACTED / f"{cell}.spice")
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0] in "Xx" and len(words) > 6:
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(words[5])
            pairs = [word.split("=", 1) for word in words[6:]]
            if kind is None or any(len(pair) != 2 for pair in pairs):
                pytest.fail(f"{path}: unparsed device line: {line}")
            parameters = {name: number(value) for name, value in pairs}
            if any(name not in parameters for name in ("w", "l", "ad", "as", "pd", "ps")):
                pytest.fail(f"{path}: device line without its size: {line}")
            devices.append(Device(words[1], words[2], words[3], kind, parameters))
        elif words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            pytest.fail(f"{path}: unparsed line: {line}")
    if not devices:
        pytest.fail(f"{path}: no devices")
    return devices, capacitors


def wiring(capacitors, net):
    return sum(value for first, second, value in capacitors if net in (first, second) and first != second)


# Liberty

@pytest.fixture(scope="module")
def library():
    try:
        return parse_liberty(needed(LIBERTY).read_text())
    except Exception as error:  # the parser raises its own exception types
        pytest.fail(f"cannot read {LIBERTY}: {error}")


def text(value):
    return str(value).strip('"')


def cell_group(library, cell):
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(groups) != 1:
        pytest.fail(f"{LIBERTY} has {len(groups)} cells named {cell}")
    return groups[0]


def pin_group(cell, pin):
    groups = [group for group in cell.get_groups("pin") if text(group.args[0]) == pin]
    if len(groups) != 1:
        pytest.fail(f"{cell.args[0]} has {len(groups)} pins named {pin}")
    return groups[0]


def table(group, name):
    tables = group.get_groups(name)
    if len(tables) != 1:
        pytest.fail(f"an internal_power group has {len(tables)} {name} tables")
    values = np.array(tables[0].get_array("values"), dtype=float)
    loads = np.array(tables[0].get_array("index_2"), dtype=float).ravel()
    if values.ndim != 2 or values.shape[1] != loads.size:
        pytest.fail(f"a {name} table is {values.shape} against {loads.size} loads")
    return values, loads


# Pin capacitance

def pin_ratio(library, cell, pin, gate):
    devices, capacitors = read_netlist(cell)
    gates = sum(gate(device) for device in devices if device.gate == pin)
    wires = wiring(capacitors, pin)
    written = float(pin_group(cell_group(library, cell), pin)["capacitance"]) * 1e-12
    ratio = written / (gates + wires)
    print(f"{cell} {pin} ({gate.__name__}): gates {gates * 1e15:.2f} fF, wiring {wires * 1e15:.2f} fF, "
          f"Liberty {written * 1e15:.2f} fF, ratio {ratio:.2f}")
    return ratio


@pytest.mark.xfail(strict=False, reason="drawn W*L*Cox overstates the switched gate charge of this kit about "
                                        "twice, as PSP's CV channel is much shorter than drawn, so the Liberty "
                                        "capacitance falls below the band")
@pytest.mark.parametrize("cell, pin", PINS)
def test_pin_capacitance_against_drawn_gates(library, cell, pin):
    assert LOW <= pin_ratio(library, cell, pin, drawn_gate) <= HIGH


@pytest.mark.parametrize("cell, pin", PINS)
def test_pin_capacitance_against_model_gates(library, cell, pin):
    assert LOW <= pin_ratio(library, cell, pin, model_gate) <= HIGH


# Internal energy (design review R8)

def internal_capacitance(cell, vdd):
    """{part: F} over every net but the inputs and supplies, the output's own capacitance included."""
    devices, capacitors = read_netlist(cell)
    outside = {*LOGIC[cell].function.inputs, *SUPPLIES}
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    nets |= {net for first, second, _ in capacitors for net in (first, second)}
    parts = {"wiring": 0.0, "junction": 0.0, "gate": 0.0}
    for net in sorted(nets - outside):
        parts["wiring"] += wiring(capacitors, net)
        for device in devices:
            parts["junction"] += sum(junction(device, side, vdd) for side, terminal in (("d", device.drain), ("s", device.source))
                                     if terminal == net)
            if device.gate == net:
                parts["gate"] += drawn_gate(device)
    return parts


def switching_energy(library, cell, pin):
    """Rise plus fall internal energy of Y from `pin` at the quickest slew and lightest load (J)."""
    output = pin_group(cell_group(library, cell), LOGIC[cell].function.output)
    groups = [group for group in output.get_groups("internal_power") if text(group["related_pin"]) == pin]
    energy = 0.0
    for name in ("rise_power", "fall_power"):
        holding = [group for group in groups if group.get_groups(name)]
        if len(holding) != 1:
            pytest.fail(f"{cell} Y has {len(holding)} {name} groups related to {pin}")
        values, _ = table(holding[0], name)
        energy += values[0, 0] * 1e-12
    return energy


@pytest.mark.parametrize("cell, pin", ENERGY_PINS)
def test_internal_energy_against_node_capacitance(library, cell, pin):
    vdd = float(library["nom_voltage"])
    parts = internal_capacitance(cell, vdd)
    estimate = sum(parts.values()) * vdd ** 2
    written = switching_energy(library, cell, pin)

    ratio = written / estimate
    print(f"{cell} from {pin}: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in parts.items())
          + f", C V^2 {estimate * 1e15:.2f} fJ, Liberty rise plus fall {written * 1e15:.2f} fJ, ratio {ratio:.2f}")
    assert LOW <= ratio <= HIGH


def test_energy_grows_with_load_by_less_than_its_share(library):
    vdd = float(library["nom_voltage"])
    checked = 0
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        if name not in LOGIC:
            pytest.fail(f"{LIBERTY} holds {name}, whose logic egrv char does not know")
        output = pin_group(cell, LOGIC[name].function.output)
        for group in output.get_groups("internal_power"):
            for edge in ("rise_power", "fall_power"):
                if not group.get_groups(edge):
                    continue
                values, loads = table(group, edge)
                added = (loads[-1] - loads[0]) * vdd ** 2
                share = float(np.max(values[:, -1] - values[:, 0])) / added
                print(f"{name} Y {edge} from {text(group['related_pin'])} when {text(group.get('when', '1'))}: "
                      f"grows by {share:.3f} of the added C V^2")
                assert share < GROWTH, (name, edge, text(group["related_pin"]))
                checked += 1
    assert checked >= 2 * len(CELLS)
