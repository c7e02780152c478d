"""One ngspice session: a cell's extracted netlist, one set of parameterised sources, many runs.

Every run of a session is the same circuit. Each input is a PWL source. A transient run alters
the sources and the load in place, and an operating point sets them through parameters and a
reset. Each run is then simulated, measured and echoed, and a run that needs its energy writes
the traces of its supply current, output and load current with wrdata. A delay run stops once
its output has settled. egrv.ngspice runs the deck and reads the echoed values, and a session
fails on a failed measure, on any error line and on a value that is missing or not a number.
"""

from dataclasses import dataclass, field

from egrv.char.energy import SETTLED_SHARE
from egrv.ngspice import NgspiceError

# Inputs and outputs switch at 50%, slews run from 20% to 80%.
THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)

# History edges are quick and spaced so that the heaviest load settles between them. Each window
# must begin with the output within the energy's settled share of vdd (egrv.char.energy). At the
# slow corner 1 ns plus 33 kohm left a rise of sg13g2_a21oi_1 into 0.3 pF 9e-3 of vdd short of it,
# so the slots are long. A slot also bounds a final window, which a delay run ends sooner, once
# its output has settled.
HISTORY_RAMP = 30e-12
SETTLE_BASE = 2.0e-9
SETTLE_OHMS = 80e3

# The time step is capped at a fortieth of a slot. Where the output moves, ngspice's own step
# control takes far smaller steps, and a tighter cap only adds points to the flat history.
STEPS_PER_SLOT = 40

# A delay run stops once its output is within this part of the settled share of its new rail.
STOP_SHARE = 0.5


class SessionError(NgspiceError):
    """A session whose runs cannot be set up."""


@dataclass(frozen=True)
class Event:
    """One edge of an input after the history, timed at its 50% crossing (s)."""

    pin: str
    time: float
    slew: float
    level: int

    @property
    def ramp(self):
        return self.slew * RAMP_PER_SLEW


@dataclass
class Run:
    """One transient run: history vectors, final events, load, and the measures to print."""

    key: tuple
    path: tuple
    events: tuple
    load: float
    measures: list = field(default_factory=list)
    window: float = 0.0
    analysis: str = "tran"
    # the output's level in an operating point, given to ngspice as a nodeset
    start_level: int = 0
    # an output whose voltage and load current are written with the supply current to trace{number}.txt
    trace: str = ""
    # the rail (0 or 1) on which the traced output settles, after which the run stops; None runs the window out
    settles: int = None

    def __post_init__(self):
        # set by place()
        self.slot = self.origin = self.start = self.stop = self.armed = None


def settle_time(load):
    return SETTLE_BASE + SETTLE_OHMS * load


def place(run, slots):
    """Fix the run's absolute times: history slots, then the events, then a settling window."""
    slot = settle_time(run.load)
    earliest = min((event.time - event.ramp / 2 for event in run.events), default=0.0)
    run.slot = slot
    run.origin = slots * slot + HISTORY_RAMP + slot - earliest
    latest = max((event.time + event.ramp / 2 for event in run.events), default=0.0)
    run.start = run.origin + earliest - 0.1 * slot
    run.armed = run.origin + latest
    run.stop = run.armed + slot + run.window
    return run


# The arming source steps up this long after the last input ramp ends (s), closer than ngspice
# keeps two breakpoints apart, so the step adds no breakpoint of its own.
ARMING_STEP = 1e-15


def arming_points(run):
    """PWL points of the arming source: low until the run's last input ramp has ended, then high.

    Its corner falls on that of the ramp, so ngspice merges their breakpoints and the source
    costs no time step. A run that does not stop once settled is never armed.
    """
    if run.settles is None:
        return [(0.0, 0.0), (run.stop + 1e-9, 0.0)]
    return [(0.0, 0.0), (run.armed, 0.0), (run.armed + ARMING_STEP, 1.0)]


def stop_condition(run, vdd):
    """ngspice's breakpoint that ends a settling run: armed, with the output on its rail.

    The output must lie inside a band on both sides of the rail, because it can overshoot the
    rail after a slow input edge. ngspice takes every `when` of one stop together. The arming
    source stands in for a condition on time, because a stop on time that lies before the end
    of the previous run draws a warning without a reset between them.
    """
    if run.settles not in (0, 1) or not run.trace:
        raise SessionError(f"run {run.key}: a run that stops once settled needs a traced output and its rail")
    share, output = STOP_SHARE * SETTLED_SHARE, f"v({node(run.trace)})"
    low, high = (run.settles - share) * vdd, (run.settles + share) * vdd
    return f"stop when v(arm) > 0.5 when {output} > {low:.9g} when {output} < {high:.9g}"


