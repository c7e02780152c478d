"""The study's bench (section 4.1) for one element at one corner, and the reading of its log.

Ideal sources drive sg13g2_inv_1 drivers onto the element's inputs, and three sg13g2_inv_1 load
its output. Every arrival order is a copy of that circuit in the same deck, with the element on a
supply of its own, so its energy is read apart from the drivers and the loads. Two more copies
hold the inputs high and low for the whole run, and their supply currents are the settled leakage
of the states that the two events end in.

Each copy sees two events: the inputs rise (the sources fall), then they fall. The later source
edge of both events comes LEAD after the earlier one, and the energy windows run from just
before one event's earlier edge to just before the next.
"""

import re
from dataclasses import dataclass, field

from egrv.char.energy import SETTLED_SHARE
from egrv.kit import stdcell_spice
from egrv.ngspice import read_measures
from egrv.sweep.select import DOES_NOT_SWITCH

# Timing of the sources (s). Every source edge is a linear ramp of RAMP from rail to rail.
RAMP = 20e-12
LEAD = 300e-12
SETTLE = 2e-9
WINDOW = 4e-9
MARGIN = 0.2e-9
STEP = 20e-12

THRESHOLD = 0.5

# An output that crosses 50% but ends further than this share of vdd from its new rail was
# turned back by its keeper, so it did not switch.
TURNED_BACK = 0.1

ORDERS = {"A first": ("early", "late"), "B first": ("late", "early"), "together": ("late", "late")}
SINGLE = {"A": ("late",)}
EDGES = ("rise", "fall")
LOADS = 3
DRIVER = "sg13g2_inv_1"

OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


class BenchError(RuntimeError):
    """A deck that cannot be written, or a log that gives no decided result."""


@dataclass(frozen=True)
class Dut:
    """An element in the bench: its subcircuit, its switched inputs, the pins tied to a rail, and
    whether Y follows the inputs (C-elements) or inverts them (the kit's inverter and AOI)."""

    name: str
    ports: tuple
    inputs: tuple
    files: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)
    output: str = "Y"
    inverting: bool = False

    def __post_init__(self):
        roles = [*self.inputs, self.output, "VDD", "VSS", *self.ties]
        known = set(roles)
        if len(roles) != len(known):
            raise BenchError(f"{self.name}: a pin has two roles among {' '.join(roles)}")
        if set(self.ports) != known or len(self.ports) != len(known):
            raise BenchError(f"{self.name}: the ports {' '.join(self.ports)} are not the inputs, output, supplies "
                             f"and ties {' '.join(sorted(known))}")
        if len(self.inputs) not in (1, 2):
            raise BenchError(f"{self.name}: the bench drives one or two inputs, not {len(self.inputs)}")
        bad = [pin for pin, rail in self.ties.items() if rail not in ("VDD", "VSS")]
        if bad:
            raise BenchError(f"{self.name}: {', '.join(bad)} must be tied to VDD or VSS")

    @property
    def orders(self):
        return ORDERS if len(self.inputs) == 2 else SINGLE


def subckt_ports(text, name):
    """Port names of `.subckt NAME` in a netlist's text."""
    found = [line.split()[2:] for line in text.splitlines()
             if [word.lower() for word in line.split()[:1]] == [".subckt"] and line.split()[1:2] == [name]]
    if len(found) != 1:
        raise BenchError(f"the netlist holds {len(found)} .subckt {name} lines")
    return tuple(found[0])


def edge_times():
    """{(source, event): time of the source's 50% crossing} (s)."""
    times = {}
    for number, event in enumerate(EDGES):
        base = SETTLE + number * WINDOW
        times[("early", event)] = base
        times[("late", event)] = base + LEAD
    return times


def window(event):
    start = SETTLE + EDGES.index(event) * WINDOW - MARGIN
    return start, start + WINDOW


def stop_time():
    return SETTLE + len(EDGES) * WINDOW


