"""What to simulate for one cell: timing groups, power groups, pin capacitance, leakage and constraints."""

from dataclasses import dataclass, field

from egrv.char.function import Machine, State, minterm

# The kit's index of TIMING_DELAY_7x7ds1, so that our tables line up with sg13g2_stdcell. Both
# axes are denser at the small end, where delay bends against slew.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Input pins switch no load, so their energy needs fewer slews.
INPUT_POWER_SLEWS_NS = (0.0186, 0.174, 0.6408, 2.5074)

# Constraints are bisected, so each entry costs a dozen runs.
CONSTRAINT_SLEWS_NS = (0.0186, 0.6408, 2.5074)

# A constraint table has no load axis, so each entry is the largest over these loads on Y.
# Recovery and removal peak at one end of the axis, the pulse width at the slowest slew inside it.
CONSTRAINT_LOADS_PF = (LOADS_PF[0], LOADS_PF[-1])
PULSE_LOADS_PF = LOADS_PF

# pin capacitance and leakage run at one quick edge and the lightest load
QUICK_SLEW_NS = 0.05

# histories of a table entry: the first into each start state, then others up to this many in all
MOST_WAYS = 6


@dataclass
class TimingGroup:
    """One Liberty timing group of the output, with the histories that lead to each edge."""

    related: str
    kind: str
    sense: str
    when: str
    # output edge (1 rise, 0 fall) -> [(path, related pin's edge)]
    ways: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.related}-{self.when}-{self.kind}"


@dataclass
class PowerGroup:
    """Internal energy of an input edge that leaves the output alone, under one condition."""

    pin: str
    when: str
    # input edge (1 rise, 0 fall) -> path to the state before it
    paths: dict = field(default_factory=dict)


@dataclass
class Constraint:
    """Recovery or removal of an asynchronous pin against one edge of another input."""

    pin: str
    related: str
    kind: str
    related_edge: int
    # [(path to the start state, stored value that the pin-first order leaves)]
    races: list = field(default_factory=list)


@dataclass
class PulseWidth:
    pin: str
    level: int
    # [(path to the start state, stored value that the pulse must leave)]
    starts: list = field(default_factory=list)


@dataclass
class CellPlan:
    name: str
    function: object
    machine: Machine
    timing: list
    power: list
    capacitance: dict
    leakage: list
    constraints: list
    pulses: list


def plan_cell(name, function, asynchronous=()):
    """Everything that `egrv char` measures for one cell.

    `asynchronous` names the active-low pins that force the state (RESET_B), whose release is
    constrained by recovery and removal against the other inputs and whose active pulse has a
    minimum width.
    """
    machine = Machine(function)
    return CellPlan(
        name=name,
        function=function,
        machine=machine,
        timing=timing_groups(machine, asynchronous),
        power=power_groups(machine),
        capacitance=capacitance_paths(machine),
        leakage=leakage_states(machine),
        constraints=[entry for pin in asynchronous for entry in release_constraints(machine, pin)],
        pulses=[pulse for pin in asynchronous for pulse in active_pulses(machine, pin)],
    )


def timing_groups(machine, asynchronous=()):
    """Output arcs, grouped as Liberty groups them.

    An input edge that moves the output from every state that could move has no condition. It is
    a clear or preset only from an asynchronous pin, and combinational from any other, because
    OpenSTA leaves clear and preset arcs untimed by default. Any other arc gets one group per
    level of the other inputs, and its table is the slowest history into that state. A group
    with several start states takes the first history into each of them before any other.
    """
    function, groups, histories = machine.function, {}, {}
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        switching = [(start, end) for start, end in machine.edges(pin) if start.stored != end.stored]
        for start, end in switching:
            pin_edge, out_edge = end.levels(function)[pin], end.stored
            sense = "positive_unate" if pin_edge == out_edge else "negative_unate"

            # forced: every state with the old output and the old pin level switches
            could = [state for state, _ in machine.edges(pin)
                     if state.stored == start.stored and state.levels(function)[pin] == 1 - pin_edge]
            moves = [(before, after) for before, after in switching
                     if before.stored == start.stored and before.levels(function)[pin] == 1 - pin_edge]
            forced = len(moves) == len(could)
            if not forced:
                kind, when = "combinational", minterm(others, start.levels(function))
            elif pin in asynchronous:
                kind, when = ("preset" if out_edge else "clear"), "1"
            else:
                kind, when = "combinational", "1"

            key = (pin, kind, sense, when)
            groups.setdefault(key, TimingGroup(pin, kind, sense, when))
            histories.setdefault((key, out_edge), []).append([(path, pin_edge) for path in machine.ways(start)])

    for (key, out_edge), per_start in histories.items():
        groups[key].ways[out_edge] = chosen_ways(per_start)
    return list(groups.values())