def point_count(slots):
    """PWL points of every input source: time zero, two for each history slot and four final ones."""
    return 1 + 2 * slots + 4


def source_points(run, pin, inputs, slots, vdd):
    """The (time, volts) points of one input in one run, point_count(slots) of them.

    Only the slots where this input moves get points. The points left over are placed after the
    run's stop, so that every run fills the same parameters.
    """
    index = inputs.index(pin)
    path = (run.path[0],) * (slots + 1 - len(run.path)) + tuple(run.path)
    if len(path) != slots + 1:
        raise SessionError(f"run {run.key}: a path of {len(run.path)} vectors is longer than {slots + 1} slots")
    levels = [vector[index] * vdd for vector in path]
    points = [(0.0, levels[0])]
    for at in range(1, slots + 1):
        if levels[at] != levels[at - 1]:
            points += [(at * run.slot, levels[at - 1]), (at * run.slot + HISTORY_RAMP, levels[at])]
    last = slots * run.slot + HISTORY_RAMP

    edges = sorted((event for event in run.events if event.pin == pin), key=lambda event: event.time)
    if len(edges) > 2:
        raise SessionError(f"run {run.key}: {pin} has more than two final edges")
    level = levels[-1]
    final = []
    for event in edges:
        if event.level * vdd == level:
            raise SessionError(f"run {run.key}: {pin} is already at {event.level}")
        final.append([run.origin + event.time - event.ramp / 2, level, run.origin + event.time + event.ramp / 2, event.level * vdd])
        level = event.level * vdd

    if len(final) == 2 and final[1][0] < final[0][2]:
        # A pulse shorter than its edges: the second ramp starts before the first ends.
        (a0, v0, a1, v1), (b0, _, b1, v2) = final
        depth = (b0 - a0) / (a1 - a0)
        middle = v0 + (v1 - v0) * depth
        flat = [(a0, v0), (b0, middle), (a1, middle), (b1, v2)]
    else:
        flat = [(time, volts) for point in final for time, volts in ((point[0], point[1]), (point[2], point[3]))]
    if flat and flat[0][0] <= last:
        raise SessionError(f"run {run.key}: {pin}'s final edge starts inside the history")
    points += flat

    while len(points) < point_count(slots):
        points.append((max(points[-1][0], run.stop) + 1e-9, level))
    for (first, _), (second, _) in zip(points, points[1:]):
        if second <= first:
            raise SessionError(f"run {run.key}: {pin}'s points are out of order")
    return points


def node(pin):
    return pin.lower()


def trace_name(number):
    return f"trace{number}.txt"


def deck_text(cell, ports, inputs, outputs, netlist, corner, slots, runs, options):
    """The session deck: models, netlist, parameterised sources and one block of lines per run."""
    names = []
    lines = [
        f"* egrv char session: {cell} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param cl=1f",
        f".param {' '.join(f'{node(pin)}_start=0' for pin in outputs)}",
        f'.include "{netlist}"',
        f"xdut {' '.join(node(port) for port in ports)} {cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "varm arm 0 pwl(0 0 1 0)",
    ]
    count = point_count(slots)
    for pin in inputs:
        low = node(pin)
        parameters = [f"{low}_t{at}={at}" for at in range(count)] + [f"{low}_v{at}=0" for at in range(count)]
        lines.append(f".param {' '.join(parameters)}")
        points = [f"{{{low}_t{at}}} {{{low}_v{at}}}" for at in range(count)]
        lines.append(f"vin_{low} {low} 0 pwl(" + " ".join(points) + ")")
    for pin in outputs:
        # the load hangs from a zero-volt source, whose current the energy takes off on a rise
        lines.append(f"vload_{node(pin)} {node(pin)} {node(pin)}_load 0")
        lines.append(f"cload_{node(pin)} {node(pin)}_load 0 {{cl}}")
        lines.append(f".nodeset v({node(pin)})={{{node(pin)}_start}}")
    lines += [f".option {options}", ".control", "set wr_singlescale", "set wr_vecnames"]

    for number, run in enumerate(runs):
        sources = {pin: source_points(run, pin, inputs, slots, corner.vdd) for pin in inputs}
        if run.analysis == "op":
            # an operating point needs its output's nodeset, which only a reset takes in
            settings = [f"cl={run.load:.6g}"]
            settings += [f"{node(pin)}_start={run.start_level * corner.vdd:.6g}" for pin in outputs]
            for pin, points in sources.items():
                settings += [f"{node(pin)}_t{at}={time:.9g}" for at, (time, _) in enumerate(points)]
                settings += [f"{node(pin)}_v{at}={volts:.6g}" for at, (_, volts) in enumerate(points)]
            lines += [f"alterparam {setting}" for setting in settings]
            lines += ["reset", "op"]
        else:
            # A transient run alters its sources and load in place, because a reset re-reads the
            # whole circuit and costs about a quarter of a run. Its first vector decides the
            # state, so the nodeset does not matter, and the breakpoint of the run before is
            # deleted.
            for pin, points in sources.items():
                values = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
                lines.append(f"alter @vin_{node(pin)}[pwl] = [ {values} ]")
            lines += [f"alter cload_{node(pin)} = {run.load:.6g}" for pin in outputs]
            values = " ".join(f"{time:.9g} {volts:g}" for time, volts in arming_points(run))
            lines += [f"alter @varm[pwl] = [ {values} ]", "delete all"]
            if run.settles is not None:
                lines.append(stop_condition(run, corner.vdd))
            step = run.slot / STEPS_PER_SLOT
            lines.append(f"tran {step:.4g} {run.stop:.9g} 0 {step:.4g}")
            if run.trace:
                lines.append(f"wrdata {trace_name(number)} i(vvdd) v({node(run.trace)}) i(vload_{node(run.trace)})")
        for measure in run.measures:
            name = f"r{number}_{measure.name}"
            if run.analysis == "op":
                lines.append(f"let {name} = {measure.operating_point()}")
            else:
                lines += measure.transient(run, corner.vdd, name)
            lines.append(f'echo "egrv {number} {measure.name} $&{name}"')
            names.append((number, measure.name))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


