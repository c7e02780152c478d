"""Every data arc of our Liberty is timed by OpenSTA with its default settings."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from egrv.char.cells import LOGIC
from egrv.char.plan import MOST_WAYS, chosen_ways, plan_cell
from egrv.views.specify import SpecifyError, read_library

ROOT = Path(__file__).resolve().parents[1]
LIBERTIES = ("lib/egrv_typ_1p20V_27C.lib", "lib/egrv_slow_1p08V_125C.lib")
CELLS = tuple(LOGIC)

# An input edge that forces the output takes no condition, so a forced data arc is the one
# group of its pin without `when`. That of eg_c2asym_1 is A falling, Y falling.
FORCED_ARC = ("eg_c2asym_1", "A", 0)


class ArcError(RuntimeError):
    """The arcs of a Liberty file could not be read or timed."""


def liberty_arcs(path):
    """{cell: [(related pin, timing type, sense, output edge)]} of every output arc in the file."""
    try:
        library = read_library(path)
    except SpecifyError as error:
        raise ArcError(str(error)) from error

    found = {}
    for cell in library.get_groups("cell"):
        arcs = found.setdefault(str(cell.args[0]).strip('"'), [])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = str(timing.get("timing_type", "combinational")).strip('"')
                if kind not in ("combinational", "clear", "preset"):
                    continue
                related, sense = str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"')
                edges = [edge for edge, name in ((1, "cell_rise"), (0, "cell_fall")) if timing.get_groups(name)]
                if not edges:
                    raise ArcError(f"{path}: {related} -> {pin.args[0]} of {cell.args[0]} has no delay table")
                arcs += [(related, kind, sense, edge) for edge in edges]
    return found


def input_edges(sense, out_edge):
    if sense == "positive_unate":
        return (out_edge,)
    if sense == "negative_unate":
        return (1 - out_edge,)
    if sense == "non_unate":
        return (0, 1)
    raise ArcError(f"unknown timing_sense {sense}")


def wrapper(cells):
    """One instance of each cell, every pin on a port of its own."""
    ports, instances = [], []
    for cell in cells:
        function = LOGIC[cell].function
        pins = [(pin, "input") for pin in function.inputs] + [(function.output, "output")]
        ports += [f"{direction} {cell}_{pin.lower()}" for pin, direction in pins]
        connections = ", ".join(f".{pin}({cell}_{pin.lower()})" for pin, _ in pins)
        instances.append(f"  {cell} u_{cell} ({connections});")
    return "module top (\n  " + ",\n  ".join(ports) + "\n);\n" + "\n".join(instances) + "\nendmodule\n"


def untimed_arcs(liberty, cells, folder):
    """Arcs of `cells` in the Liberty file through which OpenSTA, as it comes, finds no path.

    Returns [(cell, related pin, output edge)]. Arcs from a cell's asynchronous pins are left
    out, since OpenSTA leaves those untimed on purpose.
    """
    if shutil.which("sta") is None:
        raise ArcError("OpenSTA (sta) is not on PATH")
    arcs = liberty_arcs(liberty)
    asked = []
    for cell in cells:
        if not arcs.get(cell):
            raise ArcError(f"{liberty} has no output arcs of {cell}")
        for related, _, sense, out_edge in arcs[cell]:
            if related in LOGIC[cell].asynchronous:
                continue
            for in_edge in input_edges(sense, out_edge):
                asked.append((cell, related, in_edge, out_edge))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(wrapper(cells))
    lines = [f"read_liberty {Path(liberty).resolve()}", "read_verilog top.v", "link_design top",
             "create_clock -name clk -period 10", "set_input_delay 0 -clock clk [all_inputs]",
             "set_output_delay 0 -clock clk [all_outputs]"]
    word = {1: "rise", 0: "fall"}
    for number, (cell, related, in_edge, out_edge) in enumerate(asked):
        output = LOGIC[cell].function.output
        lines += [f'puts "egrv arc {number}"',
                  f"report_checks -{word[in_edge]}_from [get_ports {cell}_{related.lower()}] "
                  f"-{word[out_edge]}_to [get_ports {cell}_{output.lower()}] -format end"]
    lines.append('puts "egrv arcs done"')
    (folder / "arcs.tcl").write_text("\n".join(lines) + "\n")
    completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "arcs.tcl"], cwd=folder,
                               capture_output=True, text=True)
    text = completed.stdout + completed.stderr
    (folder / "arcs.log").write_text(text)
    if completed.returncode != 0 or re.search(r"^(Error|Warning)", text, re.MULTILINE) or "egrv arcs done" not in text:
        raise ArcError(f"sta did not finish cleanly on {liberty}:\n{text}")

    reports = re.split(r"^egrv arc (\d+)\n", text.split("egrv arcs done")[0], flags=re.MULTILINE)[1:]
    if [int(number) for number in reports[0::2]] != list(range(len(asked))):
        raise ArcError(f"sta answered {len(reports) // 2} of {len(asked)} arcs:\n{text}")
    untimed = []
    for (cell, related, _, out_edge), report in zip(asked, reports[1::2]):
        if "No paths found" in report:
            untimed.append((cell, related, out_edge))
        elif not re.search(rf"^{cell}_{LOGIC[cell].function.output.lower()} \(output\)\s+[-\d.]+\s+[-\d.]+\s+[-\d.]+ \(",
                           report, re.MULTILINE):
            raise ArcError(f"cannot read the report of {related} -> {cell}:\n{report}")
    return untimed


def planned_arcs(cell):
    """(related pin, output edge) of every arc that egrv char plans for the cell."""
    logic = LOGIC[cell]
    plan = plan_cell(cell, logic.function, logic.asynchronous)
    return {(group.related, edge) for group in plan.timing for edge in group.ways}


def forced_kinds(cell):
    logic = LOGIC[cell]
    plan = plan_cell(cell, logic.function, logic.asynchronous)
    return {(group.related, group.kind) for group in plan.timing if group.kind != "combinational"}


# The plan

@pytest.mark.parametrize("cell", CELLS)
def test_plan_types_clear_and_preset_only_from_asynchronous_pins(cell):
    assert {pin for pin, _ in forced_kinds(cell)} <= set(LOGIC[cell].asynchronous)


def test_reset_keeps_its_clear_arc():
    assert forced_kinds("eg_c2rst_1") == {("RESET_B", "clear")}


def test_forced_data_arc_is_unconditional_and_combinational():
    cell, pin, edge = FORCED_ARC
    logic = LOGIC[cell]
    groups = [group for group in plan_cell(cell, logic.function, logic.asynchronous).timing
              if group.related == pin and edge in group.ways]
    assert [(group.kind, group.when) for group in groups] == [("combinational", "1")]


@pytest.mark.parametrize("cell", CELLS)
def test_unconditional_arc_has_a_way_from_every_state_it_moves(cell):
    """An arc without `when` covers each state that its edge moves, so that a quick history
    which ends in a slow edge is not crowded out by the many histories of another state."""
    logic = LOGIC[cell]
    plan = plan_cell(cell, logic.function, logic.asynchronous)
    for group in plan.timing:
        if group.when != "1":
            continue
        for out_edge, ways in group.ways.items():
            moved = {start.vector for start, end in plan.machine.edges(group.related)
                     if start.stored != end.stored and end.stored == out_edge}
            assert moved == {path[-1] for path, _ in ways}, (group.name, out_edge)


def test_clear_arc_starts_from_every_state_with_y_high():
    logic = LOGIC["eg_c2rst_1"]
    clear = next(group for group in plan_cell("eg_c2rst_1", logic.function, logic.asynchronous).timing
                 if group.kind == "clear")

    assert {path[-1] for path, _ in clear.ways[0]} == {(1, 1, 1), (0, 1, 1), (1, 0, 1)}


def histories(state, count):
    """`count` distinct paths that end in `state`."""
    return [((((1, 1, 0),) * number) + (state,), 0) for number in range(count)]


def test_first_way_into_each_state_comes_before_a_crowded_state():
    crowded, second, third = histories((1, 1, 1), MOST_WAYS + 3), histories((0, 1, 1), 1), histories((1, 0, 1), 1)

    ways = chosen_ways([crowded, second, third])

    assert ways == [crowded[0], second[0], third[0]] + crowded[1:MOST_WAYS - 2]


def test_every_state_keeps_a_way_when_states_outnumber_the_ways():
    per_start = [histories((number, 0, 1), 2) for number in range(MOST_WAYS + 2)]

    assert chosen_ways(per_start) == [paths[0] for paths in per_start]


# The committed Liberty

@pytest.mark.parametrize("liberty", LIBERTIES)
def test_liberty_holds_the_planned_arcs(liberty):
    arcs = liberty_arcs(ROOT / liberty)
    for cell in CELLS:
        found = {(related, edge) for related, _, _, edge in arcs[cell]}
        assert found == planned_arcs(cell), cell
        assert {related for related, kind, _, _ in arcs[cell] if kind != "combinational"} <= set(LOGIC[cell].asynchronous)


@pytest.mark.parametrize("liberty", LIBERTIES)
def test_opensta_times_every_data_arc(liberty, tmp_path):
    assert untimed_arcs(ROOT / liberty, CELLS, tmp_path) == []


def test_opensta_misses_a_data_arc_typed_clear(tmp_path):
    """A copy with the forced data arc typed clear: OpenSTA finds no path through it."""
    cell, pin, edge = FORCED_ARC
    text = (ROOT / LIBERTIES[0]).read_text()
    start = text.index(f"cell ({cell})")
    group = re.compile(rf'related_pin : "{pin}";\n(\s+)timing_sense : positive_unate;\n\s+timing_type : combinational;')
    match = group.search(text, start)
    assert match, f"no unconditional {pin} arc in {cell}"
    copy = tmp_path / "clear.lib"
    copy.write_text(text[:match.start()] + match.group(0).replace("combinational", "clear") + text[match.end():])

    assert untimed_arcs(copy, [cell], tmp_path / "sta") == [FORCED_ARC]


# Inputs that must fail

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ArcError, match="missing"):
        untimed_arcs(tmp_path / "none.lib", CELLS, tmp_path)


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / LIBERTIES[0]).read_text()[:5000])
    with pytest.raises(ArcError):
        untimed_arcs(garbled, CELLS, tmp_path / "sta")


def test_cell_missing_from_liberty_fails(tmp_path):
    with pytest.raises(ArcError, match="no output arcs of eg_c2_1"):
        untimed_arcs(ROOT / "tests" / "cases" / "summary" / "power_groups.lib", ["eg_c2_1"], tmp_path)


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ArcError, match="not on PATH"):
        untimed_arcs(ROOT / LIBERTIES[0], CELLS, tmp_path)
