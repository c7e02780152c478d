"""Row geometry, island placement and the frame of each drawn cell."""

import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from egrv.cells import CELLS, c2wk
from egrv.cells.common import Row, clear_of_pad, pad_reach, pad_size
from egrv.layout.columns import Island, load_template, snap
from egrv.layout.rules import _spacing, rules
from egrv.schematic import read_schematic

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = load_template()
EDGE = 105  # nm, Activ and GatPoly from the left and right edges


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


# Row and island


def test_row_from_template():
    row = Row()

    assert row.n_top == 1.44
    assert row.p_bottom == 2.06
    assert row.channel == 1.75
    assert row.low_track == 0.48
    assert row.low_line == (0.44, 0.6)
    assert row.n_floor == 0.48
    assert row.margin == 0.11


def test_strips_that_fit():
    row = Row()

    assert row.n_strip(0.74) == (0.7, 1.44)
    assert row.p_strip(1.12) == (2.06, 3.18)
    with pytest.raises(ValueError, match="N strip"):
        row.n_strip(0.80)
    with pytest.raises(ValueError, match="P strip"):
        row.p_strip(1.30)

    # with no wire beneath, the space from an N gate to the VSS tie's pSD limits the strip
    assert row.n_strip_clear(0.96) == (0.48, 1.44)
    with pytest.raises(ValueError, match="VSS tie"):
        row.n_strip_clear(0.97)


@pytest.mark.parametrize("strip, width, count", [("n", 0.74, 2), ("p", 1.12, 3)])
def test_contact_rows(strip, width, count):
    row, r = Row(), rules()
    island = Island(row.margin, {"n": row.n_strip(width if strip == "n" else 0.74),
                                 "p": row.p_strip(width if strip == "p" else 1.12)})
    y0, y1 = island.rows[strip]

    bottoms = {place: island.contact_rows(strip, place) for place in ("low", "centre", "high")}
    for ys in bottoms.values():
        assert len(ys) == count
        assert all(round(upper - lower, 4) == 0.34 for lower, upper in zip(ys, ys[1:]))
        assert ys[0] - y0 >= r.contact_in_activ - 1e-9
        assert y1 - (ys[-1] + r.contact) >= r.contact_in_activ - 1e-9
    assert bottoms["low"][0] < bottoms["centre"][0] < bottoms["high"][0]


def test_contact_rows_without_slack():
    row = Row()
    island = Island(row.margin, {"n": row.n_strip(0.30), "p": row.p_strip(0.30)})

    rows = [island.contact_rows("n", place) for place in ("low", "centre", "high")]
    assert rows == [[1.21]] * 3


def test_pad_size_takes_via1_and_meets_area():
    r = rules()
    half_width, half_height = pad_size()
    width, height = 2 * half_width, 2 * half_height

    assert width * height >= r.metal1_area - 1e-9
    assert width >= r.via1 + 2 * r.via1_side - 1e-9
    assert height >= r.via1 + 2 * r.via1_end - 1e-9
    assert (half_width, half_height) == (0.105, 0.215)


def test_spacing_rule_from_technology():
    assert rules().psd_to_nfet_gate == 0.3
    with pytest.raises(LookupError, match="no spacing rule"):
        _spacing(SimpleNamespace(rules=[]), "gate", "pSD")


def test_clear_of_pad_and_snap():
    r = rules()

    assert round(clear_of_pad(0.13) + 0.13 / 2 - pad_reach(), 4) == r.metal1_space
    assert round(clear_of_pad(0.8) + 0.8 / 2 - pad_reach(), 4) == r.metal1_space
    assert (snap(0.1226), snap(0.122), snap(0.1224)) == (0.125, 0.12, 0.12)


# Frame of the drawn cells


