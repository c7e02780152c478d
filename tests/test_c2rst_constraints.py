"""eg_c2rst_1: the recovery and minimum pulse width of RESET_B in our Liberty, at the loads that Y drives."""

from dataclasses import dataclass

import pytest

from egrv.char.characterise import OPTIONS
from egrv.char.run import load_corner
from egrv.char.session import HISTORY_RAMP, settle_time
from egrv.ngspice import NgspiceError, map_jobs, read_measures, run_deck

from reset_bench import CELL, LIBERTIES, RAMP_PER_SLEW, extracted_ports, header, instance, pin_group, ramp, source

# Loads on Y: three kit inverters, the lightest grid load, a light net and max_capacitance (pF).
# The inverters are spaced as about 15 fF.
INVERTERS = "three sg13g2_inv_1"
LOADS = {INVERTERS: 0.015, "1 fF": 0.001, "23.4 fF": 0.0234, "300 fF": 0.3}

# the datasheet's definition of a constraint
PUSH_OUT = 0.10
ENDS_WITHIN = 0.10

# egrv char leaves a push-out-limited figure where its race reads exactly 10%. This bench takes
# other time steps, and its delays of the same race differ by up to about 0.2% of the reference,
# so at the figure it may read just over the limit.
DECK_AGREEMENT = 0.005

# signoff's arcs item finds the cell disturbed 30% short of a constraint
SHORT = 0.7


@dataclass(frozen=True)
class Case:
    """One race: a RESET_B pulse from a held 1, or a release of RESET_B before A or B falls."""

    kind: str
    pin: str
    i: int
    pin_slew: float
    related_slew: float
    value: float

    @property
    def name(self):
        return f"{self.kind}_{self.pin.lower()}_{self.i}"


# Liberty figures

def constraint_tables(path):
    """{(kind, pin): values} of RESET_B in `path`, the pulse width a row and recovery a 3 x 3 table (s)."""
    tables = {}
    for timing in pin_group(path, "RESET_B").get_groups("timing"):
        kind = str(timing.get("timing_type")).strip('"')
        related = str(timing.get("related_pin")).strip('"')
        if kind == "recovery_falling":
            group = timing.get_groups("rise_constraint")
        elif kind == "min_pulse_width":
            group = timing.get_groups("fall_constraint")
        else:
            continue
        try:
            slews = [float(value) * 1e-9 for value in group[0].get_array("index_1")[0]]
            values = [[float(value) * 1e-9 for value in row] for row in group[0].get_array("values")]
        except (IndexError, ValueError, TypeError) as error:
            pytest.fail(f"{path}: cannot read the {kind} table of {CELL} against {related}: {error}")
        tables[("recovery", related) if kind == "recovery_falling" else ("pulse", "RESET_B")] = (slews, values)
    wanted = {("recovery", "A"), ("recovery", "B"), ("pulse", "RESET_B")}
    if set(tables) != wanted:
        pytest.fail(f"{path}: {CELL} has the constraint tables {sorted(tables)}, not {sorted(wanted)}")
    return tables


def liberty_cases(path):
    """The races at each point of the slew diagonal: the pulse from Y high with A high and with B
    high, and the recovery against A and against B."""
    tables = constraint_tables(path)
    cases = []
    slews, pulses = tables[("pulse", "RESET_B")]
    for i, slew in enumerate(slews):
        for held in ("A", "B"):
            cases.append(Case("pulse", held, i, slew, slew, pulses[0][i]))
    for related in ("A", "B"):
        slews, values = tables[("recovery", related)]
        for i, slew in enumerate(slews):
            cases.append(Case("recovery", related, i, slew, slew, values[i][i]))
    return cases


# Bench

def pulse_points(fall, rise, length, vdd):
    """A low pulse as the sum of two ramps of equal length, from 50% at `fall` to 50% at `rise`,
    so that a pulse shorter than its edges stops short of the low rail."""
    a0, a1 = fall - length / 2, fall + length / 2
    b0, b1 = rise - length / 2, rise + length / 2

    def level(time):
        down = min(max((time - a0) / length, 0.0), 1.0)
        up = min(max((time - b0) / length, 0.0), 1.0)
        return vdd * (1 - down + up)

    corners = sorted({a0, a1, b0, b1})
    return [(time, level(time)) for time in corners]


