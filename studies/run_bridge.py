"""Bridge trial of eg_c2sym_1: hold droop and delay for each candidate bridge width."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from egrv.ngspice import NgspiceError, map_jobs, read_measures, run_deck

# The corner rewriting and hold figures are the keeper trial's.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_keeper import (HOLD_MEASURES, HOLD_SHARE_OF_LIMIT, HOLD_STATES, Corner, Limits, TrialError,  # noqa: E402
                        hold_figures, pct, set_corner, state_label, worst_of)

ROOT = Path(__file__).resolve().parents[1]
STUDIES = ROOT / "studies"
SCHEMATIC = ROOT / "schematics" / "eg_c2sym_1.spice"
LIMITS = ROOT / "signoff" / "egrv.limits.toml"
REPORT = ROOT / "reports" / "bridge_c2sym_1.md"
RUN_ROOT = ROOT / "build" / "bridge_c2sym_1"
COMMAND = ".venv/bin/python studies/run_bridge.py"

DELAY_DECK = "bridge_c2sym_1.sp"
HOLD_DECK = "bridge_hold_c2sym_1.sp"
BRIDGES = ("XNY", "XPY")

# Both bridges take the same width. 0.15 um is the process minimum and is run for
# comparison only: the kit draws no device narrower than 0.30 um, and a narrower
# bridge would need a dog-bone at each contact.
WIDTH_FLOOR_UM = 0.30
CANDIDATES = (0.15, 0.30, 0.40, 0.50, 0.74)

DELAY_CORNER = "slow"
EDGES = ("rise", "fall")
LATER_INPUTS = ("a", "b")
DELAY_MEASURES = tuple(f"delay_{edge}_{later}" for edge in EDGES for later in LATER_INPUTS)
DELAY_CHECKS = tuple(f"y_start_{edge}_{later}" for edge in EDGES for later in LATER_INPUTS)


@dataclass
class Spec:
    delay_corner: Corner
    hold_limit_pct: float
    hold_corners: list


@dataclass
class Result:
    """Figures of one bridge width: delay in ps by (edge, later input), droop in % by (corner, state)."""

    width: float
    delay: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    hold_end: dict = field(default_factory=dict)


# Specification

def load_spec(path=LIMITS):
    """Hold corners and limit from the hold rows of eg_c2sym_1, the delay corner from the contention rows.

    The specification judges delay against a holding device at the slow corner and the
    temperature of the contention rows of eg_c2wk_1, so the bridge delay is taken there too.
    """
    limits = Limits(path)
    corners, row, single_temp = limits.corners, limits.row, limits.single_temp

    high, low = row("hold_c2sym_1_high"), row("hold_c2sym_1_low")
    for key in ("max", "corners", "at"):
        if high.get(key) != low.get(key):
            raise TrialError(f"{high['name']} and {low['name']} differ in {key}")
    hold_names = high.get("corners", list(corners))
    missing = [name for name in [*hold_names, DELAY_CORNER] if name not in corners]
    if missing or not hold_names:
        raise TrialError(f"corners {missing or hold_names} not defined in {path}")
    try:
        limit = float(high["max"])
    except (KeyError, TypeError, ValueError) as error:
        raise TrialError(f"spec row {high['name']} has no numeric max") from error

    hold_temp = single_temp(high)
    delay_temp = single_temp(row("contention_c2wk_1_rise"))
    return Spec(
        delay_corner=Corner(DELAY_CORNER, *corners[DELAY_CORNER], delay_temp),
        hold_limit_pct=limit,
        hold_corners=[Corner(name, *corners[name], hold_temp) for name in hold_names],
    )


# Schematic

def set_bridges(schematic_text, width):
    """Return the schematic with W of XNY and XPY replaced."""
    lines, found = schematic_text.splitlines(), []
    for index, line in enumerate(lines):
        name = line.split()[0] if line.split() else ""
        if name in BRIDGES:
            new, count = re.subn(r"\bw=\S+", f"w={width:.2f}u", line)
            if count != 1 or name in found:
                raise TrialError(f"cannot set the bridge on line: {line}")
            lines[index] = new
            found.append(name)
    if sorted(found) != sorted(BRIDGES):
        raise TrialError("XNY or XPY missing from the schematic")
    return "\n".join(lines) + "\n"


def read_bridges(schematic_text):
    """Return {name: (W, L)} in um of XNY and XPY."""
    sizes = {}
    for line in schematic_text.splitlines():
        fields = line.split()
        if fields and fields[0] in BRIDGES:
            width = re.search(r"\bw=([\d.]+)u\b", line)
            length = re.search(r"\bl=([\d.]+)u\b", line)
            if not width or not length:
                raise TrialError(f"cannot read the bridge on line: {line}")
            sizes[fields[0]] = (float(width.group(1)), float(length.group(1)))
    if set(sizes) != set(BRIDGES):
        raise TrialError("XNY or XPY missing from the schematic")
    return sizes


# Figures

def delay_figures(values, vdd):
    """Return {(edge, later input): ps}, after checking that each bench started where it should."""
    missing = [name for name in DELAY_MEASURES + DELAY_CHECKS if name not in values]
    if missing:
        raise TrialError(f"measures {', '.join(missing)} missing")
    figures = {}
    for edge in EDGES:
        for later in LATER_INPUTS:
            start = values[f"y_start_{edge}_{later}"]
            if (edge == "rise" and start > 0.1 * vdd) or (edge == "fall" and start < 0.9 * vdd):
                raise TrialError(f"Y started at {start:.3f} V before the {edge} with {later.upper()} later")
            figures[(edge, later)] = 1e12 * values[f"delay_{edge}_{later}"]
    return figures


def choose(results, spec):
    """Return the narrowest bridge that holds, and the rule's note for each width."""
    bound = HOLD_SHARE_OF_LIMIT * spec.hold_limit_pct
    holding, notes = [], {}
    for result in results:
        _, droop = worst_of(result.hold)
        if droop is None:
            notes[result.width] = "hold state not set"
        elif droop > bound:
            notes[result.width] = f"droop over {bound:g}%"
        elif result.width < WIDTH_FLOOR_UM - 1e-9:
            notes[result.width] = f"holds, narrower than {WIDTH_FLOOR_UM:.2f} um"
        else:
            notes[result.width] = "holds"
            holding.append(result)
    if not holding:
        raise TrialError(f"no bridge of at least {WIDTH_FLOOR_UM:.2f} um holds within {bound:g}% of vdd")
    return min(holding, key=lambda result: result.width), notes


