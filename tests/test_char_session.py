"""egrv char sessions: the extracted netlist check, a measure that cannot be met and runs that stop once settled."""

import re
from pathlib import Path

import pytest

from egrv.char.cells import LOGIC
from egrv.char.characterise import (CharError, delay_runs, netlist_ports, power_runs, settled_leakage, settled_runs,
                                    simulate, switching_energy)
from egrv.char.plan import LOADS_PF, SLEWS_NS, plan_cell
from egrv.char.run import load_corner
from egrv.char.session import Measure, Run, settle_time
from egrv.ngspice import NgspiceError, read_echoed, run_deck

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


def energies(cell, corner, window, folder, slews=SLOWEST_SLEW_NS, loads=LARGEST_LOAD_PF, edges=(0, 1)):
    """{run key: internal energy} of the A arcs of a cell, by default at the slowest slew and the largest load."""
    netlist = extracted(cell)
    plan = plan_cell(cell, LOGIC[cell].function)
    plan.timing = [group for group in plan.timing if group.related == "A"]
    for group in plan.timing:
        group.ways = {edge: ways for edge, ways in group.ways.items() if edge in edges}
    runs = delay_runs(plan, load_axis=loads, slew_axis=slews)
    for run in runs:
        # a long window runs out, where a table run stops once settled
        if window:
            run.settles, run.window = None, window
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


TAIL_MISS = ("after a falling Y of eg_c2asym_1 has settled, VDD goes on charging the cell's inner nodes for tens "
             "of ns, so at typ, 18.6 ps and 1 fF the run that stops once settled gives 3.8% less than a 50 ns "
             "window (16.04 against 16.67 fJ), where the fixed window of 1 ns after the edge gave 3.4% less "
             "(16.10 fJ in the Liberty at 258873f)")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=TAIL_MISS)
def test_asymmetric_fall_energy_at_the_quickest_point_matches_a_long_window(tmp_path):
    corner = load_corner("typ")
    point = {"slews": (SLEWS_NS[0],), "loads": (LOADS_PF[0],), "edges": (0,)}
    table = energies("eg_c2asym_1", corner, 0.0, tmp_path / "table", **point)
    long = energies("eg_c2asym_1", corner, LONG_WINDOW, tmp_path / "long", **point)

    assert sorted(table) == sorted(long) and table
    for key in table:
        print(f"{key}: table {table[key] * 1e15:.4f} fJ, long window {long[key] * 1e15:.4f} fJ "
              f"({table[key] / long[key] - 1:+.2%})")
        assert table[key] == pytest.approx(long[key], rel=0.02, abs=0)


# Runs that stop once settled

def stopped_energies(runs, folder, corner):
    netlist = extracted("eg_c2wk_1")
    plan = plan_cell("eg_c2wk_1", LOGIC["eg_c2wk_1"].function)
    runs = runs + settled_runs(plan, runs)
    values = simulate("eg_c2wk_1", netlist_ports(netlist, "eg_c2wk_1"), netlist, corner, runs, folder)
    settled = settled_leakage("eg_c2wk_1", plan, runs, values, corner.vdd)
    return runs, values, {run.key: switching_energy("eg_c2wk_1", run, values[run.key], settled, corner.vdd)
                          for run in runs if run.trace}


def test_settling_runs_stop_before_their_window_ends(tmp_path):
    runs, values, energies = stopped_energies(rise_runs(), tmp_path, load_corner("typ"))

    traced = [run for run in runs if run.trace]
    ends = [float(values[run.key]["trace"].time[-1]) for run in traced]
    assert all(run.armed < end < run.stop for run, end in zip(traced, ends))
    assert all(energy > 0 for energy in energies.values())


def test_run_whose_window_passes_unsettled_fails_with_its_key(tmp_path):
    runs = rise_runs()
    heaviest = next(run for run in runs if run.key[3:5] == (0, len(GRID_LOADS_PF) - 1))

    # The window runs out 1 ns after the edge, after Y has passed 80% and before it settles.
    heaviest.window = -(settle_time(heaviest.load) - 1e-9)

    with pytest.raises(CharError, match=rf"run {re.escape(str(heaviest.key))}: .*has not settled"):
        stopped_energies(runs, tmp_path, load_corner("typ"))


