"""Kit cells through egrv char, against the kit's own Liberty (listed misses among them)."""

import math
from pathlib import Path

import numpy as np
import pytest

from egrv.char.cells import LOGIC, CellLogic
from egrv.char.characterise import (CharError, delay_runs, netlist_ports, settled_leakage, settled_runs, simulate,
                                    switching_energy)
from egrv.char.function import Function, Machine
from egrv.char.plan import LOADS_PF, SLEWS_NS, CellPlan, timing_groups
from egrv.char.run import extract, load_corner
from egrv.kit import STDCELL, kit_file
from egrv.ngspice import Corner
from egrv.views.specify import read_library, table_grid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_kit"
EXTRACTED = ROOT / "build" / "extracted"
PJ = 1e-12
EDGE_WORDS = {1: "rise", 0: "fall"}


# Kit cell logic

def combinational(inputs, logic, description):
    """A Function whose next state ignores the stored one."""
    return Function(tuple(inputs), "Y", lambda levels, state: int(logic(levels)), description)


KIT_LOGIC = {
    "sg13g2_inv_1": combinational(("A",), lambda levels: not levels["A"], "inverter"),
    "sg13g2_a21oi_1": combinational(("A1", "A2", "B1"),
                                    lambda levels: not ((levels["A1"] and levels["A2"]) or levels["B1"]),
                                    "AND-OR-invert, Y = !(A1&A2 | B1)"),
}


def kit_plan(cell):
    """The delay part of a plan. plan_cell needs a held state for its third leakage state, which a
    combinational cell never has, so the plan is put together from its timing groups only."""
    function = KIT_LOGIC[cell]
    machine = Machine(function)
    return CellPlan(name=cell, function=function, machine=machine, timing=timing_groups(machine), power=[],
                    capacitance={}, leakage=[], constraints=[], pulses=[])


@pytest.fixture(scope="module")
def kit_cells():
    """{cell: ports} of the kit cells as signoff extracts them, registered with the characteriser."""
    missing = [cell for cell in KIT_LOGIC if not (EXTRACTED / f"{cell}.spice").is_file()]
    ports = {}
    try:
        if missing:
            extract(ROOT, missing)
        for cell in KIT_LOGIC:
            ports[cell] = netlist_ports(EXTRACTED / f"{cell}.spice", cell)
    except CharError as error:
        # a kit cell that cannot be extracted fails every test that uses it
        pytest.fail(f"no extracted kit cell: {error}")

    # simulate() takes a cell's function from LOGIC by name
    with pytest.MonkeyPatch.context() as patch:
        for cell, function in KIT_LOGIC.items():
            patch.setitem(LOGIC, cell, CellLogic(function))
        yield ports


# One table entry

def entry_runs(plan, related, out_edge, slew, load):
    """Delay runs of every way into one entry of a delay table, keyed as in the whole cell's session."""
    numbers = [number for number, group in enumerate(plan.timing) if group.related == related and out_edge in group.ways]
    if len(numbers) != 1:
        pytest.fail(f"{plan.name}: {len(numbers)} timing groups of {related} move Y to {out_edge}")
    spot = (numbers[0], out_edge, SLEWS_NS.index(slew), LOADS_PF.index(load))
    return [run for run in delay_runs(plan) if run.key[1:5] == spot]


def measured(plan, ports, corner, runs, folder):
    """{run key: (delay, energy)} of delay runs from one session, with their settled states."""
    cell = plan.name
    runs = runs + settled_runs(plan, runs)
    values = simulate(cell, ports, EXTRACTED / f"{cell}.spice", corner, runs, folder)
    settled = settled_leakage(cell, plan, runs, values, corner.vdd)
    found = {}
    for run in runs:
        if run.trace:
            found[run.key] = (values[run.key]["d"], switching_energy(cell, run, values[run.key], settled, corner.vdd))
    return found