@dataclass(frozen=True)
class Measure:
    """One ngspice measure of a run, printed as `egrv RUN NAME VALUE`."""

    name: str
    kind: str
    pin: str = ""
    edge: int = 1
    target: str = ""
    target_edge: int = 1

    def operating_point(self):
        if self.kind == "current":
            return f"i({self.pin})"
        if self.kind == "level":
            return f"v({node(self.pin)})"
        raise SessionError(f"a {self.kind} measure needs a transient run")

    def transient(self, run, vdd, name):
        """The lines that set the measure's vector in a transient run."""
        if self.kind != "crossing":
            return [f"meas tran {name} {self.text(run, vdd)}"]

        # The last 50% crossing of the window, or -1 where the output stays on one side. A `when`
        # that finds no crossing would fail the session, so it runs only where the samples lie on
        # both sides of the level, and then ngspice interpolates between them. The time spent
        # above the level, an integral of a sampled step, would be off by up to half a step,
        # which at 0.3 pF is tens of ps.
        start, stop, middle = f"{run.start:.9g}", f"{run.stop:.9g}", f"{THRESHOLD * vdd:.6g}"
        output = f"v({node(self.pin)})"
        return [f"meas tran {name}_high max {output} from={start} to={stop}",
                f"meas tran {name}_low min {output} from={start} to={stop}",
                f"if {name}_high gt {middle} and {name}_low lt {middle}",
                f"meas tran {name} when {output}={middle} cross=last td={start}",
                "else",
                f"let {name} = -1",
                "end"]

    def text(self, run, vdd):
        start, stop = f"{run.start:.9g}", f"{run.stop:.9g}"
        # a find at the very last point can fall outside the interval by rounding
        last = f"{run.stop - 1e-12:.9g}"
        way = {1: "rise", 0: "fall"}
        if self.kind == "delay":
            middle = f"{THRESHOLD * vdd:.6g}"
            return (f"trig v({node(self.pin)}) val={middle} td={start} {way[self.edge]}=1 "
                    f"targ v({node(self.target)}) val={middle} td={start} {way[self.target_edge]}=1")
        if self.kind == "transition":
            low, high = f"{SLEW_LOW * vdd:.6g}", f"{SLEW_HIGH * vdd:.6g}"
            first, second = (low, high) if self.edge else (high, low)
            return (f"trig v({node(self.pin)}) val={first} td={start} {way[self.edge]}=1 "
                    f"targ v({node(self.pin)}) val={second} td={start} {way[self.edge]}=1")
        if self.kind == "charge":
            return f"integ i({self.pin}) from={start} to={stop}"
        if self.kind == "current":
            return f"find i({self.pin}) at={last}"
        if self.kind == "level":
            return f"find v({node(self.pin)}) at={last}"
        if self.kind in ("max", "min"):
            return f"{self.kind} v({node(self.pin)}) from={start} to={stop}"
        raise SessionError(f"unknown measure kind {self.kind}")