# Runs

def job_files(deck_name, corner, width):
    """The deck at the corner, and the files beside it: the schematic with the bridges set."""
    deck = set_corner((STUDIES / deck_name).read_text(), corner)
    return deck, {SCHEMATIC.name: set_bridges(SCHEMATIC.read_text(), width)}


def run_job(job):
    kind, corner, width = job
    folder = RUN_ROOT / f"{kind}_{corner.name}_w{width:.2f}".replace(".", "p")
    deck_name = DELAY_DECK if kind == "delay" else HOLD_DECK
    deck, files = job_files(deck_name, corner, width)
    try:
        text = run_deck(folder, deck, deck_name, files)
        if kind == "delay":
            return delay_figures(read_measures(text, DELAY_MEASURES + DELAY_CHECKS), corner.vdd)
        return hold_figures(read_measures(text, HOLD_MEASURES), corner.vdd)
    except (NgspiceError, TrialError) as error:
        raise TrialError(f"{folder}: {error}") from error


def run_all(spec, workers=None):
    jobs = [("delay", spec.delay_corner, width) for width in CANDIDATES]
    jobs += [("hold", corner, width) for width in CANDIDATES for corner in spec.hold_corners]
    results = {width: Result(width) for width in CANDIDATES}
    for (kind, corner, width), figures in zip(jobs, map_jobs(run_job, jobs, workers)):
        result = results[width]
        if kind == "delay":
            result.delay.update(figures)
        else:
            worst, end = figures
            for state in HOLD_STATES:
                result.hold[(corner.name, state)] = worst[state]
                result.hold_end[(corner.name, state)] = end[state]
    return [results[width] for width in CANDIDATES]


# Report

