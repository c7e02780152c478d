"""egrv char: Liberty tables of each cell from ngspice runs on its extracted netlist."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egrv.char.cells import LOGIC
from egrv.char.energy import TraceError, internal_energy, read_trace
from egrv.char.function import State
from egrv.char.plan import (CONSTRAINT_LOADS_PF, CONSTRAINT_SLEWS_NS, INPUT_POWER_SLEWS_NS, LOADS_PF,
                            PULSE_LOADS_PF, QUICK_SLEW_NS, SLEWS_NS, plan_cell)
from egrv.char.session import Event, Measure, Run, deck_text, node, place, trace_name
from egrv.ngspice import NgspiceError, map_jobs, read_echoed, run_deck

NS, PF = 1e-9, 1e-12

# Simulator settings of every session. Gear integration, since the trapezoidal rule rings on
# the small internal nodes and leaves microamperes of false current in a held state. An operating
# point of a held state must converge from the output's nodeset. Within ngspice's default of 100
# iterations eg_c3_1 holding 1 at A=0 B=1 C=0 did not, and the gmin stepping that followed settled
# in the other stable state, so the limit is 500.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 itl1=500"

# A constraint is the shortest time at which the output still ends right with its delay pushed
# out by at most this share, or an output that must stand moves by at most this share of vdd.
PUSH_OUT = 0.10
GLITCH = 0.10
SEARCH_ROUNDS = 10

# The passing end of a search bracket lies this far past both ramps, and further for a heavier
# load, since Y must swing before the new state latches.
SEARCH_MARGIN = 1.5e-9
SEARCH_OHMS = 20e3

# No job of the pool may hold more than this share of a corner's runs, so that a corner spreads
# over eight cores and no cell's session is left to run alone at the end.
SESSION_SHARE = 1 / 8


class CharError(RuntimeError):
    """Characterisation could not finish."""


@dataclass
class CellResult:
    name: str
    plan: object
    ports: tuple
    timing: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)


def netlist_ports(path, cell):
    """Port order of the cell's subcircuit in an extracted netlist; fails on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{cell}: extracted netlist {path} is missing; run signoff extract first")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    starts = [at for at, line in enumerate(lines) if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]]
    if len(starts) != 1:
        raise CharError(f"{cell}: {path} holds {len(starts)} .subckt {cell} lines")
    ends = [at for at, line in enumerate(lines) if at > starts[0] and line.lower().split()[:1] == [".ends"]]
    if not ends:
        raise CharError(f"{cell}: {path} has no .ends line after .subckt {cell}")
    body = lines[starts[0] + 1:ends[0]]

    # every device names four nets, a model and both sizes, or ngspice would take the model's default size
    devices = [line for line in body if line[:1].upper() == "X"]
    if not devices:
        raise CharError(f"{cell}: {path} has no devices")
    for line in devices:
        words = line.split()
        sizes = {word.split("=")[0].lower() for word in words if "=" in word}
        if len([word for word in words[1:] if "=" not in word]) != 5 or not {"w", "l"} <= sizes:
            raise CharError(f"{cell}: {path} has a garbled device line: {line}")
    return tuple(lines[starts[0]].split()[2:])


# Runs of the main session

def delay_runs(plan, load_axis=LOADS_PF, slew_axis=SLEWS_NS):
    runs = []
    output = plan.function.output
    for number, group in enumerate(plan.timing):
        for out_edge, ways in sorted(group.ways.items()):
            for i, slew in enumerate(slew_axis):
                for j, load in enumerate(load_axis):
                    for way, (path, pin_edge) in enumerate(ways):
                        runs.append(Run(
                            key=("delay", number, out_edge, i, j, way), path=path,
                            events=(Event(group.related, 0.0, slew * NS, pin_edge),), load=load * PF,
                            measures=[Measure("d", "delay", group.related, pin_edge, output, out_edge),
                                      Measure("s", "transition", output, out_edge)],
                            trace=output, settles=out_edge))
    return runs


