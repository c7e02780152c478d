"""egrv char tables from given run values: worst picks, NaN entries, constraint limits and leakage checks."""

import math

import numpy as np
import pytest

from egrv.char import characterise
from egrv.char.cells import LOGIC
from egrv.char.characterise import (CharError, CellResult, assemble, constraint_searches, constraint_tables,
                                    end_state, main_runs, search_constraints, shortfall, slots_for)
from egrv.char.energy import Trace
from egrv.char.plan import LOADS_PF, plan_cell
from egrv.char.session import Run, node, place
from egrv.ngspice import Corner

CORNER = Corner("typ", "tt", 1.2, 27.0)
VDD = CORNER.vdd
PORTS = ("A", "B", "RESET_B", "Y", "VDD", "VSS")


def reset_plan():
    logic = LOGIC["eg_c2rst_1"]
    return plan_cell("eg_c2rst_1", logic.function, logic.asynchronous)


def traced(run, levels, charge):
    """A trace that draws `charge` from VDD over the run's window besides what a rising output's load takes."""
    before, after = (level * VDD for level in levels)
    middle = (run.start + run.stop) / 2
    time = np.array([0.0, run.start, middle, middle + 1e-12, run.stop])
    span = run.stop - run.start
    load = np.full(time.size, run.load * VDD / span if levels == (0, 1) else 0.0)
    current = charge / span + load
    return Trace(time, current, np.array([before, before, before, after, after]), load)


def run_levels(plan, run):
    if run.key[0] == "delay":
        return (1 - run.key[2], run.key[2])
    stored = end_state(plan.function, run).stored
    return (stored, stored)


def plain_values(plan, runs):
    """Values that assemble accepts for every run: one delay, slew and charge everywhere, held leakage states."""
    values = {}
    for run in runs:
        kind = run.key[0]
        if kind == "delay":
            values[run.key] = {"d": 100e-12, "s": 50e-12, "trace": traced(run, run_levels(plan, run), 0.2e-12)}
        elif kind == "power":
            values[run.key] = {"trace": traced(run, run_levels(plan, run), 1e-15)}
        elif kind == "settled":
            values[run.key] = {"i": 0.0, "y": run.key[2] * VDD}
        elif kind == "cap":
            values[run.key] = {"q": 5e-15 * VDD}
        elif kind == "leak":
            state = plan.leakage[run.key[1]][0]
            found = {"i": -100e-12, "y": state.stored * VDD}
            found.update({f"i_{node(pin)}": 0.0 for pin in plan.function.inputs})
            values[run.key] = found
    return values


def placed(runs):
    slots = slots_for(runs)
    for run in runs:
        place(run, slots)
    return runs


@pytest.fixture
def cell():
    plan = reset_plan()
    runs = placed(main_runs(plan))
    return plan, runs, plain_values(plan, runs)


def assembled(plan, runs, values):
    return assemble(CellResult("eg_c2rst_1", plan, PORTS), runs, values, CORNER)


# Entries left NaN

def test_plain_values_assemble(cell):
    result = assembled(*cell)

    assert all(not np.isnan(table).any() for tables in result.timing.values() for table in tables.values())


def test_missing_delay_run_leaves_nan(cell):
    plan, runs, values = cell
    runs = [run for run in runs if run.key[:5] != ("delay", 0, 1, 3, 3)]
    with pytest.raises(CharError, match="NaN"):
        assembled(plan, runs, values)


def test_missing_power_run_leaves_nan(cell):
    plan, runs, values = cell
    runs = [run for run in runs if run.key[0] != "power" or run.key[1:] != (0, 1, 2)]
    with pytest.raises(CharError, match="NaN"):
        assembled(plan, runs, values)


def test_run_without_values_fails(cell):
    plan, runs, values = cell
    del values[("delay", 0, 1, 3, 3, 0)]
    with pytest.raises(CharError, match="no values"):
        assembled(plan, runs, values)


# Slowest history and largest slew of a table entry

SLOW = {"d": 300e-12, "s": 60e-12, "charge": 0.10e-12}
QUICK = {"d": 200e-12, "s": 90e-12, "charge": 0.12e-12}


