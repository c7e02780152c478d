"""OpenSTA's delay between the grid points of our Liberty against fresh ngspice runs at the same points."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from egrv.char.cells import LOGIC
from egrv.char.characterise import NS, PF, netlist_ports, simulate
from egrv.char.plan import LOADS_PF, SLEWS_NS, plan_cell
from egrv.char.run import load_corner
from egrv.char.session import Event, Measure, Run

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "lib" / "egrv_typ_1p20V_27C.lib"
NETLIST = ROOT / "build" / "extracted" / "eg_c2wk_1.spice"
CELL = "eg_c2wk_1"

VERILOG = ("module top (input a, input b, output y);\n"
           "  eg_c2wk_1 dut (.A(a), .B(b), .Y(y)); endmodule\n")

# (related pin, condition, output edge) of the arcs compared
ARCS = (("A", "B", 1), ("B", "!A", 0))


def middle(axis, at):
    return (axis[at] + axis[at + 1]) / 2


# Midpoints of three grid cells on the diagonal, where linear interpolation is furthest from the grid.
BETWEEN = [(middle(SLEWS_NS, at), middle(LOADS_PF, at)) for at in (0, 2, 4)]
ON_GRID = [(SLEWS_NS[2], LOADS_PF[2])]

BETWEEN_TOLERANCE = 0.03
ON_GRID_TOLERANCE = 0.01


def needed(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make lib first")
    return path


def spice_delays(points, folder):
    """{(point, related): delay in ns}, the slowest history of each arc as in the tables."""
    plan = plan_cell(CELL, LOGIC[CELL].function)
    runs = []
    for number, (slew, load) in enumerate(points):
        for related, condition, out_edge in ARCS:
            group = next(group for group in plan.timing if group.related == related and group.when == condition)
            for way, (path, pin_edge) in enumerate(group.ways[out_edge]):
                runs.append(Run(key=(number, related, way), path=path,
                                events=(Event(related, 0.0, slew * NS, pin_edge),), load=load * PF,
                                measures=[Measure("d", "delay", related, pin_edge, "Y", out_edge)]))
    netlist = needed(NETLIST)
    values = simulate(CELL, netlist_ports(netlist, CELL), netlist, load_corner("typ"), runs, folder)
    delays = {}
    for (number, related, _), found in values.items():
        delays[(number, related)] = max(delays.get((number, related), 0.0), found["d"] / NS)
    return delays


def sta_delays(points, folder):
    """{(point, related): delay in ns} from report_dcalc of OpenSTA."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(VERILOG)
    lines = [f"read_liberty {needed(LIBERTY)}", "read_verilog top.v", "link_design top"]
    for number, (slew, load) in enumerate(points):
        lines += [f"set_input_transition {slew:.6g} [get_ports {{a b}}]", f"set_load {load:.6g} [get_ports y]"]
        for related, _, _ in ARCS:
            lines += [f'puts "egrv point {number} {related}"', f"report_dcalc -from dut/{related} -to dut/Y -digits 6"]
    (folder / "dcalc.tcl").write_text("\n".join(lines) + "\n")
    completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=folder,
                               capture_output=True, text=True)
    text = completed.stdout + completed.stderr
    if completed.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        pytest.fail(f"sta failed:\n{text}")

    delays = {}
    sections = re.split(r"^egrv point (\d+) (\w+)\n", text, flags=re.MULTILINE)[1:]
    for number, related, report in zip(sections[0::3], sections[1::3], sections[2::3]):
        out_edge = next(edge for pin, _, edge in ARCS if pin == related)
        arrow = "^" if out_edge else "v"
        arc = re.search(rf"^{related} {re.escape(arrow)} -> Y {re.escape(arrow)}\n.*?^Delay = (\S+)$", report,
                        re.MULTILINE | re.DOTALL)
        if not arc:
            pytest.fail(f"sta reports no {related} -> Y delay for point {number}:\n{report}")
        delays[(int(number), related)] = float(arc.group(1))
    if len(delays) != len(points) * len(ARCS):
        pytest.fail(f"sta reported {len(delays)} of {len(points) * len(ARCS)} delays:\n{text}")
    return delays


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("interpolation")
    points = BETWEEN + ON_GRID
    return points, spice_delays(points, folder / "spice"), sta_delays(points, folder / "sta")


def check(compared, chosen, tolerance):
    points, spice, sta = compared
    worst = 0.0
    for number, (slew, load) in enumerate(points):
        if (slew, load) not in chosen:
            continue
        for related, condition, out_edge in ARCS:
            ratio = sta[(number, related)] / spice[(number, related)]
            print(f"{related}->Y {'rise' if out_edge else 'fall'} when {condition} at {slew:.4g} ns, {load:.4g} pF: "
                  f"sta {sta[(number, related)]:.5f} ns, ngspice {spice[(number, related)]:.5f} ns, ratio {ratio:.4f}")
            worst = max(worst, abs(ratio - 1))
    assert worst <= tolerance


def test_interpolation_between_grid_points(compared):
    check(compared, BETWEEN, BETWEEN_TOLERANCE)


def test_grid_point_agrees(compared):
    check(compared, ON_GRID, ON_GRID_TOLERANCE)