def power_runs(plan):
    runs = []
    for number, group in enumerate(plan.power):
        for edge, path in sorted(group.paths.items()):
            for i, slew in enumerate(INPUT_POWER_SLEWS_NS):
                runs.append(Run(
                    key=("power", number, edge, i), path=path,
                    events=(Event(group.pin, 0.0, slew * NS, edge),), load=LOADS_PF[0] * PF,
                    trace=plan.function.output))
    return runs


def capacitance_runs(plan):
    runs = []
    for pin, kinds in plan.capacitance.items():
        for (edge, switches), path in sorted(kinds.items()):
            runs.append(Run(
                key=("cap", pin, edge, switches), path=path,
                events=(Event(pin, 0.0, QUICK_SLEW_NS * NS, edge),), load=LOADS_PF[0] * PF,
                measures=[Measure("q", "charge", f"vin_{node(pin)}")]))
    return runs


def leakage_runs(plan):
    """A DC operating point in each state, the output held by a nodeset. A transient run would
    not do: the stack's inner nodes settle through leakage alone, over microseconds."""
    currents = [Measure("i", "current", "vvdd")]
    currents += [Measure(f"i_{node(pin)}", "current", f"vin_{node(pin)}") for pin in plan.function.inputs]
    return [Run(key=("leak", number), path=(state.vector,), events=(), load=LOADS_PF[0] * PF, analysis="op",
                start_level=state.stored, measures=[*currents, Measure("y", "level", plan.function.output)])
            for number, (state, _, _) in enumerate(plan.leakage)]


def end_state(function, run):
    """The state that a run's path and events leave: its input vector and stored value."""
    levels = dict(zip(function.inputs, run.path[0]))
    stored = function.decided(levels)
    if stored is None:
        raise CharError(f"run {run.key} starts at {run.path[0]}, which does not decide the state")
    steps = [dict(zip(function.inputs, vector)) for vector in run.path[1:]]
    steps += [{event.pin: event.level} for event in sorted(run.events, key=lambda event: event.time)]
    for step in steps:
        levels.update(step)
        stored = function.settle(levels, stored)
    return State(tuple(levels[pin] for pin in function.inputs), stored)


def settled_runs(plan, runs):
    """An operating point in the final state of every traced run, whose supply current is the
    leakage that the run's switching energy leaves out."""
    output = plan.function.output
    states = sorted({end_state(plan.function, run) for run in runs if run.trace},
                    key=lambda state: (state.vector, state.stored))
    return [Run(key=("settled", state.vector, state.stored), path=(state.vector,), events=(), load=LOADS_PF[0] * PF,
                analysis="op", start_level=state.stored,
                measures=[Measure("i", "current", "vvdd"), Measure("y", "level", output)])
            for state in states]


def main_runs(plan):
    runs = delay_runs(plan) + power_runs(plan)
    return runs + settled_runs(plan, runs) + capacitance_runs(plan) + leakage_runs(plan)


def slots_for(runs):
    return max(len(run.path) for run in runs) - 1


def simulate(cell, ports, netlist, corner, runs, folder, slots=None):
    """{run key: {measure: value}} from one ngspice session.

    `slots` is the number of history slots, by default the longest path's. The parts of one
    cell's runs give all of that cell's, so that a run is timed alike in whichever part it falls.
    """
    slots = slots_for(runs) if slots is None else slots
    for run in runs:
        place(run, slots)
    inputs, outputs = session_pins(cell, ports)
    deck, names = deck_text(cell, ports, inputs, outputs, Path(netlist).resolve(), corner, slots, runs, OPTIONS)

    # traces of an earlier session in this folder must not stand in for missing ones
    folder = Path(folder)
    for old in folder.glob(trace_name("*")):
        old.unlink()

    where = f"{cell} at {corner.name} ({folder})"
    text = run_deck(folder, deck, "session.sp")
    values = read_echoed(text, names, where=where)
    results = {}
    for (number, name), value in values.items():
        results.setdefault(runs[number].key, {})[name] = value
    for number, run in enumerate(runs):
        if run.trace:
            try:
                results.setdefault(run.key, {})["trace"] = read_trace(folder / trace_name(number), run.trace)
            except TraceError as error:
                raise CharError(f"{where}: run {run.key}: {error}") from error
    return results


