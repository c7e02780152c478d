"""Keeper trial of a weak-feedback C-element: contention and hold droop for each candidate keeper."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from egrv.ngspice import Corner, NgspiceError, map_jobs, read_measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
STUDIES = ROOT / "studies"
LIMITS = ROOT / "signoff" / "egrv.limits.toml"
COMMAND = ".venv/bin/python studies/run_keeper.py"
DEFAULT_CELL = "eg_c2wk_1"

CONTENTION_WINDOW_NS = 10

# "Well under" the hold limit means at most half of it.
HOLD_SHARE_OF_LIMIT = 0.5

# The kit draws no device narrower than 0.30 um (its bus keeper sg13g2_sighold
# is 0.30/0.70 um), and a keeper of that width needs no dog-bone at its
# contacts. Among those we take the shortest whose margin is within this many
# ps of their best, since a short keeper keeps the cell narrow.
PREFERRED_WIDTH_UM = 0.30
PREFERENCE_TOLERANCE_PS = 10.0

STARTING_KEEPER = (1.20, 0.13)
CANDIDATES = [
    STARTING_KEEPER,
    (0.15, 0.30), (0.15, 0.40), (0.15, 0.50),
    (0.30, 0.40), (0.30, 0.50), (0.30, 0.60), (0.30, 0.70),
    (0.30, 0.80), (0.30, 0.90), (0.30, 1.00),
]

# eg_c2wk_2 may take 11 sites, which leave room for a keeper gate of at most 0.55 um
C2WK_2_SITES = 11
C2WK_2_MAX_KEEPER_LENGTH_UM = 0.55

NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")

CONTENTION_MEASURES = ("contention_rise", "contention_fall")
CONTENTION_CHECKS = ("y_start_rise", "y_start_fall", "y_end_rise", "y_end_fall")
HOLD_STATES = ("high_ab", "high_ba", "low_ab", "low_ba")
HOLD_MEASURES = tuple(
    f"{kind}_{state}"
    for state in HOLD_STATES
    for kind in ("y_set", "y_end", "y_min" if state.startswith("high") else "y_max")
)


class TrialError(RuntimeError):
    """A trial run could not be made or its log cannot be read."""


@dataclass(frozen=True)
class Cell:
    """A cell on trial. Its schematic, decks, spec rows, run folder and report follow from its name."""

    name: str
    sites: int | None = None
    max_keeper_length_um: float | None = None

    @property
    def short_name(self):
        return self.name.removeprefix("eg_")

    @property
    def drive(self):
        return self.name.rsplit("_", 1)[1]

    @property
    def schematic(self):
        return ROOT / "schematics" / f"{self.name}.spice"

    @property
    def contention_deck(self):
        return f"keeper_{self.short_name}.sp"

    @property
    def hold_deck(self):
        return f"keeper_hold_{self.short_name}.sp"

    @property
    def contention_rows(self):
        return tuple(f"contention_{self.short_name}_{edge}" for edge in ("rise", "fall"))

    @property
    def hold_rows(self):
        return tuple(f"hold_{self.short_name}_{level}" for level in ("high", "low"))

    @property
    def run_root(self):
        return ROOT / "build" / f"keeper_{self.short_name}"

    @property
    def report(self):
        return ROOT / "reports" / f"keeper_{self.short_name}.md"

    @property
    def command(self):
        return COMMAND if self.name == DEFAULT_CELL else f"{COMMAND} --cell {self.name}"

    def too_long(self, length):
        bound = self.max_keeper_length_um
        return bound is not None and length > bound and not math.isclose(length, bound)


CELLS = {
    cell.name: cell
    for cell in (
        Cell("eg_c2wk_1"),
        Cell("eg_c2wk_2", sites=C2WK_2_SITES, max_keeper_length_um=C2WK_2_MAX_KEEPER_LENGTH_UM),
    )
}


def cell_named(name):
    if name not in CELLS:
        raise TrialError(f"no keeper trial for {name}, only for {', '.join(CELLS)}")
    return CELLS[name]


@dataclass
class Spec:
    cell: Cell
    row_loads: int
    contention_limit_ps: float
    contention_corners: list
    hold_limit_pct: float
    hold_corners: list


@dataclass
class Result:
    """Figures of one keeper. None in a contention entry means no switch."""

    width: float
    length: float
    contention: dict = field(default_factory=dict)
    y_end: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    hold_end: dict = field(default_factory=dict)


def keeper_label(width, length):
    return f"W={width:.2f}u L={length:.2f}u"


# Specification

class Limits:
    """The corners and rows of the locked specification, as both schematic trials read them."""

    def __init__(self, path):
        self.path = path
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TrialError(f"cannot read {path}: {error}") from error

        self.corners = {}
        for entry in data.get("corner", []):
            try:
                self.corners[entry["name"]] = (entry["process"], float(entry["vdd"]))
            except (KeyError, TypeError, ValueError) as error:
                raise TrialError(f"garbled corner in {path}: {entry!r}") from error
        self.rows = {row.get("name"): row for row in data.get("spec", [])}

    def row(self, name):
        if name not in self.rows:
            raise TrialError(f"spec row {name} missing from {self.path}")
        return self.rows[name]

    @staticmethod
    def single_temp(entry):
        temps = entry.get("at", {}).get("temp")
        if not isinstance(temps, list) or len(temps) != 1:
            raise TrialError(f"spec row {entry['name']} needs one temperature")
        return float(temps[0])


def load_spec(name=DEFAULT_CELL, path=LIMITS):
    cell = cell_named(name)
    limits = Limits(path)
    corners, row, single_temp = limits.corners, limits.row, limits.single_temp

    def corner_list(names, temp):
        missing = [name for name in names if name not in corners]
        if missing or not names:
            raise TrialError(f"corners {missing or names} not defined in {path}")
        return [Corner(name, *corners[name], temp) for name in names]

    rise, fall = (row(name) for name in cell.contention_rows)
    high, low = (row(name) for name in cell.hold_rows)
    for first, second in ((rise, fall), (high, low)):
        for key in ("max", "corners", "at"):
            if first.get(key) != second.get(key):
                raise TrialError(f"{first['name']} and {second['name']} differ in {key}")

    # The rows' description is compared with the deck's loads in the report.
    row_loads = set()
    for entry in (rise, fall):
        match = re.search(r"\b(\w+) sg13g2_inv_1 loads\b", entry.get("about", ""))
        if not match or match.group(1) not in NUMBER_WORDS:
            raise TrialError(f"spec row {entry['name']} names no count of sg13g2_inv_1 loads")
        row_loads.add(NUMBER_WORDS.index(match.group(1)))
    if len(row_loads) != 1:
        raise TrialError(f"{rise['name']} and {fall['name']} name different loads")

    return Spec(
        cell=cell,
        row_loads=row_loads.pop(),
        contention_limit_ps=float(rise["max"]),
        contention_corners=corner_list(rise.get("corners", []), single_temp(rise)),
        hold_limit_pct=float(high["max"]),
        hold_corners=corner_list(high.get("corners", list(corners)), single_temp(high)),
    )


# Deck preparation

def set_keeper(schematic_text, width, length):
    """Return the schematic with W and L of XKN and XKP replaced."""
    lines = schematic_text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        name = line.split()[0] if line.split() else ""
        if name in ("XKN", "XKP"):
            new, count = re.subn(
                r"\bw=\S+\s+l=\S+", f"w={width:.2f}u l={length:.2f}u", line
            )
            if count != 1 or name in found:
                raise TrialError(f"cannot set the keeper on line: {line}")
            lines[index] = new
            found.add(name)
    if found != {"XKN", "XKP"}:
        raise TrialError("XKN or XKP missing from the schematic")
    return "\n".join(lines) + "\n"


def set_corner(deck_text, corner):
    """Return the deck with its model section, temperature and vdd replaced."""
    replacements = (
        (r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib mos_{corner.process}"),
        (r"^\.temp \S+$", f".temp {corner.temp:g}"),
        (r"^\.param vdd=\S+$", f".param vdd={corner.vdd:.2f}"),
    )
    for pattern, line in replacements:
        deck_text, count = re.subn(pattern, line, deck_text, flags=re.MULTILINE)
        if count != 1:
            raise TrialError(f"deck line {pattern!r} found {count} times")
    return deck_text


def deck_loads(deck_text, cell_name):
    """Return the number of sg13g2_inv_1 loads on Y, which every instance of the cell must share."""
    instances = [line.split() for line in deck_text.splitlines() if line[:1].lower() == "x"]
    outputs = [fields[3] for fields in instances if fields[-1] == cell_name]
    counts = {
        sum(1 for fields in instances if fields[-1] == "sg13g2_inv_1" and fields[2] == output)
        for output in outputs
    }
    if len(counts) != 1:
        raise TrialError(f"the instances of {cell_name} carry {sorted(counts)} loads, not one count")
    return counts.pop()


def read_keeper(schematic_text):
    """Return (W, L) in um of XKN and XKP, which must agree."""
    sizes = {}
    for line in schematic_text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("XKN", "XKP"):
            match = re.search(r"\bw=([\d.]+)u\s+l=([\d.]+)u", line)
            if not match:
                raise TrialError(f"cannot read the keeper on line: {line}")
            sizes[fields[0]] = (float(match.group(1)), float(match.group(2)))
    if set(sizes) != {"XKN", "XKP"}:
        raise TrialError("XKN or XKP missing from the schematic")
    return sizes["XKN"], sizes["XKP"]


# Figures

def contention_figures(values, vdd):
    """Return ({edge: ps or None}, {edge: Y at the window end})."""
    if values["y_start_rise"] > 0.1 * vdd:
        raise TrialError("Y was not low before the later input rose")
    if values["y_start_fall"] < 0.9 * vdd:
        raise TrialError("Y was not high before the later input fell")
    delays, ends = {}, {}
    for edge in ("rise", "fall"):
        delay = values[f"contention_{edge}"]
        if delay is not None and delay <= 0:
            raise TrialError(f"contention_{edge} is not positive: {delay}")
        delays[edge] = None if delay is None else delay * 1e12
        ends[edge] = values[f"y_end_{edge}"]
    return delays, ends


def hold_figures(values, vdd):
    """Return ({state: worst droop %}, {state: droop % at the end}).

    None means the state could not be set through the inputs.
    """
    worst, end = {}, {}
    for state in HOLD_STATES:
        level = values[f"y_set_{state}"]
        if state.startswith("high"):
            set_ok = level >= 0.9 * vdd
            excursion = vdd - values[f"y_min_{state}"]
            final = vdd - values[f"y_end_{state}"]
        else:
            set_ok = level <= 0.1 * vdd
            excursion = values[f"y_max_{state}"]
            final = values[f"y_end_{state}"]
        worst[state] = 100 * excursion / vdd if set_ok else None
        end[state] = 100 * final / vdd if set_ok else None
    return worst, end


def worst_of(figures):
    """Return (label, value) of the largest figure. None ranks above every number."""
    if not figures:
        raise TrialError("no figures to pick the worst from")
    worst_label, worst_value = None, None
    for label, value in figures.items():
        if value is not None and (not isinstance(value, float) or not math.isfinite(value)):
            raise TrialError(f"figure {label} is not a number: {value!r}")
        if worst_label is None:
            worst_label, worst_value = label, value
        elif worst_value is None:
            continue
        elif value is None or value > worst_value:
            worst_label, worst_value = label, value
    return worst_label, worst_value


def choose(results, spec):
    """Return the chosen Result and the rule's notes for each keeper."""
    hold_bound = HOLD_SHARE_OF_LIMIT * spec.hold_limit_pct
    eligible, notes = [], {}
    for result in results:
        _, contention = worst_of(result.contention)
        _, droop = worst_of(result.hold)
        if spec.cell.too_long(result.length):
            notes[(result.width, result.length)] = f"too long for the cell's {spec.cell.sites} sites"
        elif contention is None:
            notes[(result.width, result.length)] = "does not switch"
        elif contention > spec.contention_limit_ps:
            notes[(result.width, result.length)] = "over the contention limit"
        elif droop is None:
            notes[(result.width, result.length)] = "hold state not set"
        elif droop > hold_bound:
            notes[(result.width, result.length)] = f"droop over {hold_bound:g}%"
        else:
            notes[(result.width, result.length)] = "eligible"
            eligible.append((spec.contention_limit_ps - contention, result))
    if not eligible:
        raise TrialError("no candidate keeper meets both the contention and hold bounds")

    wide = [(margin, result) for margin, result in eligible
            if math.isclose(result.width, PREFERRED_WIDTH_UM)]
    if not wide:
        return max(eligible, key=lambda item: item[0])[1], notes
    best_margin = max(margin for margin, _ in wide)
    close = [result for margin, result in wide if margin >= best_margin - PREFERENCE_TOLERANCE_PS]
    return min(close, key=lambda result: result.length), notes


