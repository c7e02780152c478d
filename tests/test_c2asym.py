"""eg_c2asym_1: its schematic, its layout plan, its Verilog function and its timing plan."""

import itertools
import re
from pathlib import Path

import pytest

from egrv.cells import C_ELEMENT_ASYMMETRIC, CELLS, c2asym
from egrv.char.cells import LOGIC
from egrv.char.function import statetable
from egrv.char.plan import plan_cell
from egrv.layout.columns import load_template
from egrv.schematic import SchematicError, read_schematic
from egrv.views.verilog import level_outputs

import plan_cases

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "schematics" / "eg_c2asym_1.spice"
TEMPLATE = load_template()


def copied(tmp_path, change):
    return plan_cases.copied(tmp_path, "eg_c2asym_1", change)


def with_width(width, names):
    return plan_cases.with_width(width, names)


def drawn(folder, schematic_path=None):
    return plan_cases.drawn(folder, "eg_c2asym_1", schematic_path)


region, gate_widths = plan_cases.region, plan_cases.gate_widths


# Schematic


def test_schematic_ports_and_devices():
    schematic = read_schematic(SOURCE)

    assert schematic.ports == ("A", "B", "Y", "VDD", "VSS")
    assert len(schematic.devices) == 10
    assert {device.model for device in schematic.devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_networks_follow_the_function():
    """N: NA from n1 to VSS under NB and NY in parallel. P: PA beside PB and PY in series."""
    schematic = read_schematic(SOURCE)

    def ends(name):
        device = schematic[name]
        return device.gate, {device.drain, device.source}

    for name in ("XNA1", "XNA2"):
        assert ends(name) == ("A", {"n1", "VSS"})
    for name in ("XNB1", "XNB2"):
        assert ends(name) == ("B", {"YB", "n1"})
    assert ends("XNY") == ("Y", {"YB", "n1"})
    assert ends("XPA") == ("A", {"YB", "VDD"})
    assert ends("XPB") == ("B", {"p1", "VDD"})
    assert ends("XPY") == ("Y", {"YB", "p1"})
    assert ends("XNO") == ("YB", {"Y", "VSS"}) and ends("XPO") == ("YB", {"Y", "VDD"})


def test_pull_down_and_pull_up_of_yb_match_the_unit_inverter():
    """Two NA and two NB fingers in series pull like one device of their finger width, and PA alone pulls up."""
    schematic = read_schematic(SOURCE)
    na = schematic["XNA1"].w + schematic["XNA2"].w
    nb = schematic["XNB1"].w + schematic["XNB2"].w

    assert round(1 / (1 / na + 1 / nb), 4) >= schematic["XNO"].w
    assert schematic["XPA"].w >= schematic["XPO"].w


# Layout plan


def test_sites_whole(tmp_path):
    layout, top = drawn(tmp_path)
    (outline,) = region(layout, top, "boundary").each()

    assert outline.bbox().width() % round(TEMPLATE["site"]["width"] * 1000) == 0
    assert outline.bbox().height() == round(TEMPLATE["site"]["height"] * 1000)


def test_widths_from_schematic(tmp_path):
    widths = gate_widths(*drawn(tmp_path / "source"))
    assert widths == sorted([740] * 6 + [500] * 2 + [1120] * 2)

    network = c2asym.NETWORK_N
    changed = gate_widths(*drawn(tmp_path / "changed", copied(tmp_path, with_width(0.60, network))))
    assert changed == sorted([600] * 5 + [740] + [500] * 2 + [1120] * 2)


def test_pa_width_from_schematic(tmp_path):
    path = copied(tmp_path, with_width(1.00, c2asym.OUTPUT_P))
    changed = gate_widths(*drawn(tmp_path / "changed", path))

    assert changed.count(1000) == 2 and 1120 not in changed


def test_pa_alone_fails(tmp_path):
    """PA shares the inverter's P strip, so a PA of its own width cannot be drawn."""
    path = copied(tmp_path, with_width(1.00, ("XPA",)))

    with pytest.raises(ValueError, match=r"XPO, XPA share one strip.*XPO 1.12 um, XPA 1 um"):
        c2asym.draw(read_schematic(path, "eg_c2asym_1"))


def test_missing_device_fails(tmp_path):
    path = copied(tmp_path, lambda name, line: None if name == "XPY" else line)

    with pytest.raises(SchematicError, match="XPY, which the schematic does not have"):
        c2asym.draw(read_schematic(path, "eg_c2asym_1"))


def test_cell_is_registered():
    plan, table = CELLS["eg_c2asym_1"]

    assert plan is c2asym and table is C_ELEMENT_ASYMMETRIC
    assert [name for name, _, _ in plan.PINS] == ["A", "B", "Y", "VDD", "VSS"]


# Verilog function


def asymmetric(a, b, state):
    return a & (b | state)


def test_udp_follows_the_function_in_every_row():
    """Each listed combination has the next state of every 0/1 completion of its x fields."""
    outputs = level_outputs(C_ELEMENT_ASYMMETRIC.rows, 2)

    assert C_ELEMENT_ASYMMETRIC.inputs == ("A", "B")
    for (a, b, state), result in outputs.items():
        levels = [(0, 1) if field == "x" else (int(field),) for field in (a, b, state)]
        found = {asymmetric(*completion) for completion in itertools.product(*levels)}
        assert found == {int(result)}, (a, b, state)


def test_udp_lists_every_known_combination():
    outputs = level_outputs(C_ELEMENT_ASYMMETRIC.rows, 2)

    for a, b, state in itertools.product((0, 1), repeat=3):
        assert outputs[(str(a), str(b), str(state))] == str(asymmetric(a, b, state))


def test_udp_decides_what_the_known_inputs_decide():
    outputs = level_outputs(C_ELEMENT_ASYMMETRIC.rows, 2)

    assert outputs[("0", "x", "x")] == "0"
    assert outputs[("1", "x", "1")] == "1"
    assert ("1", "x", "0") not in outputs
    assert ("x", "1", "1") not in outputs


# Timing plan


def test_arcs_follow_the_function():
    """Y rises from A when B is high and from B when A is high, falls from A alone, and B falling has no arc."""
    logic = LOGIC["eg_c2asym_1"]
    plan = plan_cell("eg_c2asym_1", logic.function, logic.asynchronous)
    groups = {(group.related, group.kind, group.when): set(group.ways) for group in plan.timing}

    assert groups == {("A", "combinational", "B"): {1}, ("B", "combinational", "A"): {1}, ("A", "combinational", "1"): {0}}
    assert all(group.sense == "positive_unate" for group in plan.timing)
    assert logic.footprint == "eg_c2asym"


def test_statetable_rows():
    assert statetable(LOGIC["eg_c2asym_1"].function) == ["L - : - : L", "H H : - : H", "H L : - : N"]