def session_pins(cell, ports):
    function = LOGIC[cell].function
    missing = [pin for pin in (*function.inputs, function.output) if pin not in ports]
    if missing:
        raise CharError(f"{cell}: the extracted netlist has no port {', '.join(missing)}")
    return list(function.inputs), [function.output]


# Tables

def run_energy(name, run, found, settled, vdd, levels):
    """Internal energy of a run's window from its trace (J), see egrv.char.energy."""
    if "trace" not in found:
        raise CharError(f"{name}: run {run.key} has no trace")

    # A settling run ends where ngspice stopped it. One that ran its whole window out is judged
    # there, and fails unless its output had settled after all.
    trace = found["trace"]
    stop = float(trace.time[-1]) if run.settles is not None else run.stop
    try:
        return internal_energy(trace, run.start, stop, vdd, settled[run.key], levels)
    except TraceError as error:
        raise CharError(f"{name}: run {run.key}: {error}") from error


def switching_energy(name, run, found, settled, vdd):
    """Internal energy of a delay run, whose output moves from one rail to the other (J)."""
    out_edge = run.key[2]
    return run_energy(name, run, found, settled, vdd, (1 - out_edge, out_edge))


def held(name, what, found, stored, vdd):
    """Fail unless an operating point kept the output within a tenth of vdd of its stored value."""
    level = found["y"] / vdd
    if abs(level - stored) > 0.1:
        raise CharError(f"{name}: {what} did not hold its output ({level:.2f} vdd)")


def settled_leakage(name, plan, runs, values, vdd):
    """{run key: current drawn from VDD in the run's final state} for every traced run."""
    currents = {}
    for run in runs:
        if run.key[0] != "settled":
            continue
        found = values.get(run.key)
        if found is None:
            raise CharError(f"{name}: run {run.key} gave no values")
        stored = run.key[2]
        held(name, f"the settled state {run.key[1]} with {plan.function.output}={stored}", found, stored, vdd)
        currents[run.key[1:]] = -found["i"]
    leakage = {}
    for run in runs:
        if run.trace:
            state = end_state(plan.function, run)
            if (state.vector, state.stored) not in currents:
                raise CharError(f"{name}: no settled run for the final state of run {run.key}")
            leakage[run.key] = currents[(state.vector, state.stored)]
    return leakage


def assemble(result, runs, values, corner):
    plan, vdd = result.plan, corner.vdd
    shape = (len(SLEWS_NS), len(LOADS_PF))
    for number, group in enumerate(plan.timing):
        for out_edge in group.ways:
            tables = {name: np.full(shape, np.nan) for name in ("delay", "transition", "energy")}
            result.timing[(number, out_edge)] = tables
    for number, group in enumerate(plan.power):
        for edge in group.paths:
            result.power[(number, edge)] = np.full(len(INPUT_POWER_SLEWS_NS), np.nan)
    charges = {}
    settled = settled_leakage(result.name, plan, runs, values, vdd)

    for run in runs:
        found = values.get(run.key)
        if found is None:
            raise CharError(f"{result.name}: run {run.key} gave no values")
        kind = run.key[0]
        if kind == "delay":
            _, number, out_edge, i, j, _ = run.key
            tables = result.timing[(number, out_edge)]
            delay = found["d"]
            if delay <= 0:
                raise CharError(f"{result.name}: run {run.key} gives a delay of {delay:.4g} s")
            energy = switching_energy(result.name, run, found, settled, vdd)
            # The slowest history sets the delay and its energy goes with it. The slew is the
            # largest on its own, since a quicker history can end in a slower edge.
            if math.isnan(tables["delay"][i, j]) or delay > tables["delay"][i, j]:
                tables["delay"][i, j] = delay
                tables["energy"][i, j] = energy
            if math.isnan(tables["transition"][i, j]) or found["s"] > tables["transition"][i, j]:
                tables["transition"][i, j] = found["s"]
        elif kind == "power":
            _, number, edge, i = run.key
            stored = end_state(plan.function, run).stored
            result.power[(number, edge)][i] = run_energy(result.name, run, found, settled, vdd, (stored, stored))
        elif kind == "cap":
            charges.setdefault(run.key[1], []).append(abs(found["q"]) / vdd)
        elif kind == "leak":
            number = run.key[1]
            state, _, condition = plan.leakage[number]
            held(result.name, f"the leakage state {condition}", found, state.stored, vdd)
            # every source, the inputs' gate leakage too
            watts = -vdd * found["i"] - sum(vdd * level * found[f"i_{node(pin)}"]
                                             for pin, level in zip(plan.function.inputs, state.vector))
            if watts <= 0:
                raise CharError(f"{result.name}: leakage in {condition} is {watts:.3g} W, not positive")
            result.leakage.append((condition, watts))

    for pin, values_of_pin in charges.items():
        # The pin's edges load the driver differently when the output moves. The geometric mean
        # of the extremes lies closest, as a ratio, to every one of them.
        result.capacitance[pin] = (math.sqrt(min(values_of_pin) * max(values_of_pin)), sorted(values_of_pin))

    for key, tables in result.timing.items():
        for name, table in tables.items():
            if np.isnan(table).any():
                raise CharError(f"{result.name}: the {name} table of timing group {key} keeps a NaN")
    for key, table in result.power.items():
        if np.isnan(table).any():
            raise CharError(f"{result.name}: the energy table of power group {key} keeps a NaN")
    return result