def source_line(name, vdd):
    """An input source: high, then low for the rising event, then high again. The driver inverts it."""
    points = [(0.0, vdd)]
    for event in EDGES:
        middle = edge_times()[(name, event)]
        level = 0.0 if event == "rise" else vdd
        points += [(middle - RAMP / 2, vdd - level), (middle + RAMP / 2, level)]
    return f"vsrc_{name} src_{name} 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def copy_lines(dut, copy, inputs, supply, driver_ports):
    """A driver on each input, the element on its own supply, three loads on its output."""
    lines = []
    nets = {"VDD": supply, "VSS": "0", dut.output: f"y_{copy}"}
    for pin, source in zip(dut.inputs, inputs):
        net = f"{pin.lower()}_{copy}"
        nets[pin] = net
        connections = {"Y": net, "A": source, "VDD": "vdd_drive", "VSS": "0"}
        lines.append(f"xdrive_{pin.lower()}_{copy} {' '.join(connections[port] for port in driver_ports)} {DRIVER}")
    for pin, rail in dut.ties.items():
        nets[pin] = supply if rail == "VDD" else "0"
    lines.append(f"xdut_{copy} {' '.join(nets[port] for port in dut.ports)} {dut.name}")
    for number in range(LOADS):
        connections = {"Y": f"load{number}_{copy}", "A": f"y_{copy}", "VDD": "vdd_load", "VSS": "0"}
        lines.append(f"xload{number}_{copy} {' '.join(connections[port] for port in driver_ports)} {DRIVER}")
    lines.append(f"vel_{copy} {supply} 0 {{vdd}}")
    return lines


def copy_names(dut):
    """{copy net suffix: order label} of the switching copies."""
    return {re.sub(r"\W", "", label.lower()): label for label in dut.orders}


def target(dut, event):
    """The rail that Y ends at after an event: it follows the inputs unless the element inverts."""
    rises = event == "rise"
    return int(rises != dut.inverting)


def measure_names(dut):
    names, may_fail = [], []
    for copy in copy_names(dut):
        for event in EDGES:
            names += [f"y0_{event}_{copy}", f"y1_{event}_{copy}", f"q_{event}_{copy}", f"t_{event}_{copy}"]
            may_fail.append(f"t_{event}_{copy}")
    names += ["leak_high", "leak_low", "y_high", "y_low"]
    return names, may_fail


