"""Verilog path delays read from Liberty (egrv views)."""

import re
from pathlib import Path

import pytest

from egrv.views.specify import SpecifyError, cell_delays, read_library

CASES = Path(__file__).parent / "cases" / "specify"


def swapped_groups(text):
    """The case with its two A groups in the other order."""
    groups = re.findall(r"      timing \(\) \{\n        related_pin : \"A\";\n        when.*?\n      \}\n", text, re.S)
    assert len(groups) == 2
    return text.replace(groups[0] + groups[1], groups[1] + groups[0])


def test_slowest_group_at_the_nearest_point(tmp_path):
    library = read_library(CASES / "two_groups.lib")
    delays = cell_delays(library, "case_1", slew=0.09, load=0.02)
    assert delays[("A", "Y")] == (0.13, 0.17)


def test_slowest_group_in_either_order(tmp_path):
    text = (CASES / "two_groups.lib").read_text()
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(swapped_groups(text))
    assert swapped.read_text() != text
    delays = cell_delays(read_library(swapped), "case_1", slew=0.09, load=0.02)
    assert delays[("A", "Y")] == (0.13, 0.17)


def test_one_way_path_takes_its_delay_for_both_edges():
    delays = cell_delays(read_library(CASES / "two_groups.lib"), "case_1", slew=0.09, load=0.02)
    assert delays[("R", "Y")] == (0.07, 0.07)


def test_constraint_groups_give_no_path():
    delays = cell_delays(read_library(CASES / "two_groups.lib"), "case_1", slew=0.09, load=0.02)
    assert set(delays) == {("A", "Y"), ("R", "Y")}


def test_default_point_is_a_grid_point():
    delays = cell_delays(read_library(CASES / "two_groups.lib"), "case_1")
    assert delays[("A", "Y")] == (0.13, 0.17)


def test_missing_library_fails(tmp_path):
    with pytest.raises(SpecifyError, match="missing; run egrv char first"):
        read_library(tmp_path / "none.lib")


def test_truncated_library_fails():
    with pytest.raises(SpecifyError, match="cannot read"):
        read_library(CASES / "truncated.lib")


def test_short_table_row_fails():
    with pytest.raises(SpecifyError):
        cell_delays(read_library(CASES / "short_row.lib"), "case_1")


def test_unknown_cell_fails():
    with pytest.raises(SpecifyError, match="0 cells named nocell_1"):
        cell_delays(read_library(CASES / "two_groups.lib"), "nocell_1")