# Constraints

@dataclass
class Search:
    """Bisection of one constraint entry for one race: `low` fails, `high` passes."""

    key: tuple
    path: tuple
    expect: int
    low: float
    high: float
    reference: float = None
    low_shortfall: float = None
    high_shortfall: float = None
    kept: str = ""


def constraint_events(kind, entry, pin_slew, related_slew, gap):
    """Events of a recovery, removal or pulse run at the given gap (s)."""
    if kind == "pulse":
        return (Event(entry.pin, 0.0, pin_slew, entry.level), Event(entry.pin, gap, pin_slew, 1 - entry.level))
    release = Event(entry.pin, 0.0 if kind == "recovery" else gap, pin_slew, 1)
    related = Event(entry.related, gap if kind == "recovery" else 0.0, related_slew, entry.related_edge)
    return (release, related) if gap is not None else (release,)


def constraint_run(key, kind, entry, path, pin_slew, related_slew, load, gap, output, reference=False):
    if reference:
        # the output's own delay with the race left out, for push-out
        events = (Event(entry.pin, 0.0, pin_slew, entry.level if kind == "pulse" else 1),)
    else:
        events = constraint_events(kind, entry, pin_slew, related_slew, gap)
    return Run(key=key, path=path, events=events, load=load,
               measures=[Measure("end", "level", output), Measure("cross", "crossing", output),
                         Measure("high", "max", output), Measure("low", "min", output)])


def crossing(values, run):
    """Time of the output's last 50% crossing, from the run's origin (s)."""
    if values["cross"] < 0:
        raise CharError(f"run {run.key}: the output does not cross 50% in its window")
    return values["cross"] - run.origin


def shortfall(kind, values, run, expect, reference, vdd):
    """How far a run is from failing: negative passes, positive fails, None where the output ends wrong.

    Recovery and pulse width judge the push-out of the output's delay, removal the glitch on an
    output that must stand.
    """
    if abs(values["end"] / vdd - expect) > GLITCH:
        return None
    if kind == "removal":
        away = (values["high"] / vdd) if expect == 0 else (1 - values["low"] / vdd)
        return away - GLITCH
    return crossing(values, run) / reference - 1 - PUSH_OUT


def next_gap(state):
    """False position where both ends have a shortfall, else halving."""
    width = state.high - state.low
    if state.low_shortfall is not None and state.high_shortfall is not None and state.low_shortfall > state.high_shortfall:
        gap = state.high - state.high_shortfall * width / (state.high_shortfall - state.low_shortfall)
        return min(max(gap, state.low + 0.02 * width), state.high - 0.02 * width)
    return (state.low + state.high) / 2