# Runs

def job_files(cell, deck_name, corner, width, length):
    """The deck at the corner, and the files beside it: the schematic with the keeper set."""
    deck = set_corner((STUDIES / deck_name).read_text(), corner)
    return deck, {cell.schematic.name: set_keeper(cell.schematic.read_text(), width, length)}


def run_job(cell, job):
    kind, corner, width, length = job
    folder = cell.run_root / f"{kind}_{corner.name}_w{width:.2f}_l{length:.2f}".replace(".", "p")
    deck_name = cell.contention_deck if kind == "contention" else cell.hold_deck
    deck, files = job_files(cell, deck_name, corner, width, length)
    try:
        text = run_deck(folder, deck, deck_name, files)
        if kind == "contention":
            values = read_measures(
                text, CONTENTION_MEASURES + CONTENTION_CHECKS, may_fail=CONTENTION_MEASURES
            )
            return contention_figures(values, corner.vdd)
        return hold_figures(read_measures(text, HOLD_MEASURES), corner.vdd)
    except (NgspiceError, TrialError) as error:
        raise TrialError(f"{folder}: {error}") from error


def run_all(spec, workers=None):
    jobs = [
        (kind, corner, width, length)
        for width, length in CANDIDATES
        for kind, corners in (
            ("contention", spec.contention_corners), ("hold", spec.hold_corners)
        )
        for corner in corners
    ]
    results = {keeper: Result(*keeper) for keeper in CANDIDATES}
    outcomes = map_jobs(partial(run_job, spec.cell), jobs, workers)
    for (kind, corner, width, length), (first, second) in zip(jobs, outcomes):
        result = results[(width, length)]
        if kind == "contention":
            for edge in first:
                result.contention[(corner.name, edge)] = first[edge]
                result.y_end[(corner.name, edge)] = second[edge]
        else:
            for state in first:
                result.hold[(corner.name, state)] = first[state]
                result.hold_end[(corner.name, state)] = second[state]
    return [results[keeper] for keeper in CANDIDATES]


