"""A plan that draws one strip for several devices refuses schematic widths that differ."""

import re
from pathlib import Path

import pytest

from egrv.cells import CELLS
from egrv.cells.common import STRIP_TOLERANCE, strip_width
from egrv.schematic import Device, Schematic, SchematicError, read_schematic

ROOT = Path(__file__).resolve().parents[1]

# (cell, device changed, device of the same strip that sets the drawn width)
SHARED = [
    ("eg_c2wk_1", "XNB2", "XNA1"),
    ("eg_c2wk_2", "XNO2", "XNA1"),
    ("eg_c2wk_2", "XPO1", "XPA1"),
    ("eg_c2_1", "XPB3", "XPY"),
    ("eg_c2rst_1", "XNR2", "XNR1"),
    ("eg_c2asym_1", "XNY", "XNA1"),
    ("eg_c2asym_1", "XPA", "XPO"),
    ("eg_c2sym_1", "XNA2", "XNB1"),
    ("eg_c2sym_1", "XPO", "XPB1"),
    ("eg_c2rs_1", "XNQB", "XNSA"),
    ("eg_c2rs_1", "XPYS2", "XPSA"),
    ("eg_c3_1", "XNB2", "XNC1"),
    ("eg_c3_1", "XNO", "XNC1"),
    ("eg_c3_1", "XPA3", "XPC1"),
    ("eg_c3_1", "XNC4", "XNY"),
    ("eg_c3_1", "XPB4", "XPY"),
]


def changed(tmp_path, cell, change):
    """The cell's schematic with each device line passed through change(name, line)."""
    lines = []
    for line in (ROOT / "schematics" / f"{cell}.spice").read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        lines.append(change(name, line) if name.startswith("X") else line)
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def widened(tmp_path, cell, device, step):
    """The schematic with one device's width moved by step um."""
    width = read_schematic(ROOT / "schematics" / f"{cell}.spice")[device].w

    def change(name, line):
        return re.sub(r"w=[0-9.]+u", f"w={width + step:.4f}u", line) if name == device else line

    return changed(tmp_path, cell, change)


def draw(path, cell):
    plan, _ = CELLS[cell]
    return plan.draw(read_schematic(path, cell))


# The plans


@pytest.mark.parametrize("cell, device, drawn", SHARED)
@pytest.mark.parametrize("step", [0.0011, -0.0011])
def test_just_past_tolerance_fails(tmp_path, cell, device, drawn, step):
    path = widened(tmp_path, cell, device, step)

    with pytest.raises(ValueError, match=rf"share one strip.*{device} [0-9.]+ um") as error:
        draw(path, cell)
    assert drawn in str(error.value)


@pytest.mark.parametrize("cell, device, drawn", SHARED)
@pytest.mark.parametrize("step", [0.001, -0.001])
def test_just_inside_tolerance_draws(tmp_path, cell, device, drawn, step):
    draw(widened(tmp_path, cell, device, step), cell)


@pytest.mark.parametrize("cell, device", [("eg_c2_1", "XNB1"), ("eg_c2wk_2", "XKN"), ("eg_c2rst_1", "XNR3"),
                                          ("eg_c2asym_1", "XPB"), ("eg_c2sym_1", "XNA2"), ("eg_c3_1", "XPO")])
def test_missing_width_fails(tmp_path, cell, device):
    def change(name, line):
        return re.sub(r" w=[0-9.]+u", "", line) if name == device else line

    path = changed(tmp_path, cell, change)

    with pytest.raises(SchematicError, match=rf"{device} has no w="):
        draw(path, cell)


# The helper


def schematic_of(widths):
    devices = {name: Device(name, "d", "g", "s", "b", "sg13_lv_nmos", width, 0.13) for name, width in widths.items()}
    return Schematic("eg_test_1", ("A",), devices)


def test_tolerance_is_below_the_grid():
    assert STRIP_TOLERANCE == 0.001


@pytest.mark.parametrize("widths", [{"X1": 0.74, "X2": 0.7411}, {"X1": 0.7411, "X2": 0.74}])
def test_unequal_widths_fail_in_both_orders(widths):
    with pytest.raises(ValueError, match="X1, X2 share one strip"):
        strip_width(schematic_of(widths), ("X1", "X2"))


@pytest.mark.parametrize("widths", [{"X1": 0.74, "X2": 0.741}, {"X1": 0.741, "X2": 0.74}])
def test_width_of_the_first_device_is_drawn(widths):
    assert strip_width(schematic_of(widths), ("X1", "X2")) == widths["X1"]


def test_device_missing_from_schematic_fails():
    with pytest.raises(SchematicError, match="X3, which the schematic does not have"):
        strip_width(schematic_of({"X1": 0.74, "X2": 0.74}), ("X1", "X3"))
