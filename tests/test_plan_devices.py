"""Schematic changes that a plan draws past without a word, left to LVS (listed misses)."""

import pytest

from egrv.cells import CELLS
from egrv.schematic import read_schematic

import plan_cases

MISS = ("the plans read sizes from the schematic but not its device list or gate nets, so only LVS "
        "sees a device the plan does not draw or a gate moved to another net")


def draw(tmp_path, cell, change):
    plan, _ = CELLS[cell]
    return plan.draw(read_schematic(plan_cases.copied(tmp_path, cell, change), cell))


def with_extra_device(name, line):
    if name == "XNO":
        return line + "\nXNX YB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1"
    return line


def keeper_gate_on_a(name, line):
    return line.replace(" Y VSS VSS ", " A VSS VSS ") if name == "XKN" else line


@pytest.mark.xfail(strict=True, reason=MISS)
def test_device_the_plan_does_not_draw_fails(tmp_path):
    with pytest.raises(ValueError):
        draw(tmp_path, "eg_c2_1", with_extra_device)


@pytest.mark.xfail(strict=True, reason=MISS)
def test_gate_moved_to_another_net_fails(tmp_path):
    with pytest.raises(ValueError):
        draw(tmp_path, "eg_c2wk_1", keeper_gate_on_a)


def test_changes_reach_the_copied_schematic(tmp_path):
    for folder in ("extra", "moved"):
        (tmp_path / folder).mkdir()
    extra = plan_cases.copied(tmp_path / "extra", "eg_c2_1", with_extra_device)
    moved = plan_cases.copied(tmp_path / "moved", "eg_c2wk_1", keeper_gate_on_a)

    assert "XNX" in read_schematic(extra, "eg_c2_1").devices
    assert read_schematic(moved, "eg_c2wk_1")["XKN"].gate == "A"
