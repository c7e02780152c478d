"""eg_c2sym_1: its schematic, its layout plan and its registration."""

import re
from pathlib import Path

import pytest

from egrv.cells import C_ELEMENT, CELLS, c2sym
from egrv.char.cells import LOGIC
from egrv.layout.columns import load_template
from egrv.schematic import SchematicError, read_schematic

import plan_cases

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "schematics" / "eg_c2sym_1.spice"
TEMPLATE = load_template()
BRIDGES = ("XNY", "XPY")


def copied(tmp_path, change):
    return plan_cases.copied(tmp_path, "eg_c2sym_1", change)


def with_width(width, names):
    return plan_cases.with_width(width, names)


def drawn(folder, schematic_path=None):
    return plan_cases.drawn(folder, "eg_c2sym_1", schematic_path)


region, gate_widths = plan_cases.region, plan_cases.gate_widths


def ends(device):
    return {device.drain, device.source}


def schematic_widths(path=SOURCE):
    return sorted(round(device.w * 1000) for device in read_schematic(path).devices.values())


# Schematic


def test_schematic_ports_and_devices():
    schematic = read_schematic(SOURCE)

    assert schematic.ports == ("A", "B", "Y", "VDD", "VSS")
    assert len(schematic.devices) == 12
    assert {device.model for device in schematic.devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


@pytest.mark.parametrize("model, rail", [("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")])
def test_chains_in_opposite_order_with_a_bridge(model, rail):
    """From YB, one chain meets A first and the other B first; the bridge, gated by Y, joins their middles."""
    devices = [device for device in read_schematic(SOURCE).devices.values()
               if device.model == model and device.gate in ("A", "B", "Y")]

    tops = {device.gate: (ends(device) - {"YB"}).pop() for device in devices if "YB" in ends(device)}
    assert sorted(tops) == ["A", "B"] and tops["A"] != tops["B"]
    for first, second in (("A", "B"), ("B", "A")):
        (bottom,) = [device for device in devices if ends(device) == {tops[first], rail}]
        assert bottom.gate == second
    (bridge,) = [device for device in devices if device.gate == "Y"]
    assert ends(bridge) == set(tops.values())


def test_each_network_is_no_weaker_than_the_unit_inverter():
    """Two chains of two series devices, against the output inverter of sg13g2_inv_1's size."""
    d = read_schematic(SOURCE).devices
    assert (d["XNO"].w, d["XPO"].w) == (0.74, 1.12)
    for chains, inverter in (((("XNA1", "XNB1"), ("XNB2", "XNA2")), "XNO"),
                             ((("XPA1", "XPB1"), ("XPB2", "XPA2")), "XPO")):
        strength = sum(1 / sum(1 / d[name].w for name in chain) for chain in chains)
        assert strength >= d[inverter].w - 1e-9


# Layout plan


def test_sites_whole(tmp_path):
    layout, top = drawn(tmp_path)
    (outline,) = region(layout, top, "boundary").each()

    assert outline.bbox().width() % round(TEMPLATE["site"]["width"] * 1000) == 0
    assert outline.bbox().height() == round(TEMPLATE["site"]["height"] * 1000)


def test_widths_from_schematic(tmp_path):
    assert gate_widths(*drawn(tmp_path / "source")) == schematic_widths()


@pytest.mark.parametrize("width, names", [
    (0.40, BRIDGES),
    (0.64, ("XNY",)),
    (0.97, ("XPY",)),
    (0.68, c2sym.N_STRIP),
    (1.00, c2sym.P_STRIP),
])
def test_changed_widths_are_drawn(tmp_path, width, names):
    path = copied(tmp_path, with_width(width, names))

    widths = gate_widths(*drawn(tmp_path / "changed", path))
    assert widths == schematic_widths(path)
    assert widths.count(round(width * 1000)) >= len(names)


def test_missing_device_fails(tmp_path):
    path = copied(tmp_path, lambda name, line: None if name == "XNY" else line)

    with pytest.raises(SchematicError, match="XNY, which the schematic does not have"):
        c2sym.draw(read_schematic(path, "eg_c2sym_1"))


def test_missing_strip_device_fails(tmp_path):
    path = copied(tmp_path, lambda name, line: None if name == "XPB2" else line)

    with pytest.raises(SchematicError, match="XPB2, which the schematic does not have"):
        c2sym.draw(read_schematic(path, "eg_c2sym_1"))


def test_missing_width_fails(tmp_path):
    path = copied(tmp_path, lambda name, line: re.sub(r" w=[0-9.]+u", "", line) if name == "XNA2" else line)

    with pytest.raises(SchematicError, match="w and l"):
        c2sym.draw(read_schematic(path, "eg_c2sym_1"))


@pytest.mark.parametrize("name", ["XNA2", "XNO", "XPB1"])
def test_one_grid_step_off_the_strip_width_fails(tmp_path, name):
    """A strip is drawn once for all its devices, so a width one grid step off would go undrawn."""
    width = 0.745 if name.startswith("XN") else 1.115
    path = copied(tmp_path, with_width(width, (name,)))

    with pytest.raises(ValueError, match="need one width.*" + re.escape(f"{name} {width:g} um")):
        c2sym.draw(read_schematic(path, "eg_c2sym_1"))


def test_unequal_gate_lengths_fail(tmp_path):
    path = copied(tmp_path, lambda name, line: line.replace("l=0.13u", "l=0.15u") if name == "XPA1" else line)

    with pytest.raises(ValueError, match="XNA1 and XPA1 share a gate column"):
        c2sym.draw(read_schematic(path, "eg_c2sym_1"))


@pytest.mark.parametrize("width, names, message", [
    (0.29, BRIDGES, "dog-bone"),
    (0.65, ("XNY",), "Metal1 space of the Y line"),
    (0.98, ("XPY",), "no room for Y"),
    (0.67, c2sym.N_STRIP, "no room for contacts"),
    (0.59, c2sym.P_STRIP, "no room for contacts"),
])
def test_widths_just_past_the_plan_fail(tmp_path, width, names, message):
    path = copied(tmp_path, with_width(width, names))

    with pytest.raises(ValueError, match=message):
        c2sym.draw(read_schematic(path, "eg_c2sym_1"))


# Registration


def test_cell_is_registered():
    plan, table = CELLS["eg_c2sym_1"]

    assert plan is c2sym and table is C_ELEMENT
    assert [name for name, _, _ in plan.PINS] == ["A", "B", "Y", "VDD", "VSS"]
    assert LOGIC["eg_c2sym_1"].footprint == "eg_c2sym"
    assert all(other.footprint != "eg_c2sym" for name, other in LOGIC.items() if name != "eg_c2sym_1")