def chosen_ways(per_start):
    """The first history into each start state, then the others in order up to MOST_WAYS."""
    firsts = list(dict.fromkeys(paths[0] for paths in per_start))
    others = [way for way in dict.fromkeys(way for paths in per_start for way in paths[1:]) if way not in firsts]
    return firsts + others[:max(0, MOST_WAYS - len(firsts))]


def power_groups(machine):
    """Input edges that leave the output alone in both directions, one group per side state."""
    function, groups = machine.function, []
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        quiet = {}
        for start, end in machine.edges(pin):
            if start.stored == end.stored:
                levels = start.levels(function)
                side = (tuple(levels[name] for name in others), start.stored)
                quiet.setdefault(side, {})[1 - levels[pin]] = machine.paths[start]
        for (side, stored), paths in sorted(quiet.items()):
            if set(paths) != {0, 1}:
                continue
            condition = minterm(others, dict(zip(others, side)))
            output = function.output if stored else f"!{function.output}"
            when = output if condition == "1" else f"{condition}&{output}"
            groups.append(PowerGroup(pin, when, paths))
    return groups


def capacitance_paths(machine):
    """pin -> {(input edge, output switches): path to the state before the edge}, shortest first."""
    function, found = machine.function, {}
    for pin in function.inputs:
        kinds = found.setdefault(pin, {})
        for start, end in sorted(machine.edges(pin), key=lambda pair: len(machine.paths[pair[0]])):
            key = (end.levels(function)[pin], start.stored != end.stored)
            kinds.setdefault(key, machine.paths[start])
    return found


def leakage_states(machine):
    """Three states: all inputs low, all inputs high, and the first held 1 with inputs parted."""
    function = machine.function
    chosen = []
    for vector in ((0,) * len(function.inputs), (1,) * len(function.inputs)):
        states = [state for state in machine.paths if state.vector == vector]
        if states:
            chosen.append(min(states, key=lambda state: (len(machine.paths[state]), state.stored)))
    held = sorted((state for state in machine.paths if state.stored == 1 and len(set(state.vector)) > 1
                   and function.decided(state.levels(function)) is None),
                  key=lambda state: (len(machine.paths[state]), state.vector))
    chosen += held[:1]
    if len(chosen) != 3:
        raise ValueError(f"{function.description}: found {len(chosen)} of the three leakage states")
    return [(state, machine.paths[state], state_condition(function, state)) for state in chosen]


def state_condition(function, state):
    levels = state.levels(function)
    output = function.output if state.stored else f"!{function.output}"
    return f"{minterm(function.inputs, levels)}&{output}"


def release_constraints(machine, pin):
    """Recovery and removal of `pin`'s rising (releasing) edge against each edge of another input
    where the order of the two decides the stored value."""
    function, found = machine.function, {}
    index = function.inputs.index(pin)
    for related in function.inputs:
        if related == pin:
            continue
        other = function.inputs.index(related)
        for state in machine.paths:
            if state.vector[index] != 0:
                continue
            related_edge = 1 - state.vector[other]
            pin_first = machine.move(machine.move(state, index), other)
            related_first = machine.move(machine.move(state, other), index)
            if pin_first.stored == related_first.stored:
                continue
            for kind in ("recovery", "removal"):
                entry = found.setdefault((related, kind, related_edge),
                                         Constraint(pin, related, kind, related_edge))
                entry.races.append((machine.paths[state], pin_first.stored if kind == "recovery" else related_first.stored))
    return list(found.values())


def active_pulses(machine, pin):
    """The shortest low pulse on `pin` that still moves the stored value, from each state it moves."""
    function = machine.function
    index = function.inputs.index(pin)
    starts = []
    for state in machine.paths:
        if state.vector[index] != 1:
            continue
        after = machine.move(machine.move(state, index), index)
        if after.stored != state.stored:
            for path in machine.ways(state)[:MOST_WAYS]:
                starts.append((path, after.stored))
    return [PulseWidth(pin, 0, starts)] if starts else []