def narrow(state, gap, found):
    """Keep the passing and the failing end. An end kept twice in a row has its shortfall halved
    (the Illinois rule), since push-out flattens far from the limit and plain false position
    would creep in from one side only."""
    if found is not None and found <= 0:
        state.high, state.high_shortfall = gap, found
        if state.kept == "high" and state.low_shortfall is not None:
            state.low_shortfall /= 2
        state.kept = "high"
    else:
        state.low, state.low_shortfall = gap, found
        if state.kept == "low" and state.high_shortfall is not None:
            state.high_shortfall /= 2
        state.kept = "low"


def constraint_searches(plan):
    """(kind, entry index, entry, i, j, race, path, expect, pin slew, related slew, load) of every search."""
    searches = []
    for load in CONSTRAINT_LOADS_PF:
        for number, entry in enumerate(plan.constraints):
            for i, pin_slew in enumerate(CONSTRAINT_SLEWS_NS):
                for j, related_slew in enumerate(CONSTRAINT_SLEWS_NS):
                    for race, (path, expect) in enumerate(entry.races):
                        searches.append((entry.kind, number, entry, i, j, race, path, expect, pin_slew * NS,
                                         related_slew * NS, load * PF))
    for load in PULSE_LOADS_PF:
        for number, entry in enumerate(plan.pulses):
            for i, pin_slew in enumerate(CONSTRAINT_SLEWS_NS):
                for race, (path, expect) in enumerate(entry.starts):
                    searches.append(("pulse", number, entry, i, 0, race, path, expect, pin_slew * NS, pin_slew * NS,
                                     load * PF))
    return searches


def search_constraints(name, ports, plan, netlist, corner, folder, chosen=None):
    """{search number: Search} of the searches numbered in `chosen` (all by default), bisected
    in rounds of one session each."""
    output, vdd = plan.function.output, corner.vdd
    searches = constraint_searches(plan)
    chosen = range(len(searches)) if chosen is None else chosen

    # round 0: the reference delay and both ends of the bracket
    states = {}
    runs = []
    for number in chosen:
        kind, index, entry, i, j, race, path, expect, pin_slew, related_slew, load = searches[number]
        ramps = (pin_slew + related_slew) * 1.0 / 0.6
        low = -ramps - 0.2e-9 if kind != "pulse" else pin_slew / 0.6 * 0.25
        high = ramps + SEARCH_MARGIN + SEARCH_OHMS * load
        states[number] = Search((kind, index, i, j, race, load), path, expect, low, high)
        common = (kind, entry, path, pin_slew, related_slew, load)
        runs.append(constraint_run((number, "reference"), *common, None, output, True))
        runs.append(constraint_run((number, "low"), *common, low, output))
        runs.append(constraint_run((number, "high"), *common, high, output))
    if not runs:
        return states
    values = simulate(name, ports, netlist, corner, runs, Path(folder) / "round0")
    by_key = {run.key: run for run in runs}
    for number, state in states.items():
        kind, expect = searches[number][0], state.expect
        reference_run = by_key[(number, "reference")]
        state.reference = crossing(values[(number, "reference")], reference_run)
        for end in ("low", "high"):
            found = shortfall(kind, values[(number, end)], by_key[(number, end)], expect, state.reference, vdd)
            ok = found is not None and found <= 0
            if ok != (end == "high"):
                raise CharError(f"{name}: {kind} search {state.key} {'passes' if ok else 'fails'} at its {end} end "
                                f"({getattr(state, end) * 1e12:.0f} ps)")
            setattr(state, f"{end}_shortfall", found)

    for round_number in range(1, SEARCH_ROUNDS + 1):
        runs = []
        gaps = {number: next_gap(state) for number, state in states.items()}
        for number in states:
            kind, index, entry, i, j, race, path, expect, pin_slew, related_slew, load = searches[number]
            runs.append(constraint_run((number, "middle"), kind, entry, path, pin_slew, related_slew, load, gaps[number],
                                       output))
        values = simulate(name, ports, netlist, corner, runs, Path(folder) / f"round{round_number}")
        for run in runs:
            number = run.key[0]
            kind, state = searches[number][0], states[number]
            narrow(state, gaps[number], shortfall(kind, values[(number, "middle")], run, state.expect, state.reference, vdd))
    return states