def test_settling_run_without_its_rail_fails(tmp_path):
    runs = rise_runs()[:1]
    runs[0].settles = 2

    with pytest.raises(NgspiceError, match="rail"):
        stopped_energies(runs, tmp_path, load_corner("typ"))


def test_traces_of_an_earlier_session_are_removed(tmp_path):
    netlist = extracted("eg_c2wk_1")
    runs = rise_runs()[:2]
    runs[0].trace, runs[0].settles = "", None
    (tmp_path / "trace0.txt").write_text("time i(vvdd) v(y) i(vload_y)\n0 0 0 0\n1e-9 0 0 0\n")

    values = simulate("eg_c2wk_1", netlist_ports(netlist, "eg_c2wk_1"), netlist, load_corner("typ"), runs, tmp_path)

    assert not (tmp_path / "trace0.txt").exists()
    assert "trace" not in values[runs[0].key] and "trace" in values[runs[1].key]


def test_three_input_held_states_keep_their_output(tmp_path):
    """Every settled state of eg_c3_1 holds its output in the operating point. With ngspice's
    default DC iteration limit the state A=0 B=1 C=0 holding 1 fell to 0 through gmin stepping."""
    netlist = extracted("eg_c3_1")
    plan = plan_cell("eg_c3_1", LOGIC["eg_c3_1"].function)
    corner = load_corner("typ")
    runs = settled_runs(plan, delay_runs(plan) + power_runs(plan))
    values = simulate("eg_c3_1", netlist_ports(netlist, "eg_c3_1"), netlist, corner, runs, tmp_path)

    assert ("settled", (0, 1, 0), 1) in values
    for run in runs:
        level = values[run.key]["y"] / corner.vdd
        assert level == pytest.approx(run.start_level, abs=0.01), run.key


# Last crossing of a constraint run

VDD = 1.2


def crossing_value(tmp_path, points, step):
    """The crossing measure of a run whose output follows the PWL `points` (ns, V), sampled with
    time steps of at most `step` (ns)."""
    run = Run(key=("crossing",), path=(), events=(), load=0.0)
    run.start, run.stop = 0.5e-9, 10e-9
    lines = ["* crossing measure", f"vy y 0 pwl({' '.join(f'{time}n {volts}' for time, volts in points)})",
             "r1 y 0 1k", ".control", f"tran 1p {run.stop:.9g} 0 {step}n"]
    lines += Measure("cross", "crossing", "Y").transient(run, VDD, "r0_cross")
    lines += ['echo "egrv 0 cross $&r0_cross"', "quit", ".endc", ".end", ""]
    text = run_deck(tmp_path, "\n".join(lines), "crossing.sp")
    return read_echoed(text, [(0, "cross")])[(0, "cross")]


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_is_interpolated_between_coarse_steps(tmp_path, rising):
    """A ramp through 50% at 2.25 ns, sampled every 1 ns, where an integral of the time above
    50% would be off by up to half a step."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    value = crossing_value(tmp_path, [(0, low), (2, low), (2.5, high), (10, high)], 1)

    assert value == pytest.approx(2.25e-9, abs=1e-12)


def test_crossing_takes_the_last_of_several(tmp_path):
    value = crossing_value(tmp_path, [(0, 0), (2, 0), (2.5, VDD), (4, VDD), (4.5, 0), (6, 0), (6.5, VDD), (10, VDD)], 1)

    assert value == pytest.approx(6.25e-9, abs=1e-12)


@pytest.mark.parametrize("level", [0.49, 0.51], ids=["just below", "just above"])
def test_output_on_one_side_gives_no_crossing(tmp_path, level):
    value = crossing_value(tmp_path, [(0, level * VDD), (10, level * VDD)], 1)

    assert value == -1
