"""eg_c2rs_1: its schematic, its switch networks, its layout plan and its registration."""

import itertools
from pathlib import Path

import pytest

from egrv.cells import C_ELEMENT, CELLS, c2rs
from egrv.layout.columns import load_template
from egrv.schematic import SchematicError, read_schematic

import plan_cases

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "schematics" / "eg_c2rs_1.spice"
TEMPLATE = load_template()

# sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 side by side
KIT_SITES = 13


def copied(tmp_path, change):
    return plan_cases.copied(tmp_path, "eg_c2rs_1", change)


def drawn(folder, schematic_path=None):
    return plan_cases.drawn(folder, "eg_c2rs_1", schematic_path)


region, gate_widths, with_width = plan_cases.region, plan_cases.gate_widths, plan_cases.with_width


# Schematic


def test_schematic_ports_and_devices():
    schematic = read_schematic(SOURCE)

    assert schematic.ports == ("A", "B", "Y", "VDD", "VSS")
    assert sorted(schematic.devices) == sorted(c2rs.N_STRIP + c2rs.P_STRIP)
    assert {(device.model, device.w, device.l) for device in schematic.devices.values()} == {
        ("sg13_lv_nmos", 0.74, 0.13), ("sg13_lv_pmos", 1.12, 0.13)}


@pytest.mark.parametrize("a, b, y", list(itertools.product((0, 1), repeat=3)))
def test_networks_follow_the_function(a, b, y):
    """S = NAND(A, B) and Q = OAI21(A, B, Y) feed NAND(S, Q), which follows A and B when they agree and else holds."""
    schematic = read_schematic(SOURCE)
    levels = {"A": a, "B": b, "Y": y}
    levels["S"] = plan_cases.driven(schematic, levels, "S")
    levels["Q"] = plan_cases.driven(schematic, levels, "Q")

    assert levels["S"] == 1 - (a & b)
    assert levels["Q"] == 1 - ((a | b) & y)
    assert plan_cases.driven(schematic, levels, "Y") == (a if a == b else y)


def test_plan_gates_match_the_schematic():
    schematic = read_schematic(SOURCE)

    for n_name, p_name, net in c2rs.GATES.values():
        assert schematic[n_name].gate == schematic[p_name].gate == net


# Layout plan


def test_fewer_sites_than_the_kit(tmp_path):
    layout, top = drawn(tmp_path)
    (outline,) = region(layout, top, "boundary").each()
    sites = outline.bbox().width() // round(TEMPLATE["site"]["width"] * 1000)

    assert sites < KIT_SITES
    assert sites == 11


def test_widths_from_schematic(tmp_path):
    assert gate_widths(*drawn(tmp_path)) == sorted([740] * 9 + [1120] * 9)


def test_one_width_changed_on_a_shared_strip_fails(tmp_path):
    path = copied(tmp_path, with_width(1.00, ("XPQA",)))

    with pytest.raises(ValueError, match=r"share one strip.*XPSA 1.12 um.*XPQA 1 um"):
        c2rs.draw(read_schematic(path, "eg_c2rs_1"))


def test_narrower_p_strip_fails(tmp_path):
    """The bands between the wires over the P strip need nearly all of its 1.12 um."""
    path = copied(tmp_path, with_width(1.00, c2rs.P_STRIP))

    with pytest.raises(ValueError, match="p high band of the P strip leaves no room for a contact"):
        c2rs.draw(read_schematic(path, "eg_c2rs_1"))


def test_missing_device_fails(tmp_path):
    path = copied(tmp_path, lambda name, line: None if name == "XNQY" else line)

    with pytest.raises(SchematicError, match="XNQY, which the schematic does not have"):
        c2rs.draw(read_schematic(path, "eg_c2rs_1"))


def test_cell_is_registered():
    plan, table = CELLS["eg_c2rs_1"]

    assert plan is c2rs and table is C_ELEMENT
    assert [name for name, _, _ in plan.PINS] == ["A", "B", "Y", "VDD", "VSS"]