def constraint_tables(result, states):
    """Fill the constraint and pulse tables; the slowest race at any of its loads sets each entry."""
    plan = result.plan
    size = len(CONSTRAINT_SLEWS_NS)
    for number, entry in enumerate(plan.constraints):
        result.constraints[number] = np.full((size, size), np.nan)
    for number, entry in enumerate(plan.pulses):
        result.pulses[number] = np.full(size, np.nan)
    for state in states.values():
        kind, index, i, j, _, _ = state.key
        table = result.pulses[index] if kind == "pulse" else result.constraints[index]
        spot = (i,) if kind == "pulse" else (i, j)
        if np.isnan(table[spot]) or state.high > table[spot]:
            table[spot] = state.high
    for table in [*result.constraints.values(), *result.pulses.values()]:
        if np.isnan(table).any():
            raise CharError(f"{result.name}: a constraint table keeps a NaN")
    return result


# Whole library

@dataclass
class Job:
    """One part of a cell's work for the pool: main runs, or a group of constraint searches."""

    name: str
    part: str
    number: int
    runs: list = field(default_factory=list)
    searches: list = field(default_factory=list)

    @property
    def cost(self):
        """Runs, a search counted once for each of its sessions."""
        return len(self.runs) + (SEARCH_ROUNDS + 3) * len(self.searches)

    @property
    def folder(self):
        return f"{self.part}{self.number + 1}"


def split(items, parts):
    """Items dealt into parts in turn, so that every part takes some of each kind."""
    return [items[at::parts] for at in range(parts)]


def plan_jobs(plans):
    """Jobs of every cell, none longer than SESSION_SHARE of the corner's runs."""
    mains = {name: main_runs(plan) for name, plan in plans.items()}
    searches = {name: list(range(len(constraint_searches(plan)))) for name, plan in plans.items()}
    total = sum(Job(name, "", 0, mains[name], searches[name]).cost for name in plans)
    limit = max(1, math.floor(total * SESSION_SHARE))

    jobs = []
    for name in plans:
        parts = math.ceil(len(mains[name]) / limit)
        jobs += [Job(name, "main", number, runs) for number, runs in enumerate(split(mains[name], parts))]
        if searches[name]:
            groups = math.ceil(Job(name, "", 0, searches=searches[name]).cost / limit)
            jobs += [Job(name, "constraints", number, searches=chosen)
                     for number, chosen in enumerate(split(searches[name], groups))]

    # longest first, so that the last job to start is a short one
    jobs.sort(key=lambda job: job.cost, reverse=True)
    return mains, jobs


def characterise(names, netlists, corner, folder, workers=None):
    """{cell: CellResult}, with one worker per core over the parts of every cell."""
    plans = {name: plan_cell(name, LOGIC[name].function, LOGIC[name].asynchronous) for name in names}
    ports = {name: netlist_ports(netlists[name], name) for name in names}
    mains, jobs = plan_jobs(plans)

    def run_job(job):
        where = Path(folder) / job.name / job.folder
        if job.part == "main":
            return simulate(job.name, ports[job.name], netlists[job.name], corner, job.runs, where,
                            slots=slots_for(mains[job.name]))
        return search_constraints(job.name, ports[job.name], plans[job.name], netlists[job.name], corner, where,
                                  job.searches)

    try:
        found = map_jobs(run_job, jobs, workers)
    except NgspiceError as error:
        raise CharError(str(error)) from error

    values = {name: {} for name in names}
    states = {name: {} for name in names}
    for job, part in zip(jobs, found):
        (values if job.part == "main" else states)[job.name].update(part)

    results = {}
    for name in names:
        result = CellResult(name, plans[name], ports[name])
        assemble(result, mains[name], values[name], corner)
        if plans[name].constraints or plans[name].pulses:
            constraint_tables(result, states[name])
        results[name] = result
    return results
