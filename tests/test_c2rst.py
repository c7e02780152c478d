"""eg_c2rst_1: its schematic, its layout plan and its Verilog function."""

import itertools
import re
from pathlib import Path

import klayout.db as db
import pytest

from egrv.cells import CELLS, C_ELEMENT_RESET, c2rst
from egrv.layout.columns import load_template
from egrv.schematic import SchematicError, read_schematic
from egrv.views.verilog import level_outputs

import plan_cases

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "schematics" / "eg_c2rst_1.spice"
TEMPLATE = load_template()
FOOTER = ("XNR1", "XNR2", "XNR3")


def copied(tmp_path, change):
    return plan_cases.copied(tmp_path, "eg_c2rst_1", change)


def with_width(width, names=FOOTER):
    return plan_cases.with_width(width, names)


def drawn(folder, schematic_path=None):
    return plan_cases.drawn(folder, "eg_c2rst_1", schematic_path)


region, gate_widths = plan_cases.region, plan_cases.gate_widths


# Schematic


def test_schematic_ports_and_devices():
    schematic = read_schematic(SOURCE)

    assert schematic.ports == ("A", "B", "RESET_B", "Y", "VDD", "VSS")
    assert len(schematic.devices) == 20
    assert {device.model for device in schematic.devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_footer_under_every_n_path():
    """Only the footer fingers and the output inverter's N device touch VSS."""
    schematic = read_schematic(SOURCE)
    nmos = [device for device in schematic.devices.values() if device.model == "sg13_lv_nmos"]

    on_vss = sorted(device.name for device in nmos if "VSS" in (device.drain, device.source))
    assert on_vss == sorted([*FOOTER, "XNO"])
    for name in FOOTER:
        device = schematic[name]
        assert (device.gate, {device.drain, device.source}) == ("RESET_B", {"nf", "VSS"})
    assert (schematic["XPR"].drain, schematic["XPR"].gate, schematic["XPR"].source) == ("YB", "RESET_B", "VDD")


# Layout plan


def test_sites_whole(tmp_path):
    layout, top = drawn(tmp_path)
    (outline,) = region(layout, top, "boundary").each()

    assert outline.bbox().width() % round(TEMPLATE["site"]["width"] * 1000) == 0
    assert outline.bbox().height() == round(TEMPLATE["site"]["height"] * 1000)


def test_footer_width_from_schematic(tmp_path):
    widths = gate_widths(*drawn(tmp_path / "source"))
    assert widths.count(960) == 3

    changed = gate_widths(*drawn(tmp_path / "changed", copied(tmp_path, with_width(0.80))))
    assert changed.count(800) == 3 and 960 not in changed
    assert changed == sorted(800 if width == 960 else width for width in widths)


def test_footer_strip_steps_down(tmp_path):
    """The N strip reaches below the chains' 0.70 um only under the footer, down to 0.48 um."""
    layout, top = drawn(tmp_path)
    width = top.bbox().width()
    below = (region(layout, top, "Activ") & db.Region(db.Box(0, 300, width, 700))).merged()
    footer = [gate.bbox() for gate in (region(layout, top, "GatPoly") & region(layout, top, "Activ")).each()
              if gate.bbox().height() == 960]

    (step,) = [polygon.bbox() for polygon in below.each()]
    assert (step.bottom, step.top) == (480, 700)
    assert len(footer) == 3
    assert all(step.left < gate.left and gate.right < step.right for gate in footer)


def test_reset_pull_up_width_from_schematic(tmp_path):
    widths = gate_widths(*drawn(tmp_path / "source"))
    changed = gate_widths(*drawn(tmp_path / "changed", copied(tmp_path, with_width(0.30, ("XPR",)))))

    assert 300 in changed and 300 not in widths
    assert changed.count(500) == widths.count(500) - 1


def test_missing_device_fails(tmp_path):
    path = copied(tmp_path, lambda name, line: None if name == "XPR" else line)

    with pytest.raises(SchematicError, match="XPR, which the schematic does not have"):
        c2rst.draw(read_schematic(path, "eg_c2rst_1"))


def test_unequal_footer_fingers_fail(tmp_path):
    path = copied(tmp_path, with_width(0.90, ("XNR2",)))

    with pytest.raises(ValueError, match="need one width"):
        c2rst.draw(read_schematic(path, "eg_c2rst_1"))


@pytest.mark.parametrize("width, message", [(0.70, "at least as wide as the chains"), (0.97, "VSS tie")])
def test_footer_width_limits(tmp_path, width, message):
    path = copied(tmp_path, with_width(width))

    with pytest.raises(ValueError, match=message):
        c2rst.draw(read_schematic(path, "eg_c2rst_1"))


@pytest.mark.parametrize("width", [0.74, 0.96])
def test_footer_width_at_limits_draws(tmp_path, width):
    widths = gate_widths(*drawn(tmp_path / "drawn", copied(tmp_path, with_width(width))))

    assert widths.count(round(width * 1000)) >= 3


# Verilog function


def c_element_with_reset(a, b, reset_b, state):
    if reset_b == "0":
        return "0"
    if a == b and a in "01":
        return a
    return state


def test_udp_resets_every_row():
    outputs = level_outputs(C_ELEMENT_RESET.rows, 3)

    assert C_ELEMENT_RESET.inputs == ("A", "B", "RESET_B")
    low = [row for row in C_ELEMENT_RESET.rows if row[2] == "0"]
    assert len(low) == 27 and all(row[-1] == "0" for row in low)
    for a, b, state in itertools.product("01x", repeat=3):
        assert outputs[(a, b, "0", state)] == "0"


def test_udp_is_a_c_element_while_reset_is_high():
    outputs = level_outputs(C_ELEMENT_RESET.rows, 3)

    for a, b, state in itertools.product("01", repeat=3):
        assert outputs[(a, b, "1", state)] == c_element_with_reset(a, b, "1", state)


def test_udp_unknown_reset_decides_only_a_zero():
    outputs = level_outputs(C_ELEMENT_RESET.rows, 3)

    assert outputs[("0", "0", "x", "1")] == "0"
    assert ("1", "1", "x", "0") not in outputs
    assert ("0", "1", "x", "1") not in outputs


def test_cell_is_registered():
    plan, table = CELLS["eg_c2rst_1"]

    assert plan is c2rst and table is C_ELEMENT_RESET
    assert [name for name, _, _ in plan.PINS] == ["A", "B", "RESET_B", "Y", "VDD", "VSS"]
