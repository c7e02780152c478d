"""A gate column that crosses both strips refuses N and P lengths that differ."""

import re

import pytest

from egrv.cells import CELLS
from egrv.cells.common import gate_length
from egrv.schematic import Device, Schematic, SchematicError, read_schematic

import plan_cases

CHAINS = [("XNB1", "XPB1"), ("XNA1", "XPA1"), ("XNA2", "XPA2"), ("XNB2", "XPB2")]
INVERTER = [("XNO", "XPO")]
FEEDBACK = [("XNY", "XPY"), ("XNA3", "XPA3"), ("XNB3", "XPB3")]

# (N device, P device) of every gate column that crosses both strips, by cell
COLUMNS = {
    "eg_c2wk_1": CHAINS + INVERTER + [("XKN", "XKP")],
    "eg_c2wk_2": CHAINS + [("XNO1", "XPO1"), ("XNO2", "XPO2"), ("XKN", "XKP")],
    "eg_c2_1": CHAINS + INVERTER + FEEDBACK,
    "eg_c2sym_1": [("XNB1", "XPB1"), ("XNA1", "XPA1"), ("XNB2", "XPB2"), ("XNA2", "XPA2")] + INVERTER
                  + [("XNY", "XPY")],
    "eg_c2rst_1": CHAINS + [("XNR1", "XPR")] + INVERTER + FEEDBACK,
    "eg_c2asym_1": [("XNB1", "XPB"), ("XNY", "XPY")] + INVERTER,
    "eg_c2rs_1": [("XNSA", "XPSA"), ("XNSB", "XPSB"), ("XNYQ1", "XPYQ1"), ("XNYS1", "XPYS1"), ("XNYS2", "XPYS2"),
                  ("XNYQ2", "XPYQ2"), ("XNQY", "XPQY"), ("XNQA", "XPQA"), ("XNQB", "XPQB")],
    "eg_c3_1": [(f"XN{gate}{chain}", f"XP{gate}{chain}") for chain in (1, 2, 3) for gate in "ABC"]
               + [("XNY", "XPY"), ("XNA4", "XPA4"), ("XNB4", "XPB4"), ("XNC4", "XPC4")] + INVERTER,
}
PAIRS = [(cell, n_name, p_name) for cell, pairs in COLUMNS.items() for n_name, p_name in pairs]


def draw(tmp_path, cell, change=None):
    plan, _ = CELLS[cell]
    path = plan_cases.copied(tmp_path, cell, change) if change else plan_cases.source(cell)
    return plan.draw(read_schematic(path, cell))


def with_length(device, length):
    return lambda name, line: re.sub(r"\bl=[0-9.]+u", f"l={length:.4f}u", line) if name == device else line


# The plans


@pytest.mark.parametrize("cell", COLUMNS)
def test_unchanged_schematic_draws(tmp_path, cell):
    assert draw(tmp_path, cell).cell.bbox().width() > 0


@pytest.mark.parametrize("cell, n_name, p_name", PAIRS)
@pytest.mark.parametrize("step", [0.001, -0.001])
def test_p_length_one_nm_off_fails(tmp_path, cell, n_name, p_name, step):
    length = read_schematic(plan_cases.source(cell), cell)[n_name].l
    message = (f"{n_name} and {p_name} share a gate column.*"
               + re.escape(f"{n_name} {length:g} um and {p_name} {length + step:g} um"))

    with pytest.raises(ValueError, match=message):
        draw(tmp_path, cell, with_length(p_name, length + step))


@pytest.mark.parametrize("cell, device", [("eg_c2wk_1", "XKP"), ("eg_c2wk_2", "XPO2"), ("eg_c2_1", "XPB3"),
                                          ("eg_c2sym_1", "XPY"), ("eg_c2rst_1", "XPR"), ("eg_c2asym_1", "XPB"),
                                          ("eg_c3_1", "XPC4")])
def test_missing_length_fails(tmp_path, cell, device):
    def change(name, line):
        return re.sub(r" l=[0-9.]+u", "", line) if name == device else line

    with pytest.raises(SchematicError, match=rf"{device} has no l="):
        draw(tmp_path, cell, change)


def test_missing_partner_fails(tmp_path):
    with pytest.raises(SchematicError, match="XKP, which the schematic does not have"):
        draw(tmp_path, "eg_c2wk_1", lambda name, line: None if name == "XKP" else line)


# The helper


def schematic_of(lengths):
    devices = {name: Device(name, "d", "g", "s", "b", "sg13_lv_nmos", 0.74, length)
               for name, length in lengths.items()}
    return Schematic("eg_test_1", ("A",), devices)


def test_equal_lengths_pass():
    assert gate_length(schematic_of({"XN": 0.13, "XP": 0.13}), "XN", "XP") == 0.13


@pytest.mark.parametrize("lengths, listed", [({"XN": 0.13, "XP": 0.131}, "XN 0.13 um and XP 0.131 um"),
                                             ({"XN": 0.131, "XP": 0.13}, "XN 0.131 um and XP 0.13 um")])
def test_lengths_one_nm_apart_fail_in_both_orders(lengths, listed):
    with pytest.raises(ValueError, match="eg_test_1: XN and XP share a gate column") as error:
        gate_length(schematic_of(lengths), "XN", "XP")
    assert listed in str(error.value)


def test_device_missing_from_schematic_fails():
    with pytest.raises(SchematicError, match="XP, which the schematic does not have"):
        gate_length(schematic_of({"XN": 0.13}), "XN", "XP")