@pytest.mark.parametrize("order", [(SLOW, QUICK), (QUICK, SLOW)], ids=["slow first", "slow second"])
def test_slowest_history_sets_the_delay_and_largest_slew_the_slew(cell, order):
    plan, runs, values = cell
    number = next(at for at, group in enumerate(plan.timing) if group.related == "A" and group.when == "B&RESET_B")
    assert len(plan.timing[number].ways[1]) == 2
    i, j = 2, 3
    runs_by_key = {run.key: run for run in runs}
    for way, found in enumerate(order):
        key = ("delay", number, 1, i, j, way)
        values[key] = {"d": found["d"], "s": found["s"], "trace": traced(runs_by_key[key], (0, 1), found["charge"])}

    tables = assembled(plan, runs, values).timing[(number, 1)]

    # the quick history has the larger slew, which is taken, and the larger energy, which is not
    assert tables["delay"][i, j] == SLOW["d"]
    assert tables["transition"][i, j] == QUICK["s"]
    assert tables["energy"][i, j] == pytest.approx(VDD * SLOW["charge"], rel=1e-9, abs=0)


@pytest.mark.parametrize("charges", [(3, 12, 5, 7), (7, 5, 12, 3)], ids=["rising", "falling"])
def test_pin_capacitance_is_geometric_mean_of_extremes(cell, charges):
    plan, runs, values = cell
    keys = sorted(run.key for run in runs if run.key[:2] == ("cap", "A"))
    assert len(keys) == len(charges)
    for key, femtofarads, sign in zip(keys, charges, (1, -1, 1, -1)):
        values[key] = {"q": sign * femtofarads * 1e-15 * VDD}

    capacitance, spread = assembled(plan, runs, values).capacitance["A"]

    assert capacitance == pytest.approx(math.sqrt(3 * 12) * 1e-15, rel=1e-9, abs=0)
    assert spread == pytest.approx(sorted(femtofarads * 1e-15 for femtofarads in charges), rel=1e-9, abs=0)


# Settled leakage of switching energy

def rise_entry(plan):
    number = next(at for at, group in enumerate(plan.timing) if group.related == "A" and group.when == "B&RESET_B")
    return number, ("delay", number, 1, 2, 3, 0)


@pytest.mark.parametrize("currents", [(1e-9, 5e-9), (5e-9, 1e-9)], ids=["rise end leaks less", "rise end leaks more"])
def test_energy_takes_the_leakage_of_its_own_final_state(cell, currents):
    plan, runs, values = cell
    number, key = rise_entry(plan)
    run = next(run for run in runs if run.key == key)
    end = end_state(plan.function, run)
    other = next(state for state in {end_state(plan.function, run) for run in runs if run.trace} if state != end)
    values[("settled", end.vector, end.stored)]["i"] = -currents[0]
    values[("settled", other.vector, other.stored)]["i"] = -currents[1]

    energy = assembled(plan, runs, values).timing[(number, 1)]["energy"][2, 3]

    plain = VDD * 0.2e-12
    assert energy == pytest.approx(plain - VDD * currents[0] * (run.stop - run.start), rel=1e-9, abs=0)


def test_missing_settled_run_fails(cell):
    plan, runs, values = cell
    runs = [run for run in runs if run.key[0] != "settled" or run.key[1:] != ((1, 1, 1), 1)]
    with pytest.raises(CharError, match="no settled run"):
        assembled(plan, runs, values)


@pytest.mark.parametrize("stored", [0, 1])
def test_settled_state_that_does_not_hold_fails(cell, stored):
    plan, runs, values = cell
    key = next(run.key for run in runs if run.key[0] == "settled" and run.key[2] == stored)
    values[key]["y"] = (1 - stored) * VDD
    with pytest.raises(CharError, match="did not hold"):
        assembled(plan, runs, values)


def test_window_that_has_not_settled_fails(cell):
    plan, runs, values = cell
    _, key = rise_entry(plan)
    trace = values[key]["trace"]
    values[key]["trace"] = Trace(trace.time, trace.current, trace.output * 0.99, trace.load)
    with pytest.raises(CharError, match=r"run \('delay'.*not settled"):
        assembled(plan, runs, values)


def test_run_without_trace_fails(cell):
    plan, runs, values = cell
    _, key = rise_entry(plan)
    del values[key]["trace"]
    with pytest.raises(CharError, match="trace"):
        assembled(plan, runs, values)


