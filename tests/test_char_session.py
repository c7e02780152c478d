"""egrv char sessions: the log reader, the extracted netlist check and a measure that cannot be met."""

from pathlib import Path

import pytest

from egrv.char.cells import LOGIC
from egrv.char.characterise import CharError, delay_runs, netlist_ports, simulate
from egrv.char.plan import plan_cell
from egrv.char.run import load_corner
from egrv.char.session import SessionError, read_values, settle_time

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"

NAMES = [(0, "d"), (0, "s"), (1, "d"), (1, "s")]
VALUES = {(0, "d"): "6.16404E-11", (0, "s"): "2.87868E-11", (1, "d"): "1.71786E-10", (1, "s"): "1.80901E-10"}


def run_block(lines):
    return ["Circuit: * egrv char session: eg_c2wk_1 at typ", "", "Using KLU as Direct Linear Solver",
            "No. of Data Rows : 412", *lines, "Reset re-loads circuit * egrv char session: eg_c2wk_1 at typ"]


def session_log(values=VALUES, inserted=()):
    """A log in the form ngspice prints for a session, with extra lines just before run 1's first value."""
    lines = ["", "Note: No compatibility mode selected!", ""]
    for number in (0, 1):
        block = []
        for measure in ("d", "s"):
            key = (number, measure)
            if key == (1, "d"):
                block += list(inserted)
            if key in values:
                block += [f"r{number}_{measure}                =  {values[key]}", f"egrv {number} {measure} {values[key]}"]
        lines += run_block(block)
    return "\n".join(lines) + "\n"


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make lib first")
    return path


# Log reader

def test_clean_log_gives_every_value():
    found = read_values(session_log(), NAMES)

    assert found == {key: float(text) for key, text in VALUES.items()}


def test_failed_measure_line_fails():
    # ngspice may still print a value after the failed measure, which must not be read
    failed = " meas tran r1_d trig v(a) val=0.6 td=2.6425e-09 rise=1 targ v(y) val=0.6 td=2.6425e-09 rise=1 failed!"
    with pytest.raises(SessionError, match="failed"):
        read_values(session_log(inserted=[failed]), NAMES)


def test_error_line_fails():
    with pytest.raises(SessionError, match="error"):
        read_values(session_log(inserted=["Error: measure  r1_d  trig(TARG) : out of interval"]), NAMES)


def test_missing_value_fails():
    values = dict(VALUES)
    del values[(1, "s")]
    with pytest.raises(SessionError, match="missing"):
        read_values(session_log(values), NAMES)


def test_empty_value_fails():
    with pytest.raises(SessionError, match="cannot read the value line"):
        read_values(session_log().replace("egrv 1 s 1.80901E-10", "egrv 1 s "), NAMES)


def test_value_printed_twice_fails():
    with pytest.raises(SessionError, match="twice"):
        read_values(session_log(inserted=["egrv 1 d 1.71786E-10"]), NAMES)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "nan", "NaN", "inf", "-inf", "1e999"])
def test_value_that_is_no_finite_number_fails(text):
    with pytest.raises(SessionError):
        read_values(session_log({**VALUES, (1, "s"): text}), NAMES)


def test_extra_value_fails():
    with pytest.raises(SessionError, match="no run asked"):
        read_values(session_log(inserted=["egrv 2 d 1.0E-10"]), NAMES)


def test_empty_log_fails():
    with pytest.raises(SessionError, match="missing"):
        read_values("", NAMES)


def test_garbled_run_number_fails():
    with pytest.raises(SessionError):
        read_values(session_log(inserted=["egrv one d 1.0E-10"]), NAMES)


# Extracted netlist

def test_short_netlist_gives_its_ports():
    assert netlist_ports(CASES / "eg_c2wk_1_short.spice", "eg_c2wk_1") == ("A", "B", "Y", "VDD", "VSS")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        netlist_ports(tmp_path / "eg_c2wk_1.spice", "eg_c2wk_1")


@pytest.mark.parametrize("case", [
    "eg_c2wk_1_other_cell",
    "eg_c2wk_1_no_devices",
    "eg_c2wk_1_cut_terminals",
    "eg_c2wk_1_no_ends",
    "eg_c2wk_1_cut_parameters",
    "eg_c2wk_1_ends_in_comment",
])
def test_garbled_netlist_fails(case):
    with pytest.raises(CharError):
        netlist_ports(CASES / f"{case}.spice", "eg_c2wk_1")


# A measure that cannot be met (design review R10)

GRID_SLEWS_NS = (0.0186, 0.174, 0.6408)
GRID_LOADS_PF = (0.001, 0.039, 0.108)


def rise_runs():
    """Delay runs of A->Y rise when B on a 3 x 3 grid."""
    plan = plan_cell("eg_c2wk_1", LOGIC["eg_c2wk_1"].function)
    plan.timing = [group for group in plan.timing if group.related == "A" and group.when == "B"]
    assert len(plan.timing) == 1
    return delay_runs(plan, load_axis=GRID_LOADS_PF, slew_axis=GRID_SLEWS_NS)


def test_uncut_runs_pass(tmp_path):
    netlist = extracted("eg_c2wk_1")
    runs = rise_runs()

    values = simulate("eg_c2wk_1", netlist_ports(netlist, "eg_c2wk_1"), netlist, load_corner("typ"), runs, tmp_path)

    assert sorted(values) == sorted(run.key for run in runs)
    assert all(found["d"] > 0 and found["s"] > 0 for found in values.values())


def test_middle_point_cut_short_fails(tmp_path):
    netlist = extracted("eg_c2wk_1")
    runs = rise_runs()
    middle = next(number for number, run in enumerate(runs) if run.key[3:5] == (1, 1))

    # Stop the run when the input crosses 50%, before the output can follow.
    run = runs[middle]
    edge = run.events[0]
    run.window = -(edge.ramp / 2 + settle_time(run.load))

    with pytest.raises(SessionError, match=f"r{middle}_d"):
        simulate("eg_c2wk_1", netlist_ports(netlist, "eg_c2wk_1"), netlist, load_corner("typ"), runs, tmp_path)
