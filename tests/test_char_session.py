"""egrv char sessions: the extracted netlist check and a measure that cannot be met."""

from pathlib import Path

import pytest

from egrv.char.cells import LOGIC
from egrv.char.characterise import (CharError, delay_runs, netlist_ports, settled_leakage, settled_runs, simulate,
                                    switching_energy)
from egrv.char.plan import LOADS_PF, SLEWS_NS, plan_cell
from egrv.char.run import load_corner
from egrv.char.session import settle_time
from egrv.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make lib first")
    return path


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

    with pytest.raises(NgspiceError, match=f"r{middle}_d"):
        simulate("eg_c2wk_1", netlist_ports(netlist, "eg_c2wk_1"), netlist, load_corner("typ"), runs, tmp_path)


# Switching energy against a long window

LONG_WINDOW = 50e-9
SLOWEST_SLEW_NS = (SLEWS_NS[-1],)
LARGEST_LOAD_PF = (LOADS_PF[-1],)


def energies(cell, corner, window, folder):
    """{run key: internal energy} of the A arcs of a cell at the slowest slew and the largest load."""
    netlist = extracted(cell)
    plan = plan_cell(cell, LOGIC[cell].function)
    plan.timing = [group for group in plan.timing if group.related == "A"]
    runs = delay_runs(plan, load_axis=LARGEST_LOAD_PF, slew_axis=SLOWEST_SLEW_NS)
    for run in runs:
        run.window = window
    runs += settled_runs(plan, runs)

    values = simulate(cell, netlist_ports(netlist, cell), netlist, corner, runs, folder)

    settled = settled_leakage(cell, plan, runs, values, corner.vdd)
    return {run.key: switching_energy(cell, run, values[run.key], settled, corner.vdd) for run in runs if run.trace}


def test_energy_at_the_slowest_slew_and_largest_load_matches_a_long_window(tmp_path):
    corner = load_corner("slow")
    table = energies("eg_c2sym_1", corner, 0.0, tmp_path / "table")
    long = energies("eg_c2sym_1", corner, LONG_WINDOW, tmp_path / "long")

    assert sorted(table) == sorted(long) and len(table) >= 2
    assert {key[2] for key in table} == {0, 1}
    for key in table:
        print(f"{key}: table {table[key] * 1e15:.4f} fJ, long window {long[key] * 1e15:.4f} fJ "
              f"({table[key] / long[key] - 1:+.2%})")
        assert table[key] == pytest.approx(long[key], rel=0.02, abs=0)


def test_traces_of_an_earlier_session_are_removed(tmp_path):
    netlist = extracted("eg_c2wk_1")
    runs = rise_runs()[:2]
    runs[0].trace = ""
    (tmp_path / "trace0.txt").write_text("time i(vvdd) v(y) i(vload_y)\n0 0 0 0\n1e-9 0 0 0\n")

    values = simulate("eg_c2wk_1", netlist_ports(netlist, "eg_c2wk_1"), netlist, load_corner("typ"), runs, tmp_path)

    assert not (tmp_path / "trace0.txt").exists()
    assert "trace" not in values[runs[0].key] and "trace" in values[runs[1].key]