def write_report(results, spec, chosen, notes, path=REPORT):
    delay, hold = spec.delay_corner, spec.hold_corners
    bound = HOLD_SHARE_OF_LIMIT * spec.hold_limit_pct
    sizes = read_bridges(SCHEMATIC.read_text())
    state, droop = worst_of(chosen.hold)
    _, end = worst_of(chosen.hold_end)
    edge, slowest = worst_of(chosen.delay)
    widest = results[-1]
    _, widest_delay = worst_of(widest.delay)
    symmetric = all(math.isclose(result.delay[(e, "a")], result.delay[(e, "b")], rel_tol=0.01)
                    for result in results for e in EDGES)
    symmetric &= all(math.isclose(result.hold[(c.name, f"{level}_ab")], result.hold[(c.name, f"{level}_ba")],
                                  rel_tol=0.01)
                     for result in results for c in hold for level in ("high", "low")
                     if None not in (result.hold[(c.name, f"{level}_ab")], result.hold[(c.name, f"{level}_ba")]))

    lines = [
        f"Generated by `{COMMAND}`. Edit the runner or the decks, not this file.",
        "",
        "# Bridges of eg_c2sym_1",
        "",
        "These are schematic-level ngspice trials of schematics/eg_c2sym_1.spice with only the "
        "widths of the N bridge XNY and the P bridge XPY changed, both to the same width at "
        "L=0.13u. They include no layout parasitics.",
        "",
        "## Benches",
        "",
        f"Hold ({HOLD_DECK}) sets Y through the inputs (Y high from A=B=1, Y low after A=B=1 and "
        "back to A=B=0), then parts the inputs (A=1 B=0 and A=0 B=1) and holds for 10 us at "
        f"{hold[0].temp:g} C at every corner "
        f"({', '.join(f'{c.name} {c.process} {c.vdd:.2f} V' for c in hold)}). The droop is the "
        "furthest excursion of Y from its rail from the parting edge to the end of the hold, as a "
        "share of vdd, and each column lists the worst of the four states. Steps are at most 1 ns.",
        "",
        f"Delay ({DELAY_DECK}) is the time from the later input at 50% to Y at 50%, with "
        "sg13g2_inv_1 drivers on A and B, three sg13g2_inv_1 loads on Y and a 50 ps ramp into "
        f"each driver, at the {delay.name} corner ({delay.process}, {delay.vdd:.2f} V) and "
        f"{delay.temp:g} C. The first input moves 1 ns before the later one, A first and B first, "
        "for Y rising and falling. Steps are at most 1 ps.",
        "",
        f"The hold limit is {spec.hold_limit_pct:g}% of vdd, read from signoff/egrv.limits.toml, and "
        f"a bridge holds when its worst droop is at most {bound:g}%. The bridge is the narrowest "
        f"width of at least {WIDTH_FLOOR_UM:.2f} um that holds. 0.15 um runs for comparison only, "
        "because the kit draws no narrower device than 0.30 um and a narrower one needs a "
        "dog-bone at each contact.",
        "",
        "## Results",
        "",
        "| bridge W um | " + " | ".join(f"droop % {c.name}" for c in hold)
        + " | worst state | Y rise ps, A / B later | Y fall ps, A / B later | status |",
        "|---|" + "---|" * len(hold) + "---|---|---|---|",
    ]
    for result in results:
        per_corner = [pct(worst_of({k: v for k, v in result.hold.items() if k[0] == c.name})[1])
                      for c in hold]
        worst_state, _ = worst_of(result.hold)
        rise = " / ".join(f"{result.delay[('rise', later)]:.0f}" for later in LATER_INPUTS)
        fall = " / ".join(f"{result.delay[('fall', later)]:.0f}" for later in LATER_INPUTS)
        lines.append(f"| {result.width:.2f} | {' | '.join(per_corner)} "
                     f"| {worst_state[0]}, {state_label(worst_state[1])} | {rise} | {fall} "
                     f"| {notes[result.width]} |")

    lines += [
        "",
        "## Choice",
        "",
        f"We take W={chosen.width:.2f}u for both bridges. Its worst droop is {droop:.2f}% of vdd "
        f"({state[0]}, Y {state_label(state[1])}) against the {spec.hold_limit_pct:g}% limit, and "
        f"{end:.3f}% remains at the end of the 10 us. Its slowest later-input delay is {slowest:.0f} ps "
        f"(Y {'rising' if edge[0] == 'rise' else 'falling'}, {edge[1].upper()} later), against "
        f"{widest_delay:.0f} ps with {widest.width:.2f} um bridges. The bridges in "
        f"schematics/eg_c2sym_1.spice when this report was written were XNY "
        f"W={sizes['XNY'][0]:.2f}u L={sizes['XNY'][1]:.2f}u and XPY "
        f"W={sizes['XPY'][0]:.2f}u L={sizes['XPY'][1]:.2f}u.",
        "",
    ]
    droops = [worst_of(result.hold)[1] for result in results]
    if None not in droops and all(first < second for first, second in zip(droops, droops[1:])):
        lines += [
            "The droop grows with the bridge width, so the narrowest bridge is also the best held.",
            "",
        ]
    if symmetric:
        lines += [
            "The delays with A later and with B later agree within 1% at every width, and so do the "
            "droops of A=1 B=0 and A=0 B=1, as the symmetric element should.",
            "",
        ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, help="ngspice sessions at a time, each single-threaded "
                        "(default: one per core)")
    args = parser.parse_args(argv)
    try:
        spec = load_spec()
        results = run_all(spec, args.jobs)
        chosen, notes = choose(results, spec)
        write_report(results, spec, chosen, notes)
    except TrialError as error:
        print(f"bridge trial failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {REPORT.relative_to(ROOT)}: bridges W={chosen.width:.2f}u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
