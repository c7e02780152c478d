"""eg_c2wk_2: its schematic and its layout plan."""

import re

import klayout.db as db
import pytest

from egrv.cells import C_ELEMENT, CELLS, c2wk2
from egrv.layout.columns import load_template
from egrv.layout.rules import rules
from egrv.schematic import read_schematic

import plan_cases

SOURCE = plan_cases.source("eg_c2wk_2")
TEMPLATE = load_template()
SITE = round(TEMPLATE["site"]["width"] * 1000)

region = plan_cases.region


def with_keeper(width, length):
    def change(name, line):
        if name in c2wk2.KEEPER:
            line = re.sub(r"w=[0-9.]+u", f"w={width}u", line)
            line = re.sub(r"l=[0-9.]+u", f"l={length}u", line)
        return line

    return change


def drawn(folder, change=None):
    path = plan_cases.copied(folder, "eg_c2wk_2", change) if change else None
    return plan_cases.drawn(folder, "eg_c2wk_2", path)


def gates(layout, top):
    return [gate.bbox() for gate in (region(layout, top, "GatPoly") & region(layout, top, "Activ")).each()]


# Schematic


def test_schematic_ports_and_devices():
    schematic = read_schematic(SOURCE)

    assert schematic.ports == ("A", "B", "Y", "VDD", "VSS")
    assert len(schematic.devices) == 14
    assert {device.model for device in schematic.devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}

    for n_name, p_name in c2wk2.FINGERS:
        n_device, p_device = schematic[n_name], schematic[p_name]
        assert (n_device.gate, {n_device.drain, n_device.source}) == ("YB", {"Y", "VSS"})
        assert (p_device.gate, {p_device.drain, p_device.source}) == ("YB", {"Y", "VDD"})
        assert (n_device.w, p_device.w, n_device.l, p_device.l) == (0.74, 1.12, 0.13, 0.13)

    n_keeper, p_keeper = (schematic[name] for name in c2wk2.KEEPER)
    assert (n_keeper.gate, {n_keeper.drain, n_keeper.source}) == ("Y", {"YB", "VSS"})
    assert (p_keeper.gate, {p_keeper.drain, p_keeper.source}) == ("Y", {"YB", "VDD"})


def test_cell_is_registered():
    plan, table = CELLS["eg_c2wk_2"]

    assert plan is c2wk2 and table is C_ELEMENT
    assert [name for name, _, _ in plan.PINS] == ["A", "B", "Y", "VDD", "VSS"]


# Layout plan


@pytest.mark.parametrize("width", [0.15, 0.30])
@pytest.mark.parametrize("length", [0.13, 0.55])
def test_keeper_corners_fit_in_eleven_sites(tmp_path, width, length):
    layout, top = drawn(tmp_path, with_keeper(width, length))
    (outline,) = region(layout, top, "boundary").each()

    assert outline.bbox().width() % SITE == 0
    assert outline.bbox().width() <= c2wk2.SITES * SITE
    sizes = [(gate.width(), gate.height()) for gate in gates(layout, top)]
    assert sizes.count((round(length * 1000), round(width * 1000))) == 2

    # contacts on Activ keep their enclosure, which a keeper of 0.15 um gets from a dog-bone
    r = rules()
    activ = region(layout, top, "Activ")
    on_activ = region(layout, top, "Cont").interacting(activ)
    assert (on_activ - activ.sized(-round(r.contact_in_activ * 1000))).is_empty()


def test_both_inverter_fingers_drawn(tmp_path):
    """Six gate columns of 0.13 um cross both strips, and the last two share one poly shape, YB's."""
    layout, top = drawn(tmp_path)
    found = gates(layout, top)
    n_columns = {(gate.left, gate.right) for gate in found if gate.height() == 740}
    p_columns = {(gate.left, gate.right) for gate in found if gate.height() == 1120}
    columns = sorted(n_columns & p_columns)

    assert len(columns) == 6
    assert all(right - left == 130 for left, right in columns)

    poly = list(region(layout, top, "GatPoly").each())

    def owner(column):
        point = db.Point((column[0] + column[1]) // 2, 1000)
        (index,) = [index for index, shape in enumerate(poly) if shape.inside(point)]
        return index

    fingers = {owner(column) for column in columns[-2:]}
    assert len(fingers) == 1
    assert not fingers & {owner(column) for column in columns[:-2]}


def test_no_metal2_and_y_takes_a_via(tmp_path):
    r = rules()
    layout, top = drawn(tmp_path)
    labels = top.shapes(layout.layer(*TEMPLATE["layers"]["Metal1_label"]))
    (position,) = [shape.text_pos for shape in labels.each() if shape.text_string == "Y"]
    (pin,) = [shape for shape in region(layout, top, "Metal1_pin").each() if shape.inside(position)]

    assert region(layout, top, "Metal2").is_empty()
    assert pin.bbox().height() >= round((r.via1 + 2 * r.via1_side) * 1000)


@pytest.mark.parametrize("width", [0.15, 0.30])
def test_longest_keeper_that_fits(tmp_path, width):
    layout, top = drawn(tmp_path, with_keeper(width, 1.025))
    (outline,) = region(layout, top, "boundary").each()

    assert outline.bbox().width() == c2wk2.SITES * SITE


@pytest.mark.parametrize("length", [1.03, 1.5])
def test_longer_keeper_fails(tmp_path, length):
    path = plan_cases.copied(tmp_path, "eg_c2wk_2", with_keeper(0.30, length))

    with pytest.raises(ValueError, match=rf"keeper of L {length:g} um needs 1[2-9] sites, more than the 11"):
        c2wk2.draw(read_schematic(path, "eg_c2wk_2"))


def test_keeper_wider_than_the_fingers_fails(tmp_path):
    path = plan_cases.copied(tmp_path, "eg_c2wk_2", with_keeper(0.80, 0.50))

    with pytest.raises(ValueError, match="XKN of 0.8 um is wider than the inverter fingers"):
        c2wk2.draw(read_schematic(path, "eg_c2wk_2"))
