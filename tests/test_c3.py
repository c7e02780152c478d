"""eg_c3_1: its schematic, its switch networks, its layout plan and its registration."""

import itertools

import pytest

from egrv.cells import C_ELEMENT, C_ELEMENT_3, CELLS, c3
from egrv.layout.columns import load_template
from egrv.schematic import read_schematic

import plan_cases

CELL = "eg_c3_1"
SOURCE = plan_cases.source(CELL)
TEMPLATE = load_template()


def udp_next(table, values, state):
    """Next state that a UDP table gives for 0/1 inputs and state; every row that matches must agree."""
    found = set()
    for *fields, present, following in table.rows:
        if all(field in ("?", "b") or field == str(value) for field, value in zip(fields, values)) \
                and present in ("?", "b", str(state)):
            found.add(state if following == "-" else int(following))
    assert len(found) == 1, (values, state, found)
    return found.pop()


# Schematic


def test_schematic_ports_and_devices():
    schematic = read_schematic(SOURCE)
    sizes = {name: (device.model, device.w, device.l) for name, device in schematic.devices.items()}

    assert schematic.ports == ("A", "B", "C", "Y", "VDD", "VSS")
    assert len(sizes) == 28
    assert sorted(sizes) == sorted(c3.N_WIDE + c3.P_CHAINS + c3.N_FEEDBACK + c3.P_FEEDBACK + c3.P_INVERTER)
    assert {sizes[name] for name in c3.N_WIDE} == {("sg13_lv_nmos", 0.74, 0.13)}
    assert {sizes[name] for name in c3.P_CHAINS + c3.P_INVERTER} == {("sg13_lv_pmos", 1.12, 0.13)}
    assert {sizes[name] for name in c3.N_FEEDBACK} == {("sg13_lv_nmos", 0.40, 0.13)}
    assert {sizes[name] for name in c3.P_FEEDBACK} == {("sg13_lv_pmos", 0.50, 0.13)}


@pytest.mark.parametrize("a, b, c, y", list(itertools.product((0, 1), repeat=4)))
def test_networks_follow_the_function(a, b, c, y):
    """YB = not (ABC + Y(A+B+C)) and the inverter's Y follows the inputs when they agree and else holds."""
    schematic = read_schematic(SOURCE)
    levels = {"A": a, "B": b, "C": c, "Y": y}
    levels["YB"] = plan_cases.driven(schematic, levels, "YB")

    assert levels["YB"] == 1 - ((a & b & c) | (y & (a | b | c)))
    assert plan_cases.driven(schematic, levels, "Y") == (a if a == b == c else y)


def test_plan_gates_match_the_schematic():
    schematic = read_schematic(SOURCE)

    for n_name, p_name, net in c3.GATES.values():
        assert schematic[n_name].gate == schematic[p_name].gate == net


# Layout plan


def test_sites(tmp_path):
    layout, top = plan_cases.drawn(tmp_path, CELL)
    (outline,) = plan_cases.region(layout, top, "boundary").each()

    assert outline.bbox().width() // round(TEMPLATE["site"]["width"] * 1000) == 15


def test_widths_from_schematic(tmp_path):
    widths = plan_cases.gate_widths(*plan_cases.drawn(tmp_path, CELL))

    assert widths == sorted([740] * 10 + [1120] * 10 + [400] * 4 + [500] * 4)


@pytest.mark.parametrize("device, width, listed", [("XNB4", 0.45, r"XNY 0.4 um.*XNB4 0.45 um"),
                                                   ("XPB3", 1.00, r"XPC1 1.12 um.*XPB3 1 um")])
def test_one_width_changed_on_a_shared_strip_fails(tmp_path, device, width, listed):
    path = plan_cases.copied(tmp_path, CELL, plan_cases.with_width(width, (device,)))

    with pytest.raises(ValueError, match=rf"share one strip.*{listed}"):
        c3.draw(read_schematic(path, CELL))


# Verilog and registration


def test_verilog_table_has_three_inputs():
    assert C_ELEMENT_3.inputs == ("A", "B", "C")
    assert C_ELEMENT_3.name == "egrv_c3"


@pytest.mark.parametrize("a, b, c, state", list(itertools.product((0, 1), repeat=4)))
def test_verilog_table_follows_the_function(a, b, c, state):
    assert udp_next(C_ELEMENT_3, (a, b, c), state) == (a if a == b == c else state)


def test_udp_name_is_its_own():
    """Each model guards its UDP by name, so a table of another function under the same name would be dropped."""
    others = {table.name for name, (_, table) in CELLS.items() if name != CELL}

    assert C_ELEMENT.name in others
    assert C_ELEMENT_3.name not in others


def test_cell_is_registered():
    plan, table = CELLS[CELL]

    assert plan is c3 and table is C_ELEMENT_3
    assert tuple(name for name, _, _ in plan.PINS) == read_schematic(SOURCE).ports