# Leakage checks

def leakage_key(plan, stored):
    return ("leak", next(number for number, (state, _, _) in enumerate(plan.leakage) if state.stored == stored))


@pytest.mark.parametrize("stored", [0, 1])
def test_leakage_state_just_held_passes(cell, stored):
    plan, runs, values = cell
    key = leakage_key(plan, stored)
    values[key]["y"] = (stored + (0.09 if stored == 0 else -0.09)) * VDD

    assert len(assembled(plan, runs, values).leakage) == 3


@pytest.mark.parametrize("stored", [0, 1])
def test_leakage_state_off_by_a_tenth_fails(cell, stored):
    plan, runs, values = cell
    key = leakage_key(plan, stored)
    values[key]["y"] = (stored + (0.11 if stored == 0 else -0.11)) * VDD
    with pytest.raises(CharError, match="did not hold"):
        assembled(plan, runs, values)


@pytest.mark.parametrize("current", [0.0, 1e-12])
def test_leakage_that_is_not_positive_fails(cell, current):
    plan, runs, values = cell
    values[("leak", 0)]["i"] = current
    with pytest.raises(CharError, match="not positive"):
        assembled(plan, runs, values)


def test_leakage_counts_the_input_sources(cell):
    plan, runs, values = cell
    state = plan.leakage[1][0]
    high = [pin for pin, level in zip(plan.function.inputs, state.vector) if level]
    assert high
    values[("leak", 1)]["i"] = 0.0
    values[("leak", 1)][f"i_{node(high[0])}"] = -50e-12

    condition, watts = assembled(plan, runs, values).leakage[1]

    assert watts == pytest.approx(VDD * 50e-12, rel=1e-9, abs=0)


# Limits of a constraint run

def judged_run():
    run = Run(key=("judged",), path=((1, 1, 1),), events=(), load=LOADS_PF[0] * 1e-12)
    run.origin, run.start, run.stop = 10e-9, 9e-9, 12e-9
    return run


def crossing_values(run, expect, delay, end=None):
    """Values of a run whose output crosses 50% towards `expect` at `delay` after the origin."""
    level = expect * VDD if end is None else end
    return {"end": level, "cross": run.origin + delay, "high": level, "low": level}


REFERENCE = 100e-12


@pytest.mark.parametrize("kind", ["recovery", "pulse"])
@pytest.mark.parametrize("expect", [0, 1])
@pytest.mark.parametrize("push_out, passes", [(0.099, True), (0.101, False)])
def test_push_out_limit(kind, expect, push_out, passes):
    run = judged_run()
    values = crossing_values(run, expect, REFERENCE * (1 + push_out))

    found = shortfall(kind, values, run, expect, REFERENCE, VDD)

    assert found is not None
    assert (found <= 0) == passes


@pytest.mark.parametrize("expect", [0, 1])
@pytest.mark.parametrize("glitch, passes", [(0.099, True), (0.101, False)])
def test_glitch_limit(expect, glitch, passes):
    run = judged_run()
    values = crossing_values(run, expect, REFERENCE)
    if expect:
        values["low"] = (1 - glitch) * VDD
    else:
        values["high"] = glitch * VDD

    found = shortfall("removal", values, run, expect, REFERENCE, VDD)

    assert found is not None
    assert (found <= 0) == passes


@pytest.mark.parametrize("kind", ["recovery", "removal", "pulse"])
@pytest.mark.parametrize("expect", [0, 1])
@pytest.mark.parametrize("off, passes", [(0.09, True), (0.11, False)])
def test_end_level_limit(kind, expect, off, passes):
    run = judged_run()
    end = (expect + (off if expect == 0 else -off)) * VDD
    values = crossing_values(run, expect, REFERENCE, end=end)

    found = shortfall(kind, values, run, expect, REFERENCE, VDD)

    assert (found is not None and found <= 0) == passes


# Largest value over the races and loads of a constraint entry

SHORT_PATH = ((1, 1, 0),)
LONG_PATH = ((1, 1, 1), (1, 1, 0))
# Each limit lies inside every bracket; a pulse bracket starts at a quarter of the slowest ramp (1.04 ns).
LIMITS = {SHORT_PATH: 0.3e-9, LONG_PATH: 0.6e-9,
          ((1, 1, 1), (0, 1, 1)): 1.2e-9, ((1, 1, 1), (1, 0, 1)): 1.4e-9}
