"""Schematics of the study's two-input C-elements at one sizing factor dim.

At dim = 1 every N device is the unit inverter's 0.74 um and every P device its 1.12 um, at
L = 0.13 um. dim scales every device but the keeper, and a width that would fall below the kit's
0.15 um is held there and named in the element's `clamped` list.
"""

import math
from dataclasses import dataclass, field

UNIT_N, UNIT_P = 0.74, 1.12
LENGTH = 0.13
MINIMUM_WIDTH = 0.15

# the study's starting keeper, 8 times the minimum width at the minimum length, as (W, L) in um
# of its N and its P device
STUDY_KEEPER = ((8 * MINIMUM_WIDTH, LENGTH), (8 * MINIMUM_WIDTH, LENGTH))

PORTS = ("A", "B", "Y", "VDD", "VSS")
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


class TopologyError(ValueError):
    """An unknown topology or a sizing that cannot be drawn."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    length: float = LENGTH

    @property
    def bulk(self):
        return "VSS" if self.kind == "n" else "VDD"

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {MODELS[self.kind]} "
                f"w={self.width:.4g}u l={self.length:.4g}u ng=1 m=1")


@dataclass
class Element:
    name: str
    topology: str
    dim: float
    devices: list = field(default_factory=list)
    clamped: list = field(default_factory=list)
    keeper: tuple = None

    def subckt(self):
        lines = [f"* {self.topology} C-element at dim {self.dim:g}, written by egrv sweep",
                 f".subckt {self.name} {' '.join(PORTS)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


# Each network as (name, drain, gate, source, kind); the study's sections in brackets

# dynamic (2.1): one series chain of A over B in each network onto YB
DYNAMIC = [
    ("NA", "YB", "A", "n1", "n"), ("NB", "n1", "B", "VSS", "n"),
    ("PA", "YB", "A", "p1", "p"), ("PB", "p1", "B", "VDD", "p"),
]

OUTPUT = [("NO", "Y", "YB", "VSS", "n"), ("PO", "Y", "YB", "VDD", "p")]

# conventional (2.3): YB = not MAJ(A, B, Y), the Y device next to YB
CONVENTIONAL = DYNAMIC + [
    ("NY", "YB", "Y", "n3", "n"), ("NA3", "n3", "A", "VSS", "n"), ("NB3", "n3", "B", "VSS", "n"),
    ("PY", "YB", "Y", "p3", "p"), ("PA3", "p3", "A", "VDD", "p"), ("PB3", "p3", "B", "VDD", "p"),
]

# symmetric (2.4): chains in both orders, joined by a bridge that Y turns on after a rendezvous
SYMMETRIC = [
    ("NA1", "YB", "A", "n1", "n"), ("NB1", "n1", "B", "VSS", "n"),
    ("NB2", "YB", "B", "n2", "n"), ("NA2", "n2", "A", "VSS", "n"),
    ("NY", "n1", "Y", "n2", "n"),
    ("PA1", "YB", "A", "p1", "p"), ("PB1", "p1", "B", "VDD", "p"),
    ("PB2", "YB", "B", "p2", "p"), ("PA2", "p2", "A", "VDD", "p"),
    ("PY", "p1", "Y", "p2", "p"),
]

# RS latch (2.5): set S = NAND(A, B), the reset OR(A, B) fused into Q = OAI21(A, B, Y), and
# Y = NAND(S, Q); Y is the latch's own node, so there is no output inverter
RS_LATCH = [
    ("NSA", "S", "A", "s1", "n"), ("NSB", "s1", "B", "VSS", "n"),
    ("PSA", "S", "A", "VDD", "p"), ("PSB", "S", "B", "VDD", "p"),
    ("NQY", "Q", "Y", "q1", "n"), ("NQA", "q1", "A", "VSS", "n"), ("NQB", "q1", "B", "VSS", "n"),
    ("PQY", "Q", "Y", "VDD", "p"), ("PQA", "Q", "A", "q2", "p"), ("PQB", "q2", "B", "VDD", "p"),
    ("NYS", "Y", "S", "y1", "n"), ("NYQ", "y1", "Q", "VSS", "n"),
    ("PYS", "Y", "S", "VDD", "p"), ("PYQ", "Y", "Q", "VDD", "p"),
]

TOPOLOGIES = {
    "dynamic": DYNAMIC + OUTPUT,
    "weak": DYNAMIC + OUTPUT,
    "conventional": CONVENTIONAL + OUTPUT,
    "symmetric": SYMMETRIC + OUTPUT,
    "rs": RS_LATCH,
}

SECTIONS = {"dynamic": "2.1", "weak": "2.2", "conventional": "2.3", "symmetric": "2.4", "rs": "2.5"}


def scaled(unit, dim):
    """(width, clamped) of a device of unit width at dim."""
    width = round(unit * dim, 4)
    if width < MINIMUM_WIDTH:
        return MINIMUM_WIDTH, True
    return width, False


def element(topology, dim, keeper=None, name=None):
    """The element of one topology at dim. The weak-feedback element needs its keeper, ((W, L) of N,
    (W, L) of P) in um, which dim leaves alone."""
    if topology not in TOPOLOGIES:
        raise TopologyError(f"unknown topology {topology!r}; known: {', '.join(TOPOLOGIES)}")
    if isinstance(dim, bool) or not isinstance(dim, (int, float)) or not 0 < dim < math.inf:
        raise TopologyError(f"dim {dim!r} is not a positive number")
    if (topology == "weak") != (keeper is not None):
        raise TopologyError("the weak-feedback element, and only it, takes a keeper")

    result = Element(name or f"sweep_{topology}", topology, dim, keeper=keeper)
    for device_name, drain, gate, source, kind in TOPOLOGIES[topology]:
        width, clamped = scaled(UNIT_N if kind == "n" else UNIT_P, dim)
        result.devices.append(Device(device_name, drain, gate, source, kind, width))
        if clamped:
            result.clamped.append(device_name)
    if keeper is not None:
        for (width, length), kind, rail in zip(keeper, "np", ("VSS", "VDD")):
            if not (MINIMUM_WIDTH <= width < math.inf and LENGTH <= length < math.inf):
                raise TopologyError(f"a keeper of W/L = {width}/{length} um is below the kit's "
                                    f"{MINIMUM_WIDTH}/{LENGTH} um or not a number")
            result.devices.append(Device(f"K{kind.upper()}", "YB", "Y", rail, kind, width, length))
    return result