def instance_lines(tag, case, gap, load_name, corner, slot, ports):
    """One copy of the cell in its own race. `gap` None gives the reference, RESET_B alone.

    Returns the lines, the end time and the level that Y must reach."""
    vdd, a, b, reset, y = corner.vdd, f"a_{tag}", f"b_{tag}", f"r_{tag}", f"y_{tag}"
    pin_ramp, related_ramp = case.pin_slew * RAMP_PER_SLEW, case.related_slew * RAMP_PER_SLEW
    lines = []
    if case.kind == "pulse":
        # A and B rise to set Y, then the other input falls and Y holds 1
        other = "B" if case.pin == "A" else "A"
        rise, part = slot, 2 * slot
        edge = 3 * slot + pin_ramp
        held = {case.pin: ramp(rise, 0, vdd, HISTORY_RAMP), other: ramp(rise, 0, vdd, HISTORY_RAMP)
                + ramp(part, vdd, 0, HISTORY_RAMP)}
        lines += [source(f"a_{tag}", a, held["A"]), source(f"b_{tag}", b, held["B"])]
        if gap is None:
            lines.append(source(f"r_{tag}", reset, ramp(edge - pin_ramp / 2, vdd, 0, pin_ramp)))
        else:
            lines.append(source(f"r_{tag}", reset, pulse_points(edge, edge + gap, pin_ramp, vdd)))
        expect, last = 0, edge + max(gap or 0.0, 0.0) + pin_ramp
    else:
        # A and B high under reset, so Y rises on release unless the related input falls first
        edge = slot + pin_ramp
        lines.append(source(f"r_{tag}", reset, ramp(edge - pin_ramp / 2, 0, vdd, pin_ramp)))
        falling = ramp(edge + gap - related_ramp / 2, vdd, 0, related_ramp) if gap is not None else [(slot, vdd)]
        steady = [(slot, vdd)]
        lines += [source(f"a_{tag}", a, falling if case.pin == "A" else steady),
                  source(f"b_{tag}", b, falling if case.pin == "B" else steady)]
        expect, last = 1, edge + max(gap or 0.0, 0.0) + related_ramp
    lines.append(instance(f"dut_{tag}", {"A": a, "B": b, "RESET_B": reset, "Y": y, "VDD": "vdd", "VSS": "0"}, ports))
    if load_name == INVERTERS:
        lines += [instance(f"load{number}_{tag}", {"A": y, "Y": f"load{number}_{tag}", "VDD": "vdd", "VSS": "0"}, ports)
                  for number in range(3)]
    else:
        lines.append(f"cload_{tag} {y} 0 {LOADS[load_name]:g}p")
    return lines, last + slot, expect


def bench(cases, load_name, corner, factor, ports):
    """The deck of every case at one load, the reference and the race at `factor` times the
    figure, its measure names, and {tag: (case, level that Y must reach)}."""
    slot = settle_time(LOADS[load_name] * 1e-12)
    lines = header(f"eg_c2rst_1 constraints of RESET_B with {load_name} on Y at {corner.name}", corner,
                   load_name == INVERTERS)

    measures, stop = {}, 0.0
    half = corner.vdd / 2
    for case in cases:
        for role, gap in (("reference", None), ("race", case.value * factor)):
            tag = f"{case.name}_{role}"
            body, end, expect = instance_lines(tag, case, gap, load_name, corner, slot, ports)
            lines += body
            measures[tag] = (case, expect)
            stop = max(stop, end)

    names = []
    for tag, (case, expect) in measures.items():
        way = "fall" if case.kind == "pulse" else "rise"
        lines.append(f".meas tran {tag}_cross trig v(r_{tag}) val={half:.6g} {way}=1 "
                     f"targ v(y_{tag}) val={half:.6g} {way}=last")
        lines.append(f".meas tran {tag}_end find v(y_{tag}) at={stop - 1e-12:.9g}")
        names += [f"{tag}_cross", f"{tag}_end"]
    # the step is capped at a fortieth of a slot, as in egrv char, and ngspice resolves the edges
    lines += [f".option {OPTIONS}", f".tran 1p {stop:.9g} 0 {slot / 40:.4g}", ".end", ""]
    return "\n".join(lines), names, measures


