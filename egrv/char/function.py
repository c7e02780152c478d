"""The logic of a state-holding cell: its states, the paths to them and the changes that time it."""

import collections
import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class Function:
    """One output Y stored in the state IQ, with next_state(levels, state) -> 0 or 1.

    `levels` maps each input to 0 or 1 and `state` is the stored value (0 or 1).
    """

    inputs: tuple
    output: str
    next_state: object
    description: str = ""

    def settle(self, levels, state):
        return int(self.next_state(levels, state))

    def decided(self, levels):
        """The stored value that the inputs force whatever the state, or None."""
        results = {self.settle(levels, state) for state in (0, 1)}
        return results.pop() if len(results) == 1 else None


def c_element(inputs):
    def next_state(levels, state):
        values = [levels[name] for name in inputs]
        return 1 if all(values) else 0 if not any(values) else state

    return Function(tuple(inputs), "Y", next_state, f"{len(inputs)}-input Muller C-element")


def c_element_reset(inputs, reset="RESET_B"):
    """C-element whose active-low reset forces the output low."""
    element = c_element(inputs)

    def next_state(levels, state):
        return 0 if levels[reset] == 0 else element.next_state(levels, state)

    return Function((*inputs, reset), "Y", next_state, f"{len(inputs)}-input Muller C-element with {reset}")


def asymmetric_c_element(inputs):
    """C-element that awaits both inputs to rise but only the first to fall: Y = A&(B|Y)."""
    first, second = inputs

    def next_state(levels, state):
        return levels[first] & (levels[second] | state)

    return Function(tuple(inputs), "Y", next_state,
                    f"2-input asymmetric C-element, {first} and {second} raise Y and {first} alone lowers it")


@dataclass(frozen=True)
class State:
    vector: tuple
    stored: int

    def levels(self, function):
        return dict(zip(function.inputs, self.vector))


class Machine:
    """Every state reachable from power-up by single input edges, with the shortest path to each.

    Power-up is at any vector whose inputs decide the state, as a cell with no initial value
    would be started in a testbench.
    """

    def __init__(self, function):
        self.function = function
        self.paths = {}
        queue = collections.deque()
        for vector in itertools.product((0, 1), repeat=len(function.inputs)):
            stored = function.decided(dict(zip(function.inputs, vector)))
            if stored is not None:
                state = State(vector, stored)
                self.paths[state] = (vector,)
                queue.append(state)
        if not self.paths:
            raise ValueError(f"{function.description}: no input vector decides the state at power-up")

        self.changes = []
        while queue:
            state = queue.popleft()
            for index, pin in enumerate(function.inputs):
                end = self.move(state, index)
                if end not in self.paths:
                    self.paths[end] = (*self.paths[state], end.vector)
                    queue.append(end)
                self.changes.append((pin, state, end))

    def move(self, state, index):
        vector = tuple(1 - level if at == index else level for at, level in enumerate(state.vector))
        stored = self.function.settle(dict(zip(self.function.inputs, vector)), state.stored)
        return State(vector, stored)

    def ways(self, state):
        """Paths to a state, one through each state and input edge that lead into it."""
        found = []
        for pin, before, after in self.changes:
            if after == state and before != state:
                found.append((*self.paths[before], state.vector))
        if state in self.paths and len(self.paths[state]) == 1:
            found.append(self.paths[state])
        return sorted(set(found), key=lambda path: (len(path), path))

    def edges(self, pin):
        """(start, end) of every edge of `pin` from a reachable state."""
        return [(before, after) for moved, before, after in self.changes if moved == pin]


def minterm(names, levels):
    """A Liberty condition such as "A&!B", or "1" for no names."""
    if not names:
        return "1"
    return "&".join(name if levels[name] else f"!{name}" for name in names)


def statetable(function):
    """Rows of a Liberty statetable (inputs : IQ : IQ), merged where an input does not matter."""
    rows = set()
    for vector in itertools.product((0, 1), repeat=len(function.inputs)):
        levels = dict(zip(function.inputs, vector))
        decided = function.decided(levels)
        holds = all(function.settle(levels, state) == state for state in (0, 1))
        if decided is None and not holds:
            raise ValueError(f"{function.description}: inputs {vector} invert the state, which a statetable row cannot say")
        rows.add((tuple("H" if level else "L" for level in vector), "HL"[1 - decided] if decided is not None else "N"))

    # merge rows that differ in one input only
    merged = True
    while merged:
        merged = False
        for first, second in itertools.combinations(sorted(rows), 2):
            if first[1] != second[1]:
                continue
            apart = [at for at, (one, two) in enumerate(zip(first[0], second[0])) if one != two]
            if len(apart) == 1 and {first[0][apart[0]], second[0][apart[0]]} == {"H", "L"}:
                words = list(first[0])
                words[apart[0]] = "-"
                rows -= {first, second}
                rows.add((tuple(words), first[1]))
                merged = True
                break

    ordered = sorted(rows, key=lambda row: ("N" == row[1], row[0].count("-") == 0, row))
    return [f"{' '.join(words)} : - : {result}" for words, result in ordered]