def read_gds(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def polygons(layout, top, name):
    index = layout.layer(*TEMPLATE["layers"][name])
    return list(db.Region(top.begin_shapes_rec(index)).merged().each())


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    name = request.param
    plan, _ = CELLS[name]
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    cell = plan.draw(read_schematic(ROOT / "schematics" / f"{name}.spice"))
    cell.write(path)
    layout, top = read_gds(path, name)
    return layout, top, nm(cell.width)


def test_boundary(drawn):
    layout, top, width = drawn

    (outline,) = polygons(layout, top, "boundary")
    assert outline.is_box()
    assert outline.bbox() == db.Box(0, 0, width, 3780)
    assert width % 480 == 0


def test_rails_ties_and_wells(drawn):
    layout, top, width = drawn
    w, t = width / 1000, TEMPLATE

    # rails
    pins = [polygon.bbox() for polygon in polygons(layout, top, "Metal1_pin")]
    assert box(0, t["rails"]["vss"][0], w, t["rails"]["vss"][1]) in pins
    assert box(0, t["rails"]["vdd"][0], w, t["rails"]["vdd"][1]) in pins
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*t["layers"]["Metal1"])))
    assert metal1.bbox() == box(0, t["rails"]["vss"][0], w, t["rails"]["vdd"][1])

    # tie Activ strips
    activ = [polygon.bbox() for polygon in polygons(layout, top, "Activ")]
    ties = [box(0, t["vss_tie"]["activ"][0], w, t["vss_tie"]["activ"][1]),
            box(0, t["vdd_tie"]["activ"][0], w, t["vdd_tie"]["activ"][1])]
    for tie in ties:
        assert tie in activ
        assert [other for other in activ if other.overlaps(tie) or other.touches(tie)] == [tie]

    # NWell and both pSD bands
    well = t["nwell"]["overhang"]
    assert [polygon.bbox() for polygon in polygons(layout, top, "NWell")] == [
        box(-well, t["nwell"]["bottom"], w + well, t["nwell"]["top"])]
    over = t["implant"]["overhang"]
    assert {polygon.bbox() for polygon in polygons(layout, top, "pSD")} == {
        box(-over, t["vss_tie"]["psd"][0], w + over, t["vss_tie"]["psd"][1]),
        box(-over, t["p_implant"]["bottom"], w + over, t["p_implant"]["top"])}
    assert all(polygon.is_box() for name in ("NWell", "pSD") for polygon in polygons(layout, top, name))


def test_devices_clear_of_edges(drawn):
    layout, top, width = drawn
    t = TEMPLATE
    ties = {box(0, t["vss_tie"]["activ"][0], width / 1000, t["vss_tie"]["activ"][1]),
            box(0, t["vdd_tie"]["activ"][0], width / 1000, t["vdd_tie"]["activ"][1])}

    shapes = [polygon.bbox() for name in ("Activ", "GatPoly") for polygon in polygons(layout, top, name)]
    inner = [shape for shape in shapes if shape not in ties]
    assert inner
    for shape in inner:
        assert shape.left >= EDGE and shape.right <= width - EDGE, shape


def test_shapes_on_grid(drawn):
    layout, top, _ = drawn

    off = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            off += [point for point in shape.polygon.each_point_hull() if point.x % 5 or point.y % 5]
    assert off == []


def test_labels_on_grid(drawn):
    layout, top, _ = drawn
    labels = top.shapes(layout.layer(*TEMPLATE["layers"]["Metal1_label"]))

    off = [(shape.text_string, shape.text_pos) for shape in labels.each()
           if shape.text_pos.x % 5 or shape.text_pos.y % 5]
    assert off == []


def test_labels_on_pin_shapes(drawn):
    layout, top, _ = drawn
    pins = polygons(layout, top, "Metal1_pin")
    labels = top.shapes(layout.layer(*TEMPLATE["layers"]["Metal1_label"]))

    texts = {}
    for shape in labels.each():
        texts[shape.text_string] = shape.text_pos
    plan, _ = CELLS[top.name]
    assert sorted(texts) == sorted(name for name, _, _ in plan.PINS)
    for text, position in texts.items():
        assert any(pin.inside(position) for pin in pins), text


# Sizes come from the schematic


def keeper_poly_widths(schematic_path, tmp_path):
    schematic = read_schematic(schematic_path, "eg_c2wk_1")
    path = c2wk.draw(schematic).write(tmp_path / f"{schematic_path.stem}.gds")
    layout, top = read_gds(path, "eg_c2wk_1")
    index = layout.layer(*TEMPLATE["layers"]["GatPoly"])
    return {shape.bbox().width() for shape in top.shapes(index).each()}


def test_keeper_length_from_schematic(tmp_path):
    source = ROOT / "schematics" / "eg_c2wk_1.spice"
    text = source.read_text()
    changed = tmp_path / "eg_c2wk_1_short.spice"
    drawn = round(read_schematic(source)["XKN"].l * 1000)
    lines = [re.sub(r"l=[0-9.]+u", "l=0.95u", line) if line.startswith(("XKN", "XKP")) else line
             for line in text.splitlines()]
    changed.write_text("\n".join(lines) + "\n")
    assert read_schematic(changed, "eg_c2wk_1")["XKN"].l == 0.95

    assert drawn in keeper_poly_widths(source, tmp_path)
    widths = keeper_poly_widths(changed, tmp_path)
    assert 950 in widths and drawn not in widths