# Report

def ps(value):
    return "does not switch" if value is None else f"{value:.0f}"


def pct(value):
    return "not set" if value is None else f"{value:.2f}"


def state_label(state):
    level, order = state.split("_")
    return f"{level}, A={int(order == 'ab')} B={int(order == 'ba')}"


def number_word(count):
    return NUMBER_WORDS[count] if count < len(NUMBER_WORDS) else str(count)


def candidate_text():
    groups = {}
    for width, length in CANDIDATES:
        if (width, length) != STARTING_KEEPER:
            groups.setdefault(width, []).append(f"{length:.2f}u")
    sizes = [
        f"W={width:.2f}u at L={', '.join(lengths[:-1])} and {lengths[-1]}" if len(lengths) > 1
        else f"W={width:.2f}u at L={lengths[0]}"
        for width, lengths in groups.items()
    ]
    return (
        f"The candidates are the study's keeper {keeper_label(*STARTING_KEEPER)}, which the trial "
        f"starts from, {', '.join(sizes[:-1])} and {sizes[-1]}."
    )


def write_report(results, spec, chosen, notes, path=None):
    cell = spec.cell
    path = path or cell.report
    contention_temp = spec.contention_corners[0].temp
    hold_temp = spec.hold_corners[0].temp
    hold_bound = HOLD_SHARE_OF_LIMIT * spec.hold_limit_pct
    kn, kp = read_keeper(cell.schematic.read_text())
    contention_loads = deck_loads((STUDIES / cell.contention_deck).read_text(), cell.name)
    hold_loads = deck_loads((STUDIES / cell.hold_deck).read_text(), cell.name)
    starting = next(result for result in results if (result.width, result.length) == STARTING_KEEPER)
    chosen_edge, chosen_delay = worst_of(chosen.contention)
    chosen_state, chosen_droop = worst_of(chosen.hold)
    contention_names = {corner.name for corner in spec.contention_corners}

    load_text = ""
    if contention_loads != spec.row_loads:
        load_text = (
            f" The description of the rows {' and '.join(cell.contention_rows)} names "
            f"{number_word(spec.row_loads)} loads, but this bench loads Y with "
            f"{number_word(contention_loads)}, the fan-out a drive-{cell.drive} cell is meant for."
        )
    hold_load_text = ""
    if hold_loads != contention_loads:
        hold_load_text = f" Y carries {number_word(hold_loads)} sg13g2_inv_1 loads in these benches."
    bound_text = []
    if cell.max_keeper_length_um is not None:
        bound_text = [
            candidate_text() + f" {cell.name} may take at most {cell.sites} sites, which leave room "
            f"for a keeper gate of at most {cell.max_keeper_length_um:.2f}u, so the longer "
            f"candidates are run for comparison only. The tables mark them too long for the cell's "
            f"{cell.sites} sites, and the rule never chooses them.",
            "",
        ]

    lines = [
        f"Generated by `{cell.command}`. Edit the runner or the decks, not this file.",
        "",
        f"# Keeper of {cell.name}",
        "",
        f"These are schematic-level ngspice trials of schematics/{cell.schematic.name} with "
        "only the keeper (XKN, XKP) changed. Their devices take the model's pre-layout estimate "
        "of their diffusion parasitics, and they include no wiring. The specification's contention "
        "and hold benches measure the extracted cell.",
        "",
        "## Benches",
        "",
        f"Contention ({cell.contention_deck}) is the time from the later input B at 50% to Y "
        f"at 50%, with sg13g2_inv_1 drivers on A and B, {number_word(contention_loads)} "
        f"sg13g2_inv_1 loads on Y and a 50 ps ramp into each driver.{load_text} It runs at the corners "
        f"{', '.join(f'{c.name} ({c.process}, {c.vdd:.2f} V)' for c in spec.contention_corners)}, "
        f"all at {contention_temp:g} C. Y rises from A=B=0 and Y=0 with A raised 1 ns before B, "
        "and Y falls from A=B=1 and Y=1 with A lowered 1 ns before B. The starting level "
        "of Y is forced in the operating point only, because a strong keeper makes both "
        "starts bistable, and Y is checked at the later edge. The window ends "
        f"{CONTENTION_WINDOW_NS} ns after the later edge, "
        "and a Y that does not cross 50% inside it makes the measure fail in ngspice, which "
        "the table lists as does not switch.",
        "",
        f"Hold ({cell.hold_deck}) sets Y through the inputs (Y high from A=B=1, Y low after "
        "A=B=1 and back to A=B=0), then parts the inputs (A=1 B=0 and A=0 B=1) and holds "
        f"for 10 us at {hold_temp:g} C at every corner "
        f"({', '.join(f'{c.name} {c.process} {c.vdd:.2f} V' for c in spec.hold_corners)}). "
        "The droop is the furthest excursion of Y from its rail from the parting edge to "
        "the end of the hold, as a share of vdd, and the worst of the four states is listed. "
        f"The excursion at the parting edge (charge sharing in the stacks) dominates.{hold_load_text}",
        "",
        *bound_text,
        f"Every run is one single-threaded ngspice session with steps of at most 1 ps "
        f"(contention) or 1 ns (hold). The spec limits are {spec.contention_limit_ps:g} ps "
        f"and {spec.hold_limit_pct:g}% of vdd, read from signoff/egrv.limits.toml.",
        "",
        "## Results",
        "",
        f"| keeper | corner | rise ps at {contention_temp:g} C | fall ps at {contention_temp:g} C "
        f"| worst hold droop % at {hold_temp:g} C |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        for corner in spec.hold_corners:
            if corner.name in contention_names:
                rise = ps(result.contention[(corner.name, "rise")])
                fall = ps(result.contention[(corner.name, "fall")])
            else:
                rise = fall = "not run"
            droop = worst_of({k: v for k, v in result.hold.items() if k[0] == corner.name})[1]
            lines.append(
                f"| {keeper_label(result.width, result.length)} | {corner.name} "
                f"| {rise} | {fall} | {pct(droop)} |"
            )

    lines += [
        "",
        "## Worst case of each keeper",
        "",
        f"Margin is {spec.contention_limit_ps:g} ps less the worst contention time. A keeper "
        f"is eligible when it switches everywhere within the limit and its worst droop is at "
        f"most {hold_bound:g}% of vdd. Among the eligible W={PREFERRED_WIDTH_UM:.2f}u keepers "
        f"we take the shortest whose margin is within {PREFERENCE_TOLERANCE_PS:g} ps of their "
        "best, and the keeper with the best margin only when no such keeper is eligible.",
        "",
        "| keeper | worst contention ps | at | margin ps | worst droop % | at | droop at 10 us % | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        edge, delay = worst_of(result.contention)
        state, droop = worst_of(result.hold)
        _, end = worst_of(result.hold_end)
        margin = "none" if delay is None else f"{spec.contention_limit_ps - delay:.0f}"
        lines.append(
            f"| {keeper_label(result.width, result.length)} | {ps(delay)} "
            f"| {edge[0]} {edge[1]} | {margin} | {pct(droop)} | {state[0]}, {state_label(state[1])} "
            f"| {pct(end)} | {notes[(result.width, result.length)]} |"
        )

    corner_order = [corner.name for corner in spec.contention_corners]
    vdd_of = {corner.name: corner.vdd for corner in spec.contention_corners}
    keys = sorted(starting.contention, key=lambda key: (corner_order.index(key[0]), key[1]))
    stuck = [key for key in keys if starting.contention[key] is None]
    late = [
        key for key in keys
        if starting.contention[key] is not None
        and starting.contention[key] > spec.contention_limit_ps
    ]
    sentences = []
    if stuck or late:
        sentences.append(
            f"The starting keeper {keeper_label(*STARTING_KEEPER)} fails the contention limit."
        )
    else:
        sentences.append(
            f"The starting keeper {keeper_label(*STARTING_KEEPER)} met the contention limit "
            "in this run."
        )
    if stuck:
        moved = max(
            abs(starting.y_end[key] - (vdd_of[key[0]] if key[1] == "fall" else 0.0))
            / vdd_of[key[0]]
            for key in stuck
        )
        sentences.append(
            f"Y does not switch at {', '.join(f'{c} {e}' for c, e in stuck)}, and at the "
            f"window end it has moved at most {100 * moved:.2f}% of vdd from its "
            "starting level."
        )
    if late:
        sentences.append(
            "Y switches but later than the limit at "
            + ", ".join(f"{c} {e} ({starting.contention[(c, e)]:.0f} ps)" for c, e in late)
            + "."
        )
    unset = sorted({state for (_, state), value in starting.hold.items() if value is None})
    if unset:
        sentences.append(
            "Its hold states with Y "
            + " and ".join(state_label(state) for state in unset)
            + f" cannot be set through the inputs at one or more corners at {hold_temp:g} C."
        )
    if any(edge == "fall" for _, edge in stuck):
        sentences.append(
            "At L=0.13u this keeper is as strong as the stacks it has to overcome. To raise YB "
            "for a falling Y, the two PB-PA chains (together about one 1.12/0.13 PMOS) must beat "
            "a 1.2/0.13 NMOS, which has the higher mobility, so YB stops short of the output "
            "inverter's threshold. The NMOS chains overcome the keeper PMOS more easily, so the "
            "rising edge fares better."
        )
    starting_text = " ".join(sentences)

    wide = [
        result for result in results
        if math.isclose(result.width, PREFERRED_WIDTH_UM)
        and notes[(result.width, result.length)] == "eligible"
    ]
    narrow = [
        result for result in results
        if result.width < PREFERRED_WIDTH_UM - 1e-9
        and notes[(result.width, result.length)] == "eligible"
    ]
    if math.isclose(chosen.width, PREFERRED_WIDTH_UM):
        width_text = (
            f"It has the kit's narrowest device width, {PREFERRED_WIDTH_UM:.2f}u, as the kit's "
            "bus keeper sg13g2_sighold has, so its contacts need no dog-bone."
        )
        if narrow:
            best_narrow = min(narrow, key=lambda result: worst_of(result.contention)[1])
            narrow_delay = worst_of(best_narrow.contention)[1]
            width_text += (
                f" The best narrower keeper, {keeper_label(best_narrow.width, best_narrow.length)}, "
                f"switches in {narrow_delay:.0f} ps, {chosen_delay - narrow_delay:.0f} ps sooner, "
                "and would need a dog-bone at each contact."
            )
    elif wide:
        best_wide = min(wide, key=lambda result: worst_of(result.contention)[1])
        wide_delay = worst_of(best_wide.contention)[1]
        width_text = (
            f"The best W={PREFERRED_WIDTH_UM:.2f}u keeper, "
            f"{keeper_label(best_wide.width, best_wide.length)}, has a worst contention time "
            f"of {wide_delay:.0f} ps, {wide_delay - chosen_delay:.0f} ps more than the chosen "
            f"keeper. That is beyond the {PREFERENCE_TOLERANCE_PS:g} ps tolerance, so we take "
            "the narrower keeper and its contact needs a dog-bone."
        )
    else:
        width_text = f"No W={PREFERRED_WIDTH_UM:.2f}u keeper is eligible."

    long_ones = [
        result for result in results
        if cell.too_long(result.length) and worst_of(result.contention)[1] is not None
    ]
    if long_ones:
        fastest = min(long_ones, key=lambda result: worst_of(result.contention)[1])
        fastest_delay = worst_of(fastest.contention)[1]
        if fastest_delay < chosen_delay:
            width_text += (
                f" The fastest of the longer keepers, {keeper_label(fastest.width, fastest.length)}, "
                f"switches in {fastest_delay:.0f} ps, {chosen_delay - fastest_delay:.0f} ps sooner, "
                f"but does not fit the cell's {cell.sites} sites."
            )

    lines += [
        "",
        "## Choice",
        "",
        f"We choose {keeper_label(chosen.width, chosen.length)} for both XKN and XKP. Its "
        f"worst contention time is {chosen_delay:.0f} ps ({chosen_edge[0]}, Y "
        f"{'rising' if chosen_edge[1] == 'rise' else 'falling'}), a margin of "
        f"{spec.contention_limit_ps - chosen_delay:.0f} ps, and its worst hold droop is "
        f"{chosen_droop:.2f}% of vdd ({chosen_state[0]}, Y {state_label(chosen_state[1])}) "
        f"against the {spec.hold_limit_pct:g}% limit. The keeper in "
        f"schematics/{cell.schematic.name} when this report was written was XKN "
        f"{keeper_label(*kn)} and XKP {keeper_label(*kp)}.",
        "",
        width_text,
        "",
        starting_text,
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=DEFAULT_CELL, choices=sorted(CELLS),
                        help=f"the cell on trial (default: {DEFAULT_CELL})")
    parser.add_argument("--jobs", type=int, help="ngspice sessions at a time, each single-threaded "
                        "(default: one per core)")
    args = parser.parse_args(argv)
    try:
        spec = load_spec(args.cell)
        results = run_all(spec, args.jobs)
        chosen, notes = choose(results, spec)
        write_report(results, spec, chosen, notes)
    except TrialError as error:
        print(f"keeper trial failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {spec.cell.report.relative_to(ROOT)}: {keeper_label(chosen.width, chosen.length)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