# added to every limit at the load that is made the slower one
SLOWER_LOAD = 0.1e-9
# ten halvings of the widest bracket (slowest slews, 0.3 pF) leave about 24 ps
RESOLUTION = 25e-12


def race_gap(kind, entry, run):
    if kind == "pulse":
        return max(event.time for event in run.events)
    pin = entry.related if kind == "recovery" else entry.pin
    return next(event.time for event in run.events if event.pin == pin)


def limit_simulator(plan, slower_load):
    """A stand-in for simulate(): a race passes from its path's limit on, and fails by its end level
    below it. The limit is SLOWER_LOAD later at the load `slower_load` (pF)."""
    searches = constraint_searches(plan)

    def simulate(cell, ports, netlist, corner, runs, folder):
        slots = slots_for(runs)
        values = {}
        for run in runs:
            place(run, slots)
            number, tag = run.key
            kind, _, entry, _, _, _, path, expect, _, _, load = searches[number]
            assert run.load == load
            limit = LIMITS[path] + (SLOWER_LOAD if math.isclose(load, slower_load * 1e-12) else 0.0)
            passes = tag == "reference" or race_gap(kind, entry, run) >= limit
            values[run.key] = crossing_values(run, expect if passes else 1 - expect, REFERENCE)
        return values

    return simulate


@pytest.mark.parametrize("slower_load", [LOADS_PF[0], LOADS_PF[3], LOADS_PF[-1]],
                         ids=["lightest slower", "middle slower", "heaviest slower"])
@pytest.mark.parametrize("reverse", [False, True], ids=["given order", "reversed"])
def test_constraint_keeps_largest_race_and_load(monkeypatch, tmp_path, reverse, slower_load):
    plan = reset_plan()
    for entry in plan.constraints:
        assert entry.races == [(SHORT_PATH, entry.races[0][1])]
        entry.races.append((LONG_PATH, entry.races[0][1]))
    for entry in plan.pulses:
        assert sorted(path for path, _ in entry.starts) == sorted(path for path in LIMITS if len(path) == 2 and path != LONG_PATH)
    if reverse:
        for entry in plan.constraints:
            entry.races.reverse()
        for entry in plan.pulses:
            entry.starts.reverse()
    monkeypatch.setattr(characterise, "simulate", limit_simulator(plan, slower_load))

    states = search_constraints("eg_c2rst_1", PORTS, plan, tmp_path / "unused.spice", CORNER, tmp_path)
    result = constraint_tables(CellResult("eg_c2rst_1", plan, PORTS), states)

    # recovery and removal are searched at the ends of the load axis only
    release_slower = SLOWER_LOAD if slower_load in (LOADS_PF[0], LOADS_PF[-1]) else 0.0
    for entry, table in zip(plan.constraints, result.constraints.values()):
        largest = max(LIMITS[path] for path, _ in entry.races) + release_slower
        assert np.all(table >= largest) and np.all(table < largest + RESOLUTION), (entry.kind, entry.related, table)
    for entry, table in zip(plan.pulses, result.pulses.values()):
        largest = max(LIMITS[path] for path, _ in entry.starts) + SLOWER_LOAD
        assert np.all(table >= largest) and np.all(table < largest + RESOLUTION), table


def test_constraint_search_loads():
    """Recovery and removal at both ends of the load axis, pulses at every load."""
    plan = reset_plan()
    searches = constraint_searches(plan)
    releases = {search[-1] for search in searches if search[0] != "pulse"}
    pulses = {search[-1] for search in searches if search[0] == "pulse"}

    assert releases == {LOADS_PF[0] * 1e-12, LOADS_PF[-1] * 1e-12}
    assert pulses == {load * 1e-12 for load in LOADS_PF}


def test_output_that_does_not_cross_fails():
    run = judged_run()
    values = crossing_values(run, 1, REFERENCE)
    values["cross"] = -1

    with pytest.raises(CharError, match="does not cross 50%"):
        shortfall("recovery", values, run, 1, REFERENCE, VDD)
