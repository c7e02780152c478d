"""Metal2 that a Via1 joins to a pin goes into that pin's LEF port."""

from pathlib import Path

import klayout.db as db
import pytest

from egrv.cells import c2, c2rst, c2wk, c3
from egrv.schematic import read_schematic
from egrv.views.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]
PINS = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

# Test cell drawing in um
BOUNDARY = (0, 0, 2.88, 3.78)
VSS_RAIL = (0, -0.22, 2.88, 0.22)
VDD_RAIL = (0, 3.56, 2.88, 4.0)
A_METAL = (0.3, 1.5, 0.62, 1.85)
Y_METAL = (2.3, 1.5, 2.56, 2.0)
A_VIA = (0.37, 1.58, 0.56, 1.77)
Y_VIA = (2.33, 1.66, 2.52, 1.85)
A_WIRE = (0.32, 1.55, 1.6, 1.8)
SHORT_WIRE = (0.32, 1.55, 2.54, 1.8)
STRAY = (0.8, 2.6, 2.0, 2.86)
LABELS = {"A": (0.46, 1.675), "Y": (2.43, 1.75), "VDD": (1.44, 3.78), "VSS": (1.44, 0.0)}


def write_gds(path, metal2, vias):
    shapes = {
        (189, 4): [BOUNDARY],
        (8, 0): [VSS_RAIL, VDD_RAIL, A_METAL, Y_METAL],
        (8, 2): [VSS_RAIL, VDD_RAIL, A_METAL, Y_METAL],
        (10, 0): metal2,
        (19, 0): vias,
    }
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("eg_test_1")
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for text, (x, y) in LABELS.items():
        top.shapes(layout.layer(8, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def sections(text):
    """Regions of each PIN's and the OBS's layers, keyed by (owner, layer)."""
    found, owner, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            found.setdefault((owner, layer), db.Region()).insert(box)
    return {key: region.merged() for key, region in found.items()}


def region(*boxes):
    return db.Region([db.Box(*(round(value * 1000) for value in box)) for box in boxes]).merged()


def same(first, second):
    return (first ^ second).is_empty()


def lef_of(tmp_path, metal2, vias, cell="eg_test_1", pins=PINS, gds=None):
    gds = gds or write_gds(tmp_path / "eg_test_1.gds", metal2, vias)
    return sections(write_lef(gds, cell, pins, tmp_path / f"{cell}.lef").read_text())


def test_joined_metal2_in_pin_port(tmp_path):
    found = lef_of(tmp_path, [A_WIRE], [A_VIA])

    assert same(found[("A", "Metal2")], region(A_WIRE))
    assert same(found[("A", "Metal1")], region(A_METAL))
    assert ("OBS", "Metal2") not in found
    assert not any(layer == "Metal2" for owner, layer in found if owner != "A")


def test_loose_metal2_stays_in_obstruction(tmp_path):
    found = lef_of(tmp_path, [A_WIRE, STRAY], [A_VIA])

    assert same(found[("A", "Metal2")], region(A_WIRE))
    assert same(found[("OBS", "Metal2")], region(STRAY))


def test_metal2_without_via_stays_in_obstruction(tmp_path):
    found = lef_of(tmp_path, [A_WIRE], [])

    assert ("A", "Metal2") not in found
    assert same(found[("OBS", "Metal2")], region(A_WIRE))


def test_metal2_joining_two_pins(tmp_path):
    gds = write_gds(tmp_path / "eg_test_1.gds", [SHORT_WIRE], [A_VIA, Y_VIA])

    with pytest.raises(ValueError, match="shorted on Metal2"):
        write_lef(gds, "eg_test_1", PINS, tmp_path / "eg_test_1.lef")


# The drawn cells


def drawn_lef(tmp_path, name, plan):
    gds = plan.draw(read_schematic(ROOT / "schematics" / f"{name}.spice")).write(tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(gds))
    metal2 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0))).merged()
    return lef_of(tmp_path, None, None, name, plan.PINS, gds), metal2


def test_c2_inputs_carry_metal2(tmp_path):
    found, metal2 = drawn_lef(tmp_path, "eg_c2_1", c2)

    assert ("A", "Metal2") in found and ("B", "Metal2") in found
    assert same(found[("A", "Metal2")] + found[("B", "Metal2")], metal2)
    assert not any(layer == "Metal2" for owner, layer in found if owner not in ("A", "B"))


def test_c2wk_has_no_metal2(tmp_path):
    found, metal2 = drawn_lef(tmp_path, "eg_c2wk_1", c2wk)

    assert metal2.is_empty()
    assert not any(layer == "Metal2" for _, layer in found)


def test_c2rst_footer_node_in_obstruction(tmp_path):
    found, metal2 = drawn_lef(tmp_path, "eg_c2rst_1", c2rst)

    assert ("A", "Metal2") in found and ("B", "Metal2") in found
    assert ("RESET_B", "Metal2") not in found
    assert len(list(found[("OBS", "Metal2")].each())) == 1
    assert same(found[("A", "Metal2")] + found[("B", "Metal2")] + found[("OBS", "Metal2")], metal2)


def test_c3_metal2_belongs_to_a_and_c(tmp_path):
    found, metal2 = drawn_lef(tmp_path, "eg_c3_1", c3)

    assert same(found[("A", "Metal2")] + found[("C", "Metal2")], metal2)
    assert not any(layer == "Metal2" for owner, layer in found if owner not in ("A", "C"))
