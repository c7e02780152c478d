"""egrv check: signoff's lines about one cell."""

import pytest

from egrv import check as check_module
from egrv.check import cell_lines, check

GROUPS = [
    "PASS  drc          2 of 2 items passed, 20 s",
    "FAIL  lvs          1 of 2 items passed, 12 s",
]
VERDICT = "SIGNOFF OPEN egrv 3 of 4 items passed"


def output(*items):
    return "\n".join([GROUPS[0], *items[:2], GROUPS[1], *items[2:], VERDICT]) + "\n"


CLEAN = output(
    "        pass eg_c2wk_1: no DRC errors",
    "        pass eg_c2_1: no DRC errors",
    "        pass eg_c2wk_1: 12 devices and 5 ports match",
    "        fail eg_c2_1/M1.e: 2 errors",
)


def test_other_cell_items_are_dropped():
    lines, failed = cell_lines(CLEAN, "eg_c2wk_1")

    assert lines == [GROUPS[0], "        pass eg_c2wk_1: no DRC errors", GROUPS[1],
                     "        pass eg_c2wk_1: 12 devices and 5 ports match", VERDICT]
    assert not failed


def test_fail_of_the_cell_is_kept():
    lines, failed = cell_lines(CLEAN, "eg_c2_1")

    assert "        fail eg_c2_1/M1.e: 2 errors" in lines
    assert not any("eg_c2wk_1" in line for line in lines)
    assert failed


def test_error_item_fails_the_cell():
    text = output("        pass eg_c2wk_1: no DRC errors", "        error eg_c2wk_1 tool crashed",
                  "        pass eg_c2_1: 16 devices and 5 ports match")

    assert cell_lines(text, "eg_c2wk_1")[1]
    assert not cell_lines(text, "eg_c2_1")[1]


def test_rows_item_names_the_cell():
    text = output("        fail rows_abutment: eg_c2_1 beside sg13g2_inv_1 leaves a gap",
                  "        pass eg_c2wk_1: no DRC errors")

    assert cell_lines(text, "eg_c2_1")[1]
    lines, failed = cell_lines(text, "eg_c2wk_1")
    assert not failed and not any("rows_" in line for line in lines)


def test_no_verdict():
    with pytest.raises(RuntimeError, match="no verdict"):
        cell_lines(CLEAN.replace(VERDICT, ""), "eg_c2wk_1")
    with pytest.raises(RuntimeError):
        cell_lines("", "eg_c2wk_1")


def test_unknown_cell(monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError("check ran a command for an unknown cell")

    monkeypatch.setattr(check_module.subprocess, "run", no_run)
    assert check("eg_none_1") == 2
    assert "unknown cell eg_none_1" in capsys.readouterr().err
