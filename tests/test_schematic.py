"""Reading device sizes from the hand-written schematics."""

from pathlib import Path

import pytest

from egrv.schematic import SchematicError, read_schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "schematic"


@pytest.mark.parametrize("cell, count", [("eg_c2wk_1", 12), ("eg_c2_1", 16)])
def test_real_schematics(cell, count):
    schematic = read_schematic(ROOT / "schematics" / f"{cell}.spice")

    assert schematic.cell == cell
    assert schematic.ports == ("A", "B", "Y", "VDD", "VSS")
    assert len(schematic.devices) == count
    for device in schematic.devices.values():
        assert device.w > 0 and device.l > 0, device.name
        assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos")


def test_keeper_sizes_of_c2wk():
    schematic = read_schematic(ROOT / "schematics" / "eg_c2wk_1.spice")

    assert (schematic["XKN"].w, schematic["XKN"].l) == (schematic["XKP"].w, schematic["XKP"].l)
    assert (schematic["XKN"].drain, schematic["XKN"].gate, schematic["XKN"].source) == ("YB", "Y", "VSS")
    assert (schematic["XNB1"].drain, schematic["XNB1"].gate, schematic["XNB1"].source,
            schematic["XNB1"].bulk) == ("n1", "B", "VSS", "VSS")


def test_lengths_in_microns_and_nanometres():
    schematic = read_schematic(CASES / "eg_units_1.spice")

    assert schematic.ports == ("A", "Y", "VDD", "VSS")
    assert (schematic["XN1"].w, schematic["XN1"].l) == (0.74, 0.13)
    assert (schematic["XN2"].w, schematic["XN2"].l) == (0.74, 0.13)


def test_plain_lengths_are_metres():
    schematic = read_schematic(CASES / "eg_units_1.spice")

    assert (schematic["XP1"].w, schematic["XP1"].l) == (1.12, 0.13)


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="missing"):
        read_schematic(tmp_path / "eg_none_1.spice")


def test_other_cell_name():
    with pytest.raises(SchematicError, match="no .subckt"):
        read_schematic(CASES / "eg_units_1.spice", "eg_other_1")


@pytest.mark.parametrize("cell, message", [
    ("eg_bare_1", "no .subckt"),
    ("eg_no_length_1", "w and l"),
    ("eg_no_width_1", "w and l"),
    ("eg_garbled_1", "cannot read length 'abc'"),
    ("eg_few_nodes_1", "four nodes"),
])
def test_garbled_schematics(cell, message):
    with pytest.raises(SchematicError, match=message):
        read_schematic(CASES / f"{cell}.spice")


def test_zero_length_fails(tmp_path):
    path = tmp_path / "eg_zero_1.spice"
    path.write_text(".subckt eg_zero_1 A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0 l=0.13u\n.ends\n")

    with pytest.raises(SchematicError):
        read_schematic(path)