def deck(dut, corner, trace=""):
    """The bench deck of one element at one corner; with trace, wrdata writes the sources and outputs."""
    driver_ports = subckt_ports(stdcell_spice().read_text(), DRIVER)
    if set(driver_ports) != {"Y", "A", "VDD", "VSS"}:
        raise BenchError(f"{DRIVER} has the ports {' '.join(driver_ports)}")
    vdd = corner.vdd
    half = f"{THRESHOLD * vdd:.6g}"
    lines = [
        f"* egrv sweep bench: {dut.name} at {corner.name} ({corner.process}, {vdd:g} V, {corner.temp:g} C)",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        f'.include "{stdcell_spice()}"',
        *(f'.include "{name}"' for name in dut.files),
        "vdrive vdd_drive 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        source_line("early", vdd),
        source_line("late", vdd),
    ]
    for copy, label in copy_names(dut).items():
        sources = [f"src_{name}" for name in dut.orders[label]]
        lines += copy_lines(dut, copy, sources, f"vdd_{copy}", driver_ports)
        lines.append(f".nodeset v(y_{copy})={'{vdd}' if target(dut, 'fall') else '0'}")

    # inputs held high and held low. A strong keeper makes the element bistable with its inputs
    # together, so every copy's nodeset picks the state that the inputs should give.
    for state, level in (("high", "0"), ("low", "{vdd}")):
        lines.append(f"vsrc_{state} src_{state} 0 {level}")
        lines += copy_lines(dut, state, (f"src_{state}",) * len(dut.inputs), f"vdd_{state}", driver_ports)
        stored = target(dut, "rise" if state == "high" else "fall")
        lines.append(f".nodeset v(y_{state})={'{vdd}' if stored else '0'}")

    stop = stop_time()
    for copy in copy_names(dut):
        for event in EDGES:
            start, end = window(event)
            way = "rise" if target(dut, event) else "fall"
            lines += [
                f".meas tran y0_{event}_{copy} find v(y_{copy}) at={start:.9g}",
                f".meas tran y1_{event}_{copy} find v(y_{copy}) at={end:.9g}",
                f".meas tran q_{event}_{copy} integ i(vel_{copy}) from={start:.9g} to={end:.9g}",
                f".meas tran t_{event}_{copy} when v(y_{copy})={half} {way}=1 td={start:.9g}",
            ]
    lines += [
        f".meas tran leak_high avg i(vel_high) from={MARGIN:.9g} to={stop:.9g}",
        f".meas tran leak_low avg i(vel_low) from={MARGIN:.9g} to={stop:.9g}",
        f".meas tran y_high find v(y_high) at={stop - MARGIN:.9g}",
        f".meas tran y_low find v(y_low) at={stop - MARGIN:.9g}",
        f".option {OPTIONS}",
        f".tran {STEP:g} {stop:.9g} 0 {STEP:g}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    if trace:
        vectors = ["v(src_early)", "v(src_late)"] + [f"v(y_{copy})" for copy in copy_names(dut)]
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {trace} {' '.join(vectors)}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Outcome:
    """Delay from the later source edge to Y at 50% (s) and energy from the element's supply (J),
    or DOES_NOT_SWITCH for both."""

    delay: object
    energy: object


def read(dut, corner, text, where="sweep"):
    """{(order label, Y edge): Outcome} from a bench log. Y edges are named by the way Y moves."""
    names, may_fail = measure_names(dut)
    values = read_measures(text, names, may_fail, where=where)
    vdd = corner.vdd

    # the held copies must sit in their states, since their currents are the leakage taken off
    for state, event in (("high", "rise"), ("low", "fall")):
        level = values[f"y_{state}"] / vdd
        if abs(level - target(dut, event)) > TURNED_BACK:
            raise BenchError(f"{where}: the copy with the inputs held {state} has Y at {level:.2f} of vdd")
    leakage = {"rise": -values["leak_high"], "fall": -values["leak_low"]}

    times = edge_times()
    outcomes = {}
    for copy, label in copy_names(dut).items():
        missed = False
        for event in EDGES:
            rail = target(dut, event)
            start, end = window(event)
            edge = "Y rise" if rail else "Y fall"
            begins = abs(values[f"y0_{event}_{copy}"] / vdd - (1 - rail))
            ends = abs(values[f"y1_{event}_{copy}"] / vdd - rail)
            crossing = values[f"t_{event}_{copy}"]
            if missed:
                # Y never reached the rail that this event starts from
                outcomes[(label, edge)] = Outcome(DOES_NOT_SWITCH, DOES_NOT_SWITCH)
                continue
            if begins > SETTLED_SHARE:
                raise BenchError(f"{where}: {label} {edge}: the window starts with Y {begins:.2e} of vdd off its rail")
            if crossing is None and ends <= SETTLED_SHARE:
                raise BenchError(f"{where}: {label} {edge}: Y ends the window on its new rail, but ngspice found "
                                 "no crossing")
            if crossing is None or crossing > end or ends > TURNED_BACK:
                outcomes[(label, edge)] = Outcome(DOES_NOT_SWITCH, DOES_NOT_SWITCH)
                missed = True
                continue
            if ends > SETTLED_SHARE:
                raise BenchError(f"{where}: {label} {edge}: Y ends the window {ends:.2e} of vdd off its rail, "
                                 "so it has not settled")
            later = max(times[(source, event)] for source in dut.orders[label])
            energy = vdd * (-values[f"q_{event}_{copy}"] - leakage[event] * (end - start))
            outcomes[(label, edge)] = Outcome(crossing - later, energy)
    return outcomes