def table_energy(found, out_edge):
    """The energy that the table takes for one output edge: that of the slowest way."""
    ways = [value for key, value in found.items() if key[2] == out_edge]
    return max(ways)[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_energy_is_that_of_the_slowest_way(order):
    ways = [(20e-12, 1e-15), (30e-12, -2e-15)]
    found = {("delay", 0, 0, 0, 0, way): ways[at] for way, at in enumerate(order)}
    found[("delay", 0, 1, 0, 0, 0)] = (40e-12, 9e-15)

    assert table_energy(found, 0) == -2e-15
    assert table_energy(found, 1) == 9e-15


# Kit Liberty

class KitTableError(ValueError):
    """A kit Liberty that does not give one energy at the asked point."""


def name_of(group):
    return str(group.args[0]).strip('"')


def kit_library(path, corner):
    """The kit's Liberty, which must be of the corner's voltage and temperature and give energy in pJ."""
    library = read_library(path)
    nominal = (float(library["nom_voltage"]), float(library["nom_temperature"]))
    if not (math.isclose(nominal[0], corner.vdd) and math.isclose(nominal[1], corner.temp)):
        raise KitTableError(f"{path} is at {nominal[0]:g} V and {nominal[1]:g} C, "
                            f"the corner at {corner.vdd:g} V and {corner.temp:g} C")
    units = (library.get_attributes("capacitive_load_unit"), str(library["voltage_unit"]).strip('"'))
    if units != ([[1, "pf"]], "1V"):
        raise KitTableError(f"{path} gives capacitance and voltage in {units}, not pF and V")
    return library


def kit_energy(library, cell, related, out_edge, slew, load):
    """The kit's internal energy of the output edge at a point of its grid (J). Several groups of
    the same pin and edge would leave the choice open, so they fail."""
    cells = [group for group in library.get_groups("cell") if name_of(group) == cell]
    if len(cells) != 1:
        raise KitTableError(f"the library has {len(cells)} cells named {cell}")
    word = EDGE_WORDS[out_edge]
    tables = [table for pin in cells[0].get_groups("pin") if str(pin.get("direction", "")).strip('"') == "output"
              for group in pin.get_groups("internal_power") if str(group.get("related_pin", "")).strip('"') == related
              for table in group.get_groups(f"{word}_power")]
    if len(tables) != 1:
        raise KitTableError(f"{cell} has {len(tables)} {word}_power tables from {related}")
    slews, loads, values = table_grid(tables[0])
    rows = np.flatnonzero(np.isclose(slews, slew, rtol=1e-6, atol=0))
    columns = np.flatnonzero(np.isclose(loads, load, rtol=1e-6, atol=0))
    if len(rows) != 1 or len(columns) != 1:
        raise KitTableError(f"{cell}: {slew:g} ns and {load:g} pF is no point of the {word}_power grid")
    return float(values[rows[0], columns[0]]) * PJ


CASE_CORNER = Corner("typ", "tt", 1.2, 25.0)


def test_kit_energy_at_a_grid_point():
    library = kit_library(CASES / "energy.lib", CASE_CORNER)

    assert kit_energy(library, "case_inv", "A", 0, 0.174, 0.039) == pytest.approx(0.0021e-12, rel=1e-9)
    assert kit_energy(library, "case_inv", "A", 1, 0.174, 0.039) == pytest.approx(0.0018e-12, rel=1e-9)


@pytest.mark.parametrize("cell, related, out_edge, slew, load", [
    ("case_inv", "A", 0, 0.0966, 0.001),
    ("case_inv", "A", 0, 0.0186, 0.0234),
    ("case_buf", "A", 0, 0.0186, 0.001),
    ("case_inv", "B", 0, 0.0186, 0.001),
    ("case_nand2", "A", 0, 0.0186, 0.001),
    ("case_nand2", "A", 1, 0.0186, 0.001),
])
def test_kit_energy_without_one_grid_point_fails(cell, related, out_edge, slew, load):
    library = kit_library(CASES / "energy.lib", CASE_CORNER)

    with pytest.raises(KitTableError):
        kit_energy(library, cell, related, out_edge, slew, load)


def test_garbled_kit_table_fails():
    library = kit_library(CASES / "energy_garbled.lib", CASE_CORNER)

    with pytest.raises(ValueError, match="index"):
        kit_energy(library, "case_inv", "A", 0, 0.0186, 0.001)


@pytest.mark.parametrize("corner", [Corner("typ", "tt", 1.2, 27.0), Corner("typ", "tt", 1.08, 25.0)])
def test_kit_library_of_another_corner_fails(corner):
    with pytest.raises(KitTableError, match="corner"):
        kit_library(CASES / "energy.lib", corner)


def test_kit_library_in_other_units_fails():
    with pytest.raises(KitTableError, match="pF"):
        kit_library(CASES / "energy_femtofarad.lib", CASE_CORNER)


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        kit_library(tmp_path / "nokit.lib", CASE_CORNER)


# Settling window of a two-high stack at the slow corner

# With 1 ns plus 33 kohm a slot, every slew missed the settled share at 300 fF. From 174 ps on,
# only the histories that raise Y in the slot before the edge missed, at the window's start.
STACK_SLEW_NS = 0.174


def test_a21oi_settles_within_the_window_at_slow(kit_cells, tmp_path):
    plan = kit_plan("sg13g2_a21oi_1")
    runs = entry_runs(plan, "A2", 0, STACK_SLEW_NS, LOADS_PF[-1])

    found = measured(plan, kit_cells[plan.name], load_corner("slow"), runs, tmp_path)

    for key, (delay, energy) in found.items():
        print(f"{key}: delay {delay * 1e12:.1f} ps, energy {energy * 1e15:.4f} fJ")
    assert sorted(found) == sorted(run.key for run in runs)
    assert all(delay > 0 and math.isfinite(energy) for delay, energy in found.values())


# Output energy per edge against the kit

KIT_LIBRARY = f"libs.ref/{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
FASTEST_SLEW_NS, LIGHTEST_LOAD_PF = SLEWS_NS[0], LOADS_PF[0]

# A factor of 2 on one edge moves the sum by a third or more, well outside this band.
SUM_BAND = 1.2

SIGN_MISS = ("at typ 25 C, 18.6 ps and 1 fF our fall energy of sg13g2_inv_1 is -0.545 fJ where the kit's is "
             "+1.549 fJ: the fall takes only what VDD gives during the fall, and the input's fast rise kicks Y "
             "to 1.29 V through the gate-drain capacitance, which charge the P device returns to VDD")


@pytest.fixture(scope="module")
def inverter_point(kit_cells, tmp_path_factory):
    """({edge: our energy}, {edge: the kit's energy}) of sg13g2_inv_1 at the fastest slew and lightest load."""
    corner = load_corner("typ", 25.0)
    plan = kit_plan("sg13g2_inv_1")
    runs = [run for edge in (1, 0) for run in entry_runs(plan, "A", edge, FASTEST_SLEW_NS, LIGHTEST_LOAD_PF)]
    found = measured(plan, kit_cells[plan.name], corner, runs, tmp_path_factory.mktemp("inverter"))
    assert all(delay > 0 for delay, _ in found.values())

    library = kit_library(kit_file(KIT_LIBRARY), corner)
    ours = {edge: table_energy(found, edge) for edge in (1, 0)}
    kit = {edge: kit_energy(library, plan.name, "A", edge, FASTEST_SLEW_NS, LIGHTEST_LOAD_PF) for edge in (1, 0)}
    for edge in (1, 0):
        print(f"\nsg13g2_inv_1 {EDGE_WORDS[edge]} at typ 25 C, {FASTEST_SLEW_NS * 1e3:g} ps, {LIGHTEST_LOAD_PF * 1e3:g} fF: "
              f"ours {ours[edge] * 1e15:.4f} fJ, kit {kit[edge] * 1e15:.4f} fJ")
    return ours, kit


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SIGN_MISS)
def test_inverter_fall_energy_has_the_kit_sign(inverter_point):
    ours, kit = inverter_point

    print(f"fall: ours {ours[0] * 1e15:+.4f} fJ, kit {kit[0] * 1e15:+.4f} fJ")
    assert kit[0] != 0
    assert (ours[0] > 0) == (kit[0] > 0)


def test_inverter_rise_and_fall_sum_agrees_with_the_kit(inverter_point):
    ours, kit = inverter_point
    ratio = sum(ours.values()) / sum(kit.values())

    print(f"rise plus fall: ours {sum(ours.values()) * 1e15:.4f} fJ, kit {sum(kit.values()) * 1e15:.4f} fJ, "
          f"ratio {ratio:.3f}, band {1 / SUM_BAND:.3f} to {SUM_BAND:.3f}")
    assert 1 / SUM_BAND <= ratio <= SUM_BAND