@dataclass
class Outcome:
    case: Case
    ends: bool
    push_out: float

    @property
    def works(self):
        return self.ends and self.push_out <= PUSH_OUT + DECK_AGREEMENT


def judge(values, measures, corner):
    """{case name: Outcome} of the races against their references."""
    outcomes = {}
    for tag, (case, expect) in measures.items():
        if not tag.endswith("_race"):
            continue
        reference = values[f"{case.name}_reference_cross"]
        race, end = values[f"{tag}_cross"], values[f"{tag}_end"]
        if reference is None or reference <= 0:
            pytest.fail(f"{case.name}: the reference run gives no delay")
        ends = abs(end / corner.vdd - expect) <= ENDS_WITHIN
        push_out = race / reference - 1 if (ends and race is not None) else float("inf")
        outcomes[case.name] = Outcome(case, ends, push_out)
    return outcomes


def simulate(job):
    """{case name: Outcome} of one case in a deck of its own, which is quicker than one deck of
    every case, because each copy's edges would set the time step of all."""
    corner_name, load_name, factor, case, ports, folder = job
    corner = load_corner(corner_name)
    deck, names, measures = bench([case], load_name, corner, factor, ports)
    try:
        text = run_deck(folder, deck, "bench.sp")
        # a crossing fails where Y never gets there, which the end level then shows
        values = read_measures(text, names, may_fail=[name for name in names if name.endswith("_cross")
                                                      and "_race" in name], where=str(folder))
    except NgspiceError as error:
        pytest.fail(f"{corner_name} with {load_name}: {error}")
    return judge(values, measures, corner)


@pytest.fixture(scope="module")
def ports():
    return extracted_ports()


@pytest.fixture(scope="module")
def outcomes(ports, tmp_path_factory):
    """{(corner, load, factor): {case: Outcome}} at the figure at every load, and 30% short of it
    at both ends of the load range."""
    folder = tmp_path_factory.mktemp("reset_constraints")
    runs = [(load, 1.0) for load in LOADS] + [("1 fF", SHORT), ("300 fF", SHORT)]
    jobs = [(corner, load, factor, case, ports, folder / f"{corner}_{number}_{case.name}")
            for corner in LIBERTIES for case in liberty_cases(LIBERTIES[corner])
            for number, (load, factor) in enumerate(runs)]
    results = {}
    for job, found in zip(jobs, map_jobs(simulate, jobs)):
        results.setdefault(job[:3], {}).update(found)
    return results


def table(results):
    return "\n".join(f"  {name}: figure {outcome.case.value * 1e12:.1f} ps, "
                     f"{'ends right' if outcome.ends else 'ends wrong'}, push-out {outcome.push_out:.3f}"
                     for name, outcome in results.items())


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("corner", LIBERTIES)
def test_reset_works_at_its_liberty_constraints(outcomes, corner, load):
    """A pulse of the min_pulse_width clears Y, and a release at the recovery before A or B falls
    leaves Y high, each with its delay pushed out by at most 10%."""
    results = outcomes[(corner, load, 1.0)]
    print(f"{corner}, {load} on Y:\n{table(results)}")

    failing = [name for name, outcome in results.items() if not outcome.works]
    assert not failing, f"{corner}, {load} on Y:\n{table(results)}"


@pytest.mark.parametrize("corner", LIBERTIES)
def test_reset_constraints_are_tight_at_one_end_of_the_loads(outcomes, corner):
    """30% short of each figure the cell fails at the lightest load or at max_capacitance, since
    the entry is the larger of the two."""
    lightest, heaviest = outcomes[(corner, "1 fF", SHORT)], outcomes[(corner, "300 fF", SHORT)]
    loose = [name for name in lightest if lightest[name].works and heaviest[name].works]
    assert not loose, f"{corner}, 1 fF:\n{table(lightest)}\n300 fF:\n{table(heaviest)}"
